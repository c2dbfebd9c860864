"""Loop measurements on simulated waveforms: edges, phase error, lock, frequency, power, step response."""

import numpy as np


class MeasureError(ValueError):
    pass


def _vector(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} samples, fewer than {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _times(values, name, minimum=2):
    array = _vector(values, name, minimum)
    if np.any(np.diff(array) < 0):
        raise MeasureError(f"{name} goes back in time")
    return array


def crossings(time, value, level, edge="rise", hysteresis=0.0):
    """Times at which value crosses level, by linear interpolation.

    After a crossing, the next one counts only once the signal has been back
    beyond level by more than hysteresis, so that a slow or ringing edge is
    counted once.
    """
    time = _times(time, "time")
    value = _vector(value, "value")
    if value.size != time.size:
        raise MeasureError("time and value differ in length")
    if edge == "rise":
        distance = value - level
    elif edge == "fall":
        distance = level - value
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    if hysteresis < 0:
        raise MeasureError("hysteresis must not be negative")

    candidates = np.flatnonzero((distance[:-1] < 0) & (distance[1:] >= 0))
    armed_at = np.flatnonzero(distance < -hysteresis)
    kept = []
    last = -1
    for index in candidates:
        position = np.searchsorted(armed_at, index, side="right") - 1
        if position < 0 or armed_at[position] <= last:
            continue
        kept.append(index)
        last = index
    kept = np.asarray(kept, dtype=int)

    before = distance[kept]
    after = distance[kept + 1]
    fraction = -before / (after - before)
    return time[kept] + fraction * (time[kept + 1] - time[kept])


def phase_crossings(time, phase):
    """Times at which a phase in cycles passes each whole cycle, by linear interpolation."""
    time = _times(time, "time")
    phase = _vector(phase, "phase")
    if phase.size != time.size:
        raise MeasureError("time and phase differ in length")
    if np.any(np.diff(phase) < 0):
        raise MeasureError("the phase runs backwards")
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    return np.interp(whole, phase, time)


def counts_between(edges, clock_edges, shift):
    """Clock edges in each interval (edges[j] - shift, edges[j + 1] - shift]."""
    edges = _times(edges, "edges")
    clock_edges = _times(clock_edges, "clock edges", minimum=1)
    bounds = np.searchsorted(clock_edges, edges - shift, side="right")
    return np.diff(bounds)


def sample_bus(time, bits, at, level):
    """Unsigned value of a bus (bits listed most significant first) at the given times."""
    time = _times(time, "time")
    at = _times(at, "sample times", minimum=1)
    if at[0] < time[0] or at[-1] > time[-1]:
        raise MeasureError("a sample time lies outside the waveform")
    if not bits:
        raise MeasureError("the bus has no bits")
    value = np.zeros(at.size, dtype=int)
    for bit in bits:
        bit = _vector(bit, "bus bit")
        if bit.size != time.size:
            raise MeasureError("a bus bit differs in length from time")
        level_at = np.interp(at, time, bit)
        if np.any(np.abs(level_at - level) < 0.25 * level):
            raise MeasureError("a bus bit is between levels at a sample time")
        value = 2 * value + (level_at > level)
    return value


def align(sequence, counted, span=4):
    """Offset p for which counted[j] == sequence[j + p] holds most often, and the misses there.

    Ties go to the offset nearest zero.
    """
    sequence = np.asarray(_vector(sequence, "ratio sequence", 1), dtype=int)
    counted = np.asarray(_vector(counted, "counted ratios", 1), dtype=int)
    best = None
    for offset in sorted(range(-span, span + 1), key=abs):
        first = max(0, -offset)
        last = min(counted.size, sequence.size - offset)
        if last - first < 2 * span + 1:
            continue
        misses = int(np.count_nonzero(counted[first:last] != sequence[first + offset:last + offset]))
        rate = misses / (last - first)
        if best is None or rate < best[2]:
            best = (offset, misses, rate)
    if best is None:
        raise MeasureError("too few divider periods to align the ratio sequence")
    return best[0], best[1]


def quantisation_phase(ratios, average, period):
    """Phase that the modulator alone puts on the divided clock's edges, in time.

    Edge j of the divided clock lies period * sum(ratios[:j] - average) after
    where a divider of constant ratio average would put it; edge 0 is the
    reference.
    """
    ratios = _vector(ratios, "ratios", 1)
    if period <= 0 or average <= 0:
        raise MeasureError("period and average ratio must be positive")
    return period * np.concatenate(([0.0], np.cumsum(ratios - average)))


def phase_errors(reference, divided):
    """Divided edge minus reference edge for each reference cycle, and the divided edge index of the first.

    The divided edge nearest the first reference edge is paired with it, and
    the pairs go on by index, so a slipped cycle shows as a jump of a whole
    period instead of vanishing.
    """
    reference = _times(reference, "reference edges")
    divided = _times(divided, "divided edges")
    first = int(np.argmin(np.abs(divided - reference[0])))
    count = min(reference.size, divided.size - first)
    if count < 2:
        raise MeasureError("fewer than two reference cycles have a divided edge")
    return divided[first:first + count] - reference[:count], first


def lock_run(error, window, centre_span):
    """Reference cycles before the end that stay within window of the mean of the last centre_span."""
    error = _vector(error, "phase error", 1)
    if window <= 0 or centre_span < 1:
        raise MeasureError("window and centre span must be positive")
    if error.size < centre_span:
        raise MeasureError(f"{error.size} cycles, fewer than the {centre_span} that set the centre")
    centre = error[-centre_span:].mean()
    outside = np.flatnonzero(np.abs(error - centre) > window)
    if outside.size == 0:
        return error.size
    return error.size - 1 - int(outside[-1])


def correction_signs(time, control, reference, divided, threshold, before=0.5e-9, after=1.5e-9):
    """Cycles judged and cycles whose pump step has the wrong sign.

    reference and divided are paired edges. A cycle is judged when its error
    (divided minus reference) exceeds threshold, and its correction is right
    when the control voltage moves across the detector's pulse, from before
    the earlier edge to after the later one, the same way as the error.
    """
    time = _times(time, "time")
    control = _vector(control, "control voltage")
    reference = _vector(reference, "reference edges", 1)
    divided = _vector(divided, "divided edges", 1)
    if control.size != time.size:
        raise MeasureError("time and control voltage differ in length")
    if reference.size != divided.size:
        raise MeasureError("reference and divided edges are not paired")
    opening = np.minimum(reference, divided) - before
    closing = np.maximum(reference, divided) + after
    if opening[0] < time[0] or closing[-1] > time[-1]:
        raise MeasureError("a detector pulse lies outside the waveform")
    error = divided - reference
    change = np.interp(closing, time, control) - np.interp(opening, time, control)
    judged = np.abs(error) > threshold
    return int(np.count_nonzero(judged)), int(np.count_nonzero(change[judged] * error[judged] <= 0))


def frequency_fit(edges):
    """Average frequency from a least-squares line through edge index against time."""
    edges = _times(edges, "edges", minimum=3)
    if edges[-1] <= edges[0]:
        raise MeasureError("edges span no time")
    index = np.arange(edges.size, dtype=float)
    slope = np.polyfit(edges - edges[0], index, 1)[0]
    if slope <= 0:
        raise MeasureError("edges do not advance")
    return slope


def average_power(time, current, supply, start, stop):
    """Mean of supply * current over start to stop, the current being what the source delivers."""
    time = _times(time, "time")
    current = _vector(current, "current")
    if current.size != time.size:
        raise MeasureError("time and current differ in length")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the waveform")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    delivered = np.interp(stop, time, charge) - np.interp(start, time, charge)
    power = supply * delivered / (stop - start)
    if power <= 0:
        raise MeasureError("the supply delivers no power; check the current's sign")
    return power


def step_response(time, error, step_time, step, band=0.05, tail=25):
    """Settling time and overshoot of the phase error after a reference phase step.

    step is the reference's displacement (positive when its edges move
    later), so the error (divided minus reference) drops by step at once and
    the loop brings it back. The final value is the mean of the last tail
    samples. Settling ends where the error enters band * |step| of the final
    value for good (interpolated between samples), and the overshoot is the
    peak excursion beyond the final value, as a fraction of |step|.
    """
    time = _times(time, "time")
    error = _vector(error, "phase error")
    if error.size != time.size:
        raise MeasureError("time and error differ in length")
    if step == 0:
        raise MeasureError("the step must not be zero")
    after = time >= step_time
    if np.count_nonzero(after) < tail + 2 or np.count_nonzero(~after) < 1:
        raise MeasureError("too few cycles on one side of the step")
    time = time[after]
    deviation = error[after] - error[after][-tail:].mean()
    limit = band * abs(step)

    if -deviation[0] * np.sign(step) < 0.5 * abs(step):
        raise MeasureError("the error does not move with the step")
    if np.any(np.abs(deviation[-tail:]) > limit):
        raise MeasureError("the error has not settled by the end of the run")

    outside = np.flatnonzero(np.abs(deviation) > limit)
    last = int(outside[-1])
    before, inside = abs(deviation[last]), abs(deviation[last + 1])
    crossing = time[last] + (before - limit) / (before - inside) * (time[last + 1] - time[last])
    overshoot = max(0.0, float(np.max(deviation * np.sign(step)))) / abs(step)
    return crossing - step_time, overshoot
