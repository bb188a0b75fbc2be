# PWM generator measurement tests

import numpy as np
import pytest

from ranpulse import post_pwm

NS = 1e-9
VDD = 1.2
VREP = 0.3


def square(time, width, delay=0.0):
    # a train of pulses of the given width, one per carrier period
    return VDD * (((time - delay) * 1e9) % 1.0 < width * 1e9)


def sweep_vectors(duty_of_level, longest=0.6 * NS, clear=0.15 * NS, swap=False):
    time = np.arange(0, 200 * NS, 1e-12)
    levels = np.full_like(time, post_pwm.SWEEP_LEVELS_MV[0])
    widths = np.zeros_like(time)
    for k, level in enumerate(post_pwm.SWEEP_LEVELS_MV):
        inside = time >= post_pwm.SWEEP_START + k * post_pwm.SWEEP_STEP
        levels[inside] = level
        widths[inside] = duty_of_level(level) * NS
    # pulse edges a quarter period off the window boundaries, away from float ties
    phase = (time * 1e9 - 0.25) % 1.0
    pwm = VDD * (phase < widths * 1e9)
    other = VDD * (phase < 0.98 * widths * 1e9)
    first, second = (other, pwm) if swap else (pwm, other)
    ones = np.ones_like(time)
    dir_edge = square(time, 0.5 * NS, 0.5 * NS)
    del_edge = square(time, 0.3 * NS, 0.5 * NS + longest)
    y_dir = square(time, 0.3 * NS, 0.5 * NS + longest + clear)
    vectors = {"pwm48": first, "pwm52": second, "vint": VREP + 1e-3 * levels, "vrep": VREP * ones,
               "vdd": VDD * ones, "run48": VDD * ones, "run52": VDD * ones,
               "dir48": dir_edge, "del48": del_edge, "ydir48": y_dir,
               "dir52": dir_edge, "del52": del_edge, "ydir52": y_dir}
    return time, vectors


def linear_duty(level):
    # onset at 70 mV, 200 %/V, top at 49 %
    return float(np.clip(0.1 + (level - 70) * 2e-3, 0, 0.49)) if level >= 70 else 0.0


def write_vectors(path, time, vectors):
    # lay out columns as ngspice's wrdata does: time and value for each vector
    columns = [vectors[name] for name in post_pwm.SWEEP_SIGNALS]
    np.savetxt(path, np.column_stack([c for values in columns for c in (time, values)]))


def test_sweep_figures_of_a_known_curve():
    print("known duty curve: onset 70 mV, 200 %/V, top 49 %")
    time, vectors = sweep_vectors(linear_duty)
    figures = post_pwm.sweep_figures(time, vectors)
    print(figures)
    assert figures["onset_mv"] == pytest.approx(70.0)
    assert figures["duty_at_reset_pct"] == 0.0
    assert figures["duty_fall_pct"] == 0.0
    assert figures["slope_pct_per_v"] == pytest.approx(198.0, rel=0.03)
    assert figures["top_margin_pct"] == pytest.approx(0.98 * 49 - 38, abs=0.2)
    assert figures["longest_delay_ps"] == pytest.approx(600, abs=2)
    assert figures["clear_time_ps"] == pytest.approx(150, abs=2)
    assert figures["delay_headroom_ps"] == pytest.approx(250, abs=3)


@pytest.mark.parametrize("carrier", ["pwm48", "pwm52"])
def test_sweep_takes_the_worse_carrier_in_either_order(carrier):
    print(f"duty falls by 5 % at 200 mV on {carrier} only")

    def falling(level):
        return linear_duty(level) - (0.1 if level == 200 else 0.0)
    time, vectors = sweep_vectors(linear_duty)
    _, bad = sweep_vectors(falling)
    vectors[carrier] = bad[carrier]
    figures = post_pwm.sweep_figures(time, vectors)
    expected = 5.0 if carrier == "pwm48" else 0.98 * 10 - 0.98 * 5
    assert figures["duty_fall_pct"] == pytest.approx(expected, abs=0.3)


def test_sweep_fails_while_vint_is_moving():
    print("vint off its level in one step")
    time, vectors = sweep_vectors(linear_duty)
    vectors["vint"] = vectors["vint"] + 0.01 * (time > 140 * NS)
    with pytest.raises(ValueError):
        post_pwm.sweep_figures(time, vectors)


def test_sweep_fails_before_run_is_released():
    print("run still low at the staircase")
    time, vectors = sweep_vectors(linear_duty)
    vectors["run52"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        post_pwm.sweep_figures(time, vectors)


def test_load_reads_a_written_sweep(tmp_path, monkeypatch):
    print("round trip through a wrdata-like file")
    time, vectors = sweep_vectors(linear_duty)
    step = 10
    write_vectors(tmp_path / "pwm_sweep.txt", time[::step], {k: v[::step] for k, v in vectors.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    loaded_time, loaded = post_pwm.load("pwm_sweep.txt", post_pwm.SWEEP_SIGNALS)
    assert loaded_time.size == time[::step].size
    assert np.allclose(loaded["vint"], vectors["vint"][::step])


def test_load_fails_on_garbled_input(tmp_path, monkeypatch):
    print("a word in the numbers")
    (tmp_path / "pwm_sweep.txt").write_text("0.0 0.1\n1e-11 abc\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post_pwm.load("pwm_sweep.txt", post_pwm.SWEEP_SIGNALS)


def test_load_fails_on_missing_columns(tmp_path, monkeypatch):
    print("too few columns")
    np.savetxt(tmp_path / "pwm_sweep.txt", np.zeros((10, 4)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        post_pwm.load("pwm_sweep.txt", post_pwm.SWEEP_SIGNALS)


def test_load_fails_on_a_missing_file(tmp_path, monkeypatch):
    print("no file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        post_pwm.load("pwm_sweep.txt", post_pwm.SWEEP_SIGNALS)


def test_pulses_counts_whole_pulses_only():
    print("three whole pulses of 300 ps")
    time = np.arange(0, 4 * NS, 1e-12)
    widths = post_pwm.pulses(time, square(time, 0.3 * NS, 0.2 * NS), VDD / 2, 0.5 * NS, 4 * NS)
    assert widths == pytest.approx([0.3 * NS] * 3, abs=2e-12)


def test_sweep_counts_delayed_edges_lost_at_the_top():
    print("the delayed copy stops in the last step")
    time, vectors = sweep_vectors(linear_duty)
    last = post_pwm.SWEEP_START + (len(post_pwm.SWEEP_LEVELS_MV) - 1) * post_pwm.SWEEP_STEP
    vectors["del48"] = vectors["del48"] * (time < last)
    figures = post_pwm.sweep_figures(time, vectors)
    assert figures["delayed_edges_lost"] >= 1
    assert figures["longest_delay_ps"] == pytest.approx(600, abs=2)
