# ------------------------------------------------------------------------------------------------------------------
# flow_report.py   the flow bench's figures from the flow's reports
# ------------------------------------------------------------------------------------------------------------------
"""The stock flow's figures for the `flow` bench, read from the flow's own reports (flow/run.sh).

- Slack: each corner's worst setup and hold slack after detailed routing and extraction, from 6_corners.rpt, which
  the flow's final step writes (flow/corners.tcl) beside its stock report. Lines read:
      corner <name> <setup|hold> worst_slack <ns>
  Every corner of CORNERS must be there with both checks; a name and check given twice keeps the worse (smaller)
  slack. The worst of the corners must equal the flow's own metrics of the same step (6_report.json,
  finish__timing__setup__ws and finish__timing__hold__ws) within 1 ps, or the two reports disagree and nothing is
  printed.
- Route violations: the detailed router's DRC count at its last iteration (5_2_route.json,
  detailedroute__route__drc_errors) plus the nets that still break the antenna rule after its repair
  (detailedroute__antenna__violating__nets, same file). Each key must be present.
- Derate: the on-chip-variation derate that every step timed with, in %, from the SDC that the flow wrote for each
  step (1_synth.sdc ... 6_final.sdc): the least of (1 - early) and (late - 1) over cell and net delays and over the
  steps. A step's SDC with no global derate for a delay type counts as 0 %.

- Cost: each step's CPU time (user + sys, its tool and the threads it started) from the line that the flow's
  time wrapper ends every step's log with,
      Elapsed time: 0:43.83[h:]min:sec. CPU time: user 42.35 sys 1.07 (99%). Peak memory: 113480KB.
  printed as comment lines (`# cpu <step> <s>`) ahead of the figures, and their sum; no row reads them. A step's log
  with no such line, or with two, fails like a missing report.

Any missing file, missing entry or line that starts like one of these but does not parse raises FlowReportError;
the command line then exits 1 and prints no figure.
"""

from __future__ import annotations

import argparse
import json
import math
import re
import shlex
import sys
from pathlib import Path

__all__ = ["FlowReportError", "corner_slacks", "route_violations", "derate_pct", "stage_derates", "figures",
           "step_cpu", "step_costs", "STAGE_SDCS", "CORNERS"]

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# the SDC that each step of the flow wrote and the next one read: synthesis, floorplan, placement, clock tree,
# routing, final
STAGE_SDCS = ("1_synth.sdc", "2_floorplan.sdc", "3_place.sdc", "4_cts.sdc", "5_route.sdc", "6_final.sdc")
AGREE_NS = 1e-3
INFINITE_NS = 1e20  # OpenSTA's worst slack when no path is constrained


class FlowReportError(ValueError):
    """A flow report is missing, incomplete or garbled."""


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text!r} is not finite")
    return value


def corner_slacks(text: str, corners=CORNERS) -> dict[tuple[str, str], float]:
    """{(corner, check): worst slack in ns} from 6_corners.rpt; the worse of repeated entries."""
    found: dict[tuple[str, str], float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("corner "):
            continue
        fields = line.split()
        if len(fields) != 5 or fields[3] != "worst_slack" or fields[2] not in CHECKS:
            raise FlowReportError(f"6_corners.rpt line {number}: cannot read {line!r}")
        slack = _number(fields[4], f"6_corners.rpt line {number}")
        if abs(slack) >= INFINITE_NS:
            raise FlowReportError(f"6_corners.rpt line {number}: no constrained path ({line!r})")
        key = (fields[1], fields[2])
        found[key] = min(slack, found.get(key, slack))
    missing = [f"{c} {k}" for c in corners for k in CHECKS if (c, k) not in found]
    if missing:
        raise FlowReportError(f"6_corners.rpt: no worst slack for {', '.join(missing)}")
    return {key: found[key] for key in ((c, k) for c in corners for k in CHECKS)}


def _metrics(text: str, name: str) -> dict:
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{name}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{name}: not a table of metrics")
    return data


def _metric(data: dict, key: str, name: str) -> float:
    if key not in data:
        raise FlowReportError(f"{name}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{name}: {key} = {value!r} is not a number")
    if not math.isfinite(value):
        raise FlowReportError(f"{name}: {key} = {value!r} is not finite")
    return float(value)


def check_against_flow(slacks: dict[tuple[str, str], float], final_metrics_text: str) -> None:
    """The worst over the corners must be the flow's own worst slack of the final step."""
    data = _metrics(final_metrics_text, "6_report.json")
    for check in CHECKS:
        own = _metric(data, f"finish__timing__{check}__ws", "6_report.json")
        worst = min(value for (corner, kind), value in slacks.items() if kind == check)
        if abs(own - worst) > AGREE_NS:
            raise FlowReportError(f"6_corners.rpt's worst {check} slack {worst:.4f} ns differs from the flow's "
                                  f"finish__timing__{check}__ws {own:.4f} ns")


def route_violations(route_metrics_text: str) -> int:
    """DRC violations left by the detailed router plus nets still breaking the antenna rule."""
    data = _metrics(route_metrics_text, "5_2_route.json")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = _metric(data, key, "5_2_route.json")
        if value < 0 or value != int(value):
            raise FlowReportError(f"5_2_route.json: {key} = {value!r} is not a count")
        total += int(value)
    return total


_DERATE_FLAGS = {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check", "-data", "-clock", "-rise", "-fall"}


def stage_derates(sdc_text: str, name: str = "SDC") -> dict[tuple[str, str], float]:
    """{(cell|net, early|late): factor} of the global set_timing_derate lines in one SDC (1.0 where none)."""
    factors = {(kind, side): 1.0 for kind in ("cell", "net") for side in ("early", "late")}
    for number, line in enumerate(sdc_text.splitlines(), 1):
        stripped = line.strip()
        if not stripped.startswith("set_timing_derate"):
            continue
        where = f"{name} line {number}"
        try:
            words = shlex.split(stripped.split("#", 1)[0])
        except ValueError:
            raise FlowReportError(f"{where}: cannot read {line!r}") from None
        if words[0] != "set_timing_derate":
            raise FlowReportError(f"{where}: cannot read {line!r}")
        flags = [w for w in words[1:] if re.match(r"-[a-z]", w)]
        rest = [w for w in words[1:] if w not in flags]
        unknown = [f for f in flags if f not in _DERATE_FLAGS]
        if unknown or len(rest) < 1:
            raise FlowReportError(f"{where}: cannot read {line!r}")
        factor = _number(rest[0], where)
        if len(rest) > 1:
            continue  # on named cells or nets only: not global
        if "-cell_check" in flags or ("-data" in flags) != ("-clock" in flags):
            continue  # timing checks only, or one of data and clock paths: not every delay
        sides = [s for s in ("early", "late") if f"-{s}" in flags]
        if len(sides) != 1:
            raise FlowReportError(f"{where}: neither -early nor -late, or both: {line!r}")
        if ("-rise" in flags) != ("-fall" in flags):
            continue  # one edge only: not every delay
        kinds = [k for k in ("cell", "net") if f"-{k}_delay" in flags] or ["cell", "net"]
        for kind in kinds:
            factors[(kind, sides[0])] = factor
    return factors


def derate_pct(sdc_texts: dict[str, str]) -> float:
    """Least derate margin, in %, over cell and net delays, early and late, and every step's SDC."""
    if not sdc_texts:
        raise FlowReportError("no SDC to read a derate from")
    margins = []
    for name, text in sdc_texts.items():
        for (kind, side), factor in stage_derates(text, name).items():
            margins.append((1.0 - factor) * 100.0 if side == "early" else (factor - 1.0) * 100.0)
    return max(0.0, min(margins))


_CPU_LINE = re.compile(r"\bCPU time: user (\S+) sys (\S+) ")


def step_cpu(log_text: str, name: str = "log") -> float:
    """CPU seconds (user + sys) of one step, from the time wrapper's line at the end of its log."""
    found = [line for line in log_text.splitlines() if "CPU time:" in line]
    if len(found) != 1:
        raise FlowReportError(f"{name}: {len(found)} lines with the step's CPU time, not 1")
    match = _CPU_LINE.search(found[0])
    if not match:
        raise FlowReportError(f"{name}: cannot read {found[0]!r}")
    user = _number(match.group(1), f"{name} (user)")
    system = _number(match.group(2), f"{name} (sys)")
    if user < 0 or system < 0:
        raise FlowReportError(f"{name}: a negative CPU time in {found[0]!r}")
    return user + system


def step_costs(logs: Path) -> dict[str, float]:
    """{step: CPU seconds} over every step's log in the flow's log folder, in the flow's order (their names)."""
    paths = sorted(logs.glob("[0-9]_*.log"))
    if not paths:
        raise FlowReportError(f"no step log in {logs}")
    return {path.stem: step_cpu(_read(path), path.name) for path in paths}


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}") from None


def figures(reports: Path, logs: Path, results: Path) -> dict[str, float | int]:
    """Every figure of the `flow` bench from one run's report, log and result folders."""
    slacks = corner_slacks(_read(reports / "6_corners.rpt"))
    check_against_flow(slacks, _read(logs / "6_report.json"))
    out: dict[str, float | int] = {}
    for corner in CORNERS:
        for check in CHECKS:
            out[f"{check}_{corner}_ns"] = slacks[(corner, check)]
    out["route_violations"] = route_violations(_read(logs / "5_2_route.json"))
    out["derate_pct"] = derate_pct({name: _read(results / name) for name in STAGE_SDCS})
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n", 1)[0])
    parser.add_argument("--reports", type=Path, required=True, help="the flow's reports/PLATFORM/DESIGN/VARIANT")
    parser.add_argument("--logs", type=Path, required=True, help="the flow's logs/PLATFORM/DESIGN/VARIANT")
    parser.add_argument("--results", type=Path, required=True, help="the flow's results/PLATFORM/DESIGN/VARIANT")
    args = parser.parse_args(argv)
    try:
        costs = step_costs(args.logs)
        found = figures(args.reports, args.logs, args.results)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for step, seconds in costs.items():
        print(f"# cpu {step} {seconds:.1f} s")
    print(f"# cpu every step {sum(costs.values()):.1f} s")
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
