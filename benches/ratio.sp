* RASTIA ratio of the 500 kOhm and 50 kOhm ranges, both in one run
.param rng=0 iin=0 csrc=10p idark=1
.include $ROOT/benches/fixture.inc

VDDA     VDDA      0     {vdd}
VDDD     VDDD      0     {vddd}
VEN      en_source 0     {vddd}
REN      en_source EN    200
IREF     0         IBIAS 10u
RREF     IBIAS     0     10Meg

* Both sweeps run in one deck, so a mismatch sample is the same in each.
* Each runs from +FS down over its own range, as in the dc bench.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc IPH 10.5u -10.5u -0.5u
let iin_total = vpin#branch
wrdata ratio_50k.txt iin_total v(vout)
alterparam rng=2
reset
dc IPH 1.05u -1.05u -0.05u
let iin_total = vpin#branch
wrdata ratio_500k.txt iin_total v(vout)
.endc
.end
