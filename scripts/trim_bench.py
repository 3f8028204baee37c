#!/usr/bin/env python3
"""Trim bench: code search at typical, closed-loop check at the corner."""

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
    (r"(?m)^\.param vdd=\S+\s*$", ".param vdd=1.2"),
]

SEARCH = {"testlevel": 1, "enlevel": 0, "rforce": 100, "cpin": "100p", "vstart": "{vforce}",
          "iloadset": 0, "loadon": "1", "loadoff": "2"}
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
         "iloadset": LOAD, "loadon": "10n", "loadoff": "0.45u"}
LOADED = (0.15e-6, 0.45e-6)
NO_LOAD_AFTER = 0.48e-6

# The check halts at the first CK1 pulse after 0.5 us and runs on for 60 ns, so
# that the burst closes the first no-load valley. Without such a pulse it stops at
# its end time as before.
BREAK_AFTER = 0.5e-6
BURST_TAIL = 60e-9

# The untrimmed valleys repeat in a pattern of about 0.5 us, so the window spans one.
UNTRIMMED = dict(CHECK, vstart=3.0, loadoff="1")
UNTRIMMED_LOADED = (0.15e-6, 0.65e-6)
# The search releases RST_N at 20 ns, and DONE rises 631 ns later.
STOP = {"search": "0.68u", "check": "1.0u", "untrimmed": "0.65u"}
MARKER = "v(xdut.ck1)"


STALLED = "ngspice stopped with the time step too small"


class TrimError(Exception):
    pass


def typical_header(text):
    for pattern, replacement in TYPICAL:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise TrimError(f"cannot make the typical header: '{pattern}' matched {count} times")
    return text


def write_deck(folder, name, header, values, code, halt=True):
    with open(TEMPLATE) as handle:
        deck = handle.read()
    settings = dict(values)
    for bit in range(4):
        settings[f"trimbit{bit}"] = (code >> bit) & 1
    with open(os.path.join(ROOT, "benches", "include", "controller.sp")) as handle:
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
                .replace("@WAVE@", os.path.join(folder, f"{name}.data")))
    deck = deck.replace("@SINK@", sink_lines(*LOADED) if name == "check" else "")
    stop = float(STOP[name].rstrip("u")) * 1e-6
    breaks = break_lines(BREAK_AFTER, BURST_TAIL, stop) if name == "check" and halt else ("", "")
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


def check_wave(wave):
    """The check's waveform, its burst ends and its first no-load valley."""
    time, vout, ends = valley.load(wave, marker=MARKER)
    _, no_load = valley.first_valley_after(time, vout, ends, NO_LOAD_AFTER, time[-1])
    return time, vout, ends, no_load


def untrimmed_valley(folder, target):
    """Loaded valleys of the untrimmed check in its window."""
    return valley.window_valley(os.path.join(folder, "untrimmed.data"), *UNTRIMMED_LOADED,
                                marker=MARKER, target=target)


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


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    target = float(os.environ.get("SIGNOFF_VFORCE", "3.0"))
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    typical = typical_header(header)
    startup_file(folder)

    # search the code in test mode at typical
    deck = write_deck(folder, "search", typical, SEARCH, 0)
    code = read_code(simulate(folder, "search", deck))
    print(f"trim: code {code} found", file=sys.stderr)

    # check the fused code at the corner
    deck = write_deck(folder, "check", header, CHECK, code)
    output = simulate(folder, "check", deck)
    wave = os.path.join(folder, "check.data")
    try:
        time, vout, ends, no_load = check_wave(wave)
    except valley.WaveformError:
        # A burst that begins under load and runs past the breakpoint halts the
        # check before any no-load valley, so run it again to its end time.
        print("trim: the check halted inside a loaded burst, running it to its end", file=sys.stderr)
        deck = write_deck(folder, "check", header, CHECK, code, halt=False)
        output = simulate(folder, "check", deck)
        time, vout, ends, no_load = check_wave(wave)
    loaded = valley.summarise(valley.skip_cycle_minima(time, vout, ends, *LOADED), target)
    print(f"post_error_mv = {1e3 * (no_load - target):.3f}")
    print(f"post_error_mv = {1e3 * (loaded['furthest'] - target):.3f}")
    print(f"trim_code = {code}")
    print(f"sink_error_pct = {read_sink(output):.4f}")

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
