* ==============================================================================
* rastia_bias.spice  Bias lines with power-down and range scaling
* ==============================================================================
.subckt rastia_bias VDDA VSS IBIAS EN ENB RNG RNGB VBP VBPH VBPC VBN VBNC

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

* ----------------------------------------------------------------- range switch
XMrng       VBPH    RNGB    VBP     VDDA  sg13_hv_pmos w=4u    l=0.4u  ng=1   $ VBPH settles within 0.5 us
XMrngoff    VBPH    RNG     VDDA    VDDA  sg13_hv_pmos w=2u    l=0.4u  ng=1   $ only holds VBPH at VDDA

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

.ends rastia_bias
