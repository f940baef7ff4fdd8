* ==============================================================================
* rastia_bias.spice  Bias lines with power-down and range scaling
* ==============================================================================
.subckt rastia_bias VDDA VSS IBIAS EN ENB RNG RNG1 RNG1B VBP VBPH VBPC VBN VBNC VBPX VBPL
+ SEL5 SEL5B SEL50 SEL50B

* -------------------------------------------------------------------- reference
* NMOS reference, two units at 10 uA
XMrefen     IBIAS   EN      VBNC    VSS   sg13_hv_nmos w=4u    l=0.45u ng=1   $ drops under 10 mV at 10 uA
XRrefc      VBNC    VBN     VSS           rhigh        w=1u    l=25u          $ 37 kOhm, 0.37 V headroom at 10 uA
XMrefc      VBN     VBNC    nref    VSS   sg13_hv_nmos w=16u   l=1u    ng=2   $ two VBNC units
XMref       nref    VBN     VSS     VSS   sg13_hv_nmos w=16u   l=2u    ng=2   $ two VBN units

* ------------------------------------------------------------------- PMOS lines
* NMOS sink, four units at 20 uA
XMsinkc     VBPC    VBNC    nsink   VSS   sg13_hv_nmos w=32u   l=1u    ng=4   $ four VBNC units
XMsink      nsink   VBN     VSS     VSS   sg13_hv_nmos w=32u   l=2u    ng=4   $ four VBN units, gm for 15 pF

* PMOS reference, four units
XRpc        VBP     VBPC    VSS           rhigh        w=1u    l=12.5u        $ 19 kOhm, 0.37 V headroom at 20 uA
XMpc        VBP     VBPC    pref    VDDA  sg13_hv_pmos w=80u   l=1u    ng=8   $ four VBPC units
XMp         pref    VBP     VDDA    VDDA  sg13_hv_pmos w=80u   l=2u    ng=8   $ four VBP units

* ---------------------------------------------------------------- range decoder
* RANGE1 overrides RANGE. The selects are static CMOS on VDDA, so they hold
* in power-down, and the shifters' reset state gives the 50 kOhm range.
XMd5p1      SEL5B   RNG     VDDA    VDDA  sg13_hv_pmos w=4u    l=0.4u  ng=1   $ NAND of RNG and RNG1B
XMd5p2      SEL5B   RNG1B   VDDA    VDDA  sg13_hv_pmos w=4u    l=0.4u  ng=1
XMd5n1      SEL5B   RNG     nd5     VSS   sg13_hv_nmos w=4u    l=0.45u ng=1
XMd5n2      nd5     RNG1B   VSS     VSS   sg13_hv_nmos w=4u    l=0.45u ng=1
XMd5ip      SEL5    SEL5B   VDDA    VDDA  sg13_hv_pmos w=4u    l=0.4u  ng=1   $ 1 pF of range switches within 10 ns
XMd5in      SEL5    SEL5B   VSS     VSS   sg13_hv_nmos w=2u    l=0.45u ng=1
XMd50p1     nd50    RNG     VDDA    VDDA  sg13_hv_pmos w=4u    l=0.4u  ng=1   $ NOR of RNG and RNG1
XMd50p2     SEL50   RNG1    nd50    VDDA  sg13_hv_pmos w=4u    l=0.4u  ng=1
XMd50n1     SEL50   RNG     VSS     VSS   sg13_hv_nmos w=1u    l=0.45u ng=1
XMd50n2     SEL50   RNG1    VSS     VSS   sg13_hv_nmos w=1u    l=0.45u ng=1
XMd50ip     SEL50B  SEL50   VDDA    VDDA  sg13_hv_pmos w=2u    l=0.4u  ng=1
XMd50in     SEL50B  SEL50   VSS     VSS   sg13_hv_nmos w=1u    l=0.45u ng=1

* ----------------------------------------------------------------- range switches
XMrng       VBPH    SEL5B   VBP     VDDA  sg13_hv_pmos w=4u    l=0.4u  ng=1   $ VBPH settles within 0.5 us
XMrngoff    VBPH    SEL5    VDDA    VDDA  sg13_hv_pmos w=2u    l=0.4u  ng=1   $ only holds VBPH at VDDA

* VBPX carries the conveyor's class-A sources, which the 500 kOhm range
* turns off. The switch stays near 100 Ohm so that VBPX follows VDDA as VBP does.
XMx         VBPX    RNG1    VBP     VDDA  sg13_hv_pmos w=40u   l=0.4u  ng=4   $ about 100 Ohm into the 7 pF of the sources
XMxoff      VBPX    RNG1B   VDDA    VDDA  sg13_hv_pmos w=2u    l=0.4u  ng=1   $ only holds VBPX at VDDA

* ---------------------------------------------------------------- 500 kOhm level
* A diode of the conveyor's 500 kOhm source density, fed from the VBN line.
* Its 10 uA pulls VBPL, about 5 pF with the sources' gates, from VDDA to its
* level within the wake-up; at 2 uA that took 3 us at ss_cold.
XMpl        VBPL    VBPL    VDDA    VDDA  sg13_hv_pmos w=135u  l=5u    ng=10  $ W/L 27 at 10 uA, so the W/L-8.1 sources carry 3 uA
XMplc       VBPL    VBNC    npl     VSS   sg13_hv_nmos w=20u   l=1u    ng=2   $ cascode, five VBNC units' width for 10 uA
XMplsw      npl     RNG1    npls    VSS   sg13_hv_nmos w=10u   l=0.45u ng=1   $ 500 kOhm range only, a few mV at 10 uA
XMpls       npls    VBN     VSS     VSS   sg13_hv_nmos w=16u   l=2u    ng=2   $ 10 uA, two VBN units
XMploff     VBPL    RNG1    VDDA    VDDA  sg13_hv_pmos w=1u    l=1u    ng=1   $ holds VBPL at VDDA in the other ranges
XMploffe    VBPL    EN      VDDA    VDDA  sg13_hv_pmos w=1u    l=1u    ng=1   $ and in power-down

* ---------------------------------------------------------------- wake-up boost
* VBP and VBPC are pulled down hard until half a VBP unit outruns a 2.1 uA
* sink (85% of its final current). The pull then stays off at rest.
XMsense     sense   VBP     VDDA    VDDA  sg13_hv_pmos w=10u   l=2u    ng=1   $ half a VBP unit, 2.5 uA at rest
XMsenseld   sense   VBN     VSS     VSS   sg13_hv_nmos w=3.4u  l=2u    ng=1   $ 2.1 uA, sets the 85% trip point
XMboost     VBP     sense   boost   VDDA  sg13_hv_pmos w=4u    l=0.4u  ng=1   $ switch, XMboostlim sets the current
XMboostlim  boost   EN      VSS     VSS   sg13_hv_nmos w=1u    l=2u    ng=1   $ about 145 uA into 15 pF
XMboostc    VBPC    sense   boostc  VDDA  sg13_hv_pmos w=2u    l=0.4u  ng=1   $ switch only
XMboostlc   boostc  EN      VSS     VSS   sg13_hv_nmos w=0.5u  l=2u    ng=1   $ about 60 uA into 2 pF

* VBN and VBNC are driven by followers until one VBN unit outruns a quarter
* VBP unit. nsense is held at VDDA in power-down, so the followers start at once.
XMnpull     nsense  VBP     VDDA    VDDA  sg13_hv_pmos w=5u    l=2u    ng=1   $ quarter VBP unit, 1.25 uA
XMnsense    nsense  VBN     VSS     VSS   sg13_hv_nmos w=8u    l=2u    ng=1   $ one VBN unit, 4x the pull-up
XMnboost    nboost  nsense  VBN     VSS   sg13_hv_nmos w=2u    l=0.45u ng=1   $ XMnboostl sets the current
XMnboostl   nboost  ENB     VDDA    VDDA  sg13_hv_pmos w=1u    l=2u    ng=1   $ about 45 uA into 2 pF
XMnboostc   nboostc nsense  VBNC    VSS   sg13_hv_nmos w=2u    l=0.45u ng=1   $ XMnboostlc sets the current
XMnboostlc  nboostc ENB     VDDA    VDDA  sg13_hv_pmos w=1u    l=2u    ng=1   $ about 45 uA into 1 pF

* ------------------------------------------------------------------- power-down
XMoffn      VBN     ENB     VSS     VSS   sg13_hv_nmos w=1u    l=0.45u ng=1   $ small, lines are only held
XMoffnc     VBNC    ENB     VSS     VSS   sg13_hv_nmos w=1u    l=0.45u ng=1   $ small, lines are only held
XMoffp      VBP     EN      VDDA    VDDA  sg13_hv_pmos w=2u    l=0.4u  ng=1   $ VBP at VDDA within 0.3 us
XMoffpc     VBPC    EN      VDDA    VDDA  sg13_hv_pmos w=2u    l=0.4u  ng=1   $ small, lines are only held
XMoffsns    sense   ENB     VSS     VSS   sg13_hv_nmos w=1u    l=0.45u ng=1   $ arms the VBP boost
XMoffnsns   nsense  EN      VDDA    VDDA  sg13_hv_pmos w=1u    l=0.4u  ng=1   $ arms the VBN boost

* The cascode and branch nodes below see only off devices with EN low, and
* are held at the rail that their branch starts from.
XMoffref    nref    ENB     VSS     VSS   sg13_hv_nmos w=1u    l=1u    ng=1   $ reference cascode source
XMoffsink   nsink   ENB     VSS     VSS   sg13_hv_nmos w=1u    l=1u    ng=1   $ sink cascode source
XMoffpref   pref    EN      VDDA    VDDA  sg13_hv_pmos w=1u    l=1u    ng=1   $ PMOS cascode source
XMoffpl     npl     ENB     VSS     VSS   sg13_hv_nmos w=1u    l=1u    ng=1   $ XMplsw is open outside the 500 kOhm range
XMoffpls    npls    ENB     VSS     VSS   sg13_hv_nmos w=1u    l=1u    ng=1   $ 500 kOhm level's source node

* The decoder's stack nodes float where both of their devices are off, nd5 in
* the 500 kOhm range and nd50 in the 5 kOhm range. The holds draw no current,
* since the stack's other device is off too.
XMd5hold    nd5     RNG1B   VDDA    VDDA  sg13_hv_pmos w=1u    l=1u    ng=1   $ nd5 at VDDA while XMd5n2 is off
XMd50hold   nd50    RNG     VSS     VSS   sg13_hv_nmos w=1u    l=1u    ng=1   $ nd50 at VSS while XMd50p1 is off

.ends rastia_bias
