* RASTIA settling after a range step with EN held
* step 0 is 500 to 50 kOhm, 1 is 50 to 5 kOhm, 2 is 5 to 50 kOhm and 3 is
* 50 to 500 kOhm. The light is the new range's full scale, so a step to a
* lower gain starts overloaded.
.param step=0 csrc=10p idark=1
.param from={step < 0.5 ? 2 : step < 2.5 ? step - 1 : 0}
.param to={step < 0.5 ? 0 : step < 1.5 ? 1 : step < 2.5 ? 0 : 2}
.param iin={to < 0.5 ? -10u : to < 1.5 ? -100u : -1u}
.param t_change=5u
.csparam t_change={t_change}
.include $ROOT/benches/fixture_base.inc

* ---------------------------------------------------------------- range pins
VRANGE   range_source  0       pwl(0 {abs(from - 1) < 0.5 ? vddd : 0} {t_change} {abs(from - 1) < 0.5 ? vddd : 0}
+                              {t_change + 2n} {abs(to - 1) < 0.5 ? vddd : 0})
RRANGE   range_source  RANGE   200
VRANGE1  range1_source 0       pwl(0 {from > 1.5 ? vddd : 0} {t_change} {from > 1.5 ? vddd : 0}
+                              {t_change + 2n} {to > 1.5 ? vddd : 0})
RRANGE1  range1_source RANGE1  200

XDUT     VDDA VDDD 0 IIN VMID IBIAS EN RANGE RANGE1 VOUT rastia

VDDA     VDDA      0     {vdd}
VDDD     VDDD      0     {vddd}
VEN      en_source 0     {vddd}
REN      en_source EN    200
IREF     0         IBIAS 10u
RREF     IBIAS     0     10Meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let start = t_change + 1n
echo "start $&start" > rerange_run_meta.txt
tran 2n 15u
linearize v(vout) v(vmid)
wrdata rerange_run.txt v(vout) v(vmid)
.endc
.end
