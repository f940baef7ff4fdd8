* RASTIA range network, bandwidth from a current into Z to VOUT
.param rng=0 csrc=10p

.include $ROOT/circuits/rastia_ls.spice
.include $ROOT/circuits/rastia_bias.spice
.include $ROOT/circuits/rastia_ccii.spice
.include $ROOT/circuits/rastia_buf.spice

* ---------------------------------------------------------------- supplies and pins
VDDA     VDDA         0      {vdd}
VDDD     VDDD         0      {vddd}
VEN      en_source    0      {vddd}
REN      en_source    EN     200
IREF     0            IBIAS  10u
RREF     IBIAS        0      10Meg
VVMID    vmid_source  0      {vmid}
RVMID    vmid_source  VMID   2

* ---------------------------------------------------------------- front end
* Wired as rastia_core, with XS on IIN and XF on VOUT.
.include $ROOT/benches/controls.inc
XCCII    VDDA   0      VMID   IIN    IIN    Z      en_hv   enb_hv sel5 sel5b rng1_hv rng1b_hv
+        vbp    vbph   vbpc   vbpx   vbpl                                                  rastia_ccii
XRANGE   VDDA   0      VMID   Z      sense  sel5   sel5b  sel50  sel50b rng1_hv rng1b_hv   rastia_range
XBUF     VDDA   0      sense  VOUT   VOUT   en_hv  enb_hv  vbp  vbpc vbn  vbnc             rastia_buf
CLOAD    VOUT   0      5p

* ---------------------------------------------------------------- photodiode and test current
* The photodiode is dark and carries no AC, so the only signal is IZ.
IPH      0      IIN    dc 0 ac 0
CPD      IIN    0      {csrc}
IZ       0      Z      dc 0 ac 1

.control
set num_threads=1
ac dec 100 1k 1g
meas ac vout_low find vm(vout) at=1k
let vout_corner = vout_low / sqrt(2)
meas ac f_corner when vm(vout)=$&vout_corner fall=1
let bw = f_corner / 1e6
echo "bw_mhz = $&bw"
.endc
.end
