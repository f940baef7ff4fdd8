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
apart at a time. They are defined in ``crossings/rastia_crossings.toml``, which includes
the locked limits, so each figure is judged against the specification's own rows. The drawn
conveyor is simulated from its extracted layout, the other cells from their schematics.

The corners are listed in the following table.

=============== ======= ======= ====== ============== ======
Corner          Process VDDA    Temp   Resistors, caps VDDD
=============== ======= ======= ====== ============== ======
ss_cold_3v6     ss      3.6 V   -40 C  wcs            1.32 V
ff_hot_3v0      ff      3.0 V   85 C   bcs            1.08 V
ss_cold_bcs     ss      3.0 V   -40 C  bcs            1.08 V
ff_hot_wcs      ff      3.6 V   85 C   wcs            1.32 V
=============== ======= ======= ====== ============== ======

2 Results
=========

Every figure below comes from run X1, ``make crossings`` on the circuits and layout as
committed with this file. The rows idd_active and idd_pd were run at every crossing,
although the specification sets them at one corner. The row transfer_tt compares against
the nominal resistor values, which hold only at typical, so it is not read here. The
results are listed in the following table.

============== ================ ============ ============ ============ ============
Row            Limit            ss_cold_3v6  ff_hot_3v0   ss_cold_bcs  ff_hot_wcs
============== ================ ============ ============ ============ ============
zin            <= 100 Ohm       60.3         59.6         44.1         81.8
bw_50k         >= 1 MHz         1.84         4.51         3.37         2.23
inl            <= 0.5 %FS       0.024        0.051        0.014        0.094
wakeup         <= 3 us          1.06         0.68         0.91         0.83
idd_active     <= 800 uA        724          721          660          767
idd_pd         <= 100 nA        5.06         5.55         4.24         9.10
rt_50k         31 to 76 kOhm    72.7         32.8         43.6         54.5
rt_5k          4.3 to 5.8 kOhm  5.43         4.54         4.45         5.54
pm_conveyor    >= 45 deg        62.3         57.5         64.8         67.2
pm_buffer      >= 45 deg        69.7         56.2         59.4         67.4
startup        <= 10 us         0.39         0.14         0.42         0.31
noise          <= 8 pA/rtHz     2.97         3.51         3.03         3.37
bw_5k          >= 5 MHz         23.6         19.0         22.8         17.8
============== ================ ============ ============ ============ ============

Every row is met at every crossing. Two blocks failed at first and were mended:

- The X impedance at ff_hot_wcs was 113 Ohm with 17.5 uA of class-A current. The class-A
  current was raised (design notes 1.17), and the case reads 81.8 Ohm.
- At ss_cold_3v6 the operating point of the dc and loop benches failed in gmin and source
  stepping. The dc bench now sweeps from +FS down, and the loop bench sets IIN and XS to
  VMID as a nodeset (design notes 5.5).

The offset bench was not run at the crossings, because its only row is a mismatch row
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

The worst of the two directions is listed in the following table, in us (run X1).

============== ====== ======= ====== =========== ========== =========== ==========
Case           tt     ss_cold ff_hot ss_cold_3v6 ff_hot_3v0 ss_cold_bcs ff_hot_wcs
============== ====== ======= ====== =========== ========== =========== ==========
Overload 50 k  0.48   0.72    0.32   0.71        0.33       0.37        0.60
Overload 5 k   0.42   0.56    0.27   0.47        0.38       0.44        0.36
Range change   0.75   1.06    0.57   0.89        0.61       0.87        0.69
============== ====== ======= ====== =========== ========== =========== ==========

No case misbehaves. With 17.5 uA of class-A current the overload in the 50 kOhm range took
3.35 us at ss_cold, because -2 FS drew more than the class-A current out of X, the mirror
turned off and A collapsed (design notes 1.18). The class-A current is now 21 uA at tt,
just above twice the low range's full scale, and the case recovers in 0.72 us. In the
5 kOhm range twice full scale exceeds the class-A current (150 uA at tt), and the recovery
stays under 0.6 us. RANGE is still to change only while EN is low, or the wake-up time is to be
allowed after a change, because the bias lines need it (architecture, section 6), but a
change with EN high settles within 1.1 us.
