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
