#!/usr/bin/env python3
# ============================================================================
# seq_flow.py   sequencer through the stock flow, routed slack and DRC
# ============================================================================

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "dualslope_seq"
CONFIG = DESIGN / "config.mk"
CORNER_STA = DESIGN / "corner_sta.tcl"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGE = Path("sky130hd") / "dualslope_seq" / "base"
CORES = 2
CORNERS = ("slow", "fast")

DRC_METRIC = "detailedroute__route__drc_errors"
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
UNANNOTATED = re.compile(r"^unannotated loaded drivers (\d+)\s*$", re.M)
SETUP_CHECK = re.compile(r"^check_setup begin\n(.*?)^check_setup end$", re.M | re.S)


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def drc_violations(report, metrics):
    """Violations left by detailed routing.

    The report lists each violation as a 'violation type:' line followed by
    indented source and bbox lines, and is empty when routing is clean. The
    route stage's metric must give the same count."""
    report, metrics = Path(report), Path(metrics)
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")

    entries, boxes = 0, 0
    for number, line in enumerate(report.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif line[:1].isspace() and entries:
            boxes += line.strip().startswith("bbox")
        else:
            raise FlowError(f"{report}:{number}: unexpected line {line!r}")
    if boxes != entries:
        raise FlowError(f"{report}: {entries} violations but {boxes} bbox lines")

    try:
        metric = json.loads(metrics.read_text())[DRC_METRIC]
    except (ValueError, KeyError) as error:
        raise FlowError(f"{metrics}: no readable {DRC_METRIC} ({error})") from None
    if not isinstance(metric, int) or isinstance(metric, bool):
        raise FlowError(f"{metrics}: {DRC_METRIC} is {metric!r}, not a count")
    if metric != entries:
        raise FlowError(f"{metrics} gives {metric} violations, {report} lists {entries}")
    return entries


def corner_slack(report):
    """Worst of setup and hold slack in ns from one corner's OpenSTA log.

    The log must show every loaded driver annotated and a clean check_setup."""
    report = Path(report)
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    text = report.read_text()

    annotated = UNANNOTATED.findall(text)
    if len(annotated) != 1:
        raise FlowError(f"{report}: no single parasitic annotation count")
    if int(annotated[0]):
        raise FlowError(f"{report}: {annotated[0]} loaded drivers have no parasitics")

    checks = SETUP_CHECK.findall(text)
    if len(checks) != 1:
        raise FlowError(f"{report}: no check_setup section")
    if checks[0].strip():
        raise FlowError(f"{report}: check_setup is not clean:\n{checks[0].rstrip()}")

    slacks = {}
    for side, value in WORST.findall(text):
        if side in slacks:
            raise FlowError(f"{report}: worst {side} slack given twice")
        try:
            slacks[side] = float(value)
        except ValueError:
            raise FlowError(f"{report}: worst {side} slack {value!r} is not a number") from None
        if not math.isfinite(slacks[side]):
            raise FlowError(f"{report}: worst {side} slack is {value}, so nothing was timed")
    if set(slacks) != {"max", "min"}:
        raise FlowError(f"{report}: worst slack lines found only for {sorted(slacks) or 'none'}")
    return min(slacks.values())


def make_variable(text, name):
    """One value from the output of the flow's 'make print-NAME'."""
    values = re.findall(rf"^{re.escape(name)}: (.*?)\s*$", text, re.M)
    if len(values) != 1 or not values[0]:
        raise FlowError(f"make print-{name} gave no single value")
    return values[0]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def flow_command(work, *targets):
    return ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}", *targets]


def run_logged(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = "\n".join(Path(log).read_text().splitlines()[-20:])
        raise FlowError(f"{command[0]} ended with {result.returncode}, see {log}:\n{tail}")


def run(out):
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"no flow Makefile under {FLOW_HOME}")

    # stock flow
    run_logged(flow_command(work, "finish"), out / "flow.log", work)
    results = work / "results" / STAGE
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # one corner at a time
    printed = subprocess.run(flow_command(work, *(f"print-{c.upper()}_LIB_FILES" for c in CORNERS)),
                             cwd=work, capture_output=True, text=True)
    if printed.returncode:
        raise FlowError(f"make could not print the corners' Liberty files:\n{printed.stderr[-2000:]}")
    slacks = {}
    for corner in CORNERS:
        liberty = make_variable(printed.stdout, f"{corner.upper()}_LIB_FILES")
        if len(liberty.split()) != 1:
            raise FlowError(f"{corner} has more than one Liberty file: {liberty}")
        env = {**os.environ, "SEQ_LIBERTY": liberty, "SEQ_RESULTS": str(results),
               "SEQ_SDC_FILE": str(DESIGN / "constraint.sdc")}
        report = out / f"timing_{corner}.rpt"
        run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(CORNER_STA)], report, work, env)
        slacks[corner] = corner_slack(report)

    violations = drc_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    return violations, slacks, logs / "6_report.json"


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        violations, slacks, final = run(out)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    try:
        metrics = json.loads(final.read_text())
        cells = metrics["finish__design__instance__count__stdcell"]
        taps = metrics["finish__design__instance__count__class:tap_cell"]
        area = metrics["finish__design__instance__area__stdcell"]
        print(f"seq_flow: {cells} cells ({taps} of them taps), {area:.0f} um2, fill aside")
    except (OSError, ValueError, KeyError):
        print(f"seq_flow: no cell count in {final}")
    print(f"seq_flow: {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU, results in {out}")

    print(f"drc_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
