"""Reads the reports of rx_ctrl's OpenROAD flow (ORFS, flow/config.mk) into the bench's figures.

Measurement code of the bench `flow` (signoff/benches/flow.toml, run by flow/flow.py); tested by
tests/test_flow_report.py on report excerpts in tests/cases/flow/.

Sources, all written by the flow itself in its last run:
- per-corner slack: REPORTS_DIR/6_corner_slack.rpt, written in ORFS's final report step by
  flow/final_corners.tcl: for each corner of CORNERS a section "corner NAME path_delay max|min"
  followed by OpenSTA's report_checks of that corner alone (the worst path of each path group, each
  with its "Corner:" line and its "slack (MET)" or "slack (VIOLATED)" line);
- routing violations: the detailed route step's metrics, LOG_DIR/5_2_route.json
  (detailedroute__route__drc_errors, detailedroute__antenna__violating__nets);
- cell count and core area: the final report step's metrics, LOG_DIR/6_report.json;
- derate and ckw's period: the SDC that the flow carried to its end, RESULTS_DIR/6_final.sdc
  (as OpenSTA's write_sdc writes it).

Every reader raises FlowReportError on a missing file, a missing corner or check, or a line it cannot
read; nothing is ever taken as zero.
"""
import json
import math
import re
from pathlib import Path


class FlowReportError(Exception):
    """A report of the flow is missing, incomplete or cannot be read."""


def _text(path):
    p = Path(path)
    if not p.is_file():
        raise FlowReportError(f"missing flow report {p}")
    text = p.read_text(errors="replace")
    if not text.strip():
        raise FlowReportError(f"empty flow report {p}")
    return text


_SECTION = re.compile(r"^corner (\S+) path_delay (max|min)\s*$")
_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
_CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
_PATH_TYPE = re.compile(r"^Path Type:\s*(max|min)\s*$")


def parse_corner_slacks(text, corners=("slow", "fast")):
    """{corner: {"max": worst setup slack, "min": worst hold slack}} in ns from 6_corner_slack.rpt.

    Each wanted corner must have both sections, each section at least one path, each path a slack
    line whose sign agrees with MET / VIOLATED, and every path's Corner and Path Type lines must name
    the section's corner and check."""
    sections = {}
    current = None
    for line in text.splitlines():
        m = _SECTION.match(line)
        if m:
            current = (m.group(1), m.group(2))
            if current in sections:
                raise FlowReportError(f"section corner {current[0]} path_delay {current[1]} twice")
            sections[current] = {"slacks": [], "corners": [], "types": [], "nopath": False}
            continue
        if line.startswith("rst_n bound"):
            current = None
            continue
        if current is None:
            continue
        sec = sections[current]
        if line.strip() == "No paths found.":
            sec["nopath"] = True
            continue
        m = _CORNER.match(line)
        if m:
            sec["corners"].append(m.group(1))
            continue
        m = _PATH_TYPE.match(line)
        if m:
            sec["types"].append(m.group(1))
            continue
        if "slack (" in line:
            m = _SLACK.match(line)
            if not m:
                raise FlowReportError(f"unreadable slack line: {line.strip()!r}")
            value = float(m.group(1))
            if not math.isfinite(value):
                raise FlowReportError(f"slack is not a number: {line.strip()!r}")
            if (m.group(2) == "VIOLATED") != (value < 0):
                raise FlowReportError(f"slack sign disagrees with its verdict: {line.strip()!r}")
            sec["slacks"].append(value)

    out = {}
    for corner in corners:
        out[corner] = {}
        for delay in ("max", "min"):
            sec = sections.get((corner, delay))
            if sec is None:
                raise FlowReportError(f"no {delay} section for corner {corner}")
            if sec["nopath"] or not sec["slacks"]:
                raise FlowReportError(f"no timed path for corner {corner} path_delay {delay}")
            if len(sec["corners"]) != len(sec["slacks"]) or any(c != corner for c in sec["corners"]):
                raise FlowReportError(f"paths of section {corner}/{delay} name corners {sec['corners']}")
            if len(sec["types"]) != len(sec["slacks"]) or any(t != delay for t in sec["types"]):
                raise FlowReportError(f"paths of section {corner}/{delay} have path types {sec['types']}")
            out[corner][delay] = min(sec["slacks"])
    return out


def worst_slacks(per_corner):
    """(setup, hold, setup corner, hold corner): the smallest max and min slack over the corners."""
    if not per_corner:
        raise FlowReportError("no corner")
    setup_corner = min(per_corner, key=lambda c: per_corner[c]["max"])
    hold_corner = min(per_corner, key=lambda c: per_corner[c]["min"])
    return (per_corner[setup_corner]["max"], per_corner[hold_corner]["min"], setup_corner, hold_corner)


def _sdc_commands(text):
    """The SDC's commands with continuation lines joined and comments dropped."""
    joined = re.sub(r"\\\n", " ", text)
    return [ln.strip() for ln in joined.splitlines() if ln.strip() and not ln.strip().startswith("#")]


_NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def parse_sdc_derate(text):
    """The derate in percent: the smallest of (1 - early) and (late - 1) over cell and net delays.

    Each of early/late x cell_delay/net_delay must be set by some set_timing_derate line; a line that
    names neither -cell_delay nor -net_delay sets both (OpenSTA's default)."""
    found = {}
    for cmd in _sdc_commands(text):
        if not cmd.startswith("set_timing_derate"):
            continue
        words = cmd.split()
        nums = [w for w in words[1:] if re.fullmatch(_NUM, w)]
        if len(nums) != 1:
            raise FlowReportError(f"unreadable derate line: {cmd!r}")
        value = float(nums[0])
        if "-early" in words and "-late" not in words:
            sides = ["early"]
        elif "-late" in words and "-early" not in words:
            sides = ["late"]
        else:
            raise FlowReportError(f"derate line names no single side: {cmd!r}")
        kinds = [k for k in ("cell_delay", "net_delay") if f"-{k}" in words] or ["cell_delay", "net_delay"]
        for side in sides:
            for kind in kinds:
                found.setdefault((side, kind), []).append(value)
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in found:
                raise FlowReportError(f"the SDC sets no {side} {kind} derate")
            for v in found[(side, kind)]:
                margins.append((1.0 - v) if side == "early" else (v - 1.0))
    pct = 100.0 * min(margins)
    return round(pct, 6)


def parse_sdc_period(text, clock="ckw"):
    """The period in ns of the clock named `clock` in the SDC's create_clock line."""
    periods = []
    for cmd in _sdc_commands(text):
        if not cmd.startswith("create_clock"):
            continue
        name = re.search(r"-name\s+\{?([^\s{}]+)\}?", cmd)
        if not name or name.group(1) != clock:
            continue
        m = re.search(r"-period\s+" + _NUM + r"(?:\s|$)", cmd)
        if not m:
            raise FlowReportError(f"unreadable create_clock line: {cmd!r}")
        periods.append(float(m.group(1)))
    if len(periods) != 1:
        raise FlowReportError(f"{len(periods)} create_clock lines for {clock} in the SDC")
    if not periods[0] > 0:
        raise FlowReportError(f"period of {clock} is {periods[0]}")
    return periods[0]


def _metric(metrics, key, source):
    if key not in metrics:
        raise FlowReportError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{source}: {key} = {value!r} is not a number")
    return value


def _json(path):
    text = _text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise FlowReportError(f"unreadable metrics {path}: {exc}") from exc
    if not isinstance(data, dict):
        raise FlowReportError(f"metrics {path} is not an object")
    return data


def parse_route_metrics(data, source="5_2_route.json"):
    """(drc errors, antenna-violating nets) after detailed routing, from the route step's metrics."""
    drc = _metric(data, "detailedroute__route__drc_errors", source)
    ant = _metric(data, "detailedroute__antenna__violating__nets", source)
    if drc < 0 or ant < 0 or drc != int(drc) or ant != int(ant):
        raise FlowReportError(f"{source}: violation counts {drc}, {ant} are not counts")
    return int(drc), int(ant)


def parse_final_metrics(data, source="6_report.json"):
    """(standard cells, core area um^2, merged worst setup, merged worst hold) from the final step."""
    cells = _metric(data, "finish__design__instance__count__stdcell", source)
    core = _metric(data, "finish__design__core__area", source)
    ws = _metric(data, "finish__timing__setup__ws", source)
    wh = _metric(data, "finish__timing__hold__ws", source)
    if cells <= 0 or core <= 0:
        raise FlowReportError(f"{source}: {cells} cells on {core} um^2")
    return int(cells), float(core), float(ws), float(wh)


def collect(work_home, corners=("slow", "fast"), platform="ihp-sg13g2", design="rx_ctrl", variant="base"):
    """Every figure of the bench from a flow's WORK_HOME; raises FlowReportError on anything missing."""
    work_home = Path(work_home)
    tail = Path(platform) / design / variant
    reports, logs, results = work_home / "reports" / tail, work_home / "logs" / tail, work_home / "results" / tail
    per_corner = parse_corner_slacks(_text(reports / "6_corner_slack.rpt"), corners)
    setup, hold, setup_corner, hold_corner = worst_slacks(per_corner)
    drc, antenna = parse_route_metrics(_json(logs / "5_2_route.json"), "5_2_route.json")
    cells, core, merged_ws, merged_wh = parse_final_metrics(_json(logs / "6_report.json"), "6_report.json")
    # ORFS's own merged worst slack of the same final step must agree with the corners' worst.
    for name, mine, merged in (("setup", setup, merged_ws), ("hold", hold, merged_wh)):
        if abs(mine - merged) > 0.005:
            raise FlowReportError(f"worst {name} slack of the corners {mine} differs from the flow's merged {merged}")
    sdc = _text(results / "6_final.sdc")
    return {
        "route_violations": drc + antenna,
        "route_drc_errors": drc,
        "antenna_violating_nets": antenna,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "setup_corner": setup_corner,
        "hold_corner": hold_corner,
        "per_corner": per_corner,
        "derate_pct": parse_sdc_derate(sdc),
        "period_ns": parse_sdc_period(sdc, "ckw"),
        "cells": cells,
        "core_area_um2": core,
    }
