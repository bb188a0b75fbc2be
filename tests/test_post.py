# Bench measurement tests

import pathlib

import numpy as np
import pytest

from ranpulse import post, post_detector, post_pa

FREQUENCY = 1e9
GARBLED = pathlib.Path(__file__).parent / "cases" / "garbled_waveform.txt"


def uneven_time(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(5e-12, 25e-12, int(stop / 14e-12))
    return np.concatenate(([0.0], np.cumsum(steps)))


def write_vectors(path, time, vectors):
    # lay out columns as ngspice's wrdata does: time and value for each vector
    np.savetxt(path, np.column_stack([column for values in vectors for column in (time, values)]))


def test_mean_over_whole_periods():
    time = uneven_time(20e-9)
    values = 0.3 + np.sin(2 * np.pi * FREQUENCY * time)
    assert post.mean_over(time, values, 5e-9, 15e-9) == pytest.approx(0.3, abs=2e-3)


def test_duty_of_a_known_pulse():
    time = np.linspace(0, 20e-9, 20001)
    pwm = 1.2 * np.clip((0.15 - np.abs(((time * FREQUENCY) % 1.0) - 0.5)) * 40 + 0.5, 0, 1)
    # a trapezoid high for 0.3 of each period at half height, with finite edges
    value = post.duty(time, pwm, 0.6, 5e-9, 15e-9)
    print(f"30 % pulse reads {100 * value:.3f} %")
    assert value == pytest.approx(0.3, abs=1e-3)


def test_settle_after_exponential():
    time = np.linspace(0, 10e-6, 20001)
    values = 5e-6 * (1 - np.exp(-time / 0.5e-6))
    expected = 0.5e-6 * np.log(50)
    assert post.settle_after(time, values, 0.0) == pytest.approx(expected, rel=0.01)
    assert post.settle_after(time, values, 1e-6) == pytest.approx(expected - 1e-6, rel=0.01)


def test_settle_after_fails_while_still_moving():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        post.settle_after(time, time * 1e-3 + np.where(time > 0.999e-6, 0.5, 0.0), 0.0)


def startup_vectors(time, bias_tau, icomp_tau):
    # supplies ramp to 1.2 V in 1 us and 100 us; each current rises from its ramp's 95 % point
    vectors = []
    for ramp, reached, bias, icomp in ((1e-6, 0.95e-6, bias_tau, icomp_tau), (100e-6, 95e-6, 0.2e-6, 0.2e-6)):
        since = np.clip(time - reached, 0.0, None)
        vectors += [1.2 * np.clip(time / ramp, 0.0, 1.0), -12e-6 * (1 - np.exp(-since / bias)),
                    0.14e-6 * (1 - np.exp(-since / icomp))]
    return vectors


def run_post(tmp_path, monkeypatch, capsys, filename, time, vectors, handler, args):
    write_vectors(tmp_path / filename, time, vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    handler(args)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    return {name: float(value) for name, value in printed.items()}


def run_startup(tmp_path, monkeypatch, capsys, time, vectors):
    return run_post(tmp_path, monkeypatch, capsys, "startup.txt", time, vectors, post.startup, None)


@pytest.mark.parametrize("bias_tau, icomp_tau", [(0.5e-6, 1e-6), (1e-6, 0.5e-6)])
def test_startup_takes_the_later_current(tmp_path, monkeypatch, capsys, bias_tau, icomp_tau):
    time = np.linspace(0, 120e-6, 12001)
    figures = run_startup(tmp_path, monkeypatch, capsys, time, startup_vectors(time, bias_tau, icomp_tau))

    # 2 % of the final value is reached after tau ln 50
    assert figures["settle_icomp_us"] == pytest.approx(1e6 * icomp_tau * np.log(50), abs=0.02)
    assert figures["settle_fast_us"] == pytest.approx(1e6 * bias_tau * np.log(50), abs=0.02)
    assert figures["settle_us"] == pytest.approx(1e6 * max(bias_tau, icomp_tau) * np.log(50), abs=0.02)


def test_startup_fails_without_the_icomp_column(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 120e-6, 12001)
    vectors = startup_vectors(time, 0.5e-6, 1e-6)
    with pytest.raises(ValueError):
        run_startup(tmp_path, monkeypatch, capsys, time, [vectors[0], vectors[1], vectors[3], vectors[4]])


def loop_vectors(time, amplitude, drain_current, duty):
    rfout = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    pwm = 1.2 * ((time * FREQUENCY) % 1.0 < duty)
    ones = np.ones_like(time)
    return [rfout, 0.6 * ones, 2.0 * np.abs(rfout), pwm, 1.2 * ones, 1.2 * ones, 0.8 * ones,
            -1e-3 * ones, -30e-3 * ones, -drain_current * ones]


def test_full_figures_from_a_known_waveform(tmp_path, monkeypatch, capsys):
    time = uneven_time(720e-9)
    # 1 V peak into 50 ohm is 10 dBm; 10 mW from 0.8 V at 25 mA is 50 % efficiency
    write_vectors(tmp_path / "full.txt", time, loop_vectors(time, 1.0, 25e-3, 0.35))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.full(type("Args", (), {"enable": 20.0, "start": 500.0, "stop": 600.0})())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert float(printed["pout_dbm"]) == pytest.approx(10.0, abs=0.02)
    assert float(printed["drain_eff_pct"]) == pytest.approx(50.0, abs=0.3)
    assert float(printed["ctrl_power_mw"]) == pytest.approx(1.2, abs=1e-3)
    assert float(printed["duty_pct"]) == pytest.approx(35.0, abs=1.0)


def test_full_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        post.full(type("Args", (), {"enable": 20.0, "start": 500.0, "stop": 600.0})())


def test_step_ratio_and_settling(tmp_path, monkeypatch, capsys):
    time = uneven_time(900e-9)
    step_at, tau = 450e-9, 30e-9
    envelope = np.where(time < step_at, 0.4, 0.8 - 0.4 * np.exp(-(time - step_at) / tau))
    vectors = loop_vectors(time, 1.0, 25e-3, 0.3)
    vectors[0] = envelope * np.sin(2 * np.pi * FREQUENCY * time)
    write_vectors(tmp_path / "step.txt", time, vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.step(type("Args", (), {"name": "step", "step": 450.0, "settle": True})())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)

    # a ratio of 2 is 6.02 dB, 0.02 dB from 6 dB; 2 % of 0.8 is reached after tau ln 25
    assert float(printed["track_error_db"]) == pytest.approx(0.0206, abs=0.002)
    assert float(printed["settle_ns"]) == pytest.approx(1e9 * tau * np.log(25) + 0.5, abs=1.0)


def test_pa_figures_of_a_known_stage():
    time = uneven_time(post_pa.STOP_S)
    rfout = 0.5 * np.sin(2 * np.pi * FREQUENCY * time)
    gate = 1.2 * ((time * FREQUENCY) % 1.0 < 0.4)
    ones = np.ones_like(time)
    signals = {"rfout": rfout, "drain": 2 * ones, "drain_current": -5e-3 * ones, "gate": gate,
               "series": rfout, "driver_current": -20e-3 * ones, "vdrain": 0.8 * ones, "vdd": 1.2 * ones}
    values, drift = post_pa.figures(time, signals)

    # 0.5 V peak is 2.5 mW, 3.98 dBm, against 4 mW drawn
    assert values["pout_dbm"] == pytest.approx(3.98, abs=0.02)
    assert values["drain_eff_pct"] == pytest.approx(62.5, abs=0.5)
    assert values["gate_duty_pct"] == pytest.approx(40.0, abs=1.0)
    assert abs(drift) < 0.01


def test_pa_rising_edges_pick_up_only():
    time = np.linspace(0, 4, 401)
    edges = post_pa.rising_edges(time, np.sin(2 * np.pi * time), 0.0)
    assert edges == pytest.approx([1.0, 2.0, 3.0], abs=1e-3)


def test_pa_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        post_pa.read(tmp_path, 35)


def test_detector_pole_of_a_known_tail():
    time = uneven_time(post_detector.STEP_TIME + 200e-9)
    tau = 9e-9
    settled = np.where(time < post_detector.STEP_TIME, 0.0,
                       1 - np.exp(-(time - post_detector.STEP_TIME) / tau))
    difference = 0.1 + 0.02 * settled + 1e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    value = post_detector.dominant_pole(time, difference, 0.1, 0.12)
    print(f"9 ns tail fits as {value * 1e9:.2f} ns")
    assert value == pytest.approx(tau, rel=0.1)


def test_detector_fails_on_a_garbled_file():
    with pytest.raises(ValueError):
        post_detector.load(GARBLED)


def sine_with_envelope(time, envelope):
    return envelope * np.sin(2 * np.pi * FREQUENCY * time)


def test_level_of_a_settled_envelope():
    time = uneven_time(400e-9)
    rfout = sine_with_envelope(time, 0.7 * (1 - np.exp(-time / 20e-9)))
    value = post.level(time, rfout, 350e-9, 400e-9)
    print(f"settled level reads {value:.5f} V")
    assert value == pytest.approx(0.7, rel=2e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_level_fails_while_rising_or_falling(sign):
    # 0.1 dB over the 50 ns before the window, in either direction
    time = uneven_time(400e-9)
    envelope = 0.7 * 10 ** (sign * 0.1 / 20 * (time - 300e-9) / 50e-9)
    with pytest.raises(ValueError, match="still moving"):
        post.level(time, sine_with_envelope(time, envelope), 350e-9, 400e-9)


def test_entry_time_into_the_band():
    ends = np.linspace(0, 400e-9, 4001)
    envelope = 0.7 * (1 - np.exp(-np.maximum(ends - 20e-9, 0) / 30e-9))
    # within 1 dB of the final value once 1 - exp(-t / tau) passes 10^(-1/20)
    expected = -30e-9 * np.log(1 - 10 ** (-1 / 20))
    assert post.entry_time(ends, envelope, 20e-9, 0.7, 1.0) == pytest.approx(expected, abs=0.2e-9)


def test_entry_time_counts_a_late_excursion():
    ends = np.linspace(0, 400e-9, 4001)
    envelope = np.where((ends > 200e-9) & (ends < 250e-9), 0.9, 0.7)
    assert post.entry_time(ends, envelope, 0.0, 0.7, 1.0) == pytest.approx(250e-9, abs=0.2e-9)


def test_entry_time_fails_outside_the_band_at_the_end():
    ends = np.linspace(0, 400e-9, 4001)
    with pytest.raises(ValueError):
        post.entry_time(ends, np.full_like(ends, 0.5), 0.0, 0.7, 1.0)


def test_restart_counts_pulses_wider_than_the_whole_phase_limit():
    time = np.linspace(0, 10e-9, 100001)
    widths = np.where(time < 5e-9, 0.3e-9, 0.48e-9)
    pwm = 1.2 * (((time * FREQUENCY) % 1.0) < widths * FREQUENCY)
    found = post.pulses(time, pwm, 0.6, 0.5e-9, 9.9e-9)
    print(f"pulse widths {np.round(found * 1e12)} ps")
    assert len(found) == 9
    assert np.count_nonzero(found > post.WHOLE_PHASE / FREQUENCY) == 5
    assert found[0] == pytest.approx(0.3e-9, abs=2e-12)


def events_vectors(time, keyon_bump, restart_bump, drift_db=0.0):
    # 1 mV leaks while en is low, key-on at 100 ns, carrier gone from 500 to 1500 ns
    settled = 0.7 * 10 ** (drift_db / 20 * (time - 450e-9) / 50e-9)
    rise = 1 - np.exp(-np.maximum(time - 100e-9, 0) / 10e-9)
    bump = keyon_bump * np.exp(-(((time - 200e-9) / 20e-9) ** 2)) + restart_bump * np.exp(-(((time - 1560e-9) / 20e-9) ** 2))
    envelope = np.where(time < 100e-9, 1e-3, settled * rise * (1 + bump))
    envelope[(time >= 500e-9) & (time < 1500e-9)] = 0.0
    vectors = loop_vectors(time, 1.0, 25e-3, 0.3)
    vectors[0] = sine_with_envelope(time, envelope)
    vectors[2] = 2.0 * np.abs(vectors[0])
    # vint rests at 0.3 V, sits at 0.45 V at the stop and rises 20 mV while the carrier is gone
    vectors[1] = np.interp(time, [0, 100e-9, 300e-9, 500e-9, 900e-9, 1500e-9, 1800e-9],
                           [0.3, 0.3, 0.45, 0.45, 0.47, 0.46, 0.45])
    return vectors


def run_events(tmp_path, monkeypatch, capsys, time, vectors):
    args = type("Args", (), {"enable": 100.0, "stopped": 500.0, "restarted": 1500.0})()
    return run_post(tmp_path, monkeypatch, capsys, "events.txt", time, vectors, post.events, args)


@pytest.mark.parametrize("keyon_bump, restart_bump", [(0.15, 0.08), (0.08, 0.15)])
def test_events_overshoots_against_the_level_before_the_stop(tmp_path, monkeypatch, capsys, keyon_bump, restart_bump):
    time = uneven_time(1800e-9)
    printed = run_events(tmp_path, monkeypatch, capsys, time, events_vectors(time, keyon_bump, restart_bump))

    # 1 mV peak into 50 ohm is -50 dBm, 0.7 V is 6.90 dBm; the drain follows twice the output
    assert printed["quiet_dbm"] == pytest.approx(-50.0, abs=0.1)
    assert printed["pout_dbm"] == pytest.approx(6.90, abs=0.02)
    assert printed["keyon_overshoot_pct"] == pytest.approx(100 * keyon_bump, abs=0.3)
    assert printed["restart_overshoot_pct"] == pytest.approx(100 * restart_bump, abs=0.3)
    assert printed["restart_vdrain_peak_v"] == pytest.approx(1.4 * (1 + restart_bump), rel=0.01)
    assert printed["absent_vint_rise_mv"] == pytest.approx(20.0, abs=0.1)
    assert printed["absent_vint_end_mv"] == pytest.approx(160.0, abs=0.1)


def test_events_leaves_out_the_overshoots_while_the_level_moves(tmp_path, monkeypatch, capsys):
    # 0.1 dB in every 50 ns up to the stop: no reference for the overshoots, the rest stands
    time = uneven_time(1800e-9)
    printed = run_events(tmp_path, monkeypatch, capsys, time, events_vectors(time, 0.15, 0.08, drift_db=0.1))
    assert "keyon_overshoot_pct" not in printed
    assert "restart_overshoot_pct" not in printed
    assert "pout_dbm" not in printed
    assert printed["quiet_dbm"] == pytest.approx(-50.0, abs=0.1)
    assert printed["absent_vint_rise_mv"] == pytest.approx(20.0, abs=0.1)


def test_events_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "events.txt").write_text(GARBLED.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post.events(type("Args", (), {"enable": 100.0, "stopped": 500.0, "restarted": 1500.0})())


def late_vectors(time, envelope, removed=450e-9, back=580e-9):
    vectors = loop_vectors(time, 1.0, 25e-3, 0.3)
    vectors[0] = sine_with_envelope(time, envelope)
    # supply falls in 20 ns, stays away, then ramps back in 50 ns
    vectors[6] = np.interp(time, [0, removed, removed + 20e-9, back, back + 50e-9, 1], [0.825, 0.825, 0, 0, 0.825, 0.825])
    vectors.append(0.3 * np.ones_like(time))
    return vectors


def run_late_vdrain(tmp_path, monkeypatch, capsys, time, vectors):
    args = type("Args", (), {"removed": 450.0})()
    return run_post(tmp_path, monkeypatch, capsys, "late_vdrain.txt", time, vectors, post.late_vdrain, args)


def test_late_vdrain_against_the_level_before_removal(tmp_path, monkeypatch, capsys):
    time = uneven_time(950e-9)
    arrival = 580e-9 + 0.95 * 50e-9
    # 0.7 V before removal, then 2 dB high at the supply's return, decaying to 0.7 V in 40 ns
    excess = 10 ** (2 / 20) - 1
    envelope = np.where(time < 450e-9, 0.7,
                        np.where(time < arrival, 0.0, 0.7 * (1 + excess * np.exp(-(time - arrival) / 40e-9))))
    printed = run_late_vdrain(tmp_path, monkeypatch, capsys, time, late_vectors(time, envelope))

    # 0.7 V peak is 6.90 dBm; the excess falls to 1 dB after 40 ns ln(0.259 / 0.122), plus a period
    expected = 40 * np.log(excess / (10 ** (1 / 20) - 1)) + 1.0
    assert printed["pout_dbm"] == pytest.approx(6.90, abs=0.02)
    assert printed["overshoot_db"] == pytest.approx(2.0, abs=0.1)
    assert printed["recover_ns"] == pytest.approx(expected, abs=2.0)


def test_late_vdrain_fails_while_still_wound_up(tmp_path, monkeypatch, capsys):
    # a loop that stays 2 dB high to the end of the run never recovers, whatever its final level
    time = uneven_time(950e-9)
    envelope = np.where(time < 450e-9, 0.7, np.where(time < 630e-9, 0.0, 0.7 * 10 ** (2 / 20)))
    with pytest.raises(ValueError, match="never enters"):
        run_late_vdrain(tmp_path, monkeypatch, capsys, time, late_vectors(time, envelope))


def test_late_vdrain_fails_when_the_supply_stays(tmp_path, monkeypatch, capsys):
    time = uneven_time(950e-9)
    vectors = late_vectors(time, np.full_like(time, 0.7))
    vectors[6] = np.full_like(time, 0.825)
    with pytest.raises(ValueError, match="never taken away"):
        run_late_vdrain(tmp_path, monkeypatch, capsys, time, vectors)


def test_late_vdrain_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "late_vdrain.txt").write_text(GARBLED.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post.late_vdrain(type("Args", (), {"removed": 450.0})())


def test_staircase_range_ends_at_the_first_level_out_of_band(tmp_path, monkeypatch, capsys):
    time = uneven_time(2200e-9)
    # levels track the command down to -9 dB, then sit 2 dB high at -12 dB and below
    ends = 400e-9 + 300e-9 * np.arange(7)
    offsets = np.array([0, 0, 0.3, -0.5, 2.0, 2.0, 2.0])
    envelope = np.full_like(time, 0.7)
    for k in range(1, 7):
        envelope[time > ends[k - 1]] = 0.7 * 10 ** ((-3 * k + offsets[k]) / 20)
    vectors = loop_vectors(time, 1.0, 25e-3, 0.3)
    vectors[0] = sine_with_envelope(time, envelope)
    write_vectors(tmp_path / "staircase.txt", time, vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.staircase(type("Args", (), {"first": 400.0, "hold": 300.0, "levels": 7, "spacing": 3.0})())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert float(printed["linear_range_db"]) == 9.0
    assert float(printed["error_db_6db"]) == pytest.approx(0.3, abs=0.02)
    assert float(printed["error_db_9db"]) == pytest.approx(-0.5, abs=0.02)
