import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.measure import (MeasureError, align, average_power, counts_between, crossings,  # noqa: E402
                           frequency_fit, lock_run, phase_errors, quantisation_phase, sample_bus,
                           step_response)

LOCK_WINDOW = 50e-12
LOCK_CYCLES = 100
SETTLE_BAND = 0.05


@dataclass
class LoopFigures:
    initial_error: float
    lock_cycles: int
    locked: int
    fout_err_ppm: float
    power_analog_mw: float
    settle_us: float
    overshoot_pct: float
    ratio_mismatches: int
    pipeline_offset: int
    locked_error_rms: float
    times: np.ndarray
    corrected: np.ndarray
    vctrl_time: np.ndarray
    vctrl: np.ndarray


def cycle_edges(time, phase):
    """Times at which a behavioural oscillator's phase, in cycles, passes each whole cycle."""
    if np.any(np.diff(phase) < 0):
        raise MeasureError("the oscillator's phase runs backwards")
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(whole, phase, time)


def analyse(columns, vdd, frequency, ratio, reference_period, step_time, step, power=True):
    """Loop figures from the waveforms of one closed-loop run."""
    time = columns["time"]
    half = vdd / 2
    hysteresis = 0.1 * vdd
    reference = crossings(time, columns["ref"], half, "rise", hysteresis)
    divided = crossings(time, columns["fb"], half, "rise", hysteresis)
    if "phase" in columns:
        clock = cycle_edges(time, columns["phase"])
    else:
        clock = crossings(time, columns["ck"], half, "rise", hysteresis)
    period = reference_period / ratio
    if reference.size < LOCK_CYCLES + 30 or divided.size < 3 or clock.size < 3:
        raise MeasureError("too few edges in the run")

    # ratio actually applied to each divider period
    counted = counts_between(divided, clock, period / 2)
    readable = divided[:-1] + reference_period / 2 < time[-1]
    read_at = divided[:-1][readable] + reference_period / 2
    bus = [columns[f"ratio{k}"] for k in range(5, -1, -1)]
    presented = sample_bus(time, bus, read_at, half)
    offset, _ = align(presented, counted)
    first = max(0, -offset)
    last = min(counted.size, presented.size - offset)
    applied = presented[first + offset:last + offset]

    # phase error with the modulator's own phase taken out
    raw, paired = phase_errors(reference, divided)
    initial = raw[0]
    skipped = max(0, first - paired)
    raw, paired, reference = raw[skipped:], paired + skipped, reference[skipped:]
    quantisation = quantisation_phase(applied, ratio, period)
    usable = min(raw.size, quantisation.size - (paired - first))
    raw = raw[:usable]
    corrected = raw - quantisation[paired - first:paired - first + usable]
    times = reference[:usable]

    before = times < step_time
    if np.count_nonzero(before) < LOCK_CYCLES:
        raise MeasureError("fewer reference cycles before the step than the lock needs")
    run = lock_run(corrected[before], LOCK_WINDOW, LOCK_CYCLES)
    window_start = times[before][-LOCK_CYCLES]
    window_stop = times[before][-1]

    # divider periods inside the lock window must match the modulator
    periods = (divided[first:last] >= window_start) & (divided[first:last] < window_stop)
    mismatches = int(np.count_nonzero(counted[first:last][periods] != applied[periods]))
    locked = int(run >= LOCK_CYCLES and mismatches == 0)

    inside = (clock >= window_start) & (clock <= window_stop)
    fout = frequency_fit(clock[inside])
    supplied = average_power(time, -columns["supply"], vdd, window_start, window_stop) if power else np.nan
    settle, overshoot = step_response(times, corrected, step_time, step, SETTLE_BAND)
    locked_error = corrected[before][-LOCK_CYCLES:]

    return LoopFigures(
        initial_error=float(initial),
        lock_cycles=int(run),
        locked=locked,
        fout_err_ppm=float((fout / frequency - 1) * 1e6),
        power_analog_mw=float(supplied * 1e3),
        settle_us=float(settle * 1e6),
        overshoot_pct=float(overshoot * 100),
        ratio_mismatches=mismatches,
        pipeline_offset=int(offset),
        locked_error_rms=float(np.std(locked_error)),
        times=times,
        corrected=corrected,
        vctrl_time=time,
        vctrl=columns["vctrl"],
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
    top.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
