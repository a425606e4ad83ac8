#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
ORFS_WORK = WORK / "orfs"
TIMING_DIR = WORK / "timing"
ROUTED_BUILD = WORK / "routed"
CONFIG = FLOW_DIR / "config.mk"
STAGE = Path("sky130hd") / "ennbisect_control" / "base"
CORNERS = ("slow", "fast")
NUM_CORES = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


# REPORT PARSING
def route_violations(log_text, drc_text):
    # The router's last count, checked against the entries of its DRC report.
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts or "Complete detail routing" not in log_text:
        raise ReportError("detailed routing log has no final violation count")
    entries = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    return max(int(counts[-1]), entries)


def worst_slack(report_text, path_type):
    # Every path of a report_checks listing must end in a slack line.
    paths = re.split(r"^Startpoint:", report_text, flags=re.MULTILINE)[1:]
    if not paths:
        raise ReportError(f"no {path_type} paths in the timing report")
    slacks = []
    for path in paths:
        kind = re.search(r"^Path Type:\s*(\w+)", path, re.MULTILINE)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", path, re.MULTILINE)
        if not kind or not slack:
            raise ReportError("timing report path without a type or a slack")
        if kind.group(1) != path_type:
            raise ReportError(f"{kind.group(1)} path in the {path_type} report")
        slacks.append(float(slack.group(1)))
    return min(slacks)


def derate_pct(sdc_text):
    # Smallest early or late derate on cell and net delays, as written back
    # by the timer. A derate on one delay type or one side only gives 0.
    found = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        try:
            factor = float(words[-1])
        except ValueError:
            raise ReportError(f"unreadable derate: {line.strip()}")
        if "-early" in words:
            side, pct = "early", (1.0 - factor) * 100.0
        elif "-late" in words:
            side, pct = "late", (factor - 1.0) * 100.0
        else:
            raise ReportError(f"derate without a side: {line.strip()}")
        if "-cell_check" in words:
            continue
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words]
        for kind in kinds or ("cell_delay", "net_delay"):
            key = (side, kind)
            found[key] = min(found.get(key, pct), pct)
    needed = [(side, kind) for side in ("early", "late") for kind in ("cell_delay", "net_delay")]
    if any(key not in found for key in needed):
        return 0.0
    return min(found[key] for key in needed)


# One line a D or EOC data pin: PD's latest arrival, then HL's and HR's
# earliest. PD must reach every one of them, or nothing blocks a clamped
# decision there.
def pd_lag(race_text):
    lags = []
    for line in race_text.splitlines():
        words = line.split()
        if not words or words[0] != "race":
            continue
        if len(words) != 5:
            raise ReportError(f"unread race line: {line.strip()}")
        pin, pd, *decisions = words[1:]
        if pd == "none":
            raise ReportError(f"PD does not reach {pin}")
        times = [float(word) for word in decisions if word != "none"]
        if not times:
            raise ReportError(f"neither HL nor HR reaches {pin}")
        lags.append(float(pd) - min(times))
    if not lags:
        raise ReportError("no race lines for the D and EOC flops")
    return max(lags)


def testbench_count(output, name):
    counts = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
    if len(counts) != 1:
        raise ReportError(f"expected one '{name} = N' line, found {len(counts)}")
    return int(counts[0])


# TOOLS
def clean_env(**extra):
    # The flow's make must not inherit the project make's flags and overrides.
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(extra)
    return env


def orfs_make(flow_home, *targets, log=None):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={ORFS_WORK}", f"NUM_CORES={NUM_CORES}", *targets]
    if log is None:
        return subprocess.run(command, env=clean_env(), capture_output=True, text=True)
    with open(log, "w") as stream:
        return subprocess.run(command, env=clean_env(), stdout=stream, stderr=subprocess.STDOUT)


def corner_libs(flow_home):
    run = orfs_make(flow_home, *(f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS))
    libs = {}
    for corner in CORNERS:
        match = re.search(rf"^{corner.upper()}_LIB_FILES: (\S+)\s*$", run.stdout, re.MULTILINE)
        if not match:
            raise ReportError(f"no {corner.upper()}_LIB_FILES in the flow configuration")
        libs[corner] = match.group(1)
    return libs


def time_corner(corner, lib, results):
    prefix = TIMING_DIR / corner
    env = clean_env(TIMING_LIB=lib, TIMING_ODB=str(results / "6_final.odb"),
                    TIMING_SPEF=str(results / "6_final.spef"),
                    TIMING_SDC=str(FLOW_DIR / "ennbisect_control.sdc"),
                    TIMING_PREFIX=str(prefix))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "timing.tcl")],
                         env=env, cwd=ROOT, capture_output=True, text=True)
    Path(f"{prefix}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ReportError(f"timing at the {corner} corner stopped with status {run.returncode}")
    reports = [Path(f"{prefix}.{name}") for name in ("setup.rpt", "hold.rpt", "sdc")]
    missing = [str(path) for path in reports if not path.is_file()]
    if missing:
        raise ReportError(f"timing wrote no {' '.join(missing)}")
    setup, hold, sdc = (path.read_text() for path in reports)

    race = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "race.tcl")],
                          env=env, cwd=ROOT, capture_output=True, text=True)
    Path(f"{prefix}.race.log").write_text(race.stdout + race.stderr)
    if race.returncode != 0:
        raise ReportError(f"the race report at the {corner} corner stopped with status {race.returncode}")
    return worst_slack(setup, "max"), worst_slack(hold, "min"), derate_pct(sdc), pd_lag(race.stdout)


# ROUTED NETLIST
# The project's own gate-level target is replayed with its build folder moved
# here and the routed netlist in place of the mapped one, so the sources stay
# those of the Makefile. make -o keeps it from synthesising over the copy.
def gate_commands(netlist):
    run = subprocess.run(["make", "--no-print-directory", "-n", "-o", str(netlist.relative_to(ROOT)),
                          "test-gates", f"BUILD={ROUTED_BUILD.relative_to(ROOT)}"],
                         cwd=ROOT, env=clean_env(), capture_output=True, text=True)
    if run.returncode != 0:
        raise ReportError(f"make -n test-gates failed: {run.stderr.strip()}")
    commands = []
    pending = ""
    for line in run.stdout.splitlines():
        if line.endswith("\\"):
            pending += line[:-1] + " "
            continue
        commands.append(pending + line)
        pending = ""
    if not any(str(netlist.relative_to(ROOT)) in command for command in commands):
        raise ReportError("test-gates does not compile the netlist it was given")
    return commands


def run_routed_tests(routed_netlist):
    shutil.rmtree(ROUTED_BUILD, ignore_errors=True)
    netlist = ROUTED_BUILD / "synth" / "ennbisect_control.v"
    netlist.parent.mkdir(parents=True)
    shutil.copyfile(routed_netlist, netlist)
    output = ""
    for command in gate_commands(netlist):
        run = subprocess.run(command, shell=True, cwd=ROOT, env=clean_env(),
                             capture_output=True, text=True)
        output += f"$ {command}\n{run.stdout}{run.stderr}(status {run.returncode})\n"
    (ROUTED_BUILD / "tests.log").write_text(output)
    return testbench_count(output, "failures"), testbench_count(output, "unknown_outputs")


# MAIN
def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
        return 1

    shutil.rmtree(ORFS_WORK, ignore_errors=True)
    shutil.rmtree(TIMING_DIR, ignore_errors=True)
    ORFS_WORK.mkdir(parents=True)
    TIMING_DIR.mkdir(parents=True)
    results = ORFS_WORK / "results" / STAGE
    logs = ORFS_WORK / "logs" / STAGE
    reports = ORFS_WORK / "reports" / STAGE

    run = orfs_make(flow_home, "finish", log=ORFS_WORK / "make.log")
    if run.returncode != 0:
        print(f"flow stopped with status {run.returncode}, see {ORFS_WORK / 'make.log'}")
        return 1

    failed = False
    try:
        route_log = (logs / "5_2_route.log").read_text()
        drc_report = (reports / "5_route_drc.rpt").read_text()
        print(f"route_violations = {route_violations(route_log, drc_report)}")
    except (OSError, ReportError) as error:
        print(f"route violations unread: {error}")
        failed = True

    try:
        libs = corner_libs(flow_home)
        derates, lags = [], []
        for corner in CORNERS:
            setup, hold, derate, lag = time_corner(corner, libs[corner], results)
            print(f"liberty {Path(libs[corner]).stem}")
            print(f"setup_slack_ns = {setup:.4f}")
            print(f"hold_slack_ns = {hold:.4f}")
            derates.append(derate)
            lags.append(lag)
        print(f"derate_pct = {min(derates):g}")
        print(f"pd_lag_ns = {max(lags):.4f}")
    except (OSError, ReportError) as error:
        print(f"timing unread: {error}")
        failed = True

    try:
        failures, unknown = run_routed_tests(results / "6_final.v")
        print("testbench ennbisect_control_tb")
        print(f"routed_failures = {failures}")
        print("testbench ennbisect_control_reset_tb")
        print(f"routed_failures = {unknown}")
    except (OSError, ReportError) as error:
        print(f"routed netlist tests unread: {error}")
        failed = True

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
