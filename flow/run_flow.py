import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "ones_counter"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# REPORT READING
def number(value, name):
    if isinstance(value, bool):
        raise FlowError(f"{name}: {value!r} is not a number")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise FlowError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise FlowError(f"{name}: {value!r} is not finite")
    return result


def count(value, name):
    result = number(value, name)
    if result < 0 or result != int(result):
        raise FlowError(f"{name}: {value!r} is not a count")
    return int(result)


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    return metrics[key]


def route_violations(metrics):
    # Violations are the DRC errors left by the last detailed-route pass plus the nets that fail the
    # antenna check run after it. Fill cells are in place before routing, so the count covers them.
    drc = count(metric(metrics, "detailedroute__route__drc_errors"), "route DRC errors")
    antenna = count(metric(metrics, "detailedroute__antenna__violating__nets"), "antenna violations")
    return drc + antenna


def worst_slacks(report):
    slacks = []
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} (\S+)\s*$", report, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {check}' line, found {len(found)}")
        slacks.append(number(found[0], f"worst slack {check}"))
    return tuple(slacks)


def worst_over_corners(reports):
    if not reports:
        raise FlowError("no corner reports")
    slacks = [worst_slacks(report) for report in reports.values()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


# FLOW
def run_flow(work, flow_home):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # Yosys's abc hangs under a long TMPDIR where TERM is unset or dumb.
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise FlowError(f"the flow stopped with code {done.returncode}, see {work / 'flow.log'}")


def corner_report(work, flow_home, corner):
    # Each corner is timed in its own OpenSTA session on the final database, with that corner's
    # Liberty, the flow's final SPEF (OpenRCX, one nominal RC corner, used at both) and
    # constraint.sdc, whose 5 % derate applies to setup and hold alike. The figures are its
    # report_worst_slack -max and -min.
    results = work / "results" / PLATFORM / DESIGN / "base"
    inputs = {
        "CORNER_LIBERTY": Path(flow_home) / "platforms" / PLATFORM / "lib" / LIBERTY[corner],
        "FINAL_ODB": results / "6_final.odb",
        "FINAL_SPEF": results / "6_final.spef",
        "CORNER_SDC": FLOW / "constraint.sdc",
    }
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    environment = dict(os.environ, **{name: str(path) for name, path in inputs.items()})
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "corner_slack.tcl")],
                          cwd=work, env=environment, capture_output=True, text=True)
    log = work / f"sta_{corner}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise FlowError(f"OpenSTA at the {corner} corner stopped with code {done.returncode}, see {log}")
    return done.stdout


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work, flow_home)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations(read_metrics(logs / "5_2_route.json"))
    final = read_metrics(logs / "6_report.json")
    cells = count(metric(final, "finish__design__instance__count__stdcell"), "cells")
    cell_area = number(metric(final, "finish__design__instance__area__stdcell"), "cell area")
    core_area = number(metric(final, "finish__design__core__area"), "core area")

    reports = {corner: corner_report(work, flow_home, corner) for corner in LIBERTY}
    setup, hold = worst_over_corners(reports)
    per_corner = {corner: worst_slacks(report) for corner, report in reports.items()}

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in per_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"core_area_um2 = {core_area:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
