"""Figures of the control logic's OpenROAD flow, read from the flow's own reports and metrics files."""

import json
import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "sky130hd"
DESIGN = "kuslo_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")

# The worst slack of the two corners must match the flow's own metric to within the report's rounding.
METRIC_TOLERANCE_NS = 0.001

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def folders(work):
    """The flow's logs, reports and results folders under WORK_HOME."""
    work = Path(work)
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {name: work / name / tail for name in ("logs", "reports", "results")}


def run_flow(work, log):
    """Runs flow/run.sh into work, its output into log."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["bash", str(RUN_SCRIPT), str(work)], stdout=handle,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise FlowError(f"cannot run {RUN_SCRIPT}: {error}") from None
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"{RUN_SCRIPT.name} exited with {done.returncode}, see {log}:\n{tail}")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text(errors="replace")


# metrics
def read_metrics(path):
    """One stage's metrics file (logs/.../N_stage.json) as a dict.

    detail_route.tcl checks antennas twice and writes each count twice. JSON keeps a repeated key's
    last value, which is the count left at the end."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"cannot read {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"cannot read {path}: not a JSON object")
    return metrics


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {key} is {value!r}, not a number")
    return value


def count(metrics, key, source):
    value = metric(metrics, key, source)
    if value != int(value) or value < 0:
        raise FlowError(f"{source}: {key} is {value!r}, not a count")
    return int(value)


def route_violations(metrics, source):
    """Detailed-route DRC violations and antenna violations left after the last routing pass."""
    drc = count(metrics, "detailedroute__route__drc_errors", source)
    antenna = count(metrics, "detailedroute__antenna__violating__nets", source)
    return drc + antenna


# reports
def sections(text, source):
    """Title and body of each section of a report written in the flow's style (a rule of '=', the
    title, a rule of '-', then the body up to the next rule of '=')."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if re.fullmatch(r"={20,}", lines[index].strip()):
            if index + 2 >= len(lines) or not re.fullmatch(r"-{20,}", lines[index + 2].strip()):
                raise FlowError(f"{source}: section heading at line {index + 1} is incomplete")
            title = lines[index + 1].strip()
            end = index + 3
            while end < len(lines) and not re.fullmatch(r"={20,}", lines[end].strip()):
                end += 1
            if title in found:
                raise FlowError(f"{source}: section '{title}' appears twice")
            found[title] = "\n".join(lines[index + 3:end])
            index = end
        else:
            index += 1
    return found


def group_slacks(body, source):
    """The table of report_checks -format slack_only: the worst slack of each path group."""
    rows = [line.rstrip() for line in body.splitlines() if line.strip()]
    if len(rows) < 3 or rows[0].split() != ["Group", "Slack"] or not re.fullmatch(r"-+", rows[1].strip()):
        raise FlowError(f"{source}: no slack table")
    slacks = {}
    for row in rows[2:]:
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", row)
        if not match:
            raise FlowError(f"{source}: cannot read '{row}'")
        group, value = match.group(1), float(match.group(2))
        if group in slacks:
            raise FlowError(f"{source}: group '{group}' appears twice")
        slacks[group] = value
    return slacks


def corner_slacks(text, source):
    """Worst setup (max) and hold (min) slack at each corner, over every path group."""
    worst = {}
    for title, body in sections(text, source).items():
        match = re.search(r"report_checks -path_delay (max|min) -scenes (\S+) .*-format slack_only", title)
        if not match:
            continue
        side, corner = match.groups()
        if (corner, side) in worst:
            raise FlowError(f"{source}: two slack tables for {side} at {corner}")
        worst[(corner, side)] = min(group_slacks(body, f"{source}, {title}").values())
    for corner in CORNERS:
        for side in ("max", "min"):
            if (corner, side) not in worst:
                raise FlowError(f"{source} has no slack table for {side} paths at the {corner} corner")
    return worst


def reset_slacks(text, source):
    """Recovery and removal slack on the reference domain's synchronised reset at each corner, the
    'asynchronous' group of the slack tables that corner_report.tcl writes for ref_rst_n."""
    found = {}
    for title, body in sections(text, source).items():
        match = re.fullmatch(r"finish ref_rst_n (recovery|removal) at (\S+)", title)
        if not match:
            continue
        check, corner = match.groups()
        groups = group_slacks(body, f"{source}, {title}")
        if "asynchronous" not in groups:
            raise FlowError(f"{source}, {title}: no recovery or removal path")
        found[(corner, check)] = groups["asynchronous"]
    for corner in CORNERS:
        for check in ("recovery", "removal"):
            if (corner, check) not in found:
                raise FlowError(f"{source} has no {check} slack on ref_rst_n at the {corner} corner")
    return found


def check_worst(slacks, metrics, source):
    """The worse corner must give the flow's own finish worst slack, so both read one timing."""
    for side, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        flow_worst = metric(metrics, key, source)
        corner_worst = min(slacks[(corner, side)] for corner in CORNERS)
        if abs(flow_worst - corner_worst) > METRIC_TOLERANCE_NS:
            raise FlowError(f"the corners' worst {side} slack {corner_worst} ns disagrees with {key} = "
                            f"{flow_worst} ns in {source}")


def typical_power_mw(text, source):
    """Total power of report_power at the typical library, in mW."""
    if not re.search(r"^Corner: typical\b", text, re.MULTILINE):
        raise FlowError(f"{source} does not name the typical corner")
    totals = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$",
                        text, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"{source} has {len(totals)} power totals, not one")
    watts = float(totals[0][3])
    if not math.isfinite(watts) or watts <= 0:
        raise FlowError(f"{source}: total power {watts} W")
    return watts * 1e3


# the figures
def figures(work):
    """The flow's figures, each from the report or metrics file that the flow wrote."""
    places = folders(work)
    route_json = places["logs"] / "5_2_route.json"
    finish_json = places["logs"] / "6_report.json"
    corner_report = places["reports"] / "6_finish_corners.rpt"
    power_report = places["reports"] / "6_power_typical.rpt"

    route = read_metrics(route_json)
    finish = read_metrics(finish_json)
    report = read_text(corner_report)
    slacks = corner_slacks(report, corner_report)
    check_worst(slacks, finish, finish_json)
    resets = reset_slacks(report, corner_report)

    return {
        "route_violations": route_violations(route, route_json),
        "setup_slack_slow_ns": slacks[("slow", "max")],
        "hold_slack_slow_ns": slacks[("slow", "min")],
        "setup_slack_fast_ns": slacks[("fast", "max")],
        "hold_slack_fast_ns": slacks[("fast", "min")],
        "reset_recovery_slack_slow_ns": resets[("slow", "recovery")],
        "reset_removal_slack_slow_ns": resets[("slow", "removal")],
        "reset_recovery_slack_fast_ns": resets[("fast", "recovery")],
        "reset_removal_slack_fast_ns": resets[("fast", "removal")],
        "power_mw": typical_power_mw(read_text(power_report), power_report),
        "core_area_um2": metric(finish, "finish__design__core__area", finish_json),
        "cells": count(finish, "finish__design__instance__count__stdcell", finish_json),
    }
