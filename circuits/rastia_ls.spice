* ==============================================================================
* rastia_ls.spice  VDDD to VDDA level shifter, resets low
* ==============================================================================
.subckt rastia_ls A VDDD VDDA VSS Y YB

* --------------------------------------------------------------- input inverter
* The lv NMOS leaks more with longer L at ff_hot (5.5 nA at w=0.3u l=0.5u),
* so a stack of minimum devices keeps VDDD below 1 nA.
XMinp       AB      A       VDDD    VDDD  sg13_lv_pmos w=0.3u  l=1u    ng=1   $ long L keeps VDDD leakage low
XMinn1      AB      A       nstack  VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum device, stacked
XMinn2      nstack  A       VSS     VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1   $ minimum device, stacked

* ------------------------------------------------------------------------ latch
XMpull1     q1      A       VSS     VSS   sg13_hv_nmos w=4u    l=0.45u ng=1   $ beats XMload1 at 1.08 V gate drive
XMpull2     q2      AB      VSS     VSS   sg13_hv_nmos w=4u    l=0.45u ng=1   $ beats XMload2 at 1.08 V gate drive
XMload1     q1      q2      VDDA    VDDA  sg13_hv_pmos w=0.6u  l=1u    ng=1   $ weak, wider than XMload2
XMload2     q2      q1      VDDA    VDDA  sg13_hv_pmos w=0.4u  l=1u    ng=1   $ weak

* ------------------------------------------------------------------- reset bias
* The MOS caps hold q1 near VDDA and q2 near VSS while the supply ramps and
* the latch devices are still below threshold. Without them q1 rises last
* and the latch resets to Y=1.
XMcap1      VDDA    q1      VDDA    VDDA  sg13_hv_pmos w=2u    l=2u    ng=1   $ q1 follows VDDA on the ramp
XMcap2      VSS     q2      VSS     VSS   sg13_hv_nmos w=2u    l=2u    ng=1   $ q2 stays near VSS on the ramp
XMreset     q2      q1      VSS     VSS   sg13_hv_nmos w=0.4u  l=2u    ng=1   $ weak, holds q2 low with VDDD absent

* With VDDD absent both inputs are low, and only leakage would hold q1 low if
* the latch had been set. This path lifts q1 whenever A is low. The two diodes
* drop most of VDDA, so with A at VDDD the switch stays under threshold and
* the path draws under 4 nA at ff_hot.
XMhold1     nhold1  nhold1  VDDA    VDDA  sg13_hv_pmos w=0.3u  l=5u    ng=1   $ diode
XMhold2     nhold2  nhold2  nhold1  VDDA  sg13_hv_pmos w=0.3u  l=5u    ng=1   $ diode
XMholda     q1      A       nhold2  VDDA  sg13_hv_pmos w=0.3u  l=5u    ng=1   $ on only while A is low

* --------------------------------------------------------------- output drivers
XMyp        Y       q1      VDDA    VDDA  sg13_hv_pmos w=4u    l=0.4u  ng=1   $ 1 pF within 10 ns
XMyn        Y       q1      VSS     VSS   sg13_hv_nmos w=2u    l=0.45u ng=1   $ 1 pF within 10 ns
XMybp       YB      q2      VDDA    VDDA  sg13_hv_pmos w=4u    l=0.4u  ng=1   $ 1 pF within 10 ns
XMybn       YB      q2      VSS     VSS   sg13_hv_nmos w=2u    l=0.45u ng=1   $ 1 pF within 10 ns

.ends rastia_ls
