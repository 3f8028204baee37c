#!/usr/bin/env python3
"""Datasheet plots from the waveforms of a sign-off run."""

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import valley  # noqa: E402


def output_plot(wave, title, path, start=None, stop=None):
    table = valley.read_table(wave)
    time = [value * 1e6 for value in table["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, table["v(vout)"], linewidth=0.8)
    top.set_ylabel("VOUT (V)")
    top.set_title(title, fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(time, table["v(xdut.ck1)"], linewidth=0.5, color="tab:orange")
    bottom.set_ylabel("CK1 (V)")
    bottom.set_xlabel("time (us)")
    if start is not None:
        bottom.set_xlim(start, stop)
        shown = [level for when, level in zip(time, table["v(vout)"]) if start <= when <= stop]
        margin = 0.1 * (max(shown) - min(shown))
        top.set_ylim(min(shown) - margin, max(shown) + margin)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plot: wrote {path}")


def regulation_plot(run, path):
    """Untrimmed regulation at 20 uA at every corner, one panel each."""
    corners = ["typical", "slow_cold", "fast_hot"]
    figure, axes = plt.subplots(len(corners), 1, figsize=(7, 5), sharex=True)
    for axis, corner in zip(axes, corners):
        table = valley.read_table(os.path.join(run, f"regulation/{corner}_iload_2e-05/wave.data"))
        time = [value * 1e6 for value in table["time"]]
        axis.plot(time, table["v(vout)"], linewidth=0.6)
        shown = [level for when, level in zip(time, table["v(vout)"]) if 0.4 <= when <= 1.4]
        axis.set_ylim(min(shown) - 0.02, max(shown) + 0.02)
        axis.set_ylabel("VOUT (V)")
        axis.set_title(corner, fontsize=9, loc="left")
        axis.grid(alpha=0.3)
    axes[-1].set_xlim(0.4, 1.4)
    axes[-1].set_xlabel("time (us)")
    figure.suptitle("Regulation at 20 uA, TRIM 0000 (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plot: wrote {path}")


def search_plot(run, path):
    """Trim search in d_cosim: forced output, SEL and DECIDE."""
    table = valley.read_table(os.path.join(run, "cosim/typical/wave.data"))
    time = [value * 1e6 for value in table["time"]]
    half = 0.6
    select = [sum(int(table[f"v(sel{bit})"][index] > half) << bit for bit in range(4))
              for index in range(len(time))]
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 5), sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 2, 1]})
    top.plot(time, table["v(vout)"], linewidth=0.8)
    top.set_ylabel("VOUT (V)")
    top.grid(alpha=0.3)
    middle.step(time, select, where="post", linewidth=0.8, color="tab:green")
    middle.set_ylabel("SEL")
    middle.set_yticks(range(0, 16, 3))
    middle.grid(alpha=0.3)
    bottom.plot(time, table["v(decide)"], linewidth=0.5, color="tab:orange", label="DECIDE")
    bottom.plot(time, table["v(done)"], linewidth=0.8, color="tab:red", label="DONE")
    bottom.set_ylabel("(V)")
    bottom.legend(fontsize=7, loc="upper left")
    bottom.set_xlabel("time (us)")
    top.set_title("Trim search in d_cosim with EN low, typical (extracted core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plot: wrote {path}")


def row_values(run, row, corners):
    """Values of one row by corner from the run's values.csv, with their sample numbers."""
    values = {}
    with open(os.path.join(run, "values.csv"), newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            found = re.match(r"(\w+) .*sample (\d+)$", record["where"])
            if not found:
                raise ValueError(f"unparsed {row} record: {record['where']}")
            values.setdefault(found.group(1), []).append((int(found.group(2)), float(record["value"])))
    if sorted(values) != sorted(corners):
        raise ValueError(f"{row} records cover {sorted(values)}, not {sorted(corners)}")
    return values


def post_trim_plot(run, path):
    """Post-trim errors of each sample at the three corners and at ss, 1.32 V, -40 C."""
    errors = row_values(run, "post_trim_valley_error", ["typical", "slow_cold", "fast_hot"])
    errors["ss, 1.32 V, -40 C"] = row_values(run, "post_trim_high_supply_cold", ["slow_cold"])["slow_cold"]
    figure, axis = plt.subplots(figsize=(7, 3))
    for offset, corner in zip((-0.24, -0.08, 0.08, 0.24), ["typical", "slow_cold", "fast_hot", "ss, 1.32 V, -40 C"]):
        samples = [sample + offset for sample, _ in errors[corner]]
        axis.plot(samples, [value for _, value in errors[corner]], "o", markersize=3, label=corner)
    for limit in (-50, 50):
        axis.axhline(limit, color="tab:red", linewidth=0.8)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("post-trim valley error (mV)")
    axis.set_xticks(range(1, 11))
    axis.set_title("Post-trim valley error, 40 uA and no load, each sample trimmed at typical (extracted core)",
                   fontsize=9)
    axis.legend(fontsize=7, ncol=4)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plot: wrote {path}")


def flip_plot(run, path):
    """Flip level of each sample's found code with settled taps."""
    flips = row_values(run, "trim_settled_flip", ["typical"])["typical"]
    figure, axis = plt.subplots(figsize=(7, 2.6))
    axis.plot([sample for sample, _ in flips], [value for _, value in flips], "o", markersize=4)
    for limit in (0, 15):
        axis.axhline(limit, color="tab:red", linewidth=0.8)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("flip level - 3.000 V (mV)")
    axis.set_xticks(range(1, 11))
    axis.set_ylim(-5, 20)
    axis.set_title("Threshold of the found code with settled taps, typical (extracted core)", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plot: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the spec folder of a signoff run")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    plots = [
        ("settle/slow_cold_iload_4e-05_temp_-40_vdd_1.08/wave.data",
         "Start-up from enable at 40 uA, slow_cold, 1.08 V, -40 C (extracted core)", "settle_slow_cold.png",
         None, None),
        ("load_step/fast_hot_iload_4e-05/wave.data",
         "Load step from 0 to 40 uA at 1.4 us, fast_hot (extracted core)", "load_step_fast_hot.png", None, None),
        ("trim/typical_iload_4e-05_sample_1/check.data",
         "Trimmed check, 40 uA until 0.45 us, then no load, typical, sample 1 (extracted core)", "trim_check_typical.png",
         None, None),
    ]
    for wave, title, name, start, stop in plots:
        path = os.path.join(args.run, wave)
        if not os.path.exists(path):
            print(f"plot: error: {path} is missing", file=sys.stderr)
            return 1
        output_plot(path, title, os.path.join(args.out, name), start, stop)
    regulation_plot(args.run, os.path.join(args.out, "regulation_corners.png"))
    search_plot(args.run, os.path.join(args.out, "trim_search_typical.png"))
    post_trim_plot(args.run, os.path.join(args.out, "post_trim_samples.png"))
    flip_plot(args.run, os.path.join(args.out, "trim_flip_samples.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
