#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
STAGE_PATH = Path("ihp-sg13g2/sar_logic/base")
ORFS_FOLDERS = ("logs", "objects", "reports", "results", "timing")
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE_LINE = re.compile(r"^Path Type: (\w+)\s*$")


class ReportError(Exception):
    pass


# REPORT PARSING

def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def route_violations(path):
    text = read_report(path)
    if not text.strip():
        return 0
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(line.startswith("violation type:") for line in lines)
    boxes = sum(line.strip().startswith("bbox =") for line in lines)
    if count == 0 or count != boxes or not lines[0].startswith("violation type:"):
        raise ReportError(f"{path} is not a detailed-route violation report")
    return count


def worst_slack(path, path_type):
    text = read_report(path)
    slacks = []
    types = set()
    for line in text.splitlines():
        match = PATH_TYPE_LINE.match(line)
        if match:
            types.add(match.group(1))
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{path}: unreadable slack line {line.strip()!r}")
        value = float(match.group(1))
        if (match.group(2) == "MET") != (value >= 0):
            raise ReportError(f"{path}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{path} holds no slack")
    if types != {path_type}:
        raise ReportError(f"{path} holds path types {sorted(types)}, expected {path_type}")
    return min(slacks)


# FLOW STEPS

def run_step(command, log_path, cwd, env=None):
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise ReportError(f"cannot run {command[0]}: {error}") from error
    if result.returncode != 0:
        tail = Path(log_path).read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"{command[0]} failed (exit {result.returncode}), see {log_path}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ReportError(f"{name} is not set")
    return value


def run_orfs(work):
    flow_home = environment("FLOW_HOME")
    command = [
        "make", f"--file={flow_home}/Makefile",
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=2",
        "finish",
    ]
    run_step(command, work / "flow.log", work)


def run_timing(work, corner):
    results = work / "results" / STAGE_PATH
    reports = work / "timing"
    reports.mkdir(exist_ok=True)
    env = dict(os.environ)
    env.update({
        "TIMING_CORNER": corner,
        "TIMING_LIB": str(Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
                          / CORNER_LIBS[corner]),
        "TIMING_ODB": str(results / "6_final.odb"),
        "TIMING_SPEF": str(results / "6_final.spef"),
        "TIMING_SDC": str(FLOW_DIR / "sar_logic.sdc"),
        "TIMING_REPORTS": str(reports),
    })
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
               str(FLOW_DIR / "report_timing.tcl")]
    run_step(command, reports / f"timing_{corner}.log", work, env)
    setup = worst_slack(reports / f"setup_{corner}.rpt", "max")
    hold = worst_slack(reports / f"hold_{corner}.rpt", "min")
    return setup, hold


def main(argv):
    target = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not target:
        sys.exit("usage: run.py WORK_DIR (or set SIGNOFF_DIR)")
    work = Path(target).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ORFS_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)

    try:
        run_orfs(work)
        violations = route_violations(work / "reports" / STAGE_PATH / "5_route_drc.rpt")
        figures = {"route_violations": violations}
        for corner in CORNER_LIBS:
            setup, hold = run_timing(work, corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except ReportError as error:
        sys.exit(f"flow: {error}")

    print(f"route_violations = {figures['route_violations']}")
    for corner in CORNER_LIBS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    main(sys.argv)
