* ==============================================================================
* blocks.inc  Supplies, control and bias lines for the block runs
* ==============================================================================

* ---------------------------------------------------------------- supplies and pins
* EN and the 10 uA reference come from each run, held or stepped.
* VDDA feeds the bias cell and level shifters. The block under test has its
* own source VDDB, so its supply current is read alone.
VDDA     VDDA         0      {vdd}
VDDB     VDDB         0      {vdd}
VDDD     VDDD         0      {vddd}
REN      en_source    EN     200
VRANGE   range_source 0      {rng * vddd}
RRANGE   range_source RANGE  200
RREF     IBIAS        0      10Meg
VVMID    vmid_source  0      {vmid}
RVMID    vmid_source  VMID   2

* ---------------------------------------------------------------- control and bias
XLSEN    EN     VDDD   VDDA   0      en_hv  enb_hv                                         rastia_ls
XLSRNG   RANGE  VDDD   VDDA   0      rng_hv rngb_hv                                        rastia_ls
XBIAS    VDDA   0      IBIAS  en_hv  enb_hv rng_hv rngb_hv vbp  vbph vbpc vbn  vbnc         rastia_bias
