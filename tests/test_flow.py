# ==============================================================================
# test_flow.py  Known-answer tests of the flow figures
# ==============================================================================
import json

import pytest

from rastia import flow

RULE = "=" * 74
DASH = "-" * 74

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 45,
    "detailedroute__route__drc_errors": 2,
    "detailedroute__antenna__violating__nets": 1,
}

FINAL = {
    "finish__timing__setup__ws": 38.339,
    "finish__timing__hold__ws": 0.179727,
    "finish__timing__drv__max_slew": 0,
    "finish__timing__drv__max_cap": 3,
    "finish__timing__drv__max_fanout": 1,
}


def path_section(title, corner, slack):
    return "\n".join([
        RULE, title, DASH,
        "Startpoint: state[0]$_DFF_P_ (rising edge-triggered flip-flop clocked by clk)",
        "Path Type: max",
        f"Corner: {corner}",
        "",
        "                                  0.10   data required time",
        f"                                  {slack}   slack (MET)",
        "",
    ])


def write_run(folder, route=ROUTE, final=FINAL, setup_corner="slow", hold_corner="fast",
              setup="38.34", hold="0.18"):
    (folder / flow.ROUTE_METRICS).write_text(json.dumps(route))
    (folder / flow.FINAL_METRICS).write_text(json.dumps(final))
    report = "\n".join([
        RULE, "finish report_worst_slack", DASH, "worst slack max 38.34", "",
        path_section("finish report_checks -path_delay min", hold_corner, hold),
        path_section("finish report_checks -path_delay max", setup_corner, setup),
        RULE, "finish report_checks -unconstrained", DASH, "",
    ])
    (folder / flow.FINAL_REPORT).write_text(report)
    return str(folder)


# ---------------------------------------------------------------- known answer

def test_figures_of_a_run(tmp_path):
    folder = write_run(tmp_path)
    results = flow.figures(folder, folder)
    assert results["drc_violations"] == 2
    assert results["antenna_violations"] == 1
    assert results["electrical_violations"] == 4
    assert results["violations"] == 7
    assert results["setup_slack_ns"] == pytest.approx(38.339)
    assert results["hold_slack_ns"] == pytest.approx(0.179727)


def test_main_prints_figures(tmp_path, capsys):
    folder = write_run(tmp_path)
    assert flow.main([folder, folder]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 7" in lines
    assert "hold_slack_ns = 0.180" in lines


def test_negative_slack_is_read(tmp_path):
    final = dict(FINAL, **{"finish__timing__hold__ws": -0.052})
    folder = write_run(tmp_path, final=final, hold="-0.05")
    assert flow.figures(folder, folder)["hold_slack_ns"] == pytest.approx(-0.052)


# ---------------------------------------------------------------- missing or garbled

def test_missing_report_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    (tmp_path / flow.FINAL_REPORT).unlink()
    assert flow.main([folder, folder]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_metrics_file_fails(tmp_path):
    folder = write_run(tmp_path)
    (tmp_path / flow.ROUTE_METRICS).unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(folder, folder)


def test_garbled_metrics_fail(tmp_path):
    folder = write_run(tmp_path)
    (tmp_path / flow.FINAL_METRICS).write_text('{"finish__timing__setup__ws": 38.3')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(folder, folder)


def test_missing_metric_fails(tmp_path):
    route = {"detailedroute__route__drc_errors": 0}
    folder = write_run(tmp_path, route=route)
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.figures(folder, folder)


def test_non_numeric_metric_fails(tmp_path):
    final = dict(FINAL, **{"finish__timing__drv__max_cap": "N/A"})
    folder = write_run(tmp_path, final=final)
    with pytest.raises(flow.FlowError, match="max_cap"):
        flow.figures(folder, folder)


def test_missing_section_fails(tmp_path):
    folder = write_run(tmp_path)
    path = tmp_path / flow.FINAL_REPORT
    path.write_text(path.read_text().replace("-path_delay min", "-path_delay mix"))
    with pytest.raises(flow.FlowError, match="no section"):
        flow.figures(folder, folder)


def test_garbled_slack_fails(tmp_path):
    folder = write_run(tmp_path, setup="38,34")
    with pytest.raises(flow.FlowError, match="0 slacks"):
        flow.figures(folder, folder)


def test_wrong_corner_fails(tmp_path):
    folder = write_run(tmp_path, hold_corner="slow")
    with pytest.raises(flow.FlowError, match="corner slow"):
        flow.figures(folder, folder)


def test_metric_against_report_fails(tmp_path):
    folder = write_run(tmp_path, setup="12.50")
    with pytest.raises(flow.FlowError, match="disagrees"):
        flow.figures(folder, folder)
