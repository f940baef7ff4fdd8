# ==============================================================================
# measure.py  Bench arithmetic that .meas can not do
# ==============================================================================
"""Figures of the RASTIA testbenches.

Each bench writes its vectors with ``wrdata`` (``wr_singlescale`` and
``wr_vecnames`` set) into its run folder, and ``python3 -m rastia.measure
BENCH`` prints the figures as ``name = value`` lines for the sign-off tool.
"""

import math
import os
import sys

import numpy as np

FULL_SCALE_V = 0.5
SETTLE_FRACTION = 0.01


class MeasureError(Exception):
    """A bench result that can not give a figure."""


# ---------------------------------------------------------------- reading

def read_table(path):
    """Read a wrdata file with one scale column and a header of names."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: garbled number ({error})") from None
    if rows.shape[1] != len(names) or np.any(~np.isfinite(rows)):
        raise MeasureError(f"{path}: {rows.shape[1]} columns for {len(names)} names, or a non-finite value")
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_meta(path):
    """Read 'name value' pairs written by the deck's echo."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing")
    words = open(path).read().split()
    if len(words) == 0 or len(words) % 2:
        raise MeasureError(f"{path}: expected name value pairs")
    meta = {}
    for name, value in zip(words[0::2], words[1::2]):
        try:
            meta[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {value}") from None
    return meta


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"no vector {name} (have {', '.join(table)})")


# ---------------------------------------------------------------- DC transfer

def full_scale(current, vout, full_scale_current):
    """Full scale in volts: 0.5 V, or the half swing measured where smaller."""
    low = np.interp(-full_scale_current, current, vout)
    high = np.interp(full_scale_current, current, vout)
    return min(FULL_SCALE_V, abs(high - low) / 2)


def transimpedance(current, vout):
    """Transimpedance in ohm, positive for VOUT = VMID - R * I."""
    slope = np.polyfit(current, vout, 1)[0]
    return -slope


def nonlinearity_pct(current, vout, fs_volts):
    """Largest deviation from the best-fit line, in % of full scale."""
    if fs_volts <= 0:
        raise MeasureError("full scale is zero: the output does not move")
    fit = np.polyval(np.polyfit(current, vout, 1), current)
    return 100 * np.max(np.abs(vout - fit)) / fs_volts


def transfer_error_pct(current, vout, vmid, r_nominal, full_scale_current, fs_volts):
    """Worst error against VMID - I * R_nominal at -FS, 0 and +FS, in % FS."""
    errors = []
    for point in (-full_scale_current, 0.0, full_scale_current):
        if not current.min() <= point <= current.max():
            raise MeasureError(f"the sweep does not reach {point:g} A")
        ideal = vmid - point * r_nominal
        errors.append(abs(np.interp(point, current, vout) - ideal))
    return 100 * max(errors) / fs_volts


# ---------------------------------------------------------------- AC

def bandwidth(frequency, magnitude):
    """-3 dB frequency against the lowest-frequency magnitude."""
    reference = magnitude[0]
    if reference <= 0:
        raise MeasureError("zero gain at the lowest frequency")
    below = np.nonzero(magnitude < reference / math.sqrt(2))[0]
    if len(below) == 0:
        raise MeasureError("the response never falls 3 dB inside the sweep")
    index = below[0]
    if index == 0:
        raise MeasureError("the response starts below its own -3 dB point")
    log_f = np.interp(reference / math.sqrt(2),
                      [magnitude[index], magnitude[index - 1]],
                      [math.log10(frequency[index]), math.log10(frequency[index - 1])])
    return 10 ** log_f


def value_at(frequency, values, at):
    if not frequency.min() <= at <= frequency.max():
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return np.interp(math.log10(at), np.log10(frequency), values)


# ---------------------------------------------------------------- loop gain

def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from Tian's two injections.

    The first run injects 1 V in the probe source, the second 1 A into the
    probe node. v_* is the probe node voltage and i_* the probe source's
    current, both complex.
    """
    denominator = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    return -1 / (1 - 1 / denominator)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of |T|."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to unity inside the sweep")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * round(phase[0] / 360)
    fraction = (math.log(magnitude[index - 1])) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180 + crossing_phase


# ---------------------------------------------------------------- transients

def settling_time(time, signal, start, band):
    """Time after start until the signal stays within band of its final value."""
    if start < time[0] or start > time[-1]:
        raise MeasureError("the start lies outside the record")
    tail = signal[time >= time[-1] - 0.05 * (time[-1] - start)]
    final = tail.mean()
    if np.ptp(tail) > band:
        raise MeasureError("the signal has not settled by the end of the record")
    outside = np.nonzero((np.abs(signal - final) > band) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    return time[outside[-1]] - start


def mean_over(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise MeasureError("no samples in the window")
    return signal[window].mean()


# ---------------------------------------------------------------- benches

def _run_files(folder, stem):
    names = sorted(name for name in os.listdir(folder)
                   if name.startswith(stem) and name.endswith(".txt") and not name.endswith("_meta.txt"))
    if not names:
        raise MeasureError(f"no {stem}*.txt in {folder}")
    return [os.path.join(folder, name) for name in names]


def bench_dc(folder):
    meta = read_meta(os.path.join(folder, "dc_meta.txt"))
    table = read_table(os.path.join(folder, "dc.txt"))
    order = np.argsort(column(table, "iin_total"))
    current = column(table, "iin_total")[order]
    vout = column(table, "v(vout)")[order]
    vmid = column(table, "v(vmid)").mean()
    fs_current = meta["ifs"]
    fs_volts = full_scale(current, vout, fs_current)
    return {
        "inl_pct": nonlinearity_pct(current, vout, fs_volts),
        "transfer_error_pct": transfer_error_pct(current, vout, vmid, meta["rnom"], fs_current, fs_volts),
        "rt_kohm": transimpedance(current, vout) / 1e3,
    }


def bench_ac(folder):
    widths = []
    for path in _run_files(folder, "ac_"):
        table = read_table(path)
        widths.append(bandwidth(column(table, "frequency"), column(table, "mag")))
    return {"bw_mhz": min(widths) / 1e6}


def bench_zin(folder):
    impedances = []
    for path in _run_files(folder, "zin_"):
        table = read_table(path)
        impedances.append(value_at(column(table, "frequency"), column(table, "mag"), 1e5))
    return {"zin_ohm": max(impedances)}


def _tian_files(folder, stem):
    margins = []
    for path in _run_files(folder, stem):
        table = read_table(path)
        loop_gain = tian_loop_gain(
            column(table, "vv_re") + 1j * column(table, "vv_im"),
            column(table, "iv_re") + 1j * column(table, "iv_im"),
            column(table, "vi_re") + 1j * column(table, "vi_im"),
            column(table, "ii_re") + 1j * column(table, "ii_im"))
        margins.append(phase_margin(column(table, "frequency"), loop_gain))
    return min(margins)


def bench_loop(folder):
    return {"pm_deg": _tian_files(folder, "loop_")}


def bench_bufloop(folder):
    return {"pm_deg": _tian_files(folder, "bufloop_")}


def _settling_bench(folder, stem, figure):
    """Worst settling time over the runs, to 1% of each run's own full scale."""
    times = []
    for path in _run_files(folder, stem + "_run"):
        meta = read_meta(path[:-len(".txt")] + "_meta.txt")
        table = read_table(path)
        time = column(table, "time")
        vout = column(table, "v(vout)")
        vmid = column(table, "v(vmid)")
        swing = abs(vout[-1] - vmid[-1])
        if swing < 0.1 * FULL_SCALE_V:
            raise MeasureError(f"{path}: the output ends {swing * 1e3:.1f} mV from VMID, not at full scale")
        band = SETTLE_FRACTION * min(FULL_SCALE_V, swing)
        times.append(settling_time(time, vout, meta["start"], band))
    return {figure: max(times) * 1e6}


def bench_wake(folder):
    return _settling_bench(folder, "wake", "t_wake_us")


def bench_startup(folder):
    return _settling_bench(folder, "startup", "t_start_us")


def bench_overload(folder):
    return _settling_bench(folder, "overload", "t_recover_us")


def bench_range_change(folder):
    return _settling_bench(folder, "range", "t_settle_us")


def bench_rerange(folder):
    return _settling_bench(folder, "rerange", "t_rerange_us")


def bench_ratio(folder):
    """Transimpedance of the 500 kOhm range over ten times the 50 kOhm range's."""
    slopes = {}
    for stem in ("ratio_50k", "ratio_500k"):
        table = read_table(os.path.join(folder, stem + ".txt"))
        slopes[stem] = transimpedance(column(table, "iin_total"), column(table, "v(vout)"))
    ratio = slopes["ratio_500k"] / (10 * slopes["ratio_50k"])
    return {
        "rt_50k_kohm": slopes["ratio_50k"] / 1e3,
        "rt_500k_kohm": slopes["ratio_500k"] / 1e3,
        "ratio_error_pct": 100 * abs(ratio - 1),
        "ratio_deviation_pct": 100 * (ratio - 1),
    }


BENCHES = {
    "dc": bench_dc,
    "ac": bench_ac,
    "zin": bench_zin,
    "loop": bench_loop,
    "bufloop": bench_bufloop,
    "wake": bench_wake,
    "startup": bench_startup,
    "overload": bench_overload,
    "range_change": bench_range_change,
    "rerange": bench_rerange,
    "ratio": bench_ratio,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m rastia.measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
