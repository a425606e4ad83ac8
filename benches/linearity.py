#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CODES = 256
LEVELS_PER_CODE = 32
MARGIN = 8          # LSB of ramp below 0 V and above VREF
STEPS = (CODES + 2 * MARGIN) * LEVELS_PER_CODE
RUNNER = Path(__file__).resolve().parents[1] / "build" / "model" / "ennbisect_model.vvp"  # make model


# MODEL PARAMETERS
# The block runs at this corner and sample write the model's parameter file.
def block_params(header, netlist, folder):
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from model_params import write_params
    written = write_params(header, netlist, folder)
    if written is None or not Path(written).is_file():
        raise RuntimeError(f"write_params gave no parameter file ({written})")
    return Path(written)


def read_vref(text):
    found = re.findall(r"^\s*vref\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} vref lines in the parameter file")
    return float(found[0])


# Each threshold row keeps its midpoint and gets a width of exactly one LSB.
# Under mismatch the input-pair offset differs between the n and p pairs, so
# the midpoint moves across the range and sets the transitions, while the
# width has rows of its own.
def centred_params(text):
    lsb = read_vref(text) / CODES
    lines = []
    rows = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "threshold":
            if len(words) != 4:
                raise ValueError(f"threshold row with {len(words) - 1} numbers: {line}")
            vcm, left, right = (float(word) for word in words[1:])
            middle = (left + right) / 2
            line = f"threshold {vcm!r} {middle - lsb / 2!r} {middle + lsb / 2!r}"
            rows += 1
        lines.append(line)
    if rows < 2:
        raise ValueError(f"{rows} threshold rows in the parameter file")
    return "\n".join(lines) + "\n"


# RAMP
# The ramp overdrives the range by MARGIN at both ends, because under mismatch
# the window's midpoint near 0 V can sit about 2 LSB low, which moves the first
# transitions below 0 V.
def run_ramp(params, folder, steps, low, high):
    if not RUNNER.exists():
        raise RuntimeError(f"the model runner {RUNNER} is not built (make model)")
    run = subprocess.run(["vvp", "-N", str(RUNNER), f"+params={params}", f"+ramp={steps}",
                          f"+from={low!r}", f"+to={high!r}"],
                         capture_output=True, text=True, timeout=600)
    (folder / "ramp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"the ramp stopped with status {run.returncode}:\n{run.stdout[-2000:]}")
    return parse_ramp(run.stdout, steps)


def parse_ramp(text, steps):
    levels, codes = [], []
    for line in text.splitlines():
        if not line.startswith("ramp"):
            continue
        match = re.fullmatch(r"ramp (\S+) (\d+)", line)
        if not match or not 0 <= int(match.group(2)) < CODES:
            raise ValueError(f"unreadable ramp line: {line}")
        levels.append(float(match.group(1)))
        codes.append(int(match.group(2)))
    if len(levels) != steps + 1:
        raise ValueError(f"{len(levels)} ramp levels, expected {steps + 1}")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ValueError("ramp levels are not increasing")
    return levels, codes


# TRANSITIONS AND LINEARITY
# T[k] is the level between code k-1 and code k, taken from the number of
# ramp levels that gave a code below k (code density), half a step below the
# first level counted above it. A missing code has T[k] = T[k+1]. A
# transition with no ramp level on one side of it cannot be placed.
def transitions(levels, codes):
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    edges = []
    for k in range(1, CODES):
        below = sum(code < k for code in codes)
        if below == 0 or below == len(codes):
            raise ValueError(f"the transition to code {k} lies outside the ramp")
        edges.append(levels[0] + step * below - step / 2)
    return edges


# Endpoint definitions: the line through T[1] and T[255] sets the average code
# width W. DNL[k] = (T[k+1] - T[k]) / W - 1 for codes 1 to 254, and
# INL[k] = (T[k] - T[1]) / W - (k - 1) for codes 1 to 255. Both figures are
# the largest magnitude, with the code where it is.
def linearity(edges):
    width = (edges[-1] - edges[0]) / (len(edges) - 1)
    if width <= 0:
        raise ValueError("the ramp reaches fewer than two codes")
    dnl = [(edges[k + 1] - edges[k]) / width - 1 for k in range(len(edges) - 1)]
    inl = [(edges[k] - edges[0]) / width - k for k in range(len(edges))]
    dnl_code = max(range(len(dnl)), key=lambda k: abs(dnl[k]))
    inl_code = max(range(len(inl)), key=lambda k: abs(inl[k]))
    return abs(dnl[dnl_code]), dnl_code + 1, abs(inl[inl_code]), inl_code + 1


def measure(params, folder):
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(params).read_text()
    lsb = read_vref(text) / CODES
    centred = folder / "linearity.params"
    centred.write_text(centred_params(text))
    levels, codes = run_ramp(centred, folder, STEPS, -MARGIN * lsb, (CODES + MARGIN) * lsb)
    dnl, dnl_code, inl, inl_code = linearity(transitions(levels, codes))
    print(f"worst dnl at code {dnl_code}, worst inl at code {inl_code}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")


# SELF-TEST
# Synthetic converters with known transitions, read back through a ramp.
def synthetic_ramp(edges, steps, low=-MARGIN, high=CODES + MARGIN):
    lines = []
    for step in range(steps + 1):
        level = low + (high - low) * step / steps
        code = sum(edge < level for edge in edges)
        lines.append(f"ramp {level:.9f} {code}")
    return "\n".join(lines) + "\n"


def self_test():
    steps = STEPS
    ideal = [k - 0.5 for k in range(1, CODES)]
    failures = []

    # The ramp's step of 1/32 LSB bounds the error of a transition that is not
    # on a ramp level.
    def expect(name, edges, dnl, dnl_code, inl, inl_code, tolerance=0.04):
        got = linearity(transitions(*parse_ramp(synthetic_ramp(edges, steps), steps)))
        if (abs(got[0] - dnl) > tolerance or (inl is not None and abs(got[2] - inl) > tolerance)
                or (dnl_code and got[1] != dnl_code) or (inl_code and got[3] != inl_code)):
            failures.append(f"{name}: dnl {got[0]:.4f} at code {got[1]}, inl {got[2]:.4f} at code {got[3]},"
                            f" expected {dnl} at {dnl_code} and {inl} at {inl_code}")

    expect("perfect ramp", ideal, 0.0, None, 0.0, None, 1e-12)

    # An offset inside the ramp's margin is no error, and one past it stops.
    expect("offset of -2.5 LSB", [edge - 2.5 for edge in ideal], 0.0, None, 0.0, None, 1e-12)
    try:
        transitions(*parse_ramp(synthetic_ramp([edge - MARGIN - 1 for edge in ideal], steps), steps))
        failures.append(f"an offset of -{MARGIN + 1} LSB was measured")
    except ValueError:
        pass

    # Code 100 takes 2 LSB and the other 253 inner codes share the rest, so
    # the endpoint width stays 1 LSB.
    squeeze = 252 / 253
    wide = [0.5]
    for k in range(2, CODES):
        wide.append(wide[-1] + (2.0 if k == 101 else squeeze))
    expect("code 100 twice as wide", wide, 1.0, 100, 1 - 99 / 253, None)

    # Code 60 at 0.2 LSB and code 180 at 1.5 LSB, then the other way round.
    for narrow, broad in ((60, 180), (180, 60)):
        edges = list(ideal)
        for k in range(narrow + 1, CODES):
            edges[k - 1] -= 0.8
        for k in range(broad + 1, CODES):
            edges[k - 1] += 0.5
        width = (edges[-1] - edges[0]) / 254
        expect(f"code {narrow} narrow, code {broad} broad", edges, 1 - 0.2 / width, narrow, None, None)

    # A bow of 0.7 LSB at mid-scale, both signs.
    for size in (0.7, -0.7):
        bowed = [k - 0.5 + size * math.sin(math.pi * (k - 1) / 254) for k in range(1, CODES)]
        expect(f"bow of {size} LSB", bowed, 0.7 * math.pi / 254, None, 0.7, None)

    # A missing code reads as DNL -1.
    missing = list(ideal)
    missing[40] = missing[39]
    expect("code 40 missing", missing, 1.0, 40, None, None)

    # Unreadable ramps and parameter files must stop.
    text = synthetic_ramp(ideal, steps)
    broken = {
        "a line short": "\n".join(text.splitlines()[:-1]),
        "a garbled code": text.replace("ramp 0.500000000 0", "ramp 0.500000000 0x"),
        "a code past 255": text.replace("ramp 264.000000000 255", "ramp 264.000000000 256"),
        "levels out of order": text.replace("ramp 0.500000000 0", "ramp 0.100000000 0"),
    }
    for name, ramp in broken.items():
        try:
            parse_ramp(ramp, steps)
            failures.append(f"a ramp with {name} was read")
        except ValueError:
            pass
    ideal_params = Path("tests/cases/model_ideal.params").read_text()
    for name, params in {
        "no vref": ideal_params.replace("vref 1.5\n", ""),
        "one threshold row": ideal_params.replace("threshold 1.5 -0.0029296875 0.0029296875\n", ""),
        "a short threshold row": ideal_params.replace("threshold 1.5 -0.0029296875 0.0029296875",
                                                      "threshold 1.5 -0.0029296875"),
    }.items():
        try:
            centred_params(params)
            failures.append(f"a parameter file with {name} was read")
        except ValueError:
            pass

    # Midpoints: a window from -1 to +3 LSB is centred on +1 LSB.
    lsb = 1.5 / 256
    shifted = ideal_params.replace("threshold 0 -0.0029296875 0.0029296875",
                                   f"threshold 0 {-lsb!r} {3 * lsb!r}")
    rows = [line.split() for line in centred_params(shifted).splitlines() if line.startswith("threshold")]
    if [float(word) for word in rows[0][1:]] != [0.0, 0.5 * lsb, 1.5 * lsb]:
        failures.append(f"centred row {rows[0]}")

    for failure in failures:
        print("FAIL", failure)
    print(f"linearity self-test failures = {len(failures)}")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--self-test", action="store_true")
    parser.add_argument("--params", help="a parameter file in place of the block runs")
    parser.add_argument("--out", help="run folder with --params")
    args = parser.parse_args()

    if args.self_test:
        return self_test()
    try:
        if args.params:
            measure(args.params, Path(args.out or "build/model/linearity"))
        else:
            folder = Path(os.environ["SIGNOFF_DIR"])
            params = block_params(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
            measure(params, folder)
    except (OSError, ValueError, RuntimeError, ImportError, subprocess.SubprocessError) as error:
        print(f"linearity: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
