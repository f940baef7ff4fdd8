* ==============================================================================
* rastia_ccii.spice  Super-transistor CCII input conveyor
* ==============================================================================
.subckt rastia_ccii VDDA VSS Y X XS Z EN ENB RNG RNGB VBP VBPH VBPC

* ---------------------------------------------------------------- replica and super transistor
* The kit's LVS can not connect an isolbox ring, so M1, MA1 and MA2 keep
* their bulk at VSS and run in weak inversion to hold down the body effect.
* The replica still cancels the Y-to-X shift because X stays at Y.
* MA1 carries more than the low range's full scale, and MA1 with MA1H more
* than the high range's, so a collapsed A node can not hold X low. MA2 is
* referred to Y, not X, so that a railed A node still turns the mirror on.
XM1      G      G      Y      VSS    sg13_hv_nmos w=160u l=1u  ng=8    $ replica of MA1, weak inversion at 15 uA
XMA1     A      G      XS     VSS    sg13_hv_nmos w=160u l=1u  ng=8    $ common gate sensing X, same as M1
XMA2     B      A      Y      VSS    sg13_hv_nmos w=160u l=1u  ng=8    $ weak inversion, Vds of MA1 near Vgs of M1
XMA3     M      B      S3     VDDA   sg13_hv_pmos w=60u  l=0.5u ng=3   $ wide, so B stays above Y at ss_cold and +FS

* RS3 degenerates MA3, so the loop gain no longer follows the mirror's
* current and the Miller capacitor stays small enough to slew. It also
* limits the mirror's current. XPLH carries the high range's current.
XRS3     S3     VDDA   VSS           rppd w=1u l=24u b=3               $ 26 kOhm, flat over temperature, 0.35 V at +FS
XPLH     S3     VBPH   VDDA   VDDA   sg13_hv_pmos w=120u l=0.5u ng=6   $ triode in the high range, about 3 kOhm

* In the high range MA1H adds conductance at X but no gain, so the X pole
* moves up with the loop gain. It carries M1's current times eight, the
* high range's class-A current, and MPZH copies that current into Z.
XMA1H    DH     G      X      VSS    sg13_hv_nmos w=1280u l=1u ng=64   $ eight times M1, about 120 uA
XMPH     DH     DH     SH     VDDA   sg13_hv_pmos w=460u l=2u  ng=23   $ diode, keeps DH low impedance
XSWH     SH     RNGB   VDDA   VDDA   sg13_hv_pmos w=80u  l=0.5u ng=4   $ range switch, under 50 mV at 120 uA
XMPZH    Z      DH     SHZ    VDDA   sg13_hv_pmos w=460u l=2u  ng=23   $ copy of MPH into Z
XSWHZ    SHZ    RNGB   VDDA   VDDA   sg13_hv_pmos w=80u  l=0.5u ng=4   $ matches XSWH

XPG      G      VBP    VDDA   VDDA   sg13_hv_pmos w=60u  l=2u  ng=3    $ 15 uA, no cascode for headroom
XPA      A      VBP    VDDA   VDDA   sg13_hv_pmos w=60u  l=2u  ng=3    $ matches XPG
XPB      B      VBP    VDDA   VDDA   sg13_hv_pmos w=40u  l=2u  ng=2    $ 10 uA, gm of MA2 sets the second pole

* A collapse of A, when X falls below Y, drags B down through the Miller
* capacitor and leaves MA3 on while XPB alone recharges it. XBCL returns B
* within about 0.1 us and carries under 1 uA in operation.
XBCL     B      B      VDDA   VDDA   sg13_hv_pmos w=4u   l=1u          $ a sixtieth of MA3's W/L

* ---------------------------------------------------------------- compensation
* Miller capacitor across MA2 with a series zero resistor. The high range
* crosses over higher, because MA1H moves the X pole up, and wants its zero
* higher too, so XSWZ shorts RZ2 there.
XRZ1     A      AC1    VSS           rppd w=1u l=23u                   $ 6 kOhm for the high range
XRZ2     AC1    AC     VSS           rppd w=1u l=19u b=3               $ 20 kOhm more, zero near 4 MHz in the low range
XSWZ     AC     RNGB   AC1    VDDA   sg13_hv_pmos w=10u  l=0.5u        $ about 400 Ohm at the level of A
XCC      AC     B                    cap_cmim w=34u l=34u              $ 1.7 pF Miller capacitor

* ---------------------------------------------------------------- NMOS cascode mirror X to Z
XMD      M      M      VSS    VSS    sg13_hv_nmos w=18u  l=2u  ng=2    $ half of MN4, sets the mirror gate
XMN4     NX     M      VSS    VSS    sg13_hv_nmos w=36u  l=2u  ng=4    $ X side, matched to MN5
XMN5     NZ     M      VSS    VSS    sg13_hv_nmos w=36u  l=2u  ng=4    $ Z side, matched to MN4
XMN2     X      VCN    NX     VSS    sg13_hv_nmos w=72u  l=0.5u ng=4   $ X cascode, low Vov
XMN3     Z      VCN    NZ     VSS    sg13_hv_nmos w=72u  l=0.5u ng=4   $ Z cascode, same as MN2

* ---------------------------------------------------------------- mirror cascode bias
* The stack copies the mirror and cascode at a third of their width and
* the same current density, so VCN follows the range with the class-A bias.
XPS      VCN    VBP    VDDA   VDDA   sg13_hv_pmos w=20u  l=2u          $ 5 uA unit, low range
XPSH     VCN    VBPH   VDDA   VDDA   sg13_hv_pmos w=160u l=2u  ng=8    $ 40 uA more in the high range
XMSC     VCN    VCN    SS     VSS    sg13_hv_nmos w=24u  l=0.5u ng=2   $ third of MN2
XMSM     SS     SS     VSS    VSS    sg13_hv_nmos w=12u  l=2u          $ third of MN4

* ---------------------------------------------------------------- Z source
* Every DC current into X returns through Z, so the Z source equals MA1's
* current. MPZH adds MA1H's current in the high range.
XPZ      PZ     VBP    VDDA   VDDA   sg13_hv_pmos w=60u  l=2u  ng=3    $ 15 uA, matches XPA
XPZC     Z      VBPC   PZ     VDDA   sg13_hv_pmos w=60u  l=1u  ng=3    $ cascode

* ---------------------------------------------------------------- power-down
* X is clamped to Y, so the photodiode current flows into VMID and its
* capacitance stays charged. G, A and M are pulled low and B high, so that
* no branch between X and a rail can conduct.
XCLN     X      ENB    Y      VSS    sg13_hv_nmos w=4u   l=0.5u        $ clamp, under 100 Ohm with the PMOS
XCLP     X      EN     Y      VDDA   sg13_hv_pmos w=8u   l=0.5u        $ clamp
XOFFG    G      ENB    VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ long L for leakage
XOFFA    A      ENB    VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ long L for leakage
XOFFB    B      EN     VDDA   VDDA   sg13_hv_pmos w=1u   l=1u          $ long L for leakage
XOFFM    M      ENB    VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ long L for leakage
XOFFC    VCN    ENB    VSS    VSS    sg13_hv_nmos w=1u   l=1u          $ long L for leakage

* ---------------------------------------------------------------- wire estimates
* Estimated wire loads, removed once the cell is drawn
XCwX     X      VSS    cparasitic c=60f
XCwXS    XS     VSS    cparasitic c=20f
XCwY     Y      VSS    cparasitic c=40f
XCwZ     Z      VSS    cparasitic c=60f
XCwG     G      VSS    cparasitic c=15f
XCwA     A      VSS    cparasitic c=15f
XCwB     B      VSS    cparasitic c=20f
XCwM     M      VSS    cparasitic c=40f
XCwVCN   VCN    VSS    cparasitic c=30f
XCwS3    S3     VSS    cparasitic c=15f
XCwDH    DH     VSS    cparasitic c=40f
XCwSH    SH     VSS    cparasitic c=10f
XCwSHZ   SHZ    VSS    cparasitic c=10f
XCwAC    AC     VSS    cparasitic c=10f
XCwAC1   AC1    VSS    cparasitic c=10f
XCwNX    NX     VSS    cparasitic c=15f
XCwNZ    NZ     VSS    cparasitic c=15f
XCwPZ    PZ     VSS    cparasitic c=10f
XCwSS    SS     VSS    cparasitic c=10f
.ends rastia_ccii
