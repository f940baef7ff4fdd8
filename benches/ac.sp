* RASTIA AC transimpedance from the photodiode to VOUT
.param rng=0 iin=0 csrc=10p idark=1
.param ifs={rng > 1.5 ? 1u : rng > 0.5 ? 100u : 10u}
.csparam ifs={ifs}
.include $ROOT/benches/fixture.inc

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
foreach point 1 2 3
  let level = ($point - 2) * ifs
  alter IPH dc = $&level
  op
  ac dec 20 1k 1g
  let mag = vm(vout)
  set file = "ac_{$point}.txt"
  wrdata $file mag
end
.endc
.end
