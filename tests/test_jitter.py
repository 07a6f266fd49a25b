import math

import pytest

from arete import jitter

VDD = 3.3
HALF = 12.5e-9
THRESHOLD = 1.9
RAMP = 0.2e-9


def ramp_points(start, end, low, high, rising):
    return [(start, low if rising else high), (end, high if rising else low)]


def waveform(edges, last, low, high, first_high):
    """Piecewise-linear points of a signal that switches at each (start, end, rising) ramp."""
    points = [(0.0, high if first_high else low)]
    for start, end, rising in edges:
        points += ramp_points(start, end, low, high, rising)
    points.append((last, points[-1][1]))
    return points


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def waves_text(toggles, delay, skip=(), double=(), n1_slope=2e9):
    """jitter_waves.txt with STATE toggling every HALF and MCLK switching against it after delay(index)."""
    last = (toggles + 1) * HALF
    marks, mclk, n1 = [], [], []
    for index in range(toggles):
        toggle = (index + 0.5) * HALF
        rising_state = index % 2 == 0
        marks.append((toggle - 0.5e-9, toggle + 0.5e-9, rising_state))
        if index in skip:
            continue
        edge = toggle + delay(index, not rising_state)
        mclk.append((edge - RAMP / 2, edge + RAMP / 2, not rising_state))
        if index in double:
            mclk.append((edge + 1e-9, edge + 1e-9 + RAMP, rising_state))
            mclk.append((edge + 2e-9, edge + 2e-9 + RAMP, not rising_state))
        # N1 moves with MCLK, crossing the threshold 1 ns before the MCLK edge
        swing = 0.4
        span = 2 * swing / n1_slope
        cross = edge - 1e-9
        n1.append((cross - span / 2, cross + span / 2, not rising_state))
    state = waveform(marks, last, 0.0, 1.0, False)
    clock = waveform(mclk, last, 0.0, VDD, True)
    node = waveform(n1, last, THRESHOLD - 0.4, THRESHOLD + 0.4, True)
    times = sorted({time for time, _ in state + clock + node})
    return "".join(f"{t:.6e} {value_at(clock, t):.6e} {t:.6e} {value_at(state, t):.6e} {t:.6e} "
                   f"{value_at(node, t):.6e}\n" for t in times)


def log_text(settle=4, toggles=200, waves=1, n1_rms_mv=5.0):
    return (f"Circuit: tb_noise\nnoise_n1_threshold_v = {THRESHOLD}\nnoise_n1_rms_mv = {n1_rms_mv}\n"
            f"noise_waves = {waves}\nnoise_settle = {settle}\nnoise_toggles = {toggles}\n")


def alternating(rise_step, fall_step):
    """Delays of 2 ns +- rise_step for rising MCLK edges and 3 ns +- fall_step for falling ones, by turns."""
    def delay(index, rising):
        sign = 1 if (index // 2) % 2 == 0 else -1
        return 2e-9 + sign * rise_step if rising else 3e-9 + sign * fall_step
    return delay


def folder_with(tmp_path, log, waves):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / jitter.WAVES).write_text(waves)
    return tmp_path


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_jitter_by_hand_and_rise_apart_from_fall(tmp_path, capsys):
    # delays alternate by +-10 ps on rising and +-30 ps on falling MCLK edges, so the rms are 10 and 30 ps;
    # the 4 settling toggles carry other delays, which must not count
    base = alternating(10e-12, 30e-12)
    delay = lambda index, rising: 5e-9 if index < 4 else base(index, rising)  # noqa: E731
    folder = folder_with(tmp_path, log_text(), waves_text(204, delay))
    assert jitter.main([str(folder), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert found["jitter_rise_ps"] == pytest.approx(10, abs=0.01)
    assert found["jitter_fall_ps"] == pytest.approx(30, abs=0.01)
    assert found["jitter_rise_edges"] == found["jitter_fall_edges"] == 100
    assert found["jitter_rise_delay_ns"] == pytest.approx(2, abs=1e-4)
    assert found["jitter_fall_delay_ns"] == pytest.approx(3, abs=1e-4)


def test_swapped_spreads_swap_the_figures(tmp_path, capsys):
    folder = folder_with(tmp_path, log_text(), waves_text(204, alternating(30e-12, 10e-12)))
    assert jitter.main([str(folder), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert found["jitter_rise_ps"] == pytest.approx(30, abs=0.01)
    assert found["jitter_fall_ps"] == pytest.approx(10, abs=0.01)


def test_hand_figure_is_noise_over_slope(tmp_path, capsys):
    # 5 mV over 2 V/ns is 2.5 ps
    folder = folder_with(tmp_path, log_text(n1_rms_mv=5.0), waves_text(204, alternating(1e-12, 1e-12)))
    assert jitter.main([str(folder), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert found["jitter_rise_n1_slope_v_per_ns"] == pytest.approx(2, rel=1e-3)
    assert found["jitter_fall_hand_ps"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("toggles, passes", [(200, True), (199, False), (198, False), (201, True)])
def test_edge_count_just_past_the_limit_and_odd_counts(tmp_path, toggles, passes):
    # 200 toggles give 100 edges of each direction; 199 give 100 and 99; 201 give 101 and 100
    folder = folder_with(tmp_path, log_text(toggles=toggles), waves_text(toggles + 4, alternating(1e-12, 2e-12)))
    assert (jitter.main([str(folder), "--vdd", str(VDD)]) == 0) == passes


def test_odd_count_keeps_the_extra_edge(tmp_path, capsys):
    folder = folder_with(tmp_path, log_text(toggles=201), waves_text(205, alternating(1e-12, 2e-12)))
    assert jitter.main([str(folder), "--vdd", str(VDD)]) == 0
    found = printed(capsys)
    assert sorted([found["jitter_rise_edges"], found["jitter_fall_edges"]]) == [100, 101]


@pytest.mark.parametrize("fault", ["skip", "double"])
def test_a_missing_or_extra_mclk_edge_fails(tmp_path, fault):
    # a missed edge leaves MCLK where it was until the toggle after next, which brings it back in step
    cases = {"skip": {"skip": (50, 51)}, "double": {"double": (50,)}}
    text = waves_text(204, alternating(1e-12, 1e-12), **cases[fault])
    rows = jitter.waves(text)
    with pytest.raises(jitter.JitterError, match="toggle 50 "):
        jitter.delays(rows, VDD, 4, 200)


def test_a_missing_edge_in_the_settling_toggles_is_not_judged(tmp_path):
    rows = jitter.waves(waves_text(204, alternating(1e-12, 1e-12), skip=(2, 3)))
    found = jitter.delays(rows, VDD, 4, 200)
    assert len(found[1]) == len(found[-1]) == 100


def test_too_few_toggles_in_the_waves_fails():
    rows = jitter.waves(waves_text(150, alternating(1e-12, 1e-12)))
    with pytest.raises(jitter.JitterError, match="150 toggles, 204 are needed"):
        jitter.delays(rows, VDD, 4, 200)


@pytest.mark.parametrize("log, message", [
    ("Circuit: tb_noise\n", "lacks"),
    (log_text().replace("noise_n1_rms_mv = 5.0", "noise_n1_rms_mv = 5.0x"), "noise_n1_rms_mv"),
    (log_text(waves=0), "did not reach its end"),
])
def test_garbled_or_short_log_fails(log, message):
    with pytest.raises(jitter.JitterError, match=message):
        jitter.figures(log)


@pytest.mark.parametrize("text, message", [
    ("1 2 3 4 5 6\n1 2 3 4 5 x\n", "line 2 of the waves is not numbers"),
    ("1 2 3 4 5 6\n1 2 3 4\n", "line 2 of the waves has 4 columns"),
    ("1 2 3 4 5 nan\n2 2 3 4 5 6\n", "line 1 of the waves has 6 columns"),
    ("1 2 3 4 5 6\n", "fewer than two"),
    ("", "fewer than two"),
])
def test_garbled_waves_fail(text, message):
    with pytest.raises(jitter.JitterError, match=message):
        jitter.waves(text)


def test_missing_files_fail(tmp_path):
    assert jitter.main([str(tmp_path), "--vdd", str(VDD)]) == 1
    (tmp_path / "run.log").write_text(log_text())
    assert jitter.main([str(tmp_path), "--vdd", str(VDD)]) == 1


def test_no_supply_or_folder_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = folder_with(tmp_path, log_text(), waves_text(204, alternating(1e-12, 1e-12)))
    assert jitter.main([str(folder)]) == 1
    assert jitter.main(["--vdd", str(VDD)]) == 1


def test_n1_that_never_crosses_the_threshold_fails():
    rows = [(0.0, 0, 0, 1.0), (1e-9, 0, 0, 1.1), (2e-9, 0, 0, 1.0)]
    with pytest.raises(jitter.JitterError, match="both directions"):
        jitter.slopes(rows, THRESHOLD)


def test_rms_by_hand_and_at_the_count_limit():
    values = [1.0, 3.0] * 50
    assert jitter.rms(values) == pytest.approx(1.0)
    with pytest.raises(jitter.JitterError, match="99 edges"):
        jitter.rms(values[:99])
    assert math.isfinite(jitter.rms(values[:100]))
