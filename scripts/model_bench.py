#!/usr/bin/env python3
"""Model bench: block figures at the corner, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from trim_bench import TrimError, startup_file  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELL = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
WELLS = os.path.join(ROOT, "benches", "include", "comparator_wells.sp")
CELLS = ("pump", "comparator", "divider", "tap_selector", "skip_driver")
MODEL = [os.path.join(ROOT, "model", name) for name in ("chargepump_model_tb.sv", "chargepump_model.sv")]

FIGURES = (["v_oc", "r_ssl", "r_fsl", "c_total", "f_clk", "vref", "offset", "delay", "i_div"]
           + [f"ratio{tap}" for tap in range(16)])
OPTIONAL = ["v_start"]

F_CLK = 100e6
PERIOD = 1 / F_CLK
STAGES = 3

# Held output levels of the pump run and their windows of ten whole cycles
# The stage nodes settle to 0.05 % of the cycle charge within 200 ns of the
# start and within 100 ns of the step (typical, schematic).
HIGH_LEVEL = 3.1
LOW_LEVEL = 2.9
HIGH_WINDOW = (150.95e-9, 250.95e-9)
LOW_WINDOW = (350.95e-9, 450.95e-9)

# Capacitance ramps of 100 mV up and back down, four whole cycles each
# The idle pump is ramped from the low level once its last cycle is over.
RAMP = 0.1
RAMP_UP = (40.95e-9, 80.95e-9)
RAMP_DOWN = (100.95e-9, 140.95e-9)
IDLE_UP = (480.95e-9, 520.95e-9)
IDLE_DOWN = (540.95e-9, 580.95e-9)

# Agreement run, as the regulation testbench
AGREEMENT_START = 2.95
AGREEMENT_WINDOW = (0.4e-6, 1.4e-6)
AGREEMENT_STOP_NS = 1401.0


class ModelError(Exception):
    pass


def window_mean(time, values, start, stop):
    """Time-weighted mean of a sampled signal over [start, stop], linear between samples."""
    if len(time) != len(values) or len(time) < 2:
        raise ModelError("window mean needs at least two samples of equal length")
    if not stop > start:
        raise ModelError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise ModelError(f"window {start:g} to {stop:g} lies outside the data, {time[0]:g} to {time[-1]:g}")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ModelError("time does not increase")

    def at(index, moment):
        span = time[index + 1] - time[index]
        return values[index] + (values[index + 1] - values[index]) * (moment - time[index]) / span

    area = 0.0
    for index in range(len(time) - 1):
        left = max(time[index], start)
        right = min(time[index + 1], stop)
        if right > left:
            area += 0.5 * (at(index, left) + at(index, right)) * (right - left)
    return area / (stop - start)


def two_level_fit(first, second):
    """Output resistance and open-circuit level from two (level, current) points."""
    (level_a, current_a), (level_b, current_b) = first, second
    if level_a == level_b:
        raise ModelError("the two held levels are equal")
    resistance = (level_a - level_b) / (current_b - current_a)
    if not resistance > 0:
        raise ModelError(f"pump current does not fall as the output rises ({current_a:g} A at {level_a:g} V, "
                         f"{current_b:g} A at {level_b:g} V)")
    return resistance, level_a + current_a * resistance


def split_resistance(r_out, r_ssl):
    """Fast-switching part of R_OUT = sqrt(R_SSL^2 + R_FSL^2)."""
    if not 0 < r_ssl < r_out:
        raise ModelError(f"no physical split: R_SSL {r_ssl:g} Ohm is not below R_OUT {r_out:g} Ohm")
    return math.sqrt(r_out ** 2 - r_ssl ** 2)


def write_params(path, figures):
    names = FIGURES + [name for name in OPTIONAL if name in figures]
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"model figures missing: {', '.join(missing)}")
    unknown = [name for name in figures if name not in names]
    if unknown:
        raise ModelError(f"unknown model figures: {', '.join(unknown)}")
    for name in names:
        if not math.isfinite(figures[name]):
            raise ModelError(f"model figure {name} is {figures[name]}")
    with open(path, "w") as handle:
        for name in names:
            handle.write(f"{name} = {figures[name]:.9e}\n")


def read_params(path):
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise ModelError(f"{path}:{number}: unreadable line")
            name, text = match.groups()
            if name not in FIGURES and name not in OPTIONAL:
                raise ModelError(f"{path}:{number}: unknown figure {name}")
            if name in figures:
                raise ModelError(f"{path}:{number}: {name} given twice")
            try:
                value = float(text)
            except ValueError:
                raise ModelError(f"{path}:{number}: {name} is not a number")
            if not math.isfinite(value):
                raise ModelError(f"{path}:{number}: {name} is {text}")
            figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    return figures


def read_wave(path):
    """Columns of a file with a header line of names and rows of numbers."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})")
    if len(rows) < 3:
        raise ModelError(f"{path}: no data")
    names = [name.lower() for name in rows[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise ModelError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: non-finite value")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(columns, name):
    if name not in columns:
        raise ModelError(f"no column {name} (have {', '.join(columns)})")
    return columns[name]


def printed(output, names):
    """Figures that a deck printed as "name = number"."""
    found = {}
    for name, text in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", output):
        found[name] = text
    values = {}
    for name in names:
        if name not in found:
            raise ModelError(f"the deck printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ModelError(f"{name} = {found[name]} is not a number")
        if not math.isfinite(values[name]):
            raise ModelError(f"{name} = {found[name]}")
    return values


def simulate(folder, name, deck, static=False):
    print(f"model: running {name}", file=sys.stderr)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = os.path.join(folder, f"{name}.log")
    text = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"(?mi)^\s*error|simulation interrupted|timestep too small", text):
        raise ModelError(f"{name}: ngspice failed, see {log}")

    # A failed operating point falls back to a transient one without an error.
    if static and "Transient op started" in text:
        raise ModelError(f"{name}: no DC operating point, see {log}")
    return result.stdout


def deck_from_bench(bench, header, netlist):
    """A testbench of the project with the corner's header and the run's cells."""
    with open(os.path.join(ROOT, bench)) as handle:
        lines = handle.read().splitlines()
    with open(os.path.join(ROOT, "benches", "include", "controller.sp")) as handle:
        controller = handle.read().replace("$ROOT", ROOT)
    body = []
    for line in lines[1:]:
        match = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, re.IGNORECASE)
        if not match:
            body.append(line)
            continue
        target = match.group(1)
        cell = re.fullmatch(r"circuits/(\w+)\.spice", target)
        if cell and cell.group(1) in CELLS:
            continue
        if target == "sg13g2_stdcell.spice":
            body.append(f".include {STDCELL}")
        elif target == "benches/include/controller.sp":
            body.append(controller)
        else:
            body.append(f".include {os.path.join(ROOT, target)}")
    return "\n".join([lines[0], header, netlist] + body) + "\n"


def flying_capacitors(netlist):
    """Instance lines of the pump's flying capacitors (XC1 to XC3) in the netlist."""
    found, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "pump"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and re.fullmatch(r"xc\d+", words[0].lower()) and "cap_cmim" in [word.lower() for word in words]:
            sizes = dict(re.findall(r"\b([wl])=(\S+)", line.split(";")[0].lower()))
            if set(sizes) != {"w", "l"}:
                raise ModelError(f"flying capacitor without w and l: {line.strip()}")
            found.append((words[0], sizes["w"], sizes["l"]))
    if len(found) != STAGES:
        raise ModelError(f"{len(found)} flying capacitors in the pump, expected {STAGES}")
    return found


def head(title, header, netlist):
    return "\n".join([title, header, netlist, f".include {STDCELL}", ""])


def pump_deck(header, netlist):
    return head("Pump output at two held levels", header, netlist) + f"""
* supplies and the held level ramp from zero together
VDDA vdda 0 PWL(0 0 10n {{vdd}})
VHOLD vhold 0 PWL(0 0 10n {HIGH_LEVEL} 250n {HIGH_LEVEL} 260n {LOW_LEVEL}
+ {IDLE_UP[0]} {LOW_LEVEL} {IDLE_UP[1]} {LOW_LEVEL + RAMP} {IDLE_DOWN[0]} {LOW_LEVEL + RAMP} {IDLE_DOWN[1]} {LOW_LEVEL})
RHOLD vout vhold 100

* clock, enable and a "low" decision held in every cycle
VCLK clksource 0 PULSE(0 {{vdd}} 0.95n 100p 100p 4.9n 10n)
XCLKBUF clk clksource vdda 0 sg13g2_buf_4
VEN ensource 0 PWL(0 0 18n 0 18.1n {{vdd}} 458n {{vdd}} 458.1n 0)
XENBUF en ensource vdda 0 sg13g2_buf_1
XTESTLOW test vdda 0 sg13g2_tielo
XASK outp vdda 0 sg13g2_tiehi
XHOLD outn vdda 0 sg13g2_tielo

* driver and pump with the macro's wire loads
XDRIVER vdda 0 clk en test outp outn cmpclk decide ck1 ck2 skip_driver
CWCMPCLK cmpclk 0 8f
CWCK1 ck1 0 40f
CWCK2 ck2 0 40f
XPUMP vdda 0 ck1 ck2 pumpout pump
VSENSE pumpout vout 0

.control
save v(vout) v(ck1) i(vsense)
tran 50p {IDLE_DOWN[1] + 1e-9}
set wr_singlescale
set wr_vecnames
wrdata pump.data i(vsense) v(vout) v(ck1)
.endc
.end
"""


def capacitance_deck(header, netlist):
    flying = "\n".join(f"VFLY{stage} ramp fly{stage} 0\nXCFLY{stage} fly{stage} 0 cap_cmim w={width} l={length}"
                       for stage, (_, width, length) in enumerate(flying_capacitors(netlist), start=1))
    return head("Capacitance on the output", header, netlist) + f"""
* one ramp drives the flying capacitor, the load and the matching core
VRAMP ramp 0 PWL(0 3.0 {RAMP_UP[0]} 3.0 {RAMP_UP[1]} {3.0 + RAMP} {RAMP_DOWN[0]} {3.0 + RAMP} {RAMP_DOWN[1]} 3.0)

* flying capacitors of the pump, as drawn in its netlist
{flying}

* load, as the closed-loop harness draws it
VLOAD ramp load 0
XCLOAD1 load 0 cap_cmim w=70.7u l=70.7u
XCLOAD2 load 0 cap_cmim w=70.7u l=70.7u
XCLOAD3 load 0 cap_cmim w=70.7u l=70.7u
XCLOAD4 load 0 cap_cmim w=70.7u l=70.7u

* divider, untrimmed selector and comparator in reset, with the macro's wire
* load on VOUT
VDD vdd 0 {{vdd}}
VCORE ramp vout 0
CWVOUT vout 0 60f
XDIV vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 divider
Vs0 s0src 0 0
Vs1 s1src 0 0
Vs2 s2src 0 0
Vs3 s3src 0 {{vdd}}
XB0 sel0 s0src vdd 0 sg13g2_buf_1
XB1 sel1 s1src vdd 0 sg13g2_buf_1
XB2 sel2 s2src vdd 0 sg13g2_buf_1
XB3 sel3 s3src vdd 0 sg13g2_buf_1
XSEL vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sel0 sel1 sel2 sel3 tap vrefin vout tap_selector
XLOW low vdd 0 sg13g2_tielo
Vrefsrc refsrc 0 {{vref}}
Rref refsrc vrefin 10k
XCMP vdd 0 low vrefin tap outp outn comparator
.include {WELLS}
XWELLS vrefin tap 0 comparator_wells

.control
save i(vfly1) i(vfly2) i(vfly3) i(vload) i(vcore)
tran 0.5n {RAMP_DOWN[1] + 1e-9}
set wr_singlescale
set wr_vecnames
wrdata capacitance.data i(vfly1) i(vfly2) i(vfly3) i(vload) i(vcore)
.endc
.end
"""


def pump_figures(folder):
    wave = read_wave(os.path.join(folder, "pump.data"))
    time = column(wave, "time")
    current = column(wave, "i(vsense)")
    vout = column(wave, "v(vout)")
    points = []
    for window in (HIGH_WINDOW, LOW_WINDOW):
        points.append((window_mean(time, vout, *window), window_mean(time, current, *window)))
    r_out, v_oc = two_level_fit(*points)
    # VSENSE counts the current out of the pump, so the idle pump's charging
    # current is negative.
    idle = -ramp_capacitance(time, current, IDLE_UP, IDLE_DOWN)
    if not idle > 0:
        raise ModelError(f"the idle pump's output capacitance is {idle:g} F")
    return {"r_out": r_out, "v_oc": v_oc, "i_high": points[0][1], "i_low": points[1][1], "c_pump": idle}


def ramp_capacitance(time, current, rising=RAMP_UP, falling=RAMP_DOWN):
    """Capacitance from the mean currents of a rising and a falling ramp of equal length.

    A current that depends on the level alone is equal in both ramps and drops out.
    """
    if not math.isclose(rising[1] - rising[0], falling[1] - falling[0]):
        raise ModelError("the rising and falling ramps differ in length")
    slope = RAMP / (rising[1] - rising[0])
    up = window_mean(time, current, *rising)
    down = window_mean(time, current, *falling)
    return (up - down) / (2 * slope)


def capacitance_figures(folder):
    wave = read_wave(os.path.join(folder, "capacitance.data"))
    time = column(wave, "time")
    figures = {}
    sources = [(f"c_fly{stage}", f"vfly{stage}") for stage in range(1, STAGES + 1)]
    for name, source in sources + [("c_load", "vload"), ("c_core", "vcore")]:
        figures[name] = ramp_capacitance(time, column(wave, f"i({source})"))
        if not figures[name] > 0:
            raise ModelError(f"{name} is {figures[name]:g} F")
    return figures


def run_model(folder, figures, iload):
    """Regulation run of the model in Icarus, the same pins and load as the transistors."""
    params = os.path.join(folder, "agreement.params")
    write_params(params, dict(figures, v_start=AGREEMENT_START))
    binary = os.path.join(folder, "model.vvp")
    print("model: compiling the model in Icarus", file=sys.stderr)
    build = subprocess.run(["iverilog", "-g2012", "-s", "chargepump_model_tb", "-o", binary,
                            f'-DMODEL_FIGURES="{params}"'] + MODEL, capture_output=True, text=True)
    wave = os.path.join(folder, "model.data")
    print("model: running the model", file=sys.stderr)
    run = None
    if build.returncode == 0:
        run = subprocess.run(["vvp", "-n", binary, f"+iload={iload}", f"+stop={AGREEMENT_STOP_NS}",
                              f"+wave={wave}"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(build.stdout + build.stderr + (run.stdout + run.stderr if run else ""))
    if build.returncode != 0 or run.returncode != 0 or re.search(r"(?i)fatal|error", run.stdout + run.stderr):
        raise ModelError(f"the model run failed, see {os.path.join(folder, 'model.log')}")
    return wave


def agreement(folder, header, netlist, figures, iload):
    deck = deck_from_bench("benches/regulation.sp", header, netlist)
    simulate(folder, "regulation", deck)
    transistor = read_wave(os.path.join(folder, "wave.data"))
    transistor_mean = window_mean(column(transistor, "time"), column(transistor, "v(vout)"), *AGREEMENT_WINDOW)
    model = read_wave(run_model(folder, figures, iload))
    model_mean = window_mean(column(model, "time"), column(model, "v(vout)"), *AGREEMENT_WINDOW)
    return transistor_mean, model_mean


def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vref = float(os.environ["SIGNOFF_VREF"])
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    startup_file(folder)

    # pump at two held levels
    simulate(folder, "pump", pump_deck(header, netlist))
    pump = pump_figures(folder)

    # capacitances at the corner
    simulate(folder, "capacitance", capacitance_deck(header, netlist))
    capacitance = capacitance_figures(folder)

    # comparator offset and resolve time
    output = simulate(folder, "comparator", deck_from_bench("benches/comparator.sp", header, netlist))
    comparator = printed(output, ["offset_mv", "resolve_ns", "wrong_decisions"])
    if comparator["offset_mv"] == 99 or comparator["wrong_decisions"] != 0:
        raise ModelError("the comparator found no offset or decided wrongly at 1 mV")

    # divider ratios
    output = simulate(folder, "divider", deck_from_bench("benches/divider_ratio.sp", header, netlist), static=True)
    divider = printed(output, ["current_ua"] + [f"ratio{tap}" for tap in range(16)])

    # Each stage's plate adds 1 / (f C) to the slow-switching limit
    r_ssl = sum(1 / (F_CLK * capacitance[f"c_fly{stage}"]) for stage in range(1, STAGES + 1))
    figures = {
        "v_oc": pump["v_oc"],
        "r_ssl": r_ssl,
        "r_fsl": split_resistance(pump["r_out"], r_ssl),
        "c_total": capacitance["c_load"] + capacitance["c_core"] + pump["c_pump"],
        "f_clk": F_CLK,
        "vref": vref,
        "offset": 1e-3 * comparator["offset_mv"],
        "delay": 1e-9 * comparator["resolve_ns"],
        "i_div": 1e-6 * divider["current_ua"],
    }
    figures.update({f"ratio{tap}": divider[f"ratio{tap}"] for tap in range(16)})
    path = os.path.join(folder, "model.params")
    write_params(path, figures)
    figures = read_params(path)

    # figures as the model reads them
    r_out = math.sqrt(figures["r_ssl"] ** 2 + figures["r_fsl"] ** 2)
    print(f"v_oc_v = {figures['v_oc']:.5f}")
    print(f"r_ssl_kohm = {1e-3 * figures['r_ssl']:.4f}")
    print(f"r_fsl_kohm = {1e-3 * figures['r_fsl']:.4f}")
    print(f"r_out_kohm = {1e-3 * r_out:.4f}")
    print(f"c_total_pf = {1e12 * figures['c_total']:.4f}")
    print(f"offset_mv = {1e3 * figures['offset']:.4f}")
    print(f"delay_ns = {1e9 * figures['delay']:.4f}")
    print(f"i_div_ua = {1e6 * figures['i_div']:.4f}")
    for tap in range(16):
        print(f"vth{tap}_v = {figures['vref'] / figures[f'ratio{tap}']:.6f}")
    print(f"pump_high_ua = {1e6 * pump['i_high']:.3f}")
    print(f"pump_low_ua = {1e6 * pump['i_low']:.3f}")
    for stage in range(1, STAGES + 1):
        print(f"c_fly{stage}_pf = {1e12 * capacitance[f'c_fly{stage}']:.4f}")
    print(f"c_load_pf = {1e12 * capacitance['c_load']:.4f}")
    print(f"c_core_pf = {1e12 * capacitance['c_core']:.4f}")
    print(f"c_pump_pf = {1e12 * pump['c_pump']:.4f}")

    # model against the transistors
    if corner == "typical":
        iload = float(os.environ.get("SIGNOFF_ILOAD", "2e-05"))
        transistor_mean, model_mean = agreement(folder, header, netlist, figures, iload)
        print(f"transistor_mean_v = {transistor_mean:.6f}")
        print(f"model_mean_v = {model_mean:.6f}")
        print(f"mean_error_mv = {1e3 * (model_mean - transistor_mean):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, TrimError, KeyError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
