#!/usr/bin/env python3
"""Datasheet plots from the run folders of a sign-off run."""
import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (5.0, 3.2)
DPI = 110


# WINDOW WIDTH
def read_widths(values):
    """Width in mV per corner and common mode: nominal and every sample."""
    nominal, samples = {}, {}
    with open(values, newline="") as table:
        for row in csv.DictReader(table):
            if row["row"] not in ("window_width", "window_rails"):
                continue
            match = re.fullmatch(r"(\S+) vcm=(\S+)( sample \d+)?", row["where"])
            if not match:
                raise ValueError(f"unread point: {row['where']}")
            corner, vcm, sample = match.group(1), float(match.group(2)), match.group(3)
            value = float(row["value"])
            if sample:
                samples.setdefault(corner, {}).setdefault(vcm, []).append(value)
            else:
                nominal.setdefault(corner, {})[vcm] = value
    for corner in CORNERS:
        if corner not in nominal or corner not in samples:
            raise ValueError(f"no window widths at {corner}")
    return nominal, samples


def plot_window(values, out):
    nominal, samples = read_widths(values)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = sorted(nominal[corner].items())
        line, = axes.plot([v for v, _ in points], [w for _, w in points], marker="o",
                          markersize=3, label=f"{corner}, nominal")
        spread = sorted(samples[corner].items())
        axes.fill_between([v for v, _ in spread], [min(w) for _, w in spread],
                          [max(w) for _, w in spread], color=line.get_color(), alpha=0.15)
    axes.axhline(1.76, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(9.96, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("common mode (V)")
    axes.set_ylabel("window width (mV)")
    axes.set_title("Window width, nominal and range of 30 samples", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


# WAKE-UP
# The recorded wake-up run saves only what it measures, so its deck is run
# once more with the converter's inner nodes written out.
WAKE_NODES = ["pd", "clk", "eoc", "xadc.vhold", "xadc.vdac", "hl", "hr"]


def run_wakeup(run_dir, scratch):
    scratch.mkdir(parents=True, exist_ok=True)
    deck = (run_dir / "run.sp").read_text()
    nodes = " ".join(f"v({node})" for node in WAKE_NODES)
    deck, count = re.subn(r"^(save .*)$", rf"\1 {nodes}", deck, count=1, flags=re.M)
    if count != 1:
        raise ValueError("the wake-up deck has no save line")
    table = scratch.resolve() / "wakeup.txt"
    deck, count = re.subn(r"^(tran .*)$", rf"\1\nwrdata {table} {nodes}", deck, count=1,
                          flags=re.M)
    if count != 1:
        raise ValueError("the wake-up deck has no tran line")
    for item in run_dir.iterdir():
        if item.name not in ("run.sp", "run.log"):
            target = scratch / item.name
            if not target.exists():
                os.symlink(item.resolve(), target)
    (scratch / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(scratch))
    (scratch / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "set numdgt=10\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=600)
    (scratch / "run.log").write_bytes(result.stdout)
    if result.returncode != 0 or not table.exists():
        raise RuntimeError(f"the wake-up run failed, see {scratch / 'run.log'}")
    columns = [[] for _ in range(len(WAKE_NODES) + 1)]
    for line in table.read_text().splitlines():
        words = line.split()
        if len(words) != 2 * len(WAKE_NODES):
            raise ValueError(f"unread line in {table}")
        values = [float(w) for w in words]
        columns[0].append(values[0] * 1e9)
        for index in range(len(WAKE_NODES)):
            columns[index + 1].append(values[2 * index + 1])
    return columns


def plot_wakeup(run_dir, scratch, out):
    time_ns, pd, clk, eoc, vhold, vdac, hl, hr = run_wakeup(run_dir, scratch)
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    logic.plot(time_ns, [v + 6 for v in clk], linewidth=0.6, label="CLK")
    logic.plot(time_ns, [v + 4 for v in pd], linewidth=0.8, label="PD")
    logic.plot(time_ns, [v + 2 for v in hl], linewidth=0.8, label="HL")
    logic.plot(time_ns, hr, linewidth=0.8, label="HR")
    logic.plot(time_ns, [v - 2 for v in eoc], linewidth=0.8, label="EOC")
    logic.set_yticks([])
    logic.set_ylim(-2.5, 10.5)
    logic.legend(fontsize=6, ncol=5, loc="upper left")
    analog.plot(time_ns, vhold, linewidth=0.8, label="VHOLD")
    analog.plot(time_ns, vdac, linewidth=0.8, label="VDAC")
    analog.set_xlabel("time (ns)")
    analog.set_ylabel("V")
    analog.legend(fontsize=7)
    logic.set_title(f"Wake-up, {run_dir.name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


# MODEL LINEARITY
# Ramps that the linearity bench ran on the model, read with the bench's own
# parser, and their endpoint DNL and INL per code.
def read_ramp(ramp_log):
    sys.path.insert(0, str(ROOT / "benches"))
    import linearity

    levels, codes = linearity.parse_ramp(ramp_log.read_text(), linearity.STEPS)
    edges = linearity.transitions(levels, codes)
    width = (edges[-1] - edges[0]) / (len(edges) - 1)
    dnl = [(edges[k + 1] - edges[k]) / width - 1 for k in range(len(edges) - 1)]
    inl = [(edges[k] - edges[0]) / width - k for k in range(len(edges))]
    return levels, codes, dnl, inl


def plot_linearity(linearity_dir, runs, transfer_out, linearity_out):
    ramps = {run: read_ramp(linearity_dir / run / "ramp.log") for run in runs}

    levels, codes, _, _ = ramps[runs[0]]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.step([v * 1e3 for v in levels], codes, where="post", linewidth=0.8)
    axes.set_xlabel("VIN (mV)")
    axes.set_ylabel("code")
    axes.set_title(f"Transfer curve, model, {runs[0]}", fontsize=9)
    figure.tight_layout()
    figure.savefig(transfer_out, dpi=DPI)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.0), sharex=True)
    for run, (_, _, dnl, inl) in ramps.items():
        top.plot(range(1, len(dnl) + 1), dnl, linewidth=0.7, label=run)
        bottom.plot(range(1, len(inl) + 1), inl, linewidth=0.7, label=run)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.legend(fontsize=6, ncol=3)
    top.set_title("Endpoint DNL and INL, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(linearity_out, dpi=DPI)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "ennbisect",
                        help="output folder of a sign-off run")
    parser.add_argument("--wakeup", default="ss_cold_phase_ns_98_vin_0.744141",
                        help="folder of the wake-up run to draw")
    parser.add_argument("--linearity", nargs="+", default=["tt", "tt_sample_1", "tt_sample_2"],
                        help="folders of the linearity runs to draw, the first also as a transfer curve")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--scratch", type=Path, default=ROOT / "build" / "plots")
    options = parser.parse_args()

    plot_linearity(options.run / "spec" / "linearity", options.linearity,
                   options.out / "transfer.png", options.out / "linearity.png")
    plot_window(options.run / "spec" / "values.csv", options.out / "window_width.png")
    plot_wakeup(options.run / "spec" / "wakeup" / options.wakeup, options.scratch / "wakeup",
                options.out / "wakeup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
