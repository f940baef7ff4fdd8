* RASTIA start-up from a VDDA ramp with EN high and full-scale input
.param rng=0 iin=0 csrc=10p idark=1
.param ifs={rng > 1.5 ? 1u : rng > 0.5 ? 100u : 10u}
.param t_ramp=10u
.csparam t_ramp={t_ramp}
.csparam ifs={ifs}
.include $ROOT/benches/fixture.inc

* Light at full scale. With late=1, VDDD and EN rise only after VDDA.
.param late=0
VDDA     VDDA      0     pwl(0 0 {t_ramp} {vdd})
VDDD     VDDD      0     pwl(0 {vddd * (1 - late)} {t_ramp} {vddd * (1 - late)} {1.2 * t_ramp} {vddd})
VEN      en_source 0     pwl(0 {vddd * (1 - late)} {t_ramp} {vddd * (1 - late)} {1.2 * t_ramp} {vddd})
REN      en_source EN    200
IREF     0         IBIAS 10u
RREF     IBIAS     0     10Meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let level = -ifs
alter IPH dc = $&level
let start = t_ramp
echo "start $&start" > startup_run1_meta.txt
tran 5n 30u uic
linearize v(vout) v(vmid)
wrdata startup_run1.txt v(vout) v(vmid)
let start = 1.2 * t_ramp
echo "start $&start" > startup_run2_meta.txt
alterparam late=1
reset
let level = -ifs
alter IPH dc = $&level
tran 5n 30u uic
linearize v(vout) v(vmid)
wrdata startup_run2.txt v(vout) v(vmid)
.endc
.end
