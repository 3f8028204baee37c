#!/usr/bin/env python3
"""Trim controller testbench around the model, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# The model comes first, so its timescale also covers the controller.
SOURCES = ["model/chargepump_model.sv", "logic/trim_controller.sv", "logic/tests/trim_controller_bench.sv"]

STEP = 0.015
VREF = 0.6

# Model figures that a search in test mode does not use, near the typical block figures
FIXED = {"v_oc": 4.2, "r_ssl": 10e3, "r_fsl": 3e3, "c_total": 30e-12, "f_clk": 100e6,
         "vref": VREF, "i_div": 4e-6}

# Small departures from an even 15 mV step, so no two codes see the same spacing
UNEVEN = [0.0, 1.1, -0.7, 0.4, -1.3, 0.9, -0.2, 1.4, -1.0, 0.3, -0.5, 1.2, -0.8, 0.6, -1.4, 0.1]


def string(first, step=STEP, uneven=True):
    return [first + tap * step + (UNEVEN[tap] * 1e-3 if uneven else 0.0) for tap in range(16)]


def cases():
    """Name, thresholds, offset, delay and plusargs of each case."""
    found = []

    # every code as the answer, with offsets of both signs
    for code in range(16):
        thresholds = string(3.0075 - code * STEP)
        offset = ((code % 5) - 2) * 3e-3
        found.append((f"code_{code:02d}", thresholds, offset, 1.5e-9,
                      {"trim": code, "level1": 3.0}))

    # code 0 just above the forced level, and saturation
    found.append(("code_00_edge", string(3.0002, uneven=False), 0.0, 1.5e-9, {"trim": 3, "level1": 3.0}))
    found.append(("saturation", string(2.990 - 15 * STEP), -4e-3, 1.5e-9, {"trim": 12, "level1": 3.0}))

    centred = string(2.8875, uneven=False)

    # three searches, each after its own reset pulse, at new levels
    found.append(("reset_again", centred, 2e-3, 1.5e-9,
                  {"trim": 6, "searches": 3, "level1": 3.0, "level2": 3.047, "level3": 2.930}))

    # TEST falls in the second bit, then a full search after a new reset
    found.append(("test_falls", centred, 0.0, 1.5e-9, {"trim": 9, "level1": 3.02, "fall_edge": 24}))

    # the MSB answer resolves 50 ps before its sampling edge
    found.append(("decision_before_edge", centred, 0.0, 9.95e-9,
                  {"trim": 1, "level1": 2.985, "level_after": 3.010, "switch_edge": 15}))

    # the MSB answer changes 50 ps after its sampling edge
    found.append(("decision_after_edge", centred, 0.0, 0.05e-9,
                  {"trim": 14, "level1": 2.985, "level_after": 3.010, "switch_edge": 16}))

    # the LSB answer resolves 50 ps before the last sampling edge
    found.append(("last_bit_before_edge", centred, 0.0, 9.95e-9,
                  {"trim": 10, "level1": 3.000, "level_after": 3.010, "switch_edge": 63}))
    return found


def write_params(path, thresholds, offset, delay):
    figures = dict(FIXED, offset=offset, delay=delay)
    for tap, threshold in enumerate(thresholds):
        figures[f"ratio{tap}"] = (VREF - offset) / threshold
    with open(path, "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.9e}\n")


def compile_bench(folder, sources):
    binary = os.path.join(folder, "logic_bench.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-o", binary, *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "compile.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(binary):
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"iverilog exit {result.returncode}")
    return binary


def run_case(binary, folder, name, thresholds, offset, delay, plusargs):
    case_folder = os.path.join(folder, name)
    os.makedirs(case_folder, exist_ok=True)
    write_params(os.path.join(case_folder, "model.params"), thresholds, offset, delay)
    command = ["vvp", "-n", binary, f"+case={name}", *[f"+{key}={value}" for key, value in plusargs.items()]]
    result = subprocess.run(command, cwd=case_folder, capture_output=True, text=True, timeout=120)
    with open(os.path.join(case_folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if "FAIL" in line:
            print(line)
    summary = re.findall(rf"^logic_bench: {re.escape(name)} searches (\d+) failures (\d+)$",
                         result.stdout, re.M)
    if result.returncode != 0 or len(summary) != 1:
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"case {name}: vvp exit {result.returncode}, no summary line")
    searches, failures = map(int, summary[0])
    if searches != plusargs.get("searches", 1):
        raise RuntimeError(f"case {name}: {searches} searches judged of {plusargs.get('searches', 1)}")
    return searches, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--controller", default="logic/trim_controller.sv",
                        help="controller source, for a test on a copy")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench.")
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)
    sources = [os.path.join(ROOT, SOURCES[0]), os.path.abspath(args.controller), os.path.join(ROOT, SOURCES[2])]
    try:
        print(f"logic_bench: compiling in {folder}")
        binary = compile_bench(folder, sources)
        total_cases = total_failures = 0
        for name, thresholds, offset, delay, plusargs in cases():
            searches, failures = run_case(binary, folder, name, thresholds, offset, delay, plusargs)
            print(f"logic_bench: {name}: {searches} searches, {failures} failed checks")
            total_cases += searches
            total_failures += failures
    except (OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1
    print(f"cases = {total_cases}")
    print(f"failures = {total_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
