"""measure.flow_report: the `flow` bench's figures from the stock flow's reports (typed-in cases in tests/cases/)."""

import json
from pathlib import Path

import pytest

from measure import flow_report
from measure.flow_report import (STAGE_SDCS, FlowReportError, corner_slacks, derate_pct, figures,
                                 route_violations, step_costs, step_cpu)

CASES = Path(__file__).parent / "cases"
CORNERS_RPT = (CASES / "flow_corners.rpt").read_text()
FINAL_JSON = (CASES / "flow_report.json").read_text()
ROUTE_JSON = (CASES / "flow_route.json").read_text()
STAGE_SDC = (CASES / "flow_stage.sdc").read_text()
STEP_LOG = (CASES / "flow_step.log").read_text()
# a second step's log, with other figures, so that a swapped user and sys or a lost step shows
SYNTH_LOG = "Elapsed time: 0:43.83[h:]min:sec. CPU time: user 42.35 sys 1.07 (99%). Peak memory: 113480KB.\n"


def run_folders(tmp_path, corners=CORNERS_RPT, final=FINAL_JSON, route=ROUTE_JSON, sdcs=None, steps=None):
    """reports/, logs/ and results/ of one flow run, as flow/run.sh hands them to the parser."""
    reports, logs, results = (tmp_path / name for name in ("reports", "logs", "results"))
    for folder in (reports, logs, results):
        folder.mkdir()
    if corners is not None:
        (reports / "6_corners.rpt").write_text(corners)
    if final is not None:
        (logs / "6_report.json").write_text(final)
    if route is not None:
        (logs / "5_2_route.json").write_text(route)
    for name, text in (sdcs if sdcs is not None else {n: STAGE_SDC for n in STAGE_SDCS}).items():
        (results / name).write_text(text)
    for name, text in (steps if steps is not None else {"1_2_yosys.log": SYNTH_LOG,
                                                        "5_2_route.log": STEP_LOG}).items():
        (logs / name).write_text(text)
    return reports, logs, results


# ---- known answer -----------------------------------------------------------------------------------------------
def test_known_answer(tmp_path):
    found = figures(*run_folders(tmp_path))
    assert found == {
        "setup_slow_ns": pytest.approx(-1.2345, abs=1e-9),
        "hold_slow_ns": pytest.approx(0.21, abs=1e-9),
        "setup_fast_ns": pytest.approx(8.5, abs=1e-9),
        "hold_fast_ns": pytest.approx(0.08, abs=1e-9),
        "route_violations": 4,   # 3 DRC violations + 1 antenna net (the 2 pins of that net are not counted again)
        "derate_pct": pytest.approx(5.0, abs=1e-9),
    }


def test_command_line_prints_name_equals_number(tmp_path, capsys):
    reports, logs, results = run_folders(tmp_path)
    assert flow_report.main(["--reports", str(reports), "--logs", str(logs), "--results", str(results)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["# cpu 1_2_yosys 43.4 s", "# cpu 5_2_route 739.8 s", "# cpu every step 783.2 s"]
    assert lines[3:] == ["setup_slow_ns = -1.2345", "hold_slow_ns = 0.2100", "setup_fast_ns = 8.5000",
                     "hold_fast_ns = 0.0800", "route_violations = 4", "derate_pct = 5.0000"]


# ---- the worst, in both orders --------------------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(-0.5, 0.3), (0.3, -0.5)])
def test_repeated_entry_keeps_the_worse_slack(first, second):
    text = CORNERS_RPT.replace("corner fast hold worst_slack 0.0800",
                               f"corner fast hold worst_slack {first}\ncorner fast hold worst_slack {second}")
    assert corner_slacks(text)[("fast", "hold")] == -0.5


def test_corners_kept_apart():
    # a slow and a fast figure that a swapped corner or check would exchange
    slacks = corner_slacks(CORNERS_RPT)
    assert slacks[("slow", "setup")] == -1.2345 and slacks[("fast", "setup")] == 8.5
    assert slacks[("slow", "hold")] == 0.21 and slacks[("fast", "hold")] == 0.08


@pytest.mark.parametrize("order", [("4", "5"), ("5", "4")])
def test_derate_is_the_least_over_the_steps(order):
    def sdc(pct):
        return STAGE_SDC.replace("-early 0.9500", f"-early {1 - int(pct) / 100:.4f}").replace(
            "-late 1.0500", f"-late {1 + int(pct) / 100:.4f}")
    texts = {"a.sdc": sdc(order[0]), "b.sdc": sdc(order[1])}
    assert derate_pct(texts) == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("early, late", [("0.9600", "1.0500"), ("0.9500", "1.0400")])
def test_derate_is_the_least_of_early_and_late(early, late):
    text = STAGE_SDC.replace("-early 0.9500", f"-early {early}").replace("-late 1.0500", f"-late {late}")
    assert derate_pct({"s.sdc": text}) == pytest.approx(4.0, abs=1e-9)


def test_derate_on_cells_only_leaves_nets_at_zero():
    text = STAGE_SDC.replace("set_timing_derate -early", "set_timing_derate -cell_delay -early").replace(
        "set_timing_derate -late", "set_timing_derate -cell_delay -late")
    assert derate_pct({"s.sdc": text}) == 0.0


def test_step_without_derate_counts_zero(tmp_path):
    sdcs = {n: STAGE_SDC for n in STAGE_SDCS}
    sdcs["4_cts.sdc"] = "\n".join(l for l in STAGE_SDC.splitlines() if "derate" not in l)
    assert figures(*run_folders(tmp_path, sdcs=sdcs))["derate_pct"] == 0.0


def test_route_counts_drc_and_antenna_apart():
    assert route_violations('{"detailedroute__route__drc_errors": 0, '
                            '"detailedroute__antenna__violating__nets": 0}') == 0
    assert route_violations('{"detailedroute__route__drc_errors": 7, '
                            '"detailedroute__antenna__violating__nets": 0}') == 7


# ---- missing sections and garbled lines fail -----------------------------------------------------------------------
def test_missing_corner_entry_fails():
    text = CORNERS_RPT.replace("corner fast hold worst_slack 0.0800\n", "")
    with pytest.raises(FlowReportError, match="fast hold"):
        corner_slacks(text)


@pytest.mark.parametrize("line", [
    "corner slow setup worst_slack -1.23x",      # not a number
    "corner slow setup worst slack -1.2345",     # a word split
    "corner slow setup worst_slack",             # no value
    "corner slow setp worst_slack -1.2345",      # an unknown check
    "corner slow setup worst_slack 1e+30",       # OpenSTA's "no path"
    "corner slow setup worst_slack nan",
])
def test_garbled_corner_line_fails(line):
    text = CORNERS_RPT.replace("corner slow setup worst_slack -1.2345", line)
    with pytest.raises(FlowReportError):
        corner_slacks(text)


@pytest.mark.parametrize("line", ["set_timing_derate -early zero", "set_timing_derate -early",
                                  "set_timing_derate 0.95", "set_timing_derate -early -late 0.95",
                                  "set_timing_derate -erly 0.95", 'set_timing_derate -early "0.95'])
def test_garbled_derate_line_fails(line):
    text = STAGE_SDC.replace("set_timing_derate -early 0.9500", line)
    with pytest.raises(FlowReportError):
        derate_pct({"s.sdc": text})


@pytest.mark.parametrize("missing", ["corners", "final", "route"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(FlowReportError, match="cannot read"):
        figures(*run_folders(tmp_path, **{missing: None}))


def test_missing_step_sdc_fails(tmp_path):
    sdcs = {n: STAGE_SDC for n in STAGE_SDCS if n != "3_place.sdc"}
    with pytest.raises(FlowReportError, match="3_place.sdc"):
        figures(*run_folders(tmp_path, sdcs=sdcs))


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
def test_missing_route_metric_fails(key):
    data = json.loads(ROUTE_JSON)
    del data[key]
    with pytest.raises(FlowReportError, match=key):
        route_violations(json.dumps(data))


@pytest.mark.parametrize("text", ["{", "[]", '{"detailedroute__route__drc_errors": "3", '
                                  '"detailedroute__antenna__violating__nets": 0}',
                                  '{"detailedroute__route__drc_errors": 2.5, '
                                  '"detailedroute__antenna__violating__nets": 0}'])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(FlowReportError):
        route_violations(text)


def test_disagreement_with_the_flows_own_worst_slack_fails(tmp_path):
    final = FINAL_JSON.replace('"finish__timing__setup__ws": -1.2345', '"finish__timing__setup__ws": -1.3000')
    with pytest.raises(FlowReportError, match="differs"):
        figures(*run_folders(tmp_path, final=final))


def test_final_metrics_without_hold_fail(tmp_path):
    final = FINAL_JSON.replace('\t"finish__timing__hold__ws": 0.08,\n', "")
    with pytest.raises(FlowReportError, match="finish__timing__hold__ws"):
        figures(*run_folders(tmp_path, final=final))


def test_command_line_fails_without_figures(tmp_path, capsys):
    reports, logs, results = run_folders(tmp_path, route=None)
    assert flow_report.main(["--reports", str(reports), "--logs", str(logs), "--results", str(results)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "5_2_route.json" in captured.err


# ---- each step's CPU time (comment lines, no row) ---------------------------------------------------------------------
def test_step_cpu_known_answer():
    # user + sys: user alone would read 701.25, sys alone 38.50
    assert step_cpu(STEP_LOG) == pytest.approx(739.75, abs=1e-9)
    assert step_cpu(SYNTH_LOG) == pytest.approx(43.42, abs=1e-9)


def test_step_costs_keep_each_step_apart(tmp_path):
    _, logs, _ = run_folders(tmp_path)
    assert step_costs(logs) == {"1_2_yosys": pytest.approx(43.42, abs=1e-9),
                                "5_2_route": pytest.approx(739.75, abs=1e-9)}


@pytest.mark.parametrize("text", [
    "[INFO DRT-0198] Complete detail routing.\n",                                            # no CPU line
    STEP_LOG + STEP_LOG,                                                                      # two of them
    STEP_LOG.replace("user 701.25", "user 7O1.25"),                                           # not a number
    STEP_LOG.replace("user 701.25 sys 38.50", "user 701.25 38.50"),                           # sys missing
])
def test_garbled_step_log_fails(text):
    with pytest.raises(FlowReportError):
        step_cpu(text)


def test_command_line_fails_without_step_logs(tmp_path, capsys):
    reports, logs, results = run_folders(tmp_path, steps={})
    assert flow_report.main(["--reports", str(reports), "--logs", str(logs), "--results", str(results)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no step log" in captured.err


def test_command_line_fails_on_a_garbled_step_log(tmp_path, capsys):
    reports, logs, results = run_folders(tmp_path, steps={"4_1_cts.log": "CPU time: user x sys 1.0 (9%)\n"})
    assert flow_report.main(["--reports", str(reports), "--logs", str(logs), "--results", str(results)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "4_1_cts.log" in captured.err
