* RASTIA output buffer loop gain, Tian probe between X and XF
.param rng=0 iin=0 csrc=10p idark=1

.include $ROOT/circuits/rastia_ls.spice
.include $ROOT/circuits/rastia_bias.spice

* ---------------------------------------------------------------- circuit
* The buffer is driven from a source of the range node's impedance, with its
* own bias cell and level shifter, and the probe between X and XF.
.include $ROOT/benches/controls.inc
XBUF     VDDA   0      sense  VOUT   xf     en_hv  enb_hv  vbp vbpc vbn vbnc          rastia_buf

VPROBE   xf     VOUT   dc 0 ac 0
IPROBE   0      xf     dc 0 ac 0

* ---------------------------------------------------------------- fixture
VLEVEL   level_source 0      1.65
RLEVEL   level_source sense  50k
CLOAD    VOUT         0      5p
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
  let level = 1.65 + ($point - 2) * 0.5
  alter VLEVEL dc = $&level
  op
  alter VPROBE acmag = 1
  alter IPROBE acmag = 0
  ac dec 20 1k 1g
  let vv_re = real(v(xf))
  let vv_im = imag(v(xf))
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
  let vi_re = real(v(xf))
  let vi_im = imag(v(xf))
  let ii_re = real(vprobe#branch)
  let ii_im = imag(vprobe#branch)
  set file = "bufloop_{$point}.txt"
  wrdata $file vv_re vv_im iv_re iv_im vi_re vi_im ii_re ii_im
end
.endc
.end
