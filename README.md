# RASTIA

RASTIA is a range-switched transimpedance front end for a photodiode input of an IHP
SG13G2 microcontroller. It turns the photodiode current into a voltage for the on-chip ADC,
holds the photodiode node at the 1.65 V mid-rail with an input impedance below 100 Ohm, and
is powered in short bursts by EN. It is built from the kit's sg13_hv devices and runs from a
3.0 to 3.6 V analog supply over -40 to 85 C.

## 1 Design

A super-transistor current conveyor ("A Novel Super Transistor-Based High-Performance CCII
and Its Applications", Section II) holds X at VMID and conveys the input current to Z through
an NMOS cascode mirror. The Z current returns to VMID through the selected range resistor,
an rhigh of 50 kOhm or an rppd of 5 kOhm. The top of that resistor is read through a sense
transmission gate that carries no current and is copied onto the 5 pF sampling load by a
second conveyor used from Y to X. The transfer is VOUT = VMID - R * I_IN, with I_IN the
current into IIN, so light on a photodiode with its cathode at IIN raises VOUT.

```
 EN    --[rastia_ls]-- en, enb --------+-----------------+----------------+
 RANGE --[rastia_ls]-- rng, rngb --+---|-------------+   |                |
                                   |   |             |   |                |
 IBIAS ---------[rastia_bias: cascoded PMOS and NMOS lines, gated, range-scaled]
                                   |   |             |   |                |
 IIN  ---+-- X, XS --[rastia_ccii]-- Z --[rastia_range: force TG, 50k | 5k, sense TG]-- SENSE
 VMID ---+-- Y                                       |                                |
         +--------------------------------------------+ (resistors return to VMID)  |
                                              VOUT --[rastia_buf: CCII from Y to X]--+
```

The pins of the top cell `rastia` are listed in the following table.

| Pin   | Level                 | Function                                                   |
|-------|-----------------------|------------------------------------------------------------|
| VDDA  | 3.0 to 3.6 V          | analog supply                                              |
| VDDD  | 1.08 to 1.32 V        | supply of the level shifters' inputs                       |
| VSS   | 0 V                   | ground and substrate                                       |
| IIN   | held at VMID          | photodiode current, +-10 uA or +-100 uA                    |
| VMID  | 1.65 V                | mid-rail from the system, sinks and sources the Z current  |
| IBIAS | about 0.8 V           | 10 uA reference current into the pin, off with EN          |
| EN    | VDDD logic            | 1 active, 0 power-down                                     |
| RANGE | VDDD logic            | 0 selects 50 kOhm (+-10 uA), 1 selects 5 kOhm (+-100 uA)    |
| VOUT  | VMID +- 0.5 V         | drives the 5 pF sampling load, high impedance in power-down |

Each leaf cell is a hand-written SPICE subcircuit in `circuits/`, and each bench a plain
ngspice deck in `benches/`. The arithmetic that `.meas` can not do is in `rastia/measure.py`.
Design failures and their fixes are in `doc/design_notes.rst`, the review of the plan in
`doc/design_review.rst`.

## 2 Results

Every figure below comes from run S1: `signoff run signoff/rastia.toml`, whole, on the
circuits as committed with this table, at tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and
ff_hot (3.6 V, 85 C), with 30 fixed-seed mismatch samples a corner for the offset. Every
figure is from the schematic (transistor netlists with the kit's junction areas and each
cell's estimated wire loads). Nothing is drawn or extracted yet, and no figure comes from
a model. The worst value over corners and inputs is listed in the following table.

| Row            | Limit            | Worst         | Where                      | Status   |
|----------------|------------------|---------------|----------------------------|----------|
| zin            | <= 100 Ohm       | 83.1 Ohm      | ss_cold, 50 kOhm range     | met      |
| bw_50k         | >= 1 MHz         | 1.94 MHz      | ss_cold                    | met      |
| inl            | <= 0.5 %FS       | 0.165 %FS     | ss_cold, 50 kOhm range     | met      |
| wakeup         | <= 3 us          | 2.81 us       | ss_cold, I_IN = -10 uA     | met      |
| idd_active     | <= 800 uA        | 592 uA        | tt, 5 kOhm range           | met      |
| idd_pd         | <= 100 nA        | 8.7 nA        | ff_hot                     | met      |
| offset_sigma   | <= 10 mV         | 16.98 mV      | ss_cold (10.59 mV at tt)   | missed   |
| transfer_tt    | <= 3 %FS         | 0.74 %FS      | tt, 50 kOhm range          | met      |
| rt_50k         | 31 to 76 kOhm    | 32.8 to 72.5  | ff_hot to ss_cold          | met      |
| rt_5k          | 4.3 to 5.8 kOhm  | 4.54 to 5.43  | ff_hot to ss_cold          | met      |
| pm_conveyor    | >= 45 deg        | 47.3 deg      | ff_hot, 20 pF, 50 kOhm     | met      |
| pm_buffer      | >= 45 deg        | 54.9 deg      | ff_hot                     | met      |
| startup        | <= 10 us         | 1.88 us       | ss_cold, 50 kOhm range     | met      |
| noise (stretch)| <= 8 pA/rtHz     | 3.98 pA/rtHz  | ff_hot, a .noise estimate  | met      |
| bw_5k (stretch)| >= 5 MHz         | 14.5 MHz      | ss_cold                    | met      |
| model_bw       | <= 10 %          | not built     |                            | pending  |
| logic rows     | see the limits   | not built     |                            | pending  |

The missed and unbuilt rows are listed in `signoff/pending` with their reasons, so the run
ends in `SIGNOFF OPEN`. The planted fault (RANGE's true and complement swapped at the bias
cell) fails the inl row, as it must.

## 3 Use

Two commands serve a fresh machine with the kit, ngspice and signoff installed:

| Command     | What it does                                                                 |
|-------------|------------------------------------------------------------------------------|
| `make sim`  | runs every bench of the whole circuit at the typical corner (`signoff sim`), and ends non-zero while a row is missed there (offset_sigma now) |
| `make test` | runs the unit tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages (numpy, scipy, pytest) and the Debian packages
(make, patch) that these use, and calls `make test`.

The sign-off tool `signoff` is a tool the project needs. It judges every row of the
specification at the corners in `signoff/rastia.limits.toml`, which is a copy of the locked
limits and is never edited. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which
holds every figure not yet met, with its reason, and every part not yet built.
