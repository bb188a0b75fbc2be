"""PWM generator figures"""

import argparse
import os
import pathlib
import sys

import numpy as np

from ranpulse import fundamental

CARRIER = 1e9
PERIOD = 1.0 / CARRIER
DUTY_RESOLUTION = 1e-3
NS = 1e-9

# vint staircase of pwm_sweep, above vrep
SWEEP_LEVELS_MV = [-50] + list(range(0, 150, 10)) + list(range(150, 475, 25))
SWEEP_START = 60 * NS
SWEEP_STEP = 4 * NS
SWEEP_SETTLE = 2 * NS
SWEEP_SIGNALS = ["pwm48", "pwm52", "vint", "vrep", "vdd", "run48", "run52",
                 "dir48", "del48", "ydir48", "dir52", "del52", "ydir52"]
LEVEL_TOLERANCE_MV = 3.0
ONSET_DUTY = 0.005
MID_LOW, MID_HIGH = 0.15, 0.35
FULL_COMMAND_DUTY_PCT = 38.0

EN_PHASE_COPIES = 10


def load(name, signals):
    """Read a wrdata file once and return time and a dict of the named signals."""
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    if path.is_file():
        # the file must hold exactly these signals, not more
        with open(path) as handle:
            width = len(handle.readline().split())
        if width != 2 * len(signals):
            raise ValueError(f"{path}: {width} columns, expected {2 * len(signals)}")
    time, values = fundamental.load_table(path, len(signals))
    print(f"read {path}: {len(time)} points, {time[-1] / NS:.0f} ns", file=sys.stderr)
    return time, {signal: values[:, index] for index, signal in enumerate(signals)}


def mean_over(time, values, start, stop):
    """Time average over [start, stop] on a fine uniform grid."""
    if stop <= start or start < time[0] or stop > time[-1] + 1e-15:
        raise ValueError(f"window {start / NS:.1f} to {stop / NS:.1f} ns is outside the run")
    grid = np.linspace(start, stop, 1025)
    return float(np.mean(np.interp(grid, time, values)))


def duty(time, pwm, threshold, start, stop):
    """Fraction of [start, stop] that pwm spends above threshold, from interpolated crossings."""
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    level = np.interp(grid, time, pwm) - threshold
    high = 0.0
    for left, right, a, b in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        if a >= 0 and b >= 0:
            high += right - left
        elif a >= 0 or b >= 0:
            # linear crossing inside the step
            cross = left + (right - left) * a / (a - b)
            high += (cross - left) if a >= 0 else (right - cross)
    return high / (stop - start)


def crossings(time, values, threshold, rising=True):
    """Interpolated times where values cross threshold in one direction."""
    above = values >= threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    a, b = values[index] - threshold, values[index + 1] - threshold
    return time[index] + (time[index + 1] - time[index]) * a / (a - b)


def pulses(time, pwm, threshold, start, stop):
    """Widths of the whole pulses inside [start, stop]."""
    rises = crossings(time, pwm, threshold, True)
    falls = crossings(time, pwm, threshold, False)
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size:
            widths.append(float(later[0] - rise))
    return np.array(widths)


def largest_fall(values):
    """Largest drop from one value to the next; a rise counts as no drop. inf separates runs.

    Drops are floored to the 0.1 % resolution of the duty measurement, because the delay lock
    loop's dither and ngspice's step control alone move the duty by a few hundredths of a percent.
    """
    drops = [before - after for before, after in zip(values, values[1:]) if np.isfinite(before) and np.isfinite(after)]
    if not drops:
        raise ValueError("fewer than two duty values")
    return max(0.0, np.floor(max(drops) / DUTY_RESOLUTION) * DUTY_RESOLUTION)


def first_level(levels, duties, fraction):
    """First level whose duty reaches fraction, or None."""
    for level, value in zip(levels, duties):
        if value >= fraction:
            return level
    return None


def crossing_level(levels, duties, fraction):
    """vint level where the rising duty first passes fraction, linearly interpolated."""
    for k in range(1, len(levels)):
        if duties[k - 1] < fraction <= duties[k]:
            return levels[k - 1] + (levels[k] - levels[k - 1]) * (fraction - duties[k - 1]) / (duties[k] - duties[k - 1])
    raise ValueError(f"duty never passes {100 * fraction:.0f} %")


def edge_delays(time, start_signal, end_signal, threshold, start, stop):
    """Mean time from each rising edge of start_signal to the next rising edge of end_signal."""
    starts = crossings(time, start_signal, threshold, True)
    ends = crossings(time, end_signal, threshold, True)
    delays = []
    for edge in starts[(starts >= start) & (starts < stop)]:
        later = ends[ends > edge]
        if later.size:
            delays.append(later[0] - edge)
    if not delays:
        raise ValueError("no edge pair in the window")
    return float(np.mean(delays))


def lost_edges(time, direct, delayed, threshold, start, stop):
    """Direct rising edges in [start, stop - 1 period] with no delayed rising edge within a period."""
    starts = crossings(time, direct, threshold, True)
    ends = crossings(time, delayed, threshold, True)
    count = 0
    for edge in starts[(starts >= start) & (starts < stop - PERIOD)]:
        if not np.any((ends > edge) & (ends <= edge + PERIOD)):
            count += 1
    return count


def report(figures):
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def sweep_figures(time, s):
    """Figures of the vint staircase from the settled end of each step."""
    threshold = mean_over(time, s["vdd"], time[0], time[-1]) / 2
    if time[-1] < SWEEP_START + len(SWEEP_LEVELS_MV) * SWEEP_STEP - 1e-12:
        raise ValueError("run ends before the staircase")
    for name in ("run48", "run52"):
        if np.interp(SWEEP_START, time, s[name]) < threshold:
            raise ValueError(f"{name} is still low when the staircase starts")

    # check that vint has settled on each level, then read the duty there
    windows = [(SWEEP_START + k * SWEEP_STEP + SWEEP_SETTLE, SWEEP_START + (k + 1) * SWEEP_STEP)
               for k in range(len(SWEEP_LEVELS_MV))]
    for level, (start, stop) in zip(SWEEP_LEVELS_MV, windows):
        inside = (time >= start) & (time <= stop - 10e-12)
        above = 1e3 * (s["vint"][inside] - s["vrep"][inside])
        if not inside.any() or np.max(np.abs(above - level)) > LEVEL_TOLERANCE_MV:
            raise ValueError(f"vint has not settled at {level} mV above vrep")
    duties = {}
    for carrier in ("48", "52"):
        duties[carrier] = [duty(time, s[f"pwm{carrier}"], threshold, start, stop) for start, stop in windows]
        for level, value in zip(SWEEP_LEVELS_MV, duties[carrier]):
            print(f"vint {level:+4d} mV, carrier {carrier} %: duty {100 * value:.2f} %", file=sys.stderr)

    # onset, top and slope of each carrier
    tops, vtops, onsets, slopes = [], [], [], []
    for carrier, values in duties.items():
        onset = first_level(SWEEP_LEVELS_MV, values, ONSET_DUTY)
        if onset is None:
            raise ValueError(f"no pulse at the {carrier} % carrier")
        onsets.append(onset)
        top = max(values)
        tops.append(top)
        vtops.append(first_level(SWEEP_LEVELS_MV, values, top - 0.01))
        # mid-range is 15 to 35 %, or up to 5 % under the top when the range ends sooner
        upper = min(MID_HIGH, top - 0.05)
        if upper <= MID_LOW:
            raise ValueError(f"the {carrier} % carrier tops out at {100 * top:.1f} %, no mid-range")
        low = crossing_level(SWEEP_LEVELS_MV, values, MID_LOW)
        high = crossing_level(SWEEP_LEVELS_MV, values, upper)
        slopes.append(100.0 * (upper - MID_LOW) / (1e-3 * (high - low)))
    reset = [value for carrier in duties.values() for level, value in zip(SWEEP_LEVELS_MV, carrier) if level <= 50]

    # longest excess delay and the latch pair's clear and recovery at the highest step whose
    # delayed copy still passes every edge; edges lost above it are counted on their own
    longest, clears, lost = [], [], 0
    for carrier in ("48", "52"):
        top = None
        for window in reversed(windows):
            missing = lost_edges(time, s[f"dir{carrier}"], s[f"del{carrier}"], threshold, *window)
            if window is windows[-1]:
                lost += missing
            if missing == 0:
                top = window
                break
        if top is None:
            raise ValueError(f"the delayed copy at the {carrier} % carrier passes no step whole")
        longest.append(edge_delays(time, s[f"dir{carrier}"], s[f"del{carrier}"], threshold, *top))
        clears.append(edge_delays(time, s[f"del{carrier}"], s[f"ydir{carrier}"], threshold, *top))
    headroom = [PERIOD - a - b for a, b in zip(longest, clears)]
    return {
        "duty_fall_pct": 100.0 * largest_fall(duties["48"] + [np.inf] + duties["52"]),
        "duty_at_reset_pct": 100.0 * max(reset),
        "onset_mv": float(max(onsets)),
        "onset_min_mv": float(min(onsets)),
        "duty_top_pct": 100.0 * min(tops),
        "top_margin_pct": 100.0 * min(tops) - FULL_COMMAND_DUTY_PCT,
        "vtop_mv": float(max(vtops)),
        "slope_pct_per_v": float(np.mean(slopes)),
        "slope_spread_pct": 100.0 * (max(slopes) / min(slopes) - 1.0),
        "longest_delay_ps": 1e12 * max(longest),
        "clear_time_ps": 1e12 * max(clears),
        "delay_headroom_ps": 1e12 * min(headroom),
        "delayed_edges_lost": float(lost),
        "vrep_v": mean_over(time, s["vrep"], SWEEP_START, time[-1]),
    }


def pwm_sweep(args):
    time, s = load("pwm_sweep.txt", SWEEP_SIGNALS)
    report(sweep_figures(time, s))


def en_phase(args):
    names = [f"pwm{k}" for k in range(EN_PHASE_COPIES)]
    time, s = load("en_phase.txt", names + ["vdd"])
    threshold = mean_over(time, s["vdd"], time[0], time[-1]) / 2
    duties = [duty(time, s[name], threshold, args.start * NS, time[-1]) for name in names]
    for name, value in zip(names, duties):
        print(f"{name}: duty {100 * value:.2f} %", file=sys.stderr)
    report({"duty_max_pct": 100.0 * max(duties)})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="bench", required=True)
    sub.add_parser("pwm_sweep").set_defaults(handler=pwm_sweep)
    parse_en = sub.add_parser("en_phase")
    parse_en.add_argument("--start", type=float, default=25.0, help="window start, ns")
    parse_en.set_defaults(handler=en_phase)
    args = parser.parse_args()
    try:
        args.handler(args)
    except (OSError, ValueError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
