* RASTIA auto-ranging burst, VOUT error at the last rising edge of READY
* case 0 is 50 uA of light from the 500 kOhm range, which should end in the
* 5 kOhm range, and case 1 is 0.5 uA from the 5 kOhm range, which should end
* in the 500 kOhm range. Both take two steps.
.param case=0 csrc=10p idark=1
.param start={case < 0.5 ? 2 : 1}
.param light={case < 0.5 ? -50u : -0.5u} iin=0
.param t_request=2u t_convert=3u t_stop=28u
* The firmware's thresholds in codes from mid-scale: their ratio, 13.9, exceeds
* the 13.4 of the 50 to 5 kOhm gains at ss_cold, and 46 codes take 0.5 uA in
* the 50 kOhm range at ss_cold (44 codes) on to the 500 kOhm range.
.param vref=3.3 over_threshold=640 under_threshold=46
.func bit(value, k) {floor((value + 0.5) / pow(2, k)) - 2 * floor((value + 0.5) / pow(2, k + 1))}
.csparam t_stop={t_stop}
.include $ROOT/benches/fixture_base.inc

VDDA     VDDA      0     {vdd}
VDDD     VDDD      0     {vddd}

* ---------------------------------------------------------------- controller
.model burst_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/burst_ctrl.vvp"]
ACTRL    [clk rst_n req select1 select0 done one zero zero zero
+         code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+         over10 over9 over8 over7 over6 over5 over4 over3 over2 over1 over0
+         under10 under9 under8 under7 under6 under5 under4 under3 under2 under1 under0]
+        [en_logic range1_logic range0_logic ready_logic steps1_logic steps0_logic] burst_ctrl

* ---------------------------------------------------------------- clock, reset and request
* The clock rises at 25 ns + k * 50 ns, so the inputs change on whole
* multiples of 50 ns, half a cycle away from the sampling edges.
ACLOCK   0              clk    clock
VRESET   reset_source   0      pwl(0 0 200n 0 201n 1)
VREQUEST request_source 0      pwl(0 0 {t_request} 0 {t_request + 1n} 1 {t_request + 100n} 1 {t_request + 101n} 0)
VSELECT1 select1_source 0      {start > 1.5 ? 1 : 0}
VSELECT0 select0_source 0      {abs(start - 1) < 0.5 ? 1 : 0}
VONE     one_source     0      1
AINPUTS  [reset_source request_source select1_source select0_source one_source 0]
+        [rst_n req select1 select0 one zero] logic_in

.model clock     d_osc       cntl_array=[-1 1] freq_array=[20Meg 20Meg] duty_cycle=0.5 init_phase=0
+                            rise_delay=1n fall_delay=1n
.model logic_in  adc_bridge  in_low=0.4 in_high=0.6 rise_delay=1n fall_delay=1n

* ---------------------------------------------------------------- thresholds
VOVER10  over10_source  0      {bit(over_threshold, 10)}
VOVER9   over9_source   0      {bit(over_threshold, 9)}
VOVER8   over8_source   0      {bit(over_threshold, 8)}
VOVER7   over7_source   0      {bit(over_threshold, 7)}
VOVER6   over6_source   0      {bit(over_threshold, 6)}
VOVER5   over5_source   0      {bit(over_threshold, 5)}
VOVER4   over4_source   0      {bit(over_threshold, 4)}
VOVER3   over3_source   0      {bit(over_threshold, 3)}
VOVER2   over2_source   0      {bit(over_threshold, 2)}
VOVER1   over1_source   0      {bit(over_threshold, 1)}
VOVER0   over0_source   0      {bit(over_threshold, 0)}
VUNDER10 under10_source 0      {bit(under_threshold, 10)}
VUNDER9  under9_source  0      {bit(under_threshold, 9)}
VUNDER8  under8_source  0      {bit(under_threshold, 8)}
VUNDER7  under7_source  0      {bit(under_threshold, 7)}
VUNDER6  under6_source  0      {bit(under_threshold, 6)}
VUNDER5  under5_source  0      {bit(under_threshold, 5)}
VUNDER4  under4_source  0      {bit(under_threshold, 4)}
VUNDER3  under3_source  0      {bit(under_threshold, 3)}
VUNDER2  under2_source  0      {bit(under_threshold, 2)}
VUNDER1  under1_source  0      {bit(under_threshold, 1)}
VUNDER0  under0_source  0      {bit(under_threshold, 0)}
ATHRESH  [over10_source over9_source over8_source over7_source over6_source over5_source
+         over4_source over3_source over2_source over1_source over0_source
+         under10_source under9_source under8_source under7_source under6_source under5_source
+         under4_source under3_source under2_source under1_source under0_source]
+        [over10 over9 over8 over7 over6 over5 over4 over3 over2 over1 over0
+         under10 under9 under8 under7 under6 under5 under4 under3 under2 under1 under0] logic_in

* ---------------------------------------------------------------- ADC
* VOUT is quantised continuously, and the wrapper holds the code from the
* rising edge of READY. done follows READY by the conversion time.
BCODE    code           0      V = max(0, min(4095, floor(v(vout) / vref * 4096)))
BCODE11  code11_level   0      V = bit(v(code), 11)
BCODE10  code10_level   0      V = bit(v(code), 10)
BCODE9   code9_level    0      V = bit(v(code), 9)
BCODE8   code8_level    0      V = bit(v(code), 8)
BCODE7   code7_level    0      V = bit(v(code), 7)
BCODE6   code6_level    0      V = bit(v(code), 6)
BCODE5   code5_level    0      V = bit(v(code), 5)
BCODE4   code4_level    0      V = bit(v(code), 4)
BCODE3   code3_level    0      V = bit(v(code), 3)
BCODE2   code2_level    0      V = bit(v(code), 2)
BCODE1   code1_level    0      V = bit(v(code), 1)
BCODE0   code0_level    0      V = bit(v(code), 0)
ACODE    [code11_level code10_level code9_level code8_level code7_level code6_level
+         code5_level code4_level code3_level code2_level code1_level code0_level]
+        [code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] logic_in

ADONE    ready_logic    done   conversion
.model conversion d_buffer   rise_delay={t_convert} fall_delay={t_convert}

* ---------------------------------------------------------------- EN, RANGE, RANGE1 and bias
AOUTPUTS [en_logic range1_logic range0_logic] [en_drive range1_drive range0_drive] logic_out
REN      en_drive       EN     200
RRANGE1  range1_drive   RANGE1 200
RRANGE   range0_drive   RANGE  200
GREF     0              IBIAS  en_drive 0 {10u / vddd}
RREF     IBIAS          0      10Meg

.model logic_out dac_bridge  out_low=0 out_high={vddd} t_rise=2n t_fall=2n

XDUT     VDDA VDDD 0 IIN VMID IBIAS EN RANGE RANGE1 VOUT rastia

* ---------------------------------------------------------------- light
* The light is ramped in while EN is still low, and the fixture's own source
* is held at zero. The powered-down operating point with 50 uA of light does
* not converge at ss_cold.
ILIGHT   0              pd     pwl(0 0 0.5u 0 1.5u {light})

* ---------------------------------------------------------------- monitors
AMONITOR [en_logic ready_logic done range1_logic range0_logic steps1_logic steps0_logic]
+        [en_monitor ready_monitor done_monitor range1_monitor range0_monitor steps1_monitor
+         steps0_monitor] monitor
.model monitor   dac_bridge  out_low=0 out_high=1 t_rise=1n t_fall=1n

* The settled value is taken when the last done rises, one clock edge before
* EN falls. Range and steps are read as EN falls, after the burst has ended.
.control
set num_threads=1
save vout code request_source en_monitor ready_monitor done_monitor
+    range1_monitor range0_monitor steps1_monitor steps0_monitor
* The step is held to 1 ns. A longer step that ngspice rejected after the
* controller had already run to a clock edge stopped Icarus with a time
* reversal.
tran 2n $&t_stop 0 1n
meas tran t_request_rise when v(request_source)=0.5 rise=1
meas tran t_en_fall when v(en_monitor)=0.5 fall=1
meas tran t_last_ready when v(ready_monitor)=0.5 rise=last
meas tran code_first find v(code) when v(ready_monitor)=0.5 rise=1
meas tran code_last find v(code) when v(ready_monitor)=0.5 rise=last
meas tran vout_last_ready find v(vout) when v(ready_monitor)=0.5 rise=last
meas tran vout_settled find v(vout) when v(done_monitor)=0.5 rise=last
meas tran range1_end find v(range1_monitor) when v(en_monitor)=0.5 fall=1
meas tran range0_end find v(range0_monitor) when v(en_monitor)=0.5 fall=1
meas tran steps1_end find v(steps1_monitor) when v(en_monitor)=0.5 fall=1
meas tran steps0_end find v(steps0_monitor) when v(en_monitor)=0.5 fall=1
let t_last_ready_us = 1e6 * (t_last_ready - t_request_rise)
let steps = 2 * (steps1_end gt 0.5) + (steps0_end gt 0.5)
let range_final = 2 * (range1_end gt 0.5) + (range0_end gt 0.5)
let error = 100 * abs(vout_last_ready - vout_settled) / 0.5
echo "t_last_ready_us = $&t_last_ready_us"
echo "steps = $&steps"
echo "range_final = $&range_final"
echo "error_pct = $&error"
.endc
.end
