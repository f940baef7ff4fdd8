* RASTIA settling after RANGE changes with EN high
.param rng=0 iin=0 csrc=10p idark=1
.param t_change=5u first=1 light=-10u
.csparam t_change={t_change}
.include $ROOT/circuits/rastia.spice

* ---------------------------------------------------------------- fixture
VVMID    vmid_source  0      {vmid}
RVMID    vmid_source  VMID   2
CLOAD    VOUT         0      5p
IPH      0            pd     dc {light}
CPD      pd           0      {csrc}
BDARK    pd           0      I={idark*100p*pow(2, (temper - 27) / 8)}
VPIN     pd           IIN    0
VRANGE   range_source 0      pwl(0 {first * vddd} {t_change} {first * vddd} {t_change + 2n} {(1 - first) * vddd})
RRANGE   range_source RANGE  200
RRANGE1  RANGE1       0      200
VDDA     VDDA         0      {vdd}
VDDD     VDDD         0      {vddd}
VEN      en_source    0      {vddd}
REN      en_source    EN     200
IREF     0            IBIAS  10u
RREF     IBIAS        0      10Meg
XDUT     VDDA VDDD 0 IIN VMID IBIAS EN RANGE RANGE1 VOUT rastia

* Run 1 goes from the 5 kOhm to the 50 kOhm range at -10 uA, and run 2 the
* other way at -100 uA, so each run ends at full scale in its new range.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let start = t_change + 1n
echo "start $&start" > range_run1_meta.txt
echo "start $&start" > range_run2_meta.txt
tran 2n 12u
linearize v(vout) v(vmid)
wrdata range_run1.txt v(vout) v(vmid)
alterparam first=0
alterparam light=-100u
reset
tran 2n 12u
linearize v(vout) v(vmid)
wrdata range_run2.txt v(vout) v(vmid)
.endc
.end
