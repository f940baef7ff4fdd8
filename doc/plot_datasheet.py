#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py  Datasheet plots from a sign-off run
# ==============================================================================
# Run from the project's root:
#   python3 doc/plot_datasheet.py RUN_FOLDER RUN_NAME [--corners tt,ss_cold,ff_hot] [--out doc]
import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from rastia import measure, model

GENERATOR      = "doc/plot_datasheet.py"
FIGURE_INCHES  = (6.4, 4.0)
DPI            = 100
MAX_BYTES      = 150_000
CONVERSION_S   = 1e-6
LOWEST_RATE_HZ = 10.0

DC_COLUMNS     = ("i-sweep", "iin_total", "v(vout)", "v(vmid)")
SWEEP_COLUMNS  = ("frequency", "mag")
WAKE_COLUMNS   = ("time", "v(vout)", "v(vmid)")
NOISE_COLUMNS  = ("frequency", "in")

RANGE_STYLES   = {"0": "-", "1": "--", "2": ":"}
SOURCES        = (("1 pF",  "ac_0_1p",  ":"),
                  ("10 pF", "ac_0",     "-"),
                  ("20 pF", "ac_0_20p", "--"))
POLARITIES     = (("+10 uA", "iin_10u",  "-"),
                  ("-10 uA", "iin_-10u", "--"))

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.color": "0.88", "legend.fontsize": 7})


class PlotError(Exception):
    """Run data that can not give a plot."""


# ---------------------------------------------------------------- reading

def read_columns(path, names):
    """Columns of a wrdata file whose header is exactly names, in that order."""
    try:
        table = measure.read_table(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    header = list(table)
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise PlotError(f"{path}: header '{' '.join(header)}', expected '{' '.join(names)}'")
    return [table[name] for name in header]


def require_positive(path, name, values):
    if np.any(values <= 0):
        raise PlotError(f"{path}: {name} has a value <= 0, which a log axis can not show")


def read_sweep(path, names=SWEEP_COLUMNS):
    frequency, value = read_columns(path, names)
    require_positive(path, names[0], frequency)
    require_positive(path, names[1], value)
    return frequency, value


def spec_folder(run_folder):
    spec = os.path.join(run_folder, "spec")
    if not os.path.isdir(spec):
        raise PlotError(f"{spec}: missing")
    return spec


def bench_folder(spec, *parts):
    folder = os.path.join(spec, *parts)
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: missing")
    return folder


# ---------------------------------------------------------------- loading

def load_dc(spec, corners):
    data = {}
    for corner in corners:
        for range_key in model.RANGES:
            path = os.path.join(bench_folder(spec, "dc", f"{corner}_rng_{range_key}"), "dc.txt")
            _, current, vout, vmid = read_columns(path, DC_COLUMNS)
            order = np.argsort(current)
            data[corner, range_key] = (current[order], (vout - vmid)[order])
    return data


def load_ac(spec, corners):
    data = {}
    for corner in corners:
        for label, folder, _ in SOURCES:
            path = os.path.join(bench_folder(spec, "model", corner, folder), "ac_2.txt")
            frequency, magnitude = read_sweep(path)
            try:
                corner_frequency = measure.bandwidth(frequency, magnitude)
            except measure.MeasureError as error:
                raise PlotError(f"{path}: {error}") from None
            data[corner, label] = (frequency, magnitude, corner_frequency)
    return data


def load_zin(spec, corners):
    """Another range is drawn when any corner has it, and then every corner must."""
    ranges = ["0"]
    for range_key in ("1", "2"):
        if any(os.path.isdir(os.path.join(spec, "zin", f"{corner}_rng_{range_key}")) for corner in corners):
            ranges.append(range_key)
    data = {}
    for corner in corners:
        for range_key in ranges:
            path = os.path.join(bench_folder(spec, "zin", f"{corner}_rng_{range_key}"), "zin_2.txt")
            data[corner, range_key] = read_sweep(path)
    return data


def load_wake(spec, corners):
    data = {}
    for corner in corners:
        for label, suffix, _ in POLARITIES:
            folder = bench_folder(spec, "wake", f"{corner}_{suffix}")
            meta_path = os.path.join(folder, "wake_run_meta.txt")
            try:
                meta = measure.read_meta(meta_path)
            except measure.MeasureError as error:
                raise PlotError(str(error)) from None
            if "start" not in meta:
                raise PlotError(f"{meta_path}: no start")
            path = os.path.join(folder, "wake_run.txt")
            time, vout, vmid = read_columns(path, WAKE_COLUMNS)
            if not time[0] <= meta["start"] < time[-1]:
                raise PlotError(f"{path}: EN rises at {meta['start']:g} s, outside the record")
            data[corner, label] = (time - meta["start"], vout - vmid)
    return data


def load_noise(spec, corners):
    data = {}
    for corner in corners:
        for range_key in model.RANGES:
            path = os.path.join(bench_folder(spec, "model", corner, f"noise_{range_key}"), "noise.txt")
            data[corner, range_key] = read_sweep(path, NOISE_COLUMNS)
    return data


def load_psrr(spec, corners):
    data = {}
    for corner in corners:
        for range_key in model.RANGES:
            path = os.path.join(bench_folder(spec, "psrr", f"{corner}_rng_{range_key}"), "psrr.txt")
            data[corner, range_key] = read_sweep(path)
    return data


def supply_current_curve(i_active, i_power_down, rates, t_on):
    """Average supply current at each sample rate, EN high for t_on every sample."""
    return np.array([model.average_current(i_active, i_power_down, rate, t_on) for rate in rates])


def on_time(range_key):
    return model.RANGES[range_key]["wake_count_s"] + CONVERSION_S


def load_current(spec, corners):
    data = {}
    for corner in corners:
        path = os.path.join(spec, "model", corner, "model_parameters.json")
        try:
            parameters = model.load_parameters(path)
        except model.ModelError as error:
            raise PlotError(str(error)) from None
        for range_key in model.RANGES:
            t_on = on_time(range_key)
            rates = np.logspace(math.log10(LOWEST_RATE_HZ), math.log10(1 / t_on), 200)
            data[corner, range_key] = (rates, supply_current_curve(
                parameters["ranges"][range_key]["i_active"], parameters["supply"]["i_power_down"], rates, t_on))
    return data


# ---------------------------------------------------------------- drawing

def colour(corners, corner):
    return f"C{corners.index(corner) % 10}"


def legend_handles(corners, styles=()):
    """Corners by colour, then the other variable by line style."""
    handles = [Line2D([], [], color=colour(corners, corner), label=corner) for corner in corners]
    handles += [Line2D([], [], color="0.3", linestyle=style, label=label) for label, style in styles]
    return handles


def range_styles(range_keys):
    return [(model.RANGES[key]["name"] + " range", RANGE_STYLES[key]) for key in range_keys]


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=FIGURE_INCHES, dpi=DPI, **options)


def draw_dc(data, corners):
    figure, panels = new_figure(1, len(model.RANGES), sharey=True)
    for axes, range_key in zip(panels, model.RANGES):
        for corner in corners:
            current, output = data[corner, range_key]
            axes.plot(1e6 * current, output, color=colour(corners, corner))
        axes.set_title(f"{model.RANGES[range_key]['name']} range (rng = {range_key})")
        axes.set_xlabel("Input current I_IN (uA)")
    panels[0].set_ylabel("VOUT - VMID (V)")
    panels[0].legend(handles=legend_handles(corners), loc="upper right")
    figure.suptitle("DC transfer")
    return figure


def draw_ac(data, corners):
    figure, axes = new_figure()
    for corner in corners:
        for label, _, style in SOURCES:
            frequency, magnitude, corner_frequency = data[corner, label]
            axes.semilogx(frequency, 20 * np.log10(magnitude), color=colour(corners, corner), linestyle=style)
            axes.plot(corner_frequency, 20 * math.log10(magnitude[0] / math.sqrt(2)), "o",
                      color=colour(corners, corner), markerfacecolor="none")
    handles = legend_handles(corners, [(label + " source", style) for label, _, style in SOURCES])
    handles.append(Line2D([], [], color="0.3", marker="o", markerfacecolor="none", linestyle="none",
                          label="-3 dB point"))
    axes.legend(handles=handles, loc="lower left")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dB Ohm)")
    axes.set_title("Transimpedance, 50 kOhm range, zero input")
    return figure


def draw_zin(data, corners):
    figure, axes = new_figure()
    range_keys = sorted({range_key for _, range_key in data})
    for corner in corners:
        for range_key in range_keys:
            frequency, magnitude = data[corner, range_key]
            axes.loglog(frequency, magnitude, color=colour(corners, corner), linestyle=RANGE_STYLES[range_key])
    axes.legend(handles=legend_handles(corners, range_styles(range_keys)), loc="upper left")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input impedance |Z_IN| (Ohm)")
    axes.set_title("Input impedance at IIN, zero input")
    return figure


def settled(time, output, band):
    """Settled value (mean of the last 5 % of the record) and the last time outside band of it."""
    tail = output[time >= time[-1] - 0.05 * (time[-1] - time[0])]
    final = tail.mean()
    outside = np.nonzero((np.abs(output - final) > band) & (time >= 0))[0]
    return final, time[outside[-1]] if len(outside) else 0.0


def draw_wake(data, corners):
    band = 0.01 * model.FULL_SCALE_V
    figure = plt.figure(figsize=FIGURE_INCHES, dpi=DPI)
    grid = figure.add_gridspec(2, 2, height_ratios=(1.2, 1))
    overview = figure.add_subplot(grid[0, :])
    zooms = [figure.add_subplot(grid[1, index]) for index in range(len(POLARITIES))]

    # view ends at 3 us or half as late again as the slowest trace
    latest = max(settled(time, output, band)[1] for time, output in data.values())
    view = (-0.25, max(3.0, 1.5e6 * latest))

    for (label, _, style), zoom in zip(POLARITIES, zooms):
        for corner in corners:
            time, output = data[corner, label]
            final, _ = settled(time, output, band)
            overview.plot(1e6 * time, output, color=colour(corners, corner), linestyle=style)
            zoom.plot(1e6 * time, output, color=colour(corners, corner), linestyle=style)
            zoom.axhspan(final - band, final + band, color=colour(corners, corner), alpha=0.15, linewidth=0)
        finals = [settled(*data[corner, label], band)[0] for corner in corners]
        zoom.set_ylim(min(finals) - 5 * band, max(finals) + 5 * band)
        zoom.set_title(f"I_IN = {label}, shaded: settled +-1 % FS", fontsize=8)
        zoom.set_xlabel("Time from EN rising (us)")
    for axes in [overview] + zooms:
        axes.set_xlim(*view)

    # headroom above the traces for the legend
    low, high = overview.get_ylim()
    overview.set_ylim(low, high + 0.4 * (high - low))
    overview.set_ylabel("VOUT - VMID (V)")
    zooms[0].set_ylabel("VOUT - VMID (V)")
    overview.legend(handles=legend_handles(corners, [("I_IN = " + label, style) for label, _, style in POLARITIES]),
                    loc="upper right", ncol=2 if len(corners) > 1 else 1)
    overview.set_title("Wake-up from EN, 50 kOhm range")
    return figure


def draw_noise(data, corners):
    figure, axes = new_figure()
    for corner in corners:
        for range_key in model.RANGES:
            frequency, density = data[corner, range_key]
            axes.loglog(frequency, 1e12 * density, color=colour(corners, corner), linestyle=RANGE_STYLES[range_key])
    axes.legend(handles=legend_handles(corners, range_styles(model.RANGES)), loc="upper center")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise current (pA/rtHz)")
    axes.set_title("Input-referred current noise density")
    return figure


def draw_psrr(data, corners):
    figure, axes = new_figure()
    for corner in corners:
        for range_key in model.RANGES:
            frequency, gain = data[corner, range_key]
            axes.semilogx(frequency, 20 * np.log10(gain), color=colour(corners, corner),
                          linestyle=RANGE_STYLES[range_key])
    axes.legend(handles=legend_handles(corners, range_styles(model.RANGES)), loc="upper left")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VOUT / VDDA (dB)")
    axes.set_title("Supply rejection, EN high, zero input")
    return figure


def draw_current(data, corners):
    figure, axes = new_figure()
    for corner in corners:
        for range_key in model.RANGES:
            rates, current = data[corner, range_key]
            axes.loglog(rates, 1e6 * current, color=colour(corners, corner), linestyle=RANGE_STYLES[range_key])
    axes.legend(handles=legend_handles(corners, range_styles(model.RANGES)), loc="upper left")
    axes.set_xlabel("Sample rate (Hz)")
    axes.set_ylabel("Average supply current (uA)")
    times = ", ".join(f"{1e6 * on_time(key):.0f}" for key in model.RANGES)
    axes.set_title(f"Average supply current from the model, EN high {times} us a sample")
    return figure


PLOTS = {
    "datasheet_dc.png":      (load_dc,      draw_dc),
    "datasheet_ac.png":      (load_ac,      draw_ac),
    "datasheet_zin.png":     (load_zin,     draw_zin),
    "datasheet_wake.png":    (load_wake,    draw_wake),
    "datasheet_noise.png":   (load_noise,   draw_noise),
    "datasheet_current.png": (load_current, draw_current),
    "datasheet_psrr.png":    (load_psrr,    draw_psrr),
}


# ---------------------------------------------------------------- writing

def save(figure, path, run_name):
    footer = f"Generated by {GENERATOR} from sign-off run {run_name}"
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    figure.text(0.995, 0.008, footer, ha="right", va="bottom", fontsize=6.5, color="0.35")
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR, "Description": footer})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over the {MAX_BYTES // 1000} kB limit")
    return size


def corner_list(text):
    corners = [corner.strip() for corner in text.split(",")]
    if not all(corners) or len(set(corners)) != len(corners):
        raise PlotError(f"--corners {text}: needs distinct names separated by commas")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet plots from a sign-off run.")
    parser.add_argument("run_folder", help="the sign-off run's folder, holding spec/")
    parser.add_argument("run_name", help="the run's name in the documents, for example S3")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot", help="comma-separated corners")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    # every plot's data is read before any file is written
    try:
        corners = corner_list(arguments.corners)
        spec = spec_folder(arguments.run_folder)
        data = {name: load(spec, corners) for name, (load, _) in PLOTS.items()}
        print(f"read sign-off run {arguments.run_name} from {os.path.abspath(arguments.run_folder)}, "
              f"corners {', '.join(corners)}")
        os.makedirs(arguments.out, exist_ok=True)
        for name, (_, draw) in PLOTS.items():
            path = os.path.join(arguments.out, name)
            size = save(draw(data[name], corners), path, arguments.run_name)
            print(f"wrote {path} ({size / 1000:.1f} kB)")
    except (PlotError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
