* RASTIA model run, input-referred current noise spectrum of the whole circuit
.include $ROOT/benches/fixture.inc

VDDA     VDDA      0     {vdd}
VDDD     VDDD      0     {vddd}
VEN      en_source 0     {vddd}
REN      en_source EN    200
IREF     0         IBIAS 10u
RREF     IBIAS     0     10Meg

* rshunt puts 1 TOhm from every node to ground, because the whole circuit's
* operating point at ss_cold otherwise ends in NaN. Its noise (0.13 fA/rtHz)
* and its load are far below those of every range.
.options rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vout) IPH dec 10 10 100meg
setplot noise1
let in = inoise_spectrum
wrdata noise.txt in
.endc
.end
