* RASTIA level shifter, input edge to both outputs past half of VDDA
.param rng=0 csrc=10p
.param t_rise=1u t_fall=3u
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam half_a={vddd / 2}
.csparam half_y={vdd / 2}

.include $ROOT/circuits/rastia_bias.spice
.include $ROOT/circuits/rastia_ccii.spice
.include $ROOT/circuits/rastia_range.spice
.include $ROOT/circuits/rastia_buf.spice

* ---------------------------------------------------------------- supplies and pins
VDDA     VDDA         0      {vdd}
VDDD     VDDD         0      {vddd}
VEN      en_source    0      pulse(0 {vddd} {t_rise - 1n} 2n 2n {t_fall - t_rise - 2n} 10u)
REN      en_source    EN     200
.include $ROOT/benches/range_pins.inc
* The reference switches with EN, as the system's bias generator does. Held
* on in power-down it drove IBIAS far above VDDA, and the operating point
* failed at ss_cold and 3.6 V.
IREF     0            IBIAS  pulse(0 10u {t_rise - 1n} 2n 2n {t_fall - t_rise - 2n} 10u)
RREF     IBIAS        0      10Meg
VVMID    vmid_source  0      {vmid}
RVMID    vmid_source  VMID   2

* ---------------------------------------------------------------- shifters
XLSEN    EN     VDDD   VDDA   0      en_hv  enb_hv                                         rastia_ls
XLSRNG   RANGE  VDDD   VDDA   0      rng_hv  rngb_hv                                       rastia_ls
XLSRNG1  RANGE1 VDDD   VDDA   0      rng1_hv rng1b_hv                                      rastia_ls

* ---------------------------------------------------------------- loads of en_hv and enb_hv
* The blocks are wired as in the top cell, with IIN joined to XS and VOUT to XF.
XBIAS    VDDA   0      IBIAS  en_hv  enb_hv  rng_hv rng1_hv rng1b_hv vbp vbph vbpc vbn vbnc
+        vbpx   vbpl   sel5   sel5b  sel50   sel50b                                        rastia_bias
XCCII    VDDA   0      VMID   IIN    IIN    z      en_hv   enb_hv sel5 sel5b rng1_hv rng1b_hv
+        vbp    vbph   vbpc   vbpx   vbpl                                                  rastia_ccii
XRANGE   VDDA   0      VMID   z      sense  sel5   sel5b  sel50  sel50b rng1_hv rng1b_hv   rastia_range
XBUF     VDDA   0      sense  VOUT   VOUT   en_hv  enb_hv  vbp  vbpc vbn  vbnc             rastia_buf
CPD      IIN    0      {csrc}
CLOAD    VOUT   0      5p

* The buffer leaves VOUT floating in power-down. RVOUT gives the operating
* point a DC path there, which avoids ngspice's transient fallback.
RVOUT    VOUT   VMID   100Meg

* EN crosses half of VDDD at the middle of each edge. A missing crossing
* leaves its vector undefined, so the figure is not printed.
.control
set num_threads=1
tran 0.1n 3.5u 0 1n
meas tran a_rise  when v(en)=$&half_a rise=1
meas tran y_rise  when v(en_hv)=$&half_y rise=1
meas tran yb_fall when v(enb_hv)=$&half_y fall=1
meas tran a_fall  when v(en)=$&half_a fall=1 td=$&t_rise
meas tran y_fall  when v(en_hv)=$&half_y fall=1 td=$&t_rise
meas tran yb_rise when v(enb_hv)=$&half_y rise=1 td=$&t_rise
compose rising values $&y_rise $&yb_fall
compose falling values $&y_fall $&yb_rise
let delay_rise = 1e9 * (vecmax(rising) - a_rise)
let delay_fall = 1e9 * (vecmax(falling) - a_fall)
compose delays values $&delay_rise $&delay_fall
let worst = vecmax(delays)
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "delay_ns = $&worst"
.endc
.end
