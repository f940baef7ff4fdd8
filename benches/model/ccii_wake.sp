* RASTIA model block run, conveyor and range network waking at full scale
.csparam t_enable={t_enable}
.include $ROOT/benches/model/blocks.inc
VEN      en_source    0      pwl(0 0 {t_enable} 0 {t_enable + 2n} {vddd})
IREF     0            IBIAS  pwl(0 0 {t_enable} 0 {t_enable + 2n} 10u)

* The range network loads Z as in the whole circuit, because Z slews and
* overshoots on its own node capacitance while the conveyor wakes.
XDUT     VDDB   0      VMID   X      X      Z      en_hv  enb_hv sel5 sel5b rng1_hv rng1b_hv
+        vbp    vbph   vbpc   vbpx   vbpl                                                  rastia_ccii
XRANGE   VDDB   0      VMID   Z      SENSE  sel5   sel5b  sel50  sel50b rng1_hv rng1b_hv   rastia_range
IIN      0      X      {iin}
CPD      X      0      10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "start $&t_enable" > ccii_wake_meta.txt
* Both polarities have settled to 1e-5 of full scale by 2 us at ss_cold, so
* the run stops at 3 us. t_dead and tau then differ from a 6 us run by less
* than one part in a million.
tran 2n 3u
linearize v(sense) v(vmid)
wrdata ccii_wake.txt v(sense) v(vmid)
.endc
.end
