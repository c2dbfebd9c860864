import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from loop_analysis import MeasureError, analyse_cycles, step_lead, step_settling  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
RATIO = 23.75
FREQUENCY = 1.1875e9
PATTERN = [24, 23, 24, 24]
EDGE = 1e-12


def square(edges, width, stop):
    """Breakpoints of a pulse train rising at edges, each pulse width long."""
    times = [0.0]
    values = [0.0]
    for edge in edges:
        times += [edge - EDGE, edge + EDGE, edge + width - EDGE, edge + width + EDGE]
        values += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    values.append(0.0)
    return np.array(times), np.array(values)


def synthetic_run(errors, start_periods=(), lead=2, answered=0, kick=1e-3, swapped=False):
    """Columns of a run whose corrected phase error is errors[j] at train edge j.

    The oscillator runs at exactly 1.1875 GHz and the divider counts
    start_periods and then the repeating pattern, which is presented on the
    ratio bus lead periods ahead. The first answered reference edges follow
    the divided edges 0.2 ns late. The pump moves vcp by kick volts per
    nanosecond of error, the wrong way when swapped.
    """
    clock_period = 1 / FREQUENCY
    ratios = list(start_periods) + [PATTERN[k % 4] for k in range(len(errors) + lead + 2)]
    counts = np.concatenate(([40], 40 + np.cumsum(ratios)))
    divided = counts * clock_period
    first = len(start_periods)
    reference = divided[first] + np.arange(len(errors)) * PERIOD - np.asarray(errors)
    answers = divided[first - answered + 1:first] + 0.2e-9 if answered > 1 else np.array([])
    reference = np.concatenate((answers, reference))
    stop = divided[first + len(errors) + 1] + PERIOD

    edges = np.concatenate((reference, divided))
    grid = np.union1d(np.linspace(0, stop, 20001), np.concatenate((edges - EDGE, edges + EDGE)))
    grid = grid[(grid >= 0) & (grid <= stop)]
    columns = {"time": grid}
    columns["ref"] = np.interp(grid, *square(reference, 2e-9, stop))
    columns["fb"] = np.interp(grid, *square(divided[divided < stop], 2e-9, stop))
    columns["phase"] = grid * FREQUENCY

    bus = np.array(ratios[lead:] + [PATTERN[0]] * lead)[:divided.size]
    index = np.clip(np.searchsorted(divided, grid, side="right") - 1, 0, bus.size - 1)
    value = np.where(grid < divided[0], bus[0], bus[index])
    for bit in range(6):
        columns[f"ratio{bit}"] = VDD * ((value >> bit) & 1)

    step = np.zeros(grid.size)
    sign = -1 if swapped else 1
    for ref_edge, fb_edge in zip(reference[answered - 1 if answered else 0:],
                                 divided[first:first + len(errors)]):
        step += sign * kick * (fb_edge - ref_edge) * 1e9 * (grid > max(ref_edge, fb_edge) + 0.5e-9)
    columns["vcp"] = 0.9 + step
    columns["vctrl"] = np.full(grid.size, 0.9)
    columns["supply"] = np.full(grid.size, -1e-3)
    return columns


# step placement

def test_step_lead_keeps_the_reference_low_on_both_sides():
    assert step_lead(2e-9, PERIOD) == pytest.approx(0.2)
    assert step_lead(5e-9, PERIOD) == pytest.approx(0.125)
    for step in (1e-9, 2e-9, 5e-9, 8e-9):
        lead = step_lead(step, PERIOD)
        before = -lead
        after = -lead - step / PERIOD
        assert np.sin(2 * np.pi * before) < 0 and np.sin(2 * np.pi * after) < 0


@pytest.mark.parametrize("step", [0.0, -1e-9, 10e-9, 12e-9])
def test_step_lead_rejects_a_step_that_does_not_fit(step):
    with pytest.raises(MeasureError):
        step_lead(step, PERIOD)


# settling run

def step_errors(before, after, step, tau):
    settled = 0.3e-9
    cycles = np.arange(after)
    return np.concatenate((np.full(before, settled), settled - step * np.exp(-cycles / tau)))


def expected_settle(step, tau, band=0.05):
    """Last exit from the band after the first edge behind the step, linear between the edges either side.

    The reference edges themselves move with the error, by the deviation.
    """
    deviation = step * np.exp(-np.arange(200) / tau)
    edges = np.arange(200) * PERIOD + deviation
    last = int(np.flatnonzero(deviation > band * step)[-1])
    fraction = (deviation[last] - band * step) / (deviation[last] - deviation[last + 1])
    return edges[last] + fraction * (edges[last + 1] - edges[last])


@pytest.mark.parametrize("step,tau", [(5e-9, 12.0), (2e-9, 6.0)])
def test_step_settling_reads_a_known_response(step, tau):
    columns = synthetic_run(step_errors(150, 120, step, tau), start_periods=[7, 30, 11], answered=4)
    figures, step_time = step_settling(columns, VDD, FREQUENCY, RATIO, PERIOD, 4, 150, step)
    after = int(np.searchsorted(figures.times, step_time))
    assert figures.times[after] == step_time
    assert figures.corrected[after] - figures.corrected[after - 1] == pytest.approx(-step, rel=1e-3)
    assert figures.times[after] - figures.times[after - 1] == pytest.approx(PERIOD + step, abs=0.02e-9)
    assert figures.settle_us * 1e-6 == pytest.approx(expected_settle(step, tau) - step, abs=1e-9)
    assert figures.overshoot_pct == pytest.approx(0.0, abs=0.05)
    assert figures.locked == 1
    assert figures.ratio_mismatches == 0
    assert figures.pipeline_offset == -2
    assert abs(figures.fout_err_ppm) < 0.1


def test_step_settling_reads_the_overshoot_beyond_the_final_value():
    errors = step_errors(150, 120, 5e-9, 12.0)
    cycles = np.arange(120)
    errors[150:] = 0.3e-9 - 5e-9 * np.exp(-cycles / 12.0) * np.cos(np.pi * cycles / 10)
    columns = synthetic_run(errors, start_periods=[7, 30, 11], answered=4)
    figures, _ = step_settling(columns, VDD, FREQUENCY, RATIO, PERIOD, 4, 150, 5e-9)
    peak = np.max(-np.exp(-cycles / 12.0) * np.cos(np.pi * cycles / 10))
    assert peak == pytest.approx(np.exp(-9 / 12.0) * np.cos(np.pi / 10))
    assert figures.overshoot_pct == pytest.approx(100 * peak, abs=0.1)


def test_step_settling_finds_no_lock_in_a_wandering_error():
    errors = step_errors(150, 120, 5e-9, 12.0)
    errors[100] += 0.3e-9
    columns = synthetic_run(errors, start_periods=[7, 30, 11], answered=4)
    figures, _ = step_settling(columns, VDD, FREQUENCY, RATIO, PERIOD, 4, 150, 5e-9)
    assert figures.locked == 0
    assert figures.lock_cycles < 100


def test_step_settling_rejects_a_run_that_ends_before_the_step():
    columns = synthetic_run(step_errors(40, 0, 5e-9, 12.0), start_periods=[7, 30, 11], answered=4)
    with pytest.raises(MeasureError):
        step_settling(columns, VDD, FREQUENCY, RATIO, PERIOD, 4, 150, 5e-9)


# ten-cycle transistor run

def alternating(cycles, size=0.5e-9):
    return size * np.where(np.arange(cycles) % 2, 1.0, -1.0)


def test_analyse_cycles_passes_over_the_answered_start():
    columns = synthetic_run(alternating(14), start_periods=[4, 47, 63], answered=4)
    figures = analyse_cycles(columns, VDD, RATIO, PERIOD, 3)
    assert figures.counts_checked == 10
    assert figures.count_errors == 0
    assert figures.signs_checked == 11
    assert figures.sign_errors == 0
    assert figures.pipeline_offset == -2
    assert figures.power_analog_mw == pytest.approx(1.8, rel=1e-6)


def test_analyse_cycles_counts_the_start_when_told_not_to_skip_it():
    columns = synthetic_run(alternating(14), start_periods=[4, 47, 63], answered=4)
    figures = analyse_cycles(columns, VDD, RATIO, PERIOD, 0)
    assert figures.count_errors > 0


def test_analyse_cycles_catches_a_pump_of_the_wrong_sign():
    columns = synthetic_run(alternating(14), start_periods=[4, 47, 63], answered=4, swapped=True)
    figures = analyse_cycles(columns, VDD, RATIO, PERIOD, 3)
    assert figures.signs_checked == 11
    assert figures.sign_errors == 11


def test_analyse_cycles_rejects_a_run_too_short_to_check():
    columns = synthetic_run(alternating(6), start_periods=[4, 47, 63], answered=4)
    with pytest.raises(MeasureError):
        analyse_cycles(columns, VDD, RATIO, PERIOD, 3)
