"""Figures of the closed-loop testbenches from their waveforms."""

import argparse
import os
import pathlib
import sys

import numpy as np

from ranpulse import fundamental
from ranpulse.post_pwm import duty, pulses

CARRIER = 1e9
NS = 1e-9
LOOP_SIGNALS = ["rfout", "vint", "drain", "pwm", "vdd", "vdd_drv", "vdrain", "i_vdd", "i_vdd_drv", "i_vdrain"]
SETTLED_DB = 0.05
SETTLED_LOOKBACK = 50e-9
KEYON_BAND_DB = 1.0
WHOLE_PHASE = 0.45


def load(name, signals):
    """Read a wrdata file of several vectors and return time and a dict of the named signals."""
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    time, values = fundamental.load_table(path, len(signals))
    print(f"read {path}: {len(time)} points, {time[-1] * 1e9:.0f} ns", file=sys.stderr)
    return time, {signal: values[:, index] for index, signal in enumerate(signals)}


def mean_over(time, values, start, stop):
    """Time average over whole carrier periods from start."""
    periods = int(np.floor((stop - start) * CARRIER + 1e-9))
    stop = start + periods / CARRIER
    grid = np.linspace(start, stop, periods * 64 + 1)
    return float(np.mean(np.interp(grid[:-1], time, values)))


def level(time, rfout, start, stop):
    """Output fundamental over a window, which must match the 50 ns before it within 0.05 dB."""
    value = fundamental.amplitude(time, rfout, CARRIER, start, stop)
    before = fundamental.amplitude(time, rfout, CARRIER, start - SETTLED_LOOKBACK, start)
    if value <= 0 or before <= 0:
        raise ValueError(f"no output between {start / NS:.0f} and {stop / NS:.0f} ns")
    drift = 20 * np.log10(value / before)
    print(f"level {start / NS:.0f} to {stop / NS:.0f} ns: {value:.4g} V, {drift:+.3f} dB against the 50 ns before",
          file=sys.stderr)
    if abs(drift) > SETTLED_DB:
        raise ValueError(f"output still moving at {start / NS:.0f} ns: {drift:+.3f} dB within 50 ns")
    return value


def supply_power(time, signals, supply, current, start, stop):
    # ngspice counts current into the source's positive node, so a load draws a negative branch current
    return -mean_over(time, signals[supply] * signals[current], start, stop)


def entry_time(ends, envelope, start, final, band_db):
    """Time from start until the envelope enters and stays within band_db of final."""
    after = ends >= start
    if not np.any(after):
        raise ValueError("no envelope after the start")
    ratio = 20 * np.log10(np.maximum(envelope[after], 1e-12) / final)
    outside = np.abs(ratio) > band_db
    if outside[-1]:
        raise ValueError("envelope never enters the band")
    if not np.any(outside):
        return 0.0
    return float(ends[after][np.nonzero(outside)[0][-1] + 1] - start)


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def full(args):
    time, s = load("full.txt", LOOP_SIGNALS)
    start, stop, enable = args.start * NS, args.stop * NS, args.enable * NS
    amplitude = level(time, s["rfout"], start, stop)
    pout = amplitude ** 2 / 100.0
    drain_power = supply_power(time, s, "vdrain", "i_vdrain", start, stop)
    control = supply_power(time, s, "vdd", "i_vdd", start, stop)
    driver = supply_power(time, s, "vdd_drv", "i_vdd_drv", start, stop)
    supply = mean_over(time, s["vdd"], start, stop)
    ends, envelope = fundamental.sliding(time, s["rfout"], CARRIER)
    report({
        "pout_dbm": fundamental.power_dbm(amplitude),
        "drain_eff_pct": 100.0 * pout / drain_power,
        "ctrl_power_mw": 1e3 * control,
        "driver_power_mw": 1e3 * driver,
        "overall_eff_pct": 100.0 * pout / (drain_power + driver),
        "duty_pct": 100.0 * duty(time, s["pwm"], supply / 2, start, stop),
        "vint_v": mean_over(time, s["vint"], start, stop),
        "vint_swing_mv": 1e3 * float(np.ptp(s["vint"][(time >= start) & (time <= stop)])),
        "keyon_ns": entry_time(ends, envelope, enable, amplitude, KEYON_BAND_DB) / NS,
        "vdrain_peak_v": float(np.max(s["drain"])),
    })


def step(args):
    time, s = load(f"{args.name}.txt", LOOP_SIGNALS)
    step_at, stop = args.step * NS, time[-1]
    low = level(time, s["rfout"], step_at - SETTLED_LOOKBACK, step_at)
    high = level(time, s["rfout"], stop - SETTLED_LOOKBACK, stop)
    ends, envelope = fundamental.sliding(time, s["rfout"], CARRIER)
    after = ends >= step_at
    figures = {
        "track_error_db": abs(20 * np.log10(high / low) - 6.0),
        "ratio_db": 20 * np.log10(high / low),
        "overshoot_pct": 100.0 * (np.max(envelope[after]) / high - 1.0),
        "vint_low_v": mean_over(time, s["vint"], step_at - SETTLED_LOOKBACK, step_at),
        "vint_high_v": mean_over(time, s["vint"], stop - SETTLED_LOOKBACK, stop),
        "vint_min_v": float(np.min(s["vint"][time >= step_at])),
    }
    if args.settle:
        figures["settle_ns"] = 1e9 * fundamental.settling_time(ends, envelope, step_at, high)
    report(figures)


def events(args):
    time, s = load("events.txt", LOOP_SIGNALS)
    enable, stopped, restarted = args.enable * NS, args.stopped * NS, args.restarted * NS
    ends, envelope = fundamental.sliding(time, s["rfout"], CARRIER)
    quiet = (ends >= enable - SETTLED_LOOKBACK) & (ends <= enable)
    keyon = (ends >= enable) & (ends <= stopped)
    restart = ends >= restarted
    rest = mean_over(time, s["vint"], enable - 10 * NS, enable)
    absent = (time >= stopped) & (time <= restarted)
    at_stop = float(np.interp(stopped, time, s["vint"]))
    figures = {
        "quiet_dbm": fundamental.power_dbm(max(float(np.max(envelope[quiet])), 1e-9)),
        "vint_keyon_step_mv": 1e3 * (mean_over(time, s["vint"], enable + 2 * NS, enable + 4 * NS) - rest),
        "absent_vint_rise_mv": 1e3 * (float(np.max(s["vint"][absent])) - at_stop),
        "absent_vint_end_mv": 1e3 * (float(np.interp(restarted, time, s["vint"])) - rest),
        "restart_vdrain_peak_v": float(np.max(s["drain"][time >= restarted])),
        "vdrain_peak_v": float(np.max(s["drain"])),
    }

    # Leave the overshoots out while the full-command level still moves, because they are
    # taken against it. Their rows then have no value and fail, and the other figures stand.
    try:
        steady = level(time, s["rfout"], stopped - SETTLED_LOOKBACK, stopped)
    except ValueError as error:
        print(f"post events: no overshoot figures, {error}", file=sys.stderr)
    else:
        figures["pout_dbm"] = fundamental.power_dbm(steady)
        figures["keyon_overshoot_pct"] = 100.0 * (np.max(envelope[keyon]) / steady - 1.0)
        figures["restart_overshoot_pct"] = 100.0 * (np.max(envelope[restart]) / steady - 1.0)
    report(figures)


def restart(args):
    time, s = load("restart.txt", LOOP_SIGNALS)
    stopped, restarted = args.stopped * NS, args.restarted * NS
    steady = level(time, s["rfout"], stopped - SETTLED_LOOKBACK, stopped)
    final = level(time, s["rfout"], time[-1] - SETTLED_LOOKBACK, time[-1])
    ends, envelope = fundamental.sliding(time, s["rfout"], CARRIER)
    supply = mean_over(time, s["vdd"], restarted, time[-1])
    widths = pulses(time, s["pwm"], supply / 2, restarted, time[-1])
    print(f"{len(widths)} pulses after the restart, widest {1e12 * max(widths, default=0):.0f} ps",
          file=sys.stderr)
    report({
        "whole_phase_pulses": float(np.count_nonzero(widths > WHOLE_PHASE / CARRIER)),
        "overshoot_pct": 100.0 * (np.max(envelope[ends >= restarted]) / steady - 1.0),
        "vdrain_peak_v": float(np.max(s["drain"][time >= restarted])),
        "final_error_db": 20 * np.log10(final / steady),
    })


def late_vdrain(args):
    time, s = load("late_vdrain.txt", LOOP_SIGNALS + ["vrep"])
    removed = args.removed * NS
    reference = level(time, s["rfout"], removed - SETTLED_LOOKBACK, removed)
    supply = mean_over(time, s["vdrain"], removed - SETTLED_LOOKBACK, removed)

    # find the supply's return: first below 5 % after removal, then back at 95 %
    gone = np.nonzero((time >= removed) & (s["vdrain"] < 0.05 * supply))[0]
    if not gone.size:
        raise ValueError("drain supply was never taken away")
    back = np.nonzero((time > time[gone[0]]) & (s["vdrain"] >= 0.95 * supply))[0]
    if not back.size:
        raise ValueError("drain supply never came back to 95 %")
    arrival = time[back[0]]
    print(f"supply gone at {time[gone[0]] / NS:.1f} ns, back at {arrival / NS:.1f} ns", file=sys.stderr)

    # measure recovery and excess against the reference taken before removal
    ends, envelope = fundamental.sliding(time, s["rfout"], CARRIER)
    absent = (time >= removed) & (time < arrival)
    top = int(np.argmax(np.where(absent, s["vint"], -np.inf)))
    report({
        "pout_dbm": fundamental.power_dbm(reference),
        "recover_ns": entry_time(ends, envelope, arrival, reference, KEYON_BAND_DB) / NS,
        "overshoot_db": 20 * np.log10(float(np.max(envelope[ends >= arrival])) / reference),
        "vint_top_v": float(s["vint"][top]),
        "vint_top_mv": 1e3 * float(s["vint"][top] - s["vrep"][top]),
        "vint_full_mv": 1e3 * mean_over(time, s["vint"] - s["vrep"], removed - SETTLED_LOOKBACK, removed),
        "vdrain_peak_v": float(np.max(s["drain"])),
    })


def staircase(args):
    time, s = load("staircase.txt", LOOP_SIGNALS)
    ends_at = [args.first * NS + k * args.hold * NS for k in range(args.levels)]
    full_level = level(time, s["rfout"], ends_at[0] - SETTLED_LOOKBACK, ends_at[0])
    depth = 0.0
    in_band = True
    for k, end in enumerate(ends_at):
        command_db = -args.spacing * k
        try:
            value = level(time, s["rfout"], end - SETTLED_LOOKBACK, end)
            settled = 1.0
        except ValueError as error:
            # a level that never settles is the loop hunting, and ends the linear range
            print(f"command {command_db:.0f} dB: {error}", file=sys.stderr)
            value = fundamental.amplitude(time, s["rfout"], CARRIER, end - SETTLED_LOOKBACK, end)
            settled = 0.0
        error_db = 20 * np.log10(max(value, 1e-9) / full_level) - command_db
        in_band = in_band and settled == 1.0 and abs(error_db) <= KEYON_BAND_DB
        if in_band:
            depth = -command_db
        tag = f"{-command_db:.0f}db"
        report({f"error_db_{tag}": error_db, f"settled_{tag}": settled,
                f"vint_v_{tag}": mean_over(time, s["vint"], end - SETTLED_LOOKBACK, end)})
    report({"pout_dbm": fundamental.power_dbm(full_level), "linear_range_db": depth})


def settle_after(time, values, start, tolerance=0.02):
    """Time from start until values stay within tolerance of their last value.

    The settled stretch must cover the last fifth of the run after start, so that a value
    still moving at the end is never taken for settled.
    """
    final = values[-1]
    after = time >= start
    if not np.any(after):
        raise ValueError("supply never reached 95 %")
    outside = np.abs(values[after] - final) > tolerance * abs(final)
    if not np.any(outside):
        return 0.0
    settled = time[after][np.nonzero(outside)[0][-1] + 1]
    if time[-1] - settled < 0.2 * (time[-1] - start):
        raise ValueError("current has not settled by the end of the run")
    return float(settled - start)


def startup(args):
    time, s = load("startup.txt", ["vdd_fast", "i_fast", "icomp_fast", "vdd_slow", "i_slow", "icomp_slow"])
    figures = {}
    for ramp in ("fast", "slow"):
        supply = s[f"vdd_{ramp}"]
        reached = time[np.nonzero(supply >= 0.95 * supply[-1])[0][0]]
        figures[f"settle_{ramp}_us"] = 1e6 * settle_after(time, s[f"i_{ramp}"], reached)
        figures[f"settle_icomp_{ramp}_us"] = 1e6 * settle_after(time, s[f"icomp_{ramp}"], reached)
    figures["settle_icomp_us"] = max(figures["settle_icomp_fast_us"], figures["settle_icomp_slow_us"])
    figures["settle_us"] = max(figures.values())
    report(figures)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="bench", required=True)
    parse_full = sub.add_parser("full")
    parse_full.add_argument("--enable", type=float, default=20.0, help="en rising edge, ns")
    parse_full.add_argument("--start", type=float, default=400.0, help="window start, ns")
    parse_full.add_argument("--stop", type=float, default=450.0, help="window end, ns")
    parse_full.set_defaults(handler=full)
    for name, at in (("step", 550.0), ("slow_step", 1500.0)):
        parse_step = sub.add_parser(name)
        parse_step.add_argument("--step", type=float, default=at, help="command step time, ns")
        parse_step.set_defaults(handler=step, name=name, settle=name == "step")
    parse_events = sub.add_parser("events")
    parse_events.add_argument("--enable", type=float, default=100.0, help="en rising edge, ns")
    parse_events.add_argument("--stopped", type=float, default=500.0, help="carrier stops, ns")
    parse_events.add_argument("--restarted", type=float, default=1500.0, help="carrier returns, ns")
    parse_events.set_defaults(handler=events)
    parse_restart = sub.add_parser("restart")
    parse_restart.add_argument("--stopped", type=float, default=350.0, help="carrier stops, ns")
    parse_restart.add_argument("--restarted", type=float, default=550.0, help="carrier returns, ns")
    parse_restart.set_defaults(handler=restart)
    parse_stairs = sub.add_parser("staircase")
    parse_stairs.add_argument("--first", type=float, default=450.0, help="end of the full-command level, ns")
    parse_stairs.add_argument("--hold", type=float, default=300.0, help="time at each level, ns")
    parse_stairs.add_argument("--levels", type=int, default=7, help="number of levels")
    parse_stairs.add_argument("--spacing", type=float, default=3.0, help="command step, dB")
    parse_stairs.set_defaults(handler=staircase)
    parse_late = sub.add_parser("late_vdrain")
    parse_late.add_argument("--removed", type=float, default=450.0, help="drain supply starts to fall, ns")
    parse_late.set_defaults(handler=late_vdrain)
    sub.add_parser("startup").set_defaults(handler=startup)
    args = parser.parse_args()
    try:
        args.handler(args)
    except (OSError, ValueError) as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
