#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES_DIR = ROOT / "tests" / "cases"
ANALOG_INCLUDE = ".include cells/ennbisect_analog.spice"
MODEL_RUNNER = ROOT / "build" / "model" / "ennbisect_model.vvp"
TIMEOUT_S = 60

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
LOOP_LINE = re.compile(r"^loop\s+(\S+)\s*$")


# FIGURES FROM A LOG
# Each figure keeps the loop it was printed under, so the stability bench's
# repeated names stay apart.
def parse_figures(text):
    figures = []
    loop = None
    for line in text.splitlines():
        match = LOOP_LINE.match(line)
        if match:
            loop = match.group(1)
            continue
        match = FIGURE_LINE.match(line)
        if match:
            figures.append((loop, match.group(1), float(match.group(2))))
    return figures


def values(figures, name, loop=None):
    return [value for where, key, value in figures
            if key == name and (loop is None or where == loop)]


# CHECKS
# A check returns None when it holds, or a "got ... expected ..." text.
def near(name, expected, tolerance, count=1, loop=None):
    # count None takes every printed value, at least one
    label = f"{loop}.{name}" if loop else name

    def check(figures):
        found = values(figures, name, loop)
        if not found or (count is not None and len(found) != count):
            return f"got {len(found)} x {label} expected {count or 'some'} x {label}"
        for value in found:
            if abs(value - expected) > tolerance:
                return f"got {label} = {value:g} expected {expected:g} +- {tolerance:g}"
        return None
    return check


def printed(name, count):
    def check(figures):
        found = len(values(figures, name))
        return None if found == count else f"got {found} x {name} expected {count} x {name}"
    return check


def in_order(name, expected, relative):
    # each printed value against its own answer, within a fraction of it
    def check(figures):
        found = values(figures, name)
        if len(found) != len(expected):
            return f"got {len(found)} x {name} expected {len(expected)} x {name}"
        for value, want in zip(found, expected):
            if abs(value - want) > relative * abs(want):
                return f"got {name} = {found} expected {expected} within {relative:.0%}"
        return None
    return check


def conversion_refused(figures):
    ended = values(figures, "ended")
    error = values(figures, "code_error")
    if len(ended) != 1 or len(error) != 1:
        return f"got ended = {ended} code_error = {error} expected one of each"
    if ended[0] == 1 and error[0] <= 1:
        return (f"got ended = {ended[0]:g} code_error = {error[0]:g} "
                "expected ended = 0 or code_error > 1")
    return None


# MODEL PARAMETER FILE
def read_params(path):
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            rows.setdefault(words[0], []).append(tuple(float(word) for word in words[1:]))
    return rows


def no_param(keyword):
    def check(rows):
        return f"got {keyword} rows {rows[keyword]} expected none" if keyword in rows else None
    return check


def param_rows(keyword, expected, tolerance):
    # every row of the keyword, in order, each value within tolerance
    def check(rows):
        found = rows.get(keyword, [])
        if len(found) != len(expected) or any(len(row) != len(want) for row, want in zip(found, expected)):
            return f"got {keyword} rows {found} expected {len(expected)} rows like {expected[0]}"
        for row, want in zip(found, expected):
            if any(abs(value - target) > tolerance for value, target in zip(row, want)):
                return f"got {keyword} {row} expected {want} +- {tolerance:g}"
        return None
    return check


# KNOWN ANSWERS
VDD = 1.8
VREF = 1.5
LSB = VREF / 256


def wakeup_ns(phase_ns):
    # PD and START cross VDD/2 at wake + 0.5 ns, the clock falls at 0.5 ns +
    # k*100 ns and rises at 50.5 ns + k*100 ns, and each input bridge adds
    # 0.1 ns. The control takes START at the rising edge after the first
    # falling edge that saw PD low (E0), the code-127 decision is registered
    # at E1, and EOC crosses VDD/2 after the co-simulator's output delay
    # (1 ns) and half of its 1 ns output edge.
    wake = 450.0 + phase_ns
    pd_seen = wake + 0.5 + 0.1
    falling = 0.6 + 100.0 * math.ceil((pd_seen - 0.6) / 100.0)
    first_edge = falling - 0.1 + 50.0
    return first_edge + 100.0 + 0.1 + 1.0 + 0.5 - wake


def loop_margin(gain, pole1, pole2):
    # unity-gain frequency of gain / ((1 + jf/p1) (1 + jf/p2)) by bisection in log f
    low, high = 1.0, 1e13
    for _ in range(200):
        frequency = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2))
        if magnitude > 1:
            low = frequency
        else:
            high = frequency
    return 180.0 - math.degrees(math.atan(frequency / pole1) + math.atan(frequency / pole2))


def sweep_margin(response):
    # phase margin at the first fall through 0 dB, phase followed from 1 kHz
    previous, phase, last = None, 0.0, None
    for step in range(14001):
        frequency = 1e3 * 10 ** (step / 2000)
        value = response(frequency)
        if last is not None:
            phase += cmath.phase(value / last)
        last = value
        if previous is not None and previous >= 1 > abs(value):
            return 180.0 + math.degrees(phase)
        previous = abs(value)
    return -1


def shared_loop(gain, pole1, pole2, series_source=False):
    # Loop gain of shared_loop_body in tests/cases/loops_*.spice, or with
    # series_source what a 0 V source alone at its strip reads,
    # Tv = T (1 + Zg/Zs) + Zg/Zs with Zg and Zs the impedances of G and SENSE.
    rout = 1 / (2 * math.pi * pole2 * 2e-12)

    def response(frequency):
        s = 2j * math.pi * frequency
        z_g = rout / (1 + s * rout * 1e-12)
        ratio = z_g * s * 1e-12
        drive = gain / (1 + s / (2 * math.pi * pole1)) * z_g / rout
        return drive + ratio if series_source else drive / (1 + ratio)
    return response


# Second poles of the loops in tests/cases/loops_standin.spice, in the order
# the bench visits them. Neighbours alternate between high and low margins so
# a value carried over from the previous loop shows. The loops marked shared
# have equal capacitance on both sides of the break.
LOOP_POLE2 = {
    "xin1a": (100e6, "shared"), "xin1b": (20e6, ""), "xin2a": (300e6, ""), "xin2b": (None, ""),
    "xip1a": (200e6, ""), "xip1b": (40e6, "shared"), "xip2a": (150e6, ""), "xip2b": (25e6, ""),
}


def misread_by_series_source(pole2):
    # the case must tell the methods apart
    def check(figures):
        true = sweep_margin(shared_loop(100, 1e6, pole2))
        misread = sweep_margin(shared_loop(100, 1e6, pole2, series_source=True))
        if abs(misread - true) <= 10:
            return f"got a series-source error of {misread - true:.1f} deg expected more than 10"
        return None
    return check


def loop_checks():
    checks = []
    for loop, (pole2, body) in LOOP_POLE2.items():
        if pole2 is None:
            # gain 0.5 never reaches 0 dB
            checks.append(near("dc_gain_db", 20 * math.log10(0.5), 0.2, loop=loop))
            checks.append(near("phase_margin_deg", -1, 1e-6, loop=loop))
        elif body == "shared":
            checks.append(near("dc_gain_db", 40.0, 0.2, loop=loop))
            checks.append(near("phase_margin_deg", sweep_margin(shared_loop(100, 1e6, pole2)), 1.0,
                               loop=loop))
            checks.append(misread_by_series_source(pole2))
        else:
            checks.append(near("dc_gain_db", 40.0, 0.2, loop=loop))
            checks.append(near("phase_margin_deg", loop_margin(100, 1e6, pole2), 1.0, loop=loop))
    checks.append(printed("phase_margin_deg", len(LOOP_POLE2)))
    return checks


# The parameters that the block runs must find in tests/cases/blocks_standin.spice
# and window_standin.spice, rows in the order the model reads them.
def block_params(bit3_gain=1, pedestal=0.5e-3):
    weights = [(bit, 2 ** bit * LSB * (bit3_gain if bit == 3 else 1)) for bit in range(8)]
    return [
        param_rows("vref", [(VREF,)], 1e-9),
        param_rows("dac_offset", [(0.3e-3,)], 20e-6),
        param_rows("dac_weight", weights, 20e-6),
        param_rows("pedestal", [(0.0, pedestal), (1.5, pedestal)], 20e-6),
        param_rows("threshold", [(vcm, -2e-3, 4e-3) for vcm in (0.0, 0.1, 0.75, 1.4, 1.5)], 0.1e-3),
        no_param("wake_ns"),
    ]


# The wake-up run finds the earliest edge from which every decision was right
# within 3.125 ns above the time at which the stand-in's OUT crosses VDD/2,
# tau*ln(2) after PD (the lag of PD's 1 ns edge is that of a step at its
# middle) and 0.35 ns for the output's own 1 kOhm and 0.5 pF.
def wake_edge_ns(tau_ns):
    return tau_ns * math.log(2) + 0.35 + 3.125 / 2


# The taps' error in the low half before the first decision, from 1 ns after
# CLK falls, PD 49 ns after the rising edge at 50.5 ns: the worst of the
# bench's three phases.
def first_decision_error_pct(tau_ns):
    return 100 * math.exp(-((250.5 - 49) - (50.5 + 49)) / tau_ns)


POWER_MW = (VDD ** 2 / 3.6e3 + VREF ** 2 / (15e3 + 10)) * 1e3
POWERDOWN_NA = (VDD / 18e6 + VREF / (30e6 + 10)) * 1e9

# CASES
# A window_core bench names the stand-in subcircuit that replaces its core.
# The others replace the converter level with the stand-in file. A command
# bench (benches/NAME.py) gets the case's files and then the window stand-ins
# as its netlist, and a case with refused set must make it exit non-zero.
# Parameter checks read the model parameter file that the convert bench
# writes from its block runs.
Case = namedtuple("Case", "name bench standin subckt params checks refused param_checks",
                  defaults=(None, None, (), False, ()))

ADC = "adc_standin.spice"
WINDOW = "window_standin.spice"
# The bias comes from the startup stand-in, ahead of the window stand-in's.
# The wake-up run's output stages come ahead of all of them.
BLOCKS = ("blocks_standin.spice", "bench_devices_standin.spice", "startup_standin.spice")
WAKE_BLOCKS = ("wake_outputs_standin.spice", *BLOCKS)

CASES = [
    # The stand-in's DAC offset and pedestal stay well inside its window, and
    # the model sees the same blocks, so it must give the same code.
    Case("convert_077", "convert", BLOCKS, params={"vin": 0.45},
         checks=[near("code", 77, 0), near("code_error", 0, 0.01), near("ended", 1, 0),
                 near("model_code", 77, 0), near("model_diff", 0, 0)],
         param_checks=block_params()),
    Case("convert_255", "convert", BLOCKS, params={"vin": 1.5},
         checks=[near("code", 255, 0), near("code_error", 0, 0.01), near("ended", 1, 0),
                 near("model_code", 255, 0), near("model_diff", 0, 0)]),
    Case("convert_000", "convert", BLOCKS, params={"vin": 0},
         checks=[near("code", 0, 0), near("code_error", 0, 0.01), near("ended", 1, 0),
                 near("model_code", 0, 0), near("model_diff", 0, 0)]),
    # a pedestal of 2 LSB raises the code by 2
    Case("convert_shifted", "convert", BLOCKS, params={"vin": 0.45, "block_pedestal": 2 * LSB},
         checks=[near("code", 79, 0), near("code_error", 2, 0.01), near("ended", 1, 0),
                 printed("model_code", 1)],
         param_checks=block_params(pedestal=2 * LSB)),
    Case("convert_silent", "convert", BLOCKS, params={"vin": 0.45, "block_silent": 1},
         checks=[conversion_refused, printed("model_code", 1)]),
    # a DAC bit of twice its weight and a negative pedestal show in the file
    Case("convert_bit3_double", "convert", BLOCKS,
         params={"vin": 0.75, "block_bit3_gain": 2, "block_pedestal": -1e-3},
         checks=[printed("ended", 1), printed("model_code", 1)],
         param_checks=block_params(bit3_gain=2, pedestal=-1e-3)),
    # Without the bench devices the hold run prints nothing, and convert must
    # fail after printing the transistor conversion.
    Case("convert_no_bench_devices", "convert", BLOCKS[:1], params={"vin": 0.45},
         checks=[near("code", 77, 0), printed("model_code", 0)], refused=True),

    Case("wakeup_phase2", "wakeup", ADC, params={"vin": 0.744141, "phase_ns": 2},
         checks=[near("time_ns", wakeup_ns(2), 3), near("code", 127, 0),
                 near("code_error", 0, 0.01)]),
    Case("wakeup_phase98", "wakeup", ADC, params={"vin": 0.744141, "phase_ns": 98},
         checks=[near("time_ns", wakeup_ns(98), 3), near("code", 127, 0),
                 near("code_error", 0, 0.01)]),
    Case("wakeup_phase25", "wakeup", ADC, params={"vin": 0.744141, "phase_ns": 25},
         checks=[near("time_ns", wakeup_ns(25), 3), near("code", 127, 0)]),
    # PD falls after the falling edge, so the start waits one more clock
    Case("wakeup_phase75", "wakeup", ADC, params={"vin": 0.744141, "phase_ns": 75},
         checks=[near("time_ns", wakeup_ns(75), 3), near("code", 127, 0)]),
    # PD stays high past the end of the run
    Case("wakeup_no_eoc", "wakeup", ADC, params={"vin": 0.744141, "phase_ns": 1500},
         checks=[near("time_ns", 1e6, 0)]),

    # The control aborts on the pulse, and the second conversion gives code 127.
    Case("pd_abort_pulse", "pd_abort", ADC, params={"vin": 0.75},
         checks=[near("eoc_after_pulse", 0, 0), near("busy_at_pulse", 1, 0),
                 near("code", 127, 0), near("code_error", 0, 0.01)]),
    # With no pulse the first conversion ends with EOC before the second START.
    Case("pd_abort_no_pulse", "pd_abort", ADC, params={"vin": 0.75, "pd_level": 0},
         checks=[near("eoc_after_pulse", 1, 0), near("busy_at_pulse", 1, 0),
                 near("code", 127, 0)]),
    # A window 1 LSB low ends the first conversion at its first decision, so
    # no conversion runs at the pulse and the figure must fail. The second
    # conversion then needs eight decisions and has not ended by the end of
    # the run.
    Case("pd_abort_ended_early", "pd_abort", ADC, params={"vin": 0.75, "adc_shift_lsb": -1},
         checks=[near("eoc_after_pulse", 1, 0), near("busy_at_pulse", 0, 0),
                 near("code", -100, 0)]),

    Case("power_loads", "power", ADC, params={"adc_load_avdd": 3.6e3, "adc_load_vref": 15e3},
         checks=[near("active_mw", POWER_MW, 0.01 * POWER_MW)]),
    Case("powerdown_loads", "powerdown", ADC,
         params={"adc_load_avdd": 18e6, "adc_load_vref": 30e6},
         checks=[near("current_na", POWERDOWN_NA, 0.01 * POWERDOWN_NA)]),

    # every sweep the bench prints must give the same answer
    Case("window_ideal", "window", WINDOW, "window_standin",
         checks=[near("width_mv", 6, 0.1, count=None), near("midpoint_mv", 1, 0.1, count=None)]),
    Case("window_swapped", "window", WINDOW, "window_standin",
         params={"window_left": 4e-3, "window_right": -2e-3},
         checks=[near("width_mv", -6, 0.1, count=None), near("midpoint_mv", 1, 0.1, count=None)]),
    # A 100 ns lag moves each crossing of the bench's ramp by 6 mV, one way
    # on the rising ramp and the other way on the falling one.
    Case("window_lagging", "window", WINDOW, "window_standin", params={"window_lag": 100e-9},
         checks=[near("width_mv", 6, 0.1, count=None), near("midpoint_mv", 1, 0.1, count=None)]),
    Case("window_no_right", "window", WINDOW, "window_standin", params={"window_right": 0.2},
         checks=[near("width_mv", -998, 1, count=None)]),

    # The first of the two outputs to fall gives the figure in either order.
    Case("clamp_l_first", "clamp", "clamp_standin.spice", "clamp_core",
         checks=[near("hold_ns", math.log(2) / 0.5, 0.02)]),
    Case("clamp_r_first", "clamp", "clamp_standin.spice", "clamp_core",
         params={"clamp_l": 0.25, "clamp_r": 0.5}, checks=[near("hold_ns", math.log(2) / 0.5, 0.02)]),
    # HR low before PD rises
    Case("clamp_low_before", "clamp", "clamp_standin.spice", "clamp_core",
         params={"clamp_r": -0.25}, checks=[near("hold_ns", -1, 0)]),

    # after the ramp, then after PD
    Case("startup_leg", "startup", "startup_standin.spice", "startup_load",
         checks=[in_order("start_na", [500, 2000], 0.01), in_order("leg_na", [125, 1125], 0.01)]),
    Case("startup_no_probe", "startup", "startup_no_probe_standin.spice", "startup_load",
         checks=[near("start_na", 1e6, 0, count=2), near("leg_na", 1e6, 0, count=2)]),

    # The 1 % band is reached 4.6 time constants after PD, on the slower tap.
    Case("divider_p_slower", "divider", "divider_standin.spice", "divider_load",
         checks=[near("wake_ns", 92.1, 1), near("lsb_half_n_mv", 2.93, 0.01),
                 near("lsb_half_p_mv", 2.93, 0.01)]),
    Case("divider_n_slower", "divider", "divider_standin.spice", "divider_load",
         params={"divider_tau_n": 30e-9, "divider_tau_p": 5e-9},
         checks=[near("wake_ns", 138.2, 1)]),
    # 5 % above the band until 600.8 ns
    Case("divider_overshoot", "divider", "divider_standin.spice", "divider_load",
         params={"divider_tau_p": 5e-9, "divider_bump": 0.05},
         checks=[near("wake_ns", 400.3, 0.5)]),
    Case("divider_unsettled", "divider", "divider_standin.spice", "divider_load",
         params={"divider_tau_p": 1e-6}, checks=[near("wake_ns", 1e6, 0)]),
    Case("divider_dead_tap", "divider", "divider_standin.spice", "divider_load",
         params={"divider_half_p": 0}, checks=[near("wake_ns", 1e6, 0), near("lsb_half_p_mv", 0, 0.001)]),

    # PD falls 49 ns after a rising edge, the worst of the three phases, and
    # the slower pair sets the figure in either order.
    Case("decisions_n_slower", "decisions", "decisions_standin.spice", "decisions_load",
         checks=[near("tap_error_pct", first_decision_error_pct(30), 0.05)]),
    Case("decisions_p_slower", "decisions", "decisions_standin.spice", "decisions_load",
         params={"decisions_tau_n": 10e-9, "decisions_tau_p": 30e-9},
         checks=[near("tap_error_pct", first_decision_error_pct(30), 0.05)]),
    # a late decision worse than the first
    Case("decisions_late_bump", "decisions", "decisions_standin.spice", "decisions_load",
         params={"decisions_bump": 0.05},
         checks=[near("tap_error_pct", 5.0, 0.02)]),
    Case("decisions_dead_tap", "decisions", "decisions_standin.spice", "decisions_load",
         params={"decisions_half_p": 0}, checks=[near("tap_error_pct", 1e3, 0)]),

    # The late release makes the R side the worse one, and the glitch the L
    # side. The model, given wake_ns, must convert as the stand-ins do.
    Case("wakeup_model_release", "wakeup_model", WAKE_BLOCKS, params={"vin": 0.75, "phase_ns": 50},
         checks=[near("code", 128, 0), near("model_code", 128, 0), near("model_diff", 0, 0)],
         param_checks=[param_rows("wake_ns", [(wake_edge_ns(100),)], 1.6)]),
    Case("wakeup_model_glitch", "wakeup_model", WAKE_BLOCKS,
         params={"vin": 0.75, "phase_ns": 50, "wake_release_tau": 20e-9, "wake_glitch_tau": 100e-9},
         checks=[near("model_diff", 0, 0)],
         param_checks=[param_rows("wake_ns", [(wake_edge_ns(100),)], 1.6)]),
    # released 693 ns after PD, later than any edge the run reads
    Case("wakeup_model_never_right", "wakeup_model", WAKE_BLOCKS,
         params={"vin": 0.75, "phase_ns": 50, "wake_release_tau": 1e-6},
         checks=[printed("model_code", 0)], refused=True),

    Case("stability_loops", "stability", "loops_standin.spice", checks=loop_checks()),
    Case("stability_flat", "stability", "loops_flat_standin.spice", checks=loop_checks()),
    Case("stability_no_strip", "stability", "loops_no_strip_standin.spice",
         checks=[printed("phase_margin_deg", 0)], refused=True),

    # n2 side B, drawn the other way round, is the worse side in the first
    # case, and side A and then p2 in the second. The p2 inputs sit in triode.
    Case("headroom_n2_worst", "headroom", "headroom_standin.spice", params={"vcm": 0.75},
         checks=[near("n2_margin_mv", 50, 1), near("p2_margin_mv", 100, 1),
                 near("offset_margin_mv", 50, 1), near("n1_margin_mv", 150, 1),
                 near("p1_margin_mv", 150, 1), near("n2_input_margin_mv", 200, 1),
                 near("p2_input_margin_mv", -200, 1)]),
    Case("headroom_p2_worst", "headroom", "headroom_standin.spice",
         params={"vcm": 0.75, "headroom_dn2a": 1.25, "headroom_dn2b": 1.3, "headroom_dp2a": 0.27},
         checks=[near("n2_margin_mv", 50, 1), near("p2_margin_mv", 30, 1),
                 near("offset_margin_mv", 30, 1), near("n2_input_margin_mv", 200, 1)]),
    Case("headroom_no_fingers", "headroom", "loops_flat_standin.spice", params={"vcm": 0.75},
         checks=[printed("offset_margin_mv", 0)], refused=True),
    # no common mode, so no operating point
    Case("headroom_no_common_mode", "headroom", "headroom_standin.spice",
         checks=[printed("offset_margin_mv", 0)], refused=True),
]


# DECK
def build_deck(bench_text, case):
    lines = bench_text.splitlines()
    title, body = lines[0], lines[1:]
    standin_path = CASES_DIR / case.standin
    replaced = 0
    deck = [title, f".param vdd={VDD}", f".param vref={VREF}"]
    for line in body:
        words = line.split()
        # A converter stand-in has none of the inner nodes that the bench's
        # .ic lines name, and ngspice stops on an .ic left with no node.
        if case.subckt is None and words and words[0].lower() == ".ic":
            continue
        if case.subckt is None and line.strip() == ANALOG_INCLUDE:
            deck.append(f".include {standin_path}")
            replaced += 1
        elif case.subckt is not None and words and words[0][0] in "xX" \
                and words[-1] == "window_core":
            deck.append(" ".join(words[:-1] + [case.subckt]))
            deck.append(f".include {standin_path}")
            replaced += 1
        else:
            deck.append(line.replace("$ROOT", str(ROOT)))
    if replaced != 1:
        raise ValueError(f"device under test found {replaced} times")

    # The deck's own defaults come first, so these override them.
    ends = [i for i, line in enumerate(deck) if line.strip().lower() == ".end"]
    if not ends:
        raise ValueError("no .end line")
    end = ends[-1]
    overrides = [f".param {name}={value!r}" for name, value in (case.params or {}).items()]
    return "\n".join(deck[:end] + overrides + deck[end:]) + "\n"


def run_logged(command, cwd, environment, folder):
    # the status is "timeout" when the run was stopped
    try:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        log = result.stdout.decode(errors="replace")
        status = result.returncode
    except subprocess.TimeoutExpired as timeout:
        log = (timeout.stdout or b"").decode(errors="replace")
        status = "timeout"
    (folder / "run.log").write_text(log)
    return log, status


def command_run(case, benches, folder, init_dir, model):
    # As in the sign-off, the header ends with the case's own parameters.
    header = folder / "header.spice"
    params = [f".param vdd={VDD}", f".param vref={VREF}"]
    params += [f".param {name}={value!r}" for name, value in (case.params or {}).items()]
    header.write_text("\n".join([f"* stand-ins {case.name}", *params]) + "\n")
    # The case's files come first, since ngspice keeps a subcircuit's first
    # definition.
    files = (case.standin,) if isinstance(case.standin, str) else case.standin
    netlist = folder / "netlist.spice"
    netlist.write_text("\n".join((CASES_DIR / name).read_text() for name in (*files, WINDOW)))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(init_dir))
    environment.update({f"SIGNOFF_{name.upper()}": str(value)
                        for name, value in (case.params or {}).items()})
    command = [sys.executable, str(benches / f"{case.bench}.py")]
    if case.bench in ("convert", "wakeup_model"):
        command += ["--model", str(model)]
    return command, ROOT, environment


def run_case(case, benches, scratch, init_dir, model):
    folder = scratch / case.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.params").unlink(missing_ok=True)
    if (benches / f"{case.bench}.py").exists():
        command, cwd, environment = command_run(case, benches, folder, init_dir, model)
    else:
        try:
            deck = build_deck((benches / f"{case.bench}.sp").read_text(), case)
        except (OSError, ValueError) as error:
            return [f"deck not built ({error})"], ""
        (folder / "deck.sp").write_text(deck)
        command, cwd = ["ngspice", "-b", "deck.sp"], folder
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(init_dir))

    log, status = run_logged(command, cwd, environment, folder)
    figures = parse_figures(log)
    problems = [text for text in (check(figures) for check in case.checks) if text]
    if case.refused:
        if status == 0 or status == "timeout":
            problems.append(f"status {status}, expected a refusal")
    elif status != 0 or not figures:
        problems.append(f"status {status} with {len(figures)} figures")
    if case.param_checks:
        path = folder / "model.params"
        if not path.exists():
            problems.append("no model.params written")
        else:
            try:
                rows = read_params(path)
            except ValueError as error:
                problems.append(f"model.params unreadable ({error})")
            else:
                problems += [text for text in (check(rows) for check in case.param_checks) if text]
    return problems, ""


# The convert bench runs the real-number model when it is built, and else an
# ideal converter in its place (tests/cases/model_runner_stub.sv), which reads
# only vref. Every convert case here holds for both.
def model_runner(scratch):
    if MODEL_RUNNER.exists():
        return MODEL_RUNNER, ""
    stub = scratch / "model_runner_stub.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(stub), str(CASES_DIR / "model_runner_stub.sv")],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RuntimeError("the model runner stub did not build: " + done.stdout.decode(errors="replace"))
    return stub, "(model runner stub)"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--benches", type=Path, default=ROOT / "benches")
    parser.add_argument("--scratch", type=Path, default=ROOT / "build" / "measure")
    parser.add_argument("cases", nargs="*", help="case names, all when none")
    arguments = parser.parse_args()

    if not (ROOT / "build" / "cosim" / "ennbisect_control.vvp").exists():
        print("FAIL setup build/cosim/ennbisect_control.vvp missing, run make cosim")
        print("failures = 1")
        return 1

    scratch = arguments.scratch.resolve()
    init_dir = scratch / "init"
    init_dir.mkdir(parents=True, exist_ok=True)
    (init_dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    try:
        model, model_note = model_runner(scratch)
    except (OSError, RuntimeError) as error:
        print(f"FAIL setup {error}")
        print("failures = 1")
        return 1

    known = {case.name for case in CASES}
    failures = 0
    for name in arguments.cases:
        if name not in known:
            failures += 1
            print(f"FAIL case {name} unknown")
    for case in CASES:
        if arguments.cases and case.name not in arguments.cases:
            continue
        problems, note = run_case(case, arguments.benches.resolve(), scratch, init_dir, model)
        if case.bench in ("convert", "wakeup_model"):
            note = model_note
        if problems:
            failures += 1
            print(f"FAIL case {case.name} " + "; ".join(problems))
        else:
            print(f"PASS case {case.name} {note}".rstrip())

    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
