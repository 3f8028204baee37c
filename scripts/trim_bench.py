#!/usr/bin/env python3
"""Trim bench: code search at typical, closed-loop check at the corner."""

import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import valley  # noqa: E402

TEMPLATE = os.path.join(ROOT, "benches", "trim_template.sp")
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# typical header: each line of the corner's header that names the corner
TYPICAL = [
    (r"(cornerMOSlv\.lib mos_)(tt|ss|ff|sf|fs)", r"\g<1>tt"),
    (r"(cornerMOShv\.lib mos_)(tt|ss|ff|sf|fs)", r"\g<1>tt"),
    (r"(cornerRES\.lib res_)(typ|wcs|bcs)", r"\g<1>typ"),
    (r"(cornerCAP\.lib cap_)(typ|wcs|bcs)", r"\g<1>typ"),
    (r"(cornerHBT\.lib hbt_)(typ|wcs|bcs)", r"\g<1>typ"),
    (r"(cornerDIO\.lib dio_)(tt|ss|ff|sf|fs)", r"\g<1>tt"),
    (r"(?m)^\.temp\s+\S+\s*$", ".temp 27"),
]
SUPPLY_LINE = r"(?m)^\.param vdd=\S+\s*$"

# The tester's ramp starts after the end of every run but the flip run.
NO_RAMP = {"forcefrom": 0, "forceknee": 0, "forceto": 0, "rampstart": "1", "rampknee": "2", "rampstop": "3"}
SEARCH = {"testlevel": 1, "enlevel": 0, "rforce": 100, "cpin": "100p", "vstart": "{vforce}",
          "iloadset": 0, "loadon": "1", "loadoff": "2", **NO_RAMP}
LOAD = os.environ.get("SIGNOFF_ILOAD", "4e-05")

# The check runs loaded first, because the loaded output settles from vstart within
# a few skip cycles, while the no-load droop from vstart would take a whole cycle.
# Eight loaded cycles fit in 0.3 us. The no-load figure is the first valley that
# lies 30 ns or more after the load falls (its ramp and the decision latency), so a
# cycle that straddles the release still counts when its valley is a no-load one.
# One no-load cycle lasts at most about 0.45 us (fast_hot), so 1.0 us holds the
# first no-load valley after the latest release phase. The tap string still relaxes from
# its start state with a time constant of about 0.5 us, so the loaded valleys read
# up to 8 mV lower than after 2 us, which errs on the safe side.
CHECK = {"testlevel": 0, "enlevel": 1, "rforce": "1e12", "cpin": "1e-18", "vstart": 3.02,
         "iloadset": LOAD, "loadon": "10n", "loadoff": "0.45u", **NO_RAMP}

# The check halts at the first CK1 pulse after 0.5 us and runs on for 60 ns, so
# that the burst closes the first no-load valley. Without such a pulse it stops at
# its end time as before.
BURST_TAIL = 60e-9

# At 1.32 V the slow devices at -40 C take four or five pump cycles in each
# burst, so a loaded skip cycle lasts about 0.15 us and a no-load one up to
# about 0.9 us. The check at the second supply keeps the load for 0.6 us and
# runs to at most 2 us.
CHECK_SUPPLY = dict(CHECK, loadoff="0.6u")

# loaded window, no-load valley from, halt from
WINDOWS = {"check": ((0.15e-6, 0.45e-6), 0.48e-6, 0.5e-6),
           "check_supply": ((0.15e-6, 0.6e-6), 0.63e-6, 0.65e-6)}

# The flip run holds the found code from the operating point on, so no code
# change disturbs the taps, and ramps the tester down from 20 mV above its
# level. Down to 5 mV below it the comparator samples the output 1 mV apart,
# which the flip row needs, and then 3 mV apart to 40 mV below it, where only
# codes one or two steps too low flip. The flip level is known to half of that
# spacing. The comparator's clock starts with the run in the search as well,
# and the tap string settles from it with about 0.6 us, which moves the
# thresholds by some 1.5 mV at the output. The ramp therefore waits until
# 0.4 us, so a flip between 0 and 15 mV falls at 0.45 to 0.6 us, beside the
# search's last decisions at 0.5 and 0.65 us.
FLIP = dict(SEARCH, vstart="{vforce+0.02}", forcefrom=0.02, forceknee=-0.005, forceto=-0.04,
            rampstart="0.4u", rampknee="0.65u", rampstop="0.767u")
FLIP_FROM = 0.4e-6
FLIP_PROBES = " v(decide) v(xdut.cmpclk)"

# The untrimmed valleys repeat in a pattern of about 0.5 us, so the window spans one.
UNTRIMMED = dict(CHECK, vstart=3.0, loadoff="1")
UNTRIMMED_LOADED = (0.15e-6, 0.65e-6)
# The search releases RST_N at 20 ns, and DONE rises 631 ns later.
STOP = {"search": "0.68u", "flip": "0.77u", "check": "1.0u", "check_supply": "2.0u", "untrimmed": "0.65u"}
MARKER = "v(xdut.ck1)"
CENTRE = 8


STALLED = "ngspice stopped with the time step too small"


class TrimError(Exception):
    pass


def supply_header(text, vdd):
    """The header with the supply set to vdd."""
    text, count = re.subn(SUPPLY_LINE, f".param vdd={vdd:g}", text)
    if count != 1:
        raise TrimError(f"cannot set the supply: {count} lines set vdd")
    return text


def second_supply(setting, corner):
    """The supply of the second check at this corner, from CORNER=VDD, or None."""
    name, _, value = setting.partition("=")
    try:
        vdd = float(value)
    except ValueError:
        raise TrimError(f"second supply '{setting}' is not CORNER=VDD")
    if not name or not 0.5 < vdd < 2.0:
        raise TrimError(f"second supply '{setting}' is not CORNER=VDD")
    return vdd if name == corner else None


def typical_header(text):
    for pattern, replacement in TYPICAL:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise TrimError(f"cannot make the typical header: '{pattern}' matched {count} times")
    return supply_header(text, 1.2)


def write_deck(folder, name, header, values, code, halt=True):
    with open(TEMPLATE) as handle:
        deck = handle.read()
    settings = dict(values)
    for bit in range(4):
        settings[f"trimbit{bit}"] = (code >> bit) & 1

    # The flip run holds SEL at the code that the fuses would select.
    controller = "controller.sp"
    if name == "flip":
        controller = "fixed_code.sp"
        for bit in range(4):
            settings[f"selbit{bit}"] = ((code ^ CENTRE) >> bit) & 1
    with open(os.path.join(ROOT, "benches", "include", controller)) as handle:
        controller = handle.read().replace("$ROOT", ROOT)
    params = "\n".join(f".param {key}={value}" for key, value in settings.items())
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    deck = (deck.replace("@HEADER@", header)
                .replace("@NETLIST@", netlist)
                .replace("@STDCELL@", STDCELL)
                .replace("@CONTROLLER@", controller)
                .replace("@ROOT@", ROOT)
                .replace("@PARAMS@", params)
                .replace("@TSTOP@", STOP[name])
                .replace("@PROBES@", FLIP_PROBES if name == "flip" else "")
                .replace("@WAVE@", os.path.join(folder, f"{name}.data")))
    sink, breaks = "", ("", "")
    if name in WINDOWS:
        loaded, _, halt_after = WINDOWS[name]
        sink = sink_lines(*loaded)
        if halt:
            breaks = break_lines(halt_after, BURST_TAIL, float(STOP[name].rstrip("u")) * 1e-6)
    deck = deck.replace("@SINK@", sink)
    deck = deck.replace("@BREAK@", breaks[0]).replace("@RESUME@", breaks[1])
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def sink_lines(start, stop):
    """Control lines that print the load sink's mean current in the loaded window."""
    return (f"meas tran sinkmean AVG i(vsense) FROM={start:g} TO={stop:g} > /dev/null\n"
            f"let sinkerror = 100 * (sinkmean / {LOAD} - 1)\n"
            'echo "sink_error_pct = $&sinkerror"\n')


def break_lines(after, tail, stop):
    """Control lines that halt the transient at the first pump burst after `after`.

    The first part goes before tran, the second after it. Once the breakpoint
    has been met, the run resumes for `tail` to let the burst end.
    """
    if not 0 < after < stop or tail <= 0:
        raise TrimError(f"no breakpoint at {after:g} s with a tail of {tail:g} s in a run of {stop:g} s")
    before = f"stop when time > {after:g} when {MARKER} > 0.6\n"
    after_lines = ("let halted = time[length(time) - 1]\n"
                   f"if halted lt {stop * (1 - 1e-6):g}\n"
                   "  delete all\n"
                   f"  let resumeto = halted + {tail:g}\n"
                   "  stop when time > $&resumeto\n"
                   "  resume\n"
                   "  echo \"halted_at = $&halted\"\n"
                   "end\n")
    return before, after_lines


def read_sink(output):
    found = re.findall(r"(?m)^sink_error_pct\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise TrimError(f"the check printed {len(found)} sink figures, need 1")
    try:
        value = float(found[0])
    except ValueError:
        raise TrimError(f"sink figure '{found[0]}' is not a number")
    if value != value or abs(value) == float("inf"):
        raise TrimError(f"sink figure '{found[0]}' is not finite")
    return value


def startup_file(folder):
    """ngspice start-up file with the kit's compiled models and one thread."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    compiled = sorted(name for name in os.listdir(models) if name.endswith(".osdi"))
    if not compiled:
        raise TrimError(f"no compiled models in {models}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(models, name)}" for name in compiled]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def simulate(folder, name, deck):
    print(f"trim: running {name}", file=sys.stderr)
    output, problem, log = run_ngspice(folder, name, deck)

    # The kit's MOS can stall the time step in a comparator decision that sits
    # near its balance point, so such a run is repeated once at the tighter
    # reltol that the kit's notes give. Any other failure stops the bench.
    if problem == STALLED:
        print(f"trim: {name} stopped with the time step too small, running it again at reltol=1e-4",
              file=sys.stderr)
        with open(deck) as handle:
            text = tighter_deck(handle.read())
        deck = os.path.join(folder, f"{name}_reltol.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        output, problem, log = run_ngspice(folder, f"{name}_reltol", deck)
    if problem:
        raise TrimError(f"{name}: {problem}, see {log}")
    return output


def run_ngspice(folder, name, deck):
    log = os.path.join(folder, f"{name}.log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=environment)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result.stdout, ngspice_problem(result.returncode, result.stdout + result.stderr), log


def tighter_deck(text):
    """The deck with reltol=1e-4 in place of the header's looser setting."""
    text, count = re.subn(r"(?m)^(\.option\b.*\breltol=)\S+", r"\g<1>1e-4", text)
    if count != 1:
        raise TrimError(f"cannot tighten reltol: {count} option lines set it")
    return text


def ngspice_problem(returncode, text):
    """What went wrong in an ngspice run, or None. A breakpoint's halt is no fault."""
    if returncode != 0:
        return f"ngspice exited with {returncode}"
    if re.search(r"(?i)timestep too small", text):
        return STALLED
    if re.search(r"(?mi)^\s*error|aborted", text):
        return "ngspice failed"
    if len(re.findall(r"simulation interrupted", text)) != len(re.findall(r"condition met: stop", text)):
        return "ngspice stopped without a breakpoint"
    return None


def check_wave(wave, no_load_after):
    """The check's waveform, its burst ends and its first no-load valley."""
    time, vout, ends = valley.load(wave, marker=MARKER)
    _, no_load = valley.first_valley_after(time, vout, ends, no_load_after, time[-1])
    return time, vout, ends, no_load


def untrimmed_valley(folder, target):
    """Loaded valleys of the untrimmed check in its window."""
    return valley.window_valley(os.path.join(folder, "untrimmed.data"), *UNTRIMMED_LOADED,
                                marker=MARKER, target=target)


def settled_flip(folder):
    """Output level at which the flip run's decisions turn high."""
    table = valley.read_table(os.path.join(folder, "flip.data"))
    time = valley.column(table, "time")
    return valley.flip_level(time, valley.column(table, "v(vout)"), valley.column(table, "v(xdut.cmpclk)"),
                             valley.column(table, "v(decide)"), 0.6, FLIP_FROM)


def read_code(output):
    found = dict(re.findall(r"(?m)^(code_bit\d|done_level)\s*=\s*(\S+)", output))
    needed = [f"code_bit{bit}" for bit in range(4)] + ["done_level"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise TrimError(f"search printed no {', '.join(missing)}")
    vdd = 1.2
    if float(found["done_level"]) < vdd / 2:
        raise TrimError("DONE never rose in the search")
    return sum(int(float(found[f"code_bit{bit}"]) > vdd / 2) << bit for bit in range(4))


def check(folder, name, header, values, code, target):
    """No-load valley, furthest loaded valley and sink error of a check."""
    loaded, no_load_after, _ = WINDOWS[name]
    deck = write_deck(folder, name, header, values, code)
    output = simulate(folder, name, deck)
    wave = os.path.join(folder, f"{name}.data")
    try:
        time, vout, ends, no_load = check_wave(wave, no_load_after)
    except valley.WaveformError:
        # A burst that begins under load and runs past the breakpoint halts the
        # check before any no-load valley, so run it again to its end time.
        print(f"trim: {name} halted inside a loaded burst, running it to its end", file=sys.stderr)
        deck = write_deck(folder, name, header, values, code, halt=False)
        output = simulate(folder, name, deck)
        time, vout, ends, no_load = check_wave(wave, no_load_after)
    minima = valley.summarise(valley.skip_cycle_minima(time, vout, ends, *loaded), target)
    return no_load, minima["furthest"], read_sink(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--second-supply", metavar="CORNER=VDD",
                        help="check the fused code again at this supply at that corner")
    args = parser.parse_args(argv)
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    target = float(os.environ.get("SIGNOFF_VFORCE", "3.0"))
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    typical = typical_header(header)
    checks = [("check", "post_error_mv", header, CHECK)]
    vdd = second_supply(args.second_supply, corner) if args.second_supply else None
    if vdd is not None:
        checks.append(("check_supply", "post_error_supply_mv", supply_header(header, vdd), CHECK_SUPPLY))
    startup_file(folder)

    # search the code in test mode at typical
    deck = write_deck(folder, "search", typical, SEARCH, 0)
    code = read_code(simulate(folder, "search", deck))
    print(f"trim: code {code} found", file=sys.stderr)

    # flip level of that code with settled taps, at typical
    if corner == "typical":
        deck = write_deck(folder, "flip", typical, FLIP, code)
        simulate(folder, "flip", deck)
        print(f"settled_flip_mv = {1e3 * (settled_flip(folder) - target):.3f}")

    # check the fused code at the corner, and at the second supply
    for name, figure, text, values in checks:
        no_load, loaded, sink = check(folder, name, text, values, code, target)
        print(f"{figure} = {1e3 * (no_load - target):.3f}")
        print(f"{figure} = {1e3 * (loaded - target):.3f}")
        print(f"sink_error_pct = {sink:.4f}")
    print(f"trim_code = {code}")

    # untrimmed part at typical
    if corner == "typical":
        deck = write_deck(folder, "untrimmed", header, UNTRIMMED, 0)
        simulate(folder, "untrimmed", deck)
        loaded = untrimmed_valley(folder, target)
        print(f"pre_valley_mv = {1e3 * loaded['mean']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TrimError, valley.WaveformError, KeyError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        sys.exit(1)
