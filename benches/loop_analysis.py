import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.measure import (MeasureError, align, average_power, correction_signs, counts_between,  # noqa: E402
                           crossings, frequency_fit, lock_run, phase_crossings, phase_errors, quantisation_phase,
                           sample_bus, step_response)

LOCK_WINDOW = 100e-12
LOCK_CYCLES = 100
SETTLE_BAND = 0.05
CHECKED_CYCLES = 10
SIGN_THRESHOLD = 150e-12


@dataclass
class Edges:
    time: np.ndarray
    reference: np.ndarray
    divided: np.ndarray
    clock: np.ndarray
    counted: np.ndarray
    applied: np.ndarray
    first: int
    offset: int


@dataclass
class SettlingFigures:
    initial_error: float
    lock_cycles: int
    locked: int
    fout_err_ppm: float
    settle_us: float
    overshoot_pct: float
    ratio_mismatches: int
    pipeline_offset: int
    locked_error_rms: float
    vctrl_locked: float
    times: np.ndarray
    corrected: np.ndarray
    vctrl_time: np.ndarray
    vctrl: np.ndarray


@dataclass
class CycleFigures:
    initial_error: float
    counts_checked: int
    count_errors: int
    signs_checked: int
    sign_errors: int
    power_analog_mw: float
    pipeline_offset: int


def edges(columns, vdd, ratio, reference_period):
    """Edges of a run and the ratio that the modulator presented for each divider period."""
    time = columns["time"]
    half = vdd / 2
    hysteresis = 0.1 * vdd
    reference = crossings(time, columns["ref"], half, "rise", hysteresis)
    divided = crossings(time, columns["fb"], half, "rise", hysteresis)
    if "phase" in columns:
        clock = phase_crossings(time, columns["phase"])
    else:
        clock = crossings(time, columns["ck"], half, "rise", hysteresis)
    if reference.size < 2 or divided.size < 3 or clock.size < 3:
        raise MeasureError("too few edges in the run")

    # the bus is read half a reference period after each divided edge, well clear of its changes
    counted = counts_between(divided, clock, reference_period / ratio / 2)
    read_at = divided[:-1] + reference_period / 2
    read_at = read_at[read_at < time[-1]]
    bus = [columns[f"ratio{k}"] for k in range(5, -1, -1)]
    presented = sample_bus(time, bus, read_at, half)
    offset, _ = align(presented, counted)
    first = max(0, -offset)
    last = min(counted.size, presented.size - offset)
    applied = presented[first + offset:last + offset]
    return Edges(time, reference, divided, clock, counted, applied, first, offset)


def corrected_errors(run, ratio, reference_period):
    """Reference edge times, raw and corrected phase errors (divided minus reference)."""
    raw, paired = phase_errors(run.reference, run.divided)
    initial = raw[0]
    skipped = max(0, run.first - paired)
    raw, paired, reference = raw[skipped:], paired + skipped, run.reference[skipped:]
    quantisation = quantisation_phase(run.applied, ratio, reference_period / ratio)
    usable = min(raw.size, quantisation.size - (paired - run.first))
    if usable < 2:
        raise MeasureError("too few reference cycles with known ratios")
    raw = raw[:usable]
    corrected = raw - quantisation[paired - run.first:paired - run.first + usable]
    return reference[:usable], raw, corrected, initial, paired


def analyse_settling(columns, vdd, frequency, ratio, reference_period, step_time, step):
    """Lock, frequency and phase-step figures of a settling run."""
    run = edges(columns, vdd, ratio, reference_period)
    times, _, corrected, initial, _ = corrected_errors(run, ratio, reference_period)

    before = times < step_time
    if np.count_nonzero(before) < LOCK_CYCLES:
        raise MeasureError("fewer reference cycles before the step than the lock needs")
    held = lock_run(corrected[before], LOCK_WINDOW, LOCK_CYCLES)
    window_start = times[before][-LOCK_CYCLES]
    window_stop = times[before][-1]

    # divider periods inside the lock window must match the modulator
    starts = run.divided[run.first:run.first + run.applied.size]
    inside = (starts >= window_start) & (starts < window_stop)
    mismatches = int(np.count_nonzero(run.counted[run.first:run.first + run.applied.size][inside]
                                      != run.applied[inside]))
    locked = int(held >= LOCK_CYCLES and mismatches == 0)

    clock = run.clock[(run.clock >= window_start) & (run.clock <= window_stop)]
    fout = frequency_fit(clock)
    settle, overshoot = step_response(times, corrected, step_time, step, SETTLE_BAND)
    window = (run.time >= window_start) & (run.time <= window_stop)

    return SettlingFigures(
        initial_error=float(initial),
        lock_cycles=int(held),
        locked=locked,
        fout_err_ppm=float((fout / frequency - 1) * 1e6),
        settle_us=float(settle * 1e6),
        overshoot_pct=float(overshoot * 100),
        ratio_mismatches=mismatches,
        pipeline_offset=int(run.offset),
        locked_error_rms=float(np.std(corrected[before][-LOCK_CYCLES:])),
        vctrl_locked=float(np.mean(columns["vctrl"][window])),
        times=times,
        corrected=corrected,
        vctrl_time=run.time,
        vctrl=columns["vctrl"],
    )


def step_lead(step, reference_period):
    """Fraction of a reference period before a train edge at which a phase step of step is applied.

    The reference is low from half a period before each rising edge. The step
    delays the train, so it lands in the middle of the span where the
    reference is low both before and after it, and no edge is added or lost.
    """
    share = step / reference_period
    if not 0 < share < 0.5:
        raise MeasureError(f"a step of {step * 1e9:.3g} ns does not fit in the reference's low half")
    return (0.5 - share) / 2


def step_settling(columns, vdd, frequency, ratio, reference_period, answered, step_cycle, step):
    """Settling figures of a run whose train starts at reference edge answered and steps before edge step_cycle.

    The response is timed from the first reference edge that carries the
    step, as in the model. Returns the figures and that edge's time.
    """
    reference = crossings(columns["time"], columns["ref"], vdd / 2, "rise", 0.1 * vdd)
    if reference.size <= answered + step_cycle:
        raise MeasureError(f"{reference.size} reference edges, too few to reach the step")
    moment = reference[answered - 1] + (step_cycle - step_lead(step, reference_period)) * reference_period
    step_time = reference[np.searchsorted(reference, moment)]
    figures = analyse_settling(columns, vdd, frequency, ratio, reference_period, step_time, step)
    return figures, step_time


def analyse_cycles(columns, vdd, ratio, reference_period, skip, cycles=CHECKED_CYCLES):
    """Divider count and pump sign over the first reference cycles of a short transistor run.

    The first skip reference edges answer the divider's start-up edges and
    are passed over. The divider periods that start at the next cycles
    compared edges are counted against the modulator, and the pump's step in
    every compared cycle is checked against that cycle's error.
    """
    run = edges(columns, vdd, ratio, reference_period)
    times, raw, _, initial, paired = corrected_errors(run, ratio, reference_period)
    passed = max(0, skip - int(np.searchsorted(run.reference, times[0])))
    times, raw, paired = times[passed:], raw[passed:], paired + passed
    if times.size < cycles + 1:
        raise MeasureError(f"{times.size} reference cycles, fewer than the {cycles + 1} to check")
    times, raw = times[:cycles + 1], raw[:cycles + 1]

    # divider periods between compared edges
    periods = np.arange(paired, paired + cycles)
    if periods[0] < run.first or periods[-1] >= run.first + run.applied.size:
        raise MeasureError("a compared divider period has no known ratio")
    count_errors = int(np.count_nonzero(run.counted[periods] != run.applied[periods - run.first]))

    divided = run.divided[paired:paired + cycles + 1]
    judged, wrong = correction_signs(run.time, columns["vcp"], times, divided, SIGN_THRESHOLD)

    power = average_power(run.time, -columns["supply"], vdd, times[0], times[-1])
    return CycleFigures(
        initial_error=float(initial),
        counts_checked=int(periods.size),
        count_errors=count_errors,
        signs_checked=judged,
        sign_errors=wrong,
        power_analog_mw=float(power * 1e3),
        pipeline_offset=int(run.offset),
    )


def plot(figures, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    every = max(1, figures.vctrl_time.size // 20000)
    top.plot(figures.vctrl_time[::every] * 1e6, figures.vctrl[::every], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    centre = np.mean(figures.corrected[-25:])
    bottom.plot(figures.times * 1e6, (figures.corrected - centre) * 1e9, ".-", markersize=2, linewidth=0.6)
    bottom.set_ylabel("corrected phase error (ns)")
    bottom.set_xlabel("time (us)")
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
