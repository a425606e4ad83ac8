#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

LOOPS = ["n1a", "n1b", "n2a", "n2b", "p1a", "p1b", "p2a", "p2b"]

# LOOP RESISTORS
# Each regulated input xi<loop> closes its loop through a drawn metal-1 strip
# from g<loop> to the input device's gate. In the schematic it is RLOOP inside
# the input's subcircuit. The extracted netlist is flat and renumbers its
# devices, so there the strip is found by its two nets.
def loop_breaks(netlist):
    breaks = {}
    schematic = re.search(r"^RLOOP\s+G\s+SENSE\s", netlist, re.I | re.M)
    for loop in LOOPS:
        sense = f"xi{loop}_sense"
        flat = re.search(rf"^(R\w*)\s+(?:g{loop}\s+{sense}|{sense}\s+g{loop})\s", netlist, re.I | re.M)
        if flat:
            breaks[loop] = (f"@r.xc.{flat.group(1).lower()}", f"xc.{sense}")
        elif schematic and re.search(rf"^xi{loop}\s", netlist, re.I | re.M):
            breaks[loop] = (f"@r.xc.xi{loop}.rloop", f"xc.xi{loop}.sense")
    return breaks


# DECK
# AVDD carries the AC stimulus. Each loop takes two AC runs, closed and then
# with its strip raised to 1 TOhm in AC only, so both share one operating
# point. Their difference is the response to a source in series with the
# strip, so T = -dv(g)/dv(sense), as with a 0 V source broken into the loop.
def deck(header, netlist, vcm, breaks):
    lines = [
        "regulated mirror loop gain",
        f".include {header}",
        f".include {netlist}",
        f".param vcm={vcm}",
        "",
        "* SUPPLIES",
        "VDD avdd 0 dc {vdd} ac 1",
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
        "",
        ".control",
    ]
    for loop, (strip, sense) in breaks.items():
        lines += [
            f"save v(xc.g{loop}) v({sense})",
            "ac dec 20 1k 10g",
            "set closed = $curplot",
            f"let g_closed = v(xc.g{loop})",
            f"let sense_closed = v({sense})",
            f"let strip_ohm = {strip}[resistance]",
            f"alter {strip}[ac] = 1e12",
            "ac dec 20 1k 10g",
            f"let gain = -({{$closed}}.g_closed - v(xc.g{loop}))/({{$closed}}.sense_closed - v({sense}))",
            f"alter {strip}[ac] = {{$closed}}.strip_ohm",
            "let gain_db = db(gain)",
            "let phase_deg = 180/pi*cph(gain)",
            "let dc_gain_db = gain_db[0]",
            "let margin = -1",
            "let unity = -1",
            "meas ac unity when gain_db=0 fall=1",
            "if unity gt 0",
            "  meas ac phase_unity find phase_deg at=unity",
            # At 0.1 V the n1 loops idle on the follower bias and their phase
            # gains a whole turn below 1 MHz, so the phase at unity is taken
            # as a lag of 0 to 360 degrees. A lag past 180 still prints a
            # negative margin.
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

    breaks = loop_breaks(Path(netlist).read_text())
    missing = [loop for loop in LOOPS if loop not in breaks]
    if missing:
        print(f"no loop strip found for {' '.join(missing)}")
        return 1

    path = folder / "stability.sp"
    path.write_text(deck(header, netlist, vcm, breaks))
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
