* RASTIA supply rejection from VDDA to VOUT, zero input
.param rng=0 iin=0 csrc=10p idark=1
.include $ROOT/benches/fixture.inc

VDDA     VDDA      0     dc {vdd} ac 1
VDDD     VDDD      0     {vddd}
VEN      en_source 0     {vddd}
REN      en_source EN    200
IREF     0         IBIAS 10u
RREF     IBIAS     0     10Meg

* The photodiode source carries the fixture's unit AC drive, which would add
* to the ripple.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter IPH acmag = 0
op
ac dec 20 100 10meg
let mag = vm(vout)
wrdata psrr.txt mag
let gain = db(mag)
meas ac psrr_1k   find gain at=1k
meas ac psrr_100k find gain at=100k
meas ac psrr_1m   find gain at=1meg
.endc
.end
