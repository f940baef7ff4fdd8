* RASTIA recovery from a 2x full-scale input, each range
.param rng=0 iin=0 csrc=10p idark=1
.param ifs={rng > 1.5 ? 1u : rng > 0.5 ? 100u : 10u}
.param t_step=5u sign=1
.csparam t_step={t_step}
.include $ROOT/benches/fixture.inc

VDDA     VDDA      0     {vdd}
VDDD     VDDD      0     {vddd}
VEN      en_source 0     {vddd}
REN      en_source EN    200
IREF     0         IBIAS 10u
RREF     IBIAS     0     10Meg

* The photocurrent steps with a 2 ns edge from twice full scale to full scale
* of the other sign, once in each direction. IPH of the fixture stays at 0.
ISTEP    0         pd    pwl(0 {2 * sign * ifs} {t_step} {2 * sign * ifs} {t_step + 2n} {-sign * ifs})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let start = t_step + 1n
echo "start $&start" > overload_run1_meta.txt
echo "start $&start" > overload_run2_meta.txt
tran 2n 12u
linearize v(vout) v(vmid)
wrdata overload_run1.txt v(vout) v(vmid)
alterparam sign=-1
reset
tran 2n 12u
linearize v(vout) v(vmid)
wrdata overload_run2.txt v(vout) v(vmid)
.endc
.end
