#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import convert  # noqa: E402
from model_params import BlockRunError  # noqa: E402

WAKEUP_FIGURES = ["time_ns", "code", "code_error"]


def main():
    parser = argparse.ArgumentParser(description="the first conversion after PD on transistors and on the model")
    parser.add_argument("--model", type=Path, default=convert.MODEL, help="the model runner (vvp)")
    arguments = parser.parse_args()

    # The wake-up deck prints a code of -100 for a conversion that never
    # ended, and the difference then fails.
    try:
        header, netlist, folder, (vin, phase) = convert.run_inputs("VIN", "PHASE_NS")
        convert.against_model(arguments.model, header, netlist, folder, vin, bench="wakeup",
                              params=[("phase_ns", phase)], names=WAKEUP_FIGURES, wake_phase=phase)
    except BlockRunError as error:
        print(f"wakeup_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
