#!/usr/bin/env python3
"""Trim of model instances at typical, checked closed-loop at every corner."""

import argparse
import concurrent.futures
import csv
import math
import os
import random
import re
import statistics
import subprocess
import sys
import textwrap
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import valley  # noqa: E402

SOURCES = ["model/chargepump_model.sv", "logic/trim_controller.sv", "sweeps/model_trim_bench.sv"]
LIMITS = os.path.join(ROOT, "signoff", "chargepump.limits.toml")
ROW = "post_trim_valley_error"

# The bench clock, which the model's f_clk must match
F_CLK = 100e6

# Block figures of the model bench, with the unit and the scale to SI
FIGURES = {
    "v_oc": ("model_v_oc", "V", 1.0),
    "r_ssl": ("model_r_ssl", "kOhm", 1e3),
    "r_fsl": ("model_r_fsl", "kOhm", 1e3),
    "c_total": ("model_c_total", "pF", 1e-12),
    "delay": ("model_delay", "ns", 1e-9),
    "i_div": ("model_i_div", "uA", 1e-6),
}
REPORTED = {"model_r_out": "kOhm", "model_offset": "mV"}
TAPS = 16

# Sample rows of the comparator and divider benches at each corner
OFFSET_ROWS = {"typical": "comparator_offset_each", "slow_cold": "comparator_offset_each",
               "fast_hot": "comparator_offset_each"}
DIVIDER_ROWS = {"typical": "divider_vth8_each", "slow_cold": "divider_vth8_each",
                "fast_hot": "divider_vth8_each"}

LOADS = ("noload", "loaded")

# Noise rows at typical, estimates from .noise, added at the comparator input
NOISE_ROWS = {"comparator": "comparator_noise", "tap": "tap_noise"}
NOISE_CORNER = "typical"

# Loops run 3 us after the code is fused, and the valleys count from 1 us on.
# Pulses in consecutive cycles are 5 ns apart and make one burst, while a
# skipped cycle leaves 15 ns, so a gap of 12 ns tells them apart.
WINDOW_NS = 1000.0
STOP_NS = 3000.0
GAP = 12e-9


class TrimError(Exception):
    pass


# Values of a run

def read_values(path):
    """{row: {(corner, sample): (value, unit)}} from a run's values.csv.

    Lines that begin with '#' are skipped, so a test input can say what it is.
    The sample is None for a plain run, and a statistic's line (its place holds
    a comma) is kept under the sample "statistic".
    """
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})")
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise TrimError(f"{path}: no header with row, where, value and unit")
    values = {}
    for number, line in enumerate(reader, start=2):
        if None in line.values() or None in line:
            raise TrimError(f"{path}:{number}: wrong number of fields")
        where = line["where"].strip()
        if "," in where:
            corner, sample = where.split()[0].rstrip(","), "statistic"
        else:
            words = where.split()
            if not words:
                raise TrimError(f"{path}:{number}: no corner")
            corner, sample = words[0], None
            rest = [word for word in words[1:] if "=" not in word]
            if rest:
                if len(rest) != 2 or rest[0] != "sample" or not rest[1].isdigit():
                    raise TrimError(f"{path}:{number}: cannot read the place '{where}'")
                sample = int(rest[1])
        try:
            value = float(line["value"])
        except ValueError:
            raise TrimError(f"{path}:{number}: {line['row']} at {where}: not a number: '{line['value']}'")
        if not math.isfinite(value):
            raise TrimError(f"{path}:{number}: {line['row']} at {where}: not finite")
        # Mark a place with two values, which only a row that the trim reads must not have
        key = (corner, sample)
        row = values.setdefault(line["row"], {})
        row[key] = None if key in row else (value, line["unit"].strip())
    return values


def figure(values, row, corner, unit):
    if row not in values:
        raise TrimError(f"no row {row} in the run")
    if (corner, None) not in values[row]:
        raise TrimError(f"row {row} has no value at {corner}")
    if values[row][(corner, None)] is None:
        raise TrimError(f"row {row} has a second value at {corner}")
    value, found = values[row][(corner, None)]
    if found.lower() != unit.lower():
        raise TrimError(f"row {row} at {corner} is in '{found}', expected {unit}")
    return value


def samples(values, row, corner, unit="mV"):
    """{sample: value} of a row's fixed-seed samples at one corner."""
    if row not in values:
        raise TrimError(f"no row {row} in the run")
    places = {sample: entry for (place, sample), entry in values[row].items()
              if place == corner and isinstance(sample, int)}
    doubled = sorted(sample for sample, entry in places.items() if entry is None)
    if doubled:
        raise TrimError(f"row {row} has a second value at {corner} sample {doubled[0]}")
    found = {sample: value for sample, (value, _) in places.items()}
    if len(found) < 2:
        statistic = (corner, "statistic") in values[row]
        raise TrimError(f"row {row} has {len(found)} samples at {corner}"
                        + (", only a statistic (the row needs no statistic, so that the run lists each sample)"
                           * statistic))
    units = {values[row][(corner, sample)][1].lower() for sample in found}
    if units != {unit.lower()}:
        raise TrimError(f"row {row} at {corner} is in {', '.join(sorted(units))}, expected {unit}")
    return found


def spread(typical, corner):
    """Mean and sigma of the samples at the corner, and of their shifts from typical."""
    if set(typical) != set(corner):
        raise TrimError(f"samples {sorted(typical)} at typical and {sorted(corner)} at the corner differ")
    shifts = [corner[sample] - typical[sample] for sample in sorted(typical)]
    return (statistics.fmean(corner.values()), statistics.stdev(corner.values()),
            statistics.fmean(shifts), statistics.stdev(shifts))


def read_limits(path=LIMITS):
    """Corners, load, limits and the levels of each corner from the locked row."""
    try:
        with open(path, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"{path}: cannot read ({error})")
    rows = [spec for spec in settings.get("spec", []) if spec.get("name") == ROW]
    if len(rows) != 1:
        raise TrimError(f"{path}: no single row {ROW}")
    row = rows[0]
    corners = {corner["name"]: corner.get("params", {}) for corner in settings.get("corner", [])}
    for name in row["corners"]:
        if name not in corners or "vref" not in corners[name] or "vforce" not in corners[name]:
            raise TrimError(f"{path}: corner {name} lacks vref or vforce")
    if row["corners"][0] != "typical" or set(row["corners"]) != set(OFFSET_ROWS):
        raise TrimError(f"{path}: row {ROW} is at {row['corners']}, and the bench checks {list(OFFSET_ROWS)}")
    return {"corners": row["corners"], "iload": float(row["at"]["iload"]), "min": row["min"], "max": row["max"],
            "vref": {name: corners[name]["vref"] for name in row["corners"]},
            "vforce": corners["typical"]["vforce"]}


def model_figures(values, limits):
    """Block figures of each corner, in SI, and the tap thresholds in V."""
    blocks = {}
    for corner in limits["corners"]:
        block = {name: figure(values, row, corner, unit) * scale for name, (row, unit, scale) in FIGURES.items()}
        block["vth"] = [figure(values, f"model_vth_{tap}", corner, "V") for tap in range(TAPS)]
        for row, unit in REPORTED.items():
            block[row] = figure(values, row, corner, unit)
        blocks[corner] = block
    return blocks


def sample_spreads(values, limits):
    """Offset and code-8 threshold spreads: {corner: (mean, sigma, shift mean, shift sigma)}.

    The mean and sigma are those of the corner's own samples, and the shifts run from typical.
    """
    found = {}
    for name, rows in (("offset", OFFSET_ROWS), ("vth8", DIVIDER_ROWS)):
        typical = samples(values, rows["typical"], "typical")
        found[name] = {corner: spread(typical, samples(values, rows[corner], corner))
                       for corner in limits["corners"]}
    return found


def decision_noise(values):
    """Comparator and TAP noise in uV at typical, and their sum in quadrature.

    TAP is the comparator's input, so its figure adds as it is and is not
    divided by the divider ratio.
    """
    found = {}
    for name, row in NOISE_ROWS.items():
        try:
            found[name] = figure(values, row, NOISE_CORNER, "uV")
        except TrimError as error:
            raise TrimError(f"{error}, which the noisy search needs (a noise testbench's row)")
        if found[name] < 0:
            raise TrimError(f"row {row} at {NOISE_CORNER} is negative: {found[name]:g} uV")
    found["sigma"] = math.hypot(found["comparator"], found["tap"])
    return found


# Draw of one instance

def draw(seed, instance, spreads, corners):
    """Comparator offset (mV) and code-8 threshold (mV) of one instance at each corner.

    Each instance has a generator of its own, so any instance can be drawn alone.
    The corner value is the typical draw plus a drawn shift.
    """
    generator = random.Random(f"model-trim {seed} {instance}")
    drawn = {}
    for name in ("offset", "vth8"):
        mean, sigma, _, _ = spreads[name]["typical"]
        typical = generator.gauss(mean, sigma)
        drawn[name] = {"typical": typical}
        for corner in corners[1:]:
            _, _, shift_mean, shift_sigma = spreads[name][corner]
            drawn[name][corner] = typical + generator.gauss(shift_mean, shift_sigma)
    return drawn


def noise_seed(seed, instance):
    """Seed of the decision noise in one instance's noisy search."""
    return random.Random(f"model-trim noise {seed} {instance}").randrange(1, 2 ** 31 - 1)


def parameters(block, vref, offset_mv, vth8_mv, vth8_mean_mv, v_start):
    """Model figures of one instance at one corner.

    The divider's mismatch is mostly its top resistor against the string, so it
    scales every tap threshold by one factor, the drawn code-8 threshold over
    the samples' mean at that corner. The corner's own shift is already in the
    model's thresholds, which the factor leaves in place.
    """
    scale = vth8_mv / vth8_mean_mv
    figures = {name: block[name] for name in FIGURES}
    figures.update(f_clk=F_CLK, vref=vref, offset=offset_mv * 1e-3, v_start=v_start)
    for tap in range(TAPS):
        figures[f"ratio{tap}"] = vref / (block["vth"][tap] * scale)
    return figures


def write_parameters(path, figures):
    with open(path, "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.9e}\n")


# Simulation

def compile_bench(folder):
    binary = os.path.join(folder, "model_trim.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, *[os.path.join(ROOT, path) for path in SOURCES]],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TrimError(f"iverilog exit {result.returncode}: {result.stdout}{result.stderr}")
    return binary


def run_instance(binary, folder, limits):
    result = subprocess.run(["vvp", "-n", binary, f"+vforce={limits['vforce']}", f"+iload={limits['iload']}",
                             f"+window_ns={WINDOW_NS}", f"+stop_ns={STOP_NS}"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    codes = re.findall(r"^model_trim_bench: trim code (\d+), CODE [01]{4}$", result.stdout, re.M)
    if result.returncode != 0 or len(codes) != 1 or "loops ran" not in result.stdout:
        raise TrimError(f"{folder}: vvp exit {result.returncode}: {(result.stdout + result.stderr).strip()[-300:]}")
    return int(codes[0]), loop_errors(os.path.join(folder, "loop.data"), limits["vforce"])


def loop_errors(path, target):
    """Valley error (mV) of each corner and load: the valley furthest from target."""
    table = valley.read_table(path)
    time_points = valley.column(table, "time")
    errors = {}
    for name in table:
        if not name.startswith("v("):
            continue
        loop = name[2:-1]
        ends = valley.burst_ends(time_points, valley.column(table, f"m({loop})"), 0.5, GAP)
        minima = valley.skip_cycle_minima(time_points, table[name], ends, time_points[0], time_points[-1])
        errors[loop] = (valley.summarise(minima, target)["furthest"] - target) * 1e3
    return errors


# Report

def code_changes(pairs):
    """{noisy code minus noiseless code: instances} of (noiseless, noisy) code pairs."""
    changes = {}
    for noiseless, noisy in pairs:
        changes[noisy - noiseless] = changes.get(noisy - noiseless, 0) + 1
    return dict(sorted(changes.items()))


def distribution(errors, low, high):
    return {"mean": statistics.fmean(errors), "sigma": statistics.stdev(errors), "min": min(errors),
            "max": max(errors), "outside": sum(1 for error in errors if not low <= error <= high)}


def error_table(results, limits):
    low, high = limits["min"], limits["max"]
    load_names = {"noload": "no load", "loaded": f"{limits['iload'] * 1e6:g} uA"}
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Load", "     - Mean (mV)", "     - Sigma (mV)", "     - Min (mV)",
             "     - Max (mV)", f"     - Outside {low:g} to {high:g} mV"]
    for corner in limits["corners"]:
        for load in LOADS:
            figures = distribution([result[1][f"{corner}_{load}"] for result in results], low, high)
            lines += [f"   * - {corner}", f"     - {load_names[load]}"]
            lines += [f"     - {figures[key]:.2f}" for key in ("mean", "sigma", "min", "max")]
            lines.append(f"     - {figures['outside']}")
    return lines


def failing_table(failing, draws, limits):
    load_names = {"noload": "no load", "loaded": f"{limits['iload'] * 1e6:g} uA"}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Instance", "     - Code", "     - Corner",
             "     - Load", "     - Error (mV)", "     - Offset (mV)", "     - Code-8 threshold (mV)"]
    for instance, code, corner, load, error in failing:
        lines += [f"   * - {instance}", f"     - {code}", f"     - {corner}", f"     - {load_names[load]}",
                  f"     - {error:.2f}", f"     - {draws[instance]['offset'][corner]:.2f}",
                  f"     - {draws[instance]['vth8'][corner]:.1f}"]
    return lines


def render_noise(noise, results, noisy_results, noisy_failing, draws, limits):
    """Section of the report on the noisy search."""
    count = len(results)
    changes = code_changes([(result[0], noisy[0]) for result, noisy in zip(results, noisy_results)])
    differ = count - changes.get(0, 0)
    largest = max(abs(change) for change in changes)
    low, high = limits["min"], limits["max"]
    text = (f"The comparator's decision noise ({noise['comparator']:.1f} uV, row {NOISE_ROWS['comparator']}) and the"
            f" noise at TAP ({noise['tap']:.1f} uV, row {NOISE_ROWS['tap']}) at {NOISE_CORNER}, both estimates from"
            f" .noise, add in quadrature to {noise['sigma']:.1f} uV rms at the comparator input. TAP is the"
            " comparator's input, so its figure is not divided by the divider ratio. Each instance was searched"
            " a second time at typical with a Gaussian draw of that sigma added to the tap at every comparator"
            " decision, from a seed that the run's seed and the instance fix.")
    lines = ["", "Decision noise", "--------------", ""] + textwrap.wrap(text, 95)
    if differ:
        found = (f"The noisy search found another code in {differ} of {count} instances"
                 f" ({100.0 * differ / count:.1f} %), by at most {largest} code{'s' * (largest != 1)}.")
    else:
        found = f"The noisy search found the same code as the noiseless one in all {count} instances."
    lines += ["", found, "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Noisy code minus noiseless code", "     - Instances", "     - Share (%)"]
    for change, instances in changes.items():
        lines += [f"   * - {change:+d}" if change else "   * - 0", f"     - {instances}",
                  f"     - {100.0 * instances / count:.1f}"]
    lines += ["", "The closed loops above ran with the noiseless code. The same loops with the noisy code",
              "gave this error:", ""]
    lines += error_table(noisy_results, limits)
    lines.append("")
    if noisy_failing:
        lines += failing_table(noisy_failing, draws, limits)
    else:
        lines.append(f"No instance lies outside {low:g} to {high:g} mV with the noisy code at any corner and load.")
    return lines


def render(values_path, seed, count, limits, blocks, spreads, draws, results, failing, noise, noisy_results,
           noisy_failing):
    corners = limits["corners"]
    low, high = limits["min"], limits["max"]
    lines = ["Post-trim valley error of the model", "=" * 35, "",
             f"This file is generated by ``make model-trim`` (scripts/model_trim.py) from the values of {values_path}.",
             f"It holds {count} model instances drawn with seed {seed}. Each instance was trimmed at typical",
             f"with the controller RTL in test mode at {limits['vforce']:.3f} V and then run closed-loop with",
             f"its fused code at each corner, at no load and at {limits['iload'] * 1e6:g} uA. The error is the",
             f"skip-cycle valley furthest from {limits['vforce']:.3f} V in the last"
             f" {(STOP_NS - WINDOW_NS) / 1e3:g} us of a {STOP_NS / 1e3:g} us loop.",
             "All figures come from the real-number model, with block figures from the run named above.", "",
             "Block figures", "-------------", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {corner}" for corner in corners]
    shown = [("v_oc (V)", lambda b: b["v_oc"]), ("r_ssl (kOhm)", lambda b: b["r_ssl"] / 1e3),
             ("r_fsl (kOhm)", lambda b: b["r_fsl"] / 1e3), ("r_out as printed (kOhm)", lambda b: b["model_r_out"]),
             ("c_total (pF)", lambda b: b["c_total"] * 1e12), ("delay (ns)", lambda b: b["delay"] * 1e9),
             ("i_div (uA)", lambda b: b["i_div"] * 1e6), ("offset as printed (mV)", lambda b: b["model_offset"]),
             ("vth_0 (V)", lambda b: b["vth"][0]), ("vth_8 (V)", lambda b: b["vth"][8]),
             ("vth_15 (V)", lambda b: b["vth"][15])]
    for label, pick in shown:
        lines.append(f"   * - {label}")
        lines += [f"     - {pick(blocks[corner]):.4g}" for corner in corners]
    lines += ["", "The model uses r_ssl and r_fsl, and its offset is drawn from the comparator's samples,",
              "so the printed r_out and offset are shown for comparison only.", "",
              "Samples", "-------", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Quantity", "     - Corner", "     - Mean (mV)", "     - Sigma (mV)",
              "     - Shift from typical, mean (mV)", "     - Shift sigma (mV)"]
    for name, label in (("offset", "comparator offset at the input"), ("vth8", "code-8 threshold at the output")):
        for corner in corners:
            mean, sigma, shift_mean, shift_sigma = spreads[name][corner]
            cells = [f"{mean:.4g}", f"{sigma:.3g}"] + (["", ""] if corner == "typical"
                                                       else [f"{shift_mean:.3g}", f"{shift_sigma:.3g}"])
            lines += [f"   * - {label}", f"     - {corner}"] + [f"     - {cell}" for cell in cells]
    lines += ["", "Each instance draws its typical value from the typical samples and adds a shift drawn",
              "from the samples' shifts to the corner. The drawn code-8 threshold over the samples' mean",
              "scales every tap threshold of the model at that corner, because the divider's mismatch",
              "is mostly its top resistor against the string.", "",
              "Error", "-----", ""]
    lines += error_table(results, limits)
    lines += ["", "Failing instances", "-----------------", ""]
    if failing:
        lines += failing_table(failing, draws, limits)
    else:
        lines.append(f"No instance lies outside {low:g} to {high:g} mV at any corner and load.")
    lines += render_noise(noise, results, noisy_results, noisy_failing, draws, limits)
    return "\n".join(lines) + "\n"


def plot(path, values_path, results, limits):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise TrimError("matplotlib is not installed (see the README for PYTHONPATH)")
    figure_, axes = plt.subplots(1, len(limits["corners"]), figsize=(9, 2.8), sharey=True)
    edges = [limits["min"] - 10 + 2.5 * step for step in range(int((limits["max"] - limits["min"] + 20) / 2.5) + 1)]
    for axis, corner in zip(axes, limits["corners"]):
        for load, label in zip(LOADS, ("no load", f"{limits['iload'] * 1e6:g} uA")):
            axis.hist([result[1][f"{corner}_{load}"] for result in results], bins=edges, histtype="step", label=label)
        for bound in (limits["min"], limits["max"]):
            axis.axvline(bound, color="black", linestyle="--", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("post-trim valley error (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("instances", fontsize=8)
    axes[0].legend(fontsize=7)
    figure_.suptitle(f"Model, {len(results)} instances trimmed at typical, figures from {values_path}", fontsize=8)
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a CI run")
    parser.add_argument("report", help="rst file to write")
    parser.add_argument("--plot", help="PNG histogram to write")
    parser.add_argument("--instances", type=int, default=500)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--run", help="name of the run that wrote the values, for the report and the plot"
                        " (default: the values file's path)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/model_trim", help="work folder")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        # Read the run's figures
        limits = read_limits()
        values = read_values(args.values)
        blocks = model_figures(values, limits)
        spreads = sample_spreads(values, limits)
        noise = decision_noise(values)
        print(f"model_trim: read {args.values}, {len(values)} rows")
        print(f"model_trim: decision noise {noise['comparator']:.1f} uV and TAP noise {noise['tap']:.1f} uV,"
              f" {noise['sigma']:.1f} uV at the comparator input (estimates from .noise)")

        # Write each instance's parameter files, once noiseless and once noisy
        # Both searches read search.params, and only the noisy one has noise in it.
        os.makedirs(args.out, exist_ok=True)
        binary = compile_bench(os.path.abspath(args.out))
        folders = {"noiseless": [], "noisy": []}
        draws = []
        for instance in range(args.instances):
            drawn = draw(args.seed, instance, spreads, limits["corners"])
            draws.append(drawn)
            for search, prefix in (("noiseless", "instance"), ("noisy", "noisy")):
                folder = os.path.abspath(os.path.join(args.out, f"{prefix}_{instance:03d}"))
                os.makedirs(folder, exist_ok=True)
                for corner in limits["corners"]:
                    corner_mean = spreads["vth8"][corner][0]
                    figures = parameters(blocks[corner], limits["vref"][corner], drawn["offset"][corner],
                                         drawn["vth8"][corner], corner_mean, limits["vforce"])
                    write_parameters(os.path.join(folder, f"{corner}.params"), figures)
                    if corner == NOISE_CORNER:
                        if search == "noisy":
                            figures.update(noise=noise["sigma"] * 1e-6, noise_seed=noise_seed(args.seed, instance))
                        write_parameters(os.path.join(folder, "search.params"), figures)
                folders[search].append(folder)

        # Trim and check every instance
        print(f"model_trim: running {args.instances} instances, each searched without and with noise,"
              f" on {args.jobs} jobs")
        results = {search: [None] * args.instances for search in folders}
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            jobs = {}
            for index in range(args.instances):
                for search, paths in folders.items():
                    jobs[pool.submit(run_instance, binary, paths[index], limits)] = (search, index)
            for done, job in enumerate(concurrent.futures.as_completed(jobs), start=1):
                search, index = jobs[job]
                results[search][index] = job.result()
                if done % 200 == 0:
                    print(f"model_trim: {done} of {len(jobs)} searches and loops done")

        failing = {search: [(instance, code, corner, load, errors[f"{corner}_{load}"])
                            for instance, (code, errors) in enumerate(results[search])
                            for corner in limits["corners"] for load in LOADS
                            if not limits["min"] <= errors[f"{corner}_{load}"] <= limits["max"]]
                   for search in results}
        changes = code_changes([(noiseless[0], noisy[0])
                                for noiseless, noisy in zip(results["noiseless"], results["noisy"])])
        differ = args.instances - changes.get(0, 0)
        print(f"model_trim: the noisy search found another code in {differ} of {args.instances} instances"
              f" ({100.0 * differ / args.instances:.1f} %), by code change: "
              + ", ".join(f"{change:+d}: {count}" if change else f"0: {count}" for change, count in changes.items()))
        with open(args.report, "w") as handle:
            handle.write(render(args.run or args.values, args.seed, args.instances, limits, blocks, spreads, draws,
                                results["noiseless"], failing["noiseless"], noise, results["noisy"],
                                failing["noisy"]))
        if args.plot:
            plot(args.plot, args.run or args.values, results["noiseless"], limits)
    except (TrimError, valley.WaveformError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_trim: error: {error}", file=sys.stderr)
        return 1
    checks = args.instances * len(limits["corners"]) * len(LOADS)
    print(f"model_trim: {len(failing['noiseless'])} failing checks of {checks} with the noiseless code and"
          f" {len(failing['noisy'])} with the noisy code, wrote {args.report} in {time.monotonic() - started:.1f} s")

    # Fail after writing, so the report lists what missed
    if failing["noiseless"] or failing["noisy"]:
        print(f"model_trim: instances outside {limits['min']:g} to {limits['max']:g} mV, see {args.report}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
