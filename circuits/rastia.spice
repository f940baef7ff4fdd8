* ==============================================================================
* rastia.spice  RASTIA photodiode transimpedance front end, top cell
* ==============================================================================

* ---------------------------------------------------------------- connected blocks
* XS and XF are the feedback inputs of the two conveyors. The top cell joins
* them to IIN and VOUT, and the loop benches break them there.
.subckt rastia_core VDDA VDDD VSS IIN XS VMID IBIAS EN RANGE VOUT XF

* SPICE names are not case-sensitive, so the VDDA-level copies of EN and
* RANGE carry a suffix.
XLSEN    EN     VDDD   VDDA   VSS    en_hv  enb_hv                                         rastia_ls
XLSRNG   RANGE  VDDD   VDDA   VSS    rng_hv rngb_hv                                        rastia_ls

XBIAS    VDDA   VSS    IBIAS  en_hv  enb_hv rng_hv rngb_hv vbp  vbph vbpc vbn  vbnc         rastia_bias

XCCII    VDDA   VSS    VMID   IIN    XS     z      en_hv   enb_hv rng_hv rngb_hv vbp vbph vbpc rastia_ccii
XRANGE   VDDA   VSS    VMID   z      sense  rng_hv rngb_hv                                 rastia_range
XBUF     VDDA   VSS    sense  VOUT   XF     en_hv  enb_hv  vbp  vbpc vbn  vbnc             rastia_buf

.ends rastia_core

* ---------------------------------------------------------------- top cell
.subckt rastia VDDA VDDD VSS IIN VMID IBIAS EN RANGE VOUT
XCORE    VDDA   VDDD   VSS    IIN    IIN    VMID   IBIAS  EN     RANGE  VOUT   VOUT   rastia_core
.ends rastia
