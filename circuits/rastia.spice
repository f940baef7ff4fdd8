* ==============================================================================
* rastia.spice  RASTIA photodiode transimpedance front end, top cell
* ==============================================================================

* ---------------------------------------------------------------- connected blocks
* XS and XF are the feedback inputs of the two conveyors. The top cell joins
* them to IIN and VOUT, and the loop benches break them there.
.subckt rastia_core VDDA VDDD VSS IIN XS VMID IBIAS EN RANGE RANGE1 VOUT XF

* SPICE names are not case-sensitive, so the VDDA-level copies of the pins
* carry a suffix. The bias cell decodes the two range pins into the selects.
XLSEN    EN     VDDD   VDDA   VSS    en_hv   enb_hv                                        rastia_ls
XLSRNG   RANGE  VDDD   VDDA   VSS    rng_hv  rngb_hv                                       rastia_ls
XLSRNG1  RANGE1 VDDD   VDDA   VSS    rng1_hv rng1b_hv                                      rastia_ls

XBIAS    VDDA   VSS    IBIAS  en_hv  enb_hv  rng_hv rng1_hv rng1b_hv vbp vbph vbpc vbn vbnc
+        vbpx   vbpl   sel5   sel5b  sel50   sel50b                                        rastia_bias

XCCII    VDDA   VSS    VMID   IIN    XS     z      en_hv  enb_hv sel5 sel5b rng1_hv rng1b_hv
+        vbp    vbph   vbpc   vbpx   vbpl                                                  rastia_ccii
XRANGE   VDDA   VSS    VMID   z      sense  sel5   sel5b  sel50  sel50b rng1_hv rng1b_hv   rastia_range
XBUF     VDDA   VSS    sense  VOUT   XF     en_hv  enb_hv vbp    vbpc   vbn    vbnc        rastia_buf

* ---------------------------------------------------------------- wire estimates
* Estimated loads of the routes between the cells, removed once the top
* cell is drawn. A route is taken as 300 to 500 um of Metal4 or Metal5 at
* about 0.1 fF/um, z and sense as short routes between neighbours, and the
* raw RANGE line as a short one into the bias cell's decoder.
XCw_vbp     vbp     VSS    cparasitic c=50f
XCw_vbph    vbph    VSS    cparasitic c=30f
XCw_vbpc    vbpc    VSS    cparasitic c=50f
XCw_vbn     vbn     VSS    cparasitic c=30f
XCw_vbnc    vbnc    VSS    cparasitic c=30f
XCw_en      en_hv   VSS    cparasitic c=50f
XCw_enb     enb_hv  VSS    cparasitic c=50f
XCw_rng     rng_hv  VSS    cparasitic c=20f
XCw_rng1    rng1_hv VSS    cparasitic c=50f
XCw_rng1b   rng1b_hv VSS   cparasitic c=50f
XCw_sel5    sel5    VSS    cparasitic c=50f
XCw_sel5b   sel5b   VSS    cparasitic c=50f
XCw_sel50   sel50   VSS    cparasitic c=30f
XCw_sel50b  sel50b  VSS    cparasitic c=30f
XCw_vbpx    vbpx    VSS    cparasitic c=50f
XCw_vbpl    vbpl    VSS    cparasitic c=30f
XCw_z       z       VSS    cparasitic c=20f
XCw_sense   sense   VSS    cparasitic c=20f
XCw_vout    VOUT    VSS    cparasitic c=50f

.ends rastia_core

* ---------------------------------------------------------------- top cell
.subckt rastia VDDA VDDD VSS IIN VMID IBIAS EN RANGE RANGE1 VOUT
XCORE    VDDA   VDDD   VSS    IIN    IIN    VMID   IBIAS  EN     RANGE  RANGE1 VOUT   VOUT   rastia_core
.ends rastia
