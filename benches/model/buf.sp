* RASTIA model block run, output buffer from Y to its 5 pF load
.csparam vy_1={vy_1}
.csparam vy_2=0
.csparam vy_3={vy_3}
.csparam vy_span={vy_span}
.include $ROOT/benches/model/blocks.inc
VEN      en_source    0      {vddd}
IREF     0            IBIAS  10u

XDUT     VDDB   0      Y      X      X      en_hv  enb_hv vbp  vbpc vbn  vbnc              rastia_buf
VY       Y      VMID   dc 0 ac 1
CLOAD    X      0      5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The sweep and the AC points follow the range node's own swing (vy_span,
* vy_1 and vy_3 from the range network's run). The sweep runs upward,
* because the operating point at +vy_span failed at ss_cold, and its stop
* lies half a step beyond the span so that the last point is not lost.
let step = vy_span / 20
let start = -vy_span
let stop = vy_span + step / 2
dc VY $&start $&stop $&step
let vy = v(y) - v(vmid)
let vx = v(x) - v(vmid)
let iddb = -i(vddb)
wrdata buf_dc.txt vy vx iddb

foreach point 1 2 3
  let level = vy_$point
  alter VY dc = $&level
  ac dec 20 1k 1g
  let vx = v(x)
  let iy = -i(vy)
  set file = "buf_ac_{$point}.txt"
  wrdata $file real(vx) imag(vx) real(iy) imag(iy)
end
.endc
.end
