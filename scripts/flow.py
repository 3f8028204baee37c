#!/usr/bin/env python3
"""Stock OpenROAD flow of the trim controller."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PLATFORM_DIR = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2")
THREADS = 2

# Liberty of each corner, and the scales on the nominal extraction
# The flow's OpenRCX rules hold one nominal model. The kit's min and max rule
# sets lie about 17 % from nominal in wire resistance and 11 % in capacitance
# (Metal2), so each corner scales the nominal extraction by those amounts.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.17, 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.83, 0.89),
}


class ReportError(Exception):
    pass


def parse_slack(text, corner):
    """Worst of the setup and hold slack that flow/timing.tcl printed for one corner."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("corner "):
            continue
        match = re.fullmatch(r"corner (\w+) (setup|hold)_slack_ns (\S+)", line.strip())
        if not match:
            raise ReportError(f"unparsed slack line: {line!r}")
        name, check, value = match.groups()
        if name != corner:
            raise ReportError(f"slack of corner {name} in the {corner} run")
        if check in found:
            raise ReportError(f"{check} slack printed twice at {corner}")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"unparsed slack line: {line!r}") from None
        # An unconstrained design reports an infinite slack.
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise ReportError(f"{check} slack at {corner} is {value}: no constrained path")
        found[check] = slack
    for check in ("setup", "hold"):
        if check not in found:
            raise ReportError(f"no {check} slack at {corner}")
    return min(found.values())


def count_route_drc(text):
    """Violations in the detailed router's DRC report."""
    kinds = ("violation type:", "srcs:", "bbox =")
    counts = dict.fromkeys(kinds, 0)
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        kind = next((kind for kind in kinds if stripped.startswith(kind)), None)
        if kind is None:
            raise ReportError(f"unparsed DRC report line: {line!r}")
        counts[kind] += 1
    if len(set(counts.values())) != 1:
        raise ReportError("DRC report has incomplete violation entries")
    return counts["violation type:"]


def count_antenna(log, report):
    """Antenna nets of the last check after the detailed route."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not found:
        raise ReportError("no antenna check in the detailed route's log")
    nets = int(found[-1])
    if nets == 0 and report.strip():
        raise ReportError("antenna report lists nets while the check found none")
    return nets


def count_electrical(text):
    """Max slew, capacitance and fanout violations of the final report."""
    total = 0
    for check in ("slew", "cap", "fanout"):
        found = re.findall(rf"^max {check} violation count (.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"final report has {len(found)} max {check} counts, not one")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise ReportError(f"unparsed max {check} count: {found[0]!r}")
        total += int(found[0])
    return total


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def run(command, log, env):
    print(f"flow: running {' '.join(command)}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"flow: error: exit {result.returncode}, see {log}", file=sys.stderr)
    return result.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # Work in signoff's run folder under a bench, else in build/flow
    default = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build")), "flow")
    parser.add_argument("--work", default=default, help="ORFS work folder, emptied first")
    args = parser.parse_args(argv)
    work = os.path.abspath(args.work)

    env = dict(os.environ, FLOW_HOME=FLOW_HOME, TMPDIR="/tmp")
    env.setdefault("PYTHON_EXE", shutil.which("python3") or "python3")

    # Run the stock flow from a clean folder
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    make = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"),
            f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    if run(make, os.path.join(work, "make.log"), env):
        return 1

    stem = os.path.join("ihp-sg13g2", "trim_controller", "base")
    results = os.path.join(work, "results", stem)
    reports = os.path.join(work, "reports", stem)
    logs = os.path.join(work, "logs", stem)

    # Time each corner on its own
    slacks = {}
    for corner, (liberty, res_factor, cap_factor) in CORNERS.items():
        corner_env = dict(env,
                          FLOW_CORNER=corner,
                          FLOW_LIBERTY=os.path.join(PLATFORM_DIR, "lib", liberty),
                          FLOW_ODB=os.path.join(results, "6_final.odb"),
                          FLOW_SDC=os.path.join(ROOT, "flow", "trim_controller.sdc"),
                          FLOW_RCX_RULES=os.path.join(PLATFORM_DIR, "rcx_patterns.rules"),
                          FLOW_RES_FACTOR=str(res_factor),
                          FLOW_CAP_FACTOR=str(cap_factor),
                          FLOW_SPEF=os.path.join(work, f"timing_{corner}.spef"))
        log = os.path.join(work, f"timing_{corner}.log")
        command = ["openroad", "-no_init", "-threads", str(THREADS), "-exit",
                   os.path.join(ROOT, "flow", "timing.tcl")]
        if run(command, log, corner_env):
            return 1
        try:
            slacks[corner] = parse_slack(read(log), corner)
        except ReportError as error:
            print(f"flow: error: {error}", file=sys.stderr)
            return 1
        print(f"flow: {corner} corner timed, see {log}", flush=True)

    # Count the violations
    try:
        drc = count_route_drc(read(os.path.join(reports, "5_route_drc.rpt")))
        antenna = count_antenna(read(os.path.join(logs, "5_2_route.log")),
                                read(os.path.join(reports, "drt_antennas.log")))
        electrical = count_electrical(read(os.path.join(reports, "6_finish.rpt")))
    except ReportError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    print(f"flow: {drc} routing DRC, {antenna} antenna and {electrical} slew, capacitance "
          f"or fanout violations", flush=True)

    print(f"slow_slack_ns = {slacks['slow']:.4f}")
    print(f"fast_slack_ns = {slacks['fast']:.4f}")
    print(f"violations = {drc + antenna + electrical}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
