#!/usr/bin/env python3
"""Figures of the Gotsag benches, from the waveforms that each deck writes with wrdata."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

VREF = 1.40
BAND = 0.025
HALF_UNIT = 0.5


class MeasureError(Exception):
    pass


def read_waves(path, wanted):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if len(rows) < 10 or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: {len(rows)} rows, or rows of another width than the header's {len(names)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: a value is not finite, or time does not rise")
    waves = {}
    for name in wanted:
        found = [index for index, column in enumerate(names) if column.lower() == name.lower()]
        if not found:
            raise MeasureError(f"{path}: no column {name} (there are {', '.join(names)})")
        waves[name] = table[:, found[0]]
    return waves


def window(time, start, stop):
    chosen = (time >= start) & (time <= stop)
    if chosen.sum() < 2:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds no samples")
    return chosen


def mean_over(time, values, start, stop):
    """Time-weighted mean, so that a variable time step does not bias it."""
    chosen = window(time, start, stop)
    return float(np.trapezoid(values[chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0]))


def edges(time, values, level, rising=True):
    """Times where values cross level in one direction, by linear interpolation."""
    above = values > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def load_steps(time, load, low, high, gap=100e-9):
    """Rising and falling crossings of the load current through the middle of its two levels.

    The sink leaves saturation when VOUT collapses, so its current can dip through the middle and back within a
    step. A fall followed by a rise within `gap` is such a dip, not a release and a new step."""
    middle = (low + high) / 2
    rises, falls = list(edges(time, load, middle, True)), list(edges(time, load, middle, False))
    for fall in list(falls):
        later = [rise for rise in rises if 0 < rise - fall < gap]
        if later:
            falls.remove(fall)
            rises.remove(later[0])
    return np.array(rises), np.array(falls)


def count_pulses(time, logic, supply, start, stop):
    chosen = window(time, start, stop)
    return int(len(edges(time[chosen], logic[chosen], supply / 2)))


def droop(time, vout, step_at, before, after):
    """Fall of VOUT below its mean over the stretch before the step, within the stretch after it."""
    level = mean_over(time, vout, step_at - before, step_at)
    lowest = float(vout[window(time, step_at, step_at + after)].min())
    return level - lowest


def settling(time, vout, step_at, final_start, final_stop, band=BAND):
    """Time from the step until VOUT last leaves the band around its final mean."""
    final = mean_over(time, vout, final_start, final_stop)
    chosen = window(time, step_at, final_stop)
    outside = np.abs(vout[chosen] - final) > band
    if outside[-1]:
        raise MeasureError("VOUT is outside the settling band at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(time[chosen][last + 1] - step_at)


def dropouts(time, dump, delivered, start, stop, least=2, within=2e-9, after=1e-9):
    """Dump units lost: falls of the dump by `least` units or more within `within` that the main code did not take
    over, so that the delivered units (dump, coarse, and fine at an eighth) `after` the fall stand `least` or more
    below their level before it. A search step moves no dump, and the hand-over is neutral within half a unit."""
    chosen = window(time, start, stop)
    t, d = time[chosen], dump[chosen]
    count, index = 0, 0
    while index < len(t):
        later = np.nonzero((t > t[index]) & (t <= t[index] + within))[0]
        if later.size and d[index] - d[later].min() >= least:
            # the fall begins within `within` of this sample and lasts at most as long
            span = np.nonzero((t > t[index]) & (t <= t[index] + 2 * within))[0]
            end = span[np.argmin(d[span])]
            before = float(np.interp(t[index], time, delivered))
            settled = float(np.interp(t[end] + after, time, delivered))
            if before - settled >= least:
                count += 1
            index = end + 1
        else:
            index += 1
    return count


def peak_to_peak(time, values, start, stop):
    chosen = window(time, start, stop)
    return float(values[chosen].max() - values[chosen].min())


def event_droops(time, vout, load, low, high, before=100e-9, after=200e-9):
    """The droop of each rising load step, and the overshoot after each falling one, in volts."""
    rises, falls = load_steps(time, load, low, high)
    droops = [droop(time, vout, at, before, after) for at in rises]
    overshoots = [float(vout[window(time, at, at + after)].max()) - VREF for at in falls]
    return droops, overshoots


def step_figures(waves, supply):
    time, vout, load = waves["time"], waves["vout"], waves["iload"]
    low, high = 0.5e-3, 3.5e-3
    rises, falls = load_steps(time, load, low, high)
    if len(rises) < 2 or len(falls) < 1:
        raise MeasureError(f"the load stepped up {len(rises)} and down {len(falls)} times; the step bench needs 2 and 1")
    step_at, released = rises[-1], falls[-1]
    quiet = 300e-9
    if step_at - released < quiet + 50e-9 or time[-1] - step_at < quiet + 50e-9:
        raise MeasureError("too little time before or after the measured step")
    light = (step_at - quiet, step_at)
    heavy = (time[-1] - quiet, time[-1])
    light_mean, heavy_mean = mean_over(time, vout, *light), mean_over(time, vout, *heavy)
    delivered = waves["ndump"] + waves["ncoarse"] + waves["nfine"] / 8
    try:
        settle = 1e9 * settling(time, vout, step_at, *heavy)
    except MeasureError as error:
        # an unsettled output has no settling time: nan fails the row and the other figures still stand
        print(f"note: step: {error}", file=sys.stderr)
        settle = math.nan
    return {
        "droop_mv": 1e3 * droop(time, vout, step_at, quiet, 200e-9),
        "settle_ns": settle,
        "vout_error_mv": 1e3 * max(abs(light_mean - VREF), abs(heavy_mean - VREF)),
        "vout_light_v": light_mean,
        "vout_heavy_v": heavy_mean,
        "light_ripple_mv": 1e3 * peak_to_peak(time, vout, *light),
        "idle_events": count_pulses(time, waves["uds"], supply, *light) + count_pulses(time, waves["ovs"], supply, *light),
        "dump_dropouts": dropouts(time, waves["ndump"], delivered, step_at, step_at + quiet),
        "dump_units": float(np.round(waves["ndump"][window(time, step_at, step_at + 50e-9)].max())),
        "iload_light_ma": 1e3 * mean_over(time, load, *light),
        "iload_heavy_ma": 1e3 * mean_over(time, load, *heavy),
    }


TAPS = 7


def tap_figures(waves, supply, within=100e-9):
    """Depth below VREF that the flash sampled at the measured step's strobe, its state and its distance from the
    nearest tap, all read at the strobe's rising edge."""
    time, load = waves["time"], waves["iload"]
    rises, _ = load_steps(time, load, 0.5e-3, 3.5e-3)
    if len(rises) == 0:
        raise MeasureError("no load step to read the strobe of")
    step_at = rises[-1]
    strobes = [at for at in edges(time, waves["strobe"], supply / 2) if step_at <= at <= step_at + within]
    if not strobes:
        raise MeasureError(f"no strobe within {within * 1e9:.0f} ns of the measured step")
    at = strobes[0]
    reference = float(np.interp(at, time, waves["vrefin"]))
    depth = reference - float(np.interp(at, time, waves["sense"]))
    taps = sorted(reference - float(np.interp(at, time, waves[f"tap{index}"])) for index in range(TAPS))
    return {
        "sampled_droop_mv": 1e3 * depth,
        "sampled_state": float(sum(depth > tap for tap in taps)),
        "tap_distance_mv": 1e3 * min(abs(depth - tap) for tap in taps),
    }


def learn_figures(waves, supply, events=8):
    time, vout, load = waves["time"], waves["vout"], waves["iload"]
    droops, overshoots = event_droops(time, vout, load, 0.5e-3, 3.5e-3)
    if len(droops) != events:
        raise MeasureError(f"the load stepped up {len(droops)} times, not {events}")
    figures = {f"droop_{index + 1}_mv": 1e3 * value for index, value in enumerate(droops)}
    writes = edges(time, waves["written"], supply / 2, True)
    figures |= {
        "droop_first_mv": 1e3 * droops[0],
        "droop_eighth_mv": 1e3 * droops[-1],
        "droop_ratio": droops[-1] / droops[0],
        "table_updates": int(len(writes)),
        "release_overshoot_mv": 1e3 * max(overshoots) if overshoots else math.nan,
    }
    return figures


def held_span(time, values, start, stop, hold=1e-9):
    """Peak to peak of the rounded values that stay put for `hold` seconds or more. The sum of the unit enables passes
    through other values for a fraction of a nanosecond while a carry moves between the coarse and fine units, and
    those are no code the controller sent."""
    chosen = window(time, start, stop)
    t, v = time[chosen], np.round(values[chosen])
    changes = np.nonzero(np.diff(v))[0] + 1
    bounds = np.concatenate(([0], changes, [len(v)]))
    held = [v[first] for first, last in zip(bounds[:-1], bounds[1:]) if t[min(last, len(t) - 1)] - t[first] >= hold]
    if not held:
        raise MeasureError("no value of the code is held for a nanosecond in the judged window")
    return float(max(held) - min(held))


def ripple_figures(waves, supply, judged=1e-6):
    time, vout = waves["time"], waves["vout"]
    start, stop = time[-1] - judged, time[-1]
    code = 8 * waves["ncoarse"] + waves["nfine"]
    return {
        "ripple_mv": 1e3 * peak_to_peak(time, vout, start, stop),
        "cycle_lsb": held_span(time, code, start, stop),
        "idle_events": count_pulses(time, waves["uds"], supply, start, stop) + count_pulses(time, waves["ovs"], supply, start, stop),
        "vout_mean_v": mean_over(time, vout, start, stop),
        "iload_ma": 1e3 * mean_over(time, waves["iload"], start, stop),
    }


def iq_figures(waves, judged=1e-6):
    time = waves["time"]
    start, stop = time[-1] - judged, time[-1]
    supply = mean_over(time, waves["ivin"], start, stop)
    reference = mean_over(time, waves["ivref"], start, stop)
    return {"iq_ua": 1e6 * (supply + abs(reference)), "ivin_ua": 1e6 * supply, "ivref_ua": 1e6 * reference}


HELD = 0.002
HOLD_TIME = 10e-9
SWEPT = 0.055
UDS_WINDOW_MV = (0.0, 50.0)


def threshold_figures(waves, supply):
    """UDS is in its window only when it is low while VOUT is held at VREF and rises exactly once in the whole run,
    on the falling ramp, between 0 and 50 mV below VREF. Its threshold is read at its first rise (nan without one).
    OVS must rise exactly once, on the rising ramp."""
    time, vout, vref = waves["time"], waves["vout"], waves["vref"]
    error = vout - vref
    moved = np.nonzero(np.abs(error) > HELD)[0]
    if not moved.size or time[moved[0]] - time[0] < HOLD_TIME:
        raise MeasureError("VOUT is not held at VREF before the ramps")
    start = moved[0]
    lowest = start + int(np.argmin(error[start:]))
    if error[start] > 0 or error[lowest] > -SWEPT or error[lowest:].max() < SWEPT:
        raise MeasureError(f"VOUT must fall at least {1e3 * SWEPT:g} mV below VREF and then rise as far above it")

    level = supply / 2
    uds_at = edges(time, waves["uds"], level)
    uds = 1e3 * float(np.interp(uds_at[0], time, -error)) if len(uds_at) else math.nan
    held_low = bool(np.all(waves["uds"][:start] < level))
    on_the_fall = len(uds_at) == 1 and time[start - 1] <= uds_at[0] <= time[lowest]
    in_window = held_low and on_the_fall and UDS_WINDOW_MV[0] <= uds <= UDS_WINDOW_MV[1]

    ovs_at = edges(time, waves["ovs"], level)
    if len(ovs_at) != 1 or ovs_at[0] < time[lowest]:
        raise MeasureError(f"OVS rose {len(ovs_at)} times; it must rise once, on the rising ramp")
    ovs = 1e3 * float(np.interp(ovs_at[0], time, error))
    return {"uds_threshold_mv": uds, "uds_in_window": int(in_window), "ovs_threshold_mv": ovs}


def startup_figures(waves):
    time, current = waves["time"], waves["ibias"]
    final = mean_over(time, current, time[-1] - 2e-6, time[-1])
    if final <= 0:
        raise MeasureError("the bias draws no current at the end of the run")
    crossing = edges(time, current, final / 2)
    if not len(crossing):
        raise MeasureError("the bias current never reached half its final value")
    return {"start_us": 1e6 * float(crossing[0]), "ibias_ua": 1e6 * final}


BENCHES = {
    "step": (["time", "vout", "iload", "uds", "ovs", "ndump", "ncoarse", "nfine", "strobe", "sense", "vrefin"]
             + [f"tap{index}" for index in range(TAPS)],
             lambda waves, supply: {**step_figures(waves, supply), **tap_figures(waves, supply)}),
    "learn": (["time", "vout", "iload", "written"], lambda waves, supply: learn_figures(waves, supply)),
    "ripple": (["time", "vout", "iload", "uds", "ovs", "ncoarse", "nfine"], lambda waves, supply: ripple_figures(waves, supply)),
    "iq": (["time", "ivin", "ivref"], lambda waves, supply: iq_figures(waves)),
    "threshold": (["time", "vout", "vref", "uds", "ovs"], lambda waves, supply: threshold_figures(waves, supply)),
    "startup": (["time", "ibias"], lambda waves, supply: startup_figures(waves)),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--data", help="the wrdata file (default: $SIGNOFF_DIR/BENCH.txt)")
    parser.add_argument("--vdd", type=float, help="VIN in volts (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    data = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.txt")
    supply = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    names, compute = BENCHES[args.bench]
    try:
        if not math.isfinite(supply) or supply <= 0:
            raise MeasureError("VIN is not given (--vdd or SIGNOFF_VDD)")
        figures = compute(read_waves(data, names), supply)
    except MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
