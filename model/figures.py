"""Model figures of one corner's fit, as the blocks bench prints them.

`python -m model.figures FIT.json` prints `name = value` lines. Every
figure is a model estimate from the fit, with the band and trim that the
logic would choose at each ratio.
"""

import math
import sys

import numpy as np

from model import loop, mash, noise, spectra
from model.fit import Fit, FitError, load

RATIOS = [12 + k / 32 for k in range(12 * 32 + 1)]
BANDWIDTH_CENTRE_HZ = 1e6
TOP_RATIO = 24.0
SPUR_WORDS = 1000
SPUR_SETTLE = 512
SPUR_CYCLES = 8192
SPUR_SEED = 7
SPREAD_CARRIERS_HZ = (0.604e9, 0.7e9, 0.8e9, 0.9e9, 1.0e9, 1.1e9, 1.2e9)
SPREAD_SETTLE = 800
SPREAD_PERIODS = 4
NO_SPUR_DBC = -200.0
CENTRE_CARRIERS_HZ = {"0p604": 0.604e9, "0p9": 0.9e9, "1p2": 1.2e9}
ORDER3_CYCLE_WORD = 98765
DITHER_VARIANCE = 0.25
NOT_LEGAL = "centre spread is not legal at that carrier, where an end of its triangle would leave N = 12 to 24"


def choice(fit, ndiv):
    band, _ = loop.operating_point(fit, ndiv)
    trim, _ = loop.trim_for(fit, band, ndiv)
    return band, trim


def worst_margin(values):
    """Smallest phase margin."""
    return min(values)


def worst_bandwidth(values):
    """Bandwidth farthest from the 1 MHz centre, on either side."""
    return max(values, key=lambda value: abs(value - BANDWIDTH_CENTRE_HZ))


def dynamics(fit):
    results = []
    for ndiv in RATIOS:
        band, trim = choice(fit, ndiv)
        results.append(loop.bandwidth_phase_margin(fit, band, ndiv, trim))
    return worst_bandwidth([bw for bw, _ in results]), worst_margin([pm for _, pm in results])


def spur_words(count=None, seed=SPUR_SEED):
    """6.18 words: near-integer at every integer part, near simple fractions, then random."""
    count = SPUR_WORDS if count is None else count
    unit = 1 << mash.WIDTH
    steps = [1, 3, 7, 64, 262, 393, 524, 786, 1311, 2621, 5243, 13107]
    integers = list(range(mash.N_MIN, mash.N_MAX))
    words = {integer * unit + fraction for integer in integers for step in steps for fraction in (step, unit - step)}
    centres = (unit // 2, unit // 4, 3 * unit // 4, unit // 3, 2 * unit // 3, unit // 8)
    offsets = [centre + sign * step for centre in centres for step in steps for sign in (1, -1)]
    words.update(integers[k % len(integers)] * unit + offset for k, offset in enumerate(offsets))
    generator = np.random.default_rng(seed)
    while len(words) < count:
        words.add(int(generator.integers(mash.N_MIN * unit + 1, mash.N_MAX * unit)))
    words = sorted(words)
    return [words[k] for k in np.linspace(0, len(words) - 1, count).round().astype(int)]


def output_phase(run, ndiv, fit, start):
    """Output phase in rad against a carrier of ndiv times the reference, the sampling's images taken out."""
    ndiv = np.asarray(ndiv, dtype=float)[:, None]
    phase = run["phase_cycles"][:, start:] - ndiv * fit.reference_hz * run["ref_s"][:, start:]
    if not np.all(np.isfinite(phase)):
        raise loop.LoopError("a run lost a reference edge")
    return loop.continuous_phase(2 * math.pi * phase, fit)


def locked_runs(fit, ratios, ndivs, cycles):
    choices = [choice(fit, ndiv) for ndiv in ndivs]
    bands = np.array([band for band, _ in choices])
    trims = np.array([trim for _, trim in choices])
    start = np.array([loop.lock_vctrl(fit, band, ndiv) for band, ndiv in zip(bands, ndivs)])
    initial = loop.quantisation_start(ratios, np.asarray(ndivs), fit.reference_hz)
    return loop.simulate(fit, bands, trims, ratios, cycles, start, initial_error_s=initial)


def fractional_spur(fit, order=mash.ORDER, dither=False):
    words = spur_words()
    ndivs = [word / (1 << mash.WIDTH) for word in words]
    cycles = SPUR_SETTLE + SPUR_CYCLES
    run = locked_runs(fit, mash.many_ratios(words, cycles + 1, order=order, dither=dither), ndivs, cycles)
    phase = output_phase(run, ndivs, fit, SPUR_SETTLE)
    # a run with no line found contributes the level a line would have needed
    found = [spectra.spur(row, fit.reference_hz) for row in phase]
    worst = int(np.argmax([level for level, _, _ in found]))
    return found[worst][0], ndivs[worst], found[worst][2]


def carrier_ratios(fit, carriers_hz):
    unit = 1 << mash.WIDTH
    return [round(carrier / fit.reference_hz * unit) / unit for carrier in carriers_hz]


def centre_ratios(ndiv, count):
    """Ratios of the centre profile with the step that an NDIV write sets."""
    word = mash.ndiv_word(ndiv)
    return mash.profile_ratios(word, mash.spread_step(word), count, centre=True)


def spread_phases(fit, ndivs, depth=loop.SPREAD_DEPTH, centre=False):
    """Output phase over whole triangle periods at each ratio, with the spread at depth (0 for none).

    The centre profile always has the depth that an NDIV write sets.
    """
    period = 2 * loop.SPREAD_HALF
    cycles = SPREAD_SETTLE + SPREAD_PERIODS * period
    if centre:
        ratios = np.array([centre_ratios(ndiv, cycles + 1) for ndiv in ndivs])
    else:
        ratios = np.array([loop.spread_ratios(ndiv, cycles + 1, depth=depth) for ndiv in ndivs])
    return output_phase(locked_runs(fit, ratios, ndivs, cycles), ndivs, fit, SPREAD_SETTLE)


def spread_gain(fit):
    ndivs = carrier_ratios(fit, SPREAD_CARRIERS_HZ)
    gains = [spectra.spread_gain_db(row, fit.reference_hz) for row in spread_phases(fit, ndivs)]
    return min(gains), ndivs[int(np.argmin(gains))]


def centre_spread_gains(fit):
    """Centre profile's spread gain at each named carrier, None where the profile is not legal."""
    ndivs = dict(zip(CENTRE_CARRIERS_HZ, carrier_ratios(fit, CENTRE_CARRIERS_HZ.values())))
    legal = [name for name, ndiv in ndivs.items()
             if mash.centre_spread_legal(mash.ndiv_word(ndiv), mash.spread_step(mash.ndiv_word(ndiv)))]
    phases = spread_phases(fit, [ndivs[name] for name in legal], centre=True) if legal else []
    gains = dict(zip(legal, (spectra.spread_gain_db(row, fit.reference_hz) for row in phases)))
    return {name: gains.get(name) for name in CENTRE_CARRIERS_HZ}


def modulator_jitter_ps(fit, band, ndiv, trim, order=mash.ORDER, dither=False, low_hz=1e4, high_hz=25e6):
    """rms jitter of the modulator alone through the loop, over the jitter band.

    The last stage's error is white and uniform and reaches the ratio shaped
    by (1 - z^-1)^order, so the divider's phase, its running sum, carries
    one difference less. The dither bit reaches the ratio unshaped, in units
    of 2^-18 with a variance of 1/4.
    """
    offsets = np.geomspace(low_hz, high_hz, noise.JITTER_POINTS)
    open_loop = loop.open_loop(fit, band, ndiv, trim, offsets)
    passed = np.abs(open_loop / (1 + open_loop)) ** 2
    difference = 2 * np.sin(np.pi * offsets / fit.reference_hz)
    density = (2 * math.pi) ** 2 * 2 / (12 * fit.reference_hz) * difference ** (2 * (order - 1))
    if dither:
        density += ((2 * math.pi) ** 2 * 2 * DITHER_VARIANCE / (fit.reference_hz * 4.0 ** mash.WIDTH)
                    / difference ** 2)
    variance = np.trapezoid(density * passed, offsets)
    return math.sqrt(variance) / (2 * math.pi * ndiv * fit.reference_hz) * 1e12


def fractional_jitter_ps(fit, band, ndiv, trim, order=mash.ORDER, dither=False):
    """Device noise and the modulator of the given order, with or without dither, at one ratio."""
    device = noise.jitter_rms_ps(fit, band, ndiv, trim)
    return math.hypot(device, modulator_jitter_ps(fit, band, ndiv, trim, order, dither))


def mode_figures(fit):
    """Figures of the later modes, beside the ones of the plain modulator."""
    band, trim = choice(fit, TOP_RATIO)
    result = {}
    for name, order, dither in (("dither", mash.ORDER, True), ("order3", 3, False)):
        spur, spur_ndiv, spur_line = fractional_spur(fit, order, dither)
        result[f"spur_frac_{name}_dbc"] = spur
        result[f"spur_frac_{name}_ndiv"] = spur_ndiv
        result[f"spur_frac_{name}_is_line"] = int(spur_line)
        result[f"jitter_frac_{name}_ps"] = fractional_jitter_ps(fit, band, TOP_RATIO, trim, order, dither)
    result["cycle_order3"] = mash.cycle(ORDER3_CYCLE_WORD, order=3)
    for name, gain in centre_spread_gains(fit).items():
        result[f"spread_gain_centre_{name}_db"] = gain
    return result


def corner_figures(fit):
    """Figures of a fit, given as a Fit or as the fit file's dictionary."""
    if isinstance(fit, dict):
        fit = Fit(fit, "fit")
    bw, pm = dynamics(fit)
    band, trim = choice(fit, TOP_RATIO)
    spur, spur_ndiv, spur_line = fractional_spur(fit)
    gain, gain_ndiv = spread_gain(fit)
    reference = loop.reference_spur_dbc(fit, band, TOP_RATIO, trim)
    return {
        "pm_deg": pm,
        "bw_mhz": bw / 1e6,
        "jitter_int_ps": noise.jitter_rms_ps(fit, band, TOP_RATIO, trim),
        "spur_frac_dbc": spur,
        "spur_frac_ndiv": spur_ndiv,
        "spur_frac_is_line": int(spur_line),
        "spread_gain_db": gain,
        "spread_gain_ndiv": gain_ndiv,
        "jitter_frac_ps": noise.jitter_rms_ps(fit, band, TOP_RATIO, trim, fractional=True),
        "ref_spur_dbc": max(reference, NO_SPUR_DBC),
        **mode_figures(fit),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m model.figures FIT.json", file=sys.stderr)
        return 2
    try:
        figures = corner_figures(load(argv[0]))
    except (FitError, loop.LoopError, spectra.SpectrumError, mash.CycleError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if value is None:
            print(f"note: {name} is not given, because {NOT_LEGAL}")
            continue
        if not math.isfinite(value):
            print(f"figures: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
