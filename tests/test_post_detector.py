# Detector post-script tests

import numpy as np
import pytest
from scipy.special import i0e

from ranpulse import post_detector

THERMAL = 0.0259
SLOPE = 1.3


def law(amplitude):
    # weak-inversion follower reading with the bulk on ground
    ratio = amplitude / (SLOPE * THERMAL)
    return THERMAL * (np.log(i0e(ratio)) + ratio)


def write_table(path, columns):
    # lay out columns as ngspice's wrdata does: scale and value for each vector
    scale = np.arange(len(columns[0]), dtype=float)
    np.savetxt(path, np.column_stack([column for values in columns for column in (scale, values)]))


def write_transfer(folder, compensation_ua):
    taps = 0.35 * 10 ** (-np.arange(8) * 3 / 20)
    write_table(folder / "detector_transfer.txt", [taps, law(taps), taps / 0.35])
    commands = np.linspace(0, 0.6, 25)
    full = (law(0.35) + 1e5 * compensation_ua * 1e-6) / 1e5
    currents = 1e6 * full * commands / 0.6
    write_table(folder / "detector_transfer_dc.txt",
                [currents, np.full(25, compensation_ua), np.full(25, 100.0)])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_ideal_law_gives_wide_range(tmp_path, capsys):
    write_transfer(tmp_path, 0.23)
    post_detector.transfer(tmp_path)
    result = figures(capsys.readouterr().out)
    print(result)
    assert result["linear_range_pred_db"] > 15
    assert result["detector_range_db"] > 15
    assert result["tap_full_pred_mv"] == pytest.approx(350, rel=0.01)
    assert result["pout_full_pred_dbm"] == pytest.approx(10.0, abs=0.05)


def test_small_compensation_narrows_range(tmp_path, capsys):
    write_transfer(tmp_path, 0.0)
    post_detector.transfer(tmp_path)
    narrow = figures(capsys.readouterr().out)["linear_range_pred_db"]
    write_transfer(tmp_path, 0.23)
    post_detector.transfer(tmp_path)
    wide = figures(capsys.readouterr().out)["linear_range_pred_db"]
    print(f"range {narrow:.2f} dB without icomp, {wide:.2f} dB with it")
    assert narrow < wide - 3


def test_garbled_table_fails(tmp_path):
    write_transfer(tmp_path, 0.18)
    (tmp_path / "detector_transfer.txt").write_text("0 nan 1 2\n1 3 4\n")
    with pytest.raises(ValueError):
        post_detector.transfer(tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        post_detector.transfer(tmp_path)


def write_trap(folder, bump_db):
    duties = np.array([10, 15, 20, 25, 30, 35, 40, 45], dtype=float)
    rf1 = np.array([0.1, 0.25, 0.45, 0.6, 0.82, 1.04, 1.21, 1.33])
    taps = 0.35 * rf1
    readings = law(taps * 10 ** (np.where(duties == 20, bump_db, 0.0) / 20))
    write_table(folder / "detector_trap.txt",
                [duties, rf1, 0.1 * rf1, 0.05 * rf1, taps, 0.01 * taps, 0.01 * taps, readings])
    sine = 0.35 * 1.45 * 10 ** (-np.arange(7) * 3 / 20)
    write_table(folder / "detector_trap_sine.txt", [sine, law(sine)])


def test_trap_figures(tmp_path, capsys):
    write_trap(tmp_path, 0.4)
    post_detector.trap(tmp_path)
    result = figures(capsys.readouterr().out)
    print(result)
    assert result["trap_rejection_db"] == pytest.approx(20, abs=0.01)
    assert result["tap_h3_dbc"] == pytest.approx(-40, abs=0.01)
    assert result["peak_ratio_spread_db"] == pytest.approx(0.4, abs=0.02)
    assert result["full_duty_pct"] == 35
