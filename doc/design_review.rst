.. ==============================================================================
.. design_review.rst  Faults found in the plan and their cover
.. ==============================================================================

=============================
RASTIA design review record
=============================

1 Scope
=======

The plan was reviewed against the specification before any circuit was drawn. Each
fault below was shown with a failing case, the plan was fixed, and a bench, row or run
now covers it. Figures come from run S1 (see the results table of the README): the
whole circuit on the schematic at tt, ss_cold and ff_hot.

2 Faults
========

The faults, their fixes and what covers them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - R1
     - pm_conveyor with a 20 pF source: two integrations near the crossover leave about
       33 degrees
     - high
     - A zero resistor in series with the Miller capacitor (RZ1, RZ2, CC), switched by
       range, with the loop gain set by MA3's source resistor RS3
     - loop bench at -FS, 0 and +FS, 1 and 20 pF, both ranges: 47.3 degrees worst
       (ff_hot, 20 pF, 50 kOhm range); row pm_conveyor met
   * - R2
     - Replica headroom at ss_cold with the body effect: the PMOS source above the
       replica gate falls into triode
     - high
     - The isolated p-well was checked first. An sg13_hv NMOS in the kit's isolbox was
       drawn from the PCells and passed DRC, but the kit's LVS can not connect the
       isolbox ring (the PCell always draws the diode recognition layer over it, and
       the deck does not join nBuLay to NWell), so LVS failed with a port mismatch. The
       fallback stands: M1, MA1 and MA2 keep the bulk at VSS and run in weak inversion
       from single long PMOS sources
     - Operating point at ss_cold (3.0 V, -40 C): 0.28 V across the source of the
       replica gate (XPG) and 0.27 V across the source of A (XPA), against 0.25 V.
       zin and dc rows met at ss_cold
   * - R3
     - IBIAS current in power-down not counted
     - high
     - The bench reference switches with EN, the bias cell opens its reference path,
       and the pd figure sums every pin except the photodiode's own current
     - pd bench at ff_hot: 8.7 nA against 100 nA; row idd_pd met
   * - R4
     - Loop gain at -FS, where the X mirror carries least current
     - high
     - zin, ac and loop run at -FS, 0 and +FS and print the worst
     - zin worst 83.1 Ohm (ss_cold, 50 kOhm range); ac worst 1.94 MHz; loop as R1
   * - R5
     - Start-up timed from the start of a 10 us ramp
     - medium
     - t_start is timed from the end of the ramp
     - startup bench: 1.88 us worst (ss_cold); row startup met
   * - R6
     - Level shifters settling by mismatch with VDDD absent
     - medium
     - Each latch is made asymmetric (sizes, MOS capacitors and a weak reset device)
       and resets to Y=0, YB=VDDA
     - pd bench with VDDD at 0 V: 7.9 nA; startup bench second run with VDDD and EN
       rising after VDDA: met
   * - R7
     - Nonlinearity budget at ss_cold, where the swing is 0.73 V
     - medium
     - Allocations set at ss_cold
     - dc bench: 0.165 %FS worst (ss_cold, 50 kOhm range); row inl met
   * - R8
     - Offset sigma at ss_cold near the limit
     - medium
     - Budget set at ss_cold with 300 um2 mirror devices and 150 um2 PMOS sources
     - offset bench, 30 samples a corner: 16.98 mV at ss_cold and 10.59 mV at tt,
       missed. The first cut's mirror is 72 um2 a device, because the loop's
       crossover needs the mirror pole above about 30 MHz. Met since by the rework of F1
       (section 3)

3 Review of the first landing
=============================

The whole circuit at typical was reviewed after its first landing. The faults found,
their fixes and what covers them are listed in the following table. Run S2 is the
sign-off of the whole circuit with the extracted conveyor, run X1 the crossings
(doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - F1
     - offset_sigma at ss_cold: 16.98 mV against 10 mV, dominated by the X-to-Z mirror in
       moderate inversion
     - high
     - Strong-inversion 24u/8u mirror pair with switched high-range segments, a fast
       diode that need not match, 180u/4u matched sources (design notes 1.9)
     - offset bench, 30 samples a corner, extracted conveyor, run S2: 6.85 mV at
       ss_cold, 4.19 mV at tt, 2.77 mV at ff_hot; row offset_sigma met
   * - F2
     - Fingers wider than the 10 um a finger for which the sg13_hv models are valid
     - high
     - Every device keeps w/ng within 0.30 to 10 um at the same total width, and the
       drawn conveyor uses the same fingers
     - The drawn conveyor's LVS compares the sizes (run S2, rastia_ccii: lvs passed)
   * - F3
     - wake at ss_cold, I_IN = -10 uA: VOUT near the rail for about 2 us, 2.81 us to settle
     - medium
     - G and A rest at Y in power-down, so the loop closes about 0.3 us after enable
       (design notes 1.15)
     - wake bench, run S2: 1.31 us worst (ss_cold), within the 2.4 us budget at every
       corner. While the loop slews, Z still overshoots for about 0.2 us and then
       undershoots (design notes 1.15); not fixed
   * - F4
     - pm_conveyor 47.3 deg at ff_hot, 20 pF, against a 55 deg design target
     - medium
     - Compensation reworked with the mirror, and more class-A current in MA1 (design
       notes 1.12 to 1.14, 1.17)
     - loop bench, run S2: 57.8 deg worst (ff_hot, 20 pF, 50 kOhm range), so the 55 deg
       target is met at every corner; row pm_conveyor met
   * - F5
     - The wake bench's 1 TOhm shunt set the power-down state of every floating node
     - medium
     - Defined power-down levels for the conveyor's G, A and DH and the buffer's inner
       nodes; the shunt was removed (design notes 1.16, 4.7)
     - wake bench without the shunt, run S2 and run X1
   * - F6
     - The loop bench rebuilt the top cell's connections by hand
     - low
     - rastia_core holds the connected blocks with XS and XF as ports, and both the top
       cell and the loop bench instantiate it
     - loop bench, run S2

4 Review of the second and third landings
=========================================

The drawn conveyor, the corners and mismatch, the model, the controller and the datasheet
were reviewed after run S3. The faults found, their fixes and what covers them are listed
in the following table. Run S5 is the whole sign-off of all six configurations with every
cell drawn, and run X2 the crossings with the drawn cells (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - F7
     - VOUT over a ripple on VDDA, EN high, zero input: -16 dB at 100 kHz and +3 dB at
       1 MHz at tt in the 50 kOhm range, -12 and +6 dB at ss_cold, -32 dB at 1 kHz at
       ss_cold
     - high
     - MA1H parked in the low range, copies of the conveyor's and the buffer's Miller
       branches where they cancel the ripple, a 0.2 pF return into NZ, and the Z-side
       cascode's gate on Y so that XPZ and XPA see the same voltage at ss_cold (design
       notes 9.1 to 9.6)
     - psrr bench, both ranges, every corner, five extracted cells, run S5: -45.7 dB at
       1 kHz and -40.2 dB at 100 kHz (ss_cold, 50 kOhm range), -23.3 dB at 1 MHz (tt,
       50 kOhm range); rows psrr_1k, psrr_100k and psrr_1m met
   * - F8
     - The README marked whole-circuit figures "extracted" while `signoff run` printed
       "met on the schematic"
     - medium
     - Every cell drawn, signed off on its own and listed with its layout in the whole
       circuit; every figure labelled as `signoff run` prints it
     - Run S5 prints plain "met" for every whole-circuit row, and the README and
       datasheet carry that label
   * - F9
     - The wake decks set iin three times, and the last definition won
     - low
     - benches/wake.sp no longer sets iin. The wakeup row's sweep gives the only value in
       sign-off runs, and the model bench writes one .param line for its own runs
     - wake bench and model bench, run S5: the decks hold the sweep's value alone (10u or
       -10u), and the wakeup row reads 1.32 us worst (ss_cold, -10 uA)

5 Review of the plan for the third range
========================================

The plan for the 500 kOhm range and auto-ranging was reviewed before it was built. The
faults found, their fixes and what covers them are listed in the following table. Run
S8 is the whole sign-off of all six configurations after the third range was built and
its wake-up, supply rejection at 1 kHz and step out of overload were repaired, named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - R9
     - The ratio of the 500 kOhm range to ten times the 50 kOhm range under mismatch:
       about 0.45 % sigma from the resistors alone, so a worst-of-30 row fails, and two
       runs compare two different samples
     - high
     - Both ranges in one deck (benches/ratio.sp); the row ratio_500k at nominal devices
       at every corner, and the stretch row ratio_500k_spread with 30 samples beside it
     - ratio bench, run S8: ratio_500k 0.072 % worst (ss_cold) at nominal devices, met;
       ratio_500k_spread 0.544 % sigma at tt over 30 samples, a stretch row missed and
       listed in signoff/pending (0.499 % in run S6, before the sources' W/L changed)
   * - R10
     - Recovery of a collapsed X when light beyond the 500 kOhm range's class-A current
       is present and the range steps down
     - high
     - A catch clamp on X while EN is high (XCATCH from Y, XCATS on EN), and rows
       rerange and rerange_500k for every step the controller makes at 1 and 20 pF,
       whose limits are the controller's default re-range counts
     - rerange bench, run S8: rerange 2.965 us worst (ss_cold, 20 pF, 500 to 50 kOhm)
       and rerange_500k 3.56 us worst (ss_cold, 20 pF), both met. The clamp conducts about
       one threshold below VMID, not 0.3 V below (design notes 10.6), and was widened to
       160 um after run S7 read 3.001 us (design notes 10.15)
   * - R11
     - Offset of the 500 kOhm range with mirror and sources near gm/I of 12 per volt
     - high
     - Own mirror pair MN4L and MN5L (7u/28u stacks) and sources XPGL, XPAL, XPZL (two
       60u/5u devices in series each, W/L 6, design notes 10.14, and 81u/5u since
       design notes 11.2) on their own bias line,
       with MDL switched with them
     - offset bench, 30 samples a corner, run S8: offset_500k 6.07 mV sigma at tt, met.
       The row samples at tt only; edited extracted decks at ss_cold outside the run read
       8.18 mV (design notes 10.14)
   * - R12
     - A done held for two cycles lands inside the re-range count and ends the burst
       without a sample
     - medium
     - The controller acts on the rising edge of done, and a manual step comes with done
     - logic_bench with done of one to three cycles, codes at each threshold and a done
       during a count, run S8: 0 failures; the planted fault ready_one_count_early is
       caught with 17770 failures
   * - R13
     - A sample between two ranges steps down and back up, because the 50 kOhm range
       reads 7.2 to 13.4 times the 5 kOhm range
     - medium
     - No reversal within a request, at most two steps, and the rule that the ratio of
       the thresholds must exceed 13.4 plus the offset band, stated in the datasheet
     - logic_bench (reversal cases) and autorange bench at every corner, run S8:
       autorange 0.0002 %FS worst and autorange_steps 2 in both cases at every corner,
       met, with thresholds of 640 and 46 codes (design notes 10.9). With 558 and 40 codes
       run S6 took one step at ss_cold

6 Review of the landing of every drawn cell
============================================

The landing of every drawn cell was reviewed from a clean-clone rerun of ``.ci/run``, the
netlists, layouts, curves and documents, and cases outside the benches. The faults found,
their fixes and what covers them are listed in the following table. Run S9 is the whole
sign-off of all six configurations after these repairs, named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 30 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover and result
   * - F10
     - doc/crossings.rst did not parse: the corner table ran into the next heading, its
       closing rule was lost and a stray fragment stood before the limit cases
     - medium
     - The document rewritten from run X4, and a unit test that parses every document
       under doc/ with docutils and fails on any warning or error
     - tests/test_docs.py in ``make test``, run S9: every document parses with no
       warning; a broken document in the test itself is caught
   * - F11
     - Supply rejection under mismatch: ten samples at ss_cold read psrr_100k from -40.5
       to -39.5 dB in the 50 kOhm range
     - high
     - The copy of the Miller branch at 40 um with XCRL switched in for the 500 kOhm
       range, and the 500 kOhm sources at W/L 8.1 (design notes 11.1 and 11.2); rows
       psrr_1k_mc and psrr_100k_mc on ten samples at ss_cold in every range
     - psrr bench, run S9: psrr_1k_mc and psrr_100k_mc hold in every sample of the 50 and 5 kOhm ranges (worst -45.7 and -45.3 dB, -45.8 and -43.2 dB) and psrr_1k_mc in the 500 kOhm range (-42.2 dB); psrr_100k_mc misses in the 500 kOhm range (-22.4 dB) and stands in signoff/pending with psrr_100k and psrr_1m there. At nominal devices the 50 and 5 kOhm rows keep at least 4.1 dB (psrr_100k in the 5 kOhm range at ss_cold) and psrr_1k in the 500 kOhm range 2.5 dB
   * - F12
     - CI time: 3763 s in the review's rerun, with the model bench running its twenty decks
       one at a time for 36 minutes at ss_cold
     - medium
     - The model bench runs its decks side by side (four at a time) and is listed first;
       the conveyor's wake deck stops at 3 us, the wake bench steps at 4 ns at most; the
       ratio's mismatch spread and the power-down levels are records outside CI (make
       spread, make pd_levels); make sim runs its benches in one call
     - Run S9: 4272 s of wall time on 8 cores in all, 4028 s of it in the whole circuit (3895 s spec, 133 s faults) and 44, 61, 52, 30 and 25 s in the bias, buffer, conveyor, level shifter and range network configurations; the model bench took 801 s at ss_cold against 215 s for the longest ac run there. ``make sim`` took 1839 s. The 30-minute aim is not reached (design notes 11.6)
   * - F13
     - Offset margin: offset_sigma with seed 7 read 8.13 mV at ss_cold, against 6.17 mV
       before the supply-rejection repair
     - medium
     - Not cured. XPZC at four times its area moved every sample by about -0.4 mV and left
       the spread as it was (design notes 11.3)
     - offset bench, run S9 with the project's seed: offset_sigma 4.53, 7.06 and 2.87 mV at tt, ss_cold and ff_hot, offset_500k 6.50 mV at tt, all met; with seed 7 (``signoff sim
       signoff/rastia.toml offset --seed 7`` on commit f1d99b0, run O7): 6.00, 8.95 and
       4.12 mV at tt, ss_cold and ff_hot, and offset_500k 5.27 mV at tt
   * - F14
     - A false start from power-down: EN low, 5 kOhm range, ss_cold, 100 uA drawn out of
       IIN, Z at -26 V and the transient stopped
     - medium
     - Every inner node held at a defined level in power-down by small switches, and the
       level shifters reset with VDDD absent (design notes 11.5)
     - wake_5k row, run S9: 0.903 us worst at ss_cold from -FS, met at every corner from both signs; run L1 (make pd_levels): every node within 0.001 mV
       from both rails with VDDD present; with VDDD absent only the shifters' AB nodes,
       whose supply is then 0 V, spread 183 and 481 mV at tt and ss_cold

7 Smaller findings
==================

The wake-up items were budgeted at 2.4 us. The first landing measured 2.81 us at ss_cold
with light at full scale, because the conveyor's Miller capacitor slewed from its
power-down state. Run S2 is inside the budget (F3).

The sign-off run was estimated at 15 to 35 CPU minutes. Run S1 took about 6 CPU minutes
and 1 minute of wall time on 8 cores, without the model and the controller's flow. With
the drawn conveyor, its extraction and the two planted faults, ``.ci/run`` took 500 s of
wall time on 8 cores in a fresh clone, and it reproduced the figures of run S2 exactly.

With the third range, run S6 (``.ci/run`` in a fresh clone with an empty HOME) took 4449 s
of wall time on 8 cores, past the 30-minute aim and inside the 120-minute limit. The whole
circuit's spec stage took 3987 s of it. Its longest benches are the model bench at
ss_cold, which now fits three ranges, and the auto-ranging co-simulation on the extracted
cells, which steps at 1 ns for 25 us.

Run S7 (``.ci/run`` in a fresh clone after the repairs of design notes 10.13 and 10.14)
took 5870 s while ``make crossings`` ran beside it, and failed on the rerange row at
3.001 us (design notes 10.15). Run S8, after the catch clamp was widened, took 4761 s of
wall time on 8 cores with nothing else running, 4388 s of it in the whole circuit's spec
stage.

Run S9 (``.ci/run`` in a fresh clone after the repairs of design notes 11) took 4272 s of
wall time on 8 cores with a few power-down level runs beside it for its first minutes, 3895
s of it in the whole circuit's spec stage. Design notes 11.6 give the time of each
configuration.
