* ==============================================================================
* rastia_range.spice  Range resistors with Kelvin force and sense gates
* ==============================================================================
.subckt rastia_range VDDA VSS VMID Z SENSE SEL5 SEL5B SEL50 SEL50B RNG1 RNG1B

* The selects are static and stay valid in power-down, so the selected force
* gate keeps Z at VMID.

* ---------------------------------------------------------------- rhigh unit array
* Eleven equal units between dummy units. The 50 kOhm range is the middle
* unit, the 500 kOhm range the other ten in series, so the ratio of the two
* rests on unit matching and the sheet's spread and temperature cancel in it.
* l is set for 1341 Ohm/sq, the rhigh sheet value at 27 C, because the model's
* 1360 Ohm/sq holds at 21 C and falls by 2300 ppm/K.
XR50k        TOP50K  VMID    VSS           rhigh        w=2u  l=15.9u  b=3    $ 37 squares, 2u keeps 1/f noise under thermal at 100 kHz
XR500k1      TOP500K N500_1  VSS           rhigh        w=2u  l=15.9u  b=3    $ unit
XR500k2      N500_1  N500_2  VSS           rhigh        w=2u  l=15.9u  b=3    $ unit
XR500k3      N500_2  N500_3  VSS           rhigh        w=2u  l=15.9u  b=3    $ unit
XR500k4      N500_3  N500_4  VSS           rhigh        w=2u  l=15.9u  b=3    $ unit
XR500k5      N500_4  N500_5  VSS           rhigh        w=2u  l=15.9u  b=3    $ unit
XR500k6      N500_5  N500_6  VSS           rhigh        w=2u  l=15.9u  b=3    $ unit
XR500k7      N500_6  N500_7  VSS           rhigh        w=2u  l=15.9u  b=3    $ unit
XR500k8      N500_7  N500_8  VSS           rhigh        w=2u  l=15.9u  b=3    $ unit
XR500k9      N500_8  N500_9  VSS           rhigh        w=2u  l=15.9u  b=3    $ unit
XR500k10     N500_9  VMID    VSS           rhigh        w=2u  l=15.9u  b=3    $ unit

* ---------------------------------------------------------------- 50 kOhm range
XMforce50n   Z       SEL50   TOP50K  VSS   sg13_hv_nmos w=5u  l=0.45u        $ 1.05 kOhm worst, 10.5 mV at 10 uA
XMforce50p   Z       SEL50B  TOP50K  VDDA  sg13_hv_pmos w=10u l=0.4u  ng=2   $ twice the NMOS, carries the upper half of the swing
XMsense50n   SENSE   SEL50   TOP50K  VSS   sg13_hv_nmos w=2u  l=0.45u        $ no DC current, 330 MHz worst pole into 0.15 pF
XMsense50p   SENSE   SEL50B  TOP50K  VDDA  sg13_hv_pmos w=4u  l=0.4u         $ twice the NMOS

* ---------------------------------------------------------------- 500 kOhm range
XMforce500n  Z       RNG1    TOP500K VSS   sg13_hv_nmos w=2u  l=0.45u        $ 1 uA at most, drop under 3 mV
XMforce500p  Z       RNG1B   TOP500K VDDA  sg13_hv_pmos w=4u  l=0.4u         $ twice the NMOS
XMsense500n  SENSE   RNG1    TOP500K VSS   sg13_hv_nmos w=2u  l=0.45u        $ no DC current
XMsense500p  SENSE   RNG1B   TOP500K VDDA  sg13_hv_pmos w=4u  l=0.4u         $ twice the NMOS

* ---------------------------------------------------------------- 5 kOhm range
XR5k         TOP5K   VMID    VSS           rppd         w=2u  l=18.04u b=1    $ 19 squares, heads 0.7% of the value
XMforce5n    Z       SEL5    TOP5K   VSS   sg13_hv_nmos w=20u l=0.45u ng=4   $ 263 Ohm worst, 26 mV at 100 uA
XMforce5p    Z       SEL5B   TOP5K   VDDA  sg13_hv_pmos w=40u l=0.4u  ng=8   $ twice the NMOS, carries the upper half of the swing
XMsense5n    SENSE   SEL5    TOP5K   VSS   sg13_hv_nmos w=2u  l=0.45u        $ no DC current, 330 MHz worst pole into 0.15 pF
XMsense5p    SENSE   SEL5B   TOP5K   VDDA  sg13_hv_pmos w=4u  l=0.4u         $ twice the NMOS

.ends rastia_range
