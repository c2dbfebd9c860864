import math

import numpy as np
import pytest
from scipy.linalg import expm

from model import loop, measure, trim_law
from model.filter import state_matrices
from model.fit import FitError, load

FIT = load("tests/cases/fit_tt_first_cut.json")
PERIOD = FIT.reference_period_s


def brute_force(fit, band, ratio, cycles, step_s, step_cycle, points=1000):
    """Fixed-step integration of the same loop, for comparison with the event-driven model."""
    a, b = state_matrices(fit.filter)
    augmented = np.zeros((4, 4))
    augmented[:3, :3], augmented[:3, 3] = a, b
    exact = expm(augmented * PERIOD / points)
    hold, drive = exact[:3, :3], exact[:3, 3]
    tuning = fit.band(band)
    state = np.full(3, loop.lock_vctrl(fit, band, ratio))
    phase, time, detector, target, next_ref = 0.0, 0.0, 0, ratio, 1
    divided, reference = [0.0], [0.0]
    while next_ref < cycles:
        after = hold @ state + drive * fit.icp(17) * detector
        then = phase + 0.5 * (tuning.frequency(state[2]) + tuning.frequency(after[2])) * PERIOD / points
        stop = time + PERIOD / points
        edge = next_ref * PERIOD + (step_s if next_ref >= step_cycle else 0.0)
        events = [(edge, 1)] if stop >= edge else []
        if then >= target:
            events.append((time + (target - phase) / (then - phase) * PERIOD / points, -1))
        for moment, kind in sorted(events):
            (reference if kind == 1 else divided).append(moment)
            detector = 0 if detector == -kind else (kind if detector == 0 else detector)
            next_ref += kind == 1
            target += ratio if kind == -1 else 0
        state, phase, time = after, then, stop
    count = min(len(divided), len(reference))
    return np.array(divided[:count]) - np.array(reference[:count])


def test_event_model_matches_fixed_step_integration():
    cycles, step_cycle = 70, 10
    expected = brute_force(FIT, 2, 24, cycles, 1e-9, step_cycle)
    run = loop.simulate(FIT, 2, 17, np.full(cycles, 24), cycles, loop.lock_vctrl(FIT, 2, 24),
                        step_s=1e-9, step_cycle=step_cycle)
    error = (run["fb_s"] - run["ref_s"])[0][:expected.size]
    assert error[step_cycle] == pytest.approx(-1e-9, abs=5e-12)
    assert np.max(np.abs(error - expected)) < 15e-12


def test_bandwidth_follows_the_hand_estimate():
    band, vctrl = loop.operating_point(FIT, 23.75)
    bw, pm = loop.bandwidth_phase_margin(FIT, band, 23.75, 17)
    # above the zero and below the C2 pole the loop is Icp R1 Kvco / (2 pi N f)
    estimate = FIT.icp(17) * FIT.filter["r1_ohm"] * FIT.band(band).gain(vctrl) / (2 * math.pi * 23.75)
    assert bw == pytest.approx(estimate, rel=0.15)
    assert 50 < pm < 70
    double, _ = loop.bandwidth_phase_margin(FIT, band, 23.75, 17, pump_a=2 * FIT.icp(17))
    assert 1.6 < double / bw < 2.1


def test_sampling_delay_costs_phase_margin():
    band, _ = loop.operating_point(FIT, 18.5)
    bw, pm = loop.bandwidth_phase_margin(FIT, band, 18.5, 17)
    delay = math.degrees(math.pi * bw * PERIOD)
    open_loop = loop.open_loop(FIT, band, 18.5, 17, bw) / np.exp(-1j * math.pi * bw * PERIOD)
    assert pm == pytest.approx(180 + math.degrees(np.angle(open_loop)) - delay, abs=0.01)


def test_operating_point_picks_the_nearest_band():
    for ratio in (12.0, 18.5, 23.75):
        band, vctrl = loop.operating_point(FIT, ratio)
        middles = {code: abs(FIT.band(code).frequency(0.85) - ratio * 50e6) for code in FIT.bands}
        assert band == min(middles, key=middles.get)
        assert FIT.band(band).frequency(vctrl) == pytest.approx(ratio * 50e6, rel=1e-6)
    with pytest.raises(FitError):
        loop.lock_vctrl(FIT, 0, 12.0)


def test_trim_follows_the_gain_counts():
    low, high = loop.gain_counts(FIT, 2, 23.75)
    expected = [math.floor(256 * FIT.band(2).frequency(v) / (23.75 * 50e6)) for v in (0.45, 1.25)]
    assert (low, high) == tuple(expected)
    assert loop.trim_for(FIT, 2, 23.75) == trim_law.trim_code(low, high)
    # the same band at a lower ratio has a larger count difference, so it needs less current
    assert loop.trim_for(FIT, 2, 20.0)[0] < loop.trim_for(FIT, 2, 23.75)[0]


def test_step_response_settles_and_moves_with_the_step():
    results = [loop.step_response(FIT, 2, 23.75, 17, step, 60, 200) for step in (2e-9, -2e-9)]
    for result, step in zip(results, (2e-9, -2e-9)):
        assert result["error_s"][60] == pytest.approx(-step, rel=0.05)
        assert 0.5 < result["settle_us"] < 3.0
        assert 5 < result["overshoot_pct"] < 40
    assert results[0]["settle_us"] == pytest.approx(results[1]["settle_us"], rel=0.1)


def test_pull_in_from_a_park_voltage_slips_cycles_and_locks():
    run = loop.simulate(FIT, 2, 17, np.full(700, 24), 600, 0.45)
    error = (run["fb_s"] - run["ref_s"])[0]
    error = error[np.isfinite(error)]
    slipped = round(error[-1] / PERIOD)
    assert slipped >= 2
    assert measure.lock_run(error - slipped * PERIOD, 50e-12, 100) > 100
    assert abs(error[-1] - slipped * PERIOD) < 20e-12


def test_ratio_sequences_average_to_the_word():
    assert np.mean(loop.fractional_ratios(23.75, 4096)) == pytest.approx(23.75, abs=1e-3)
    spread = loop.spread_ratios(20.0, 3200)
    cycle = np.arange(3200) % 1600
    triangle = 20.0 * (1 - 0.005 * np.minimum(cycle, 1600 - cycle) / 800)
    assert np.max(np.abs(np.cumsum(spread) - np.cumsum(triangle))) < 8


def test_residual_is_the_modulators_noise_through_the_loop():
    residual = loop.residual_rms_ps(FIT, 2, 23.75, 17, 300)
    assert 5 < residual < 60
    assert loop.residual_rms_ps(FIT, 2, 23.75, 17, 300, seed=3) == pytest.approx(residual, rel=0.3)


def test_sampling_gain_is_the_sampled_over_the_continuous_loop():
    gains = loop.sampling_gain(FIT, [1e4, 20e6, 25e6])
    assert gains[0] == pytest.approx(1.0, abs=1e-4)
    assert 1.2 < gains[1] < gains[2] < 3.0
    # near half the reference the sampled loop gain is the folded sum of the continuous one
    folded = sum(loop.open_loop(FIT, 2, 24, 17, 25e6 + m * 50e6) / np.exp(-1j * np.pi * (25e6 + m * 50e6) * PERIOD)
                 for m in range(-40, 40))
    continuous = abs(loop.open_loop(FIT, 2, 24, 17, 25e6))
    assert gains[2] == pytest.approx(abs(folded) / continuous, rel=0.1)


def test_continuous_phase_keeps_low_offsets_and_trims_high_ones():
    index = np.arange(4096)
    slow = 0.01 * np.sin(2 * np.pi * 64 * index / index.size) + 1e-4 * index
    fast = 0.01 * np.sin(2 * np.pi * 2000 * index / index.size)
    assert np.allclose(loop.continuous_phase(slow, FIT)[0], slow, atol=1e-4)
    trimmed = loop.continuous_phase(fast, FIT)[0]
    ratio = np.std(trimmed) / np.std(fast)
    assert ratio == pytest.approx(1 / loop.sampling_gain(FIT, 2000 / index.size * 50e6), rel=0.01)


def test_many_words_at_once_follow_the_reference_modulator():
    ndivs = [12 + 1 / (1 << 18), 17.3125, 23.75, 24 - 3 / (1 << 18), 19.0]
    together = loop.many_fractional_ratios(ndivs, 3000, seed=5)
    for row, ndiv in zip(together, ndivs):
        assert list(row) == list(loop.fractional_ratios(ndiv, 3000, seed=5))


def test_a_run_without_divided_edges_keeps_the_same_records():
    ratios = loop.many_fractional_ratios([23.75, 18.25], 301)
    start = [loop.lock_vctrl(FIT, 2, 23.75), loop.lock_vctrl(FIT, 4, 18.25)]
    whole = loop.simulate(FIT, [2, 4], [17, 15], ratios, 300, start)
    lean = loop.simulate(FIT, [2, 4], [17, 15], ratios, 300, start, divided=False)
    assert "fb_s" in whole and "fb_s" not in lean
    for name in ("ref_s", "phase_cycles"):
        assert np.array_equal(whole[name], lean[name])
