# ==============================================================================
# test_model.py  Known-answer tests of the error and noise model
# ==============================================================================
import copy
import json
import math
import os

import numpy as np
import pytest

from rastia import model, model_bench

CASES = os.path.join(os.path.dirname(__file__), "cases")


def flat_point(**changes):
    """One input point whose only pole is the Z node's, 50 kOhm with 1 pF."""
    point = {"i_in": 0.0, "r_x0": 0.0, "l_x": 0.0, "f_x_pole": 1e12, "f_x_zero": 1e12, "f_x_pole2": 1e12,
             "c_x": 1e-30, "alpha0": 1.0, "f_alpha_zero": 1e6, "f_alpha_pole": 1e6, "f_alpha_2": 1e13,
             "q_alpha": 0.5, "g_zo": 0.0, "c_zo": 0.0, "g_range": 1 / 50e3, "c_range": 1e-12,
             "k_sense": 1.0, "c_y": 0.0, "b0": 1.0, "f_b_zero": 1e6, "f_b_pole": 1e6, "f_b_2": 1e13, "q_b": 0.5}
    point.update(changes)
    return point


def range_block(r_nominal, i_active):
    """One range of ideal blocks, the Z node's pole at R with 1 pF."""
    dc = {"iz_poly": [1.0, 0.0], "gz_poly": [0.0], "range_poly": [-r_nominal, 0.0], "buffer_poly": [1.0, 0.0],
          "k_sense": 1.0, "v_x_offset": 0.0, "i_z_offset": 0.0, "v_buffer_offset": 0.0}
    points = [flat_point(g_range=1 / r_nominal) for _ in model.POINT_NAMES]
    return {"points": points, "dc": dc, "noise": {"white": 1e-12, "corner": 0.0}, "i_active": i_active}


def parameter_table():
    ranges = {"0": range_block(50e3, 400e-6), "1": range_block(50e3, 400e-6), "2": range_block(500e3, 40e-6)}
    return {"corner": "tt", "ranges": ranges,
            "wake": {"t_dead": [0.2e-6, 0.4e-6], "tau": [0.1e-6, 0.1e-6], "t_buffer": [0.3e-6, 0.3e-6]},
            "supply": {"i_power_down": 10e-9},
            "transistors": {"bw_mhz": {"0": 3.2, "1": 3.2, "2": 0.32}, "inl_pct": {"0": 0.0, "1": 0.0, "2": 0.0},
                            "rt_kohm": {"0": 50.0, "1": 50.0, "2": 500.0},
                            "idd_ua": 400.0, "idd_500k_ua": 40.0, "t_wake_us": 0.7, "idd_pd_na": 10.0}}


# ---------------------------------------------------------------- small signal

def test_one_pole_gives_its_corner():
    expected = 1 / (2 * math.pi * 50e3 * 1e-12)
    assert model.bandwidth(flat_point(), 10e-12) == pytest.approx(expected, rel=1e-3)


def test_z_node_capacitances_add():
    point = flat_point(c_range=0.5e-12, c_zo=0.3e-12, c_y=0.2e-12)
    assert model.bandwidth(point, 10e-12) == pytest.approx(1 / (2 * math.pi * 50e3 * 1e-12), rel=1e-3)


def test_transimpedance_sign_and_sense_ratio():
    gain = model.transimpedance(1.0, flat_point(k_sense=0.98), 10e-12)
    assert gain.real == pytest.approx(-0.98 * 50e3, rel=1e-6)


def test_x_impedance_rises_at_its_corner():
    s = 2j * math.pi * 1e5
    r_x0, l_x = 10.0, 10.0 / (2 * math.pi * 1e5)
    z_x = model.x_impedance(s, r_x0, l_x, 1e12, 1e12, 1e12, 1e-30)
    assert abs(z_x) == pytest.approx(r_x0 * math.sqrt(2), rel=1e-6)


def test_input_division_halves_at_its_pole():
    c_source, z_x = 10e-12, 1e3
    s = 1j / (c_source * z_x)
    assert abs(model.input_division(s, c_source, z_x)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_second_order_at_its_natural_frequency():
    s = 2j * math.pi * 1e7
    assert abs(model.second_order(s, 1e7, 2.0)) == pytest.approx(2.0, rel=1e-9)


def test_no_corner_inside_the_sweep_fails():
    with pytest.raises(model.ModelError, match="-3 dB"):
        model.bandwidth(flat_point(c_range=1e-20), 10e-12)


# ---------------------------------------------------------------- DC

def test_linear_blocks_give_no_nonlinearity():
    dc = parameter_table()["ranges"]["0"]["dc"]
    assert model.transfer_nonlinearity_pct(dc, 10e-6) == pytest.approx(0.0, abs=1e-9)
    assert model.dc_output(10e-6, dc) == pytest.approx(-0.5)
    assert model.transimpedance_dc(dc, 10e-6) == pytest.approx(50e3)


def test_quadratic_bow_is_two_thirds_of_its_height():
    # VOUT = -R i + a (i / I_FS)^2 deviates from its best line by 2a/3 at the ends
    bow = 0.01
    dc = dict(parameter_table()["ranges"]["0"]["dc"])
    dc["buffer_poly"] = [bow / 0.5 ** 2, 1.0, 0.0]
    nonlinearity = model.transfer_nonlinearity_pct(dc, 10e-6, points=2001)
    assert nonlinearity == pytest.approx(100 * (2 * bow / 3) / 0.5, rel=2e-3)


def test_z_conductance_lowers_the_gain():
    dc = dict(parameter_table()["ranges"]["0"]["dc"])
    dc["gz_poly"] = [2e-6]
    # i_R = i / (1 + G_ZO R) with G_ZO R = 0.1
    assert model.dc_output(10e-6, dc) == pytest.approx(-0.5 / 1.1, rel=1e-3)


# ---------------------------------------------------------------- noise, wake-up and supply

def test_white_noise_resolution():
    i_rms = model.noise_rms(1e-12, 0.0, 1.0, 1e6 + 1.0)
    assert i_rms == pytest.approx(1e-9, rel=1e-9)
    assert model.resolution_bits(10e-6, i_rms) == pytest.approx(math.log2(2e4), rel=1e-9)


def test_flicker_corner_adds_its_log_term():
    i_rms = model.noise_rms(1e-12, 1e3, 1.0, 1e6)
    assert i_rms ** 2 == pytest.approx(1e-24 * ((1e6 - 1) + 1e3 * math.log(1e6)), rel=1e-9)


def test_bad_noise_band_fails():
    with pytest.raises(model.ModelError):
        model.noise_rms(1e-12, 0.0, 1e6, 1e3)


def test_duty_cycled_current():
    current = model.average_current(500e-6, 10e-9, 1e3, 4e-6)
    assert current == pytest.approx(10e-9 + (500e-6 - 10e-9) * 0.004, rel=1e-12)
    assert model.average_current(500e-6, 10e-9, 1e6, 4e-6) == pytest.approx(500e-6)


def test_wake_time_adds_the_buffer_delay():
    expected = 0.2e-6 + 0.1e-6 * math.log(100) + 10e-9
    assert model.wake_time(0.2e-6, 0.1e-6, 10e-9, 0.3e-6) == pytest.approx(expected)
    assert model.wake_time(0.2e-6, 0.1e-6, 10e-9, 2e-6) == pytest.approx(2e-6)


def test_elmore_delay_of_a_pole():
    # a doublet whose zero cancels its pole leaves the pair's 1 / (Q w_2)
    assert model.elmore_delay(1e6, 1e6, 1e7, 0.5) == pytest.approx(1 / (0.5 * 2 * math.pi * 1e7))


# ---------------------------------------------------------------- 500 kOhm range

def test_every_range_reaches_half_a_volt():
    for nominal in model.RANGES.values():
        assert nominal["r_nominal"] * nominal["i_fs"] == pytest.approx(model.FULL_SCALE_V)
    assert model.RANGES["2"]["r_nominal"] == 500e3
    assert model.RANGES["2"]["wake_count_s"] == pytest.approx(8e-6)


def test_500k_pole_of_the_z_node():
    point = flat_point(g_range=1 / 500e3, c_range=0.5e-12)
    assert model.bandwidth(point, 10e-12) == pytest.approx(1 / (2 * math.pi * 500e3 * 0.5e-12), rel=1e-3)


def test_500k_input_pole_equal_to_the_z_pole():
    # two equal real poles fall 3 dB at sqrt(sqrt(2) - 1) of their frequency
    c_source, r_x0 = 10e-12, 500.0
    pole = 1 / (2 * math.pi * c_source * r_x0)
    point = flat_point(r_x0=r_x0, g_range=1 / 500e3, c_range=c_source * r_x0 / 500e3)
    assert model.bandwidth(point, c_source) == pytest.approx(pole * math.sqrt(math.sqrt(2) - 1), rel=1e-3)


def test_500k_offset_current_through_the_range_resistor():
    dc = dict(parameter_table()["ranges"]["2"]["dc"])
    dc["iz_poly"] = [1.0, 2e-9]
    assert model.output_offset(dc) == pytest.approx(-1e-3)
    assert model.dc_output(1e-6, dc) == pytest.approx(-0.501)
    assert model.transimpedance_dc(dc, 1e-6) == pytest.approx(500e3)


def test_500k_noise_band_starts_at_its_own_wake_count():
    figures = model.predictions(parameter_table())["ranges"]["2"]
    top = 1 / (2 * math.pi * 500e3 * 1e-12) * math.pi / 2
    i_rms = 1e-12 * math.sqrt(top - 1 / 8e-6)
    assert figures["noise_band_mhz"] == pytest.approx(top / 1e6, rel=1e-3)
    assert figures["noise_rms_na"] == pytest.approx(1e9 * i_rms, rel=1e-3)
    assert figures["resolution_bits"] == pytest.approx(math.log2(2e-6 / i_rms), rel=1e-3)


def test_500k_average_current_at_1_khz(tmp_path, capsys):
    # 50 kOhm on for 4 us, 10 nA + 400 uA x 0.004; 500 kOhm on for 9 us, 10 nA + 40 uA x 0.009
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameter_table()))
    assert model.main(["model", str(path)]) == 0
    rows = capsys.readouterr().out.splitlines()
    assert [row.split() for row in rows if row.strip().startswith("EN high")] == [
        ["EN", "high", "4.0", "us", "4.0", "us", "9.0", "us"]]
    assert [row.split() for row in rows if row.strip().startswith("1 kHz")] == [
        ["1", "kHz", "1.6", "uA", "1.6", "uA", "369.9", "nA"]]


def test_500k_bandwidth_error_against_each_point():
    parameters = parameter_table()
    figures = {"bw_by_point_mhz": {"2": [0.25, 0.3, 0.4]}}
    predicted = 1 / (2 * math.pi * 500e3 * 1e-12) / 1e6
    errors = model_bench.bandwidth_errors(parameters, figures, "2")
    assert errors == pytest.approx([100 * abs(predicted - width) / width for width in (0.25, 0.3, 0.4)], rel=1e-3)


@pytest.mark.parametrize("damage", ["no_bandwidth", "no_current", "text"])
def test_damaged_500k_transistor_figures_fail(tmp_path, capsys, damage):
    table = parameter_table()
    if damage == "no_bandwidth":
        del table["transistors"]["bw_mhz"]["2"]
    elif damage == "no_current":
        del table["transistors"]["idd_500k_ua"]
    else:
        table["transistors"]["rt_kohm"]["2"] = "500"
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    assert model.main(["model", str(path)]) == 1
    assert "transistors" in capsys.readouterr().err


# ---------------------------------------------------------------- parameter file

def test_report_reads_a_parameter_file(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameter_table()))
    assert model.main(["model", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "3.183" in printed
    # the later polarity sets the wake-up, 0.4 us + 0.1 us ln 100 plus the buffer's delay
    assert "0.86" in printed


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert model.main(["model", str(tmp_path / "none.json")]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_parameter_file_fails(capsys):
    assert model.main(["model", os.path.join(CASES, "model_garbled.json")]) == 1
    assert "garbled" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["drop_point_key", "nan", "string", "two_points", "no_wake", "one_wake",
                                    "no_500k", "500k_point_key", "500k_current"])
def test_damaged_parameters_fail(tmp_path, damage):
    table = parameter_table()
    if damage == "no_500k":
        del table["ranges"]["2"]
    elif damage == "500k_point_key":
        del table["ranges"]["2"]["points"][0]["r_x0"]
    elif damage == "500k_current":
        table["ranges"]["2"]["i_active"] = None
    elif damage == "drop_point_key":
        del table["ranges"]["1"]["points"][2]["c_range"]
    elif damage == "nan":
        table["ranges"]["0"]["points"][1]["f_b_2"] = float("nan")
    elif damage == "string":
        table["ranges"]["0"]["dc"]["k_sense"] = "one"
    elif damage == "two_points":
        table["ranges"]["0"]["points"].pop()
    elif damage == "one_wake":
        table["wake"]["tau"] = 0.1e-6
    else:
        del table["wake"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(model.ModelError):
        model.load_parameters(str(path))


# ---------------------------------------------------------------- fits

def test_admittance_fit():
    frequency = np.logspace(3, 9, 121)
    admittance = 2e-5 + 2j * math.pi * frequency * 0.6e-12
    conductance, capacitance = model_bench.fit_admittance(frequency, admittance)
    assert conductance == pytest.approx(2e-5)
    assert capacitance == pytest.approx(0.6e-12)


def test_current_transfer_fit_returns_its_parameters():
    frequency = np.logspace(3, 9, 121)
    truth = (0.998, 2.5e6, 1.5e6, 1.7e7, 1.2)
    alpha = model.current_transfer(2j * math.pi * frequency, *truth)
    fit = model_bench.fit_current_transfer(frequency, alpha, (1e3, 1e8))
    fitted = (fit["alpha0"], fit["f_alpha_zero"], fit["f_alpha_pole"], fit["f_alpha_2"], fit["q_alpha"])
    assert fitted == pytest.approx(truth, rel=1e-3)


def test_buffer_fit_returns_its_parameters():
    frequency = np.logspace(3, 9, 121)
    truth = (0.999, 1.2e7, 8e6, 3.5e7, 0.8)
    transfer = model.buffer_transfer(2j * math.pi * frequency, *truth)
    fit = model_bench.fit_buffer(frequency, transfer, (1e3, 1e8))
    fitted = (fit["b0"], fit["f_b_zero"], fit["f_b_pole"], fit["f_b_2"], fit["q_b"])
    assert fitted == pytest.approx(truth, rel=1e-3)


def test_x_impedance_fit_gives_the_same_response():
    frequency = np.logspace(3, 9, 121)
    s = 2j * math.pi * frequency
    z_x = model.x_impedance(s, 13.0, 86e-6, 1.5e6, 8e6, 3e7, 0.3e-12)
    fit = model_bench.fit_x_impedance(frequency, z_x, (1e3, 1e7))
    again = model.x_impedance(s, fit["r_x0"], fit["l_x"], fit["f_x_pole"], fit["f_x_zero"], fit["f_x_pole2"],
                              fit["c_x"])
    band = frequency <= 1e7
    assert np.max(np.abs(again[band] / z_x[band] - 1)) < 1e-3


def test_noise_fit():
    frequency = np.logspace(1, 6, 51)
    density = 3e-12 * np.sqrt(1 + 2e3 / frequency)
    fit = model_bench.fit_noise(frequency, density)
    assert fit["white"] == pytest.approx(3e-12, rel=1e-6)
    assert fit["corner"] == pytest.approx(2e3, rel=1e-6)


def test_wake_fit():
    time = np.linspace(0, 5e-6, 5001)
    start, t_dead, tau = 0.5e-6, 0.3e-6, 80e-9
    error = np.where(time > start + t_dead, np.exp(-(time - start - t_dead) / tau), 1.0)
    signal = -10e-6 + 10e-6 * error
    fit = model_bench.fit_wake(time, signal, start, 10e-6)
    assert fit["tau"] == pytest.approx(tau, rel=1e-3)
    assert fit["t_dead"] == pytest.approx(t_dead, rel=1e-3)


def test_wake_fit_without_a_tail_fails():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_wake(time, np.full_like(time, 1e-6), 0.5e-6, 10e-6)


def test_parameter_override():
    deck = "* title\n.param rng=0 iin=0 csrc=10p idark=1\n.param ifs={rng > 0.5 ? 100u : 10u}\n"
    text = model_bench.override_parameters(deck, {"rng": 1, "csrc": "20p", "t_enable": "0.5u"})
    lines = text.splitlines()
    assert lines[1] == ".param t_enable=0.5u"
    assert ".param rng=1 iin=0 csrc=20p idark=1" in lines
    assert ".param ifs={rng > 0.5 ? 100u : 10u}" in lines


# ---------------------------------------------------------------- deck scheduling

class FakeRunner:
    """Stands in for ngspice: makes each deck's folder and records the order."""

    def __init__(self, folder, failing=()):
        self.folder, self.failing = folder, set(failing)
        self.order, self.parameters = [], {}

    def run(self, name, template, parameters):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        self.order.append(name)
        self.parameters[name] = parameters
        if name in self.failing:
            raise model_bench.BenchError(f"{name}: ngspice exit 1, see run.log")
        if name.startswith("range_"):
            sink = np.linspace(-2e-4, 2e-4, 41)
            with open(os.path.join(folder, "range_dc.txt"), "w") as handle:
                handle.write("sink v_top v_sense\n")
                for value in sink:
                    handle.write(f"{value:.6e} {-5e3 * value:.6e} {-4.9e3 * value:.6e}\n")
        return folder


def test_every_deck_runs_once_and_each_block_after_its_network(tmp_path):
    runner = FakeRunner(str(tmp_path))
    folders = model_bench.run_decks(runner, 3)
    assert len(runner.order) == len(set(runner.order))
    for key in model.RANGES:
        network = runner.order.index(f"range_{key}")
        assert runner.order.index(f"ccii_{key}") > network
        assert runner.order.index(f"buf_{key}") > network
        assert folders[f"network_{key}"] == os.path.join(str(tmp_path), f"range_{key}")
        assert float(runner.parameters[f"ccii_{key}"]["vz_1"]) > 0 > float(runner.parameters[f"ccii_{key}"]["vz_3"])
    expected = {name for name, _, _ in model_bench.independent_decks()}
    assert expected <= set(folders)
    assert {"ac_0", "dc_2", "noise_1", "idd_2", "pd", "wake_low", "ccii_wake_high", "buf_wake_low"} <= expected


def test_every_failed_deck_is_named(tmp_path):
    runner = FakeRunner(str(tmp_path), failing=("range_1", "ac_2", "pd"))
    with pytest.raises(model_bench.BenchError) as raised:
        model_bench.run_decks(runner, 2)
    message = str(raised.value)
    for name in ("range_1", "ac_2", "pd"):
        assert name in message
    # the failed network stops only its own conveyor and buffer
    assert "ccii_1" not in runner.order and "buf_1" not in runner.order
    assert "ccii_0" in runner.order and "wake_high" in runner.order


def test_a_crash_inside_a_deck_is_named(tmp_path):
    runner = FakeRunner(str(tmp_path))
    runner.run = lambda name, template, parameters: 1 / 0 if name == "idd" else FakeRunner.run(
        runner, name, template, parameters)
    with pytest.raises(model_bench.BenchError, match="idd: ZeroDivisionError"):
        model_bench.run_decks(runner, 2)


@pytest.mark.parametrize("text", ["", "four", "0", "-2", "2.5"])
def test_bad_deck_count_fails(monkeypatch, text):
    monkeypatch.setenv(model_bench.JOBS_VARIABLE, text)
    with pytest.raises(model_bench.BenchError, match=model_bench.JOBS_VARIABLE):
        model_bench.deck_jobs()


def test_deck_count_default_and_setting(monkeypatch):
    monkeypatch.delenv(model_bench.JOBS_VARIABLE, raising=False)
    assert model_bench.deck_jobs() == model_bench.DEFAULT_JOBS
    monkeypatch.setenv(model_bench.JOBS_VARIABLE, "7")
    assert model_bench.deck_jobs() == 7
