* RASTIA model block run, buffer wake-up from EN with Y at full scale
.csparam t_enable={t_enable}
.include $ROOT/benches/model/blocks.inc
VEN      en_source    0      pwl(0 0 {t_enable} 0 {t_enable + 2n} {vddd})
IREF     0            IBIAS  pwl(0 0 {t_enable} 0 {t_enable + 2n} 10u)

XDUT     VDDB   0      Y      X      X      en_hv  enb_hv vbp  vbpc vbn  vbnc              rastia_buf
VY       Y      VMID   {vy}
CLOAD    X      0      5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "start $&t_enable" > buf_wake_meta.txt
tran 2n 6u
linearize v(x) v(y)
wrdata buf_wake.txt v(x) v(y)
.endc
.end
