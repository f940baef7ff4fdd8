# RASTIA

RASTIA is a range-switched transimpedance front end for a photodiode input of an IHP
SG13G2 microcontroller. It turns the photodiode current into a voltage for the on-chip ADC
in three ranges (+-1 uA, +-10 uA and +-100 uA), holds the photodiode node at the 1.65 V
mid-rail, and is powered in short bursts by EN, with auto-ranging inside one burst. It is built from the kit's sg13_hv devices and runs from a
3.0 to 3.6 V analog supply over -40 to 85 C.

## 1 Design

A super-transistor current conveyor ("A Novel Super Transistor-Based High-Performance CCII
and Its Applications", Section II) holds X at VMID and conveys the input current to Z through
an NMOS cascode mirror. The Z current returns to VMID through the selected range resistor: 500 kOhm (ten rhigh
units), 50 kOhm (one more unit of the same interdigitated array) or 5 kOhm (an rppd). The top of that resistor is read through a sense
transmission gate that carries no current and is copied onto the 5 pF sampling load by a
second conveyor used from Y to X. The transfer is VOUT = VMID - R * I_IN, with I_IN the
current into IIN, so light on a photodiode with its cathode at IIN raises VOUT. RANGE
selects 50 or 5 kOhm, and RANGE1 selects 500 kOhm whatever RANGE reads. In the 500 kOhm
range the conveyor runs at a class-A current of about 3 uA from its own bias line, with its
own mirror pair, diode and Miller zero, and a catch clamp holds X when light exceeds that
range.

```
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
```

The pins, operating conditions, characteristics over the corners, timing and application
notes are in the datasheet, `doc/datasheet.rst`.

Each leaf cell is a hand-written SPICE subcircuit in `circuits/`, and each bench a plain
ngspice deck in `benches/`. `rastia_core` in `circuits/rastia.spice` connects the blocks with
the conveyors' feedback inputs XS and XF as ports, which the top cell ties to IIN and VOUT and
the loop bench breaks. The arithmetic that `.meas` can not do is in `rastia/measure.py`.
Design failures and their fixes are in `doc/design_notes.rst`, the reviews of the plan and of
the landings in `doc/design_review.rst`, and the crossings and limit cases in
`doc/crossings.rst`.

## 2 Results

Every figure below but the ratio's spread comes from run S9: `.ci/run` in a fresh clone with an empty HOME, which
runs `make test`, so `signoff run` on `signoff/rastia.toml` and on the five cell
configurations (`signoff/rastia_ccii.toml`, `rastia_bias.toml`, `rastia_range.toml`,
`rastia_buf.toml` and `rastia_ls.toml`), whole, on the circuits, layouts and controller as
committed with this table, at tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V,
85 C), with 30 fixed-seed mismatch samples for the offset rows and 10 at ss_cold for the
supply-rejection rows marked mc. The ratio's spread is a record outside CI (`make spread`),
from run S8. Every cell is drawn, so every whole-circuit row simulates the five extracted cells (Magic, capacitance
only, drawn junction areas) with estimated loads on the routes between them, and `signoff
run` prints each of those rows as plain "met". The whole circuit ended in `SIGNOFF OPEN`,
with exactly the rows of `signoff/pending` missed, and the five cells in `SIGNOFF PASS`.
The worst value over corners and inputs is listed in the following table, with the
netlist behind it and the status as `signoff run` prints it.

| Row               | Limit            | Worst            | Where                        | Netlist            | Status |
|-------------------|------------------|------------------|------------------------------|--------------------|--------|
| zin               | <= 100 Ohm       | 59.3 Ohm         | ss_cold, 50 kOhm range       | five extracted cells | met  |
| bw_50k            | >= 1 MHz         | 3.23 MHz         | ss_cold                      | five extracted cells | met  |
| inl               | <= 0.5 %FS       | 0.051 %FS        | ff_hot, 5 kOhm range         | five extracted cells | met  |
| wakeup            | <= 3 us          | 0.937 us         | ss_cold, I_IN = 10 uA        | five extracted cells | met  |
| idd_active        | <= 800 uA        | 710 uA           | tt, 5 kOhm range             | five extracted cells | met  |
| idd_pd            | <= 100 nA        | 16.0 nA          | ff_hot, 50 kOhm code (RANGE and RANGE1 low) | five extracted cells | met  |
| offset_sigma      | <= 10 mV         | 7.06 mV          | ss_cold (4.53 mV at tt)      | five extracted cells | met  |
| transfer_tt       | <= 3 %FS         | 0.80 %FS         | tt, 5 kOhm range             | five extracted cells | met  |
| rt_50k            | 31 to 76 kOhm    | 32.8 to 72.6     | ff_hot to ss_cold            | five extracted cells | met  |
| rt_5k             | 4.3 to 5.8 kOhm  | 4.54 to 5.43     | ff_hot to ss_cold            | five extracted cells | met  |
| pm_conveyor       | >= 45 deg        | 63.4 deg         | ff_hot, 20 pF, 50 kOhm       | five extracted cells | met  |
| pm_buffer         | >= 45 deg        | 53.5 deg         | ff_hot                       | five extracted cells | met  |
| startup           | <= 10 us         | 0.66 us          | ss_cold, 5 kOhm range, 10 us VDDA ramp | five extracted cells | met  |
| model_bw          | <= 10 %          | 5.08 %           | tt                           | model              | met    |
| logic_bench       | 0 failures       | 0                | random and edge cases, seed 7 | RTL               | met    |
| logic_reset       | 0 unknowns       | 0                | reset with unknown inputs    | RTL                | met    |
| logic_route       | 0 violations     | 0                | stock OpenROAD flow          | routed             | met    |
| logic_setup       | >= 0 ns          | 35.7 ns          | slow corner, 5% derate       | routed             | met    |
| logic_hold        | >= 0 ns          | 0.180 ns         | fast corner, 5% derate       | routed             | met    |
| noise             | <= 8 pA/rtHz     | 3.52 pA/rtHz     | ff_hot, a .noise estimate    | five extracted cells | met (stretch) |
| bw_5k             | >= 5 MHz         | 14.0 MHz         | ss_cold                      | five extracted cells | met (stretch) |
| burst (own row)   | <= 1 %FS         | 0.0012 %FS       | ff_hot, 50 kOhm range        | five extracted cells | met  |
| psrr_1k (own row) | <= -40 dB        | -42.5 dB         | ss_cold, 500 kOhm range (-46.3 dB in 50 kOhm) | five extracted cells | met |
| psrr_100k (own row) | <= -40 dB      | -22.9 dB         | ss_cold, 500 kOhm range (-46.0 dB in 50 kOhm) | five extracted cells | missed, pending |
| psrr_1k_mc (own row) | <= -40 dB     | -42.2 dB         | ss_cold, 10 samples, 500 kOhm range (-45.7 dB in 50 kOhm) | five extracted cells | met |
| psrr_100k_mc (own row) | <= -40 dB   | -22.4 dB         | ss_cold, 10 samples, 500 kOhm range (-45.3 dB in 50 kOhm) | five extracted cells | missed, pending |
| psrr_1m (own row) | <= -20 dB        | +1.3 dB          | ff_hot, 500 kOhm range (-26.0 dB in 50 kOhm) | five extracted cells | missed, pending |
| zin_500k (own row) | <= 1000 Ohm     | 1083 Ohm         | ff_hot (1007 Ohm at tt)      | five extracted cells | missed, pending |
| bw_500k (own row) | >= 0.15 MHz      | 0.303 MHz        | ss_cold                      | five extracted cells | met  |
| inl_500k (own row) | <= 0.5 %FS      | 0.039 %FS        | ff_hot                       | five extracted cells | met  |
| rt_500k (own row) | 310 to 760 kOhm  | 328 to 727       | ff_hot to ss_cold            | five extracted cells | met  |
| ratio_500k (own row) | <= 0.5 %      | 0.073 %          | ss_cold, nominal devices     | five extracted cells | met |
| ratio_500k_spread (own row) | <= 0.5 % sigma | 0.544 % | tt, 30 samples, run S8, a record outside CI (`make spread`) | five extracted cells | missed (stretch), pending |
| offset_500k (own row) | <= 10 mV     | 6.50 mV          | tt, 30 samples               | five extracted cells | met  |
| pm_500k (own row) | >= 45 deg        | 52.8 deg         | ff_hot, 20 pF                | five extracted cells | met  |
| wake_500k (own row) | <= 8 us        | 7.39 us          | ss_cold, +1 uA (4.60 us at tt) | five extracted cells | met |
| wake_5k (own row) | <= 3 us          | 0.903 us         | ss_cold, -100 uA (0.453 us at tt) | five extracted cells | met |
| rerange (own row) | <= 3 us          | 2.939 us         | ss_cold, 20 pF, 500 to 50 kOhm | five extracted cells | met |
| rerange_500k (own row) | <= 8 us     | 3.55 us          | ff_hot, 20 pF                | five extracted cells | met  |
| autorange (own row) | <= 1 %FS       | 0.0002 %FS       | every corner, both cases     | five extracted cells | met  |
| autorange_steps (own row) | >= 2     | 2                | every corner, both cases     | five extracted cells | met  |
| noise_500k (own row) | <= 1.5 pA/rtHz | 1.22 pA/rtHz   | ff_hot, a .noise estimate    | five extracted cells | met (stretch) |
| ccii_zin          | <= 100 Ohm       | 59.3 Ohm         | ss_cold, conveyor alone      | extracted cell     | met    |
| bias_settle       | <= 1.0 us        | 0.54 us          | ss_cold, 5 kOhm range        | extracted cell     | met    |
| range_bw          | >= 2.0 MHz       | 4.46 MHz         | ss_cold                      | extracted cell     | met    |
| buf_pm            | >= 45 deg        | 53.4 deg         | ff_hot                       | extracted cell     | met    |
| ls_delay          | <= 20 ns         | 6.45 ns          | ss_cold                      | extracted cell     | met    |

Beside model_bw the model bench prints the 500 kOhm range's bandwidth against the
transistors. The model reads 0.551, 0.404 and 1.039 MHz at tt, ss_cold and ff_hot against
0.497, 0.303 and 0.971 MHz, errors of 15.2, 33.2 and 9.5 %, which no row bounds. At tt
and ss_cold the power-down current is mostly conductance that the simulator adds, its
minimum conductance (gmin) across the extracted cells' junctions and the 1 pS from every
node to ground (rshunt) that the whole circuit's configuration sets. At ff_hot much of it
is the devices' own leakage, which grows with temperature. It is judged as simulated.

`signoff/pending` holds the rows missed in run S9, each with its figure and reason, and
the parts not built yet (the drawn top cell and its configuration). Five planted faults
are judged, and each was caught in run S9. The following table lists them.

| Fault                   | Slip                                                        | Caught by                    |
|-------------------------|-------------------------------------------------------------|------------------------------|
| range_swap_at_bias      | RANGE taken inverted at the bias cell, so the 50 and 5 kOhm selects are swapped | inl, 178 %FS at ss_cold |
| kelvin_sense_at_z       | the 5 kOhm sense gate joined to Z ahead of the force gate, in schematic and layout alike | transfer_tt, 3.87 %FS at tt |
| ready_one_count_early   | READY raised when the count reaches one                     | logic_bench, 17770 failures  |
| mirror_drains_exchanged | drains of the mirror diode and X-side mirror device exchanged in the conveyor's layout | LVS, nets M and NX wired differently |
| kelvin_sense_drawn_at_z | the 50 kOhm sense gate drawn onto Z instead of the resistor's head | LVS, Z and the 50 kOhm head unmatched |

The corners were crossed outside sign-off in run X4 (`make crossings`, recorded in
`doc/crossings.rst`) on the circuits, layouts and benches of run S7, before the catch clamp
was widened (design notes 10.15): slow and cold at 3.6 V, fast and hot at 3.0 V, and each
process with the other end's resistors and capacitors, with the rows of all three ranges,
the range steps with EN held, every drawn cell's own row and the limit cases of overload
recovery and a change of RANGE with EN high. Every row of the 50 and 5 kOhm ranges and
every drawn cell's row was met at every crossing, except transfer_tt, which compares
against nominal resistors and is not read there. The third range missed zin_500k, psrr_100k
and psrr_1m there as at the locked corners. The crossings were not rerun after the repairs
of design notes 11 (the Miller copy, the 500 kOhm sources, the power-down holds and the
level shifters' reset path). Run L1 (`make pd_levels`, design notes 11.5) found every
inner node within 0.001 mV of one level from both rails with VDDD present, at the locked
corners in every range.

## 3 Drawn cells

Every leaf cell is drawn by its own klayout.db script in `layout/`, which places the kit's
PCells (SG13_dev) one at a time and writes `build/gds/CELL.gds`. The shapes, via stacks,
PCell placement, tie strips and labels that every script needs are in `layout/drawing.py`,
and each cell's placement and routing stay in its own script. The matched groups follow
the plan: the conveyor's replica pair, mirror and matched sources and the buffer's pairs,
mirror and folded sources in common centroid with end dummies, each bias reference
interdigitated with its mirrors, each range resistor between dummy strips with its force
and sense gates at its head and the sense wire on the resistor's own contact, and the two
latch halves of the level shifter side by side. Each cell has its own configuration in
`signoff/`, which judges DRC, LVS and the cell's row on the cell alone, and its extracted
netlist replaces the schematic in every row of the whole circuit. `rastia/rules.py`
measures two of the kit's rules on every GDS as well, LU.b and the wide-line spacing of
Metal1 to Metal5 and TopMetal2 (`make rules`). The cells are listed in the following table
(run S9).

| Cell           | Script                   | Size (um)       | Area (um2) | Wiring   | Row         |
|----------------|--------------------------|-----------------|------------|----------|-------------|
| rastia_ccii    | `layout/rastia_ccii.py`  | 153.1 x 395.3   | 60,536     | 3.59 pF  | ccii_zin    |
| rastia_buf     | `layout/rastia_buf.py`   | 75.5 x 185.8    | 14,024     | 0.67 pF  | buf_pm      |
| rastia_bias    | `layout/rastia_bias.py`  | 58.5 x 166.5    | 9,740      | 0.75 pF  | bias_settle |
| rastia_range   | `layout/rastia_range.py` | 137.3 x 43.7    | 6,005      | 0.32 pF  | range_bw    |
| rastia_ls      | `layout/rastia_ls.py`    | 44.3 x 15.4     | 684        | 0.03 pF  | ls_delay    |

The circuit uses three level shifters, so the cells take 92,357 um2 before the top cell's
routing, which is not drawn yet and is estimated in `rastia_core`.

![The five drawn cells at one scale, generated from their GDS by layout/plot.py](doc/rastia_layout.png)

## 4 Error and noise model

`rastia/model.py` holds the model's relations, one function each: the X impedance, the
share of the photodiode current that enters X, the conveyor's current transfer, the Z node's
impedance, the buffer, the DC transfer, the noise and resolution, the wake-up time and the
average supply current. The command bench `model` (`rastia/model_bench.py`) writes block
decks around the sign-off netlist at the corner being judged (the conveyor alone, the range
network, the buffer alone, a `.noise` run of the whole circuit and the supply currents),
fits the parameters, writes them to `model_parameters.json` in its run folder, and runs the
whole circuit's AC response beside them. It prints `bw_error_pct`, the row model_bw, and
beside it the 500 kOhm range's bandwidth from the model and from the transistors
(`bw_500k_model_mhz`, `bw_500k_mhz`, `bw_500k_error_pct`). The 500 kOhm range is fitted
from its own block runs, since its conveyor runs at a seventh of the class-A current.
`python3 -m rastia.model PARAMS.json` prints the predictions from a parameter file, with the
transistor figures of the same corner beside those that the transistors also measure. The
model's figures and the duty-cycled supply current are in the datasheet.

## 5 Controller

`rtl/rastia_ctrl.sv` runs a burst per sample on the VDDD domain at 20 MHz. A request latches
the two-bit range, raises EN one cycle later, counts that range's wake-up time (60, 60 and
160 cycles by default), raises READY, and drops EN and READY at the rising edge of the
ADC's done. With done the firmware can ask for a step to another range (manual mode), or
the controller steps one range at a time on the ADC's code against an over-range and an
under-range threshold (auto mode, at most two steps and no reversal in a request). EN stays
high through a step, and READY rises again after the new range's re-range count. The ports,
modes and the rule for the two thresholds are in the datasheet. Its
self-checking testbench and reset test are in `tests/logic/` and run with `rtl/sim.sh`, and
`flow/run.sh` takes it through the stock OpenROAD flow on the ihp-sg13g2 platform. The burst
bench `benches/burst.sp` co-simulates the controller in ngspice through d_cosim and Icarus,
drives EN, RANGE and RANGE1 of the transistor circuit through the level shifters, and
prints the error of VOUT at the rising edge of READY. `benches/autorange.sp` runs auto mode
the same way, with an ideal 12-bit ADC that converts VOUT at each rising edge of READY.

## 6 Use

The tools that the project needs are the sign-off tool `signoff`, ngspice, KLayout with the
IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog, the OpenROAD flow scripts under `FLOW_HOME`,
and Python with numpy, scipy, pytest, klayout, matplotlib and docutils. The targets of the Makefile are
listed in the following table.

| Command                | What it does                                                                 |
|------------------------|------------------------------------------------------------------------------|
| `make sim`             | runs every bench of the whole circuit at the typical corner in one `signoff sim` call, `SIM_JOBS` runs side by side (every core unless set), and ends non-zero while a row is missed there |
| `make layout`          | draws every cell into `build/gds/CELL.gds` from its script in `layout/`         |
| `make rules`           | measures LU.b and the wide-line spacing on every drawn cell                    |
| `make plot`            | writes `doc/rastia_layout.png`, the five cells at one scale, from their GDS    |
| `make logic`           | runs the controller's burst testbench and reset test with Icarus into `build/logic`, and ends non-zero unless both report zero |
| `make flow`            | places and routes the controller with the stock OpenROAD flow in `build/flow`, and prints its violations and derated slacks |
| `make datasheet RUN=S9`| writes the datasheet's curves into `doc/` from the last whole sign-off run in `build/signoff/rastia`, naming it S9 |
| `make crossings`       | runs the benches and each drawn cell's row at the crossed corners, and the limit cases, into `build/crossings` |
| `make spread`          | runs the ratio deck on 30 mismatch samples at tt, the stretch row ratio_500k_spread, into `build/crossings/spread` |
| `make pd_levels`       | prints the spread of every inner node's power-down level when started from VDDA and from VSS, each range, VDDD present and absent, at the locked corners |
| `make test`            | runs the unit tests, draws every cell, measures their rules, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs the Python packages (numpy, scipy, pytest, klayout, matplotlib, docutils) and the
Debian packages (make, patch) that these use, and calls `make test`. Run S9 took 4272 s of
wall time on 8 cores, past the 30-minute aim and inside the 120-minute limit. The whole
circuit's configuration took 4028 s of it (3895 s in its spec stage, 133 s in its faults),
and the bias, buffer, conveyor, level shifter and range network configurations 44, 61, 52,
30 and 25 s. Design notes 11.6 say where the time goes. `make sim` took 1839 s on 8 cores
in the clone of run S9 with nothing else running, and ended non-zero because psrr_1m and
zin_500k of the 500 kOhm range, both in `signoff/pending`, miss at tt too. The
auto-ranging runs, which `signoff sim` starts last, set its end.

The sign-off tool `signoff` judges every row of the specification at the corners in
`signoff/rastia.limits.toml` and in the five `signoff/CELL.limits.toml` of the drawn cells,
which are copies of the locked limits and are never edited. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
which holds every figure not yet met, with its reason, and every part not yet built.
