.. ==============================================================================
.. crossings.rst  Corner crossings and limit cases, outside sign-off
.. ==============================================================================

===================================
RASTIA crossings and limit cases
===================================

1 Crossed corners
=================

The locked corners join slow devices with cold, low supply and wcs passives, and fast
devices with hot, high supply and bcs passives. The crossings below take one of those ends
apart at a time. They are defined in ``crossings/corners.toml``, which
``crossings/rastia_crossings.toml`` includes with the locked limits of the whole circuit, and
each ``crossings/CELL_crossings.toml`` with the locked row of one drawn cell, so each figure
is judged against the specification's own rows. Every cell is simulated from its extracted
layout.

The corners are listed in the following table.

=============== ======= ======= ====== ============== ======
Corner          Process VDDA    Temp   Resistors, caps VDDD
=============== ======= ======= ====== ============== ======
ss_cold_3v6     ss      3.6 V   -40 C  wcs            1.32 V
ff_hot_3v0      ff      3.0 V   85 C   bcs            1.08 V
ss_cold_bcs     ss      3.0 V   -40 C  bcs            1.08 V
ff_hot_wcs      ff      3.6 V   85 2 Results
=========

Every figure below comes from run X2, ``make crossings`` on the circuits, layouts and
benches as committed with this file, except the level shifter's row. Its bench failed
its operating point at ss_cold_3v6 in that run, because its reference was held on in
power-down (design notes 5.9), and the row was rerun alone after the fix with
``signoff sim crossings/rastia_ls_crossings.toml ls_delay`` at the same corners. The rows
idd_active and idd_pd were run at every crossing, although the specification sets them at
one corner. The row transfer_tt compares against the nominal resistor values, which hold
only at typical, so it is not read here. The supply-rejection rows are the project's own,
repeated in the crossings configuration with the same limits. The worst value of each row
at each crossing is listed in the following table.

============== ================ ============ ============ ============ ============
Row            Limit            ss_cold_3v6  ff_hot_3v0   ss_cold_bcs  ff_hot_wcs
============== ================ ============ ============ ============ ============
zin            <= 100 Ohm       61.0         60.3         44.6         82.8
bw_50k         >= 1 MHz         3.41         7.31         6.27         4.34
inl            <= 0.5 %FS       0.023        0.051        0.014        0.094
wakeup         <= 3 us          1.30         0.49         0.98         0.58
idd_active     <= 800 uA        724          721          660          767
idd_pd         <= 100 nA        6.39         4.68         5.35         6.76
rt_50k         31 to 76 kOhm    72.7         32.8         43.6         54.5
rt_5k          4.3 to 5.8 kOhm  5.43         4.54         4.45         5.54
pm_conveyor    >= 45 deg        90.6         65.7         74.6         81.9
pm_buffer      >= 45 deg        67.9         53.7         56.6         65.2
startup        <= 10 us         0.77         0.52         0.71         0.63
noise          <= 8 pA/rtHz     2.96         3.52         3.02         3.37
bw_5k          >= 5 MHz         18.7         16.8         20.0         14.6
psrr_1k        <= -40 dB        -50.2        -50.3        -51.8        -48.8
psrr_100k      <= -40 dB        -40.6        -46.8        -44.7        -42.7
psrr_1m        <= -20 dB        -25.1        -24.3        -25.9        -21.7
ccii_zin       <= 100 Ohm       61.0         60.3         44.6         82.7
bias_settle    <= 1.0 us        0.69         0.45         0.55         0.48
range_bw       >= 2.0 MHz       4.71         10.4         8.26         6.01
buf_pm         >= 45 deg        67.7         53.6         56.5         65.1
ls_delay       <= 20 ns         4.21         5.72         6.19         4.44
============== ================ ============ ============ ============ ============

Every row is met at every crossing. The narrowest margins are those of psrr_100k at
ss_cold_3v6 (0.6 dB) and psrr_1m at ff_hot_wcs (1.7 dB). The offset bench was
not run at the crossings, because its only row is a mismatch row (``--samples 0``).

Run X1, before the cells were drawn, found two failures that were mended then:

- The X impedance at ff_hot_wcs was 113 Ohm with 17.5 uA of class-A current. The class-A
  current was raised (design notes 1.17).
- At ss_cold_3v6 the operating point of the dc and loop benches failed in gmin and source
  stepping. The dc bench now sweeps from +FS down, and the loop bench sets IIN and XS to
  VMID as a nodeset (design notes 5.5).

as not run at the crossings, because its only row is a mismatch row
(``--samples 0``).

3 Limit cases
=============

The limit cases run at the three locked corners and the four crossings. Each is timed from
its edge until VOUT stays within 1% of full scale of its final value, with the arithmetic of
``rastia/measure.py``.

- Overload (``crossings/overload.sp``): the photocurrent steps with a 2 ns edge from twice
  full scale to full scale of the other sign, in each direction, in each range.
- Range change (``crossings/range_change.sp``): RANGE changes with EN high, from the
  5 kOhm to the 50 kOhm range at -10 uA and back at -100 uA.

The worst of the two directions is listed in the following table, in us (run X2).

============== ====== ======= ====== =========== ========== =========== ==========
Case           tt     ss_cold ff_hot ss_cold_3v6 ff_hot_3v0 ss_cold_bcs ff_hot_wcs
============== ====== ======= ====== =========== ========== =========== ==========
Overload 50 k  0.91   0.39    0.50   0.43        0.50       0.40        0.57
Overload 5 k   0.43   0.57    0.43   0.47        0.50       0.59        0.36
Range change   0.85   1.17    0.66   0.99        0.70       0.99        0.78
============== ====== ======= ====== =========== ========== =========== ==========

No case misbehaves, and every recovery stays under 1.2 us. With 17.5 uA of class-A current
the overload in the 50 kOhm range had taken 3.35 us at ss_cold, because -2 FS drew more
than the class-A current out of X, the mirror turned off and A collapsed (design notes
1.18). The class-A current is now 21 uA at tt, just above twice the low range's full
scale. In the 5 kOhm range twice full scale exceeds the class-A current (150 uA at tt),
and the recovery stays under 0.6 us. The overload run at ss_cold_3v6 in the 50 kOhm range
took about three times as long as the one at ss_cold on the extracted cells. RANGE is still to change only while EN is low, or the wake-up time is to be
allowed after a change, because the bias lines need it (architecture, section 6), but a
change with EN high settles within 1.2 us.

4 Third range at the crossed corners
====================================

Run X3 is the first stage of ``make crossings`` with the third range built: the benches
of ``crossings/rastia_crossings.toml`` at the four crossed corners, now holding the
500 kOhm rows and the range steps with EN held (benches/rerange.sp, each step the
controller makes, at 1 and 20 pF). The later stages of that run, each drawn cell's row
and the overload and range-change limit cases, were stopped before they finished, so the
figures of sections 2 and 3 for those still come from run X2. The worst value of each
third-range and range-step row over the four crossed corners is listed in the following
table (run X3).

============== ============== ============================== ==========
Row            Limit          Worst, where                   Status
============== ============== ============================== ==========
zin_500k       <= 1000 Ohm    1461 Ohm, ff_hot_wcs           missed
bw_500k        >= 0.15 MHz    0.310 MHz, ss_cold_3v6         met
inl_500k       <= 0.5 %FS     0.074 %FS, ff_hot_wcs          met
rt_500k        310 to 760 k   327.8 to 727.0 kOhm            met
ratio_500k     <= 0.5 %       0.032 %, ff_hot_3v0            met
pm_500k        >= 45 deg      51.6 deg, ff_hot_3v0, 20 pF    met
wake_500k      <= 8 us        10.18 us, ss_cold_3v6, +1 uA   missed
rerange        <= 3 us        2.93 us, ss_cold_3v6, 20 pF    met
rerange_500k   <= 8 us        7.05 us, ss_cold_3v6, 20 pF    met
psrr_1k        <= -40 dB      -25.3 dB, ss_cold_bcs, 500 k   missed
psrr_100k      <= -40 dB      -23.2 dB, ss_cold_3v6, 500 k   missed
psrr_1m        <= -20 dB      +1.3 dB, ff_hot_3v0, 500 k     missed
noise_500k     <= 1.5 pA/rtHz 0.995, ff_hot_3v0 (stretch)    met
============== ============== ============================== ==========

The rows missed are those that run S6 misses at the locked corners, and they stand in
signoff/pending. zin_500k reads worst with fast devices and wcs passives, where MA1's gm
is lowest against the Miller capacitor. The rows of the 50 and 5 kOhm ranges in the same
run all met their limits except transfer_tt, which holds at typical alone.
