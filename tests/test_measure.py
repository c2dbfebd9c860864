import numpy as np
import pytest

from model.measure import (MeasureError, align, average_power, correction_signs, counts_between, crossings,
                           frequency_fit, lock_run, phase_crossings, phase_errors, quantisation_phase,
                           sample_bus, step_response)


def sine(frequency, stop, points):
    time = np.linspace(0.0, stop, points)
    return time, np.sin(2 * np.pi * frequency * time)


# edges

def test_crossings_of_a_sine():
    time, value = sine(1e9, 10e-9, 2001)
    rises = crossings(time, value, 0.0, "rise")
    falls = crossings(time, value, 0.0, "fall")
    assert np.allclose(rises, np.arange(1, 10) * 1e-9, atol=1e-14)
    assert np.allclose(falls, np.arange(10) * 1e-9 + 0.5e-9, atol=1e-14)


def test_crossings_interpolate_between_samples():
    rises = crossings([0.0, 1.0, 2.0], [0.0, 0.0, 1.0], 0.75)
    assert rises == pytest.approx([1.75])
    falls = crossings([0.0, 1.0, 2.0], [1.0, 1.0, 0.0], 0.75, "fall")
    assert falls == pytest.approx([1.25])


def test_hysteresis_counts_a_ringing_edge_once():
    time = np.arange(8.0)
    value = np.array([0.0, 1.0, 0.45, 1.0, 1.0, 0.0, 0.0, 1.0])
    assert crossings(time, value, 0.5, "rise").size == 3
    assert crossings(time, value, 0.5, "rise", hysteresis=0.1) == pytest.approx([0.5, 6.5])


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([], []),
    ([0.0, 1.0], ["low", "high"]),
])
def test_crossings_reject_garbled_waveforms(time, value):
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5)


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_phase_crossings_of_a_ramp():
    time = np.array([0.0, 1e-9, 3e-9])
    phase = np.array([0.5, 1.5, 5.5])
    assert phase_crossings(time, phase) == pytest.approx([0.5e-9, 1.25e-9, 1.75e-9, 2.25e-9, 2.75e-9])


def test_phase_crossings_reject_a_phase_running_backwards():
    with pytest.raises(MeasureError):
        phase_crossings([0.0, 1.0, 2.0], [0.0, 2.0, 1.5])


# divider periods and the ratio bus

def test_counts_between_divider_edges():
    clock = np.arange(100) * 1.0
    divided = np.array([3.1, 8.1, 15.1, 20.1])
    assert list(counts_between(divided, clock, 0.5)) == [5, 7, 5]
    assert list(counts_between(divided[::-1][::-1], clock, 0.0)) == [5, 7, 5]


def test_sample_bus_reads_most_significant_first():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    high = [0.0, 0.0, 1.8, 1.8]
    low = [1.8, 1.8, 0.0, 0.0]
    assert list(sample_bus(time, [high, low], [0.5, 2.5], 0.9)) == [1, 2]
    assert list(sample_bus(time, [low, high], [0.5, 2.5], 0.9)) == [2, 1]


def test_sample_bus_rejects_a_bit_between_levels():
    with pytest.raises(MeasureError):
        sample_bus([0.0, 1.0], [[0.0, 1.8]], [0.5], 0.9)
    with pytest.raises(MeasureError):
        sample_bus([0.0, 1.0], [[0.0, 1.8]], [2.0], 0.9)


# pipeline offset

def test_align_finds_the_offset_in_either_direction():
    sequence = np.array([23, 25, 20, 27, 22, 24, 26, 21, 23, 24, 25, 19, 28, 23, 22, 24])
    assert align(sequence, sequence[1:]) == (1, 0)
    assert align(sequence[1:], sequence) == (-1, 0)


def test_align_counts_the_misses():
    sequence = np.array([23, 25, 20, 27, 22, 24, 26, 21, 23, 24, 25, 19, 28, 23, 22, 24])
    counted = sequence[2:].copy()
    counted[5] = 30
    assert align(sequence, counted) == (2, 1)


def test_align_rejects_a_short_sequence():
    with pytest.raises(MeasureError):
        align([23, 24], [23, 24])


# phase error

def test_quantisation_phase_is_the_running_sum():
    phase = quantisation_phase([24, 23, 25, 23], 23.75, 1e-9)
    assert phase == pytest.approx([0.0, 0.25e-9, -0.5e-9, 0.75e-9, 0.0])


def test_quantisation_phase_takes_out_the_modulator():
    period = 20e-9 / 23.75
    ratios = np.array([24, 23, 25, 22, 24, 24, 23, 25, 22, 26, 23, 24])
    divided = 3e-9 + period * np.concatenate(([0], np.cumsum(ratios)))
    reference = np.arange(divided.size) * 20e-9
    error, first = phase_errors(reference, divided)
    corrected = error - quantisation_phase(ratios, 23.75, period)
    assert first == 0
    assert np.ptp(error) > 1e-9
    assert corrected == pytest.approx(np.full(divided.size, 3e-9), abs=1e-15)


def test_phase_errors_sign_and_pairing():
    reference = np.arange(10) * 20e-9 + 40e-9
    divided = np.arange(12) * 20e-9 + 2e-9
    error, first = phase_errors(reference, divided)
    assert first == 2
    assert error == pytest.approx(np.full(10, 2e-9))
    error, _ = phase_errors(divided[2:], reference)
    assert error == pytest.approx(np.full(10, -2e-9))


def test_phase_errors_keep_a_slipped_cycle():
    reference = np.arange(6) * 20.0
    divided = np.array([1.0, 21.0, 61.0, 81.0, 101.0, 121.0])
    error, _ = phase_errors(reference, divided)
    assert error == pytest.approx([1.0, 1.0, 21.0, 21.0, 21.0, 21.0])


# lock

def test_lock_run_counts_back_from_the_end():
    error = np.concatenate((np.full(20, 1e-9), np.full(150, 10e-12), np.full(150, -10e-12)))
    assert lock_run(error, 50e-12, 100) == 300
    error = np.concatenate((np.full(150, 10e-12), np.full(20, 1e-9), np.full(120, -10e-12)))
    assert lock_run(error, 50e-12, 100) == 120
    error = np.concatenate((np.full(120, -10e-12), np.full(20, 1e-9), np.full(150, 10e-12)))
    assert lock_run(error, 50e-12, 100) == 150
    assert lock_run(error[::-1], 50e-12, 100) == 120


def test_lock_run_uses_the_mean_as_centre():
    error = np.full(200, 30e-9)
    error[::2] += 40e-12
    assert lock_run(error, 50e-12, 100) == 200
    assert lock_run(error, 15e-12, 100) == 0


def test_lock_run_rejects_too_few_cycles():
    with pytest.raises(MeasureError):
        lock_run(np.zeros(50), 50e-12, 100)


# pump correction

def pump_case():
    reference = np.array([20e-9, 40e-9, 60e-9, 80e-9])
    divided = reference + np.array([-1e-9, 2e-9, 0.05e-9, -3e-9])
    time = np.linspace(0.0, 100e-9, 10001)
    control = np.full(time.size, 0.9)
    for late, error in zip(np.maximum(reference, divided), divided - reference):
        control += np.where(time > late, 0.01 * np.sign(error), 0.0)
    return time, control, reference, divided


def test_correction_signs_follow_the_error():
    time, control, reference, divided = pump_case()
    assert correction_signs(time, control, reference, divided, 150e-12) == (3, 0)


def test_correction_signs_catch_a_swapped_pump():
    time, control, reference, divided = pump_case()
    assert correction_signs(time, 1.8 - control, reference, divided, 150e-12) == (3, 3)
    assert correction_signs(time, control, divided, reference, 150e-12) == (3, 3)


def test_correction_signs_reject_unpaired_edges():
    time, control, reference, divided = pump_case()
    with pytest.raises(MeasureError):
        correction_signs(time, control, reference, divided[:-1], 150e-12)
    with pytest.raises(MeasureError):
        correction_signs(time[:5000], control[:5000], reference, divided, 150e-12)


# frequency

def test_frequency_fit_through_a_wobble():
    frequency = 1.1875e9
    index = np.arange(5000)
    wobble = 25e-12 * np.sin(index * 0.7)
    edges = 1e-6 + index / frequency + wobble
    assert frequency_fit(edges) == pytest.approx(frequency, rel=2e-6)
    assert frequency_fit(edges[::2]) == pytest.approx(frequency / 2, rel=2e-6)


def test_frequency_fit_rejects_edges_out_of_order():
    with pytest.raises(MeasureError):
        frequency_fit([3e-9, 2e-9, 1e-9])


# power

def test_average_power_of_pulsed_current():
    time = np.array([0.0, 1.0, 1.0, 2.0, 2.0, 4.0])
    current = np.array([1e-3, 1e-3, 3e-3, 3e-3, 1e-3, 1e-3])
    assert average_power(time, current, 1.8, 0.0, 4.0) == pytest.approx(1.8 * 1.5e-3)
    assert average_power(time, current, 1.8, 1.5, 2.0) == pytest.approx(1.8 * 3e-3)


def test_average_power_rejects_a_sign_error_and_a_bad_window():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        average_power(time, [-1e-3, -1e-3], 1.8, 0.0, 1.0)
    with pytest.raises(MeasureError):
        average_power(time, [1e-3, 1e-3], 1.8, 0.5, 2.0)


# phase step

def step_case(sign):
    time = np.arange(40) * 20e-9
    deviation = np.zeros(40)
    deviation[10:15] = [-2e-9, -1e-9, 0.5e-9, 0.2e-9, 0.05e-9]
    return time, 7e-9 + sign * deviation


@pytest.mark.parametrize("sign", [1, -1])
def test_step_response_known_answer(sign):
    time, error = step_case(sign)
    settle, overshoot = step_response(time, error, 200e-9, sign * 2e-9)
    assert settle == pytest.approx(60e-9 + (0.2 - 0.1) / (0.2 - 0.05) * 20e-9)
    assert overshoot == pytest.approx(0.25)


def test_step_response_without_overshoot():
    time = np.arange(400) * 20e-9
    error = np.where(time < 1e-6, 0.0, -2e-9 * np.exp(-(time - 1e-6) / 0.5e-6))
    settle, overshoot = step_response(time, error, 1e-6, 2e-9)
    assert settle == pytest.approx(0.5e-6 * np.log(20), rel=0.01)
    assert overshoot == pytest.approx(0.0, abs=1e-4)


def test_step_response_rejects_a_wrong_sign():
    time, error = step_case(1)
    with pytest.raises(MeasureError):
        step_response(time, error, 200e-9, -2e-9)


def test_step_response_rejects_an_unsettled_end():
    time = np.arange(60) * 20e-9
    error = np.where(time < 200e-9, 0.0, -2e-9 * np.cos((time - 200e-9) / 100e-9))
    with pytest.raises(MeasureError):
        step_response(time, error, 200e-9, 2e-9)
