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

The pins, operating conditions, characteristics over the corners, timing and application
notes are in the datasheet, `doc/datasheet.rst`.

Each leaf cell is a hand-written SPICE subcircuit in `circuits/`, and each bench a plain
ngspice deck in `benches/`. `rastia_core` in `circuits/rastia.spice` connects the blocks with
the conveyors' feedback inputs XS and XF as ports, which the top cell ties to IIN and VOUT and
the loop bench breaks. The arithmetic that `.meas` can not do is in `rastia/measure.py`.
Design failures and their fixes are in `doc/design_notes.rst`, the review of the plan and of
the first landing in `doc/design_review.rst`, and the crossings and limit cases in
`doc/crossings.rst`.

## 2 Results

Every figure below comes from run S3: `signoff run signoff/rastia.toml` and `signoff run
signoff/rastia_ccii.toml`, whole, on the circuits, layout and controller as committed with
this table, at tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 85 C), with 30
fixed-seed mismatch samples a corner for the offset. Both configurations ended in
`SIGNOFF PASS`. In every whole-circuit row the input conveyor is its extracted layout
(Magic, capacitance only, drawn junction areas), and the level shifters, bias cell, range
network and buffer are their schematics with estimated wire loads. The row model_bw compares
the model with those transistors, and the logic rows judge the controller's RTL and its
routed netlist. The worst value over corners and inputs is listed in the following table.

| Row             | Limit            | Worst            | Where                        | Source      | Status |
|-----------------|------------------|------------------|------------------------------|-------------|--------|
| zin             | <= 100 Ohm       | 64.9 Ohm         | ss_cold, 50 kOhm range       | extracted   | met    |
| ccii_zin        | <= 100 Ohm       | 64.9 Ohm         | ss_cold, conveyor alone      | extracted   | met    |
| bw_50k          | >= 1 MHz         | 1.78 MHz         | ss_cold                      | extracted   | met    |
| inl             | <= 0.5 %FS       | 0.051 %FS        | ff_hot, 5 kOhm range         | extracted   | met    |
| wakeup          | <= 3 us          | 1.31 us          | ss_cold, I_IN = +10 uA       | extracted   | met    |
| idd_active      | <= 800 uA        | 720 uA           | tt, 5 kOhm range             | extracted   | met    |
| idd_pd          | <= 100 nA        | 9.1 nA           | ff_hot                       | extracted   | met    |
| offset_sigma    | <= 10 mV         | 6.85 mV          | ss_cold (4.19 mV at tt)      | extracted   | met    |
| transfer_tt     | <= 3 %FS         | 0.75 %FS         | tt, 5 kOhm range             | extracted   | met    |
| rt_50k          | 31 to 76 kOhm    | 32.8 to 72.6     | ff_hot to ss_cold            | extracted   | met    |
| rt_5k           | 4.3 to 5.8 kOhm  | 4.54 to 5.43     | ff_hot to ss_cold            | extracted   | met    |
| pm_conveyor     | >= 45 deg        | 57.8 deg         | ff_hot, 20 pF, 50 kOhm       | extracted   | met    |
| pm_buffer       | >= 45 deg        | 56.0 deg         | ff_hot                       | extracted   | met    |
| startup         | <= 10 us         | 0.63 us          | ss_cold, 50 kOhm range       | extracted   | met    |
| model_bw        | <= 10 %          | 6.19 %           | ff_hot (3.34 % at tt)        | model       | met    |
| logic_bench     | 0 failures       | 0                | random requests, fixed seed  | RTL         | met    |
| logic_reset     | 0 unknowns       | 0                | reset with unknown inputs    | RTL         | met    |
| logic_route     | 0 violations     | 0                | stock OpenROAD flow          | routed      | met    |
| logic_setup     | >= 0 ns          | 38.4 ns          | slow corner, 5% derate       | routed      | met    |
| logic_hold      | >= 0 ns          | 0.187 ns         | fast corner, 5% derate       | routed      | met    |
| noise (stretch) | <= 8 pA/rtHz     | 3.51 pA/rtHz     | ff_hot, a .noise estimate    | extracted   | met    |
| bw_5k (stretch) | >= 5 MHz         | 15.6 MHz         | ss_cold                      | extracted   | met    |
| burst (own row) | <= 1 %FS         | 0.0082 %FS       | ss_cold, 50 kOhm range       | extracted   | met    |

`signoff/pending` is empty, because every row of the specification is built and met. Four
planted faults are judged, and each was caught in run S3. The following table lists them.

| Fault                   | Slip                                                        | Caught by                    |
|-------------------------|-------------------------------------------------------------|------------------------------|
| range_swap_at_bias      | RANGE's true and complement swapped at the bias cell        | inl, 0.67 %FS at ff_hot      |
| kelvin_sense_at_z       | the 5 kOhm sense gate joined to Z ahead of the force gate    | transfer_tt, 3.82 %FS at tt  |
| mirror_drains_exchanged | drains of the mirror diode and X-side mirror device exchanged in the layout | LVS |
| ready_one_count_early   | READY raised when the wake-up count reaches one             | logic_bench, 5334 failures   |

The Kelvin slip also moves the model. At tt its 5 kOhm transimpedance reads 5.126 kOhm
against 4.984 kOhm, and its nonlinearity 0.596 %FS against 0.028 %FS
(`signoff sim signoff/rastia.toml model --corner tt` on a patched copy).

The corners were also crossed outside sign-off (run X1, `make crossings`, recorded in
`doc/crossings.rst`): slow and cold at 3.6 V, fast and hot at 3.0 V, and each process with
the other end's resistors and capacitors, with the limit cases of overload recovery and a
change of RANGE with EN high.

## 3 Drawn input conveyor

The input conveyor `rastia_ccii` is drawn by `layout/rastia_ccii.py`, a klayout.db script that
places the kit's PCells (SG13_dev) and writes `build/gds/rastia_ccii.gds`. The replica pair
M1 and MA1, the X-to-Z mirror with its high-range segments and cascodes, and the matched
sources XPA and XPZ are common-centroid arrays with dummies at their ends. The cell measures
155.2 um by 290.5 um, 45,080 um2, with 2.17 pF of extracted wiring capacitance (run S3). Its
own configuration `signoff/rastia_ccii.toml` judges DRC, LVS and the row `ccii_zin`, and its
extracted netlist replaces the schematic in every row of the whole circuit.
`rastia/rules.py` measures two of the kit's rules on the GDS as well, LU.b and the
wide-line spacing of Metal1 to Metal5 and TopMetal2.

![Drawn conveyor, generated from the GDS by layout/plot.py](doc/rastia_ccii_layout.png)

## 4 Error and noise model

`rastia/model.py` holds the model's relations, one function each: the X impedance, the
share of the photodiode current that enters X, the conveyor's current transfer, the Z node's
impedance, the buffer, the DC transfer, the noise and resolution, the wake-up time and the
average supply current. The command bench `model` (`rastia/model_bench.py`) writes block
decks around the sign-off netlist at the corner being judged (the conveyor alone, the range
network, the buffer alone, a `.noise` run of the whole circuit and the supply currents),
fits the parameters, writes them to `model_parameters.json` in its run folder, and runs the
whole circuit's AC response beside them. It prints `bw_error_pct`, the row model_bw.
`python3 -m rastia.model PARAMS.json` prints the predictions from a parameter file, with the
transistor figures of the same corner beside those that the transistors also measure. The
model's figures and the duty-cycled supply current are in the datasheet.

## 5 Controller

`rtl/rastia_ctrl.sv` runs a burst per sample on the VDDD domain at 20 MHz. A request latches
the range, raises EN one cycle later, counts the wake-up time (`wake_cycles`, 60 cycles or
3 us by default), raises READY, and drops EN and READY when the ADC reports done. Its
self-checking testbench and reset test are in `tests/logic/` and run with `rtl/sim.sh`, and
`flow/run.sh` takes it through the stock OpenROAD flow on the ihp-sg13g2 platform. The burst
bench `benches/burst.sp` co-simulates the controller in ngspice through d_cosim and Icarus,
drives EN and RANGE of the transistor circuit through the level shifters, and prints the
error of VOUT at the rising edge of READY.

## 6 Use

The tools that the project needs are the sign-off tool `signoff`, ngspice, KLayout with the
IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog, the OpenROAD flow scripts under `FLOW_HOME`,
and Python with numpy, scipy, pytest, klayout and matplotlib. The targets of the Makefile are
listed in the following table.

| Command                | What it does                                                                 |
|------------------------|------------------------------------------------------------------------------|
| `make sim`             | runs every bench of the whole circuit at the typical corner (`signoff sim`), and ends non-zero while a row is missed there |
| `make layout`          | draws the conveyor into `build/gds/rastia_ccii.gds`                            |
| `make rules`           | measures LU.b and the wide-line spacing on the drawn conveyor                  |
| `make plot`            | writes `doc/rastia_ccii_layout.png` from the GDS                               |
| `make logic`           | runs the controller's burst testbench and reset test with Icarus into `build/logic`, and ends non-zero unless both report zero |
| `make flow`            | places and routes the controller with the stock OpenROAD flow in `build/flow`, and prints its violations and derated slacks |
| `make datasheet RUN=S3`| writes the datasheet's curves into `doc/` from the last whole sign-off run in `build/signoff/rastia`, naming it S3 |
| `make crossings`       | runs the benches at the crossed corners and the limit cases, into `build/crossings` |
| `make test`            | runs the unit tests, draws the conveyor, measures its rules, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages (numpy, scipy, pytest, klayout, matplotlib) and the
Debian packages (make, patch) that these use, and calls `make test`.

The sign-off tool `signoff` judges every row of the specification at the corners in
`signoff/rastia.limits.toml` and `signoff/rastia_ccii.limits.toml`, which are copies of the
locked limits and are never edited. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which holds every figure not yet met, with its reason, and every part not yet built.
