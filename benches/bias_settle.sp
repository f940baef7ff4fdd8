* RASTIA bias settling, EN to a conveyor source unit's current
.param rng=0
.param t_enable=2u
.csparam t_enable={t_enable}

.include $ROOT/circuits/rastia_ls.spice
.include $ROOT/circuits/rastia_ccii.spice
.include $ROOT/circuits/rastia_range.spice
.include $ROOT/circuits/rastia_buf.spice

* ---------------------------------------------------------------- supplies and pins
* EN and the reference current rise together, after an operating point in
* power-down.
VDDA     VDDA         0      {vdd}
VDDD     VDDD         0      {vddd}
VEN      en_source    0      pwl(0 0 {t_enable} 0 {t_enable + 2n} {vddd})
REN      en_source    EN     200
IREF     0            IBIAS  pwl(0 0 {t_enable} 0 {t_enable + 2n} 10u)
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

* ---------------------------------------------------------------- photodiode
IPH      0      IIN    dc 0
CPD      IIN    0      10p

* ---------------------------------------------------------------- source unit
* One conveyor source, with its drain held at the level of X
XMUNIT   unit   vbp    VDDA   VDDA   sg13_hv_pmos w=180u l=4u ng=18
VUNIT    unit   0      1.65

.control
set num_threads=1
tran 2n 12u 0 2n
meas tran unit_final find i(vunit) at=12u
let unit_error = abs(i(vunit) - unit_final) / abs(unit_final)
meas tran unit_settled when unit_error=0.01 fall=last
let settle = (unit_settled - t_enable) * 1e6
echo "settle_us = $&settle"
.endc
.end
