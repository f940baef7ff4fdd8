* ==============================================================================
* rastia.spice  RASTIA photodiode transimpedance front end, top cell
* ==============================================================================
.subckt rastia VDDA VDDD VSS IIN VMID IBIAS EN RANGE VOUT

* ---------------------------------------------------------------- control
* SPICE names are not case-sensitive, so the VDDA-level copies of EN and
* RANGE carry a suffix.
XLSEN    EN     VDDD   VDDA   VSS    en_hv  enb_hv                                         rastia_ls
XLSRNG   RANGE  VDDD   VDDA   VSS    rng_hv rngb_hv                                        rastia_ls

* ---------------------------------------------------------------- bias
XBIAS    VDDA   VSS    IBIAS  en_hv  enb_hv rng_hv rngb_hv vbp  vbph vbpc vbn  vbnc         rastia_bias

* ---------------------------------------------------------------- signal path
* The conveyor's sense input XS joins X at the pin, so that the loop bench
* can break it there.
XCCII    VDDA   VSS    VMID   IIN    IIN    z      en_hv   enb_hv rng_hv rngb_hv vbp vbph vbpc rastia_ccii
XRANGE   VDDA   VSS    VMID   z      sense  rng_hv rngb_hv                                 rastia_range
XBUF     VDDA   VSS    sense  VOUT   VOUT   en_hv  enb_hv  vbp  vbpc vbn  vbnc             rastia_buf

.ends rastia
