* ==============================================================================
* controls.inc  Range pins, level shifters and bias cell for block benches
* ==============================================================================
.include $ROOT/benches/range_pins.inc

XLSEN    EN     VDDD   VDDA   0      en_hv   enb_hv                                        rastia_ls
XLSRNG   RANGE  VDDD   VDDA   0      rng_hv  rngb_hv                                       rastia_ls
XLSRNG1  RANGE1 VDDD   VDDA   0      rng1_hv rng1b_hv                                      rastia_ls
XBIAS    VDDA   0      IBIAS  en_hv  enb_hv  rng_hv rng1_hv rng1b_hv vbp vbph vbpc vbn vbnc
+        vbpx   vbpl   sel5   sel5b  sel50   sel50b                                        rastia_bias
