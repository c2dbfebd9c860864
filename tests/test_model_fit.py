import json

import numpy as np
import pytest

from model import fit as fitfile
from model.first_cut import first_cut

FIRST_CUT = "tests/cases/fit_tt_first_cut.json"


def written(tmp_path, data):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    return path


def test_first_cut_loads_and_matches_its_generator():
    fit = fitfile.load(FIRST_CUT)
    assert fit.corner == "tt"
    assert fit.icp(17) == pytest.approx(30e-6)
    assert fit.icp(0) == pytest.approx(30e-6 * 17 / 49 * (49 / 17) ** (14 / 31))
    assert fit.icp(31) / fit.icp(0) == pytest.approx(49 / 17)
    stored = json.loads(open(FIRST_CUT).read())
    assert stored == json.loads(json.dumps(first_cut("tests/cases/tuning_tt_first_cut.csv")))


def test_tuning_follows_the_measured_points():
    band = fitfile.load(FIRST_CUT).band(2)
    assert band.frequency(0.85) == pytest.approx(1.16435e9, rel=1e-5)
    assert band.frequency(1.25) == pytest.approx(1.32616e9, rel=1e-5)
    slope = (band.frequency(0.86) - band.frequency(0.84)) / 0.02
    assert band.gain(0.85) == pytest.approx(slope, rel=0.02)
    assert 0.3e9 < band.gain(0.85) < 0.5e9
    assert band.vctrl_for(1.1875e9) == pytest.approx(0.9, abs=0.05)
    with pytest.raises(fitfile.FitError):
        band.vctrl_for(3e9)


def test_charge_scales_with_trim_and_goes_on_beyond_the_curve():
    fit = fitfile.load(FIRST_CUT)
    assert fit.charge(1e-9, 17) == pytest.approx(30e-15)
    assert fit.charge(-1e-9, 17) == pytest.approx(-30e-15)
    assert fit.charge(1e-9, 31) == pytest.approx(fit.icp(31) * 1e-9)
    assert fit.charge(30e-9, 17) == pytest.approx(30e-6 * 30e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(fitfile.FitError, match="cannot read"):
        fitfile.load(tmp_path / "absent.json")


def test_bad_json_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(fitfile.FitError, match="not valid JSON"):
        fitfile.load(path)


def garble(data, change):
    data = json.loads(json.dumps(data))
    change(data)
    return data


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("filter"), "no key 'filter'"),
    (lambda d: d["pump"].pop("leak_a"), "no key 'leak_a'"),
    (lambda d: d["pump"]["icp_a"].pop(), "31 entries"),
    (lambda d: d["bands"][3]["freq_hz"].pop(), "entries, not"),
    (lambda d: d["filter"].update(c1_f=-1.0), "positive"),
    (lambda d: d["detector"].update(reset_delay_s="fast"), "not a number"),
    (lambda d: d["bands"][0]["vctrl_v"].reverse(), "does not ascend"),
    (lambda d: d["bands"][1].update(band=0), "appears twice"),
    (lambda d: d["pump"].update(charge_trim=40), "whole number"),
    (lambda d: d["noise"]["vco"].pop("l_1mhz_dbc_hz"), "l_1mhz_dbc_hz"),
])
def test_garbled_fit_fails(tmp_path, change, message):
    data = garble(json.loads(open(FIRST_CUT).read()), change)
    with pytest.raises(fitfile.FitError, match=message):
        fitfile.load(written(tmp_path, data))


def test_non_finite_number_fails(tmp_path):
    text = open(FIRST_CUT).read().replace('"vdd": 1.8', '"vdd": NaN')
    path = tmp_path / "fit.json"
    path.write_text(text)
    with pytest.raises(fitfile.FitError, match="not finite"):
        fitfile.load(path)


def test_a_partial_fit_loads_when_asked_for_its_dynamics_only(tmp_path):
    data = json.loads(open(FIRST_CUT).read())
    del data["noise"], data["divider"]
    with pytest.raises(fitfile.FitError):
        fitfile.load(written(tmp_path, data))
    fit = fitfile.load(written(tmp_path, data), fitfile.DYNAMICS)
    assert fit.noise is None and np.isfinite(fit.icp(17))
