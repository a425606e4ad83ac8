#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES_DIR = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import ReportError, derate_pct, pd_lag, route_violations, testbench_count, worst_slack  # noqa: E402

TOLERANCE = 1e-6


def case(name):
    return (CASES_DIR / name).read_text()


def paths_reversed(text):
    # the same report with its paths in the other order
    head, *paths = re.split(r"(?=^Startpoint:)", text, flags=re.MULTILINE)
    return head + "".join(reversed(paths))


# CHECKS
# A check returns None when it holds, or a "got ... expected ..." text.
def gives(function, expected, *args):
    try:
        got = function(*args)
    except ReportError as error:
        return f"got error '{error}' expected {expected:g}"
    if abs(got - expected) > TOLERANCE:
        return f"got {got:g} expected {expected:g}"
    return None


def refuses(function, *args):
    try:
        got = function(*args)
    except ReportError:
        return None
    return f"got {got:g} expected an error"


# KNOWN ANSWERS
# The excerpts in tests/cases/flow_* were cut from the project's own flow runs
# of the control (the detailed-route log 5_2_route.log and its DRC report, the
# timer's setup and hold reports and SDC as flow/run_flow.py writes them, and
# the routed testbench log), then shortened and edited to the values each case
# needs: leftover route violations, a stopped route, a negative setup slack
# and testbench failures. None is an unedited report, except flow_race.log,
# the race lines of flow/race.tcl on a routed control at the slow corner.
def cases():
    clean = case("flow_route_clean.log")
    dirty = case("flow_route_dirty.log")
    drc = case("flow_route_drc.rpt")
    setup = case("flow_setup.rpt")
    hold = case("flow_hold.rpt")
    fast_hold = hold.replace("0.2362   slack (MET)", "-0.0150   slack (VIOLATED)")
    timed = case("flow_timed.sdc")
    gates = case("flow_gates.log")

    yield "route_clean", gives(route_violations, 0, clean, "")
    yield "route_last_count", gives(route_violations, 2, dirty, "")
    yield "route_report_entries", gives(route_violations, 2, clean, drc)
    yield "route_stopped", refuses(route_violations, case("flow_route_stopped.log"), "")
    yield "route_empty_log", refuses(route_violations, "", drc)

    yield "setup_negative", gives(worst_slack, -2.2704, setup, "max")
    yield "setup_reversed", gives(worst_slack, -2.2704, paths_reversed(setup), "max")
    yield "hold", gives(worst_slack, 0.2362, hold, "min")
    yield "hold_reversed", gives(worst_slack, 0.2362, paths_reversed(hold), "min")
    yield "hold_slow_fast", gives(worst_slack, -0.0150, hold + fast_hold, "min")
    yield "hold_fast_slow", gives(worst_slack, -0.0150, fast_hold + hold, "min")
    yield "hold_as_setup", refuses(worst_slack, hold, "max")
    yield "setup_no_paths", refuses(worst_slack, "No paths found.\n", "max")
    yield "setup_empty", refuses(worst_slack, "", "max")
    yield "setup_slack_cut", refuses(worst_slack, setup.replace("-2.2704   slack (VIOLATED)", ""), "max")
    yield "setup_slack_garbled", refuses(worst_slack, setup.replace("-2.2704", "-2.27.04"), "max")

    yield "derate", gives(derate_pct, 5, timed)
    yield "derate_split", gives(derate_pct, 2.5, case("flow_timed_split.sdc"))
    yield "derate_late_only", gives(derate_pct, 0, timed.replace("set_timing_derate -early 0.9500\n", ""))
    yield "derate_cell_only", gives(derate_pct, 0, timed.replace("-late", "-cell_delay -late"))
    yield "derate_none", gives(derate_pct, 0, "current_design ennbisect_control\n")
    yield "derate_garbled", refuses(derate_pct, timed.replace("1.0500", "1.05x"))

    race = case("flow_race.log")
    lines = race.splitlines(keepends=True)
    swapped = "".join(" ".join(line.split()[:3] + line.split()[3:][::-1]) + "\n" for line in lines)
    yield "race", gives(pd_lag, 0.632, race)
    yield "race_reversed", gives(pd_lag, 0.632, "".join(reversed(lines)))
    yield "race_hl_hr_swapped", gives(pd_lag, 0.632, swapped)
    yield "race_pd_ahead", gives(pd_lag, -0.0374, "race EOC$_DFFE_PN0P_/D 1.2000 1.5327 1.2374\n")
    yield "race_pd_missing", refuses(pd_lag, race.replace("1.8021", "none"))
    yield "race_decisions_missing", refuses(pd_lag, "race EOC$_DFFE_PN0P_/D 1.2000 none none\n")
    yield "race_garbled", refuses(pd_lag, race.replace(" 1.1701", ""))
    yield "race_empty", refuses(pd_lag, "")

    yield "gates_failures", gives(testbench_count, 2, gates, "failures")
    yield "gates_unknown", gives(testbench_count, 1, gates, "unknown_outputs")
    yield "gates_missing", refuses(testbench_count, gates.replace("failures = 2", ""), "failures")
    yield "gates_twice", refuses(testbench_count, gates + "failures = 0\n", "failures")


def main():
    failures = 0
    for name, problem in cases():
        if problem:
            failures += 1
            print(f"FAIL case {name} {problem}")
        else:
            print(f"PASS case {name}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
