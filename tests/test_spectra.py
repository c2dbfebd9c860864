import numpy as np
import pytest
from scipy.special import j0, j1

from model.spectra import SpectrumError, resolution_spectrum, searched_from_hz, spread_gain_db, spur, spur_dbc

RATE = 50e6
COUNT = 8192
NEAR_COUNT = 65536
TIME = np.arange(COUNT) / RATE


def tone(amplitude, offset):
    return amplitude * np.sin(2 * np.pi * offset * TIME + 0.3)


def flat(count=6400):
    """Phase of a Zadoff-Chu sequence, whose spectrum is exactly flat over the sample rate."""
    index = np.arange(count)
    return np.pi * index * index / count


def triangle(width, period=1600, periods=4):
    """Phase of a carrier swept down by width and back in a triangle of period samples."""
    index = np.arange(period * periods)
    position = index % period
    frequency = -width * np.minimum(position, period - position) / (period / 2)
    return 2 * np.pi * np.cumsum(frequency) / RATE


def test_a_tone_of_known_level_and_offset():
    level, offset, found = spur(tone(0.02, 1.2345e6), RATE)
    assert found
    assert level == pytest.approx(20 * np.log10(j1(0.02) / j0(0.02)), abs=0.2)
    assert abs(offset) == pytest.approx(1.2345e6, abs=RATE / COUNT)


def test_twice_the_deviation_is_six_db_more():
    assert spur_dbc(tone(0.04, 3.1e6), RATE) - spur_dbc(tone(0.02, 3.1e6), RATE) == pytest.approx(6.02, abs=0.2)


@pytest.mark.parametrize("first, second", [((0.02, 1e6), (0.005, 4e6)), ((0.005, 1e6), (0.02, 4e6))])
def test_the_larger_of_two_spurs_is_reported(first, second):
    level, offset, _ = spur(tone(*first) + tone(*second), RATE)
    larger = max(first, second)
    assert level == pytest.approx(20 * np.log10(larger[0] / 2), abs=0.3)
    assert abs(offset) == pytest.approx(larger[1], abs=RATE / COUNT)


def test_a_tone_is_found_in_noise_and_noise_alone_gives_a_bound():
    noise = np.random.default_rng(5).normal(0.0, 1e-3, COUNT)
    level, offset, found = spur(tone(0.01, 2.5e6) + noise, RATE)
    assert found and level == pytest.approx(20 * np.log10(0.005), abs=0.3)
    assert abs(offset) == pytest.approx(2.5e6, abs=RATE / COUNT)
    # white phase noise of variance s^2 puts s^2 / COUNT in each bin, five bins to a lobe, and the
    # bound is the running floor's highest point, a little above its mean
    bound, _, found = spur(noise, RATE)
    assert not found
    assert 0 < bound - 10 * np.log10(6 * 5 * 1e-6 / COUNT) < 2.5


def test_the_search_starts_nearer_the_carrier_in_a_longer_record():
    assert searched_from_hz(NEAR_COUNT, RATE) == pytest.approx(6866, abs=1)
    assert searched_from_hz(COUNT, RATE) == pytest.approx(54932, abs=1)


@pytest.mark.parametrize("offset", [10.5e3, 15e3, 19.5e3])
def test_a_line_near_the_carrier_is_found_in_the_long_record_only(offset):
    # -46 dBc in white phase noise near -100 dBc a lobe, as a near-integer word's first line
    time = np.arange(NEAR_COUNT) / RATE
    phase = 0.01 * np.sin(2 * np.pi * offset * time + 0.3) + np.random.default_rng(11).normal(0.0, 1e-3, NEAR_COUNT)
    level, found_at, found = spur(phase, RATE)
    assert found
    assert level == pytest.approx(20 * np.log10(0.005), abs=0.3)
    assert abs(found_at) == pytest.approx(offset, abs=RATE / NEAR_COUNT)
    # the short record's search starts beyond the line, so what it reports is far below it
    level, found_at, _ = spur(phase[:COUNT], RATE)
    assert abs(found_at) >= searched_from_hz(COUNT, RATE)
    assert level < 20 * np.log10(0.005) - 20


def test_a_frequency_offset_does_not_move_the_answer():
    ramp = 2 * np.pi * 37e3 * TIME
    assert spur_dbc(tone(0.02, 2e6) + ramp, RATE) == pytest.approx(spur_dbc(tone(0.02, 2e6), RATE), abs=0.05)


def test_a_flat_spread_of_known_width():
    assert spread_gain_db(flat(), 3e6) == pytest.approx(10 * np.log10(3e6 / 1e5), abs=0.1)
    assert spread_gain_db(flat(), 6e6) == pytest.approx(10 * np.log10(6e6 / 1e5), abs=0.1)
    assert spread_gain_db(flat(), 6e6, rbw_hz=2e5) == pytest.approx(10 * np.log10(6e6 / 2e5), abs=0.1)
    assert spread_gain_db(np.zeros(6400), RATE) == pytest.approx(0.0, abs=0.01)


def test_a_triangle_spread_loses_to_its_turning_points():
    # the sweep's two visits of each frequency add coherently near the turning points
    gain = spread_gain_db(triangle(3e6), RATE)
    assert 10 < gain < 10 * np.log10(3e6 / 1e5) - 1
    assert spread_gain_db(triangle(6e6), RATE) - gain == pytest.approx(3.0, abs=0.8)


@pytest.mark.parametrize("phase", [
    np.full(COUNT, np.nan),
    np.zeros((2, COUNT)),
    np.zeros(10),
    ["a"] * 100,
])
def test_garbled_phase_fails(phase):
    with pytest.raises(SpectrumError):
        spur_dbc(phase, RATE)
    with pytest.raises(SpectrumError):
        spread_gain_db(phase, RATE)


def test_bad_rates_fail():
    with pytest.raises(SpectrumError):
        spur_dbc(np.zeros(COUNT), 0.0)
    with pytest.raises(SpectrumError):
        spread_gain_db(np.zeros(200), RATE)


def test_resolution_spectrum_puts_a_down_spread_below_the_carrier():
    offsets, shares = resolution_spectrum(triangle(3e6), RATE)
    assert np.all(np.diff(offsets) > 0)
    weighted = np.sum(offsets * shares) / np.sum(shares)
    assert weighted == pytest.approx(-1.5e6, rel=0.05)
    assert np.max(shares[offsets > 0.2e6]) < 1e-3 and np.max(shares[offsets < -3.2e6]) < 1e-3


def test_resolution_spectrum_of_a_flat_spread_and_of_a_pure_carrier():
    _, shares = resolution_spectrum(flat(), 3e6)
    assert shares == pytest.approx(np.full(shares.size, 1e5 / 3e6), rel=0.02)
    offsets, shares = resolution_spectrum(2 * np.pi * 0.5e6 * np.arange(6400) / RATE, RATE)
    assert shares[np.argmin(np.abs(offsets - 0.5e6))] == pytest.approx(1.0)
    assert np.all(shares[np.abs(offsets - 0.5e6) > 1e5] < 1e-20)
