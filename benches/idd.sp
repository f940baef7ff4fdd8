* RASTIA active supply current, 5 kOhm range
.param rng=1 iin=0 csrc=10p idark=1
.param ifs={rng > 1.5 ? 1u : rng > 0.5 ? 100u : 10u}
.csparam ifs={ifs}
.include $ROOT/benches/fixture.inc

VDDA     VDDA      0     {vdd}
VDDD     VDDD      0     {vddd}
VEN      en_source 0     {vddd}
REN      en_source EN    200
IREF     0         IBIAS 10u
RREF     IBIAS     0     10Meg

* The current is averaged over the last microsecond of a transient at each
* input, since a failed operating point would silently become a transient.
.control
set num_threads=1
foreach point 1 2 3
  let level = ($point - 2) * ifs
  alter IPH dc = $&level
  tran 10n 5u
  meas tran idda_$point avg i(vdda) from=4u to=5u
  meas tran iddd_$point avg i(vddd) from=4u to=5u
end
let idd_1 = -(tran1.idda_1 + tran1.iddd_1)
let idd_2 = -(tran2.idda_2 + tran2.iddd_2)
let idd_3 = -(tran3.idda_3 + tran3.iddd_3)
compose currents values $&idd_1 $&idd_2 $&idd_3
let worst = 1e6 * vecmax(currents)
echo "idd_ua = $&worst"
.endc
.end
