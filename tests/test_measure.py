# ==============================================================================
# test_measure.py  Known-answer tests of the bench arithmetic
# ==============================================================================
import math
import os

import numpy as np
import pytest

from rastia import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# ---------------------------------------------------------------- reading

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_table(str(tmp_path / "none.txt"))


def test_garbled_number_fails():
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.read_table(os.path.join(CASES, "dc_garbled.txt"))


def test_short_row_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "dc_short_row.txt"))


def test_meta_needs_pairs(tmp_path):
    path = tmp_path / "meta.txt"
    path.write_text("ifs 1e-05 rnom")
    with pytest.raises(measure.MeasureError, match="pairs"):
        measure.read_meta(str(path))


def test_unknown_column_fails():
    with pytest.raises(measure.MeasureError, match="no vector"):
        measure.column({"v(vout)": np.zeros(3)}, "v(vmid)")


# ---------------------------------------------------------------- DC transfer

CURRENT = np.linspace(-10e-6, 10e-6, 41)


def test_transimpedance_sign_and_value():
    vout = 1.65 - 50e3 * CURRENT
    assert measure.transimpedance(CURRENT, vout) == pytest.approx(50e3, rel=1e-9)
    assert measure.transimpedance(CURRENT, 1.65 + 50e3 * CURRENT) == pytest.approx(-50e3, rel=1e-9)


def test_full_scale_is_the_smaller_of_nominal_and_swing():
    assert measure.full_scale(CURRENT, 1.65 - 50e3 * CURRENT, 10e-6) == pytest.approx(0.5)
    assert measure.full_scale(CURRENT, 1.65 - 33e3 * CURRENT, 10e-6) == pytest.approx(0.33)


def test_nonlinearity_of_a_known_bow():
    # A parabola a*x^2 on a symmetric sweep is fitted by the flat line at
    # mean(a*x^2), so the largest deviation is a*(1 - mean(x^2)) at the ends.
    bow = 2e-3
    x = CURRENT / 10e-6
    vout = 1.65 - 50e3 * CURRENT + bow * x ** 2
    expected = 100 * bow * (1 - np.mean(x ** 2)) / 0.5
    assert measure.nonlinearity_pct(CURRENT, vout, 0.5) == pytest.approx(expected, rel=1e-6)


def test_nonlinearity_of_a_line_is_zero():
    assert measure.nonlinearity_pct(CURRENT, 1.65 - 5e3 * CURRENT, 0.5) < 1e-9


def test_nonlinearity_refuses_zero_full_scale():
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity_pct(CURRENT, np.full_like(CURRENT, 1.65), 0.0)


def test_transfer_error_of_an_offset():
    vout = 1.65 - 50e3 * CURRENT + 5e-3
    assert measure.transfer_error_pct(CURRENT, vout, 1.65, 50e3, 10e-6, 0.5) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(2e-3, 8e-3), (8e-3, 2e-3)])
def test_transfer_error_takes_the_worst_end(first, second):
    error = np.where(CURRENT < 0, first, second)
    vout = 1.65 - 50e3 * CURRENT + error * np.abs(CURRENT) / 10e-6
    assert measure.transfer_error_pct(CURRENT, vout, 1.65, 50e3, 10e-6, 0.5) == pytest.approx(1.6)


def test_transfer_error_needs_the_full_sweep():
    short = np.linspace(-5e-6, 5e-6, 11)
    with pytest.raises(measure.MeasureError, match="does not reach"):
        measure.transfer_error_pct(short, 1.65 - 50e3 * short, 1.65, 50e3, 10e-6, 0.5)


# ---------------------------------------------------------------- AC

FREQUENCY = np.logspace(3, 9, 121)


def single_pole(pole):
    return 50e3 / np.sqrt(1 + (FREQUENCY / pole) ** 2)


def test_bandwidth_of_a_single_pole():
    assert measure.bandwidth(FREQUENCY, single_pole(2e6)) == pytest.approx(2e6, rel=0.01)


def test_bandwidth_not_reached_fails():
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.bandwidth(FREQUENCY, np.full_like(FREQUENCY, 50e3))


def test_value_at_outside_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at(FREQUENCY, single_pole(1e6), 10.0)


# ---------------------------------------------------------------- loop gain

def test_tian_recovers_a_known_loop():
    # A transconductor gm drives node X (admittance load) from node XS
    # (admittance source), which the probe joins: the loop gain is gm over
    # the sum of the two admittances.
    load = 1e-4 + 2j * np.pi * FREQUENCY * 1e-12
    source = 3e-4
    gm = 5e-3
    total = source + load + gm
    v_voltage = load / total
    i_voltage = -source * v_voltage
    v_current = 1 / total
    i_current = (load + gm) / total
    loop_gain = measure.tian_loop_gain(v_voltage, i_voltage, v_current, i_current)
    assert np.allclose(loop_gain, gm / (load + source))


def two_pole_loop(unity, pole):
    s = 2j * np.pi * FREQUENCY
    return (2 * np.pi * unity) / s / (1 + s / (2 * np.pi * pole))


def test_phase_margin_of_a_two_pole_loop():
    loop_gain = two_pole_loop(10e6, 10e6)
    crossing = 10e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 90 - math.degrees(math.atan(crossing / 10e6))
    assert measure.phase_margin(FREQUENCY, loop_gain) == pytest.approx(expected, abs=0.5)


def test_phase_margin_of_an_integrator_is_ninety():
    assert measure.phase_margin(FREQUENCY, two_pole_loop(1e6, 1e12)) == pytest.approx(90, abs=0.5)


def test_phase_margin_below_unity_fails():
    with pytest.raises(measure.MeasureError, match="below unity"):
        measure.phase_margin(FREQUENCY, two_pole_loop(1e6, 1e7) * 1e-6)


# ---------------------------------------------------------------- transients

TIME = np.linspace(0, 10e-6, 10001)


def exponential(start, tau, final=2.15):
    return np.where(TIME < start, 1.65, final - 0.5 * np.exp(-(TIME - start) / tau))


def test_settling_of_an_exponential():
    # 0.5 V step into a 5 mV band takes ln(100) time constants.
    signal = exponential(1e-6, 0.2e-6)
    expected = 0.2e-6 * math.log(100)
    assert measure.settling_time(TIME, signal, 1e-6, 5e-3) == pytest.approx(expected, rel=0.01)


def test_settling_counts_from_the_start():
    signal = exponential(2e-6, 0.2e-6)
    assert measure.settling_time(TIME, signal, 2e-6, 5e-3) == pytest.approx(0.2e-6 * math.log(100), rel=0.01)


def test_unsettled_record_fails():
    ringing = 1.65 + 0.1 * np.sin(2 * np.pi * 1e6 * TIME)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settling_time(TIME, ringing, 1e-6, 5e-3)


# ---------------------------------------------------------------- benches

@pytest.mark.parametrize("order", [1, -1])
def test_bench_dc_end_to_end(tmp_path, order):
    # The deck sweeps from +FS down, and a rising sweep must read the same.
    current = CURRENT[::order]
    vout = 1.65 - 50e3 * current + 1e-3
    write_table(tmp_path / "dc.txt", ["i-sweep", "iin_total", "v(vout)", "v(vmid)"],
                [current, current, vout, np.full_like(current, 1.65)])
    (tmp_path / "dc_meta.txt").write_text("ifs 1e-05 rnom 50000")
    figures = measure.bench_dc(str(tmp_path))
    assert figures["rt_kohm"] == pytest.approx(50)
    assert figures["transfer_error_pct"] == pytest.approx(0.2)
    assert figures["inl_pct"] < 1e-6


@pytest.mark.parametrize("widths", [(1e6, 3e6), (3e6, 1e6)])
def test_bench_ac_takes_the_narrowest(tmp_path, widths):
    for index, pole in enumerate(widths, start=1):
        write_table(tmp_path / f"ac_{index}.txt", ["frequency", "mag"], [FREQUENCY, single_pole(pole)])
    assert measure.bench_ac(str(tmp_path))["bw_mhz"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("levels", [(20.0, 80.0), (80.0, 20.0)])
def test_bench_zin_takes_the_highest(tmp_path, levels):
    for index, level in enumerate(levels, start=1):
        write_table(tmp_path / f"zin_{index}.txt", ["frequency", "mag"], [FREQUENCY, np.full_like(FREQUENCY, level)])
    assert measure.bench_zin(str(tmp_path))["zin_ohm"] == pytest.approx(80.0)


@pytest.mark.parametrize("constants", [(0.1e-6, 0.4e-6), (0.4e-6, 0.1e-6)])
def test_bench_wake_takes_the_slowest(tmp_path, constants):
    for index, tau in enumerate(constants, start=1):
        write_table(tmp_path / f"wake_run{index}.txt", ["time", "v(vout)", "v(vmid)"],
                    [TIME, exponential(1e-6, tau), np.full_like(TIME, 1.65)])
        (tmp_path / f"wake_run{index}_meta.txt").write_text("start 1e-06")
    expected = 0.4e-6 * math.log(100) * 1e6
    assert measure.bench_wake(str(tmp_path))["t_wake_us"] == pytest.approx(expected, rel=0.01)


def test_bench_wake_refuses_an_output_at_vmid(tmp_path):
    write_table(tmp_path / "wake_run.txt", ["time", "v(vout)", "v(vmid)"],
                [TIME, np.full_like(TIME, 1.65), np.full_like(TIME, 1.65)])
    (tmp_path / "wake_run_meta.txt").write_text("start 1e-06")
    with pytest.raises(measure.MeasureError, match="not at full scale"):
        measure.bench_wake(str(tmp_path))


def test_bench_without_files_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no ac_"):
        measure.bench_ac(str(tmp_path))


def test_main_reports_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "zin"]) == 1
    assert "no zin_" in capsys.readouterr().err
    assert measure.main(["measure", "nobench"]) == 2


@pytest.mark.parametrize("bench, stem, figure", [
    (measure.bench_overload, "overload", "t_recover_us"),
    (measure.bench_range_change, "range", "t_settle_us"),
    (measure.bench_rerange, "rerange", "t_rerange_us"),
])
@pytest.mark.parametrize("constants", [(0.1e-6, 0.3e-6), (0.3e-6, 0.1e-6)])
def test_limit_cases_take_the_slowest(tmp_path, bench, stem, figure, constants):
    for index, tau in enumerate(constants, start=1):
        write_table(tmp_path / f"{stem}_run{index}.txt", ["time", "v(vout)", "v(vmid)"],
                    [TIME, exponential(2e-6, tau), np.full_like(TIME, 1.65)])
        (tmp_path / f"{stem}_run{index}_meta.txt").write_text("start 2e-06")
    expected = 0.3e-6 * math.log(100) * 1e6
    assert bench(str(tmp_path))[figure] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("bench, stem", [
    (measure.bench_overload, "overload"),
    (measure.bench_range_change, "range"),
    (measure.bench_rerange, "rerange"),
])
def test_limit_case_without_meta_fails(tmp_path, bench, stem):
    write_table(tmp_path / f"{stem}_run1.txt", ["time", "v(vout)", "v(vmid)"],
                [TIME, exponential(2e-6, 0.1e-6), np.full_like(TIME, 1.65)])
    with pytest.raises(measure.MeasureError, match="missing"):
        bench(str(tmp_path))


# ---------------------------------------------------------------- range ratio

def write_ratio(path, stem, resistance, offset=1.65):
    current = np.linspace(-1e-6, 1e-6, 21) * (10 if stem == "ratio_50k" else 1)
    write_table(path / f"{stem}.txt", ["iin_total", "v(vout)"], [current, offset - resistance * current])


def test_ratio_of_exact_ranges_is_zero(tmp_path):
    write_ratio(tmp_path, "ratio_50k", 50e3)
    write_ratio(tmp_path, "ratio_500k", 500e3)
    figures = measure.bench_ratio(str(tmp_path))
    assert figures["rt_50k_kohm"] == pytest.approx(50, rel=1e-6)
    assert figures["rt_500k_kohm"] == pytest.approx(500, rel=1e-6)
    assert figures["ratio_error_pct"] == pytest.approx(0, abs=1e-9)


def test_ratio_error_of_a_short_range(tmp_path):
    write_ratio(tmp_path, "ratio_50k", 50e3, offset=1.6)
    write_ratio(tmp_path, "ratio_500k", 497.5e3)
    figures = measure.bench_ratio(str(tmp_path))
    assert figures["ratio_error_pct"] == pytest.approx(0.5, rel=1e-6)
    assert figures["ratio_deviation_pct"] == pytest.approx(-0.5, rel=1e-6)


def test_ratio_needs_both_ranges(tmp_path):
    write_ratio(tmp_path, "ratio_500k", 500e3)
    with pytest.raises(measure.MeasureError):
        measure.bench_ratio(str(tmp_path))
