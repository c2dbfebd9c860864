"""Phase noise of the locked loop by source, and rms jitter.

Every figure here is a model estimate: the device noise comes from the
fit's .noise and impulse-sensitivity runs, and each source reaches the
output through the loop's own closed-loop transfer. Phase noise is single
sideband, L(f) = S_phi(f) / 2.
"""

import math

import numpy as np

from model import loop
from model.filter import transimpedance
from model.fit import FitError

BOLTZMANN = 1.380649e-23
REFERENCE_FLOOR_DBC_HZ = -150.0
MODULATOR_ORDER = 4
JITTER_POINTS = 2000


def _resistor_transfers(values, frequency_hz):
    """vctrl per volt of noise in series with R1 and with R3."""
    r1, c1, c2 = values["r1_ohm"], values["c1_f"], values["c2_f"]
    r3, c3 = values["r3_ohm"], values["c3_f"]
    s = 2j * np.pi * frequency_hz
    admittance = np.zeros(frequency_hz.shape + (3, 3), dtype=complex)
    admittance[..., 0, 0] = s * c1 + 1 / r1
    admittance[..., 0, 1] = admittance[..., 1, 0] = -1 / r1
    admittance[..., 1, 1] = s * c2 + 1 / r1 + 1 / r3
    admittance[..., 1, 2] = admittance[..., 2, 1] = -1 / r3
    admittance[..., 2, 2] = s * c3 + 1 / r3
    injected = {"r1": np.array([-1 / r1, 1 / r1, 0.0]), "r3": np.array([0.0, 1 / r3, -1 / r3])}
    return {name: np.linalg.solve(admittance, np.broadcast_to(current[:, None], frequency_hz.shape + (3, 1)))[..., 2, 0]
            for name, current in injected.items()}


def phase_noise_by_source(fit, band, ndiv, trim, offsets_hz, fractional=False):
    """Output phase noise in dBc/Hz at each offset, for every source and in total.

    The ring's entry gives its whole noise at 1 MHz, white and upconverted
    flicker, at the carrier where it was measured.
    """
    if fit.noise is None:
        raise FitError(f"{fit.source} has no noise entries")
    offsets = np.asarray(offsets_hz, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
        raise ValueError("offsets must be a list of positive frequencies")
    noise = fit.noise
    carrier = ndiv * fit.reference_hz
    kvco = fit.band(band).gain(loop.lock_vctrl(fit, band, ndiv))
    open_loop = loop.open_loop(fit, band, ndiv, trim, offsets)
    rejected = np.abs(1 / (1 + open_loop)) ** 2
    passed = np.abs(open_loop / (1 + open_loop)) ** 2
    # a disturbance at vctrl, in rad^2/Hz of output phase per V^2/Hz
    control = (kvco / offsets) ** 2 * rejected

    # the ring's entry is its whole noise at 1 MHz, flicker included, so its white part is smaller
    corner = noise["vco_flicker_corner_hz"]
    ring = (2 * 10 ** (noise["vco_l_1mhz_dbc_hz"] / 10) / (1 + corner / 1e6)
            * (carrier / noise["vco_freq_hz"]) ** 2)
    kelvin = fit.temp_c + 273.15
    resistors = _resistor_transfers(fit.filter, offsets)
    density = {
        "ring": ring * (1e6 / offsets) ** 2 * (1 + corner / offsets) * rejected,
        "pump": noise["pump_in2_a2_hz"] * (1 + noise["pump_flicker_corner_hz"] / offsets)
        * np.abs(transimpedance(fit.filter, offsets)) ** 2 * control,
        "vtoi": noise["vtoi_vn2_v2_hz"] * (1 + noise["vtoi_flicker_corner_hz"] / offsets) * control,
        "r1": 4 * BOLTZMANN * kelvin * fit.filter["r1_ohm"] * np.abs(resistors["r1"]) ** 2 * control,
        "r3": 4 * BOLTZMANN * kelvin * fit.filter["r3_ohm"] * np.abs(resistors["r3"]) ** 2 * control,
        "reference": 2 * 10 ** (REFERENCE_FLOOR_DBC_HZ / 10) * ndiv ** 2 * passed,
    }
    if fractional:
        density["modulator"] = modulator_density(offsets, fit.reference_hz) * passed
    density["total"] = sum(density.values())
    return {name: 10 * np.log10(value / 2) for name, value in density.items()}


def modulator_density(offsets, reference_hz):
    """Divider phase of the MASH 1-1-1-1 in rad^2/Hz of output phase, one-sided.

    The running sum of (ratio - N) is the last stage's uniform error shaped
    by (1 - z^-1)^3, and each unit of it moves the divided edge by one
    oscillator cycle, 2 pi of output phase.
    """
    shaping = (2 * np.sin(np.pi * offsets / reference_hz)) ** (2 * (MODULATOR_ORDER - 1))
    return (2 * np.pi) ** 2 * 2 / (12 * reference_hz) * shaping


def jitter_rms_ps(fit, band, ndiv, trim, low_hz=1e4, high_hz=25e6, fractional=False, sources=None):
    """rms jitter over low_hz to high_hz from the total phase noise (or the named sources)."""
    if not 0 < low_hz < high_hz <= 0.5 * fit.reference_hz:
        raise ValueError("the jitter band must lie between zero and half the reference")
    offsets = np.geomspace(low_hz, high_hz, JITTER_POINTS)
    noise = phase_noise_by_source(fit, band, ndiv, trim, offsets, fractional)
    names = ["total"] if sources is None else sources
    density = sum(2 * 10 ** (noise[name] / 10) for name in names)
    variance = np.trapezoid(density, offsets)
    return math.sqrt(variance) / (2 * math.pi * ndiv * fit.reference_hz) * 1e12
