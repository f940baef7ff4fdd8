* RASTIA input-referred current noise, 50 kOhm range, a .noise estimate
.param rng=0 iin=0 csrc=10p idark=1
.include $ROOT/benches/fixture.inc

VDDA     VDDA      0     {vdd}
VDDD     VDDD      0     {vddd}
VEN      en_source 0     {vddd}
REN      en_source EN    200
IREF     0         IBIAS 10u
RREF     IBIAS     0     10Meg

* The noise is referred to IPH, the photocurrent source, so inoise is in
* A/rtHz. It is a small-signal estimate at the zero-input operating point.
.control
set num_threads=1
noise v(vout) IPH lin 1 100k 100k
setplot noise1
let in_pa = 1e12 * inoise_spectrum
echo "in_pa = $&in_pa"
.endc
.end
