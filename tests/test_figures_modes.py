import json
import math

import numpy as np
import pytest

from model import figures, mash, noise
from model.fit import load

FIRST_CUT = "tests/cases/fit_tt_first_cut.json"


@pytest.fixture(scope="module")
def fit():
    return load(FIRST_CUT)


@pytest.fixture(scope="module")
def top(fit):
    band, trim = figures.choice(fit, figures.TOP_RATIO)
    return band, figures.TOP_RATIO, trim


def test_fourth_order_jitter_is_the_models_fractional_jitter(fit, top):
    wanted = noise.jitter_rms_ps(fit, *top, fractional=True)
    assert figures.fractional_jitter_ps(fit, *top) == pytest.approx(wanted, rel=1e-9)


def wide_open(monkeypatch):
    # a loop that passes the divider's phase unchanged at every offset
    monkeypatch.setattr(figures.loop, "open_loop", lambda *arguments: np.full(noise.JITTER_POINTS, 1e12))


def test_modulator_jitter_of_a_first_difference_by_hand(fit, top, monkeypatch):
    # order 2 shapes by 4 sin^2, whose integral is 2 f - fref sin(2 pi f / fref) / pi
    wide_open(monkeypatch)
    low, high, reference = 1e4, 25e6, fit.reference_hz
    def integral(f):
        return 2 * f - reference * math.sin(2 * math.pi * f / reference) / math.pi
    variance = (2 * math.pi) ** 2 * 2 / (12 * reference) * (integral(high) - integral(low))
    wanted = math.sqrt(variance) / (2 * math.pi * top[1] * reference) * 1e12
    assert figures.modulator_jitter_ps(fit, *top, order=2) == pytest.approx(wanted, rel=1e-4)


def test_dither_jitter_by_hand(fit, top, monkeypatch):
    # the dither's phase density goes as 1 / (4 sin^2), whose integral is -fref cot(pi f / fref) / (4 pi)
    wide_open(monkeypatch)
    low, high, reference = 1e4, 25e6, fit.reference_hz
    def integral(f):
        return -reference / (4 * math.pi * math.tan(math.pi * f / reference))
    added = ((2 * math.pi) ** 2 * 2 * 0.25 / (reference * 4.0 ** 18) * (integral(high) - integral(low)))
    plain = figures.modulator_jitter_ps(fit, *top, order=4)
    dithered = figures.modulator_jitter_ps(fit, *top, order=4, dither=True)
    scale = (2 * math.pi * top[1] * reference / 1e12) ** 2
    assert (dithered ** 2 - plain ** 2) * scale == pytest.approx(added, rel=2e-3)


def test_third_order_moves_the_modulators_jitter(fit, top):
    third = figures.modulator_jitter_ps(fit, *top, order=3)
    fourth = figures.modulator_jitter_ps(fit, *top, order=4)
    assert third != pytest.approx(fourth, rel=0.05)
    assert figures.fractional_jitter_ps(fit, *top, order=3) == pytest.approx(
        math.hypot(noise.jitter_rms_ps(fit, *top), third), rel=1e-12)


@pytest.fixture(scope="module")
def reduced(fit):
    patch = pytest.MonkeyPatch()
    patch.setattr(figures, "SPUR_WORDS", 12)
    patch.setattr(figures, "SPUR_CYCLES", 2048)
    patch.setattr(figures, "NEAR_CYCLES", 8192)
    patch.setattr(figures, "SPREAD_PERIODS", 2)
    patch.setattr(figures, "SPREAD_SETTLE", 200)
    result = figures.mode_figures(fit)
    down = figures.spread_phases(fit, figures.carrier_ratios(fit, [0.604e9, 0.9e9]))
    down = [figures.spectra.spread_gain_db(row, fit.reference_hz) for row in down]
    patch.undo()
    return result, down


def test_mode_figures_of_the_first_cut(reduced):
    result, _ = reduced
    assert result["cycle_order3"] == 524288
    assert -60 < result["spur_frac_dither_dbc"] < -30 and -60 < result["spur_frac_order3_dbc"] < -30
    assert 5 < result["jitter_frac_order3_ps"] < 30 and 5 < result["jitter_frac_dither_ps"] < 30
    assert result["spread_gain_centre_1p2_db"] is None


def test_centre_spread_gains_as_much_as_down_spread(reduced):
    # the same triangle half its depth higher; its lines fall on other bins of the
    # short record, which moves the gain by up to 0.7 dB
    result, down = reduced
    centre = [result["spread_gain_centre_0p604_db"], result["spread_gain_centre_0p9_db"]]
    assert centre == pytest.approx(down, abs=1.0)
    assert all(11 < gain < 15 for gain in centre)


def test_centre_ratios_follow_the_centre_profile():
    ratios = figures.centre_ratios(18.0, 4000)
    word = mash.ndiv_word(18.0)
    assert ratios == mash.profile_ratios(word, 29, 4000, centre=True)


def test_command_notes_an_illegal_carrier(tmp_path, monkeypatch, capsys):
    data = json.loads(open(FIRST_CUT).read())
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    monkeypatch.setattr(figures, "corner_figures",
                        lambda fit, workers: {"cycle_order3": 524288, "spread_gain_centre_1p2_db": None})
    assert figures.main([str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "cycle_order3 = 524288"
    assert printed[1].startswith("note: spread_gain_centre_1p2_db is not given")
    monkeypatch.setattr(figures, "corner_figures", lambda fit, workers: {"spur_frac_order3_dbc": math.nan})
    assert figures.main([str(path)]) == 1
