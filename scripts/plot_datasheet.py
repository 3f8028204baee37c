#!/usr/bin/env python3
"""Datasheet plots from the waveforms of a sign-off run."""

import argparse
import os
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the spec folder of a signoff run")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()
    plots = [
        ("regulation/typical_iload_2e-05/wave.data",
         "Regulation at 20 uA, typical, TRIM 0000 (extracted core)", "regulation_typical.png", 0.4, 1.4),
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
