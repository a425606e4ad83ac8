#!/usr/bin/env python3
"""Window width sensitivity to each window_core device's threshold."""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "cells" / "window_core.spice"
BENCH = ROOT / "benches" / "window.sp"
OTHER_CELLS = ["bias", "offset_divider", "output_stage"]
STEP_V = 1e-3

# CORNERS
CORNERS = {
    "tt": ("tt", 1.8, 27, "res_typical__cap_typical", "nom", "nom"),
    "ss_cold": ("ss", 1.62, -40, "res_high__cap_high", "high", "high"),
    "ff_hot": ("ff", 1.98, 85, "res_low__cap_low", "low", "low"),
}

# KIT MISMATCH
# sigma(Vth) = A / sqrt(W L) in mV um, from the kit's models_global. The
# nfet_01v8 model scales its whole threshold shift by a geometry factor.
PELGROM_MV_UM = {
    "sky130_fd_pr__nfet_01v8": 3.356,
    "sky130_fd_pr__pfet_01v8": 5.856,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
}


def sigma_vt_mv(model, width, length):
    sigma = PELGROM_MV_UM[model] / math.sqrt(width * length)
    if model == "sky130_fd_pr__nfet_01v8":
        sigma *= ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                  * (0.001 * 56 / (width * length) + 0.999))
    return sigma


# DEVICE GROUPS
# The first pattern that matches a flattened device name sets its group.
GROUPS = [
    ("input pairs n1, p1", r"^X[NP]1[AB]$"),
    ("input pair tails", r"^XT[NP]1$"),
    ("offset pairs n2, p2", r"^X[NP]2[AB]_\d+$"),
    ("offset tails and their copies", r"^(XTN2_|XTP2_\d|XDT[12]|XC[NP]1[AB]_T)"),
    ("mirror inputs of n1, p1", r"^XI[NP]1[AB]_"),
    ("mirror inputs of n2, p2", r"^XI[NP]2[AB]_"),
    ("n1 copies", r"^XCN1[AB]_[LR]$"),
    ("p1 turnaround and copies", r"^(XCP1[AB]|XTP1[AB]|XCP1[AB]_[LR])$"),
    ("n2 copies", r"^XCN2[AB]_[LR]$"),
    ("p2 turnaround and copies", r"^(XCP2[AB]_[LR]C?|XTP2[AB]_[LR])$"),
    ("latches", r"^X[LR][LX][AB]$"),
    ("follower references", r"^XV"),
    ("switches and logic", r"^X(E|PD|IP$|IN$)"),
]


def group_of(name):
    for label, pattern in GROUPS:
        if re.search(pattern, name):
            return label
    return "other"


# NETLIST
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def parse_core(text):
    """window_core's ports, its nested subcircuits and its own lines."""
    nested, top, stack, ports = {}, [], [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            stack.append((words[1], words[2:], []))
        elif keyword == ".ends":
            name, subckt_ports, lines = stack.pop()
            if stack:
                nested[name] = (subckt_ports, lines)
            elif name == "window_core":
                ports = subckt_ports
        elif not stack:
            raise ValueError(f"line outside window_core: {line}")
        elif len(stack) == 1:
            top.append(line)
        else:
            stack[-1][2].append(line)
    if ports is None or stack:
        raise ValueError("window_core subcircuit not closed")
    return ports, nested, top


def flatten(text):
    """window_core with nested instances expanded and a source on every gate."""
    ports, nested, top = parse_core(text)
    flat = []
    for line in top:
        words = line.split()
        if words[0][0] in "xX" and words[-1] in nested:
            instance = words[0]
            sub_ports, sub_lines = nested[words[-1]]
            mapping = dict(zip(sub_ports, words[1:-1]))
            for sub_line in sub_lines:
                sub_words = sub_line.split()
                count = _node_count(sub_words)
                nodes = [mapping.get(node, f"{instance}_{node}") for node in sub_words[1:1 + count]]
                name = f"{sub_words[0][0]}{instance[1:]}_{sub_words[0][1:]}"
                flat.append(" ".join([name] + nodes + sub_words[1 + count:]))
        else:
            flat.append(line)

    devices, out = [], []
    for line in flat:
        words = line.split()
        model = words[5] if len(words) > 5 else ""
        if words[0][0] in "xX" and model in PELGROM_MV_UM:
            name = words[0]
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            width, length = float(params["W"]), float(params["L"])
            source = f"VG_{name[1:]}"
            gate = f"{name}__gate"
            out.append(" ".join([name, words[1], gate] + words[3:]))
            out.append(f"{source} {gate} {words[2]} 0")
            devices.append((name, source.lower(), model, width, length))
        else:
            out.append(line)
    if not devices:
        raise ValueError("no MOS devices found in window_core")
    netlist = [".subckt window_core " + " ".join(ports)] + out + [".ends window_core"]
    return "\n".join(netlist) + "\n", devices


def _node_count(words):
    first = words[0][0].lower()
    if first in "vcril":
        return 2
    if first == "x":
        return 4 if any(w.startswith("sky130_fd_pr__") and "fet" in w for w in words) else \
            len([w for w in words[1:] if "=" not in w]) - 1
    raise ValueError(f"unknown element {words[0]}")


# DECK
def header(corner, supply=None):
    process, vdd, temp, rescap, res, cap = CORNERS[corner]
    vdd = supply or vdd
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{process}.spice",
                f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice",
                "continuous/models_global.spice", "continuous/models_fet.spice",
                "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                f"rescap/{rescap}.spice"]
    lines += [f".include {kit / name}" for name in includes]
    lines += [f".temp {temp}", f".param vdd={vdd}", ".param vref=1.5"]
    return lines, vdd


# a crossing that is not found leaves a value that fails the check
SWEEP_MEAS = ["let left = 1", "let right = -1",
              "meas dc left when i(VEQL)=0 cross=1",
              "meas dc right when i(VEQR)=0 cross=1"]


def build_deck(corner, vcm, core_path, sources, vdd=None):
    bench = BENCH.read_text().splitlines()
    head, supply = header(corner, vdd)
    control = bench.index(".control")
    # The bench reads its thresholds on a transient triangle; this deck sweeps
    # VSW in DC instead, so the source is given a plain DC value.
    body = ["VSW vhold hcm 0" if line.split()[:1] == ["VSW"] else line
            for line in bench[1:control]]
    if body.count("VSW vhold hcm 0") != 1:
        raise ValueError("the window bench has no single VSW source")
    deck = [bench[0]] + head + body
    deck.append(f".param vcm={vcm}")
    deck += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in OTHER_CELLS]
    deck.append(f".include {core_path}")
    deck += [".control", "save i(VEQL) i(VEQR)",
             "dc VSW -0.015 0.015 0.001"] + SWEEP_MEAS + ['echo "shift none $&left $&right"',
             "foreach source " + " ".join(sources),
             "  alter @v.xc.{$source}[dc] = " + repr(STEP_V),
             "  dc VSW -0.015 0.015 0.001"] + SWEEP_MEAS + ['  echo "shift $source $&left $&right"',
             "  alter @v.xc.{$source}[dc] = 0",
             "end", ".endc", ".end"]
    return "\n".join(deck) + "\n"


SHIFT_LINE = re.compile(r"^shift\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_shifts(log, sources):
    """Threshold shifts in mV per mV of gate source, each device against the nominal run."""
    found = {}
    for line in log.splitlines():
        match = SHIFT_LINE.match(line)
        if match:
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if "none" not in found:
        raise ValueError("the nominal sweep printed no thresholds")
    left0, right0 = found["none"]
    if not (left0 < 0.5 and right0 > -0.5):
        raise ValueError("the nominal sweep found no crossing")
    shifts = {}
    for source in sources:
        if source not in found:
            raise ValueError(f"no thresholds for {source}")
        left, right = found[source]
        if left >= 0.5 or right <= -0.5:
            raise ValueError(f"no crossing with {source} stepped")
        shifts[source] = ((left - left0) / STEP_V, (right - right0) / STEP_V)
    return (left0, right0), shifts


# HEADROOM
# Branch devices of window_core, each with the node that names its branch.
HEADROOM_DEVICES = [
    ("n1 tail", "xtn1", "nfet_01v8"), ("n1", "xn1a", "nfet_01v8_lvt"),
    ("p1 tail", "xtp1", "pfet_01v8"), ("p1", "xp1a", "pfet_01v8_lvt"),
    ("n2 tail", "xtn2_1", "nfet_01v8"), ("n2", "xn2a_1", "nfet_01v8_lvt"),
    ("p2 tail", "xtp2_1", "pfet_01v8"), ("p2", "xp2a_1", "pfet_01v8_lvt"),
    ("n1 mirror input", "xin1a.xm", "pfet_01v8"), ("n1 follower", "xin1a.xc", "pfet_01v8_lvt"),
    ("n2 mirror input", "xin2a.xm", "pfet_01v8"), ("n2 follower", "xin2a.xc", "pfet_01v8_lvt"),
    ("p1 mirror input", "xip1a.xm", "nfet_01v8"), ("p1 follower", "xip1a.xc", "nfet_01v8_lvt"),
    ("p2 mirror input", "xip2a.xm", "nfet_01v8"), ("p2 follower", "xip2a.xc", "nfet_01v8_lvt"),
    ("p1 turnaround copy", "xcp1a", "nfet_01v8"), ("p1 turnaround", "xtp1a", "pfet_01v8"),
    ("p2 turnaround copy", "xcp2a_l", "nfet_01v8"), ("p2 turnaround", "xtp2a_l", "pfet_01v8"),
    ("n1 latch copy", "xcn1a_l", "pfet_01v8"), ("p1 latch copy", "xcp1b_l", "pfet_01v8"),
    ("latch diode", "xlla", "nfet_01v8"),
]


def headroom(corner, supply, vcm, workdir):
    """Drain-source voltage, saturation voltage, current and gm of each branch device."""
    bench = BENCH.read_text().splitlines()
    head, _ = header(corner, supply)
    control = bench.index(".control")
    # The triangle starts 60 mV below VDAC, so VSW is set to 0 as in the sweep
    # decks, and both inputs sit at the common mode.
    body = ["VSW vhold hcm 0" if line.split()[:1] == ["VSW"] else line for line in bench[1:control]]
    if body.count("VSW vhold hcm 0") != 1:
        raise ValueError("the window bench has no single VSW source")
    deck = [bench[0]] + head + body + [f".param vcm={vcm}"]
    deck += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in OTHER_CELLS + ["window_core"]]
    deck += [".control", "op"]
    for label, device, model in HEADROOM_DEVICES:
        name = f"@m.xc.{device}.msky130_fd_pr__{model}"
        deck += [f"let vds = {name}[vds]", f"let vdsat = {name}[vdsat]", f"let id = {name}[id]",
                 f"let gm = {name}[gm]", f'echo "device {device} $&vds $&vdsat $&id $&gm"']
    deck += [".endc", ".end"]
    folder = workdir / f"headroom_{corner}_{supply}_{vcm}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, timeout=600)
    log = result.stdout.decode(errors="replace")
    (folder / "run.log").write_text(log)
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "device":
            found[words[1]] = tuple(float(word) for word in words[2:])
    missing = [device for _, device, _ in HEADROOM_DEVICES if device not in found]
    if result.returncode != 0 or missing:
        raise RuntimeError(f"headroom run failed at {corner} {vcm} V ({missing}), see {folder}")
    return found


def print_headroom(corner, supply, vcms, workdir):
    results = {vcm: headroom(corner, supply, vcm, workdir) for vcm in vcms}
    def margin(vds, vdsat, current, gm):
        return f"{1000 * (abs(vds) - abs(vdsat)):8.0f} ({1e6 * abs(current):5.1f})"

    def gm_id(vds, vdsat, current, gm):
        return f"{gm / abs(current):.1f}" if abs(current) > 1e-7 else ""

    tables = [
        (f"headroom at {corner}, {supply} V: |Vds| - |Vdsat| in mV (drain current in uA)", margin, 16),
        (f"gm/Id at {corner}, {supply} V, in 1/V (blank below 0.1 uA)", gm_id, 10),
    ]
    for title, cell, width in tables:
        print(f"\n{title}")
        print(f"{'branch':<22}" + "".join(f"{f'{vcm} V':>{width}}" for vcm in vcms))
        for label, device, _ in HEADROOM_DEVICES:
            print(f"{label:<22}" + "".join(f"{cell(*results[vcm][device]):>{width}}" for vcm in vcms))


# TABLE
def contributions(devices, shifts):
    """Each device's sigma in mV on the left threshold, the right one, the width and the midpoint."""
    rows = []
    for name, source, model, width, length in devices:
        sigma = sigma_vt_mv(model, width, length)
        left, right = shifts[source]
        rows.append((name, group_of(name), sigma, sigma * left, sigma * right,
                     sigma * (right - left), sigma * (right + left) / 2))
    return rows


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def group_table(rows):
    table = {}
    for name, group, sigma, left, right, width, midpoint in rows:
        entry = table.setdefault(group, [[], [], [], []])
        for column, value in zip(entry, (left, right, width, midpoint)):
            column.append(value)
    return {group: tuple(rss(column) for column in columns) for group, columns in table.items()}


def run_point(corner, vcm, workdir, core_path, devices):
    sources = [source for _, source, *_ in devices]
    folder = workdir / f"{corner}_vcm_{vcm}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(build_deck(corner, vcm, core_path, sources))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, timeout=3600)
    log = result.stdout.decode(errors="replace")
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner} {vcm} V, see {folder / 'run.log'}")
    return read_shifts(log, sources)


def print_tables(corner, results, devices, detail):
    vcms = list(results)
    groups = {}
    totals = {}
    for vcm in vcms:
        (left0, right0), shifts = results[vcm]
        rows = contributions(devices, shifts)
        groups[vcm] = group_table(rows)
        totals[vcm] = tuple(rss(column) for column in zip(*[row[3:] for row in rows]))
        if detail:
            print(f"\ndevices at {corner}, {vcm} V (mV of sigma)")
            print(f"{'device':<16} {'sigma_vt':>8} {'left':>7} {'right':>7} {'width':>7}")
            for name, group, sigma, left, right, width, midpoint in sorted(rows, key=lambda r: -abs(r[5])):
                print(f"{name:<16} {sigma:8.3f} {left:7.3f} {right:7.3f} {width:7.3f}")
    print(f"\nwidth sigma by group at {corner}, mV (root-sum-square within each group)")
    print(f"{'group':<32}" + "".join(f"{f'{vcm} V':>9}" for vcm in vcms))
    names = [label for label, _ in GROUPS] + ["other"]
    for label in names:
        if any(label in groups[vcm] for vcm in vcms):
            print(f"{label:<32}" + "".join(f"{groups[vcm].get(label, (0, 0, 0, 0))[2]:9.3f}" for vcm in vcms))
    print(f"{'total width':<32}" + "".join(f"{totals[vcm][2]:9.3f}" for vcm in vcms))
    print(f"{'left threshold':<32}" + "".join(f"{totals[vcm][0]:9.3f}" for vcm in vcms))
    print(f"{'right threshold':<32}" + "".join(f"{totals[vcm][1]:9.3f}" for vcm in vcms))
    print(f"{'midpoint':<32}" + "".join(f"{totals[vcm][3]:9.3f}" for vcm in vcms))
    for vcm in vcms:
        (left0, right0), _ = results[vcm]
        print(f"width_sigma_mv = {totals[vcm][2]:.4f}  ({corner}, {vcm} V, nominal width {1000 * (right0 - left0):.3f} mV)")


# SELF-TEST
def self_test():
    failures = []

    def check(condition, text):
        if not condition:
            failures.append(text)

    # known sigma: 4 um2 nfet_01v8_lvt gives 5.456 / 2
    check(abs(sigma_vt_mv("sky130_fd_pr__nfet_01v8_lvt", 4, 1) - 2.728) < 1e-9, "lvt sigma")
    check(abs(sigma_vt_mv("sky130_fd_pr__nfet_01v8", 4, 1)
              - 1.678 * 1.056 * 1.02625 * 1.013) < 1e-3, "nfet geometry factor")

    devices = [("XN1A", "vg_n1a", "sky130_fd_pr__nfet_01v8_lvt", 4, 1),
               ("XN2A_1", "vg_n2a_1", "sky130_fd_pr__nfet_01v8_lvt", 4, 1),
               ("XLLA", "vg_lla", "sky130_fd_pr__nfet_01v8_lvt", 4, 1)]
    # shared device moves both thresholds, offset device opens the window
    # on one side and closes it on the other, latch device moves one side
    log = "\n".join(["shift none -0.003 0.003",
                     "shift vg_n1a -0.0035 0.0025",
                     "shift vg_n2a_1 -0.0025 0.0025",
                     "shift vg_lla -0.0030 0.0032"])
    nominal, shifts = read_shifts(log, [d[1] for d in devices])
    rows = {row[0]: row for row in contributions(devices, shifts)}
    check(abs(rows["XN1A"][5]) < 1e-9, "shared device must leave the width alone")
    check(abs(rows["XN2A_1"][5] - 2.728 * (-1.0)) < 1e-6, "offset device counts twice, with its sign")
    check(abs(rows["XLLA"][5] - 2.728 * 0.2) < 1e-6, "latch device moves the width by its own side")
    check(abs(rows["XN1A"][6] - 2.728 * (-0.5)) < 1e-6, "midpoint of a shared device")
    total = rss(row[5] for row in rows.values())
    check(abs(total - 2.728 * math.sqrt(1.0 + 0.04)) < 1e-6, "root-sum-square")

    # a missing device, a missing nominal run and a lost crossing must fail
    for bad in ["shift none -0.003 0.003\nshift vg_n1a -0.0035 0.0025\nshift vg_n2a_1 -0.0025 0.0025",
                "shift vg_n1a -0.0035 0.0025\nshift vg_n2a_1 -0.0025 0.0025\nshift vg_lla -0.003 0.0032",
                log.replace("shift vg_lla -0.0030 0.0032", "shift vg_lla 1 0.0032")]:
        try:
            read_shifts(bad, [d[1] for d in devices])
            failures.append("a garbled log was accepted")
        except ValueError:
            pass

    # flattening finds nested devices and puts a source on every gate
    text = "\n".join([".subckt window_core A B AVDD AVSS",
                      ".subckt inner D G AVSS",
                      "XM D G AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
                      ".ends inner",
                      "XI1 A B AVSS inner",
                      "XLLA A A AVSS AVSS sky130_fd_pr__nfet_01v8 W=2 L=1",
                      "C1 A AVSS 1f",
                      ".ends window_core"])
    netlist, found = flatten(text)
    check([d[0] for d in found] == ["XI1_M", "XLLA"], f"flattened devices {[d[0] for d in found]}")
    check("XI1_M A XI1_M__gate AVSS AVSS" in netlist and "VG_I1_M XI1_M__gate B 0" in netlist,
          "gate source of a nested device")

    for text in failures:
        print(f"FAIL {text}")
    print(f"failures = {len(failures)}")
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vcm", default="0.1,0.75,1.4")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sensitivity")
    parser.add_argument("--devices", action="store_true", help="print every device's share too")
    parser.add_argument("--headroom", action="store_true", help="print the headroom table instead")
    parser.add_argument("--vdd", type=float, help="supply, in place of the corner's own")
    parser.add_argument("--core", type=Path, default=CORE, help="window_core netlist to take apart")
    parser.add_argument("--self-test", action="store_true")
    arguments = parser.parse_args()
    if arguments.self_test:
        return self_test()

    vcms = [float(value) for value in arguments.vcm.split(",")]
    workdir = arguments.out.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if arguments.headroom:
        supply = arguments.vdd or CORNERS[arguments.corner][1]
        print_headroom(arguments.corner, supply, vcms, workdir)
        return 0
    netlist, devices = flatten(arguments.core.read_text())
    core_path = workdir / "window_core_gates.spice"
    core_path.write_text(netlist)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {vcm: pool.submit(run_point, arguments.corner, vcm, workdir, core_path, devices)
                   for vcm in vcms}
        results = {vcm: future.result() for vcm, future in futures.items()}
    print_tables(arguments.corner, results, devices, arguments.devices)
    return 0


if __name__ == "__main__":
    sys.exit(main())
