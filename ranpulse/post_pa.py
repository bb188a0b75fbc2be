#!/usr/bin/env python3
"""Power stage figures from the pa_sweep waveforms."""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ranpulse import fundamental  # noqa: E402

DUTIES = (25, 30, 35, 40, 45, 48)
NARROW_WIDTHS_PS = tuple(range(35, 155, 5))
FREQUENCY = 1e9
WINDOW_S = 5e-9
# the tran stop times in benches/pa_sweep.sp, to catch a run that ended early
STOP_S = 20e-9
NARROW_STOP_S = 15e-9
LOAD_OHM = 50.0
GRID_POINTS = 10000

# The loop regulates to 9.0 dBm at full command, so that level sets the range of the floor.
FULL_COMMAND_DBM = 9.0

# A gate pulse is whole above 90 % of the driver supply and dropped below 10 %.
WHOLE_FRACTION = 0.9
DROPPED_FRACTION = 0.1

# Keep these equal to Rchoke and Rseries in cells/pa_core.spice.
CHOKE_OHM = 2.199
COIL_OHM = 3.770

COLUMNS = ("rfout", "drain", "drain_current", "gate", "series", "driver_current", "vdrain", "vdd")
NARROW_COLUMNS = ("rfout", "gate", "vdd")


def progress(text):
    print(text, file=sys.stderr, flush=True)


def read(folder, duty):
    path = folder / f"pa_d{duty}.txt"
    progress(f"reading {path.name}")
    signals = {}
    for column, name in enumerate(COLUMNS, start=1):
        time, signals[name] = fundamental.load_waveform(path, column)
    return time, signals


def read_narrow(folder, width_ps):
    path = folder / f"pa_w{width_ps}.txt"
    progress(f"reading {path.name}")
    signals = {}
    for column, name in enumerate(NARROW_COLUMNS, start=1):
        time, signals[name] = fundamental.load_waveform(path, column)
    return time, signals


def rising_edges(time, values, level):
    # interpolate the instants where values crosses level going up
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def measurement_window(time, stop_s=STOP_S):
    # take whole periods at the end of the run, where every copy has settled
    stop = time[-1]
    if stop < stop_s * (1 - 1e-6):
        raise ValueError(f"waveform ends at {stop:g} s, before {stop_s:g} s")
    periods = int(np.floor(WINDOW_S * FREQUENCY + 1e-9))
    start = stop - periods / FREQUENCY
    if start <= time[0] + periods / FREQUENCY:
        raise ValueError("run too short for the settling and measurement windows")
    return start, stop, periods


def figures(time, signals):
    start, stop, periods = measurement_window(time)
    amplitude = fundamental.amplitude(time, signals["rfout"], FREQUENCY, start, stop)
    earlier = fundamental.amplitude(time, signals["rfout"], FREQUENCY, start - periods / FREQUENCY, start)
    pout_w = amplitude ** 2 / (2 * LOAD_OHM)

    # average products on a uniform grid, because ngspice steps are uneven
    step = (stop - start) / GRID_POINTS
    grid = start + step * (np.arange(GRID_POINTS) + 0.5)
    sample = {name: np.interp(grid, time, values) for name, values in signals.items()}
    drain_current = -sample["drain_current"]
    pdc_w = np.mean(sample["vdrain"] * drain_current)
    if pdc_w <= 0:
        raise ValueError("no power drawn from vdrain")
    choke_w = CHOKE_OHM * np.mean(drain_current ** 2)
    coil_w = np.mean((sample["series"] - sample["rfout"]) ** 2) / COIL_OHM
    load_w = np.mean(sample["rfout"] ** 2) / LOAD_OHM
    driver_w = np.mean(sample["vdd"] * -sample["driver_current"])

    # turn-on is where the gate crosses half its supply going up
    half = 0.5 * np.mean(sample["vdd"])
    inside = (time >= start) & (time <= stop)
    edges = rising_edges(time[inside], signals["gate"][inside], half)
    if len(edges) == 0:
        raise ValueError("the gate never turns on in the measurement window")
    vturnon = np.mean(np.interp(edges, time, signals["drain"]))

    return {
        "pout_dbm": fundamental.power_dbm(amplitude, LOAD_OHM),
        "drain_eff_pct": 100 * pout_w / pdc_w,
        "vdrain_peak_v": np.max(signals["drain"]),
        "vdrain_peak_steady_v": np.max(signals["drain"][inside]),
        "vturnon_v": vturnon,
        "choke_loss_mw": 1e3 * choke_w,
        "coil_loss_mw": 1e3 * coil_w,
        # the switch gets the rest, with whatever the gate couples into the drain
        "switch_loss_mw": 1e3 * (pdc_w - choke_w - coil_w - load_w),
        "driver_power_mw": 1e3 * driver_w,
        "gate_duty_pct": 100 * np.mean(sample["gate"] > half),
    }, 20 * np.log10(amplitude / earlier)


def gate_pulses(time, gate, supply):
    """Peak height over the supply, and width at half supply, of each gate period in the window."""
    start, stop, periods = measurement_window(time, NARROW_STOP_S)
    peaks, widths = [], []
    for index in range(periods):
        begin = start + index / FREQUENCY
        grid = begin + (np.arange(GRID_POINTS) + 0.5) / (GRID_POINTS * FREQUENCY)
        values = np.interp(grid, time, gate)
        peaks.append(np.max(values) / supply)
        widths.append(np.mean(values > 0.5 * supply) / FREQUENCY)
    return np.array(peaks), np.array(widths)


def classify(peaks):
    """Call a copy whole, dropped or runt from the gate peak of each of its periods."""
    peaks = np.asarray(peaks, dtype=float)
    if peaks.size == 0 or not np.all(np.isfinite(peaks)):
        raise ValueError("no gate peaks to classify")
    if np.all(peaks >= WHOLE_FRACTION):
        return "whole"
    if np.all(peaks < DROPPED_FRACTION):
        return "dropped"
    return "runt"


def narrow_figures(time, signals):
    start, stop, periods = measurement_window(time, NARROW_STOP_S)
    supply = np.mean(np.interp(np.linspace(start, stop, GRID_POINTS), time, signals["vdd"]))
    if supply <= 0:
        raise ValueError("driver supply is not up")
    peaks, widths = gate_pulses(time, signals["gate"], supply)
    kind = classify(peaks)
    amplitude = fundamental.amplitude(time, signals["rfout"], FREQUENCY, start, stop)
    earlier = fundamental.amplitude(time, signals["rfout"], FREQUENCY, start - periods / FREQUENCY, start)
    # a dropped pulse leaves only leakage at rfout, which has no meaningful level in dBm
    pout = fundamental.power_dbm(amplitude, LOAD_OHM) if kind != "dropped" else None
    drift = 20 * np.log10(amplitude / earlier) if kind != "dropped" else 0.0
    return {
        "kind": kind,
        "peak": float(np.min(peaks)) if kind == "whole" else float(np.max(peaks)),
        "gate_pulse_pct": 100 * FREQUENCY * float(np.mean(widths)),
        "pout_dbm": pout,
        "drift_db": drift,
    }


def smallest_whole(records):
    """The whole copy with the narrowest drive, checked against a dropped copy below it."""
    records = sorted(records, key=lambda record: record["width_ps"])
    whole = [record for record in records if record["kind"] == "whole"]
    if not whole:
        raise ValueError("no drive width gives a whole gate pulse")
    first = whole[0]
    below = [record for record in records if record["width_ps"] < first["width_ps"]]
    if not any(record["kind"] == "dropped" for record in below):
        raise ValueError(f"the narrowest drive ({records[0]['width_ps']} ps) is not dropped, "
                         "so the drop edge lies below the sweep")
    return first


def crossing(duties, levels, target):
    """Duty where levels first reaches target going up, interpolated between copies."""
    duties = np.asarray(duties, dtype=float)
    levels = np.asarray(levels, dtype=float)
    order = np.argsort(duties)
    duties, levels = duties[order], levels[order]
    if levels[0] >= target:
        raise ValueError(f"{target} already reached at the shortest duty ({duties[0]:g} %)")
    for index in range(1, len(duties)):
        if levels[index] >= target:
            low, high = levels[index - 1], levels[index]
            fraction = (target - low) / (high - low)
            return duties[index - 1] + fraction * (duties[index] - duties[index - 1])
    raise ValueError(f"{target} is not reached at the longest duty ({duties[-1]:g} %)")


def full_command_figures(table):
    """Duty that gives full command and the stage's figures there, by name.

    Empty when even the longest duty stays below full command: a stage that
    cannot reach it has no full-command duty, and the rows that read these
    figures then have no value, which fails them.
    """
    duties = list(table)
    levels = [table[duty]["pout_dbm"] for duty in duties]
    if max(levels) < FULL_COMMAND_DBM:
        return {}
    duty_full = crossing(duties, levels, FULL_COMMAND_DBM)
    figures_full = {"duty_full_pct": duty_full}
    for name in ("drain_eff_pct", "driver_power_mw", "gate_duty_pct"):
        figures_full[f"{name}_full"] = at_duty(duties, [table[duty][name] for duty in duties], duty_full)
    return figures_full


def at_duty(duties, values, duty):
    order = np.argsort(duties)
    return float(np.interp(duty, np.asarray(duties, dtype=float)[order], np.asarray(values, dtype=float)[order]))


def cpu_time(folder):
    path = folder / "pa_cpu.txt"
    if not path.is_file():
        raise FileNotFoundError(f"no {path}")
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", path.read_text())
    if not match:
        raise ValueError(f"{path}: no analysis time")
    return float(match.group(1))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # measure every duty copy at the corner's own vdrain
        table = {}
        for duty in DUTIES:
            time, signals = read(folder, duty)
            values, drift_db = figures(time, signals)
            if abs(drift_db) > 0.05:
                progress(f"duty {duty}%: output still moved by {drift_db:.3f} dB over the last window")
            for name, value in values.items():
                print(f"{name}_d{duty} = {value:.4f}")
            table[duty] = values

        # find the full-command duty and the stage's figures there
        at_full = full_command_figures(table)
        if not at_full:
            progress(f"the longest duty stays below {FULL_COMMAND_DBM} dBm, so the figures at full "
                     "command are not printed and their rows get no value")
        for name, value in at_full.items():
            print(f"{name} = {value:.4f}")

        # classify the narrow drives, all at the top of the vdrain range
        records = []
        for width in NARROW_WIDTHS_PS:
            time, signals = read_narrow(folder, width)
            record = narrow_figures(time, signals)
            record["width_ps"] = width
            level = "none" if record["pout_dbm"] is None else f"{record['pout_dbm']:.2f} dBm"
            progress(f"drive {width} ps: {record['kind']}, gate peak {record['peak']:.2f} of supply, "
                     f"gate pulse {record['gate_pulse_pct']:.2f} %, output {level}")
            if abs(record["drift_db"]) > 0.05:
                progress(f"drive {width} ps: output still moved by {record['drift_db']:.3f} dB over the last window")
            records.append(record)

        # report the drop edge, the runts and the floor
        first = smallest_whole(records)
        runts = sum(record["kind"] == "runt" for record in records)
        dropped = [record["width_ps"] for record in records
                   if record["kind"] == "dropped" and record["width_ps"] < first["width_ps"]]
        print(f"drop_width_ps = {max(dropped)}")
        print(f"min_drive_pulse_pct = {first['width_ps'] * FREQUENCY * 1e-10:.2f}")
        print(f"min_gate_pulse_pct = {first['gate_pulse_pct']:.2f}")
        print(f"runt_count = {runts}")
        print(f"pout_dbm_floor = {first['pout_dbm']:.4f}")
        print(f"floor_below_full_db = {FULL_COMMAND_DBM - first['pout_dbm']:.4f}")
        print(f"cpu_time_s = {cpu_time(folder):.2f}")
    except (OSError, ValueError) as error:
        print(f"post_pa: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
