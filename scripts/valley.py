#!/usr/bin/env python3
"""Valley finder for the regulated output."""

import argparse
import bisect
import math
import sys


class WaveformError(Exception):
    pass


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})")
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)}")
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: non-finite value")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def column(table, name):
    key = name.lower()
    if key not in table:
        raise WaveformError(f"no column {name} (have {', '.join(table)})")
    return table[key]


def burst_ends(time, marker, threshold, gap):
    """Times at which a burst of pump cycles ends.

    A burst is a run of marker pulses whose low gaps are shorter than gap. The
    end of the burst is the falling crossing of its last pulse.
    """
    rising = crossings(time, marker, threshold)
    falling = crossings(time, marker, threshold, rising=False)
    ends = []
    for fall in falling:
        after = bisect.bisect_right(rising, fall)
        if after == len(rising) or rising[after] - fall > gap:
            ends.append(fall)
    return ends


def skip_cycle_valleys(time, vout, ends, start, stop):
    """Time and level of the lowest output in each skip cycle inside [start, stop].

    A skip cycle runs from the end of one burst to the end of the next, so its
    minimum is the valley just before the pump catches the output.
    """
    inside = [end for end in ends if start <= end <= stop]
    valleys = []
    for first, last in zip(inside, inside[1:]):
        low = bisect.bisect_left(time, first)
        high = bisect.bisect_right(time, last)
        if high > low:
            index = min(range(low, high), key=lambda position: vout[position])
            valleys.append((time[index], vout[index]))
    return valleys


def skip_cycle_minima(time, vout, ends, start, stop):
    return [level for _, level in skip_cycle_valleys(time, vout, ends, start, stop)]


def first_valley_after(time, vout, ends, after, stop):
    """Time and level of the first skip cycle's valley that lies at or after `after`.

    The cycle may start before `after`, so a cycle that straddles a load change
    still counts when its minimum falls under the new load. It must end by stop.
    """
    for when, level in skip_cycle_valleys(time, vout, ends, float("-inf"), stop):
        if when >= after:
            return when, level
    raise WaveformError(f"no skip cycle with its valley after {after:g} s ends by {stop:g} s")


def summarise(minima, target, least=2):
    """Mean valley, lowest valley and the valley furthest from target."""
    if len(minima) < least:
        raise WaveformError(f"{len(minima)} skip cycles in the window, need {least}")
    furthest = max(minima, key=lambda value: abs(value - target))
    return {
        "mean": sum(minima) / len(minima),
        "lowest": min(minima),
        "furthest": furthest,
        "cycles": len(minima),
    }


def worst_change(before, after):
    """Signed valley change of largest size between any valley of two windows."""
    if not before or not after:
        raise WaveformError("a window without skip cycles")
    rise = max(after) - min(before)
    fall = min(after) - max(before)
    return rise if abs(rise) > abs(fall) else fall


def drift(minima, least=2):
    """Last minus first valley of a window, in time order."""
    if len(minima) < least:
        raise WaveformError(f"{len(minima)} skip cycles in the window, need {least}")
    return minima[-1] - minima[0]


def settle_time(valleys, final, band):
    """Time of the first valley from which every later valley stays in the band."""
    if not valleys:
        raise WaveformError("no skip cycles to settle")
    settled = None
    for when, level in valleys:
        if abs(level - final) <= band:
            if settled is None:
                settled = when
        else:
            settled = None
    if settled is None:
        raise WaveformError("the last valley lies outside the band")
    return settled


def crossings(time, signal, threshold, rising=True):
    """Times at which signal goes above threshold, or back, interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if (before <= threshold < after) if rising else (before > threshold >= after):
            fraction = (threshold - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def sample(time, signal, when):
    """Signal at time when, interpolated between its points."""
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"no sample at {when:g} s")
    index = bisect.bisect_left(time, when)
    if time[index] == when:
        return signal[index]
    fraction = (when - time[index - 1]) / (time[index] - time[index - 1])
    return signal[index - 1] + fraction * (signal[index] - signal[index - 1])


def flip_level(time, vout, clock, decide, threshold, start):
    """Output level at which the decisions first turn high on a falling ramp.

    Each rising clock edge after start samples the output, and DECIDE read at
    the following falling edge holds that sample's decision. The level lies
    between the samples of the last low decision and the first high one, and
    their mean is returned.
    """
    rising = [edge for edge in crossings(time, clock, threshold) if edge >= start]
    falling = crossings(time, clock, threshold, rising=False)
    previous = None
    for edge in rising:
        after = bisect.bisect_right(falling, edge)
        if after == len(falling):
            break
        level = sample(time, vout, edge)
        high = sample(time, decide, falling[after]) > threshold
        if high:
            if previous is None:
                raise WaveformError("the first decision is already high, so the flip lies above the ramp")
            return (previous + level) / 2
        previous = level
    raise WaveformError("no high decision on the ramp, so the flip lies below it")


def load(path, marker="v(ck1)", threshold=0.6, gap=15e-9, vout="v(vout)"):
    table = read_table(path)
    time = column(table, "time")
    ends = burst_ends(time, column(table, marker), threshold, gap)
    return time, column(table, vout), ends


def window_valley(path, start, stop, vout="v(vout)", marker="v(ck1)",
                  threshold=0.6, gap=15e-9, target=3.0, least=2):
    table = read_table(path)
    time = column(table, "time")
    ends = burst_ends(time, column(table, marker), threshold, gap)
    minima = skip_cycle_minima(time, column(table, vout), ends, start, stop)
    return summarise(minima, target, least)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--window", nargs=2, type=float, required=True, metavar=("START", "STOP"))
    parser.add_argument("--vout", default="v(vout)")
    parser.add_argument("--marker", default="v(ck1)")
    parser.add_argument("--threshold", type=float, default=0.6)
    parser.add_argument("--gap", type=float, default=15e-9)
    parser.add_argument("--target", type=float, default=3.0)
    parser.add_argument("--least", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        result = window_valley(args.file, args.window[0], args.window[1], args.vout,
                               args.marker, args.threshold, args.gap, args.target, args.least)
    except WaveformError as error:
        print(f"valley: error: {error}", file=sys.stderr)
        return 1
    for name in ("mean", "lowest", "furthest"):
        print(f"{name} = {result[name]:.6f}")
    print(f"cycles = {result['cycles']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
