* RASTIA model block run, range network driven at Z
.param ifs={rng > 1.5 ? 1u : rng > 0.5 ? 100u : 10u}
.csparam ifs={ifs}
.include $ROOT/benches/model/blocks.inc
VEN      en_source    0      {vddd}
IREF     0            IBIAS  10u

* IZ is the conveyed current, drawn out of Z as the conveyor does for a
* positive input. SENSE is left open, since the buffer's Y is taken from
* its own run.
XDUT     VDDB   0      VMID   Z      SENSE  sel5   sel5b  sel50  sel50b rng1_hv rng1b_hv   rastia_range
IZ       Z      0      dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step = ifs / 20
let start = ifs + step
let stop = -ifs - step
let down = -step
dc IZ $&start $&stop $&down
let vz = v(z) - v(vmid)
let vs = v(sense) - v(vmid)
wrdata range_dc.txt vz vs

foreach point 1 2 3
  let level = ($point - 2) * ifs
  alter IZ dc = $&level
  ac dec 20 1k 1g
  let vz = v(z)
  let vs = v(sense)
  set file = "range_ac_{$point}.txt"
  wrdata $file real(vz) imag(vz) real(vs) imag(vs)
end
.endc
.end
