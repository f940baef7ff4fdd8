* ==============================================================================
* rastia_range.spice  Range resistors with Kelvin force and sense gates
* ==============================================================================
.subckt rastia_range VDDA VSS VMID Z SENSE RNG RNGB

* RNG and RNGB stay valid in power-down, so the selected force gate keeps Z at VMID.

* ---------------------------------------------------------------- 50 kOhm range
* l is set for 1341 Ohm/sq, the rhigh sheet value at 27 C, because the model's
* 1360 Ohm/sq holds at 21 C and falls by 2300 ppm/K.
XR50k        TOP50K VMID   VSS           rhigh        w=2u  l=15.9u  b=3    $ 37 squares, 2u keeps 1/f noise under thermal at 100 kHz
XMforce50n   Z      RNGB   TOP50K VSS    sg13_hv_nmos w=5u  l=0.45u        $ 1.05 kOhm worst, 10.5 mV at 10 uA
XMforce50p   Z      RNG    TOP50K VDDA   sg13_hv_pmos w=10u l=0.4u  ng=2   $ twice the NMOS, carries the upper half of the swing
XMsense50n   SENSE  RNGB   TOP50K VSS    sg13_hv_nmos w=2u  l=0.45u        $ no DC current, 330 MHz worst pole into 0.15 pF
XMsense50p   SENSE  RNG    TOP50K VDDA   sg13_hv_pmos w=4u  l=0.4u         $ twice the NMOS

* ---------------------------------------------------------------- 5 kOhm range
XR5k         TOP5K  VMID   VSS           rppd         w=2u  l=18.04u b=1    $ 19 squares, heads 0.7% of the value
XMforce5n    Z      RNG    TOP5K  VSS    sg13_hv_nmos w=20u l=0.45u ng=4   $ 263 Ohm worst, 26 mV at 100 uA
XMforce5p    Z      RNGB   TOP5K  VDDA   sg13_hv_pmos w=40u l=0.4u  ng=8   $ twice the NMOS, carries the upper half of the swing
XMsense5n    SENSE  RNG    TOP5K  VSS    sg13_hv_nmos w=2u  l=0.45u        $ no DC current, 330 MHz worst pole into 0.15 pF
XMsense5p    SENSE  RNGB   TOP5K  VDDA   sg13_hv_pmos w=4u  l=0.4u         $ twice the NMOS

.ends rastia_range
