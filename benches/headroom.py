#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

from stability import CORE_AT_COMMON_MODE

# PAIRS AND THE INPUTS THAT HOLD THEIR DRAINS
# Each side is every finger with the side's gate and its other two terminals
# on the side's drain and on the tail (or the rail). Extracted netlists are
# flat, renumber the devices and write some fingers drain and source the
# other way round, so fingers are found by their nets. A mirror input's gate
# is the SENSE end of its loop strip, which the extracted netlist names
# xin2a_sense, and the schematic's inputs are expanded to the same names.
# Dummies have every terminal on a rail.
GROUPS = {
    "n1": ("nfet_01v8_lvt", [("vhold", "dn1a", "tn1"), ("vdac", "dn1b", "tn1")]),
    "p1": ("pfet_01v8_lvt", [("vhold", "dp1a", "tp1"), ("vdac", "dp1b", "tp1")]),
    "n2": ("nfet_01v8_lvt", [("offn_p", "dn2a", "tn2"), ("offn_m", "dn2b", "tn2")]),
    "p2": ("pfet_01v8_lvt", [("offp_p", "dp2a", "tp2"), ("offp_m", "dp2b", "tp2")]),
    "n2_input": ("pfet_01v8", [("xin2a_sense", "dn2a", "avdd"), ("xin2b_sense", "dn2b", "avdd")]),
    "p2_input": ("nfet_01v8", [("xip2a_sense", "dp2a", "avss"), ("xip2b_sense", "dp2b", "avss")]),
}
OFFSET_PAIRS = ["n2", "p2"]
DEVICE_LINE = re.compile(r"^finger (\S+) (\S+) (\S+) (\S+)$")


def subcircuits(netlist):
    """Ports and element lines of every subcircuit, continuations joined."""
    found, stack = {}, []
    for raw in netlist.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and stack and stack[-1][2]:
            stack[-1][2][-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            stack.append((words[1], [w for w in words[2:] if "=" not in w], []))
        elif words[0] == ".ends" and stack:
            name, ports, lines = stack.pop()
            found.setdefault(name, (ports, lines))
        elif stack:
            stack[-1][2].append(line.strip())
    return found


def core_devices(netlist):
    """Path, drain, gate, source and model of every MOS of window_core, one level down too."""
    found = subcircuits(netlist)
    if "window_core" not in found:
        raise ValueError("no window_core subcircuit")
    devices = []
    for line in found["window_core"][1]:
        words = [w for w in line.lower().split() if "=" not in w]
        if words[0][0] != "x" or len(words) < 3:
            continue
        if words[-1] in found and not words[-1].startswith("sky130_fd_pr__"):
            ports, lines = found[words[-1]]
            nets = dict(zip(ports, words[1:-1]))
            for inner in lines:
                inner_words = [w for w in inner.lower().split() if "=" not in w]
                if inner_words[0][0] == "x" and len(inner_words) == 6:
                    terminals = [nets.get(net, f"{words[0]}_{net}") for net in inner_words[1:4]]
                    devices.append((f"{words[0]}.{inner_words[0]}", *terminals, inner_words[5]))
        elif len(words) == 6:
            devices.append((words[0], *words[1:4], words[5]))
    return devices


def find_fingers(netlist):
    """Path and model of every finger, by group and side."""
    fingers = {(group, side): [] for group in GROUPS for side in (0, 1)}
    for path, drain, gate, source, model in core_devices(netlist):
        for group, (kind, sides) in GROUPS.items():
            for side, (side_gate, side_drain, tail) in enumerate(sides):
                if model == f"sky130_fd_pr__{kind}" and gate == side_gate \
                        and sorted([drain, source]) == sorted([side_drain, tail]):
                    fingers[(group, side)].append((path, model))
    return fingers


# DECK
# The core on its real bias and divider, both inputs at the common mode and
# the latches shorted at their trip point, as in the window and stability
# benches. The drain-source voltage less the model's saturation voltage of
# every finger is read from one operating point. The header comes last, so
# its parameters override any default of the netlist, as in a deck.
def deck(header, netlist, fingers):
    lines = [
        "offset pair headroom",
        f".include {netlist}",
        f".include {header}",
        "",
        *CORE_AT_COMMON_MODE,
        "",
        ".control",
        "op",
        # a failed operating point leaves the devices at their last iteration
        'echo "plot $curplot"',
    ]
    # A failed let keeps the vector's old value, so each finger starts from
    # a reading 1 V into triode.
    for found in fingers.values():
        for instance, model in found:
            name = f"@m.xc.{instance}.m{model}"
            lines += ["let vds = 0", "let vdsat = 1", "let id = 0",
                      f"let vds = {name}[vds]", f"let vdsat = {name}[vdsat]",
                      f"let id = {name}[id]", f'echo "finger {instance} $&vds $&vdsat $&id"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def margins(log, fingers):
    """Worst |Vds| - |Vdsat| of each group in mV, with that finger's current in uA."""
    if not re.search(r"^plot op\d*\s*$", log, re.M):
        raise ValueError("no operating point")
    read = {}
    for line in log.splitlines():
        match = DEVICE_LINE.match(line.strip())
        if match:
            read[match.group(1)] = tuple(float(value) for value in match.group(2, 3, 4))
    worst = {}
    for (group, side), found in fingers.items():
        for instance, _ in found:
            if instance not in read:
                raise ValueError(f"no reading for {instance}")
            vds, vdsat, current = read[instance]
            margin = 1000 * (abs(vds) - abs(vdsat))
            if group not in worst or margin < worst[group][0]:
                worst[group] = (margin, 1e6 * abs(current))
    return worst


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        fingers = find_fingers(Path(netlist).read_text())
    except ValueError as error:
        print(error)
        return 1
    missing = [f"{group}{'ab'[side]}" for (group, side), found in fingers.items() if not found]
    if missing:
        print(f"no finger found for {' '.join(missing)}")
        return 1

    path = folder / "headroom.sp"
    path.write_text(deck(header, netlist, fingers))
    try:
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                             text=True, timeout=600)
    except subprocess.TimeoutExpired:
        print("ngspice timed out")
        return 1
    (folder / "headroom.log").write_text(run.stdout + run.stderr)
    try:
        worst = margins(run.stdout, fingers)
    except ValueError as error:
        print(f"ngspice status {run.returncode}, {error}")
        return 1
    for group in GROUPS:
        margin, current = worst[group]
        print(f"{group}_margin_mv = {margin:.1f}")
        print(f"{group}_current_ua = {current:.3f}")
    print(f"offset_margin_mv = {min(worst[group][0] for group in OFFSET_PAIRS):.1f}")
    return 0 if run.returncode == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
