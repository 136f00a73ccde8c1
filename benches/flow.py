#!/usr/bin/env python3
"""flow: the logic alnorm_ctrl through the kit's stock OpenROAD flow, and its final figures.

A command bench of the sign-off run (no_corners: the flow runs once and times its own slow and
fast corners). It runs flow/run.sh (ORFS for ihp-sg13g2, synthesis to the routed layout, then
flow/sta.tcl at each corner on a fresh extraction with the committed SDC and its 5 % derate),
reads the reports and prints:
  route_violations = N   detailed-route DRC violations (ORFS's route metrics, checked against
                         its DRC report) + nets breaking the antenna rule on the final layout +
                         pins over max slew, capacitance or fanout, the worse corner's of each
  setup_slack_ns = X     worst setup slack (every path group), the worse of slow and fast
  hold_slack_ns = Y      worst hold slack, the worse of slow and fast
and, for the record, each corner's slacks, the parts of route_violations, the cell count and
area (fillers aside) and the run time. A report that is missing, garbled or incomplete, a
constraint fault (check_setup) or a failed flow step exits non-zero.
Usage: python3 benches/flow.py [--read WORK] (--read: only read the reports of an earlier run).
"""
import json
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("slow", "fast")
STAGE = os.path.join("ihp-sg13g2", "alnorm_ctrl", "base")   # ORFS's PLATFORM/NICKNAME/VARIANT
# a slack this large is OpenSTA's 'no path' (INF), never a measured one
NO_PATH_NS = 1e6

_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
_TAGGED = re.compile(r"^(alnorm_corner|alnorm_check_setup|alnorm_electrical|alnorm_antenna_nets)"
                     r"(?: (.*))?$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: {text!r} is no number") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise ValueError(f"{what}: {text!r} is no measured slack (no path timed?)")
    return value


def _count(text, what):
    if not re.fullmatch(r"\d+", text or ""):
        raise ValueError(f"{what}: {text!r} is no count")
    return int(text)


def read_sta(text, corner):
    """One corner's figures from flow/sta.tcl's log: setup and hold slack (ns), electrical
    violations (slew + capacitance + fanout) and antenna nets. Every line must be there once; a
    log of another corner, an unclean check_setup or an unreadable value raises ValueError."""
    seen = {}
    for line in text.splitlines():
        line = line.strip()
        m = _SLACK.match(line)
        if m:
            key, value = "setup" if m.group(1) == "max" else "hold", m.group(2)
        else:
            m = _TAGGED.match(line)
            if not m:
                continue
            key, value = m.group(1), (m.group(2) or "").strip()
        if key in seen:
            raise ValueError(f"{corner}: '{key}' reported twice")
        seen[key] = value
    missing = [k for k in ("alnorm_corner", "alnorm_check_setup", "setup", "hold",
                           "alnorm_electrical", "alnorm_antenna_nets") if k not in seen]
    if missing:
        raise ValueError(f"{corner}: report lacks {', '.join(missing)}")
    if seen["alnorm_corner"] != corner:
        raise ValueError(f"report of corner {seen['alnorm_corner']!r} read as {corner!r}")
    if _count(seen["alnorm_check_setup"], f"{corner} check_setup") != 0:
        raise ValueError(f"{corner}: check_setup found unconstrained endpoints or clock faults")
    parts = seen["alnorm_electrical"].split()
    if len(parts) != 3:
        raise ValueError(f"{corner}: electrical line {seen['alnorm_electrical']!r} is not three counts")
    return {
        "setup": _number(seen["setup"], f"{corner} setup slack"),
        "hold": _number(seen["hold"], f"{corner} hold slack"),
        "electrical": sum(_count(p, f"{corner} electrical") for p in parts),
        "antenna": _count(seen["alnorm_antenna_nets"], f"{corner} antenna nets"),
    }


def read_route(metrics_text, drc_text):
    """Detailed-route DRC violations: ORFS's metric detailedroute__route__drc_errors, which must
    match the count of entries in the router's DRC report (empty when clean)."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as err:
        raise ValueError(f"route metrics are no JSON: {err}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"route metrics lack a count of DRC errors (found {value!r})")
    lines = [ln for ln in drc_text.splitlines() if ln.strip()]
    entries = sum(1 for ln in lines if ln.startswith("violation type:"))
    if lines and not lines[0].startswith("violation type:"):
        raise ValueError(f"DRC report starts with {lines[0]!r}, not a violation")
    if entries != value:
        raise ValueError(f"DRC report lists {entries} violations, the route metrics {value}")
    return value


def worst(per_corner, key):
    """The least value of key over the corners, and the corner that gives it."""
    if set(per_corner) != set(CORNERS):
        raise ValueError(f"need the corners {CORNERS}, have {sorted(per_corner)}")
    corner = min(sorted(per_corner), key=lambda c: per_corner[c][key])
    return per_corner[corner][key], corner


def read_design(metrics_text):
    """Cell count and cell area (um2) of the final layout, fillers aside, from ORFS's final
    metrics (6_report.json)."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as err:
        raise ValueError(f"final metrics are no JSON: {err}") from None
    cells = metrics.get("finish__design__instance__count__stdcell")
    area = metrics.get("finish__design__instance__area__stdcell")
    if not isinstance(cells, int) or cells <= 0 or not isinstance(area, (int, float)) or area <= 0:
        raise ValueError(f"final metrics lack the cell count or area ({cells!r}, {area!r})")
    return cells, float(area)


def figures(sta, drc_errors):
    """The printed figures from each corner's read_sta and the DRC count, in print order."""
    setup, _ = worst(sta, "setup")
    hold, _ = worst(sta, "hold")
    antenna = max(sta[c]["antenna"] for c in CORNERS)
    electrical = max(sta[c]["electrical"] for c in CORNERS)
    out = {
        "route_violations": drc_errors + antenna + electrical,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
    for c in CORNERS:
        out[f"setup_slack_{c}_ns"] = sta[c]["setup"]
        out[f"hold_slack_{c}_ns"] = sta[c]["hold"]
    out.update(drc_errors=drc_errors, antenna_nets=antenna, electrical_violations=electrical)
    return out


def _read(path):
    if not os.path.isfile(path):
        raise ValueError(f"missing report {path}")
    with open(path) as f:
        return f.read()


def read_work(work):
    """Every figure from the reports of a run in the folder work."""
    sta = {c: read_sta(_read(os.path.join(work, "sta", f"{c}.log")), c) for c in CORNERS}
    drc = read_route(_read(os.path.join(work, "logs", STAGE, "5_2_route.json")),
                     _read(os.path.join(work, "reports", STAGE, "5_route_drc.rpt")))
    out = figures(sta, drc)
    out["cells"], out["cell_area_um2"] = read_design(
        _read(os.path.join(work, "logs", STAGE, "6_report.json")))
    return out


def main(argv):
    if len(argv) == 2 and argv[0] == "--read":
        work, seconds = os.path.abspath(argv[1]), None
    elif not argv:
        sdir = os.environ.get("SIGNOFF_DIR")
        work = os.path.join(sdir, "orfs") if sdir else os.path.join(ROOT, "build", "flow")
        os.makedirs(work, exist_ok=True)
        log = os.path.join(work, "flow.log")
        start = time.monotonic()
        with open(log, "w") as f:
            rc = subprocess.call([os.path.join(ROOT, "flow", "run.sh"), work], cwd=ROOT,
                                 stdout=f, stderr=subprocess.STDOUT)
        seconds = time.monotonic() - start
        if rc != 0:
            with open(log) as f:
                sys.stderr.write("".join(f.readlines()[-40:]))
            print(f"flow: flow/run.sh failed (exit {rc}); log {log}", file=sys.stderr)
            return 1
    else:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        out = read_work(work)
    except ValueError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if seconds is not None:
        print(f"run_time_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
