"""Detector figures from the detector_pole, detector_transfer and detector_trap benches."""

import argparse
import os
import pathlib
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import curve_fit

from ranpulse import fundamental

FREQUENCY = 1e9
PERIOD = 1.0 / FREQUENCY
STEP_TIME = 300e-9
COLUMNS = {"tap": 1, "hold": 2, "vdet": 3, "vrep": 4}
LEVELS = {"300mv": 0, "75mv": 4}


def load(path):
    signals = {}
    for level, offset in LEVELS.items():
        for name, column in COLUMNS.items():
            time, values = fundamental.load_waveform(path, column + offset)
            signals[level, name] = values
    if time[0] > STEP_TIME - 40 * PERIOD or time[-1] < STEP_TIME + 90 * PERIOD:
        raise ValueError(f"{path}: waveform does not span the step and its settling")
    return time, signals


def period_mean(time, values):
    """One-period running mean on a uniform grid, to remove the carrier ripple."""
    points = fundamental.POINTS_PER_PERIOD
    grid = np.arange(time[0], time[-1], PERIOD / points)
    total = np.concatenate(([0.0], np.cumsum(np.interp(grid, time, values))))
    return grid[points - 1:], (total[points:] - total[:-points]) / points


def window_mean(time, values, start, stop):
    grid = np.linspace(start, stop, 4001)
    return float(np.mean(np.interp(grid, time, values)))


def dominant_pole(time, difference, before, after):
    """Time constant of the settling tail of vdet - vrep between 60 % and 5 % left to go."""
    grid, mean = period_mean(time, difference)
    keep = grid > STEP_TIME + PERIOD
    remaining = (after - mean[keep]) / (after - before)
    fit = (remaining < 0.6) & (remaining > 0.05)
    if np.count_nonzero(fit) < 20:
        raise ValueError("too few points on the settling tail")
    slope = np.polyfit(grid[keep][fit] - STEP_TIME, np.log(remaining[fit]), 1)[0]
    if slope >= 0:
        raise ValueError("settling tail does not decay")
    return -1.0 / slope


def follower_pole(time, hold, vrep, slow):
    """Own envelope pole of the follower from the hold node.

    The period mean of the hold step, taken once a period, is fitted with the known
    slow pole and one fast pole. The fast pole is that of the hold capacitor against
    the follower and the low-pass resistor in parallel. The plateau it reaches is the
    follower's share of that conductance, so the follower's own time constant is the
    fast one divided by that share.
    """
    grid, mean = period_mean(time, hold - vrep)
    samples = STEP_TIME + PERIOD * np.arange(-30, 91)
    level = np.interp(samples, grid, mean)
    before = np.mean(level[:30])
    delay = samples[31:] - STEP_TIME
    rise = level[31:] - before

    def model(t, final, slow_part, fast_part, fast):
        return final - slow_part * np.exp(-t / slow) - fast_part * np.exp(-(t - PERIOD) / fast)

    guess = [rise[-1], 0.2 * rise[-1], 0.3 * rise[-1], PERIOD]
    values, _ = curve_fit(model, delay, rise, p0=guess, maxfev=20000)
    final, slow_part, _, fast = values
    share = 1.0 - slow_part / final
    if not (0 < fast < slow and 0 < share <= 1):
        raise ValueError("fast pole fit failed")
    return fast / share, fast


def read_table(path, columns):
    """Read a wrdata file of scale and value pairs into one array per value column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: garbled table ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {columns} value columns of finite numbers")
    return [data[:, 2 * index + 1] for index in range(columns)]


def inverse_reading(readings, taps):
    """Tap amplitude as a function of reading, None outside the table.

    The table is interpolated on log scales, where the reading is close to a power of the
    amplitude between its 3 dB points.
    """
    curve = PchipInterpolator(np.log(readings[::-1]), np.log(taps[::-1]), extrapolate=True)
    low, high = readings[-1], readings[0] * 1.5

    def amplitude(drive):
        return np.where((drive > low) & (drive <= high), np.exp(curve(np.log(np.clip(drive, low, high)))), np.nan)
    return amplitude


def linear_range(amplitude, commands, currents, compensation, resistance, full):
    """Range below full command, in dB, over which the amplitude stays within 1 dB of the command."""
    levels = np.linspace(full, full / 100, 2000)
    found = amplitude(resistance * (np.interp(levels, commands, currents) - compensation))
    top = found[0]
    if not np.isfinite(top):
        raise ValueError("full command lies outside the detector table")
    error = 20 * np.log10(found / top) - 20 * np.log10(levels / full)
    bad = ~(np.abs(error) <= 1)
    if not bad.any():
        return 40.0, top
    return 20 * np.log10(full / levels[np.argmax(bad)]), top


def best_offset(readings, taps):
    """Offset c that gives the detector alone its widest range, and that range."""
    amplitude = inverse_reading(readings, taps)
    commands = np.array([0.0, 1.0])
    best = (0.0, 0.0)
    for offset in np.linspace(0, 0.06, 241):
        found, _ = linear_range(amplitude, commands, commands * (readings[0] + offset), offset, 1.0, 1.0)
        if found > best[0]:
            best = (found, offset)
    return best


def transfer(folder):
    """Reading against tap amplitude, and the static range predicted from the block runs."""
    taps, readings, rfs = read_table(folder / "detector_transfer.txt", 3)
    currents, compensation, resistance = read_table(folder / "detector_transfer_dc.txt", 3)
    if np.any(np.diff(taps) >= 0) or np.any(np.diff(readings) >= 0):
        raise ValueError("detector table is not monotonic")
    commands = np.linspace(0, 0.6, len(currents))
    print("predicting the static transfer", file=sys.stderr, flush=True)
    icomp = compensation[-1] * 1e-6
    rin = resistance[-1] * 1e3
    found, top = linear_range(inverse_reading(readings, taps), commands, currents * 1e-6, icomp, rin, 0.6)
    detector_range, offset = best_offset(readings, taps)
    rf_full = top * rfs[0] / taps[0]
    for index, (tap, reading) in enumerate(zip(taps, readings)):
        print(f"transfer_{3 * index}db = {tap * 1e3:.2f} mV, {reading * 1e3:.3f} mV", file=sys.stderr)
    print(f"tap_ratio = {taps[0] / rfs[0]:.4f}")
    print(f"c_mv = {icomp * rin * 1e3:.2f}")
    print(f"c_best_mv = {offset * 1e3:.2f}")
    print(f"detector_range_db = {detector_range:.2f}")
    print(f"tap_full_pred_mv = {top * 1e3:.1f}")
    print(f"linear_range_pred_db = {found:.2f}")
    print(f"pout_full_pred_dbm = {10 * np.log10(rf_full ** 2 / 100 / 1e-3):.2f}")


def trap(folder):
    """Harmonic rejection at the tap and the spread of the peak reading over duty."""
    duties, rf1, rf2, rf3, tap1, tap2, tap3, readings = read_table(folder / "detector_trap.txt", 8)
    sine_taps, sine_readings = read_table(folder / "detector_trap_sine.txt", 2)
    if np.any(np.diff(sine_taps) >= 0) or np.any(np.diff(sine_readings) >= 0):
        raise ValueError("sine readings are not monotonic")
    print("judging the trap over duty", file=sys.stderr, flush=True)

    # duties that reach into the sine table, within 18 dB of the top output
    ratio = tap1[-1] / rf1[-1]
    inside = (rf1 >= rf1.max() * 10 ** (-18 / 20)) & (readings > sine_readings[-1]) & (readings < sine_readings[0])
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three duties inside the sine table")
    rejection2 = 20 * np.log10((rf2 / rf1) / (tap2 / tap1))
    tap3_dbc = 20 * np.log10(tap3 / tap1)
    curve = PchipInterpolator(np.log(sine_readings[::-1]), np.log(sine_taps[::-1]))
    equivalent = np.exp(curve(np.log(readings)))
    peak_db = 20 * np.log10(equivalent / (ratio * rf1))

    # full-command duty: output nearest 9.5 dBm, or the top duty short of it
    target = np.sqrt(2 * 50 * 10 ** (9.5 / 10) * 1e-3)
    full = int(np.argmin(np.abs(rf1 - target))) if rf1.max() >= target else int(np.argmax(rf1))
    for index, duty in enumerate(duties):
        if inside[index]:
            print(f"peak_ratio_d{duty:.0f}_db = {peak_db[index] - peak_db[full]:.3f}")
            print(f"trap_rejection_d{duty:.0f}_db = {rejection2[index]:.2f}")
            print(f"tap_h3_d{duty:.0f}_dbc = {tap3_dbc[index]:.2f}")
    print(f"full_duty_pct = {duties[full]:.0f}")
    print(f"tap_ratio = {ratio:.4f}")
    print(f"trap_rejection_db = {rejection2[inside].min():.2f}")
    print(f"tap_h3_dbc = {tap3_dbc[inside].max():.2f}")
    print(f"peak_ratio_spread_db = {np.abs(peak_db[inside] - peak_db[full]).max():.3f}")


def pole(folder):
    path = folder / "detector_pole.txt"
    print(f"reading {path}", file=sys.stderr, flush=True)
    time, signals = load(path)

    results = {}
    for level in LEVELS:
        tap = signals[level, "tap"]
        difference = signals[level, "vdet"] - signals[level, "vrep"]

        # levels before the step and after settling
        tap_before = fundamental.amplitude(time, tap, FREQUENCY, STEP_TIME - 40 * PERIOD, STEP_TIME - PERIOD)
        tap_after = fundamental.amplitude(time, tap, FREQUENCY, time[-1] - 30 * PERIOD, time[-1] - PERIOD)
        before = window_mean(time, difference, STEP_TIME - 40 * PERIOD, STEP_TIME - PERIOD)
        after = window_mean(time, difference, time[-1] - 30 * PERIOD, time[-1] - PERIOD)
        if abs(after - before) < 1e-5:
            raise ValueError(f"no response to the step at {level}")

        # fit the output pole, then the follower pole with it
        print(f"fitting the {level} step", file=sys.stderr, flush=True)
        slow = dominant_pole(time, difference, before, after)
        own, fast = follower_pole(time, signals[level, "hold"], signals[level, "vrep"], slow)
        results[level] = (tap_before, (after - before) / (tap_after - tap_before), slow, own, fast)

    # print each level, then the worst of both
    for level, (tap, gain, slow, own, fast) in results.items():
        print(f"tap_{level}_mv = {tap * 1e3:.2f}")
        print(f"gain_{level} = {gain:.4f}")
        print(f"pole_ns = {slow * 1e9:.3f}" if level == "300mv" else f"pole_{level}_ns = {slow * 1e9:.3f}")
        print(f"follower_pole_{level}_ns = {own * 1e9:.3f}")
        print(f"hold_fast_pole_{level}_ns = {fast * 1e9:.3f}")
    print(f"follower_pole_ns = {max(r[3] for r in results.values()) * 1e9:.3f}")
    print(f"pole_ratio = {min(r[2] / r[3] for r in results.values()):.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", default="pole", choices=["pole", "transfer", "trap"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    {"pole": pole, "transfer": transfer, "trap": trap}[args.bench](folder)

if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        print(f"post_detector: {error}", file=sys.stderr)
        sys.exit(1)
