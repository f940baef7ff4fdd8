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

=============== ======= ======= ====== =============== ======
Corner          Process VDDA    Temp   Resistors, caps VDDD
=============== ======= ======= ====== =============== ======
ss_cold_3v6     ss      3.6 V   -40 C  wcs             1.32 V
ff_hot_3v0      ff      3.0 V   85 C   bcs             1.08 V
ss_cold_bcs     ss      3.0 V   -40 C  bcs             1.08 V
ff_hot_wcs      ff      3.6 V   85 C   wcs             1.32 V
=============== ======= ======= ====== =============== ======

2 Results
=========

Every figure below comes from run X4, ``make crossings`` with the three ranges built, on
the circuits, layouts and benches of run S7. The only change since is the catch clamp
XCATCH at twice its width (design notes 10.15), which acts only while X is pulled below
VMID by light beyond the 500 kOhm range's class-A current; the crossings were not rerun
after it. The rows idd_active and
idd_pd were run at every crossing, although the specification sets them at one corner.
The row transfer_tt compares against the nominal resistor values, which hold only at
typical, so it is not read here (run X4 read 9.2 to 52.7 %FS at the crossings). The
supply-rejection rows are the project's own, repeated in the crossings configuration with
the same limits. The worst value of each row of the 50 and 5 kOhm ranges at each crossing
is listed in the following table.

============== ================ ============ ============ ============ ============
Row            Limit            ss_cold_3v6  ff_hot_3v0   ss_cold_bcs  ff_hot_wcs
============== ================ ============ ============ ============ ============
zin            <= 100 Ohm       58.6         57.6         42.8         79.4
bw_50k         >= 1 MHz         3.43         8.02         6.65         4.56
inl            <= 0.5 %FS       0.023        0.051        0.013        0.094
wakeup         <= 3 us          0.78         0.49         0.68         0.56
idd_active     <= 800 uA        715          711          651          756
idd_pd         <= 100 nA        7.72         11.5         6.45         15.1
rt_50k         31 to 76 kOhm    72.7         32.8         43.6         54.6
rt_5k          4.3 to 5.8 kOhm  5.43         4.54         4.45         5.54
pm_conveyor    >= 45 deg        88.2         63.7         72.3         80.1
pm_buffer      >= 45 deg        68.1         53.7         56.8         65.4
startup        <= 10 us         0.79         0.61         0.72         0.66
noise          <= 8 pA/rtHz     2.96         3.52         3.02         3.37
bw_5k          >= 5 MHz         19.4         16.9         20.1         14.9
psrr_1k        <= -40 dB        -50.2        -50.3        -52.3        -48.7
psrr_100k      <= -40 dB        -41.4        -46.9        -45.7        -43.4
psrr_1m        <= -20 dB        -24.9        -24.7        -27.0        -22.6
ccii_zin       <= 100 Ohm       58.6         57.6         42.8         79.4
bias_settle    <= 1.0 us        0.53         0.45         0.49         0.48
range_bw       >= 2.0 MHz       4.60         10.2         8.09         5.91
buf_pm         >= 45 deg        67.9         53.7         56.6         65.2
ls_delay       <= 20 ns         4.21         5.72         6.19         4.44
============== ================ ============ ============ ============ ============

Every row of the two ranges is met at every crossing. The narrowest margins are those of
psrr_100k at ss_cold_3v6 (1.4 dB) and psrr_1m at ff_hot_wcs (2.6 dB). The offset bench
was not run at the crossings, because its only rows are mismatch rows (``--samples 0``).

The rows of the 500 kOhm range and the range steps with EN held (benches/rerange.sp, each
step the controller makes, at 1 and 20 pF) are listed in the following table (run X4).

============== ================ ============ ============ ============ ============
Row            Limit            ss_cold_3v6  ff_hot_3v0   ss_cold_bcs  ff_hot_wcs
============== ================ ============ ============ ============ ============
zin_500k       <= 1000 Ohm      852          1088         641          1447
bw_500k        >= 0.15 MHz      0.310        0.939        0.554        0.448
inl_500k       <= 0.5 %FS       0.009        0.037        0.004        0.076
rt_500k        310 to 760 kOhm  727          328          437          546
ratio_500k     <= 0.5 %         0.028        0.032        0.052        0.022
pm_500k        >= 45 deg        61.9         52.6         65.4         69.6
wake_500k      <= 8 us          7.14         3.60         4.52         4.36
rerange        <= 3 us          2.94         2.04         2.62         2.24
rerange_500k   <= 8 us          3.56         3.25         2.45         2.32
psrr_1k        <= -40 dB        -62.7        -58.0        -46.2        -72.7
psrr_100k      <= -40 dB        -23.3        -34.3        -40.8        -35.4
psrr_1m        <= -20 dB        -1.8         +1.2         -14.9        -7.5
noise_500k     <= 1.5 pA/rtHz   1.04         1.17         1.05         1.16
============== ================ ============ ============ ============ ============

zin_500k, psrr_100k and psrr_1m of the 500 kOhm range are missed at the crossings as at
the locked corners (run S7), and they stand in signoff/pending. zin_500k reads worst with
fast devices and wcs passives, where MA1's gm is lowest against the Miller capacitor. The
slowest range step is still the one from 500 to 50 kOhm at full scale of the new range
with 20 pF, 2.94 us at ss_cold_3v6 against 3 us. noise_500k is a stretch row.

Run X3, before the wake-up and supply-rejection repairs of the 500 kOhm range (design
notes 10.13 and 10.14), read 10.18 us for wake_500k at ss_cold_3v6, -25.3 dB for psrr_1k
at ss_cold_bcs and 7.05 us for rerange_500k at ss_cold_3v6 in that range. Its drawn-cell
stage found no operating point for the bias cell's bench at ss_cold_3v6 and ss_cold_bcs,
which rshunt in the bias cell's configurations mended (design notes 10.12).

Run X1, before the cells were drawn, found two failures that were mended then:

- The X impedance at ff_hot_wcs was 113 Ohm with 17.5 uA of class-A current. The class-A
  current was raised (design notes 1.17).
- At ss_cold_3v6 the operating point of the dc and loop benches failed in gmin and source
  stepping. The dc bench now sweeps from +FS down, and the loop bench sets IIN and XS to
  VMID as a nodeset (design notes 5.5).

3 Limit cases
=============

The limit cases run at the three locked corners and the four crossings, in the 50 and
5 kOhm ranges. Each is timed from its edge until VOUT stays within 1% of full scale of its
final value, with the arithmetic of ``rastia/measure.py``.

- Overload (``crossings/overload.sp``): the photocurrent steps with a 2 ns edge from twice
  full scale to full scale of the other sign, in each direction, in each range.
- Range change (``crossings/range_change.sp``): RANGE changes with EN high, from the
  5 kOhm to the 50 kOhm range at -10 uA and back at -100 uA.

The worst of the two directions is listed in the following table, in us (run X4).

============== ====== ======= ====== =========== ========== =========== ==========
Case           tt     ss_cold ff_hot ss_cold_3v6 ff_hot_3v0 ss_cold_bcs ff_hot_wcs
============== ====== ======= ====== =========== ========== =========== ==========
Overload 50 k  0.48   0.46    0.54   0.45        0.55       0.40        0.60
Overload 5 k   0.47   0.55    0.45   0.46        0.51       0.62        0.35
Range change   0.89   1.26    0.68   1.06        0.75       1.07        0.79
============== ====== ======= ====== =========== ========== =========== ==========

No case misbehaves, and every recovery stays under 1.3 us. With 17.5 uA of class-A current
the overload in the 50 kOhm range had taken 3.35 us at ss_cold, because -2 FS drew more
than the class-A current out of X, the mirror turned off and A collapsed (design notes
1.18). The class-A current is now 21 uA at tt, just above twice the low range's full
scale. In the 5 kOhm range twice full scale exceeds the class-A current (150 uA at tt),
and the recovery stays under 0.7 us. RANGE is still to change only while EN is low, or the
wake-up time is to be allowed after a change, because the bias lines need it
(architecture, section 6), but a change with EN high settles within 1.3 us. The steps
into and out of the 500 kOhm range are the rerange rows of section 2.
