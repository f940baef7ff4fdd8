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
ngspice deck in `benches/`. `rastia_core` in `circuits/rastia.spice` connects the blocks with
the conveyors' feedback inputs XS and XF as ports, which the top cell ties to IIN and VOUT and
the loop bench breaks. The arithmetic that `.meas` can not do is in `rastia/measure.py`.
Design failures and their fixes are in `doc/design_notes.rst`, the review of the plan and of
the first landing in `doc/design_review.rst`, and the crossings and limit cases in
`doc/crossings.rst`.

## 2 Drawn input conveyor

The input conveyor `rastia_ccii` is drawn by `layout/rastia_ccii.py`, a klayout.db script that
places the kit's PCells (SG13_dev) and writes `build/gds/rastia_ccii.gds`. The replica pair
M1 and MA1, the X-to-Z mirror with its high-range segments and cascodes, and the matched
sources XPA and XPZ are common-centroid arrays with dummies at their ends. The cell measures
155.2 um by 290.5 um, 45,080 um2, with 2.17 pF of extracted wiring capacitance (run S2). Its
own configuration `signoff/rastia_ccii.toml` judges DRC, LVS and the row `ccii_zin`, and its
extracted netlist replaces the schematic in every row of the whole circuit.
`rastia/rules.py` measures two of the kit's rules on the GDS as well, LU.b and the
wide-line spacing of Metal1 to Metal5 and TopMetal2.

![Drawn conveyor, generated from the GDS by layout/plot.py](doc/rastia_ccii_layout.png)

## 3 Results

Every figure below comes from run S2: `signoff run signoff/rastia.toml --only spec -v` and
`signoff run signoff/rastia_ccii.toml`, on the circuits and layout as committed with this
table, at tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 85 C), with 30
fixed-seed mismatch samples a corner for the offset. In every whole-circuit row the input
conveyor is its extracted layout (Magic, capacitance only, drawn junction areas), and the
level shifters, bias cell, range network and buffer are their schematics with estimated wire
loads. No figure comes from a model. The worst value over corners and inputs is listed in
the following table.

| Row            | Limit            | Worst            | Where                        | Status   |
|----------------|------------------|------------------|------------------------------|----------|
| zin            | <= 100 Ohm       | 64.9 Ohm         | ss_cold, 50 kOhm range       | met      |
| ccii_zin       | <= 100 Ohm       | 64.9 Ohm         | ss_cold, conveyor alone      | met      |
| bw_50k         | >= 1 MHz         | 1.78 MHz         | ss_cold                      | met      |
| inl            | <= 0.5 %FS       | 0.051 %FS        | ff_hot, 5 kOhm range         | met      |
| wakeup         | <= 3 us          | 1.31 us          | ss_cold, I_IN = +10 uA       | met      |
| idd_active     | <= 800 uA        | 720 uA           | tt, 5 kOhm range             | met      |
| idd_pd         | <= 100 nA        | 9.1 nA           | ff_hot                       | met      |
| offset_sigma   | <= 10 mV         | 6.85 mV          | ss_cold (4.19 mV at tt)      | met      |
| transfer_tt    | <= 3 %FS         | 0.75 %FS         | tt, 5 kOhm range             | met      |
| rt_50k         | 31 to 76 kOhm    | 32.8 to 72.6     | ff_hot to ss_cold            | met      |
| rt_5k          | 4.3 to 5.8 kOhm  | 4.54 to 5.43     | ff_hot to ss_cold            | met      |
| pm_conveyor    | >= 45 deg        | 57.8 deg         | ff_hot, 20 pF, 50 kOhm       | met      |
| pm_buffer      | >= 45 deg        | 56.0 deg         | ff_hot                       | met      |
| startup        | <= 10 us         | 0.63 us          | ss_cold, 50 kOhm range       | met      |
| noise (stretch)| <= 8 pA/rtHz     | 3.51 pA/rtHz     | ff_hot, a .noise estimate    | met      |
| bw_5k (stretch)| >= 5 MHz         | 15.6 MHz         | ss_cold                      | met      |
| model_bw       | <= 10 %          | not built        |                              | pending  |
| logic rows     | see the limits   | not built        |                              | pending  |

The unbuilt rows are listed in `signoff/pending` with their reasons, so the run of the whole
circuit ends in `SIGNOFF OPEN`, and the drawn conveyor's configuration in `SIGNOFF PASS`.
Two planted faults are judged: RANGE's true and complement swapped at the bias cell, which
fails the inl row, and the drains of the mirror diode and the X-side mirror device exchanged
in the layout script, which fails LVS.

The corners were also crossed outside sign-off (run X1, `make crossings`, recorded in
`doc/crossings.rst`): slow and cold at 3.6 V, fast and hot at 3.0 V, and each process with
the other end's resistors and capacitors, with the limit cases of overload recovery and a
change of RANGE with EN high.

## 4 Use

The tools that the project needs are the sign-off tool `signoff`, ngspice, KLayout with the
IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog, the OpenROAD flow scripts under `FLOW_HOME`,
and Python with numpy, scipy, pytest and klayout. The targets of the Makefile are listed in
the following table.

| Command          | What it does                                                                 |
|------------------|------------------------------------------------------------------------------|
| `make sim`       | runs every bench of the whole circuit at the typical corner (`signoff sim`), and ends non-zero while a row is missed there |
| `make layout`    | draws the conveyor into `build/gds/rastia_ccii.gds`                            |
| `make rules`     | measures LU.b and the wide-line spacing on the drawn conveyor                  |
| `make plot`      | writes `doc/rastia_ccii_layout.png` from the GDS                               |
| `make logic`     | runs the controller's burst testbench and reset test with Icarus into `build/logic`, and ends non-zero unless both report zero |
| `make flow`      | places and routes the controller with the stock OpenROAD flow in `build/flow`, and prints its violations and derated slacks |
| `make crossings` | runs the benches at the crossed corners and the limit cases, into `build/crossings` |
| `make test`      | runs the unit tests, draws the conveyor, measures its rules, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages (numpy, scipy, pytest, klayout) and the Debian
packages (make, patch) that these use, and calls `make test`.

The sign-off tool `signoff` judges every row of the specification at the corners in
`signoff/rastia.limits.toml` and `signoff/rastia_ccii.limits.toml`, which are copies of the
locked limits and are never edited. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which holds every figure not yet met, with its reason, and every part not yet built.
