# ==============================================================================
# flow.py  Figures of the controller's OpenROAD flow run
# ==============================================================================
"""Read the stock flow's metrics and final report of rastia_ctrl.

``python3 -m rastia.flow LOG_DIR REPORT_DIR`` prints the violations and the
derated slacks as ``name = value`` lines, and exits non-zero when a metric or
a report section is missing or can not be read.
"""

import json
import math
import os
import re
import sys

ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"
FINAL_REPORT = "6_finish.rpt"

SETUP_CORNER = "slow"
HOLD_CORNER = "fast"

# The report prints slack to 0.01 ns and the metric to 0.001 ns.
ROUNDING_NS = 0.006
SLACK_BOUND_NS = 1000.0


class FlowError(Exception):
    """A flow result that can not give a figure."""


# ---------------------------------------------------------------- metrics

def read_metrics(path):
    if not os.path.exists(path):
        raise FlowError(f"{path}: missing")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except ValueError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, name, path):
    if name not in metrics:
        raise FlowError(f"{path}: no metric {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: metric {name} is not a finite number: {value!r}")
    return value


def count(metrics, name, path):
    value = metric(metrics, name, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: metric {name} is not a count: {value!r}")
    return int(value)


# ---------------------------------------------------------------- report

def read_sections(path):
    """Split a report_metrics file into its titled sections."""
    if not os.path.exists(path):
        raise FlowError(f"{path}: missing")
    lines = open(path).read().splitlines()
    sections = {}
    index = 0
    while index < len(lines):
        if lines[index].startswith("=====") and index + 2 < len(lines) \
                and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not lines[index].startswith("====="):
                body.append(lines[index])
                index += 1
            sections[title] = "\n".join(body)
        else:
            index += 1
    return sections


def path_slack(sections, title, path):
    """Corner and slack of the one path that a report_checks section holds."""
    if title not in sections:
        raise FlowError(f"{path}: no section '{title}'")
    body = sections[title]
    corners = re.findall(r"^Corner: (\S+)\s*$", body, re.MULTILINE)
    slacks = re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*$", body, re.MULTILINE)
    if len(corners) != 1 or len(slacks) != 1:
        raise FlowError(f"{path}: section '{title}' holds {len(corners)} corners "
                        f"and {len(slacks)} slacks, not one path")
    return corners[0], float(slacks[0])


def worst_slack(sections, title, metrics, name, corner, paths):
    """The worst slack from the metric, checked against the reported path.

    The flow reports the worst path over both corners. It is the wanted
    corner's worst slack only when that path lies at the wanted corner.
    """
    report_path, metrics_path = paths
    found_corner, reported = path_slack(sections, title, report_path)
    if found_corner != corner:
        raise FlowError(f"{report_path}: the worst path of '{title}' is at corner "
                        f"{found_corner}, so the report does not give the {corner} corner's slack")
    value = metric(metrics, name, metrics_path)
    if abs(value - reported) > ROUNDING_NS:
        raise FlowError(f"{metrics_path}: {name} = {value} disagrees with the "
                        f"reported slack {reported} of '{title}'")
    if abs(value) > SLACK_BOUND_NS:
        raise FlowError(f"{metrics_path}: {name} = {value} is no real path's slack")
    return value


# ---------------------------------------------------------------- figures

def figures(log_dir, report_dir):
    route_path = os.path.join(log_dir, ROUTE_METRICS)
    final_path = os.path.join(log_dir, FINAL_METRICS)
    report_path = os.path.join(report_dir, FINAL_REPORT)

    route = read_metrics(route_path)
    final = read_metrics(final_path)
    sections = read_sections(report_path)

    drc = count(route, "detailedroute__route__drc_errors", route_path)
    antenna = count(route, "detailedroute__antenna__violating__nets", route_path)
    electrical = sum(count(final, f"finish__timing__drv__{name}", final_path)
                     for name in ("max_slew", "max_cap", "max_fanout"))

    setup = worst_slack(sections, "finish report_checks -path_delay max", final,
                        "finish__timing__setup__ws", SETUP_CORNER, (report_path, final_path))
    hold = worst_slack(sections, "finish report_checks -path_delay min", final,
                       "finish__timing__hold__ws", HOLD_CORNER, (report_path, final_path))

    return {
        "drc_violations": drc,
        "antenna_violations": antenna,
        "electrical_violations": electrical,
        "violations": drc + antenna + electrical,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m rastia.flow LOG_DIR REPORT_DIR", file=sys.stderr)
        return 2
    try:
        results = figures(*arguments)
    except FlowError as error:
        print(f"rastia.flow: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
