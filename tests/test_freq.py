import math

import pytest

from arete import freq


def log(points, count=None):
    lines = [f"freq_point = {index} rate_mhz = {rate} swing_mv = {swing}" for index, (rate, swing) in
             enumerate(points)]
    lines.append(f"freq_points = {len(points) if count is None else count}")
    return "\n".join(["Circuit: tb_freq", *lines, "Note: done"]) + "\n"


VDD = 3.3
DOWN = 1000 / math.sqrt(2)


def test_crossing_between_two_points_by_hand():
    # 2000 mV at 10 MHz, 1600 and 1200 mV at 100 and 200 MHz: -1.938 and -4.437 dB, -3.010 dB lies at a share
    # of 0.4289 of the log step, so 100 x 2^0.4289 = 134.6 MHz
    found = freq.points(log([(10, 2000), (100, 1600), (200, 1200)]))
    assert freq.f3db(found, VDD) == pytest.approx(134.6, abs=0.1)


def test_points_in_any_order_give_one_answer():
    points = [(10, 2000), (100, 1600), (200, 1200), (150, 1400)]
    shuffled = [points[0], points[3], points[2], points[1]]
    assert freq.f3db(freq.points(log(points)), VDD) == pytest.approx(freq.f3db(freq.points(log(shuffled)), VDD))


@pytest.mark.parametrize("margin, inside", [(1.001, False), (0.999, True)])
def test_swing_just_over_and_just_under_the_drop(margin, inside):
    points = [(10, 1000 * 2), (50, 2 * DOWN * margin)]
    if inside:
        assert freq.f3db(freq.points(log(points)), VDD) <= 50
    else:
        with pytest.raises(freq.FreqError, match="no crossing"):
            freq.f3db(freq.points(log(points)), VDD)


def test_crossing_at_the_last_pair_and_at_the_first():
    first = freq.f3db(freq.points(log([(10, 2000), (20, 1000), (40, 900)])), VDD)
    assert 10 < first < 20
    last = freq.f3db(freq.points(log([(10, 2000), (20, 1990), (40, 1000)])), VDD)
    assert 20 < last < 40


def test_the_first_crossing_counts_where_the_swing_rises_again():
    found = freq.points(log([(10, 2000), (50, 1000), (100, 1900), (200, 900)]))
    assert freq.f3db(found, VDD) < 50


def test_no_crossing_fails():
    with pytest.raises(freq.FreqError, match="no crossing"):
        freq.f3db(freq.points(log([(10, 2000), (100, 1900), (200, 1800)])), VDD)


@pytest.mark.parametrize("swing, fails", [(1649, True), (1651, False)])
def test_10_mhz_swing_just_under_half_of_vdd_fails(swing, fails):
    found = freq.points(log([(10, swing), (200, 100)]))
    if fails:
        with pytest.raises(freq.FreqError, match="under half of VDD"):
            freq.f3db(found, VDD)
    else:
        assert freq.f3db(found, VDD) < 200


def test_first_point_other_than_10_mhz_fails():
    with pytest.raises(freq.FreqError, match="first point"):
        freq.f3db(freq.points(log([(20, 2000), (200, 100)])), VDD)


@pytest.mark.parametrize("text, message", [
    ("freq_point = 0 rate_mhz = 10 swing_mv = 2000\n", "no freq_points"),
    (log([(10, 2000), (200, 100)], count=3), "counts 3 points"),
    (log([(10, 2000), (200, -1000)]), "did not finish"),
    (log([(10, 2000), (200, 100)]).replace("swing_mv = 100", "swing_mv = nan"), "cannot read"),
    (log([(10, 2000)]).replace("freq_point = 0 rate", "freq_point = 0 rat"), "cannot read the point"),
    (log([(10, 2000), (200, 100)]) + "freq_points = 2\n", "cannot read the count"),
])
def test_garbled_logs_fail(text, message):
    with pytest.raises(freq.FreqError, match=message):
        freq.points(text)


def test_main_prints_the_figure_and_fails_without_a_log(tmp_path, capsys, monkeypatch):
    path = tmp_path / "run.log"
    path.write_text(log([(10, 2000), (100, 1600), (200, 1200)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert freq.main([]) == 0
    assert "f3db_mhz = 134.63" in capsys.readouterr().out
    assert freq.main([str(tmp_path / "absent.log")]) == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert freq.main([str(path)]) == 1
    assert "no supply" in capsys.readouterr().err
