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
photodiode node IIN at the 1.65 V mid-rail VMID and conveys its current into a 50 kOhm
(rhigh) or 5 kOhm (rppd) range resistor that returns to VMID. The top of the resistor is
sensed through a transmission gate that carries no current, so the switch resistance stays
out of the gain, and a second conveyor used from Y to X copies it onto the 5 pF sampling
load. The transfer is

    VOUT = VMID - R * I_IN

with I_IN the current into IIN. The front end is built from the kit's sg13_hv devices,
runs from 3.0 to 3.6 V over -40 to 85 C, and is powered only for a short burst per sample.
The controller ``rastia_ctrl`` on the 1.2 V logic supply runs that burst for the ADC.

The main features are the following:

- two ranges selected by RANGE, 50 kOhm for +-10 uA and 5 kOhm for +-100 uA, with the
  conveyor bias scaled to about 15 uA and 130 uA
- input impedance below 65 Ohm at 100 kHz, at every corner
- -3 dB bandwidth of 1.78 MHz or more in the 50 kOhm range and 15.6 MHz or more in the
  5 kOhm range, with a 10 pF photodiode
- nonlinearity below 0.06 %FS and untrimmed output offset sigma below 7 mV
- wake-up to 1 %FS in 1.31 us or less from EN, and 9.1 nA or less in power-down
- 720 uA active in the 5 kOhm range at 3.3 V, 27 C, and 381 uA in the 50 kOhm range
  (model), so 1.5 uA and 2.9 uA on average at 1 kHz in 4 us bursts
- a synthesisable burst controller with a programmable wake-up count

The block diagram is shown below.

::

   EN    --[rastia_ls]-- en, enb --------+-----------------+----------------+
   RANGE --[rastia_ls]-- rng, rngb --+---|-------------+   |                |
                                     |   |             |   |                |
   IBIAS ---------[rastia_bias: cascoded PMOS and NMOS lines, gated, range-scaled]
                                     |   |             |   |                |
   IIN  ---+-- X, XS --[rastia_ccii]-- Z --[rastia_range: force TG, 50k | 5k, sense TG]-- SENSE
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
IIN    held at VMID           photodiode current, +-10 uA or +-100 uA
VMID   1.65 V                 mid-rail from the system, sinks and sources the Z current
IBIAS  about 0.8 V            10 uA reference current into the pin, off with EN
EN     VDDD logic             1 active, 0 power-down
RANGE  VDDD logic             0 selects 50 kOhm (+-10 uA), 1 selects 5 kOhm (+-100 uA)
VOUT   VMID +- 0.5 V nominal  drives the 5 pF sampling load, high impedance in power-down
====== ====================== ===========================================================

The ports of the controller ``rastia_ctrl`` are listed in the following table. Every port
is on VDDD and every output is a flip-flop output.

=========== ========= ======= ===================================================================
Port        Direction Width   Function
=========== ========= ======= ===================================================================
clk         input     1       20 MHz clock, rising edge
rst_n       input     1       synchronous reset, active low
req         input     1       request of a sample from the ADC
range_sel   input     1       range of the requested sample, latched with req
done        input     1       end of the ADC's conversion
wake_cycles input     8       wake-up count in clock cycles, 0 selects the default of 60
en          output    1       to EN
range_q     output    1       to RANGE
ready       output    1       to the ADC, VOUT is settled
=========== ========= ======= ===================================================================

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
VDDA                                 3.6 V                        S3, X1
VDDD                                 1.32 V                       S3, X1
Temperature                          -40 C and 85 C               S3, X1
Input current                        twice full scale, both signs X1 (overload limit case)
Supply ramp with EN high             0 to VDDA in the startup row  S3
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

Every figure below comes from run S3 (``signoff run signoff/rastia.toml`` and ``signoff run
signoff/rastia_ccii.toml`` on the circuits, layout and controller as committed with this
file). Min and max are taken over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C,
wcs passives) and ff_hot (3.6 V, 85 C, bcs passives), and typ is tt. The source of each
figure is marked as follows:

- E, the whole circuit on transistors with the input conveyor from its extracted layout
  (Magic, capacitance only) and the other cells from their schematics with estimated wire
  loads
- C, the input conveyor alone from its extracted layout
- M, the error and noise model, from block runs at the same corner (model bench)
- R, the controller's RTL in Icarus or its routed netlist in the OpenROAD flow

The photodiode is 10 pF with its dark current unless stated, and VOUT drives 5 pF. Full
scale (FS) is 0.5 V, or the swing measured in the same run where that is smaller. The
characteristics are listed in the following table. A row with typ alone was run at tt
only.

========================================= ============== ======= ======= ======= ========= ===
Characteristic                            Conditions     Min     Typ     Max     Unit      Src
========================================= ============== ======= ======= ======= ========= ===
Transimpedance                            50 kOhm range  32.77   49.99   72.64   kOhm      E
Transimpedance                            5 kOhm range   4.539   4.986   5.429   kOhm      E
Transfer error against VMID - I*R_nominal 50 kOhm range          0.69            %FS       E
Transfer error against VMID - I*R_nominal 5 kOhm range           0.75            %FS       E
Transfer nonlinearity                     50 kOhm range  0.017   0.017   0.051   %FS       E
Transfer nonlinearity                     5 kOhm range   0.015   0.017   0.051   %FS       E
Transfer nonlinearity, model              50 kOhm range  0.014   0.014   0.039   %FS       M
Transfer nonlinearity, model              5 kOhm range   0.028   0.028   0.048   %FS       M
Output offset sigma, 30 samples           50 kOhm, 0 A   2.77    4.19    6.85    mV        E
Input impedance at 100 kHz                50 kOhm range  58.96   60.91   64.91   Ohm       E
Input impedance at 100 kHz                5 kOhm range   6.75    7.20    7.63    Ohm       E
Input impedance at 100 kHz, conveyor      50 kOhm range  58.95   60.91   64.93   Ohm       C
-3 dB bandwidth                           50 kOhm range  1.78    2.72    4.57    MHz       E
-3 dB bandwidth                           5 kOhm range   15.59   20.57   20.57   MHz       E
-3 dB bandwidth, 1 pF source              50 kOhm range  1.62    2.25    3.32    MHz       E
-3 dB bandwidth, 20 pF source             50 kOhm range  2.00    3.19    4.46    MHz       E
Model against transistors, bandwidth      50 kOhm range  1.43    3.34    6.19    %         M
Conveyor loop phase margin                1 and 20 pF    57.8    66.4    92.5    deg       E
Buffer loop phase margin                  5 pF load      56.0    63.6    70.3    deg       E
Input current noise at 100 kHz            50 kOhm range  2.97    3.24    3.51    pA/rtHz   E
Noise-limited resolution                  50 kOhm range  11.2    11.7    12.2    bits      M
Noise-limited resolution                  5 kOhm range   11.7    11.9    12.2    bits      M
Wake-up from EN to 1 %FS                  50 kOhm, +-FS  0.809   0.815   1.311   us        E
Start-up from a supply ramp, EN high      full scale     0.15    0.235   0.63    us        E
VOUT error at READY, 60-cycle count       both ranges    0.004   0.006   0.008   %FS       E
Active supply current                     5 kOhm range   658     720     773     uA        E
Active supply current                     50 kOhm range  381     381     385     uA        M
Power-down current                        EN low         0.01    0.18    9.10    nA        E
========================================= ============== ======= ======= ======= ========= ===

The noise figures are .noise estimates of the circuit's small-signal noise at the
operating point, because ngspice has no periodic noise analysis. The resolution is log2 of
the full-scale range 2 I_FS over the rms input noise from 333 kHz (one over the wake-up count)
to pi/2 times the model's bandwidth (4.18 MHz and 31.0 MHz at tt). The active current in
the 5 kOhm range at ss_cold and ff_hot and the power-down current at tt and ss_cold are the
transistor runs of the model bench. The conveyor's X impedance (C) is the row ccii_zin of the
drawn conveyor's own configuration.

The controller's figures are listed in the following table (run S3, source R).

========================================= ======================================== =========
Characteristic                            Conditions                               Value
========================================= ======================================== =========
Failures of the self-checking testbench   random request timing, fixed seed        0
Unknown outputs after reset               unknown inputs and state                 0
Violations after routing                  stock OpenROAD flow, ihp-sg13g2          0
Setup slack                               slow corner, 5 % derate, 20 MHz          38.4 ns
Hold slack                                fast corner, 5 % derate                  0.19 ns
========================================= ======================================== =========

5 Timing
========

``rastia_ctrl`` samples its inputs on the rising clock edge. In power-down it latches
range_sel when it sees req, raises en at the next edge, and counts wake_cycles cycles
before it raises ready. When done is seen, en and ready fall at the next edge. A done
during the wake-up count ends the burst without ready, and a done in the cycle after req
ends it before en rises. range_q changes only while en is low, one cycle ahead of en, so
the range switches and bias lines settle in power-down. The timing is listed in the
following table for the 20 MHz clock.

=================================== ====================================== ================
Interval                            Cycles                                 Time at 20 MHz
=================================== ====================================== ================
req seen to range_q                 0 (same edge)                          0
req seen to en rising               1                                      50 ns
en rising to ready rising           wake_cycles (60 by default, 1 to 255)  3.0 us, up to 12.75 us
done seen to en and ready falling   1                                      50 ns
=================================== ====================================== ================

The wake-up count must cover the front end's wake-up time, 1.31 us at ss_cold, so the
default of 60 cycles leaves more than twice that margin. In the burst bench the controller
runs in ngspice through d_cosim and drives EN and RANGE of the transistor circuit through
the level shifters. VOUT at the rising edge of ready was within 0.0082 %FS of its value
3 us later at every corner and in both ranges, with ready 3.00 us after EN (run S3).

Note that a RANGE change with EN high settles within 1.1 us (run X1, limit case range
change), but the controller never makes one.

6 Supply current in bursts
==========================

The average supply current is

    I_AVG = I_PD + (I_ACT - I_PD) * f_S * t_ON

with t_ON the wake-up count and the conversion time, so EN is high for 4 us a sample with
the default count and a 1 us conversion. The model's figures at tt are listed in the
following table (run S3, source M, ``python3 -m rastia.model`` on the tt parameter file).

=========== =========== ============== =============
Sample rate Duty cycle  50 kOhm range  5 kOhm range
=========== =========== ============== =============
10 Hz       0.004 %     15.4 nA        29.0 nA
100 Hz      0.04 %      152.7 nA       288.0 nA
1 kHz       0.4 %       1.5 uA         2.9 uA
10 kHz      4 %         15.2 uA        28.8 uA
100 kHz     40 %        152.5 uA       287.9 uA
250 kHz     100 %       381.2 uA       719.7 uA
=========== =========== ============== =============

Below about 10 Hz the power-down current sets the average at ff_hot (9.1 nA). A shorter
wake-up count lowers the average in proportion, as long as it stays above the wake-up time
at the coldest corner of use.

7 Typical curves
================

Every curve is generated by ``doc/plot_datasheet.py`` from the folders of run S3
(``make datasheet RUN=S3``).

.. figure:: datasheet_dc.png

   DC transfer in both ranges at each corner (E).

.. figure:: datasheet_ac.png

   Transimpedance against frequency in the 50 kOhm range with 1, 10 and 20 pF photodiode
   capacitance, from the model bench's whole-circuit runs (E).

.. figure:: datasheet_zin.png

   Input impedance at IIN against frequency, both ranges (E).

.. figure:: datasheet_wake.png

   Wake-up from EN at full-scale input of both signs, 50 kOhm range (E). VOUT floats in
   power-down and is not valid before ready.

.. figure:: datasheet_noise.png

   Input-referred current noise density, both ranges (E, a .noise estimate).

.. figure:: datasheet_current.png

   Average supply current against sample rate with EN high for 4 us a sample (M).

8 Application information
=========================

8.1 Photodiode
--------------

The photodiode's cathode is connected to IIN and its anode to VSS, so it is reverse biased
by VMID. Light draws current out of IIN and raises VOUT above VMID, which uses the positive
half of the range. The bandwidth was simulated with 1 to 20 pF of photodiode capacitance,
and it rises with the capacitance (2.25, 2.72 and 3.19 MHz at tt for 1, 10 and 20 pF),
because the conveyor's X impedance is inductive above about 50 kHz. The conveyor's loop
phase margin stays above 57 degrees over that span. The dark current adds to the signal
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

VOUT drives the ADC's 5 pF sampling capacitor. The buffer's loop keeps 56 degrees of phase
margin with that load at ff_hot. VOUT is high impedance in power-down and overshoots while
the front end wakes, so the ADC must sample only while ready is high.

9 Layout
========

The input conveyor ``rastia_ccii`` is drawn by ``layout/rastia_ccii.py`` from the kit's
PCells, with the replica and mirror pairs in common centroid and dummies at the ends of
each array. It measures 155.2 um by 290.5 um, 45,080 um2, with 2.17 pF of extracted wiring
capacitance, passes DRC and LVS (run S3) and the two rules that ``rastia/rules.py``
measures (LU.b and the wide-line spacing). The other cells are not drawn. The routed
controller takes a 145 um by 145 um die in the stock flow.

.. figure:: rastia_ccii_layout.png

   Drawn input conveyor, generated from the GDS by ``layout/plot.py``.
