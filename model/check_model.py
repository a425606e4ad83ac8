#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

RUNNER = "build/model/ennbisect_model.vvp"
CASES = "tests/cases"
LSB = 1.5 / 256
JOBS = 2


def convert(params, vin, *options):
    run = subprocess.run(["vvp", "-N", RUNNER, f"+params={params}", f"+vin={vin!r}", *options],
                         capture_output=True, text=True, timeout=60)
    codes = re.findall(r"^model_code = (\d+)$", run.stdout, re.M)
    return run.returncode, codes, run.stdout + run.stderr


def main():
    failures = []

    # IDEAL CONVERTER
    # Every code centre, both ends of the range, and the levels beside a threshold.
    ideal = f"{CASES}/model_ideal.params"
    levels = [(code * LSB, code) for code in range(256)]
    levels += [(0.0, 0), (1.5, 255), (1.6, 255), (-0.1, 0)]
    levels += [((code + 0.499) * LSB, code) for code in (0, 1, 127, 128, 254)]
    levels += [((code + 0.501) * LSB, code + 1) for code in (0, 1, 127, 128, 253)]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda level: convert(ideal, level[0]), levels))
    for (vin, expected), (status, codes, log) in zip(levels, results):
        if status != 0 or codes != [str(expected)]:
            failures.append(f"ideal at {vin:.9f} V: expected {expected}, got {codes} (exit {status})")
    print(f"ideal levels: {len(levels)}")

    # FAULTY PARAMETERS
    # Bit 0 at 2 LSB puts code 127 at 128 LSB, where the first decision hits.
    # With L and R swapped nothing hits, and at 127.3 LSB the first decision
    # moves R to 127, so the timeout returns 126. A pedestal of -0.6 LSB holds
    # 100.3 LSB as 99.7 and +0.6 LSB as 100.9. The sloped window is 4.41 LSB
    # up at code 127 (0.744 V) and 7.05 LSB up at 131.5 LSB, so it must be
    # taken at VDAC for the first decision to hit.
    wrong = [
        ("model_ideal.params", 128 * LSB, 128),
        ("model_weight_double.params", 128 * LSB, 127),
        ("model_ideal.params", 127.3 * LSB, 127),
        ("model_thresholds_swapped.params", 127.3 * LSB, 126),
        ("model_ideal.params", 100.3 * LSB, 100),
        ("model_pedestal.params", 100.3 * LSB, 100),
        ("model_pedestal_flipped.params", 100.3 * LSB, 101),
        ("model_pedestal.params", 100.65 * LSB, 100),
        ("model_pedestal_flipped.params", 100.65 * LSB, 101),
        ("model_pedestal.params", 101.0 * LSB, 100),
        ("model_pedestal_flipped.params", 99.95 * LSB, 101),
        ("model_ideal.params", 131.5 * LSB, 131),
        ("model_threshold_slope.params", 131.5 * LSB, 127),
    ]
    for name, vin, expected in wrong:
        status, codes, log = convert(f"{CASES}/{name}", vin)
        if status != 0 or codes != [str(expected)]:
            failures.append(f"{name} at {vin:.9f} V: expected {expected}, got {codes} (exit {status})")
    print(f"parameter cases: {len(wrong)}")

    # WAKE-UP
    # PD falls 2 or 98 ns after a rising edge, and the first decision is read
    # 198 or 202 ns later. It is the latches' from wake_ns at that delay on and
    # the clamp's 1 ns short of it, so 128 LSB converts to 126 (the clamp says
    # below code 127 at the first decision).
    wakes = [
        (198, 2, 128), (199, 2, 126), (202, 98, 128), (203, 98, 126), (0, 50, 128),
    ]
    scratch = Path("build/model/check")
    scratch.mkdir(parents=True, exist_ok=True)
    ideal_text = Path(ideal).read_text()
    for wake_ns, phase, expected in wakes:
        params = scratch / f"wake_{wake_ns}.params"
        params.write_text(re.sub(r"(?m)^wake_ns .*$", f"wake_ns {wake_ns}", ideal_text))
        status, codes, log = convert(params, 128 * LSB, f"+wake_phase={phase}")
        if status != 0 or codes != [str(expected)]:
            failures.append(f"wake_ns {wake_ns} at phase {phase}: expected {expected}, got {codes} (exit {status})")
    status, codes, log = convert(f"{CASES}/model_missing_wake.params", 128 * LSB)
    if status != 0 or codes != ["128"]:
        failures.append(f"without wake_ns and PD low throughout: expected 128, got {codes} (exit {status})")
    print(f"wake-up cases: {len(wakes) + 1}")

    # BROKEN PARAMETER FILES
    broken = {
        "model_missing_weight.params": "dac_weight 5 is missing",
        "model_bad_number.params": "'1.5V' is not a number",
        "model_unknown_item.params": "unknown item 'gain'",
        "model_rows_out_of_order.params": "increasing order",
        "model_one_pedestal_row.params": "1 pedestal rows",
        "model_extra_number.params": "threshold takes 3 numbers",
        "model_weight_twice.params": "dac_weight 3 is given twice",
        "model_no_such_file.params": "cannot read",
    }
    for name, message in broken.items():
        status, codes, log = convert(f"{CASES}/{name}", 0.75)
        if status == 0 or codes or message not in log:
            failures.append(f"{name}: expected a stop with '{message}', got exit {status}, {codes}")
    status, codes, log = convert(f"{CASES}/model_missing_wake.params", 0.75, "+wake_phase=2")
    if status == 0 or codes or "wake_ns is missing" not in log:
        failures.append(f"model_missing_wake.params through a wake-up: expected a stop, got exit {status}, {codes}")
    run = subprocess.run(["vvp", "-N", RUNNER, "+vin=0.75"], capture_output=True, text=True, timeout=60)
    if run.returncode == 0 or "model_code" in run.stdout:
        failures.append("a run without +params did not stop")
    print(f"broken files: {len(broken) + 2}")

    for failure in failures:
        print("FAIL", failure)
    print(f"model failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
