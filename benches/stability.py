#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

LOOPS = ["n1a", "n1b", "n2a", "n2b", "p1a", "p1b", "p2a", "p2b"]

# The core on its real bias and divider, both inputs at the common mode and
# the latches shorted at their trip point. The headroom bench reads the same
# circuit.
CORE_AT_COMMON_MODE = [
    "* SUPPLIES",
    "VDD avdd 0 {vdd}",
    "VREFS vref_src 0 {vref}",
    "RREF vref_src vref 10",
    "VPD pd 0 0",
    "",
    "* BIAS AND OFFSET TAPS",
    "XBIAS pd nbias pbias avdd 0 bias",
    "XDIV vref pd onp onm opp opm avdd 0 offset_divider",
    "",
    "* INPUTS AT THE COMMON MODE",
    "VDAC vdac 0 {vcm}",
    "VH vhold 0 {vcm}",
    "XC vdac vhold onp onm opp opm nbias pbias pd 0 lp lm rp rm avdd 0 window_core",
    "",
    "* LATCH LOADS AT THEIR TRIP POINT",
    "XOUTL lp lm pd hl avdd 0 output_stage",
    "XOUTR rp rm pd hr avdd 0 output_stage",
    "VEQL lp lm 0",
    "VEQR rp rm 0",
]


# LOOP BREAKS
# Each regulated input xi<loop> closes its loop through a drawn metal-1 strip
# from g<loop> to the input device's gate. The strip's gate end moves to a new
# node, with a 0 V source (VINJ) from there to the gate and a current source
# (IINJ) into it. Neither has a DC value, so every loop keeps the closed
# loop's operating point. In the schematic the strip is RLOOP inside the
# input's subcircuit, and every input gets its own pair of sources. The
# extracted netlist is flat and renumbers its devices, so there the strip is
# found by its two nets.
Break = namedtuple("Break", "vsource isource drive sense")


def open_breaks(netlist):
    lines = netlist.splitlines()
    breaks = {}
    for loop in LOOPS:
        sense = f"xi{loop}_sense"
        node = f"xi{loop}_break"
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) < 3 or not re.fullmatch(r"R\w*", words[0], re.I):
                continue
            nets = [word.lower() for word in words[1:3]]
            if sorted(nets) != sorted([f"g{loop}", sense]):
                continue
            words[1 + nets.index(sense)] = node
            lines[index] = " ".join(words) + "\n" + "\n".join([
                f"VINJ_{loop} {node} {sense} dc 0 ac 0",
                f"IINJ_{loop} 0 {node} dc 0 ac 0",
            ])
            breaks[loop] = Break(f"v.xc.vinj_{loop}", f"i.xc.iinj_{loop}",
                                 f"xc.{node}", f"xc.{sense}")
            break

    if breaks:
        return "\n".join(lines) + "\n", breaks

    opened = []
    subckt = None
    for index, line in enumerate(lines):
        words = line.lower().split()
        if len(words) >= 2 and words[0] == ".subckt":
            subckt = words[1]
        elif words[:1] == [".ends"]:
            subckt = None
        elif subckt and words[:3] == ["rloop", "g", "sense"]:
            words = line.split()
            words[2] = "BREAK"
            lines[index] = " ".join(words) + "\nVINJ BREAK SENSE dc 0 ac 0\nIINJ 0 BREAK dc 0 ac 0"
            opened.append(subckt)
    for line in lines:
        words = [word for word in line.lower().split(";")[0].split() if "=" not in word]
        loop = words[0][2:] if words and words[0].startswith("xi") else None
        if loop in LOOPS and words[-1] in opened:
            breaks[loop] = Break(f"v.xc.xi{loop}.vinj", f"i.xc.xi{loop}.iinj",
                                 f"xc.xi{loop}.break", f"xc.xi{loop}.sense")
    return "\n".join(lines) + "\n", breaks


# DECK
# Middlebrook's double injection on one operating point. With VINJ driving,
# Tv = -v(break)/v(sense). With IINJ driving 1 A into the break node, the
# current through VINJ goes on into the gate, and the rest returns through
# the strip, Ti = (1 - i(VINJ))/i(VINJ). T = (Tv Ti - 1)/(Tv + Ti + 2) holds
# whatever the impedances on the two sides of the break, which here are gate
# capacitances of similar size.
def deck(header, netlist, vcm, breaks):
    lines = [
        "regulated mirror loop gain",
        f".include {header}",
        f".include {netlist}",
        f".param vcm={vcm}",
        "",
        *CORE_AT_COMMON_MODE,
        "",
        ".control",
    ]
    for loop, probe in breaks.items():
        lines += [
            f"save v({probe.drive}) v({probe.sense}) i({probe.vsource})",
            f"alter @{probe.vsource}[acmag] = 1",
            "ac dec 20 1k 10g",
            "set voltage_run = $curplot",
            f"let tv = -v({probe.drive})/v({probe.sense})",
            f"alter @{probe.vsource}[acmag] = 0",
            f"alter @{probe.isource}[acmag] = 1",
            "ac dec 20 1k 10g",
            f"alter @{probe.isource}[acmag] = 0",
            f"let ti = (1 - i({probe.vsource}))/i({probe.vsource})",
            "let gain = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)",
            "let gain_db = db(gain)",
            "let phase_deg = 180/pi*cph(gain)",
            "let dc_gain_db = gain_db[0]",
            "let margin = -1",
            "let unity = -1",
            "meas ac unity when gain_db=0 fall=1",
            "if unity gt 0",
            "  meas ac phase_unity find phase_deg at=unity",
            # The phase at unity is taken as a lag of 0 to 360 degrees, so a
            # continuous phase that picked up a whole turn below unity reads
            # the same. A lag past 180 still prints a negative margin.
            "  let turn = 360*ceil(phase_unity/360)",
            "  let margin = 180 + phase_unity - turn",
            "end",
            f"echo \"loop xi{loop}\"",
            "echo \"dc_gain_db = $&dc_gain_db\"",
            "echo \"phase_margin_deg = $&margin\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.75"))

    opened, breaks = open_breaks(Path(netlist).read_text())
    missing = [loop for loop in LOOPS if loop not in breaks]
    if missing:
        print(f"no loop strip found for {' '.join(missing)}")
        return 1

    opened_path = folder / "stability_netlist.spice"
    opened_path.write_text(opened)
    path = folder / "stability.sp"
    path.write_text(deck(header, opened_path, vcm, breaks))
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "stability.log").write_text(run.stdout + run.stderr)
    printed = 0
    for line in run.stdout.splitlines():
        if line.startswith(("loop ", "dc_gain_db", "phase_margin_deg")):
            print(line)
            printed += line.startswith("phase_margin_deg")
    if run.returncode != 0 or printed != len(LOOPS):
        print(f"ngspice status {run.returncode}, {printed} margins printed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
