#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
from model_params import BlockRunError  # noqa: E402

ROOT = model_params.ROOT
MODEL = ROOT / "build" / "model" / "ennbisect_model.vvp"
MODEL_TIMEOUT_S = 60
CONVERSION_FIGURES = ["eoc_time", "ended", "code", "code_error"]


# TRANSISTOR CONVERSION
# ngspice lowers the case of a path in sim_args, and Icarus then finds no
# file and can hang, so the co-simulated control is linked into the run folder.
def linked_cosim(lines, folder):
    pattern = re.compile(r'(?i)^(\.model\b.*\bivlng\b.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$')
    result = []
    for line in lines:
        match = pattern.match(line)
        if match:
            target = Path(match[2])
            if not target.exists():
                raise BlockRunError(f"the co-simulation {target} is not built (make cosim)")
            link = folder / target.name.lower()
            link.unlink(missing_ok=True)
            link.symlink_to(target)
            line = f"{match[1]}./{link.name}{match[3]}"
        result.append(line)
    return result


def conversion(header, netlist, folder, vin, bench="convert", params=(), names=None):
    title, lines = model_params.bench_lines(f"{bench}.sp")
    body = linked_cosim(lines, folder)
    model_params.write_deck(folder / f"{bench}.sp", title, body, header, netlist, [("vin", vin), *params])
    try:
        text = model_params.run_ngspice(folder, bench)
    except BlockRunError as error:
        raise BlockRunError(f"transistor conversion: {error}") from None

    return conversion_figures(text, names or CONVERSION_FIGURES)


# A conversion that never ends leaves eoc_time unmeasured, and the deck then
# prints its failing defaults for the others.
def conversion_figures(text, names=CONVERSION_FIGURES):
    found = model_params.figures(text)
    failed = [name.lower() for name in model_params.failed_measures(text)]
    if others := [name for name in failed if name != "eoc_time"]:
        raise BlockRunError(f"transistor conversion: the measure {others[0]} found nothing")
    printed = {}
    for name in names:
        values = found.get(name, [])
        if name == "eoc_time" and not values and "eoc_time" in failed:
            continue
        if len(values) != 1:
            raise BlockRunError(f"transistor conversion printed {len(values)} values of {name}, expected one")
        printed[name] = values[0]
    return printed


# MODEL
def model_code(model, params, vin, folder, *options):
    if not Path(model).exists():
        raise BlockRunError(f"the model runner {model} is not built (make model)")
    command = ["vvp", "-N", str(model), f"+params={params}", f"+vin={vin}", *options]
    log = folder / "model.log"
    try:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=MODEL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BlockRunError(f"the model stopped after {MODEL_TIMEOUT_S} s") from None
    text = done.stdout.decode(errors="replace")
    log.write_text(text)
    codes = re.findall(r"(?m)^model_code = (\d+)\s*$", text)
    if done.returncode != 0 or len(codes) != 1:
        raise BlockRunError(f"the model exited with {done.returncode} and printed {len(codes)} codes; see {log}")
    return int(codes[0])


# SIGN-OFF INPUTS
def run_inputs(*names):
    """The run's header, netlist and folder, and the numbers SIGNOFF_<name> for each name."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        values = [os.environ[f"SIGNOFF_{name}"] for name in names]
    except KeyError as error:
        raise BlockRunError(f"{error.args[0]} is not set") from None
    for name, value in zip(names, values):
        if not re.fullmatch(model_params.NUMBER, value):
            raise BlockRunError(f"SIGNOFF_{name} is not a number: {value}")
    return header, netlist, folder, values


# The transistor conversion's figures are printed before the block runs, so
# they stand in the log even when a block run fails. A wake-up phase runs the
# model through a wake-up, with wake_ns measured for it.
def against_model(model, header, netlist, folder, vin, bench="convert", params=(), names=None,
                  wake_phase=None):
    printed = conversion(header, netlist, folder, vin, bench, params, names)
    for name, value in printed.items():
        print(f"{name} = {value:.10g}", flush=True)
    wake_up = wake_phase is not None
    parameters = model_params.write_params(header, netlist, folder, wake_up=wake_up)
    options = [f"+wake_phase={wake_phase}"] if wake_up else []
    code = model_code(model, parameters, vin, folder, *options)
    print(f"model_code = {code}")
    print(f"model_diff = {abs(printed['code'] - code):g}")


def main():
    parser = argparse.ArgumentParser(description="one conversion on transistors and on the model")
    parser.add_argument("--model", type=Path, default=MODEL, help="the model runner (vvp)")
    arguments = parser.parse_args()
    try:
        header, netlist, folder, (vin,) = run_inputs("VIN")
        against_model(arguments.model, header, netlist, folder, vin)
    except BlockRunError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
