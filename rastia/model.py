# ==============================================================================
# model.py  Error and noise model of the RASTIA front end
# ==============================================================================
"""Error and noise model of RASTIA, built from block parameters.

The parameters are fitted by ``rastia.model_bench`` from block runs at one
corner and written to a JSON file. ``python3 -m rastia.model PARAMS`` prints
the model's predictions from that file, beside the transistor figures that the
same bench measured on the whole circuit.

Symbols: s is the complex frequency (rad/s), i_S the photodiode current with
its capacitance C_S, Z_X the conveyor's X impedance, alpha the X-to-Z current
transfer, Y_ZO the conveyor's Z output admittance, G_R and C_R the range
network's admittance at Z, k_S its sense ratio, C_Y the buffer's Y input
capacitance and B the buffer's voltage transfer.
"""

import json
import math
import os
import sys

import numpy as np
from scipy.optimize import brentq

FULL_SCALE_V = 0.5
WAKE_COUNT_S = 3e-6
RANGES = {"0": {"name": "50 kOhm",  "r_nominal": 50e3,  "i_fs": 10e-6,  "wake_count_s": WAKE_COUNT_S},
          "1": {"name": "5 kOhm",   "r_nominal": 5e3,   "i_fs": 100e-6, "wake_count_s": WAKE_COUNT_S},
          "2": {"name": "500 kOhm", "r_nominal": 500e3, "i_fs": 1e-6,   "wake_count_s": 8e-6}}
POINT_NAMES = ("-FS", "0", "+FS")

POINT_KEYS = ("i_in", "r_x0", "l_x", "f_x_pole", "f_x_zero", "f_x_pole2", "c_x", "alpha0", "f_alpha_zero", "f_alpha_pole", "f_alpha_2",
              "q_alpha", "g_zo", "c_zo", "g_range", "c_range", "k_sense", "c_y", "b0", "f_b_zero",
              "f_b_pole", "f_b_2", "q_b")


class ModelError(Exception):
    """A parameter file that can not give a prediction."""


# ---------------------------------------------------------------- small-signal relations

def x_impedance(s, r_x0, l_x, f_x_pole, f_x_zero, f_x_pole2, c_x):
    """Z_X = ((R_X0 + s L_X) (1 + s/w_XZ) / ((1 + s/w_XP) (1 + s/w_XP2))) || 1/(s C_X).

    The super-transistor loop divides the open-loop X resistance by its gain.
    Past the loop's pole that gain falls with frequency, which looks like an
    inductance L_X, until w_XP flattens the rise. The mirror's second loop
    adds the pair (w_XZ, w_XP2), and the X node's own capacitance C_X closes
    the impedance at high frequency.
    """
    loop = (r_x0 + s * l_x) * (1 + s / (2 * math.pi * f_x_zero)) / (
        (1 + s / (2 * math.pi * f_x_pole)) * (1 + s / (2 * math.pi * f_x_pole2)))
    return loop / (1 + s * c_x * loop)


def input_division(s, c_source, z_x):
    """i_X / i_S = 1 / (1 + s C_S Z_X), the share of i_S that enters X."""
    return 1 / (1 + s * c_source * z_x)


def second_order(s, f_0, q):
    """1 / (1 + s/(Q w_0) + (s/w_0)^2)."""
    w_0 = 2 * math.pi * f_0
    return 1 / (1 + s / (q * w_0) + (s / w_0) ** 2)


def doublet_and_pair(s, gain, f_zero, f_pole, f_2, q):
    """gain (1 + s/w_z) / (1 + s/w_p) P2(w_2, Q)."""
    doublet = (1 + s / (2 * math.pi * f_zero)) / (1 + s / (2 * math.pi * f_pole))
    return gain * doublet * second_order(s, f_2, q)


def current_transfer(s, alpha0, f_alpha_zero, f_alpha_pole, f_alpha_2, q_alpha):
    """alpha = i_Z / i_X, a doublet and a pole pair.

    The doublet (w_az, w_ap) is the slow mirror branch. The pole pair is the
    conveyor's own loop closing around X.
    """
    return doublet_and_pair(s, alpha0, f_alpha_zero, f_alpha_pole, f_alpha_2, q_alpha)


def z_node_impedance(s, g_range, c_range, g_zo, c_zo, c_y):
    """Z_Z = 1 / (G_R + G_ZO + s (C_R + C_ZO + C_Y)), the node that i_Z charges."""
    return 1 / (g_range + g_zo + s * (c_range + c_zo + c_y))


def buffer_transfer(s, b0, f_b_zero, f_b_pole, f_b_2, q_b):
    """B = VOUT / V_Y into the 5 pF load, a doublet and a pole pair.

    The doublet is the follower's folded mirror, the pair its closed loop.
    """
    return doublet_and_pair(s, b0, f_b_zero, f_b_pole, f_b_2, q_b)


def elmore_delay(f_zero, f_pole, f_2, q):
    """Sum of the time constants of a doublet and a pole pair, in s."""
    return (1 / f_pole - 1 / f_zero + 1 / (q * f_2)) / (2 * math.pi)


def transimpedance(frequency, point, c_source):
    """VOUT / i_S in ohm, complex, at one input point's parameters.

    H = -(i_X/i_S) alpha k_S Z_Z B, negative because a current into IIN is
    conveyed out of VMID's side of the range resistor and lowers VOUT.
    """
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    z_x = x_impedance(s, point["r_x0"], point["l_x"], point["f_x_pole"], point["f_x_zero"], point["f_x_pole2"], point["c_x"])
    alpha = current_transfer(s, point["alpha0"], point["f_alpha_zero"], point["f_alpha_pole"],
                             point["f_alpha_2"], point["q_alpha"])
    z_z = z_node_impedance(s, point["g_range"], point["c_range"], point["g_zo"], point["c_zo"],
                           point["c_y"])
    buffer = buffer_transfer(s, point["b0"], point["f_b_zero"], point["f_b_pole"], point["f_b_2"], point["q_b"])
    return -input_division(s, c_source, z_x) * alpha * point["k_sense"] * z_z * buffer


def bandwidth(point, c_source, f_low=1e3, f_high=1e9):
    """-3 dB frequency of |H| against its value at f_low."""
    reference = abs(transimpedance(f_low, point, c_source))

    def excess(log_f):
        return abs(transimpedance(10 ** log_f, point, c_source)) - reference / math.sqrt(2)

    grid = np.linspace(math.log10(f_low), math.log10(f_high), 601)
    values = np.array([excess(log_f) for log_f in grid])
    below = np.nonzero(values < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the modelled response has no -3 dB point inside 1 kHz to 1 GHz")
    index = below[0]
    return 10 ** brentq(excess, grid[index - 1], grid[index])


# ---------------------------------------------------------------- DC relations

def dc_output(i_in, dc):
    """VOUT - VMID for an input current, through the three blocks' DC curves.

    i_Z = P_Z(i_in) + G_ZO(i_in) V_Z, V_S = P_R(i_Z), VOUT - VMID = P_B(V_S),
    each P a polynomial fitted to its block's sweep and i_Z the current sunk
    at Z. The Z output conductance G_ZO grows with the current that the
    mirror carries, so it is a polynomial in i_in too. V_Z is V_S / k_S,
    found by iteration since G_ZO << G_R.
    """
    i_z = np.polyval(dc["iz_poly"], i_in)
    conductance = np.polyval(dc["gz_poly"], i_in)
    v_sense = np.polyval(dc["range_poly"], i_z)
    for _ in range(3):
        v_sense = np.polyval(dc["range_poly"], i_z + conductance * v_sense / dc["k_sense"])
    return np.polyval(dc["buffer_poly"], v_sense)


def nonlinearity_pct(i_in, v_out, fs_volts):
    """Largest deviation from the best-fit line, in % of full scale."""
    fit = np.polyval(np.polyfit(i_in, v_out, 1), i_in)
    return 100 * np.max(np.abs(v_out - fit)) / fs_volts


def transfer_nonlinearity_pct(dc, i_fs, points=81):
    i_in = np.linspace(-i_fs, i_fs, points)
    v_out = dc_output(i_in, dc)
    swing = abs(v_out[-1] - v_out[0]) / 2
    return nonlinearity_pct(i_in, v_out, min(FULL_SCALE_V, swing))


def transimpedance_dc(dc, i_fs, points=81):
    """Best-fit slope of VOUT against the input over +-FS, in ohm, positive for VOUT = VMID - R I."""
    i_in = np.linspace(-i_fs, i_fs, points)
    return -float(np.polyfit(i_in, dc_output(i_in, dc), 1)[0])


def output_offset(dc):
    """VOUT - VMID at zero input: R i_ZOS through the range resistor, plus the buffer's."""
    return float(dc_output(0.0, dc))


# ---------------------------------------------------------------- noise

def noise_rms(white, corner, f_low, f_high):
    """i_n,rms = sqrt(S_W ((f_H - f_L) + f_C ln(f_H / f_L))) for S = S_W (1 + f_C / f)."""
    if not 0 < f_low < f_high:
        raise ModelError("the noise band needs 0 < f_low < f_high")
    return math.sqrt(white ** 2 * ((f_high - f_low) + corner * math.log(f_high / f_low)))


def resolution_bits(i_fs, i_rms):
    """Noise-limited resolution, log2 of the full-scale range 2 I_FS over the rms noise."""
    return math.log2(2 * i_fs / i_rms)


# ---------------------------------------------------------------- wake-up and supply

def wake_time(t_dead, tau, tau_b, t_buffer, fraction=0.01):
    """Time from EN until VOUT is within a fraction of full scale.

    The range node's error decays as exp(-(t - t_D) / tau) from full scale,
    with the conveyor and the range network waking together. The buffer adds
    its Elmore delay, and it can not be ready before its own wake-up.
    """
    node = t_dead + tau * math.log(1 / fraction)
    return max(node + tau_b, t_buffer)


def duty_cycle(f_sample, t_on):
    return min(1.0, f_sample * t_on)


def average_current(i_active, i_power_down, f_sample, t_on):
    """I_AVG = I_PD + (I_ACT - I_PD) D, with D = f_S t_ON and t_ON = t_WAKE + t_CONV."""
    return i_power_down + (i_active - i_power_down) * duty_cycle(f_sample, t_on)


# ---------------------------------------------------------------- parameter file

def _require(table, keys, where):
    for key in keys:
        if key not in table:
            raise ModelError(f"{where}: no {key}")
        value = table[key]
        values = value if isinstance(value, list) else [value]
        for item in values:
            if not isinstance(item, (int, float)) or isinstance(item, bool) or not math.isfinite(item):
                raise ModelError(f"{where}: {key} is not a finite number")


def load_parameters(path):
    """Read and check a parameter file written by the model bench."""
    if not os.path.exists(path):
        raise ModelError(f"{path}: missing")
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: garbled ({error.msg}, line {error.lineno})") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: not a table of parameters")
    for key in ("corner", "ranges", "wake", "supply", "transistors"):
        if key not in parameters:
            raise ModelError(f"{path}: no {key}")
    for range_key in RANGES:
        block = parameters["ranges"].get(range_key)
        if not isinstance(block, dict):
            raise ModelError(f"{path}: no range {range_key}")
        where = f"{path}: range {range_key}"
        points = block.get("points")
        if not isinstance(points, list) or len(points) != len(POINT_NAMES):
            raise ModelError(f"{where}: needs {len(POINT_NAMES)} points")
        for index, point in enumerate(points):
            _require(point, POINT_KEYS, f"{where}, point {POINT_NAMES[index]}")
        _require(block.get("dc", {}), ("iz_poly", "gz_poly", "range_poly", "buffer_poly", "k_sense",
                                       "v_x_offset", "i_z_offset", "v_buffer_offset"), f"{where}, dc")
        _require(block.get("noise", {}), ("white", "corner"), f"{where}, noise")
        _require(block, ("i_active",), where)
    wake = parameters["wake"]
    _require(wake, ("t_dead", "tau", "t_buffer"), f"{path}: wake")
    if not all(isinstance(wake[key], list) and len(wake[key]) == 2 for key in ("t_dead", "tau", "t_buffer")):
        raise ModelError(f"{path}: wake needs one value for each polarity of the input")
    _require(parameters["supply"], ("i_power_down",), f"{path}: supply")
    return parameters


# ---------------------------------------------------------------- predictions

def predictions(parameters, f_adc=None, t_conversion=1e-6):
    """Every figure that the model predicts at the parameters' corner."""
    result = {"corner": parameters["corner"], "ranges": {}}
    for range_key, nominal in RANGES.items():
        block = parameters["ranges"][range_key]
        points = block["points"]
        widths = [bandwidth(point, 10e-12) for point in points]
        zero = points[1]
        tau_z = (zero["c_range"] + zero["c_zo"] + zero["c_y"]) / (zero["g_range"] + zero["g_zo"])
        band = f_adc if f_adc else min(widths) * math.pi / 2
        i_rms = noise_rms(block["noise"]["white"], block["noise"]["corner"], 1 / nominal["wake_count_s"], band)
        result["ranges"][range_key] = {
            "bw_mhz": min(widths) / 1e6,
            "bw_by_point_mhz": [width / 1e6 for width in widths],
            "bw_1p_mhz": min(bandwidth(point, 1e-12) for point in points) / 1e6,
            "bw_20p_mhz": min(bandwidth(point, 20e-12) for point in points) / 1e6,
            "zin_100k_ohm": max(abs(x_impedance(2j * math.pi * 1e5, point["r_x0"], point["l_x"],
                                                point["f_x_pole"], point["f_x_zero"], point["f_x_pole2"],
                                                point["c_x"])) for point in points),
            "inl_pct": transfer_nonlinearity_pct(block["dc"], nominal["i_fs"]),
            "rt_kohm": transimpedance_dc(block["dc"], nominal["i_fs"]) / 1e3,
            "offset_mv": 1e3 * output_offset(block["dc"]),
            "tau_z_ns": 1e9 * tau_z,
            "noise_band_mhz": band / 1e6,
            "noise_rms_na": 1e9 * i_rms,
            "resolution_bits": resolution_bits(nominal["i_fs"], i_rms),
            "i_active_ua": 1e6 * block["i_active"],
        }
    wake = parameters["wake"]
    zero = parameters["ranges"]["0"]["points"][1]
    tau_b = elmore_delay(zero["f_b_zero"], zero["f_b_pole"], zero["f_b_2"], zero["q_b"])
    result["t_wake_us"] = 1e6 * max(wake_time(t_dead, tau, tau_b, t_buffer) for t_dead, tau, t_buffer
                                    in zip(wake["t_dead"], wake["tau"], wake["t_buffer"]))
    result["i_power_down_na"] = 1e9 * parameters["supply"]["i_power_down"]
    result["t_conversion_us"] = 1e6 * t_conversion
    return result


def _row(label, *columns, unit=""):
    return f"  {label:<34}" + "".join(f" {column:>12}" for column in columns) + f"  {unit}"


def _check_transistors(measured):
    for key in ("bw_mhz", "rt_kohm", "inl_pct"):
        if not isinstance(measured.get(key), dict):
            raise ModelError(f"transistors: no {key}")
        _require(measured[key], RANGES, f"transistors, {key}")
    _require(measured, ("idd_ua", "idd_500k_ua", "idd_pd_na", "t_wake_us"), "transistors")


def report(parameters, f_adc=None, t_conversion=1e-6):
    """The printed predictions, with the transistor figures of the same corner."""
    result = predictions(parameters, f_adc, t_conversion)
    measured = parameters["transistors"]
    _check_transistors(measured)
    active = {"1": measured["idd_ua"], "2": measured["idd_500k_ua"]}
    lines = [f"RASTIA model at {result['corner']} ({parameters.get('netlist', 'netlist not named')})", ""]
    lines.append(_row("", "model", "transistors"))
    for range_key, nominal in RANGES.items():
        figures = result["ranges"][range_key]
        lines.append(f"{nominal['name']} range")
        lines.append(_row("bandwidth, 10 pF source", f"{figures['bw_mhz']:.3f}",
                          f"{measured['bw_mhz'][range_key]:.3f}", unit="MHz"))
        for source in ("1p", "20p"):
            key = f"bw_{source}_mhz"
            beside = f"{measured[key]:.3f}" if range_key == "0" and key in measured else ""
            lines.append(_row(f"bandwidth, {source[:-1]} pF source", f"{figures[key]:.3f}", beside, unit="MHz"))
        lines.append(_row("X impedance at 100 kHz", f"{figures['zin_100k_ohm']:.1f}", "", unit="Ohm"))
        lines.append(_row("transimpedance", f"{figures['rt_kohm']:.3f}",
                          f"{measured['rt_kohm'][range_key]:.3f}", unit="kOhm"))
        lines.append(_row("transfer nonlinearity", f"{figures['inl_pct']:.3f}",
                          f"{measured['inl_pct'][range_key]:.3f}", unit="%FS"))
        lines.append(_row("output offset, systematic", f"{figures['offset_mv']:.2f}", "", unit="mV"))
        lines.append(_row(f"noise over {figures['noise_band_mhz']:.2f} MHz", f"{figures['noise_rms_na']:.3f}",
                          "", unit="nA rms"))
        lines.append(_row("noise-limited resolution", f"{figures['resolution_bits']:.1f}", "", unit="bits"))
        beside = f"{active[range_key]:.1f}" if range_key in active else ""
        lines.append(_row("active supply current", f"{figures['i_active_ua']:.1f}", beside, unit="uA"))
    lines.append("")
    lines.append(_row("wake-up to 1% FS, 50 kOhm", f"{result['t_wake_us']:.2f}", f"{measured['t_wake_us']:.2f}",
                      unit="us"))
    lines.append(_row("power-down current", f"{result['i_power_down_na']:.2f}", f"{measured['idd_pd_na']:.2f}",
                      unit="nA"))
    lines.append("")

    # average current, each range with its own wake count
    lines.append(f"Average supply current, EN high for each range's wake count and a "
                 f"{result['t_conversion_us']:.1f} us conversion")
    names = [nominal["name"] for nominal in RANGES.values()]
    lines.append(f"  {'sample rate':>14}" + "".join(f" {name:>10}" for name in names))
    on_times = [nominal["wake_count_s"] + t_conversion for nominal in RANGES.values()]
    lines.append(f"  {'EN high':>14}" + "".join(f" {1e6 * t_on:>7.1f} us" for t_on in on_times))
    rates = sorted({10.0, 100.0, 1e3, 1e4, 1e5} | {1 / t_on for t_on in on_times})
    for f_sample in rates:
        currents = [average_current(parameters["ranges"][key]["i_active"], parameters["supply"]["i_power_down"],
                                    f_sample, t_on) for key, t_on in zip(RANGES, on_times)]
        lines.append(f"  {_format_rate(f_sample):>14}" + "".join(f" {_format_current(current):>10}"
                                                           for current in currents))
    return "\n".join(lines)


def _format_rate(rate):
    if rate >= 1e3:
        return f"{rate / 1e3:.4g} kHz"
    return f"{rate:.4g} Hz"


def _format_current(current):
    if current >= 1e-6:
        return f"{current * 1e6:.1f} uA"
    return f"{current * 1e9:.1f} nA"


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m rastia.model PARAMS.json [f_adc_hz] [t_conversion_s]", file=sys.stderr)
        return 2
    try:
        parameters = load_parameters(argv[1])
        f_adc = float(argv[2]) if len(argv) > 2 else None
        t_conversion = float(argv[3]) if len(argv) > 3 else 1e-6
        print(report(parameters, f_adc, t_conversion))
    except (ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
