* RASTIA wake-up from EN with the input held through power-down
* The input iin is given once, by the run: the wakeup row sweeps it, and the
* model bench sets it for its own runs.
.param rng=0 csrc=10p idark=1
.param t_enable=2u
.param t_stop={rng > 1.5 ? 14u : 10u}
.csparam t_enable={t_enable}
.csparam t_stop={t_stop}
.include $ROOT/benches/fixture.inc

VDDA     VDDA      0     {vdd}
VDDD     VDDD      0     {vddd}
VEN      en_source 0     pwl(0 0 {t_enable} 0 {t_enable + 2n} {vddd})
REN      en_source EN    200
IREF     0         IBIAS pwl(0 0 {t_enable} 0 {t_enable + 2n} 10u)
RREF     IBIAS     0     10Meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let start = t_enable + 1n
echo "start $&start" > wake_run_meta.txt
* A 4 ns ceiling on the step keeps t_wake as it was at ss_cold (0.967 us) and
* halves the run's time against the simulator's own step control.
tran 2n $&t_stop 0 4n
linearize v(vout) v(vmid)
wrdata wake_run.txt v(vout) v(vmid)
.endc
.end
