#!/usr/bin/env python3
"""Writes the results tables of the README and the datasheet from a sign-off run."""
import argparse
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "ennbisect"
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MARKS = {
    "README.md": ("<!-- results: begin -->", "<!-- results: end -->"),
    "doc/datasheet.rst": (".. results: begin", ".. results: end"),
}


# CONFIGURATION
def spec_rows(config):
    """Name and about of every row, in the order the configuration and its includes give them."""
    text = tomllib.loads(config.read_text())
    rows = []
    if "include" in text:
        rows += spec_rows(config.parent.parent / text["include"])
    rows += [(row["name"], row.get("about", "")) for row in text.get("spec", [])]
    return rows


# SIGN-OFF RUN
# A cell may hold an escaped pipe, as in "\\|Vds\\|".
def cells_of(line):
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def read_table(path):
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    header = cells_of(lines[0])
    if header != COLUMNS:
        raise ValueError(f"{path}: unexpected columns {header}")
    rows = []
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(COLUMNS):
            raise ValueError(f"{path}: unread line {line!r}")
        rows.append(dict(zip(COLUMNS, cells)))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def read_run(folder, config):
    """Rows of the run's table, each with its name, and the run's verdict line."""
    report = json.loads((folder / CONFIG / "report.json").read_text())
    table = read_table(folder / CONFIG / "spec" / "table.md")

    # The table names a row by its about, which two rows may share, so
    # names are given by order and each about is checked against its name.
    expected = spec_rows(config)
    if len(expected) != len(table):
        raise ValueError(f"{len(table)} rows in the run's table, {len(expected)} in the configuration")
    for (name, about), row in zip(expected, table):
        if row["Row"] != about:
            raise ValueError(f"row {name}: table says {row['Row']!r}, configuration {about!r}")
        row["Name"] = name

    verdicts = [f"{CONFIG} SIGNOFF {report['verdict']}"]
    for other in sorted(folder.glob("*/report.json")):
        if other.parent.name != CONFIG:
            verdicts.append(f"{other.parent.name} SIGNOFF {json.loads(other.read_text())['verdict']}")
    return table, verdicts, report["version"]


STAMP = "run_stamp.json"


def record(path):
    """Writes the checkout's commit, whether its tree is clean, and the time, before a sign-off run starts."""
    def git(*words):
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True,
                              check=True).stdout.strip()
    stamp = {"commit": git("rev-parse", "HEAD"), "clean": git("status", "--porcelain") == "",
             "started": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(stamp) + "\n")
    return stamp


# The stamp is written before the run starts and moved into the run's own
# folder once it ends. A sign-off run empties that folder first, so a later
# run made without a stamp leaves none to misname it.
def run_stamp(folder):
    """Commit of the run and the day it started, from the stamp that the run left in its folder."""
    path = folder / CONFIG / STAMP
    if not path.exists():
        raise ValueError(f"{path}: the run left no stamp, so its commit is unknown")
    stamp = json.loads(path.read_text())
    commit, clean, started = stamp.get("commit"), stamp.get("clean"), stamp.get("started")
    if not isinstance(commit, str) or not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise ValueError(f"{path}: no commit named")
    if clean is not True:
        raise ValueError(f"{path}: the run's tree had changes beside commit {commit[:7]}")
    try:
        start = datetime.datetime.fromisoformat(started)
    except (TypeError, ValueError):
        raise ValueError(f"{path}: unread start time {started!r}") from None
    written = datetime.datetime.fromtimestamp((folder / CONFIG / "report.json").stat().st_mtime,
                                              datetime.timezone.utc)
    if written < start:
        raise ValueError(f"{path}: the report was written before the run started")
    return commit[:7], start.date().isoformat()


# TABLES
def markdown(rows):
    names = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    lines = ["| " + " | ".join(names) + " |", "|" + "---|" * len(names)]
    for row in rows:
        lines.append("| " + " | ".join([row["Name"]] + [row[key] for key in names[1:]]) + " |")
    return lines


def list_table(rows):
    names = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [names] + [[f"{row['Name']}: {row['Row']}"] + [row[key] for key in names[1:]]
                            for row in rows]:
        # a bare pipe would start a substitution in reStructuredText
        cells = [cell.replace("|", "\\|") or "-" for cell in cells]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def stamp_line(commit, day, version, verdicts):
    return (f"Generated by doc/results.py from the sign-off run of commit {commit} on {day} "
            f"(signoff {version}): {', '.join(verdicts)}.")


def replace_between(text, begin, end, lines):
    head, found, rest = text.partition(begin + "\n")
    middle, found_end, tail = rest.partition(end + "\n")
    if not found or not found_end:
        raise ValueError(f"markers {begin!r} and {end!r} not found")
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + "\n" + tail


def write(folder, root):
    table, verdicts, version = read_run(folder, root / "signoff" / f"{CONFIG}.toml")
    commit, day = run_stamp(folder)
    stamp = stamp_line(commit, day, version, verdicts)
    bodies = {
        "README.md": ["", stamp, ""] + markdown(table) + [""],
        "doc/datasheet.rst": ["", stamp, ""] + list_table(table) + [""],
    }
    for name, (begin, end) in MARKS.items():
        path = root / name
        path.write_text(replace_between(path.read_text(), begin, end, bodies[name]))
    print(stamp)


# SELF-TEST
# A small run folder in tests/cases/results holds two rows with the same about
# and a table whose rows follow the configuration, and broken copies of it.
def self_test():
    cases = ROOT / "tests" / "cases" / "results"
    config = cases / "signoff" / "ennbisect.toml"
    table, verdicts, _ = read_run(cases / "run", config)
    assert [row["Name"] for row in table] == ["dnl", "inl", "window_width"], table
    assert table[2]["Worst"] == "-2.31" and table[2]["Status"] == "pending", table[2]
    assert verdicts == ["ennbisect SIGNOFF OPEN", "window_core SIGNOFF PASS"], verdicts
    lines = markdown(table)
    assert lines[2] == "| dnl | at most 0.5 | 0.032 | LSB | tt | met on the schematic |", lines[2]
    assert list_table(table)[3:5] == ["   * - Row", "     - Limit"]
    assert cells_of("| \\|Vds\\| less | at least 25 |") == ["|Vds| less", "at least 25"]
    piped = dict(table[0], Row="|Vds| less")
    assert list_table([piped])[9] == "   * - dnl: \\|Vds\\| less", list_table([piped])
    text = replace_between("a\n<b>\nold\n</b>\nc\n", "<b>", "</b>", ["new"])
    assert text == "a\n<b>\nnew\n</b>\nc\n", text
    for broken in ("run_swapped", "run_garbled", "run_short"):
        try:
            read_run(cases / broken, config)
        except (ValueError, KeyError, FileNotFoundError) as error:
            print(f"{broken}: refused ({error})")
            continue
        raise AssertionError(f"{broken} was read")
    assert run_stamp(cases / "run") == ("0123456", "2026-12-24")
    for broken in ("run_unstamped", "run_dirty", "run_late", "run_nameless"):
        try:
            run_stamp(cases / broken)
        except ValueError as error:
            print(f"{broken}: not stamped ({error})")
            continue
        raise AssertionError(f"{broken} was stamped")
    try:
        replace_between("no markers\n", "<b>", "</b>", ["new"])
    except ValueError:
        pass
    else:
        raise AssertionError("text without markers was written")
    print("results self-test passed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, help="the build/signoff folder of a sign-off run")
    parser.add_argument("--record", type=Path, help="write a stamp of this checkout before a run")
    parser.add_argument("--self-test", action="store_true")
    options = parser.parse_args()
    if options.self_test:
        self_test()
        return 0
    if options.record:
        print(json.dumps(record(options.record)))
        return 0
    if not options.run:
        parser.error("--run is needed")
    write(options.run, ROOT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
