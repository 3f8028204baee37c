#!/usr/bin/env python3
"""Trim controller reset test in Icarus."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCH = os.path.join(ROOT, "logic", "tests", "trim_controller_reset.sv")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--controller", default="logic/trim_controller.sv",
                        help="controller source, for a test on a copy")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)

    folder = os.path.abspath(args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_test."))
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "reset_test.vvp")
    log = os.path.join(folder, "reset_test.log")

    # Compile and run
    print(f"reset_test: compiling {args.controller} in {folder}")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary, BENCH, os.path.abspath(args.controller)],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    status = result.returncode
    if status == 0:
        run = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True, timeout=60)
        output += run.stdout + run.stderr
        status = run.returncode
    with open(log, "w") as handle:
        handle.write(output)
    counts = re.findall(r"^unknown_outputs = (\d+)$", output, re.M)
    if status != 0 or len(counts) != 1:
        sys.stderr.write(output)
        print(f"reset_test: error: the test did not run to its count, see {log}", file=sys.stderr)
        return 1

    # Report the unknown bits and the count
    for line in output.splitlines():
        if line.startswith("reset_test:"):
            print(line)
    print(f"unknown_outputs = {counts[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
