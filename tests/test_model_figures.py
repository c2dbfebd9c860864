import json

import pytest

from model import figures, mash
from model.fit import DYNAMICS, load

FIRST_CUT = "tests/cases/fit_tt_first_cut.json"


@pytest.mark.parametrize("values, worst", [
    ([0.8e6, 1.25e6], 1.25e6), ([1.25e6, 0.8e6], 1.25e6),
    ([1.1e6, 0.75e6], 0.75e6), ([0.75e6, 1.1e6], 0.75e6),
])
def test_worst_bandwidth_is_farthest_from_the_centre(values, worst):
    assert figures.worst_bandwidth(values) == worst


@pytest.mark.parametrize("values", [[55.0, 61.0], [61.0, 55.0]])
def test_worst_margin_is_the_smallest(values):
    assert figures.worst_margin(values) == 55.0


def test_spur_words_cover_near_integer_words_at_every_integer_part():
    words = figures.spur_words()
    unit = 1 << mash.WIDTH
    assert len(words) == len(set(words)) == 1000
    assert all(12 * unit < word < 24 * unit and word % unit for word in words)
    for integer in range(12, 24):
        assert integer * unit + 1 in words and (integer + 1) * unit - 1 in words


def reduce_sweeps(monkeypatch, ratios=(12.0, 18.5, 24.0), words=12, cycles=2048):
    monkeypatch.setattr(figures, "RATIOS", list(ratios))
    monkeypatch.setattr(figures, "SPUR_WORDS", words)
    monkeypatch.setattr(figures, "SPUR_CYCLES", cycles)
    monkeypatch.setattr(figures, "NEAR_CYCLES", 4 * cycles)
    monkeypatch.setattr(figures, "SPREAD_CARRIERS_HZ", (0.604e9, 1.2e9))
    monkeypatch.setattr(figures, "SPREAD_PERIODS", 2)
    monkeypatch.setattr(figures, "SPREAD_SETTLE", 200)


def test_reduced_figures_of_the_first_cut(monkeypatch):
    reduce_sweeps(monkeypatch)
    result = figures.corner_figures(json.loads(open(FIRST_CUT).read()))
    assert 55 < result["pm_deg"] < 65
    assert 0.9 < result["bw_mhz"] < 1.1
    assert 5 < result["jitter_int_ps"] < result["jitter_frac_ps"] < 30
    assert -60 < result["spur_frac_dbc"] < -30
    assert 11 < result["spread_gain_db"] < 14
    assert result["spread_gain_ndiv"] == pytest.approx(12.08, abs=1e-5)
    assert result["ref_spur_dbc"] == figures.NO_SPUR_DBC


def test_command_fails_on_a_garbled_or_missing_fit(tmp_path, capsys):
    data = json.loads(open(FIRST_CUT).read())
    del data["filter"]
    garbled = tmp_path / "fit.json"
    garbled.write_text(json.dumps(data))
    assert figures.main([str(garbled)]) == 1
    assert "filter" in capsys.readouterr().err
    assert figures.main([str(tmp_path / "absent.json")]) == 1
    assert figures.main([]) == 2


def test_near_integer_words_are_those_the_short_record_cannot_see():
    unit = 1 << mash.WIDTH
    # 352 / 2^18 puts the first line 11 bins out in 8,192 cycles, the search's edge plus a lobe
    assert figures.near_integer(18 * unit + 1) and figures.near_integer(19 * unit - 262)
    assert figures.near_integer(18 * unit + 351) and not figures.near_integer(18 * unit + 352)
    assert not figures.near_integer(18 * unit + unit // 2 + 3)
    near = [word for word in figures.spur_words() if figures.near_integer(word)]
    assert len(near) == 121
    for integer in range(12, 24):
        assert {integer * unit + step for step in (1, 3, 7, 64, 262)} <= set(near)


def test_every_word_of_every_mode_has_one_record():
    words, tasks, places = figures.spur_sweep(list(figures.SPUR_MODES))
    seen = {}
    for (function, (rows, settle, cycles)), place in zip(tasks, places):
        assert function is figures.spur_levels and settle == figures.SPUR_SETTLE
        assert len(rows) <= figures.TASK_ROWS and len(rows) * cycles <= figures.TASK_SAMPLES
        for (word, order, dither), (mode, index, record) in zip(rows, place):
            assert word == words[index] and (order, dither) == figures.SPUR_MODES[mode] and record == cycles
            seen[mode, index] = cycles
    assert len(seen) == 3 * len(words)
    for (mode, index), cycles in seen.items():
        assert cycles == (figures.NEAR_CYCLES if figures.near_integer(words[index]) else figures.SPUR_CYCLES)


def test_the_largest_spur_is_a_line_or_a_bound_with_the_nearest_offset_searched():
    words = [18 << mash.WIDTH | 64, 18 << mash.WIDTH | 99999, 19 << mash.WIDTH | 12345]
    places = [[("", 0, figures.NEAR_CYCLES)], [("", 1, figures.SPUR_CYCLES), ("", 2, figures.SPUR_CYCLES)]]
    results = [[(-47.0, -12.2e3, True)], [(-40.0, 14e6, False), (-42.0, 3e6, True)]]
    result = figures.spur_figures(words, places, results, 50e6)[""]
    assert result["spur_frac_dbc"] == -40.0 and result["spur_frac_is_line"] == 0
    assert result["spur_frac_ndiv"] == words[1] / (1 << mash.WIDTH)
    assert result["spur_frac_offset_khz"] == pytest.approx(14e3)
    assert result["spur_frac_line_dbc"] == -42.0
    assert result["spur_frac_nearest_khz"] == pytest.approx(9 * 50e6 / 65536 / 1e3)
    results = [[(-47.0, -12.2e3, False)], [(-50.0, 14e6, False), (-52.0, 3e6, False)]]
    result = figures.spur_figures(words, places, results, 50e6)[""]
    assert result["spur_frac_dbc"] == -47.0 and result["spur_frac_line_dbc"] == figures.NO_SPUR_DBC


def test_the_figures_do_not_depend_on_the_worker_count(monkeypatch):
    fit = load(FIRST_CUT)
    monkeypatch.setattr(figures, "SPUR_WORDS", 16)
    monkeypatch.setattr(figures, "SPUR_CYCLES", 512)
    monkeypatch.setattr(figures, "NEAR_CYCLES", 2048)
    monkeypatch.setattr(figures, "SPREAD_PERIODS", 2)
    monkeypatch.setattr(figures, "SPREAD_SETTLE", 200)
    monkeypatch.setattr(figures, "TASK_SAMPLES", 8 * 1024)
    assert any(figures.near_integer(word) for word in figures.spur_words())
    assert len(figures.spur_sweep(["", "_order3"])[1]) > 2
    alone = figures.sweep_figures(fit, ["", "_order3"], False, 1)
    assert alone == figures.sweep_figures(fit, ["", "_order3"], False, 2)


def test_sweeps_of_a_fit_without_noise_give_the_same_corner_figures(monkeypatch):
    reduce_sweeps(monkeypatch, ratios=(12.0, 24.0), words=8, cycles=512)
    data = json.loads(open(FIRST_CUT).read())
    dynamics = load(FIRST_CUT, required=DYNAMICS)
    dynamics.noise = None
    sweeps = figures.sweep_figures(dynamics, list(figures.SPUR_MODES), True, 1)
    assert figures.corner_figures(data, sweeps=sweeps) == figures.corner_figures(data, workers=1)
