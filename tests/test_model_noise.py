import json

import numpy as np
import pytest

from model import loop, noise
from model.fit import Fit, FitError, load

FIT = load("tests/cases/fit_tt_first_cut.json")
BAND, TRIM = 2, 17


def altered(change):
    data = json.loads(open("tests/cases/fit_tt_first_cut.json").read())
    change(data)
    return Fit(data)


def test_reference_floor_passes_in_band_times_n_squared():
    result = noise.phase_noise_by_source(FIT, BAND, 24, TRIM, [3e3])
    assert result["reference"][0] == pytest.approx(-150 + 20 * np.log10(24), abs=0.2)


def test_ring_noise_passes_far_out_and_scales_with_the_carrier():
    result = noise.phase_noise_by_source(FIT, BAND, 24, TRIM, [20e6])
    expected = -92 - 10 * np.log10(1 + 3e5 / 1e6) + 20 * np.log10(1e6 / 20e6) + 10 * np.log10(1 + 3e5 / 20e6)
    assert result["ring"][0] == pytest.approx(expected, abs=0.2)
    lower = noise.phase_noise_by_source(FIT, BAND, 20, TRIM, [20e6])
    assert result["ring"][0] - lower["ring"][0] == pytest.approx(20 * np.log10(24 / 20), abs=0.3)


def test_ring_entry_is_the_whole_noise_at_one_megahertz():
    open_loop = noise.phase_noise_by_source(FIT, BAND, 24, TRIM, [1e6])
    gain = loop.open_loop(FIT, BAND, 24, TRIM, 1e6)
    assert open_loop["ring"][0] - 20 * np.log10(abs(1 / (1 + gain))) == pytest.approx(-92, abs=0.05)


def test_ring_noise_is_suppressed_inside_the_loop():
    result = noise.phase_noise_by_source(FIT, BAND, 24, TRIM, [1e4])
    assert result["ring"][0] < -92 + 20 * np.log10(1e6 / 1e4) - 30


def test_resistor_noise_follows_temperature():
    hot = altered(lambda data: data.update(temp_c=2 * (27 + 273.15) - 273.15))
    cold = noise.phase_noise_by_source(FIT, BAND, 24, TRIM, [1e6])
    warm = noise.phase_noise_by_source(hot, BAND, 24, TRIM, [1e6])
    for source in ("r1", "r3"):
        assert warm[source][0] - cold[source][0] == pytest.approx(3.01, abs=0.01)
    assert warm["ring"][0] == pytest.approx(cold["ring"][0])


def test_modulator_density_matches_the_reference_modulator():
    ratios = loop.fractional_ratios(23.75, 1 << 16)
    phase = 2 * np.pi * np.cumsum(ratios - 23.75)
    window = np.hanning(phase.size)
    spectrum = np.fft.rfft((phase - phase.mean()) * window)
    density = 2 * np.abs(spectrum) ** 2 / (50e6 * np.sum(window ** 2))
    offsets = np.fft.rfftfreq(phase.size, 1 / 50e6)
    for low in (2e6, 8e6, 20e6):
        chosen = (offsets >= low) & (offsets < 1.2 * low)
        expected = noise.modulator_density(offsets[chosen], 50e6)
        assert np.mean(density[chosen]) == pytest.approx(np.mean(expected), rel=0.15)
    assert noise.modulator_density(np.array([50e6 / 6]), 50e6)[0] == pytest.approx(
        (2 * np.pi) ** 2 * 2 / (12 * 50e6))


def test_jitter_adds_the_sources_in_power():
    total = noise.jitter_rms_ps(FIT, BAND, 24, TRIM)
    parts = [noise.jitter_rms_ps(FIT, BAND, 24, TRIM, sources=[name])
             for name in ("ring", "pump", "vtoi", "r1", "r3", "reference")]
    assert total == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-6)
    fractional = noise.jitter_rms_ps(FIT, BAND, 24, TRIM, fractional=True)
    assert fractional > total
    # a silent ring contributes nothing
    quiet = altered(lambda data: data["noise"]["vco"].update(l_1mhz_dbc_hz=-300.0))
    assert noise.jitter_rms_ps(quiet, BAND, 24, TRIM, sources=["ring"]) < 1e-6


def test_missing_noise_or_a_bad_band_fails():
    data = json.loads(open("tests/cases/fit_tt_first_cut.json").read())
    del data["noise"]
    bare = Fit(data, required=())
    with pytest.raises(FitError):
        noise.jitter_rms_ps(bare, BAND, 24, TRIM)
    with pytest.raises(ValueError):
        noise.jitter_rms_ps(FIT, BAND, 24, TRIM, low_hz=1e4, high_hz=40e6)
    with pytest.raises(ValueError):
        noise.phase_noise_by_source(FIT, BAND, 24, TRIM, [0.0, 1e6])


# the V-to-I by budget line, and flicker with its own exponent

LINE_SHARES = {"bias_diodes": 0.5, "tuning_core": 0.3, "fixed_share": 0.2}


def with_lines(data, shares=LINE_SHARES, exponent=1.0):
    """The first cut's pooled V-to-I rewritten as the ring's frequency noise, shared out over the lines."""
    fit = Fit(data)
    kvco = fit.band(BAND).gain(loop.lock_vctrl(fit, BAND, 24))
    offsets = np.geomspace(1e3, 3.2e7, 300)
    vtoi = data["noise"]["vtoi"]
    total = vtoi["vn2_v2_hz"] * (1 + vtoi["flicker_corner_hz"] / offsets) * kvco ** 2
    data["noise"]["vtoi"] = {"slope_vbn_hz_v": 2.25e9, "slope_vbp_hz_v": -1.2e9, "gain_hz_v": kvco,
                             "offsets_hz": list(offsets), "total_hz2_hz": list(total),
                             **{f"{line}_hz2_hz": list(share * total) for line, share in shares.items()}}
    for name in ("vco", "pump"):
        data["noise"][name]["flicker_exponent"] = exponent
    return data


def first_cut_data():
    data = json.loads(open("tests/cases/fit_tt_first_cut.json").read())
    data["noise"]["vco"]["band"] = BAND
    return data


def test_frequency_noise_of_the_lines_matches_the_pooled_density():
    pooled = Fit(first_cut_data())
    lined = Fit(with_lines(first_cut_data()))
    assert lined.has_lines and not pooled.has_lines
    for source in ("ring", "pump", "vtoi"):
        assert noise.jitter_rms_ps(lined, BAND, 24, TRIM, sources=[source]) == pytest.approx(
            noise.jitter_rms_ps(pooled, BAND, 24, TRIM, sources=[source]), rel=1e-3)
    vtoi = noise.jitter_rms_ps(lined, BAND, 24, TRIM, sources=["vtoi"])
    lines = noise.budget_jitter_ps(lined, BAND, 24, TRIM)
    for line, share in LINE_SHARES.items():
        assert lines[line] == pytest.approx(np.sqrt(share) * vtoi, rel=1e-6)
    total = noise.jitter_rms_ps(lined, BAND, 24, TRIM)
    assert np.sqrt(sum(value ** 2 for value in lines.values())) == pytest.approx(total, rel=1e-6)
    assert lines["pump"] == pytest.approx(noise.jitter_rms_ps(lined, BAND, 24, TRIM,
                                                              sources=["pump", "r1", "r3", "reference"]))


def test_a_line_of_twice_the_density_gives_root_two_the_jitter():
    plain = noise.budget_jitter_ps(Fit(with_lines(first_cut_data())), BAND, 24, TRIM)
    doubled = noise.budget_jitter_ps(Fit(with_lines(first_cut_data(), dict(LINE_SHARES, tuning_core=0.6))),
                                     BAND, 24, TRIM)
    assert doubled["tuning_core"] == pytest.approx(np.sqrt(2) * plain["tuning_core"], rel=1e-9)
    assert doubled["bias_diodes"] == pytest.approx(plain["bias_diodes"], rel=1e-9)


def test_a_flatter_flicker_lowers_the_ring_below_one_megahertz_only():
    offsets = [1e5, 1e6]
    pure = noise.phase_noise_by_source(Fit(with_lines(first_cut_data())), BAND, 24, TRIM, offsets)
    kit = noise.phase_noise_by_source(Fit(with_lines(first_cut_data(), exponent=0.89)), BAND, 24, TRIM, offsets)
    assert kit["ring"][1] == pytest.approx(pure["ring"][1], abs=1e-9)
    # ring flicker over white at 100 kHz is fc / 1 MHz (1 MHz / f)^g, with fc = 300 kHz
    expected = 10 * np.log10((1 + 0.3 * 10 ** 0.89) / (1 + 0.3 * 10))
    assert kit["ring"][0] - pure["ring"][0] == pytest.approx(expected, abs=1e-6)


def test_a_pooled_fit_has_no_budget_lines():
    with pytest.raises(FitError, match="by budget line"):
        noise.budget_jitter_ps(FIT, BAND, 24, TRIM)


def test_offsets_outside_the_table_fail():
    lined = Fit(with_lines(first_cut_data()))
    with pytest.raises(FitError, match="covers"):
        noise.phase_noise_by_source(lined, BAND, 24, TRIM, [100.0, 1e6])


@pytest.mark.parametrize("change, message", [
    (lambda vtoi: vtoi.update(slope_vbp_hz_v=1.2e9), "speeding"),
    (lambda vtoi: vtoi.pop("gain_hz_v"), "gain_hz_v"),
    (lambda vtoi: vtoi["tuning_core_hz2_hz"].pop(), "entries, not"),
    (lambda vtoi: vtoi["offsets_hz"].reverse(), "does not ascend"),
    (lambda vtoi: vtoi["fixed_share_hz2_hz"].__setitem__(3, -1.0), "negative"),
])
def test_garbled_lines_fail(change, message):
    data = with_lines(first_cut_data())
    change(data["noise"]["vtoi"])
    with pytest.raises(FitError, match=message):
        Fit(data)


def test_an_exponent_out_of_range_fails():
    data = with_lines(first_cut_data())
    data["noise"]["vco"]["flicker_exponent"] = 2.0
    with pytest.raises(FitError, match="flicker_exponent"):
        Fit(data)
