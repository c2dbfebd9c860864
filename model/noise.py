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
from model.fit import VTOI_LINES, FitError

BOLTZMANN = 1.380649e-23
REFERENCE_FLOOR_DBC_HZ = -150.0
MODULATOR_ORDER = 4
JITTER_POINTS = 2000
FLICKER_REFERENCE_HZ = 1e6
TINY = 1e-300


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


def _flicker(corner_hz, exponent, offsets):
    """Flicker over white, fc / 1 MHz (1 MHz / f)^g, which is fc / f for pure 1/f."""
    return corner_hz / FLICKER_REFERENCE_HZ * (FLICKER_REFERENCE_HZ / offsets) ** exponent


def _table_at(offsets_hz, values, offsets):
    """A density table read at the offsets, by straight lines on log scales."""
    if offsets.min() < offsets_hz[0] * (1 - 1e-9) or offsets.max() > offsets_hz[-1] * (1 + 1e-9):
        raise FitError(f"the V-to-I table covers {offsets_hz[0]:.4g} to {offsets_hz[-1]:.4g} Hz, "
                       f"not {offsets.min():.4g} to {offsets.max():.4g} Hz")
    logged = np.log(np.maximum(values, TINY))
    return np.exp(np.interp(np.log(offsets), np.log(offsets_hz), logged))


def phase_noise_by_source(fit, band, ndiv, trim, offsets_hz, fractional=False):
    """Output phase noise in dBc/Hz at each offset, for every source, in total and by V-to-I line.

    The ring's entry gives its whole noise at 1 MHz, white and upconverted
    flicker, at the carrier where it was measured. The V-to-I's lines
    (vtoi_bias_diodes, vtoi_tuning_core, vtoi_fixed_share) are parts of vtoi
    and are not counted again in the total.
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
    # the ring's relative noise, carried to the carrier
    scale = (carrier / noise["vco_freq_hz"]) ** 2

    # the ring's entry is its whole noise at 1 MHz, flicker included, so its white part is smaller
    corner = noise["vco_flicker_corner_hz"]
    ring = 2 * 10 ** (noise["vco_l_1mhz_dbc_hz"] / 10) / (1 + corner / FLICKER_REFERENCE_HZ) * scale
    kelvin = fit.temp_c + 273.15
    resistors = _resistor_transfers(fit.filter, offsets)
    density = {
        "ring": ring * (FLICKER_REFERENCE_HZ / offsets) ** 2
        * (1 + _flicker(corner, noise["vco_flicker_exponent"], offsets)) * rejected,
        "pump": noise["pump_in2_a2_hz"]
        * (1 + _flicker(noise["pump_flicker_corner_hz"], noise["pump_flicker_exponent"], offsets))
        * np.abs(transimpedance(fit.filter, offsets)) ** 2 * control,
        "r1": 4 * BOLTZMANN * kelvin * fit.filter["r1_ohm"] * np.abs(resistors["r1"]) ** 2 * control,
        "r3": 4 * BOLTZMANN * kelvin * fit.filter["r3_ohm"] * np.abs(resistors["r3"]) ** 2 * control,
        "reference": 2 * 10 ** (REFERENCE_FLOOR_DBC_HZ / 10) * ndiv ** 2 * passed,
    }
    lines = {}
    if fit.has_lines:
        # frequency noise of the ring, so its phase is S_f / f^2
        frequency = scale / offsets ** 2 * rejected
        tables = noise["vtoi_hz2_hz"]
        density["vtoi"] = _table_at(noise["vtoi_offsets_hz"], tables["total"], offsets) * frequency
        lines = {f"vtoi_{line}": _table_at(noise["vtoi_offsets_hz"], tables[line], offsets) * frequency
                 for line in VTOI_LINES}
    else:
        density["vtoi"] = noise["vtoi_vn2_v2_hz"] * (1 + noise["vtoi_flicker_corner_hz"] / offsets) * control
    if fractional:
        density["modulator"] = modulator_density(offsets, fit.reference_hz) * passed
    density["total"] = sum(density.values())
    density.update(lines)
    return {name: 10 * np.log10(np.maximum(value, TINY) / 2) for name, value in density.items()}


def line_sources(fit):
    """The model's sources that make up each line of the jitter budget."""
    if not fit.has_lines:
        raise FitError(f"{fit.source} was recorded before the V-to-I was measured by budget line")
    return {"ring": ["ring"], **{line: [f"vtoi_{line}"] for line in VTOI_LINES},
            "pump": ["pump", "r1", "r3", "reference"]}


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
    return jitter_by_group(fit, band, ndiv, trim, {"": ["total"] if sources is None else sources},
                           low_hz, high_hz, fractional)[""]


def budget_jitter_ps(fit, band, ndiv, trim, low_hz=1e4, high_hz=25e6):
    """rms jitter of each line of the jitter budget, by the line's name."""
    return jitter_by_group(fit, band, ndiv, trim, line_sources(fit), low_hz, high_hz)


def jitter_by_group(fit, band, ndiv, trim, groups, low_hz=1e4, high_hz=25e6, fractional=False):
    """rms jitter of each named group of sources, over one shared grid of offsets."""
    if not 0 < low_hz < high_hz <= 0.5 * fit.reference_hz:
        raise ValueError("the jitter band must lie between zero and half the reference")
    offsets = np.geomspace(low_hz, high_hz, JITTER_POINTS)
    noise = phase_noise_by_source(fit, band, ndiv, trim, offsets, fractional)
    result = {}
    for group, names in groups.items():
        missing = [name for name in names if name not in noise]
        if missing:
            raise FitError(f"the model has no source {', '.join(missing)} for {fit.source}")
        density = sum(2 * 10 ** (noise[name] / 10) for name in names)
        variance = np.trapezoid(density, offsets)
        result[group] = math.sqrt(variance) / (2 * math.pi * ndiv * fit.reference_hz) * 1e12
    return result
