#!/usr/bin/env python3
# ----------------------------------------------------------------------
#  flow_figures.py Slack, routing and area figures of the flow
# ----------------------------------------------------------------------
"""Print the control logic's flow figures from one run of flow/run.sh.

    python3 scripts/flow_figures.py WORK_DIR

Reads WORK_DIR/timing_slow.txt and timing_fast.txt (flow/report.tcl) and the
detailed router's log and violation report, and prints the worst setup and hold
slack of the two corners, the worst clock-gating setup and hold slack at each
corner, the violations left after routing and the core area as "name = number"
lines. A missing or garbled report stops it with exit 1.
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "core_area_um2")
PIN_KEY = re.compile(r"pin_(setup|hold)_ns_\w+$")
GATING_KEY = re.compile(r"gating_(setup|hold)_ns_(\w+)$")
GATING_CHECKS = ("setup", "hold")
ORFS_DIR = Path("ihp-sg13g2") / "sevnblram_ctrl" / "base"


class ReportError(Exception):
    """A flow report that is missing or cannot be read."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise ReportError(f"cannot read {path}: {err}") from err


def read_timing(path, corner):
    """Figures of one corner's timing report, checked for completeness."""
    figures, named = {}, None
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match is None:
            raise ReportError(f"{path}:{number}: cannot read '{line}'")
        key, value = match.groups()
        if key == "corner":
            named = value
            continue
        if key in figures:
            raise ReportError(f"{path}:{number}: {key} given twice")
        try:
            figures[key] = float(value)
        except ValueError as err:
            raise ReportError(f"{path}:{number}: {key} is '{value}', not a number") from err
        if not math.isfinite(figures[key]):
            raise ReportError(f"{path}:{number}: {key} is {value}")
    if named != corner:
        raise ReportError(f"{path}: names corner '{named}', expected '{corner}'")
    missing = [k for k in TIMING_KEYS if k not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}; the timing run did not finish")
    return figures


def read_gating(figures, path):
    """Worst enable slack of the clock gates, {"setup": s, "hold": s}.

    The report gives gating_gates = N and, for each of the N gates, one
    gating_setup_ns_GATE and one gating_hold_ns_GATE line.
    """
    if "gating_gates" not in figures:
        raise ReportError(f"{path}: no clock-gating section (gating_gates); the timing run "
                          "did not time the clock gates' enables")
    count = figures["gating_gates"]
    slacks = {check: {} for check in GATING_CHECKS}
    for key, value in figures.items():
        match = GATING_KEY.fullmatch(key)
        if match:
            slacks[match.group(1)][match.group(2)] = value
        elif key.startswith("gating_") and key != "gating_gates":
            raise ReportError(f"{path}: cannot read clock-gating figure '{key}'")
    gates = set(slacks["setup"]) | set(slacks["hold"])
    if count < 1 or count != int(count) or len(gates) != count:
        raise ReportError(f"{path}: the clock-gating section lists {len(gates)} gates "
                          f"against gating_gates = {count:g}")
    for check in GATING_CHECKS:
        missing = sorted(gates - set(slacks[check]))
        if missing:
            raise ReportError(f"{path}: no {check} slack for clock gate {', '.join(missing)}")
    return {check: min(slacks[check].values()) for check in GATING_CHECKS}


def read_route(log_path, drc_path):
    """Violations left after detailed routing, from the log and the DRC report."""
    log = read(log_path)
    if "Complete detail routing" not in log:
        raise ReportError(f"{log_path}: detailed routing did not complete")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise ReportError(f"{log_path}: no 'Number of violations' line")
    violations = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", read(drc_path), re.M))
    if listed != violations:
        raise ReportError(f"{drc_path} lists {listed} violations, the log says {violations}")
    return violations


def figures(work):
    work = Path(work)
    corners = {c: read_timing(work / f"timing_{c}.txt", c) for c in CORNERS}
    gating = {c: read_gating(corners[c], work / f"timing_{c}.txt") for c in CORNERS}
    areas = {corners[c]["core_area_um2"] for c in CORNERS}
    if len(areas) != 1:
        raise ReportError(f"core area differs between the corners: {sorted(areas)}")
    result = {
        "setup_slack_ns": min(corners[c]["setup_slack_ns"] for c in CORNERS),
        "hold_slack_ns": min(corners[c]["hold_slack_ns"] for c in CORNERS),
        "route_violations": read_route(work / "logs" / ORFS_DIR / "5_2_route.log",
                                       work / "reports" / ORFS_DIR / "5_route_drc.rpt"),
        "core_area_um2": areas.pop(),
    }
    # Clock gates' enables: the worst gate at each corner
    for corner in CORNERS:
        for check in GATING_CHECKS:
            result[f"gating_{check}_{corner}_ns"] = gating[corner][check]
    # Pin setup and hold for the datasheet: the larger of the two corners
    pins = sorted({k for c in CORNERS for k in corners[c] if PIN_KEY.match(k)})
    for key in pins:
        result[key] = max(corners[c].get(key, -math.inf) for c in CORNERS)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: flow_figures.py WORK_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except ReportError as err:
        print(f"flow_figures: error: {err}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
