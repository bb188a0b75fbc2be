# Power stage post script tests

import numpy as np
import pytest

from ranpulse import post_pa

FREQUENCY = 1e9
SUPPLY = 1.08


def uneven_time(stop, seed=5):
    steps = np.random.default_rng(seed).uniform(4e-12, 16e-12, int(stop / 10e-12) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_vectors(path, time, vectors):
    # lay out columns as ngspice's wrdata does: time and value for each vector
    np.savetxt(path, np.column_stack([column for values in vectors for column in (time, values)]))


def gate_train(time, width_s, height):
    # trapezoid pulses with 20 ps edges, width taken at half height
    phase = (time * FREQUENCY) % 1.0 / FREQUENCY
    rise = np.clip((phase - 0.2e-9) / 20e-12 + 0.5, 0, 1)
    fall = np.clip((0.2e-9 + width_s - phase) / 20e-12 + 0.5, 0, 1)
    return height * np.minimum(rise, fall)


def narrow_signals(time, width_s, height, amplitude):
    return {"rfout": amplitude * np.sin(2 * np.pi * FREQUENCY * time),
            "gate": gate_train(time, width_s, height), "vdd": SUPPLY * np.ones_like(time)}


def test_narrow_copy_of_a_known_pulse():
    time = uneven_time(post_pa.NARROW_STOP_S)
    record = post_pa.narrow_figures(time, narrow_signals(time, 120e-12, SUPPLY, 0.1))

    # 0.1 V peak into 50 ohm is 0.1 mW, -10 dBm
    print(f"120 ps pulse reads {record['gate_pulse_pct']:.3f} %, {record['pout_dbm']:.3f} dBm")
    assert record["kind"] == "whole"
    assert record["gate_pulse_pct"] == pytest.approx(12.0, abs=0.1)
    assert record["pout_dbm"] == pytest.approx(-10.0, abs=0.02)


@pytest.mark.parametrize("height, kind", [(1.0, "whole"), (0.92, "whole"), (0.5, "runt"),
                                          (0.05, "dropped"), (0.0, "dropped")])
def test_classify_by_height(height, kind):
    assert post_pa.classify([height] * 5) == kind


def test_classify_calls_a_mixed_train_a_runt():
    assert post_pa.classify([1.0, 1.0, 0.6, 1.0, 1.0]) == "runt"
    assert post_pa.classify([0.0, 0.0, 0.95, 0.0, 0.0]) == "runt"


def test_classify_rejects_no_peaks():
    with pytest.raises(ValueError):
        post_pa.classify([])
    with pytest.raises(ValueError):
        post_pa.classify([1.0, np.nan])


RECORDS = [
    {"width_ps": 60, "kind": "dropped", "gate_pulse_pct": 0.0, "pout_dbm": None},
    {"width_ps": 70, "kind": "runt", "gate_pulse_pct": 5.0, "pout_dbm": -15.0},
    {"width_ps": 80, "kind": "whole", "gate_pulse_pct": 11.0, "pout_dbm": -7.0},
    {"width_ps": 90, "kind": "whole", "gate_pulse_pct": 12.5, "pout_dbm": -6.0},
]


@pytest.mark.parametrize("records", [RECORDS, RECORDS[::-1]])
def test_smallest_whole_in_either_order(records):
    first = post_pa.smallest_whole(records)
    assert first["width_ps"] == 80
    assert first["gate_pulse_pct"] == 11.0


def test_smallest_whole_needs_the_drop_edge_inside_the_sweep():
    with pytest.raises(ValueError):
        post_pa.smallest_whole(RECORDS[2:])
    with pytest.raises(ValueError):
        post_pa.smallest_whole(RECORDS[:2])


@pytest.mark.parametrize("order", [1, -1])
def test_full_command_duty_in_either_order(order):
    duties = [25, 30, 35, 40, 45, 48][::order]
    levels = [2.0, 5.0, 8.0, 10.0, 11.0, 11.5][::order]
    assert post_pa.crossing(duties, levels, 9.0) == pytest.approx(37.5)
    assert post_pa.at_duty(duties, [30, 35, 40, 45, 48, 50][::order], 37.5) == pytest.approx(42.5)


def test_full_command_duty_must_be_bracketed():
    with pytest.raises(ValueError):
        post_pa.crossing([25, 48], [9.5, 12.0], 9.0)
    with pytest.raises(ValueError):
        post_pa.crossing([25, 48], [2.0, 8.9], 9.0)


def test_full_command_figures_at_the_crossing_or_none():
    levels = {25: 2.0, 30: 5.0, 35: 8.0, 40: 10.0, 45: 11.0, 48: 11.5}
    table = {duty: {"pout_dbm": level, "drain_eff_pct": duty, "driver_power_mw": 2 * duty,
                    "gate_duty_pct": duty + 5} for duty, level in levels.items()}
    at_full = post_pa.full_command_figures(table)
    assert at_full["duty_full_pct"] == pytest.approx(37.5)
    assert at_full["drain_eff_pct_full"] == pytest.approx(37.5)
    assert at_full["driver_power_mw_full"] == pytest.approx(75.0)
    # a stage that never reaches full command gives no full-command figures at all
    for record in table.values():
        record["pout_dbm"] -= 3.0
    assert post_pa.full_command_figures(table) == {}


def test_narrow_file_round_trip(tmp_path):
    time = uneven_time(post_pa.NARROW_STOP_S)
    signals = narrow_signals(time, 100e-12, SUPPLY, 0.2)
    write_vectors(tmp_path / "pa_w100.txt", time, [signals[name] for name in post_pa.NARROW_COLUMNS])
    read_time, read_signals = post_pa.read_narrow(tmp_path, 100)
    record = post_pa.narrow_figures(read_time, read_signals)
    assert record["kind"] == "whole"
    assert record["gate_pulse_pct"] == pytest.approx(10.0, abs=0.1)


def test_narrow_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        post_pa.read_narrow(tmp_path, 100)
    (tmp_path / "pa_w100.txt").write_text("0 0 0 1.2\n1e-12 garbage 1e-12 1.2\n")
    with pytest.raises(ValueError):
        post_pa.read_narrow(tmp_path, 100)


def test_narrow_fails_on_a_short_run():
    time = uneven_time(0.5 * post_pa.NARROW_STOP_S)
    with pytest.raises(ValueError):
        post_pa.narrow_figures(time, narrow_signals(time, 100e-12, SUPPLY, 0.2))


def test_main_fails_on_an_empty_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_pa.main() == 1


def test_coil_resistances_match_the_cell():
    from pathlib import Path
    cell = (Path(__file__).parent.parent / "cells" / "pa_core.spice").read_text()
    values = {line.split()[0]: float(line.split()[3]) for line in cell.splitlines()
              if line.startswith(("Rchoke", "Rseries"))}
    assert values["Rchoke"] == pytest.approx(post_pa.CHOKE_OHM)
    assert values["Rseries"] == pytest.approx(post_pa.COIL_OHM)


def test_deck_writes_what_the_script_reads():
    import re
    from pathlib import Path
    deck = (Path(__file__).parent.parent / "benches" / "pa_sweep.sp").read_text()
    duties = sorted(int(value) for value in re.findall(r"wrdata pa_d(\d+)\.txt", deck))
    widths = sorted(int(value) for value in re.findall(r"wrdata pa_w(\d+)\.txt", deck))
    assert duties == sorted(post_pa.DUTIES)
    assert widths == sorted(post_pa.NARROW_WIDTHS_PS)
    assert f"tran 2p {post_pa.STOP_S * 1e9:g}n" in deck
    assert f"tran 2p {post_pa.NARROW_STOP_S * 1e9:g}n" in deck
