#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

COMMON_MODES = [0.0, 0.1, 0.75, 1.4, 1.5]  # V, the rails and the window rows' range
PEDESTAL_STRIDE = 10  # every tenth of the hold bench's eleven levels, so 0 and 1.5 V
TIMEOUT_S = 600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
# ngspice messages after which a run's figures are worthless
FAILURES = [
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)", r"^\s*error:", r"simulation\(s\) aborted", r"Timestep too small",
    r"no such command", r"is not a valid .* line, ignored", r"^Undefined parameter", r"Unable to open input file",
    r"^Too (few|many) parameters for subcircuit", r"IC on non-existent node", r"^Warning from checkvalid",
    r"^Warning: (upper|lower) limit", r"Message: .*(failed to|cannot open|mismatched)",
]
ERROR_LINE = re.compile("|".join(FAILURES))
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)

# ngspice can lose one of the last parameters that are defined twice when it
# is used without braces, so a line of unused ones closes every deck, as in
# the sign-off's own deck runs.
SPARE_PARAMS = ".param " + " ".join(f"spare{number}=0" for number in range(100))


class BlockRunError(RuntimeError):
    pass


# BENCH TEXT
def bench_lines(name):
    """A bench's lines without its title and .end, $ROOT expanded and its own includes made absolute."""
    path = BENCHES / name
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockRunError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
    lines = []
    for line in text.splitlines()[1:]:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"""^(\.include\s+)['"]?([^'"\s]+)['"]?\s*$""", line, re.I)
        if match and not Path(match[2]).is_absolute():
            line = f"{match[1]}{ROOT / match[2]}"
        lines.append(line)
    return text.splitlines()[0], lines


def control_split(lines):
    """The netlist part and the lines between .control and .endc."""
    words = [line.strip().lower() for line in lines]
    if words.count(".control") != 1 or words.count(".endc") != 1:
        raise BlockRunError("a bench needs exactly one .control section")
    start, end = words.index(".control"), words.index(".endc")
    return lines[:start], lines[start + 1:end]


def header_params(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise BlockRunError(f"cannot read the header {header}: {error.strerror}") from None
    return [line.strip() for line in text.splitlines() if line.strip().lower().startswith(".param")]


def header_value(header, name):
    values = [match[1] for line in header_params(header)
              for match in [re.fullmatch(rf"(?i)\.param\s+{name}\s*=\s*({NUMBER})", line)] if match]
    if not values:
        raise BlockRunError(f"the header {header} sets no number for {name}")
    return float(values[-1])


# RUNS
# A deck is built as the sign-off builds a deck bench: the header, the cells,
# the bench, then the header's parameters again, since the last .param wins
# over the bench's own defaults.
def write_deck(path, title, body, header, netlist, params=()):
    lines = [title, f".include {header}", f".include {netlist}", *body, *header_params(header)]
    lines += [f".param {name}={value}" for name, value in params]
    lines += [SPARE_PARAMS, ".end"]
    path.write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name):
    """Runs folder/name.sp and returns its output. An ngspice error or a time-out raises, a failed measure not."""
    log = folder / f"{name}.log"
    # Line buffering keeps a message on stderr out of the middle of a figure.
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BlockRunError("stdbuf not found") from None
    except subprocess.TimeoutExpired as timeout:
        log.write_bytes(timeout.stdout or b"")
        raise BlockRunError(f"{name} stopped after {TIMEOUT_S} s; see {log}") from None
    text = done.stdout.decode(errors="replace")
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines()
              if ERROR_LINE.search(line) and not FAILED_MEASURE.match(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise BlockRunError(f"{name} failed: {reason}; see {log}")
    return text


def failed_measures(text):
    return [match[1] or match[2] for match in map(FAILED_MEASURE.match, text.splitlines()) if match]


def figures(text):
    found = {}
    for match in filter(None, map(FIGURE_LINE.match, text.splitlines())):
        found.setdefault(match[1], []).append(float(match[2]))
    return found


def one(found, name, run):
    values = found.get(name, [])
    if len(values) != 1:
        raise BlockRunError(f"{run} printed {len(values)} values of {name}, expected one")
    return values[0]


def checked(text, run):
    if failed := failed_measures(text):
        raise BlockRunError(f"{run}: the measure {failed[0]} found nothing")
    return figures(text)


# WINDOW
# The window bench once for each common mode, in one ngspice run.
def thresholds(header, netlist, folder):
    title, lines = bench_lines("window.sp")
    netlist_part, control = control_split(lines)
    body = [*netlist_part, ".control"]
    for vcm in COMMON_MODES:
        body += [f"alterparam vcm = {vcm}", "reset", *control]
    write_deck(folder / "window.sp", title, [*body, ".endc"], header, netlist)
    found = checked(run_ngspice(folder, "window"), "window")

    widths, midpoints = found.get("width_mv", []), found.get("midpoint_mv", [])
    if len(widths) != len(COMMON_MODES) or len(midpoints) != len(COMMON_MODES):
        raise BlockRunError(f"window printed {len(widths)} widths and {len(midpoints)} midpoints "
                            f"for {len(COMMON_MODES)} common modes")
    rows = []
    for vcm, width, midpoint in zip(COMMON_MODES, widths, midpoints):
        left, right = (midpoint - width / 2) / 1e3, (midpoint + width / 2) / 1e3
        # The bench gives a threshold of +-1 V where its sweep found no crossing.
        if abs(left) >= 0.5 or abs(right) >= 0.5:
            raise BlockRunError(f"window found no crossing at {vcm} V (width {width} mV)")
        rows.append((vcm, left, right))
    return rows


def section(control, heading, bench):
    """Index of a capitals heading that stands once in a bench's control block."""
    marks = [index for index, line in enumerate(control) if line.strip() == heading]
    if len(marks) != 1:
        raise BlockRunError(f"the {bench} bench has no single section '{heading}'")
    return marks[0]


# DAC
# Only the cdac bench's code 0 and single-bit transient, whose figures the
# model reads. The rest of the bench costs 30 s at tt.
def dac(header, netlist, folder):
    title, lines = bench_lines("cdac.sp")
    netlist_part, control = control_split(lines)
    start = section(control, "* CODE 0 AND SINGLE BITS", "cdac")
    saves = [line for line in control if line.strip().lower().startswith("save ")]
    body = [*netlist_part, ".control", *saves, *control[start:], ".endc"]
    write_deck(folder / "cdac.sp", title, body, header, netlist)
    found = checked(run_ngspice(folder, "cdac"), "cdac")

    offset = one(found, "vdac_zero", "cdac")
    weights = [one(found, f"vdac_bit{bit}", "cdac") - offset for bit in range(8)]
    return offset, weights


# PEDESTAL
# The hold bench's pedestal loop at its end levels only, at its own time step.
# All eleven levels cost 35 s at tt. There they lie within 0.23 LSB of each
# other, and the line between the end levels comes within 0.13 LSB of each.
def pedestal(header, netlist, folder):
    title, lines = bench_lines("hold.sp")
    netlist_part, control = control_split(lines)
    loop = control[:section(control, "* ACQUISITION AND DROOP IN THE SWEEP", "hold")]

    heads = [index for index, line in enumerate(loop) if re.match(r"^foreach tag\s", line.strip())]
    steps = [index for index, line in enumerate(loop) if line.strip() == "let k = k + 1"]
    if len(heads) != 1 or len(steps) != 1:
        raise BlockRunError("the hold bench's pedestal loop is not a single 'foreach tag' stepping k by 1")
    tags = loop[heads[0]].split()[2:][::PEDESTAL_STRIDE]
    loop[heads[0]] = "foreach tag " + " ".join(tags)
    loop[steps[0]] = f"let k = k + {PEDESTAL_STRIDE}"

    write_deck(folder / "hold.sp", title, [*netlist_part, ".control", *loop, ".endc"], header, netlist)
    found = checked(run_ngspice(folder, "hold"), "hold")

    lsb = header_value(header, "vref") / 256
    rows = []
    for tag in tags:
        level = re.fullmatch(r"(\d+)p(\d+)_lsb", tag)
        if not level:
            raise BlockRunError(f"the hold bench's level tag {tag} is not <volts>p<decimals>_lsb")
        rows.append((float(f"{level[1]}.{level[2]}"), one(found, f"pedestal_{tag}", "hold") * lsb))
    return rows


# WAKE-UP
# wake_ns is taken from decisions: the decisions bench's bias, divider, core
# and output stages wake on one PD with CLK running, and HL and HR are read
# at each rising edge after PD falls, as the control reads them. VHOLD sits
# LSB/2 above the R threshold (both high is right) and LSB/2 below the L
# threshold (both low is right), at the thresholds that the window run found
# at 0.75 V, near the first decision's code 127. For each side the edge that
# lies mid-way between the latest wrong and the earliest right decision is
# put in place by PD's phase against CLK, in one ngspice run: the first run
# reads the edges 50, 150 and 250 ns after PD, and five more halve the
# interval to 3.1 ns. wake_ns is the earliest edge from which on every
# decision read was right, the worse of the two sides.
#
# The run costs about 15 s of CPU at tt, against 4 s for the startup bench's
# supply current that it replaces, so only the benches whose model goes
# through a wake-up ask for it. The convert and linearity models start awake
# at time zero and never read wake_ns.
WAKE_VCM = 0.75          # V, a threshold row near code 127
WAKE_RANGE_NS = 250      # the latest edge read
WAKE_HALVINGS = 5
WAKE_RESOLUTION_NS = 4


def wake_control(overdrives, vdd):
    lines = ["save hl hr"]
    for side, overdrive in overdrives:
        need = "gt" if side > 0 else "lt"
        lines += [
            f"echo \"side = {side}\"",
            f"alterparam overdrive = {overdrive:.9g}",
            "set lo = 0",
            f"set hi = {WAKE_RANGE_NS}",
            f"set mid = {WAKE_RANGE_NS}",
            f"repeat {WAKE_HALVINGS + 1}",
            "  let phase = 100 - $mid + 100*floor($mid/100)",
            "  set phase = \"$&phase\"",
            "  alterparam phase_ns = $phase",
            "  reset",
            "  let stop = (51.5 + $phase + $mid)*1e-9",
            "  tran 0.1n $&stop 0 0.5n",
            "  let half = " + f"{vdd / 2:.6g}",
            "  let k = 1",
            "  set first_right = -1",
            "  while k*100 - $phase le $mid + 0.01",
            "    let at = (50.5 + k*100)*1e-9",
            "    meas tran hl_at find v(hl) at=$&at",
            "    meas tran hr_at find v(hr) at=$&at",
            "    let delay = k*100 - $phase",
            f"    let right = (hl_at {need} half) and (hr_at {need} half)",
            "    echo \"edge_ns = $&delay\"",
            "    echo \"right = $&right\"",
            "    if right",
            "      if ($first_right lt 0) and (delay gt $lo)",
            "        set first_right = \"$&delay\"",
            "      end",
            "    else",
            "      set first_right = -1",
            "      if delay gt $lo",
            "        set lo = \"$&delay\"",
            "      end",
            "    end",
            "    let k = k + 1",
            "  end",
            "  if ($first_right ge 0) and ($first_right lt $hi)",
            "    set hi = $first_right",
            "  end",
            "  let mid = ($lo + $hi)/2",
            "  set mid = \"$&mid\"",
            "end",
        ]
    return lines


def decisions_after_pd(text):
    """(side, edge delay in ns, right) of every edge read, in the order printed."""
    rows, side = [], None
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match[1], float(match[2])
        if name == "side":
            side = value
        elif name == "edge_ns":
            if side is None:
                raise BlockRunError("decisions: an edge was printed before its side")
            rows.append([side, value, None])
        elif name == "right":
            if not rows or rows[-1][2] is not None or value not in (0, 1):
                raise BlockRunError(f"decisions: a decision of {value:g} without its edge")
            rows[-1][2] = value == 1
    if not rows or any(right is None for *_, right in rows):
        raise BlockRunError("decisions: an edge was printed without its decision")
    return [tuple(row) for row in rows]


def wake_from_decisions(rows):
    """The earliest edge from which on every decision read was right, the worse side."""
    worst = None
    for side in sorted({side for side, *_ in rows}):
        edges = [(delay, right) for where, delay, right in rows if where == side]
        wrong = [delay for delay, right in edges if not right]
        latest_wrong = max(wrong, default=0.0)
        right = [delay for delay, right in edges if right and delay > latest_wrong]
        if not right:
            raise BlockRunError(f"decisions: no right decision after {latest_wrong:g} ns on side {side:g}")
        earliest = min(right)
        if earliest - latest_wrong > WAKE_RESOLUTION_NS and wrong:
            raise BlockRunError(f"decisions: side {side:g} is right from {earliest:g} ns and wrong at "
                                f"{latest_wrong:g} ns, wider than {WAKE_RESOLUTION_NS} ns")
        worst = earliest if worst is None else max(worst, earliest)
    if len({side for side, *_ in rows}) != 2:
        raise BlockRunError("decisions: the run did not read both sides")
    return worst


def wake(header, netlist, folder, rows):
    centre = [row for row in rows if abs(row[0] - WAKE_VCM) < 1e-9]
    if len(centre) != 1:
        raise BlockRunError(f"no single threshold row at {WAKE_VCM} V for the wake-up run")
    _, left, right = centre[0]
    lsb = header_value(header, "vref") / 256
    overdrives = [(1, right + lsb / 2), (-1, left - lsb / 2)]

    title, lines = bench_lines("decisions.sp")
    netlist_part, _ = control_split(lines)
    control = wake_control(overdrives, header_value(header, "vdd"))
    write_deck(folder / "decisions.sp", title, [*netlist_part, ".control", *control, ".endc"],
               header, netlist, [("vcm", WAKE_VCM)])
    text = run_ngspice(folder, "decisions")
    checked(text, "decisions")
    return wake_from_decisions(decisions_after_pd(text))


# PARAMETER FILE
def write_params(header, netlist, folder, wake_up=False):
    """Runs the block runs in folder and writes folder/model.params. Returns its path.

    wake_ns is measured and written only with wake_up set.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vref = header_value(header, "vref")
    rows = thresholds(header, netlist, folder)
    offset, weights = dac(header, netlist, folder)
    levels = pedestal(header, netlist, folder)
    wake_ns = wake(header, netlist, folder, rows) if wake_up else None

    title = (header.read_text().splitlines() or [""])[0]
    corner = f" at {title.lstrip('* ').strip()}" if title.startswith("*") else ""
    lines = [f"# block runs of benches/model_params.py{corner}", f"vref {vref:.9g}", f"dac_offset {offset:.9g}"]
    lines += [f"dac_weight {bit} {weight:.9g}" for bit, weight in enumerate(weights)]
    lines += [f"pedestal {vin:.9g} {value:.9g}" for vin, value in levels]
    lines += [f"threshold {vcm:.9g} {left:.9g} {right:.9g}" for vcm, left, right in rows]
    if wake_up:
        lines.append(f"wake_ns {wake_ns:.9g}")
    path = folder / "model.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description="model parameters from the block runs")
    parser.add_argument("header", type=Path, help="models, temperature and parameters, as $SIGNOFF_HEADER")
    parser.add_argument("netlist", type=Path, help="the cells, as $SIGNOFF_NETLIST")
    parser.add_argument("folder", type=Path, help="where the runs and model.params go")
    parser.add_argument("--wake-up", action="store_true", help="also measure wake_ns")
    arguments = parser.parse_args()
    try:
        path = write_params(arguments.header, arguments.netlist, arguments.folder, arguments.wake_up)
    except BlockRunError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    print(path.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
