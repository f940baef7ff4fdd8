# ==============================================================================
# model_bench.py  Block runs, parameter fits and the model's bandwidth check
# ==============================================================================
"""The sign-off bench ``model``.

It runs the blocks alone at the corner that sign-off names, fits the model's
parameters, writes them to ``model_parameters.json`` in the run folder, runs
the whole circuit's AC response and the transistor figures that the model
predicts, and prints ``bw_error_pct``, the worst error of the model's 50 kOhm
bandwidth against the transistors' over -FS, 0 and +FS, and the same error
for the 500 kOhm range as ``bw_500k_error_pct``.
"""

import json
import math
import os
import re
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import least_squares

from rastia import measure, model

ADMITTANCE_BAND_HZ = (10e3, 1e6)
OSDI_MODELS = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
SOURCE_CAPACITANCES = ("1p", "10p", "20p")

# The complex responses are fitted up to about four times each range's
# bandwidth, where the front end's response is decided.
FIT_BAND_HZ = {"0": (1e3, 10e6), "1": (1e3, 100e6), "2": (1e3, 4e6)}
Z_STEP_V = 0.5


class BenchError(Exception):
    """A simulation or a fit that failed."""


# ---------------------------------------------------------------- fits

def _band(frequency, low, high):
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 5:
        raise BenchError(f"fewer than 5 points between {low:g} and {high:g} Hz")
    return band


def _relative_fit(function, guesses, lower, upper, frequency, data, floor):
    """Least squares of a complex response, each point weighted by its size.

    Every start in `guesses` is tried and the best fit kept, because the
    doublets and pole pairs have local minima.
    """
    s = 2j * math.pi * frequency
    weight = 1 / np.maximum(np.abs(data), floor)

    def residual(x):
        error = (function(s, *x) - data) * weight
        return np.concatenate([error.real, error.imag])

    best = None
    for guess in guesses:
        result = least_squares(residual, guess, bounds=(lower, upper), x_scale="jac", max_nfev=2000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise BenchError("no start of the fit converged")
    return best.x, float(np.sqrt(np.mean(best.fun ** 2)))


def fit_admittance(frequency, admittance):
    """G and C of Y = G + s C, from the low-frequency band."""
    band = _band(frequency, *ADMITTANCE_BAND_HZ)
    omega = 2 * math.pi * frequency[band]
    conductance = float(np.mean(admittance[band].real))
    capacitance = float(np.sum(admittance[band].imag * omega) / np.sum(omega ** 2))
    if capacitance <= 0:
        raise BenchError(f"admittance fit gives a capacitance of {capacitance:g} F")
    return conductance, capacitance


def fit_x_impedance(frequency, z_x, band_hz):
    """The X impedance's parameters, see model.x_impedance."""
    band = _band(frequency, *band_hz)
    f, data = frequency[band], z_x[band]
    scale = float(np.max(np.abs(data)))
    r_guess = float(data[0].real)
    l_guess = float(np.median(data.imag[:len(f) // 4] / (2 * math.pi * f[:len(f) // 4])))
    if l_guess <= 0:
        raise BenchError("the X impedance does not rise with frequency")

    def function(s, r_x0, log_l, log_fp, log_fz, log_fp2, log_c):
        return model.x_impedance(s, r_x0, 10 ** log_l, 10 ** log_fp, 10 ** log_fz, 10 ** log_fp2, 10 ** log_c)

    guesses = [[r_guess, math.log10(l_guess), log_fp, log_fp + 0.5, log_fp + 1.0, log_c]
               for log_fp in (5.5, 6.0, 6.5, 7.0) for log_c in (-13, -12)]
    (r_x0, log_l, log_fp, log_fz, log_fp2, log_c), error = _relative_fit(
        function, guesses, [-scale, -12, 4, 4, 4, -16], [scale, 0, 10, 10, 10, -9], f, data, 1e-3 * scale)
    return {"r_x0": r_x0, "l_x": 10 ** log_l, "f_x_pole": 10 ** log_fp, "f_x_zero": 10 ** log_fz,
            "f_x_pole2": 10 ** log_fp2, "c_x": 10 ** log_c, "fit_error": error}


def fit_doublet_and_pair(frequency, response, band_hz):
    """Gain, doublet and pole pair of a complex response, see model.doublet_and_pair."""
    band = _band(frequency, *band_hz)
    f, data = frequency[band], response[band]

    def function(s, gain, log_fz, log_fp, log_f2, log_q):
        return model.doublet_and_pair(s, gain, 10 ** log_fz, 10 ** log_fp, 10 ** log_f2, 10 ** log_q)

    guesses = [[float(abs(data[0])), log_fp + step, log_fp, log_f2, 0]
               for log_fp in (5.5, 6.0, 6.5, 7.0) for step in (0.1, 0.3) for log_f2 in (7.0, 7.5, 8.0)]
    (gain, log_fz, log_fp, log_f2, log_q), error = _relative_fit(
        function, guesses, [0.5, 4, 4, 5, -1.5], [1.5, 10, 10, 10, 1.5], f, data, 1e-3)
    return gain, 10 ** log_fz, 10 ** log_fp, 10 ** log_f2, 10 ** log_q, error


def fit_current_transfer(frequency, alpha, band_hz):
    """alpha0, the doublet and the pole pair of the X-to-Z current transfer."""
    alpha0, f_zero, f_pole, f_2, q, error = fit_doublet_and_pair(frequency, alpha, band_hz)
    return {"alpha0": alpha0, "f_alpha_zero": f_zero, "f_alpha_pole": f_pole, "f_alpha_2": f_2,
            "q_alpha": q, "fit_error": error}


def fit_buffer(frequency, transfer, band_hz):
    """b0, the doublet and the pole pair of the buffer's voltage transfer."""
    b0, f_zero, f_pole, f_2, q, error = fit_doublet_and_pair(frequency, transfer, band_hz)
    return {"b0": b0, "f_b_zero": f_zero, "f_b_pole": f_pole, "f_b_2": f_2, "q_b": q, "fit_error": error}


def fit_polynomial(x, y, degree=5):
    """Polynomial coefficients, highest power first, with the largest residual."""
    coefficients = np.polyfit(x, y, degree)
    return [float(value) for value in coefficients], float(np.max(np.abs(np.polyval(coefficients, x) - y)))


def fit_noise(frequency, density, f_low=10.0, f_high=200e3):
    """White level S_W and 1/f corner f_C of S = S_W^2 (1 + f_C / f), in A/rtHz."""
    band = _band(frequency, f_low, f_high)
    f, power = frequency[band], density[band] ** 2
    design = np.column_stack([np.ones_like(f), 1 / f]) / power[:, None]
    (white_power, flicker_power), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if white_power <= 0:
        raise BenchError("noise fit gives no white level")
    return {"white": math.sqrt(white_power), "corner": max(0.0, flicker_power / white_power)}


def fit_wake(time, signal, start, full_scale, high=0.3, low=0.003):
    """Dead time and constant of the error's tail, e = exp(-(t - t_D) / tau).

    The tail runs from the last time the error exceeds `high` to the last time
    it exceeds `low`, both in units of full scale.
    """
    final = float(np.mean(signal[time >= time[-1] - 0.05 * (time[-1] - start)]))
    error = np.abs(signal - final) / full_scale
    after = time >= start
    above_high = np.nonzero(after & (error > high))[0]
    above_low = np.nonzero(after & (error > low))[0]
    if len(above_high) == 0 or len(above_low) == 0:
        raise BenchError("the wake-up record has no tail between the two levels")
    first, last = above_high[-1] + 1, above_low[-1]
    if last - first < 5:
        raise BenchError("the wake-up tail is too short to fit")
    tail = slice(first, last + 1)
    keep = error[tail] > 0
    slope, intercept = np.polyfit(time[tail][keep], np.log(error[tail][keep]), 1)
    if slope >= 0:
        raise BenchError("the wake-up error does not decay")
    tau = -1 / slope
    t_dead = intercept * tau - start
    return {"t_dead": float(t_dead), "tau": float(tau)}


def settled_time(time, signal, start, band):
    return measure.settling_time(time, signal, start, band)


# ---------------------------------------------------------------- runs

JOBS_VARIABLE = "RASTIA_MODEL_JOBS"

# Four decks at a time by default. Sign-off already gives each of its other
# runs a core, and four bring the slow corner's model run below the longest
# of those, so more would only take cores from them.
DEFAULT_JOBS = 4


def _spiceinit():
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = os.path.join(kit, name + ".osdi")
        if not os.path.exists(path):
            raise BenchError(f"{path}: missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def override_parameters(text, parameters):
    """Set .param values of a deck, adding a .param line for names it lacks."""
    lines = text.splitlines()
    missing = dict(parameters)
    for index, line in enumerate(lines):
        if not line.lower().startswith(".param"):
            continue
        for name in list(missing):
            pattern = re.compile(rf"(?<=\s){re.escape(name)}=\S+")
            if pattern.search(line):
                line = pattern.sub(f"{name}={missing.pop(name)}", line)
        lines[index] = line
    if missing:
        lines.insert(1, ".param " + " ".join(f"{name}={value}" for name, value in missing.items()))
    return "\n".join(lines) + "\n"


def deck_jobs():
    text = os.environ.get(JOBS_VARIABLE, str(DEFAULT_JOBS))
    try:
        jobs = int(text)
    except ValueError:
        raise BenchError(f"{JOBS_VARIABLE}={text!r} is not a whole number") from None
    if jobs < 1:
        raise BenchError(f"{JOBS_VARIABLE}={jobs} must be 1 or more")
    return jobs


class Runner:
    """Writes each deck into its own folder under the run folder and runs it.

    Several threads may call run at once, each driving its own ngspice.
    """

    def __init__(self, folder, header, netlist, root):
        for path in (header, netlist):
            if not path or not os.path.exists(path):
                raise BenchError(f"sign-off file {path!r}: missing")
        self.folder, self.header, self.netlist, self.root = folder, header, netlist, root
        self.init = _spiceinit()
        self.lock = threading.Lock()
        self.processes = set()
        self.stopped = False

    def run(self, name, template, parameters):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(self.root, template)) as handle:
            lines = override_parameters(handle.read(), parameters).splitlines()
        deck = [lines[0], f".include {self.header}", f".include {self.netlist}"] + lines[1:]
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write("\n".join(deck) + "\n")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(self.init)

        start = time.monotonic()
        with open(os.path.join(folder, "run.log"), "w") as log:
            with self.lock:
                if self.stopped:
                    raise BenchError(f"{name}: not run, the bench was stopped")
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=self.root))
                self.processes.add(process)
            status = process.wait()
            with self.lock:
                self.processes.discard(process)
        print(f"model bench: {name} ran {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)

        text = open(os.path.join(folder, "run.log")).read()
        failed = [line for line in text.splitlines()
                  if line.lower().startswith("error") or "aborted" in line.lower()]
        if status != 0 or failed:
            raise BenchError(f"{name}: ngspice exit {status}, {failed[0] if failed else 'see run.log'}")
        return folder

    def stop(self):
        """Kill the running decks and refuse new ones."""
        with self.lock:
            self.stopped = True
            for process in self.processes:
                process.kill()

    @staticmethod
    def printed(folder, name):
        """A value that the deck echoed as 'name = value'."""
        match = re.search(rf"^{re.escape(name)} = (\S+)", open(os.path.join(folder, "run.log")).read(), re.M)
        if not match:
            raise BenchError(f"{folder}: {name} was not printed")
        try:
            return float(match.group(1))
        except ValueError:
            raise BenchError(f"{folder}: {name} is not a number") from None


def _table(folder, name):
    try:
        table = measure.read_table(os.path.join(folder, name))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    return [table[key] for key in table]


def _complex_table(folder, name):
    columns = _table(folder, name)
    frequency = columns[0]
    pairs = [columns[index] + 1j * columns[index + 1] for index in range(1, len(columns) - 1, 2)]
    return frequency, pairs


# ---------------------------------------------------------------- deck list

WAKE_POINTS = (("high", "10u", "-0.5"), ("low", "-10u", "0.5"))

# Start order of the decks that wait for nothing, slowest first at the slow
# corner so that the pool drains evenly. The rest follow in list order.
SLOWEST_FIRST = ("ac_2", "wake_high", "ac_0_1p", "wake_low", "ac_0_20p", "ac_0", "idd_2", "ac_1", "idd",
                 "ccii_wake_low", "ccii_wake_high", "dc_2", "pd", "dc_0")


def _network(folder):
    """The range network's DC sweep, sorted by the current sunk from Z."""
    sink, v_top, v_sense = _table(folder, "range_dc.txt")
    order = np.argsort(sink)
    return sink[order], v_top[order], v_sense[order]


def range_runs(runner, range_key):
    """The range network, then the conveyor and the buffer held at its levels.

    The network's DC sweep gives the Z and SENSE levels at -FS and +FS, where
    the conveyor's Z and the buffer's Y are held for their own AC runs, so each
    block works at the operating point that it has in the whole circuit.
    """
    i_fs = model.RANGES[range_key]["i_fs"]
    network = runner.run(f"range_{range_key}", "benches/model/range.sp", {"rng": range_key})
    sink, v_top, v_sense = _network(network)
    # an input of -FS is conveyed as a current out of Z, which raises Z
    z_levels = np.interp([-i_fs, i_fs], sink, v_top)
    y_levels = np.interp([-i_fs, i_fs], sink, v_sense)
    span = 1.1 * float(np.max(np.abs(y_levels)))

    ccii = runner.run(f"ccii_{range_key}", "benches/model/ccii.sp",
                      {"rng": range_key, "vz_1": f"{z_levels[0]:.6g}", "vz_3": f"{z_levels[1]:.6g}"})
    buffer = runner.run(f"buf_{range_key}", "benches/model/buf.sp",
                        {"rng": range_key, "vy_1": f"{y_levels[0]:.6g}", "vy_3": f"{y_levels[1]:.6g}",
                         "vy_span": f"{span:.6g}"})
    return {f"network_{range_key}": network, f"ccii_{range_key}": ccii, f"buffer_{range_key}": buffer}


def independent_decks():
    """Every deck that needs no other deck's result, as (name, template, parameters)."""
    decks = []
    for key in model.RANGES:
        decks += [(f"noise_{key}", "benches/model/noise.sp", {"rng": key, "iin": 0, "csrc": "10p", "idark": 1}),
                  (f"ac_{key}", "benches/ac.sp", {"rng": key, "csrc": "10p"}),
                  (f"dc_{key}", "benches/dc.sp", {"rng": key})]
    for capacitance in ("1p", "20p"):
        decks.append((f"ac_0_{capacitance}", "benches/ac.sp", {"rng": 0, "csrc": capacitance}))
    decks += [("idd", "benches/idd.sp", {"rng": 1}),
              ("idd_2", "benches/idd.sp", {"rng": 2}),
              ("pd", "benches/pd.sp", {"rng": 0})]
    for name, current, level in WAKE_POINTS:
        decks += [(f"ccii_wake_{name}", "benches/model/ccii_wake.sp", {"rng": 0, "t_enable": "0.5u", "iin": current}),
                  (f"buf_wake_{name}", "benches/model/buf_wake.sp", {"rng": 0, "t_enable": "0.5u", "vy": level}),
                  (f"wake_{name}", "benches/wake.sp", {"rng": 0, "iin": current})]
    return sorted(decks, key=lambda deck: SLOWEST_FIRST.index(deck[0]) if deck[0] in SLOWEST_FIRST
                  else len(SLOWEST_FIRST))


def _labelled(name, function, *arguments):
    try:
        return function(*arguments)
    except BenchError:
        raise
    except Exception as error:
        raise BenchError(f"{name}: {type(error).__name__}: {error}") from error


def run_decks(runner, jobs):
    """Every deck of the bench, `jobs` at a time, as folders by deck name.

    Each range's chain (network, conveyor, buffer) starts first, because the
    conveyor can not start before its network is done. A failed deck stops
    only the decks that need its levels, and every failure is reported.
    """
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {f"range_{key}": pool.submit(_labelled, f"range_{key}", range_runs, runner, key)
                   for key in model.RANGES}
        for name, template, parameters in independent_decks():
            futures[name] = pool.submit(_labelled, name, runner.run, name, template, parameters)
        folders, failures = {}, []
        for name, future in futures.items():
            try:
                result = future.result()
            except BenchError as error:
                failures.append(str(error))
                continue
            folders.update(result if isinstance(result, dict) else {name: result})
    if failures:
        raise BenchError("\n".join(failures))
    return folders


# ---------------------------------------------------------------- block parameters

def range_parameters(folders, range_key):
    """Fit every parameter of one range from its block runs."""
    i_fs = model.RANGES[range_key]["i_fs"]
    band = FIT_BAND_HZ[range_key]
    network, ccii = folders[f"network_{range_key}"], folders[f"ccii_{range_key}"]
    buffer, noise = folders[f"buffer_{range_key}"], folders[f"noise_{range_key}"]
    sink, v_top, v_sense = _network(network)

    points = []
    for point in (1, 2, 3):
        frequency, (z_x, alpha) = _complex_table(ccii, f"ccii_ac_{point}.txt")
        _, (y_out,) = _complex_table(ccii, f"ccii_yz_{point}.txt")
        _, (v_z, v_node) = _complex_table(network, f"range_ac_{point}.txt")
        _, (transfer, y_in) = _complex_table(buffer, f"buf_ac_{point}.txt")
        values = {"i_in": (point - 2) * i_fs}
        for fit in (fit_x_impedance(frequency, z_x, band), fit_current_transfer(frequency, alpha, band),
                    fit_buffer(frequency, transfer, band)):
            values.update({key: value for key, value in fit.items() if key != "fit_error"})
            values.setdefault("fit_errors", []).append(fit["fit_error"])
        # VZ's current is into the source, so the admittance into Z is its negative
        values["g_zo"], values["c_zo"] = fit_admittance(frequency, -y_out)
        # IZ draws current out of Z, so the network's voltages come out negative
        values["g_range"], values["c_range"] = fit_admittance(frequency, -1 / v_z)
        values["k_sense"] = float(np.mean((v_node / v_z)[frequency <= ADMITTANCE_BAND_HZ[1]].real))
        _, values["c_y"] = fit_admittance(frequency, y_in)
        points.append(values)

    current, i_z, v_x, i_conveyor, i_bias = _table(ccii, "ccii_dc.txt")
    order = np.argsort(current)
    current, i_z, v_x, i_conveyor, i_bias = (column[order] for column in (current, i_z, v_x, i_conveyor, i_bias))
    high, i_z_high = _table(ccii, "ccii_dc_high.txt")
    low, i_z_low = _table(ccii, "ccii_dc_low.txt")
    conductance = (np.interp(current, np.sort(high), i_z_high[np.argsort(high)])
                   - np.interp(current, np.sort(low), i_z_low[np.argsort(low)])) / (2 * Z_STEP_V)
    _, v_y, v_out, i_buffer = _table(buffer, "buf_dc.txt")
    order = np.argsort(v_y)
    v_y, v_out, i_buffer = v_y[order], v_out[order], i_buffer[order]

    gz_poly, _ = fit_polynomial(current, conductance, degree=2)
    iz_poly, iz_residual = fit_polynomial(current, i_z)
    range_poly, range_residual = fit_polynomial(sink, v_sense)
    buffer_poly, buffer_residual = fit_polynomial(v_y, v_out)
    dc = {"iz_poly": iz_poly, "gz_poly": gz_poly, "range_poly": range_poly, "buffer_poly": buffer_poly,
          "residuals": [iz_residual, range_residual, buffer_residual],
          "k_sense": points[1]["k_sense"],
          "v_x_offset": float(np.interp(0.0, current, v_x)),
          "i_z_offset": float(np.interp(0.0, current, i_z)),
          "v_buffer_offset": float(np.interp(0.0, v_y, v_out))}

    # block supplies at each input point, the buffer at the matching output
    levels = np.array([-i_fs, 0.0, i_fs])
    outputs = np.interp(levels, sink, v_sense)
    i_active = max(np.interp(levels, current, i_conveyor) + np.interp(levels, current, i_bias)
                   + np.interp(outputs, v_y, i_buffer))

    frequency, density = _table(noise, "noise.txt")
    return {"points": points, "dc": dc, "noise": fit_noise(frequency, density), "i_active": float(i_active)}


def wake_parameters(folders):
    """Tail of the range node's wake-up, and the buffer's own wake-up time.

    Both run at +FS and -FS of the 50 kOhm range, as the wake-up bench does.
    """
    fits = {"t_dead": [], "tau": [], "t_buffer": []}
    for name, current, _ in WAKE_POINTS:
        conveyor, buffer = folders[f"ccii_wake_{name}"], folders[f"buf_wake_{name}"]
        try:
            start = measure.read_meta(os.path.join(conveyor, "ccii_wake_meta.txt"))["start"]
            time, v_sense, v_mid = _table(conveyor, "ccii_wake.txt")
            fit = fit_wake(time, v_sense - v_mid, start, model.FULL_SCALE_V)
            start = measure.read_meta(os.path.join(buffer, "buf_wake_meta.txt"))["start"]
            time, v_out, v_y = _table(buffer, "buf_wake.txt")
            fit["t_buffer"] = measure.settling_time(time, v_out, start, 0.01 * model.FULL_SCALE_V)
        except (measure.MeasureError, KeyError) as error:
            raise BenchError(f"wake-up at {current}A: {error}") from None
        for key in fits:
            fits[key].append(float(fit[key]))
    return fits


# ---------------------------------------------------------------- whole circuit

def _bandwidths(folder):
    widths = []
    for point in (1, 2, 3):
        frequency, magnitude = _table(folder, f"ac_{point}.txt")
        try:
            widths.append(measure.bandwidth(frequency, magnitude))
        except measure.MeasureError as error:
            raise BenchError(f"{folder}: {error}") from None
    return widths


def transistor_figures(folders):
    """The whole circuit's figures that the model predicts, from the benches' own decks."""
    figures = {"bw_mhz": {}, "bw_by_point_mhz": {}, "inl_pct": {}, "rt_kohm": {}}
    for range_key in model.RANGES:
        widths = _bandwidths(folders[f"ac_{range_key}"])
        figures["bw_by_point_mhz"][range_key] = [width / 1e6 for width in widths]
        figures["bw_mhz"][range_key] = min(widths) / 1e6
        folder = folders[f"dc_{range_key}"]
        try:
            transfer = measure.bench_dc(folder)
            figures["inl_pct"][range_key] = transfer["inl_pct"]
            figures["rt_kohm"][range_key] = transfer["rt_kohm"]
        except measure.MeasureError as error:
            raise BenchError(f"{folder}: {error}") from None
    for capacitance in ("1p", "20p"):
        widths = _bandwidths(folders[f"ac_0_{capacitance}"])
        figures[f"bw_{capacitance}_mhz"] = min(widths) / 1e6
    figures["idd_ua"] = Runner.printed(folders["idd"], "idd_ua")
    figures["idd_500k_ua"] = Runner.printed(folders["idd_2"], "idd_ua")
    figures["idd_pd_na"] = Runner.printed(folders["pd"], "idd_na")
    wakes = []
    for name, _, _ in WAKE_POINTS:
        folder = folders[f"wake_{name}"]
        try:
            wakes.append(measure.bench_wake(folder)["t_wake_us"])
        except measure.MeasureError as error:
            raise BenchError(f"{folder}: {error}") from None
    figures["t_wake_us"] = max(wakes)
    return figures


# ---------------------------------------------------------------- bench

def bandwidth_errors(parameters, figures, range_key):
    """Error of the model's bandwidth against the transistors' at each input point, in %."""
    errors = []
    for point, measured in zip(parameters["ranges"][range_key]["points"], figures["bw_by_point_mhz"][range_key]):
        predicted = model.bandwidth(point, 10e-12) / 1e6
        errors.append(100 * abs(predicted - measured) / measured)
    return errors


def _stop_on_signal(runner):
    """A time-out's signal kills the running decks too, because orphaned
    ngspice runs would hold their cores through the rest of sign-off."""
    def handler(number, frame):
        runner.stop()
        raise BenchError(f"stopped by signal {number}")
    for number in (signal.SIGTERM, signal.SIGINT):
        signal.signal(number, handler)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        runner = Runner(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), os.getcwd())
        _stop_on_signal(runner)
        folders = run_decks(runner, deck_jobs())
        parameters = {
            "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
            "netlist": os.environ.get("SIGNOFF_NETLIST"),
            "ranges": {key: range_parameters(folders, key) for key in model.RANGES},
            "wake": wake_parameters(folders),
        }
        figures = transistor_figures(folders)
        parameters["supply"] = {"i_power_down": figures["idd_pd_na"] * 1e-9}
        parameters["transistors"] = figures
        path = os.path.join(folder, "model_parameters.json")
        with open(path, "w") as handle:
            json.dump(parameters, handle, indent=1)
        model.load_parameters(path)
        errors = bandwidth_errors(parameters, figures, "0")
        errors_5k = bandwidth_errors(parameters, figures, "1")
        errors_500k = bandwidth_errors(parameters, figures, "2")
        predicted = model.predictions(parameters)
        text = model.report(parameters)
    except (BenchError, model.ModelError) as error:
        for line in str(error).splitlines():
            print(f"model bench: {line}", file=sys.stderr)
        return 1
    print(text)
    print(f"bw_model_mhz = {predicted['ranges']['0']['bw_mhz']:.6g}")
    print(f"bw_transistor_mhz = {figures['bw_mhz']['0']:.6g}")
    print(f"bw_error_5k_pct = {max(errors_5k):.6g}")
    print(f"bw_500k_model_mhz = {predicted['ranges']['2']['bw_mhz']:.6g}")
    print(f"bw_500k_mhz = {figures['bw_mhz']['2']:.6g}")
    print(f"bw_500k_error_pct = {max(errors_500k):.6g}")
    print(f"bw_error_pct = {max(errors):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
