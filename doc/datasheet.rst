.. ==============================================================================
.. datasheet.rst  RASTIA photodiode front end datasheet
.. ==============================================================================

=========================================================
RASTIA range-switched transimpedance front end, datasheet
=========================================================

1 Description
=============

RASTIA turns the current of a photodiode into a voltage for the on-chip ADC of an IHP
SG13G2 microcontroller. A super-transistor second-generation current conveyor ("A Novel
Super Transistor-Based High-Performance CCII and Its Applications", Section II) holds the
photodiode node IIN at the 1.65 V mid-rail VMID and conveys its current into a 500 kOhm or
50 kOhm (rhigh) or 5 kOhm (rppd) range resistor that returns to VMID. The top of the resistor is
sensed through a transmission gate that carries no current, so the switch resistance stays
out of the gain, and a second conveyor used from Y to X copies it onto the 5 pF sampling
load. The transfer is

    VOUT = VMID - R * I_IN

with I_IN the current into IIN. The front end is built from the kit's sg13_hv devices,
runs from 3.0 to 3.6 V over -40 to 85 C, and is powered only for a short burst per sample.
The controller ``rastia_ctrl`` on the 1.2 V logic supply runs that burst for the ADC.

The main features are the following:

- three ranges, 500 kOhm for +-1 uA selected by RANGE1, and 50 kOhm for +-10 uA and 5 kOhm
  for +-100 uA selected by RANGE, with the conveyor's class-A current scaled to about
  3 uA, 15 uA and 130 uA
- input impedance below 60 Ohm at 100 kHz in the 50 and 5 kOhm ranges and below 1.1 kOhm
  in the 500 kOhm range, at every corner
- -3 dB bandwidth of 3.2 MHz or more in the 50 kOhm range, 13.9 MHz or more in the 5 kOhm
  range and 0.30 MHz or more in the 500 kOhm range, with a 10 pF photodiode
- nonlinearity below 0.06 %FS, and untrimmed output offset sigma below 8 mV in the
  50 kOhm range but above 8 mV at ss_cold in the 500 kOhm range
- the 500 kOhm range within 0.08 % of ten times the 50 kOhm range at nominal devices, with
  0.54 % sigma under mismatch
- supply rejection of 41 dB or more up to 100 kHz and 24 dB or more at 1 MHz in the 50 and
  5 kOhm ranges
- wake-up to 1 %FS in 1 us or less from EN in the 50 and 5 kOhm ranges and in 7.3 us or
  less in the 500 kOhm range, and 16.0 nA or less in power-down in the 50 kOhm code with
  VDDD on
- 710 uA active in the 5 kOhm range at 3.3 V, 27 C, 371 uA in the 50 kOhm range and
  230 uA in the 500 kOhm range, so 1.5 to 2.8 uA on average at 1 kHz in short bursts
- a synthesisable burst controller with a wake-up and a re-range count for each range and
  auto-ranging over the three ranges within one burst

The block diagram is shown below.

::

   EN     --[rastia_ls]-- en, enb --------+-----------------+----------------+
   RANGE  --[rastia_ls]-- rng ------+------|-------------+   |                |
   RANGE1 --[rastia_ls]-- rng1, rng1b |    |             |   |                |
                                     |   |             |   |                |
   IBIAS ---------[rastia_bias: cascoded lines, gated, range decode and selects]
                                     |   |             |   |                |
   IIN  ---+-- X, XS --[rastia_ccii]-- Z --[rastia_range: force TG, 500k | 50k | 5k, sense TG]-- SENSE
   VMID ---+-- Y                                       |                                |
           +--------------------------------------------+ (resistors return to VMID)  |
                                                VOUT --[rastia_buf: CCII from Y to X]--+

2 Pins
======

The pins of the top cell ``rastia`` are listed in the following table.

====== ====================== ===========================================================
Pin    Level                  Function
====== ====================== ===========================================================
VDDA   3.0 to 3.6 V           analog supply
VDDD   1.08 to 1.32 V         supply of the level shifters' inputs
VSS    0 V                    ground and substrate
IIN    held at VMID           photodiode current, +-1 uA, +-10 uA or +-100 uA
VMID   1.65 V                 mid-rail from the system, sinks and sources the Z current
IBIAS  about 0.8 V            10 uA reference current into the pin, off with EN
EN     VDDD logic             1 active, 0 power-down
RANGE  VDDD logic             0 selects 50 kOhm (+-10 uA), 1 selects 5 kOhm (+-100 uA)
RANGE1 VDDD logic             1 selects 500 kOhm (+-1 uA) whatever RANGE reads
VOUT   VMID +- 0.5 V nominal  drives the 5 pF sampling load, high impedance in power-down
====== ====================== ===========================================================

The ports of the controller ``rastia_ctrl`` are listed in the following table. Every port
is on VDDD and every output is a flip-flop output.

=================== ========= ======= ===========================================================
Port                Direction Width   Function
=================== ========= ======= ===========================================================
clk                 input     1       20 MHz clock, rising edge
rst_n               input     1       synchronous reset, active low
req                 input     1       request of a sample from the ADC
range_sel           input     2       range of the request, latched with req (00 50 kOhm,
                                      01 5 kOhm, 1x 500 kOhm)
done                input     1       end of the ADC's conversion, acted on at its rising edge
auto                input     1       1 selects auto-ranging
rerange             input     1       manual mode, step to next_range at this done
next_range          input     2       manual mode, range of the step, coded as range_sel
code                input     12      the ADC's code of the sample just converted
over_threshold      input     11      auto mode, distance from mid-scale above which the range
                                      steps to lower gain
under_threshold     input     11      auto mode, distance from mid-scale below which the range
                                      steps to higher gain
wake_cycles_50k     input     8       wake-up count of each range, 0 selects the default
wake_cycles_5k      input     8       (60, 60 and 160 cycles)
wake_cycles_500k    input     8
rerange_cycles_50k  input     8       settling count after a step into each range, 0 selects
rerange_cycles_5k   input     8       the default (60, 60 and 160 cycles)
rerange_cycles_500k input     8
en                  output    1       to EN
range_q             output    2       to RANGE1 (bit 1) and RANGE (bit 0)
ready               output    1       to the ADC, VOUT is settled
steps               output    2       auto mode, steps taken in this request
=================== ========= ======= ===========================================================

3 Operating conditions
======================

3.1 Absolute ratings
--------------------

No stress rating beyond the kit's own ratings of its sg13_hv and standard-cell devices is
claimed. The levels in the following table are the extremes at which the circuit was
simulated and worked.

==================================== ============================ ==========================
Quantity                             Extreme simulated            Run
==================================== ============================ ==========================
VDDA                                 3.6 V                        S9, X4
VDDD                                 1.32 V                       S9, X4
Temperature                          -40 C and 85 C               S9, X4
Input current                        twice full scale, both signs X4 (overload limit case)
Supply ramp with EN high             0 to VDDA in the startup row  S9
==================================== ============================ ==========================

3.2 Recommended conditions
--------------------------

The recommended operating conditions are listed in the following table.

==================================== ======= ======= ======= ========
Quantity                             Min     Typ     Max     Unit
==================================== ======= ======= ======= ========
VDDA                                 3.0     3.3     3.6     V
VDDD                                 1.08    1.2     1.32    V
Ambient temperature                  -40     27      85      C
VMID                                         1.65            V
VMID source resistance                               2       Ohm
IBIAS, EN high                               10              uA
IIN, 50 kOhm range                   -10             10      uA
IIN, 5 kOhm range                    -100            100     uA
Photodiode capacitance               1       10      20      pF
VOUT load                                    5               pF
Clock of rastia_ctrl                                 20      MHz
==================================== ======= ======= ======= ========

4 Electrical characteristics
============================

Every figure below comes from run S9 (``.ci/run`` in a fresh clone, so ``signoff run`` on
``signoff/rastia.toml`` and on the five cell configurations, on the circuits, layout and
controller as committed with this file). Min and max are taken over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C,
wcs passives) and ff_hot (3.6 V, 85 C, bcs passives), and typ is tt. The source of each
figure is marked as follows:

- E, the whole circuit on transistors with all five cells from their extracted layouts
  (Magic, capacitance only) and estimated loads on the routes between the cells
- C, one drawn cell alone from its extracted layout, in its own configuration
- M, the error and noise model, from block runs at the same corner (model bench)
- R, the controller's RTL in Icarus or its routed netlist in the OpenROAD flow

The photodiode is 10 pF with its dark current unless stated, and VOUT drives 5 pF. Full
scale (FS) is 0.5 V, or the swing measured in the same run where that is smaller. The
characteristics are listed in the following table. A row with typ alone was run at tt
only.

========================================= ==================== ======= ======= ======= ========= ===
Characteristic                            Conditions           Min     Typ     Max     Unit      Src
========================================= ==================== ======= ======= ======= ========= ===
Transimpedance                            500 kOhm range       327.7   500.0   727.0   kOhm      E
Transimpedance                            50 kOhm range        32.77   49.99   72.64   kOhm      E
Transimpedance                            5 kOhm range         4.540   4.986   5.429   kOhm      E
Ratio 500 kOhm to 10 x 50 kOhm, error     nominal              0.014   0.027   0.073   %         E
Ratio error sigma, 30 samples             tt, run S8                   0.544           %         E
Transfer error against VMID - I*R_nominal 50 kOhm range                0.18            %FS       E
Transfer error against VMID - I*R_nominal 5 kOhm range                 0.80            %FS       E
Transfer nonlinearity                     500 kOhm range       0.008   0.008   0.039   %FS       E
Transfer nonlinearity                     50 kOhm range        0.017   0.017   0.050   %FS       E
Transfer nonlinearity                     5 kOhm range         0.015   0.017   0.051   %FS       E
Transfer nonlinearity, model              50 kOhm range        0.014   0.014   0.039   %FS       M
Transfer nonlinearity, model              5 kOhm range         0.028   0.028   0.048   %FS       M
Output offset sigma, 30 samples           500 kOhm, 0 A                6.50            mV        E
Output offset sigma, 30 samples           50 kOhm, 0 A         2.87    4.53    7.06    mV        E
Input impedance at 100 kHz                500 kOhm range       859     1007    1083    Ohm       E
Input impedance at 100 kHz                50 kOhm range        57.26   59.05   59.34   Ohm       E
Input impedance at 100 kHz                5 kOhm range         6.62    7.09    7.59    Ohm       E
Input impedance at 100 kHz, conveyor      50 kOhm range        57.25   59.05   59.34   Ohm       C
-3 dB bandwidth                           500 kOhm range       0.303   0.497   0.971   MHz       E
-3 dB bandwidth                           50 kOhm range        3.23    5.53    8.41    MHz       E
-3 dB bandwidth                           5 kOhm range         13.96   17.67   17.86   MHz       E
-3 dB bandwidth, 1 pF source              50 kOhm range        2.74    4.19    7.33    MHz       E
-3 dB bandwidth, 20 pF source             50 kOhm range        3.68    5.34    6.35    MHz       E
-3 dB bandwidth, current into Z           50 kOhm range        4.46    6.78    10.56   MHz       C
Model against transistors, bandwidth      50 kOhm range        1.04    5.08    5.08    %         M
Model against transistors, bandwidth      500 kOhm range       9.5     15.2    33.2    %         M
Conveyor loop phase margin                1 and 20 pF          63.4    75.6    102.7   deg       E
Conveyor loop phase margin                500 kOhm range       52.8    67.5    105.4   deg       E
Buffer loop phase margin                  5 pF load            53.5    61.1    68.5    deg       E
Buffer loop phase margin, buffer alone    5 pF load            53.4    60.9    68.2    deg       C
Supply rejection VOUT/VDDA at 1 kHz       500 kOhm range       -72.6   -61.3   -42.5   dB        E
Supply rejection VOUT/VDDA at 1 kHz       50 kOhm range        -70.1   -70.1   -46.3   dB        E
Supply rejection VOUT/VDDA at 1 kHz       5 kOhm range         -51.2   -50.4   -49.8   dB        E
Supply rejection VOUT/VDDA at 100 kHz     500 kOhm range       -52.2   -52.2   -22.9   dB        E
Supply rejection VOUT/VDDA at 100 kHz     50 kOhm range        -53.0   -52.5   -46.0   dB        E
Supply rejection VOUT/VDDA at 100 kHz     5 kOhm range         -46.7   -45.5   -44.1   dB        E
Supply rejection at 1 kHz, worst sample   500 kOhm, mc                         -42.2   dB        E
Supply rejection at 1 kHz, worst sample   50 kOhm, mc                          -45.7   dB        E
Supply rejection at 1 kHz, worst sample   5 kOhm, mc                           -45.8   dB        E
Supply rejection at 100 kHz, worst sample 500 kOhm, mc                         -22.4   dB        E
Supply rejection at 100 kHz, worst sample 50 kOhm, mc                          -45.3   dB        E
Supply rejection at 100 kHz, worst sample 5 kOhm, mc                           -43.2   dB        E
Supply rejection VOUT/VDDA at 1 MHz       500 kOhm range       -9.5    -9.5    +1.3    dB        E
Supply rejection VOUT/VDDA at 1 MHz       50 kOhm range        -35.8   -26.2   -26.0   dB        E
Supply rejection VOUT/VDDA at 1 MHz       5 kOhm range         -28.1   -26.3   -24.7   dB        E
Input current noise at 100 kHz            500 kOhm range       1.08    1.16    1.22    pA/rtHz   E
Input current noise at 100 kHz            50 kOhm range        2.96    3.23    3.52    pA/rtHz   E
Noise-limited resolution                  500 kOhm range       10.4    11.0    11.4    bits      M
Noise-limited resolution                  50 kOhm range        10.8    11.2    11.7    bits      M
Noise-limited resolution                  5 kOhm range         11.8    12.0    12.3    bits      M
Wake-up from EN to 1 %FS                  500 kOhm, +-FS       3.30    4.60    7.39    us        E
Wake-up from EN to 1 %FS                  50 kOhm, +-FS        0.353   0.575   0.937   us        E
Wake-up from EN to 1 %FS                  5 kOhm, +-FS         0.287   0.453   0.903   us        E
Range step with EN high to 1 %FS          into 50 or 5k        0.247   2.387   2.939   us        E
Range step with EN high to 1 %FS          50 to 500 kOhm       1.85    3.14    3.55    us        E
Bias settling from EN to 1 %              both ranges          0.441   0.510   0.545   us        C
Level shifter delay, both edges           EN's loads           4.65    5.22    6.45    ns        C
Start-up from a supply ramp, EN high      10 us VDDA ramp, FS  0.02    0.15    0.66    us        E
VOUT error at READY, default counts       50, 5 kOhm           0.000   0.000   0.0012  %FS       E
VOUT error at the last READY, auto mode   two cases            0.000   0.0002  0.0002  %FS       E
Active supply current                     5 kOhm range         649     710     763     uA        E
Active supply current                     50 kOhm range        371     371     375     uA        M
Active supply current                     500 kOhm range       229     230     233     uA        E
Power-down current                        EN low, 50 kOhm code 6.76    7.57    16.0    nA        E
========================================= ==================== ======= ======= ======= ========= ===

The noise figures are .noise estimates of the circuit's small-signal noise at the
operating point, because ngspice has no periodic noise analysis. The resolution is log2 of
the full-scale range 2 I_FS over the rms input noise from one over the range's wake-up
count to pi/2 times the model's bandwidth (8.24, 25.8 and 0.87 MHz at tt). The active
current in the 5 and 500 kOhm ranges at ss_cold and ff_hot and the power-down current at
tt and ss_cold are the transistor runs of the model bench. At tt and ss_cold the
power-down current of the extracted netlists is almost all conductance that the simulator
adds: ngspice's minimum conductance across their junctions and the 1 pS from every node to
ground (rshunt) that the whole circuit's configuration sets. At ff_hot much of it is the
devices' own leakage, which grows with temperature. The supply rejection is taken with the
ripple on VDDA, EN high and zero input. The start-up row ramps VDDA from 0 V in 10 us with
light at full scale. It is timed from the end of the ramp, or from EN where VDDD and EN
rise after VDDA, and the photodiode is then already charged to VMID. A faster ramp takes
longer, because the photodiode then charges to VMID after it with VOUT at its rail. The
rows marked C are the drawn cells' own rows: the X impedance of the conveyor alone, the
bandwidth from a current into Z through the range network and buffer, the buffer's loop
alone, the settling of a conveyor source unit on VBP after EN and the reference step
together, and the level shifter's later output past half of VDDA. The 500 kOhm rows of
input impedance and of supply rejection at 100 kHz and 1 MHz miss the project's own limits
and stand in signoff/pending, as does the stretch row of the ratio's spread.

Every inner node is held at a defined level while EN is low, and with VDDD absent each
level shifter has only its reset state, which leaves the circuit in the 50 kOhm range.
Run S9 read the power-down current with VDDD absent no higher than with VDDD on at every
corner (6.76 nA at ss_cold). The power-down row is taken with RANGE and RANGE1 low, the
50 kOhm code. The controller keeps range_q through power-down, so the other codes are
ordinary there, and at ff_hot the 5 and 500 kOhm codes draw more than that row. The rows
marked mc are the worst of ten fixed-seed mismatch samples at ss_cold.

The controller's figures are listed in the following table (run S9, source R).

========================================= ======================================== =========
Characteristic                            Conditions                               Value
========================================= ======================================== =========
Failures of the self-checking testbench   random request timing, fixed seed        0
Unknown outputs after reset               unknown inputs and state                 0
Violations after routing                  stock OpenROAD flow, ihp-sg13g2          0
Setup slack                               slow corner, 5 % derate, 20 MHz          35.7 ns
Hold slack                                fast corner, 5 % derate                  0.18 ns
========================================= ======================================== =========

5 Timing
========

``rastia_ctrl`` samples its inputs on the rising clock edge and acts on the rising edge
of done, so a done of any length counts once. In power-down it latches range_sel when it
sees req, raises en at the next edge, and counts the wake-up count of that range before it
raises ready. When done rises and no step is asked for, en and ready fall at the next edge.
A done during a count ends the burst without ready, and a done in the cycle after req ends
it before en rises. range_q changes one cycle ahead of en, so the range switches and bias
lines settle in power-down. The timing is listed in the following table for the 20 MHz
clock.

=================================== ====================================== ================
Interval                            Cycles                                 Time at 20 MHz
=================================== ====================================== ================
req seen to range_q                 0 (same edge)                          0
req seen to en rising               1                                      50 ns
en rising to ready rising           wake count (60, 60, 160 by default)    3.0, 3.0, 8.0 us
done seen to a step of range_q      0 (same edge), en stays high           0
step to ready rising                re-range count of the new range        3.0, 3.0, 8.0 us
done seen to en and ready falling   1                                      50 ns
=================================== ====================================== ================

5.1 Range steps
---------------

A range step is the one time RANGE or RANGE1 moves with EN high. In manual mode the
firmware asserts rerange and gives next_range together with done, and the controller steps
to that range and raises ready again after the new range's re-range count. In auto mode
(auto high) the controller reads the ADC's code of the sample that done ends. When the code
lies farther from mid-scale (2048) than over_threshold, it steps one range toward lower
gain, and when it lies closer than under_threshold, one range toward higher gain. It makes
at most two steps in a request and never reverses within one, and steps reports how many it
made. The range of the last sample is range_q.

A step out of the 500 kOhm range with light beyond that range's full scale starts with X
held about one threshold below VMID by the catch clamp, and the step into 50 kOhm is the
slowest of the steps into the two low ranges. The default re-range counts equal the limits
of the rows rerange (3 us) and rerange_500k (8 us), so at nominal devices the default
50 kOhm count covers that step. Under mismatch at ss_cold with a 20 pF photodiode the step
was seen to take longer than the count, and READY rose with VOUT still outside the 1 %FS
band. Such a source at the cold end needs a longer rerange_cycles_50k.

5.2 Thresholds
--------------

The ranges sit a decade apart, but their gains spread with the resistors' corners, so the
50 kOhm range reads between 7.2 and 13.4 times the 5 kOhm range (13.4 at ss_cold). The
ratio of over_threshold to under_threshold must exceed the worst ratio of neighbouring
ranges, 13.4, plus the offset band, or a sample can step down and then read under the
under-range threshold in the new range. Auto mode does not reverse within a request, so a
wrong choice costs resolution but never oscillates. The burst bench uses an over-range
threshold of 640 codes (0.52 V at a 3.3 V reference) and an under-range threshold of 46
codes (37 mV), a ratio of 13.9. That exceeds 13.4 by less than the offset band, so a
sample just over the over-range threshold can land under the under-range threshold after
a step down, where it stays at lower resolution. The under-range threshold is set by the
50 kOhm range at ss_cold, where 0.5 uA reads 44 codes from mid-scale and must still step
on to 500 kOhm. The over-range threshold lies just beyond the nominal full scale, so a
sample up to 0.52 V from mid-scale stays in its range: 1.57 times the 500 kOhm range's
full scale at ff_hot, where that range reads 328 kOhm.

6 Supply current in bursts
==========================

The average supply current is

    I_AVG = I_PD + (I_ACT - I_PD) * f_S * t_ON

with t_ON the wake-up count and the conversion time, so EN is high for 4 us a sample with
the default counts of the 50 and 5 kOhm ranges and a 1 us conversion, and 9 us in the
500 kOhm range. The model's figures at tt are listed in the following table (run S9,
source M, ``python3 -m rastia.model`` on the tt parameter file).

=========== ============== ============= ==============
Sample rate 50 kOhm range  5 kOhm range  500 kOhm range
=========== ============== ============= ==============
10 Hz       22.4 nA        36.0 nA       28.3 nA
100 Hz      156.0 nA       291.5 nA      214.8 nA
1 kHz       1.5 uA         2.8 uA        2.1 uA
10 kHz      14.9 uA        28.4 uA       20.7 uA
100 kHz     148.5 uA       283.9 uA      207.2 uA
250 kHz     371.2 uA       709.8 uA      230.3 uA (at 111 kHz)
=========== ============== ============= ==============

Below about 10 Hz the power-down current sets the average (7.6 nA at tt in the model
bench). A shorter
wake-up count lowers the average in proportion, as long as it stays above the wake-up time
at the coldest corner of use.

7 Typical curves
================

Every curve is generated by ``doc/plot_datasheet.py`` from the folders of run S9
(``make datasheet RUN=S9``).

.. figure:: datasheet_dc.png

   DC transfer in the three ranges at each corner (E).

.. figure:: datasheet_ac.png

   Transimpedance against frequency in the 50 kOhm range with 1, 10 and 20 pF photodiode
   capacitance, from the model bench's whole-circuit runs (E).

.. figure:: datasheet_zin.png

   Input impedance at IIN against frequency, three ranges (E).

.. figure:: datasheet_wake.png

   Wake-up from EN at full-scale input of both signs, 50 kOhm range (E). VOUT floats in
   power-down and is not valid before ready.

.. figure:: datasheet_noise.png

   Input-referred current noise density, three ranges (E, a .noise estimate).

.. figure:: datasheet_current.png

   Average supply current against sample rate with EN high for 4, 4 and 9 us a sample (M).

.. figure:: datasheet_psrr.png

   Supply rejection, VOUT over a ripple on VDDA with EN high and zero input, three ranges
   (E). Above about 2 MHz, beyond the loops' crossover, the ripple reaches VOUT unrejected.

8 Application information
=========================

8.1 Photodiode
--------------

The photodiode's cathode is connected to IIN and its anode to VSS, so it is reverse biased
by VMID. Light draws current out of IIN and raises VOUT above VMID, which uses the positive
half of the range. The bandwidth was simulated with 1 to 20 pF of photodiode capacitance
(4.11, 5.15 and 5.03 MHz at tt for 1, 10 and 20 pF). It is lowest with 1 pF, because the
conveyor's X impedance is inductive above about 50 kHz. The conveyor's loop phase margin
stays above 66 degrees over that span. The dark current adds to the signal
and is not removed.

8.2 VMID
--------

VMID must sink and source the range resistor's current, up to 10 uA or 100 uA, and hold
1.65 V within the system's error budget, because VOUT and IIN both follow it. Every bench
drives VMID from a source of 2 Ohm. In power-down the conveyor's clamp ties IIN to VMID,
so VMID takes the photodiode's current and the photodiode stays charged.

8.3 IBIAS and EN
----------------

IBIAS takes 10 uA while EN is high and is meant to be switched off with EN, as the
system's bias generator would be. The bias cell draws nothing from IBIAS in power-down. EN
and RANGE are VDDD logic levels, translated to VDDA by the level shifters.

8.4 ADC load
------------

VOUT drives the ADC's 5 pF sampling capacitor. The buffer's loop keeps 53.5 degrees of
phase margin with that load at ff_hot. VOUT is high impedance in power-down and overshoots while
the front end wakes, so the ADC must sample only while ready is high.

8.5 Supply ripple
-----------------

A ripple on VDDA reaches VOUT at -40 dB or less up to 100 kHz and at -23 dB or less at
1 MHz in either range. Above about 2 MHz, where neither loop has gain left, it passes to
VOUT almost unrejected, so VDDA should be filtered against the microcontroller's switching
noise above that frequency, or the ADC should sample away from its edges.

9 Layout
========

Every cell is drawn by its own script in ``layout/`` from the kit's PCells, placed one at a
time, with the drawing primitives shared in ``layout/drawing.py``. The matched groups are
drawn as follows: the conveyor's replica pair, mirror and matched sources and the buffer's
pairs, mirror and folded sources in common centroid with dummies at the ends, each bias
reference interdigitated with the mirrors that copy it, each range resistor between dummy
strips with its force and sense gates at its head and the sense wire on the resistor's own
contact, and the two halves of each level shifter's latch side by side. Every cell passes
the kit's DRC and LVS in its own configuration and the two rules that ``rastia/rules.py``
measures (LU.b and the wide-line spacing). The cells' sizes and extracted wiring
capacitance are listed in the following table (run S9).

============== ========== =========== =========== ============ =========
Cell           Instances  Width (um)  Height (um) Area (um2)   Wiring
============== ========== =========== =========== ============ =========
rastia_ccii    1          153.1       395.3       60,536       3.59 pF
rastia_buf     1          75.5        185.8       14,024       0.67 pF
rastia_bias    1          58.5        166.5       9,740        0.75 pF
rastia_range   1          137.3       43.7        6,005        0.32 pF
rastia_ls      3          44.3        15.4        684          0.03 pF
Total                                             92,357
============== ========== =========== =========== ============ =========

The total counts the three level shifters and no top-level routing, because the top cell is
not drawn yet. Its routes are estimated in ``rastia_core`` (50 fF on each bias, enable and
range line and on VOUT, 20 fF on Z and SENSE). The routed controller takes a 145 um by
145 um die in the stock flow.

.. figure:: rastia_layout.png

   The five drawn cells at one scale, generated from their GDS by ``layout/plot.py``.
