"""Sampled loop model, one reference cycle at a time, and its linear analysis.

Many independent loops run side by side, each with its own band, trim and
ratio sequence. Every loop goes from event to event (a reference edge or a
divided edge) with the pump current constant in between, so the filter's
step is exact. The oscillator's phase follows the band's tuning curve,
linearised about vctrl at the start of each step, and a divided edge falls
where the phase has counted the ratio that the modulator applied.
"""

import math

import numpy as np
from scipy.optimize import brentq

from model import mash, measure, trim_law
from model.detector import Detector
from model.filter import Filter, transimpedance
from model.fit import TUNING_GRID_V, FitError

SEARCH_PARK_V = 0.85
GAIN_PARK_V = (0.45, 1.25)
SPREAD_DEPTH = 0.005
SPREAD_HALF = 800
NEWTON_STEPS = 1
SETTLE_BAND = 0.05


class LoopError(ValueError):
    pass


# operating point and trim

def lock_vctrl(fit, band, ndiv):
    vctrl = fit.band(band).vctrl_for(ndiv * fit.reference_hz)
    low, high = fit.compliance_v
    if not low <= vctrl <= high:
        raise FitError(f"band {band} holds N = {ndiv} only at {vctrl:.3f} V, outside the pump's compliance")
    return vctrl


def operating_point(fit, ndiv):
    """Band whose count at the middle park voltage is nearest the target, and its lock vctrl."""
    target = ndiv * fit.reference_hz
    band = min(fit.bands, key=lambda code: abs(fit.band(code).frequency(SEARCH_PARK_V) - target))
    return band, lock_vctrl(fit, band, ndiv)


def gain_counts(fit, band, ndiv):
    """clk_div edges over the gain window with vctrl parked low and high, as the logic counts them."""
    tuning = fit.band(band)
    return tuple(math.floor(trim_law.WINDOW * tuning.frequency(v) / (ndiv * fit.reference_hz))
                 for v in GAIN_PARK_V)


def trim_for(fit, band, ndiv):
    return trim_law.trim_code(*gain_counts(fit, band, ndiv))


# linear analysis

def open_loop(fit, band, ndiv, trim, frequency_hz, pump_a=None):
    """Open-loop gain with the half-period sampling delay, the filter's third pole included."""
    pump = fit.pump_gain(trim) if pump_a is None else pump_a
    kvco = fit.band(band).gain(lock_vctrl(fit, band, ndiv))
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    delay = np.exp(-s * 0.5 * fit.reference_period_s)
    return pump * transimpedance(fit.filter, frequency_hz) * kvco / (ndiv * s) * delay


def bandwidth_phase_margin(fit, band, ndiv, trim, pump_a=None):
    """Open-loop unity-gain frequency and the phase margin there."""
    def excess(f):
        return math.log(abs(open_loop(fit, band, ndiv, trim, f, pump_a)))

    low, high = 1e3, 0.5 * fit.reference_hz
    if excess(low) < 0 or excess(high) > 0:
        raise LoopError("the open-loop gain does not cross unity below half the reference")
    crossing = brentq(excess, low, high, xtol=1.0, rtol=1e-9)
    sweep = np.geomspace(low, crossing, 400)
    phase = np.unwrap(np.angle(open_loop(fit, band, ndiv, trim, sweep, pump_a)))
    return crossing, 180.0 + math.degrees(phase[-1])


def reference_difference(fit, ratios, target_hz=1e6):
    """D_REF that centres the trimmed bandwidth on target_hz over the given ratios.

    For each ratio the pump current giving target_hz is found, and with it
    the count difference that code 17 would need. The result is the
    geometric middle of the smallest and largest of these.
    """
    nominal = fit.pump_gain(trim_law.NOMINAL)
    wanted = []
    for ndiv in ratios:
        band, _ = operating_point(fit, ndiv)
        pump = brentq(lambda current: bandwidth_phase_margin(fit, band, ndiv, trim_law.NOMINAL, current)[0]
                      - target_hz,
                      0.05 * nominal, 20 * nominal, rtol=1e-6)
        difference = trim_law.WINDOW * (fit.band(band).frequency(GAIN_PARK_V[1])
                                        - fit.band(band).frequency(GAIN_PARK_V[0])) / (ndiv * fit.reference_hz)
        wanted.append(pump * difference / nominal)
    return math.sqrt(min(wanted) * max(wanted))


# ratio sequences

def fractional_ratios(ndiv, count, seed=1):
    return np.array(mash.ratios(mash.ndiv_word(ndiv), count, seed))


def many_fractional_ratios(ndivs, count, seed=1):
    """Ratios of many constant words at once, clock for clock the reference modulator's."""
    words = np.array([mash.ndiv_word(ndiv) for ndiv in ndivs], dtype=np.int64)
    mask = (1 << mash.WIDTH) - 1
    fraction, integer = words & mask, words >> mash.WIDTH
    first, second, third, fourth = (np.full(words.size, seed if k == 0 else 0, dtype=np.int64) for k in range(4))
    carry4_last = sum3_last = sum2_last = np.zeros(words.size, dtype=np.int64)
    result = np.empty((words.size, count), dtype=np.int16)
    for k in range(count):
        first = first + fraction
        carry1, first = first >> mash.WIDTH, first & mask
        second = second + first
        carry2, second = second >> mash.WIDTH, second & mask
        third = third + second
        carry3, third = third >> mash.WIDTH, third & mask
        fourth = fourth + third
        carry4, fourth = fourth >> mash.WIDTH, fourth & mask
        sum3 = carry3 + carry4 - carry4_last
        sum2 = carry2 + sum3 - sum3_last
        result[:, k] = integer + carry1 + sum2 - sum2_last
        carry4_last, sum3_last, sum2_last = carry4, sum3, sum2
    return result


def spread_ratios(ndiv, count, seed=1, depth=SPREAD_DEPTH):
    """Ratios under the triangle down-spread, which starts at its top and steps once a divided cycle."""
    word = mash.ndiv_word(ndiv)
    step = round(depth * word / SPREAD_HALF)
    modulator = mash.Modulator(seed)
    mask = (1 << mash.WIDTH) - 1
    offset, result = 0, np.empty(count, dtype=int)
    for k in range(count):
        applied = word - offset
        result[k] = (applied >> mash.WIDTH) + modulator.step(applied & mask)
        offset += step if k % (2 * SPREAD_HALF) < SPREAD_HALF else -step
    return result


# sampled loop

class Tuning:
    """Tuning curves of each loop's band, on the fit's fine vctrl grid."""

    def __init__(self, fit, bands):
        codes, which = np.unique(np.asarray(bands), return_inverse=True)
        grid = np.stack([fit.band(code).grid_hz for code in codes])
        self.flat = grid.ravel()
        self.slopes = np.diff(self.flat) / TUNING_GRID_V
        self.starts = which.ravel() * grid.shape[1]
        self.top = grid.shape[1] - 2

    def at(self, vctrl):
        position = np.minimum(np.maximum(vctrl / TUNING_GRID_V, 0), self.top + 1 - 1e-9)
        index = np.minimum(position.astype(int), self.top)
        first = self.starts + index
        slope = self.slopes.take(first)
        return self.flat.take(first) + slope * (position - index) * TUNING_GRID_V, slope


def simulate(fit, bands, trims, ratios, cycles, start_vctrl, initial_error_s=0.0, step_s=0.0, step_cycle=None,
             divided=True):
    """Reference edges, divided edges and oscillator phase (cycles) at each reference edge.

    Every loop starts with its filter settled at start_vctrl and its first
    divided edge initial_error_s after the first reference edge, at time 0.
    From reference edge step_cycle on, the reference is later by step_s.
    With divided clear, the divided edges are not recorded (no fb_s).
    """
    ratios = np.atleast_2d(np.asarray(ratios))
    count = ratios.shape[0]
    if ratios.shape[1] < cycles:
        raise LoopError(f"{ratios.shape[1]} ratios for {cycles} cycles")
    bands, trims = np.broadcast_to(bands, count), np.broadcast_to(trims, count)
    period = fit.reference_period_s
    step_cycle = cycles if step_cycle is None else step_cycle
    network = Filter(fit.filter)
    tuning = Tuning(fit, bands)
    pump = fit.icp(np.asarray(trims))
    charge = fit.charge_curve(np.asarray(trims))
    detector = Detector(count)
    ratios_by_cycle = np.ascontiguousarray(ratios.T).ravel()
    rows = np.arange(count)
    last_ratio = ratios.shape[1] - 1

    modal = network.settled(np.broadcast_to(np.asarray(start_vctrl, dtype=float), count))
    start_hz, _ = tuning.at(network.vctrl(modal))
    time = np.full(count, -0.5 * period)
    phase = -(0.5 * period + initial_error_s) * start_hz
    target = np.zeros(count)
    next_ref = np.zeros(count, dtype=int)
    next_fb = np.zeros(count, dtype=int)
    # ratios and records are kept cycle by row, because each step reads and writes about the same
    # cycle of every row, and a row's neighbours are then near it in memory
    ref_s = np.full((cycles, count), np.nan)
    fb_s = np.full((cycles, count), np.nan) if divided else None
    phase_at_ref = np.full((cycles, count), np.nan)

    # a divided edge may trail the last reference edge, so two more reference edges are allowed
    while np.any(((next_ref < cycles) | (next_fb < cycles)) & (next_ref < cycles + 2)):
        vctrl = network.vctrl(modal)
        frequency, gain = tuning.at(vctrl)
        drive = network.drive(fit.leak_a + pump * detector.state)

        def advanced(duration):
            after, area = network.advance_driven(modal, duration, drive)
            return after, phase + frequency * duration + gain * (area - vctrl * duration)

        # next reference edge, and the divided edge if it comes first
        reference = next_ref * period
        if step_s:
            reference = reference + np.where(next_ref >= step_cycle, step_s, 0.0)
        span = reference - time
        # np.minimum and np.maximum give np.clip's values at a fraction of its call cost
        duration = np.minimum(np.maximum((target - phase) / frequency, 0.0), span)

        # the span and the first guess at the divided edge go through the filter as one call,
        # and the state after the span is not needed
        both = np.stack((span, duration))
        terms = network.terms(both)
        reached = phase + frequency * both + gain * (network.area(modal, drive, terms) - vctrl * both)
        divided_first = reached[0] >= target
        after, reached = network.after(modal, drive, [term[1] for term in terms]), reached[1]
        for step in range(NEWTON_STEPS):
            if step:
                after, reached = advanced(duration)
            rate = frequency + gain * (network.vctrl(after) - vctrl)
            duration = np.minimum(np.maximum(duration - (reached - target) / rate, 0.0), span)
        duration = np.where(divided_first, duration, span)
        modal, phase = advanced(duration)
        phase = np.where(divided_first, target, phase)
        time = time + duration

        # detector, with the charge curve topping up each finished comparison
        ended, error = detector.edges(divided_first, time)
        if ended.any():
            extra = charge(error) - pump * error
            modal = network.inject(modal, np.where(ended, extra, 0.0))
        modal = network.clip(modal, 0.0, fit.vdd)

        # records
        kept = np.flatnonzero(~divided_first & (next_ref < cycles))
        cycle = next_ref[kept]
        ref_s[cycle, kept] = time[kept]
        phase_at_ref[cycle, kept] = phase[kept]
        if divided:
            kept = np.flatnonzero(divided_first & (next_fb < cycles))
            fb_s[next_fb[kept], kept] = time[kept]
        applied = ratios_by_cycle.take(np.minimum(next_fb, last_ratio) * count + rows)
        target = target + np.where(divided_first, applied, 0)
        next_ref += ~divided_first
        next_fb += divided_first

    # back to row by cycle one record at a time, so that a long run holds one spare copy at most
    records = {"ref_s": ref_s, "phase_cycles": phase_at_ref}
    if divided:
        records["fb_s"] = fb_s
    del ref_s, fb_s, phase_at_ref
    return {name: np.ascontiguousarray(records.pop(name).T) for name in list(records)}


def corrected_error(run, ratios, ndiv, reference_period):
    """Divided minus reference edge, less the modulator's quantisation phase (the loop bench's definition)."""
    ratios = np.atleast_2d(ratios)
    cycles = run["ref_s"].shape[1]
    quantisation = np.array([measure.quantisation_phase(row[:cycles - 1], ndiv, reference_period / ndiv)
                             for row in ratios])
    return run["fb_s"] - run["ref_s"] - quantisation


def quantisation_start(ratios, ndiv, reference_hz, span=1024):
    """Initial error that puts a loop at the mean of its quantisation phase, so it starts settled."""
    ratios = np.atleast_2d(ratios)
    ndiv = np.broadcast_to(np.asarray(ndiv, dtype=float), ratios.shape[:1])
    mean = np.mean(np.cumsum(ratios[:, :span] - ndiv[:, None], axis=1), axis=1)
    return -mean / (ndiv * reference_hz)


def step_response(fit, band, ndiv, trim, step_s, cycles_before, cycles_after, seed=1):
    """Response of the locked fractional loop to a reference phase step (positive: reference later)."""
    cycles = cycles_before + cycles_after
    ratios = fractional_ratios(ndiv, cycles + 1, seed)
    run = simulate(fit, band, trim, ratios, cycles, lock_vctrl(fit, band, ndiv),
                   quantisation_start(ratios, ndiv, fit.reference_hz), step_s, cycles_before)
    times = run["ref_s"][0]
    error = corrected_error(run, ratios, ndiv, fit.reference_period_s)[0]
    if not np.all(np.isfinite(error)):
        raise LoopError("a reference cycle had no divided edge")
    settle, overshoot = measure.step_response(times, error, times[cycles_before], step_s, SETTLE_BAND)
    return {"times_s": times, "error_s": error, "settle_us": settle * 1e6, "overshoot_pct": overshoot * 100}


def residual_rms_ps(fit, band, ndiv, trim, cycles, seed=1, settle=200):
    """rms of the locked corrected error, the modulator's noise through the loop."""
    ratios = fractional_ratios(ndiv, settle + cycles + 1, seed)
    run = simulate(fit, band, trim, ratios, settle + cycles, lock_vctrl(fit, band, ndiv),
                   quantisation_start(ratios, ndiv, fit.reference_hz))
    error = corrected_error(run, ratios, ndiv, fit.reference_period_s)[0, settle:]
    if not np.all(np.isfinite(error)):
        raise LoopError("a reference cycle had no divided edge")
    return float(np.std(error) * 1e12)


def reference_spur_dbc(fit, band, ndiv, trim, harmonics=3):
    """Largest reference spur of the locked integer loop, from the pump's pulses in one period.

    The static error balances the comparison's charge against the leakage.
    The up and dn currents differ by the charge at zero error over the reset
    delay, and each harmonic of the net current, through the filter, frequency
    modulates the oscillator.
    """
    period, delay = fit.reference_period_s, fit.reset_delay_s
    error = brentq(lambda e: float(fit.charge(e, trim)) + fit.leak_a * period,
                   fit.charge_error_s[0], fit.charge_error_s[-1], xtol=1e-16)
    mismatch = float(fit.charge(0.0, trim)) / delay
    up, dn = fit.icp(trim) + mismatch / 2, fit.icp(trim) - mismatch / 2
    if error >= 0:
        up_span, dn_span = (0.0, error + delay), (error, error + delay)
    else:
        up_span, dn_span = (0.0, delay), (error, delay)
    kvco = fit.band(band).gain(lock_vctrl(fit, band, ndiv))
    worst = -np.inf
    for n in range(1, harmonics + 1):
        omega = 2 * np.pi * n / period

        def pulse(start, stop):
            return (np.exp(-1j * omega * start) - np.exp(-1j * omega * stop)) / (1j * omega) / period

        current = up * pulse(*up_span) - dn * pulse(*dn_span)
        ripple = abs(current * transimpedance(fit.filter, n / period))
        if ripple > 0:
            worst = max(worst, 20 * np.log10(kvco * ripple * period / n))
    return worst


def sampling_gain(fit, frequency_hz):
    """Output phase seen at the reference edges over the continuous output phase, in magnitude.

    The pump's charges reach the output phase through g(t), the filter and
    oscillator's response to a unit charge. Sampled once a reference period,
    g's images fold onto each other, so near half the reference the samples
    overstate the continuous phase. The gain is T G_d / G, the same for
    every band and trim because Kvco cancels.
    """
    network = Filter(fit.filter)
    weights = network.vctrl_row * network.input
    period = fit.reference_period_s
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)[..., None]
    delay = np.exp(-s * period)
    x = network.rates * period
    sampled = period * np.expm1(x) / x * delay / ((1 - np.exp(x) * delay) * (1 - delay))
    continuous = 1 / (s * (s - network.rates))
    return np.abs(period * (weights * sampled).sum(axis=-1) / (weights * continuous).sum(axis=-1))


def continuous_phase(phase, fit):
    """Output phase samples with the folded images taken out, for the spectrum within half the reference."""
    phase = np.atleast_2d(phase)
    index = np.arange(phase.shape[1])
    trend = np.array([np.polyval(np.polyfit(index, row, 1), index) for row in phase])
    frequency = np.fft.rfftfreq(phase.shape[1], fit.reference_period_s)
    gain = np.ones_like(frequency)
    gain[1:] = sampling_gain(fit, frequency[1:])
    return trend + np.fft.irfft(np.fft.rfft(phase - trend, axis=1) / gain, phase.shape[1], axis=1)
