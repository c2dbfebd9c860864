"""Spur and spread measurements on the output phase of a run.

Both work on the spectrum of the output signal exp(j phi), so a large phase
swing (the triangle moves it by tens of radians) is measured as it is.
"""

import numpy as np
from scipy.ndimage import median_filter
from scipy.signal import windows

LOBE_BINS = 2
CARRIER_BINS = 8
FOUND_RATIO = 6.0
MINIMUM_SAMPLES = 64
MINIMUM_RBW_BINS = 4


class SpectrumError(ValueError):
    pass


def _phase(phase_rad, sample_hz):
    try:
        phase = np.asarray(phase_rad, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError("the phase is not numeric") from error
    if phase.ndim != 1 or phase.size < MINIMUM_SAMPLES:
        raise SpectrumError(f"the phase must be one row of at least {MINIMUM_SAMPLES} samples")
    if not np.all(np.isfinite(phase)):
        raise SpectrumError("the phase holds a value that is not finite")
    if not np.isfinite(sample_hz) or sample_hz <= 0:
        raise SpectrumError("the sample rate must be positive")
    return phase


def power_spectrum(signal, window):
    """Power in each bin, scaled so that the bins sum to the signal's mean power."""
    spectrum = np.fft.fft(signal * window)
    return np.abs(spectrum) ** 2 / (signal.size * np.sum(window ** 2))


def spur(phase_rad, sample_hz):
    """Largest spur against the carrier, in dBc, its offset in Hz, and whether a line was found.

    The phase's mean and linear trend are taken out, so the carrier sits in
    bin 0. A tone's power is the sum over its Hann window lobe (2 bins either
    side), which hardly depends on where it falls between bins. The noise
    floor is the running median of the bins (a thirty-second of the record
    either side, at least 64 bins), and a spur is a peak whose lobe holds
    FOUND_RATIO times the floor's share, reported with the floor taken out.
    With no such peak the level that a spur would have needed is returned
    instead, as an upper bound. Offsets within CARRIER_BINS of the carrier
    are not searched.
    """
    phase = _phase(phase_rad, sample_hz)
    count = phase.size
    index = np.arange(count)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    power = power_spectrum(np.exp(1j * phase), windows.hann(count, sym=False))

    width = 2 * LOBE_BINS + 1
    lobes = np.convolve(np.concatenate((power[-LOBE_BINS:], power, power[:LOBE_BINS])), np.ones(width), "valid")
    span = max(64, count // 32)
    floor = width * median_filter(power, size=2 * span + 1, mode="wrap") / np.log(2)
    carrier = lobes[0]

    offsets = np.fft.fftfreq(count)
    outside = np.abs(offsets) * count > CARRIER_BINS
    if not np.any(outside):
        raise SpectrumError("the run is too short to resolve any spur")
    neighbours = np.max([np.roll(power, shift) for shift in range(-LOBE_BINS, LOBE_BINS + 1) if shift], axis=0)
    found = outside & (power >= neighbours) & (lobes > FOUND_RATIO * floor)
    if np.any(found):
        levels = np.where(found, lobes - floor, 0.0)
        peak, detected = int(np.argmax(levels)), True
    else:
        levels = np.where(outside, FOUND_RATIO * floor, 0.0)
        peak, detected = int(np.argmax(levels)), False
    return 10 * np.log10(levels[peak] / carrier), offsets[peak] * sample_hz, detected


def searched_from_hz(count, sample_hz):
    """Nearest offset from the carrier that spur() searches in a record of count samples."""
    return (CARRIER_BINS + 1) * sample_hz / count


def spur_dbc(phase_rad, sample_hz):
    return spur(phase_rad, sample_hz)[0]


def resolution_spectrum(phase_rad, sample_hz, rbw_hz=1e5):
    """Offsets in Hz and the share of the power in a resolution bandwidth of rbw_hz about each.

    The spectrum of exp(j phi) is summed over rbw_hz (circularly) with no
    window, because a time window would weight the frequencies of a sweep,
    so the run should span whole periods of any profile.
    """
    phase = _phase(phase_rad, sample_hz)
    bins = int(round(rbw_hz * phase.size / sample_hz))
    if bins < MINIMUM_RBW_BINS:
        raise SpectrumError(f"the run resolves {sample_hz / phase.size:.0f} Hz, too coarse for {rbw_hz:.0f} Hz")
    if bins >= phase.size:
        raise SpectrumError("the resolution bandwidth covers the whole spectrum")
    power = power_spectrum(np.exp(1j * phase), np.ones(phase.size))
    wrapped = np.concatenate((power[-(bins // 2):], power, power[:bins - 1 - bins // 2]))
    sums = np.convolve(wrapped, np.ones(bins), "valid") / power.sum()
    offsets = np.fft.fftfreq(phase.size, 1 / sample_hz)
    order = np.argsort(offsets)
    return offsets[order], sums[order]


def spread_gain_db(phase_rad, sample_hz, rbw_hz=1e5):
    """Peak reduction against an unspread carrier, in a resolution bandwidth of rbw_hz.

    The largest share of the power in any resolution bandwidth is compared
    with the whole, which an unspread carrier would put into one.
    """
    _, shares = resolution_spectrum(phase_rad, sample_hz, rbw_hz)
    return -10 * np.log10(shares.max())
