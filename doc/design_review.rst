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
       crossover needs the mirror pole above about 30 MHz. Listed in signoff/pending

3 Smaller findings
==================

The wake-up items were budgeted at 2.4 us. The wake bench measured 2.81 us at ss_cold
with light at full scale, which is inside the 3 us limit with less margin than
budgeted, because the conveyor's Miller capacitor slews from its power-down state.

The sign-off run was estimated at 15 to 35 CPU minutes. Run S1 took about 6 CPU minutes
and 1 minute of wall time on 8 cores, without the model and the controller's flow.
