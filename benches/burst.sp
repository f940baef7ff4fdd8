* RASTIA burst under the controller, VOUT error at the rising edge of READY
.param rng=0 csrc=10p idark=1
.param iin={rng > 0.5 ? -100u : -10u}
.param t_request=2u t_convert=3u
.csparam iin_level={iin}
.include $ROOT/benches/fixture_base.inc

VDDA     VDDA      0     {vdd}
VDDD     VDDD      0     {vddd}

* ---------------------------------------------------------------- controller
.model burst_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/burst_ctrl.vvp"]
* Manual mode with one range and no re-range step. Every count takes its
* default because the wrapper ties it to zero, and the code and thresholds
* are held at zero.
ACTRL    [clk rst_n req select1 select0 done zero zero zero zero
+         zero zero zero zero zero zero zero zero zero zero zero zero
+         zero zero zero zero zero zero zero zero zero zero zero zero
+         zero zero zero zero zero zero zero zero zero zero]
+        [en_logic range1_logic range0_logic ready_logic steps1 steps0] burst_ctrl

* ---------------------------------------------------------------- clock, reset and request
* The clock rises at 25 ns + k * 50 ns, so the inputs change on whole
* multiples of 50 ns, half a cycle away from the sampling edges.
ACLOCK   0              clk    clock
VRESET   reset_source   0      pwl(0 0 200n 0 201n 1)
VREQUEST request_source 0      pwl(0 0 {t_request} 0 {t_request + 1n} 1 {t_request + 100n} 1 {t_request + 101n} 0)
VSELECT1 select1_source 0      {rng > 1.5 ? 1 : 0}
VSELECT0 select0_source 0      {abs(rng - 1) < 0.5 ? 1 : 0}
AINPUTS  [reset_source request_source select1_source select0_source 0]
+        [rst_n req select1 select0 zero] logic_in

.model clock     d_osc       cntl_array=[-1 1] freq_array=[20Meg 20Meg] duty_cycle=0.5 init_phase=0
+                            rise_delay=1n fall_delay=1n
.model logic_in  adc_bridge  in_low=0.4 in_high=0.6 rise_delay=1n fall_delay=1n

* ---------------------------------------------------------------- ADC
* done follows READY by the conversion time.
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

* ---------------------------------------------------------------- monitors
AMONITOR [en_logic ready_logic done] [en_monitor ready_monitor done_monitor] monitor
.model monitor   dac_bridge  out_low=0 out_high=1 t_rise=1n t_fall=1n

* VOUT is taken when READY rises and again when done rises, one clock edge
* before EN falls.
.control
set num_threads=1
save vout vmid en_monitor ready_monitor done_monitor
* The step is held to 1 ns. A longer step that ngspice rejected after the
* controller had already run to a clock edge stopped Icarus with a time
* reversal.
tran 2n 9u 0 1n
meas tran t_en_rise when v(en_monitor)=0.5 rise=1
meas tran t_en_fall when v(en_monitor)=0.5 fall=1
meas tran t_ready_rise when v(ready_monitor)=0.5 rise=1
meas tran vout_ready find v(vout) when v(ready_monitor)=0.5 rise=1
meas tran vout_settled find v(vout) when v(done_monitor)=0.5 rise=1
meas tran vmid_settled find v(vmid) when v(done_monitor)=0.5 rise=1
let t_ready = 1e6 * (t_ready_rise - t_en_rise)
let t_burst = 1e6 * (t_en_fall - t_en_rise)
let transimpedance = (vout_settled - vmid_settled) / abs(iin_level) / 1e3
let error = 100 * abs(vout_ready - vout_settled) / 0.5
echo "t_ready_us = $&t_ready"
echo "t_burst_us = $&t_burst"
echo "rt_kohm = $&transimpedance"
echo "error_pct = $&error"
.endc
.end
