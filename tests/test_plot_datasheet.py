# ==============================================================================
# test_plot_datasheet.py  Tests of the datasheet plot script
# ==============================================================================
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "plot_datasheet.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import plot_datasheet  # noqa: E402
from rastia import model  # noqa: E402

PLOTS = sorted(plot_datasheet.PLOTS)


def write_table(path, names, columns):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def parameter_file(path):
    """Smallest table that load_parameters accepts, with round supply figures."""
    point = {key: 1.0 for key in model.POINT_KEYS}
    dc = {key: 0.0 for key in ("k_sense", "v_x_offset", "i_z_offset", "v_buffer_offset")}
    dc.update({key: [0.0] for key in ("iz_poly", "gz_poly", "range_poly", "buffer_poly")})
    block = {"points": [point] * 3, "dc": dc, "noise": {"white": 1e-12, "corner": 0.0}}
    table = {"corner": "tt",
             "ranges": {"0": dict(block, i_active=400e-6), "1": dict(block, i_active=700e-6),
                        "2": dict(block, i_active=180e-6)},
             "wake": {"t_dead": [0.0, 0.0], "tau": [0.0, 0.0], "t_buffer": [0.0, 0.0]},
             "supply": {"i_power_down": 10e-9}, "transistors": {}}
    with open(path, "w") as handle:
        json.dump(table, handle)


def synthetic_run(folder, corner="tt"):
    """One corner of every bench that the script reads, ideal and single-pole."""
    spec = os.path.join(folder, "spec")
    frequency = np.logspace(3, 9, 61)

    # DC sweeps
    for range_key, nominal in model.RANGES.items():
        sweep = np.linspace(1.05, -1.05, 21) * nominal["i_fs"]
        write_table(os.path.join(spec, "dc", f"{corner}_rng_{range_key}", "dc.txt"), plot_datasheet.DC_COLUMNS,
                    [sweep, sweep, 1.65 - nominal["r_nominal"] * sweep, np.full_like(sweep, 1.65)])

    # AC, input impedance and noise
    for _, folder_name, _ in plot_datasheet.SOURCES:
        write_table(os.path.join(spec, "model", corner, folder_name, "ac_2.txt"), plot_datasheet.SWEEP_COLUMNS,
                    [frequency, 50e3 / np.sqrt(1 + (frequency / 2e6) ** 2)])
    for range_key in model.RANGES:
        write_table(os.path.join(spec, "zin", f"{corner}_rng_{range_key}", "zin_2.txt"), plot_datasheet.SWEEP_COLUMNS,
                    [frequency, 10 + frequency * 1e-4])
        write_table(os.path.join(spec, "model", corner, f"noise_{range_key}", "noise.txt"),
                    plot_datasheet.NOISE_COLUMNS, [frequency, 3e-12 * np.sqrt(1 + 1e4 / frequency)])
        write_table(os.path.join(spec, "psrr", f"{corner}_rng_{range_key}", "psrr.txt"), plot_datasheet.SWEEP_COLUMNS,
                    [frequency, 1e-3 * np.sqrt(1 + (frequency / 1e5) ** 2)])

    # wake-up records
    time = np.linspace(0, 10e-6, 501)
    for sign, suffix in ((1, "iin_10u"), (-1, "iin_-10u")):
        folder_name = os.path.join(spec, "wake", f"{corner}_{suffix}")
        final = 1.65 - sign * 0.5
        vout = np.where(time < 2e-6, 3.25, final + (3.25 - final) * np.exp(-(time - 2e-6) / 0.1e-6))
        write_table(os.path.join(folder_name, "wake_run.txt"), plot_datasheet.WAKE_COLUMNS,
                    [time, vout, np.full_like(time, 1.65)])
        with open(os.path.join(folder_name, "wake_run_meta.txt"), "w") as handle:
            handle.write("start 2.001E-06\n")

    parameter_file(os.path.join(spec, "model", corner, "model_parameters.json"))
    return folder


# ---------------------------------------------------------------- reading

def test_reader_returns_the_named_columns(tmp_path):
    path = str(tmp_path / "ac_2.txt")
    write_table(path, ("frequency", "mag"), [[1e3, 1e4, 1e5], [5e4, 4e4, 1e3]])
    frequency, magnitude = plot_datasheet.read_columns(path, ("frequency", "mag"))
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert list(magnitude) == [5e4, 4e4, 1e3]


def test_missing_file_is_named(tmp_path):
    path = str(tmp_path / "zin_2.txt")
    with pytest.raises(plot_datasheet.PlotError, match="zin_2.txt: missing"):
        plot_datasheet.read_columns(path, ("frequency", "mag"))


def test_text_in_a_number_column_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("i-sweep iin_total v(vout) v(vmid)\n1e-5 1e-5 1.15 1.65\n0 0 1.65OO 1.65\n")
    with pytest.raises(plot_datasheet.PlotError, match="dc.txt: garbled"):
        plot_datasheet.read_columns(str(path), plot_datasheet.DC_COLUMNS)


def test_wrong_header_fails(tmp_path):
    path = str(tmp_path / "noise.txt")
    write_table(path, ("frequency", "onoise"), [[10.0, 100.0], [1e-9, 1e-9]])
    with pytest.raises(plot_datasheet.PlotError, match="noise.txt: header"):
        plot_datasheet.read_columns(path, plot_datasheet.NOISE_COLUMNS)


def test_header_without_rows_fails(tmp_path):
    path = tmp_path / "zin_2.txt"
    path.write_text("frequency mag\n")
    with pytest.raises(plot_datasheet.PlotError, match="zin_2.txt: fewer than two"):
        plot_datasheet.read_columns(str(path), plot_datasheet.SWEEP_COLUMNS)


def test_log_axis_needs_positive_values(tmp_path):
    path = str(tmp_path / "ac_2.txt")
    write_table(path, ("frequency", "mag"), [[1e3, 1e4], [5e4, 0.0]])
    with pytest.raises(plot_datasheet.PlotError, match="mag has a value <= 0"):
        plot_datasheet.read_sweep(path)


# ---------------------------------------------------------------- supply current

def test_supply_current_at_known_rates():
    t_on = model.WAKE_COUNT_S + plot_datasheet.CONVERSION_S
    current = plot_datasheet.supply_current_curve(400e-6, 10e-9, [0.0, 1e3, 1 / t_on, 1e6], t_on)
    expected = [10e-9, 10e-9 + (400e-6 - 10e-9) * 1e3 * 4e-6, 400e-6, 400e-6]
    assert current == pytest.approx(expected, rel=1e-12)


# ---------------------------------------------------------------- whole script

def test_every_plot_from_a_synthetic_run(tmp_path):
    run = synthetic_run(str(tmp_path / "run"))
    out = tmp_path / "plots"
    result = subprocess.run([sys.executable, SCRIPT, run, "S0", "--corners", "tt", "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "sign-off run S0" in result.stdout
    for name in PLOTS:
        path = out / name
        assert f"wrote {path}" in result.stdout
        assert 0 < path.stat().st_size <= 150_000
        assert "sign-off run S0" in Image.open(path).info["Description"]


def test_missing_file_writes_nothing(tmp_path, capsys):
    run = synthetic_run(str(tmp_path / "run"))
    missing = os.path.join(run, "spec", "model", "tt", "noise_1", "noise.txt")
    os.remove(missing)
    out = tmp_path / "plots"
    assert plot_datasheet.main([run, "S0", "--corners", "tt", "--out", str(out)]) == 1
    error = capsys.readouterr().err.strip()
    assert error == f"plot_datasheet: {missing}: missing"
    assert not out.exists()


def test_corner_without_data_fails(tmp_path, capsys):
    run = synthetic_run(str(tmp_path / "run"))
    assert plot_datasheet.main([run, "S0", "--corners", "tt,ss_cold", "--out", str(tmp_path / "plots")]) == 1
    assert "ss_cold_rng_0: missing" in capsys.readouterr().err


def test_wake_meta_without_start_fails(tmp_path, capsys):
    run = synthetic_run(str(tmp_path / "run"))
    meta = os.path.join(run, "spec", "wake", "tt_iin_10u", "wake_run_meta.txt")
    with open(meta, "w") as handle:
        handle.write("stop 2.001E-06\n")
    assert plot_datasheet.main([run, "S0", "--corners", "tt", "--out", str(tmp_path / "plots")]) == 1
    assert "wake_run_meta.txt: no start" in capsys.readouterr().err


def test_zin_high_range_is_optional(tmp_path):
    run = synthetic_run(str(tmp_path / "run"))
    high = os.path.join(run, "spec", "zin", "tt_rng_1")
    os.remove(os.path.join(high, "zin_2.txt"))
    os.rmdir(high)
    data = plot_datasheet.load_zin(os.path.join(run, "spec"), ["tt"])
    assert sorted(data) == [("tt", "0"), ("tt", "2")]


def test_ac_corner_frequency_of_a_single_pole(tmp_path):
    run = synthetic_run(str(tmp_path / "run"))
    data = plot_datasheet.load_ac(os.path.join(run, "spec"), ["tt"])
    assert math.isclose(data["tt", "10 pF"][2], 2e6, rel_tol=0.02)
