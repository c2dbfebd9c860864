import json

import pytest

from model import figures, mash
from model.fit import load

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


def test_reduced_figures_of_the_first_cut(monkeypatch):
    monkeypatch.setattr(figures, "RATIOS", [12.0, 18.5, 24.0])
    monkeypatch.setattr(figures, "SPUR_WORDS", 12)
    monkeypatch.setattr(figures, "SPUR_CYCLES", 2048)
    monkeypatch.setattr(figures, "SPREAD_CARRIERS_HZ", (0.604e9, 1.2e9))
    monkeypatch.setattr(figures, "SPREAD_PERIODS", 2)
    monkeypatch.setattr(figures, "SPREAD_SETTLE", 200)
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
