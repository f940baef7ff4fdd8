* RASTIA input conveyor loop gain, Tian probe between X and XS
.param rng=0 iin=0 csrc=10p idark=1
.param ifs={rng > 1.5 ? 1u : rng > 0.5 ? 100u : 10u}
.csparam ifs={ifs}

* ---------------------------------------------------------------- circuit
* The connected blocks of the top cell, with the probe between X and XS.
.include $ROOT/circuits/rastia.spice
XDUT     VDDA   VDDD   0      IIN    xs     VMID   IBIAS  EN     RANGE  RANGE1 VOUT   VOUT   rastia_core

* Both sides of the probe, the range network's head and the output start at
* the mid-rail. Left to gmin and source stepping, ss_cold at 3.6 V fails, and
* so does the 500 kOhm range at +FS with a 1 pF source.
.nodeset v(IIN)={vmid} v(xs)={vmid} v(xdut.z)={vmid} v(xdut.sense)={vmid} v(VOUT)={vmid}

VPROBE   xs     IIN    dc 0 ac 0
IPROBE   0      xs     dc 0 ac 0

* ---------------------------------------------------------------- fixture
VVMID    vmid_source  0      {vmid}
RVMID    vmid_source  VMID   2
CLOAD    VOUT         0      5p
IPH      0            IIN    dc {iin}
CPD      IIN          0      {csrc}
BDARK    IIN          0      I={idark*100p*pow(2, (temper - 27) / 8)}
.include $ROOT/benches/range_pins.inc
VDDA     VDDA         0      {vdd}
VDDD     VDDD         0      {vddd}
VEN      en_source    0      {vddd}
REN      en_source    EN     200
IREF     0            IBIAS  10u
RREF     IBIAS        0      10Meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach point 1 2 3
  let level = ($point - 2) * ifs
  alter IPH dc = $&level
  op
  alter VPROBE acmag = 1
  alter IPROBE acmag = 0
  ac dec 20 1k 1g
  let vv_re = real(v(xs))
  let vv_im = imag(v(xs))
  let iv_re = real(vprobe#branch)
  let iv_im = imag(vprobe#branch)
  set voltage_run = $curplot
  alter VPROBE acmag = 0
  alter IPROBE acmag = 1
  ac dec 20 1k 1g
  let vv_re = {$voltage_run}.vv_re
  let vv_im = {$voltage_run}.vv_im
  let iv_re = {$voltage_run}.iv_re
  let iv_im = {$voltage_run}.iv_im
  let vi_re = real(v(xs))
  let vi_im = imag(v(xs))
  let ii_re = real(vprobe#branch)
  let ii_im = imag(vprobe#branch)
  set file = "loop_{$point}.txt"
  wrdata $file vv_re vv_im iv_re iv_im vi_re vi_im ii_re ii_im
end
.endc
.end
