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
# The model needs the time from PD falling until the comparator decides
# right. The startup bench's fourth figure is that: the output stages' supply
# current within 10 % of its final value after PD falls, so the bias, the
# mirrors, the latches and the output stages have all come up and the latches
# have resolved. Its bias figure is not: after the wake-up boost the bias
# overshoots and takes hundreds of ns to settle, while the converter already
# decides right 100 ns after PD.
#
# The bench holds VHOLD 50 mV above VDAC, far more drive than a conversion
# gives. Here VHOLD sits LSB/2 beyond the R threshold (VDAC + LSB/2), the
# smallest overdrive that a code centre meets, and both latches still
# resolve high.
#
# The bench spends 17 us on a slow supply ramp and long settled stretches.
# Here each of its phases is shortened (the times below), every time in its
# control section moving with its phase, for 5 s of CPU instead of 17 s at tt.
# At the bench's own 50 mV overdrive and with the 100 fF wake-up one-shot the
# figure read 62.6 ns against 62.4 ns for the whole bench, and 63.4 or 63.9 ns
# with PD high for 0.5 or 2 us.
STARTUP_US = {"ramp": 0.2, "pdrise": 0.6, "pdfall": 1.6, "tstop": 2.6}
WAKE_FIGURE = 3  # bias after the ramp, bias after PD, outputs after the ramp, outputs after PD


def overdriven(netlist_part):
    levels = [match[1] for line in netlist_part
              for match in [re.fullmatch(rf"(?i)VDAC\s+vdac\s+0\s+({NUMBER})", line.strip())] if match]
    holds = [index for index, line in enumerate(netlist_part) if re.match(r"(?i)VHOLD\s+vhold\s", line.strip())]
    if len(levels) != 1 or len(holds) != 1:
        raise BlockRunError("the startup bench has no single VDAC level and VHOLD source")
    result = list(netlist_part)
    result[holds[0]] = f"VHOLD vhold 0 {{{levels[0]} + vref/512 + vref/512}}"
    return result


def wake(header, netlist, folder):
    title, lines = bench_lines("startup.sp")
    bench_us = {}
    for line in lines:
        match = re.fullmatch(r"(?i)\.param\s+(\w+)\s*=\s*(\d+(?:\.\d+)?)u\s*", line.strip())
        if match and match[1].lower() in STARTUP_US:
            bench_us[match[1].lower()] = float(match[2])
    if sorted(bench_us) != sorted(STARTUP_US):
        raise BlockRunError("the startup bench does not set ramp, pdrise, pdfall and tstop in us")
    phases = [(bench_us[name], STARTUP_US[name]) for name in STARTUP_US]

    # Times before the ramp's end stay as they are: the 0.1 us band is a
    # duration, and the 1 us start of the ramp check bears only on the
    # ramp figures.
    def shortened(match):
        value = float(match[1])
        if value < phases[0][0]:
            return match[0]
        for (start, new_start), (end, new_end) in zip(phases, phases[1:]):
            if start <= value <= end:
                return f"{new_start + (value - start) * (new_end - new_start) / (end - start):.6g}u"
        raise BlockRunError(f"the startup bench has a time of {match[0]} after its end")

    netlist_part, control = control_split(lines)
    netlist_part = overdriven(netlist_part)
    control = [re.sub(r"(?<![\w.$&])(\d+(?:\.\d+)?)u\b", shortened, line) for line in control]
    params = [(name, f"{value:g}u") for name, value in STARTUP_US.items()]
    write_deck(folder / "startup.sp", title, [*netlist_part, ".control", *control, ".endc"],
               header, netlist, params)
    found = checked(run_ngspice(folder, "startup"), "startup")

    times_ns = found.get("time_ns", [])
    if len(times_ns) != 4:
        raise BlockRunError(f"startup printed {len(times_ns)} values of time_ns, expected four")
    # 1e6 ns stands for a current that never settled
    if not 0 <= times_ns[WAKE_FIGURE] < 1e6:
        raise BlockRunError(f"startup: the output stages did not settle after PD ({times_ns[WAKE_FIGURE]} ns)")
    return times_ns[WAKE_FIGURE]


# PARAMETER FILE
def write_params(header, netlist, folder):
    """Runs the block runs in folder and writes folder/model.params. Returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vref = header_value(header, "vref")
    rows = thresholds(header, netlist, folder)
    offset, weights = dac(header, netlist, folder)
    levels = pedestal(header, netlist, folder)
    wake_ns = wake(header, netlist, folder)

    title = (header.read_text().splitlines() or [""])[0]
    corner = f" at {title.lstrip('* ').strip()}" if title.startswith("*") else ""
    lines = [f"# block runs of benches/model_params.py{corner}", f"vref {vref:.9g}", f"dac_offset {offset:.9g}"]
    lines += [f"dac_weight {bit} {weight:.9g}" for bit, weight in enumerate(weights)]
    lines += [f"pedestal {vin:.9g} {value:.9g}" for vin, value in levels]
    lines += [f"threshold {vcm:.9g} {left:.9g} {right:.9g}" for vcm, left, right in rows]
    lines.append(f"wake_ns {wake_ns:.9g}")
    path = folder / "model.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description="model parameters from the block runs")
    parser.add_argument("header", type=Path, help="models, temperature and parameters, as $SIGNOFF_HEADER")
    parser.add_argument("netlist", type=Path, help="the cells, as $SIGNOFF_NETLIST")
    parser.add_argument("folder", type=Path, help="where the runs and model.params go")
    arguments = parser.parse_args()
    try:
        path = write_params(arguments.header, arguments.netlist, arguments.folder)
    except BlockRunError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    print(path.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
