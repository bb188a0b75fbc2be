"""Output fundamental by a one-period sliding DFT."""

import argparse
import pathlib

import numpy as np

POINTS_PER_PERIOD = 64


def load_table(path, columns):
    """Read an ngspice wrdata file of exactly `columns` vectors; return time and the value columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[0] < 2 or data.shape[1] < 2 * columns:
        raise ValueError(f"{path}: too few rows or columns for {columns} signals")
    time, values = data[:, 0], data[:, 1:2 * columns:2]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"{path}: waveform holds NaN or infinite values")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise ValueError(f"{path}: time runs backwards")

    # keep the last of repeated time points, which ngspice writes at breakpoints
    keep = np.append(steps > 0, True)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{path}: waveform has a single time point")
    return time[keep], values[keep]


def load_waveform(path, column=1):
    """Read an ngspice wrdata file and return time and one signal column."""
    time, values = load_table(path, column)
    return time, values[:, column - 1]


def sliding(time, values, frequency, points=POINTS_PER_PERIOD):
    """Return the window end times and the fundamental amplitude of the period before each."""
    period = 1.0 / frequency
    if time[-1] - time[0] < period:
        raise ValueError("waveform is shorter than one period")

    # resample on a uniform grid, because ngspice steps are uneven
    step = period / points
    grid = np.arange(time[0], time[-1] + step / 2, step)
    samples = np.interp(grid, time, values)

    # accumulate the DFT term and difference it over one period
    phasor = samples * np.exp(-2j * np.pi * frequency * grid)
    total = np.concatenate(([0], np.cumsum(phasor)))
    window = total[points:] - total[:-points]
    return grid[points - 1:], 2.0 * np.abs(window) / points


def amplitude(time, values, frequency, start, stop):
    """Mean fundamental amplitude over whole periods between start and stop."""
    if stop <= start:
        raise ValueError("empty measurement window")
    # allow for the last time point landing a hair short of the requested stop
    slack = 1e-3 / frequency
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise ValueError("measurement window is shorter than one period")
    ends, envelope = sliding(time, values, frequency)
    picks = start + (np.arange(periods) + 1) / frequency
    return float(np.mean(np.interp(picks, ends, envelope)))


def power_dbm(amplitude_v, load_ohm=50.0):
    power = amplitude_v ** 2 / (2.0 * load_ohm)
    if power <= 0:
        raise ValueError("no output power")
    return 10.0 * np.log10(power / 1e-3)


def settling_time(ends, envelope, start, final, tolerance=0.02):
    """Time from start until the envelope stays within tolerance of final."""
    if final <= 0:
        raise ValueError("final amplitude must be positive")
    after = ends >= start
    if not np.any(after):
        raise ValueError("no envelope after the step")
    outside = np.abs(envelope[after] - final) > tolerance * final
    if outside[-1]:
        raise ValueError("envelope has not settled by the end of the run")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(ends[after][last + 1] - start)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values to compare")
    return max(values, key=abs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--frequency", type=float, default=1e9)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    args = parser.parse_args()
    time, values = load_waveform(args.waveform)
    value = amplitude(time, values, args.frequency, args.start, args.stop)
    print(f"amplitude_v = {value:.6g}")
    print(f"power_dbm = {power_dbm(value):.4f}")


if __name__ == "__main__":
    main()
