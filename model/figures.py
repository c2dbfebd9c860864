"""Model figures of one corner's fit, as the blocks bench prints them.

`python -m model.figures [--workers N] FIT.json` prints `name = value`
lines. Every figure is a model estimate from the fit, with the band and
trim that the logic would choose at each ratio. The sweeps run side by
side in worker processes; each is cut into the same tasks whatever the
worker count, so the figures do not depend on it.
"""

import math
import multiprocessing
import os
import sys
from concurrent import futures
from itertools import groupby

import numpy as np

from model import loop, mash, noise, spectra
from model.fit import Fit, FitError, load

RATIOS = [12 + k / 32 for k in range(12 * 32 + 1)]
BANDWIDTH_CENTRE_HZ = 1e6
TOP_RATIO = 24.0
SPUR_WORDS = 1000
SPUR_SETTLE = 512
SPUR_CYCLES = 8192
NEAR_CYCLES = 65536
SPUR_SEED = 7
SPUR_MODES = {"": (mash.ORDER, False), "_dither": (mash.ORDER, True), "_order3": (3, False)}
TASK_ROWS = 4096
TASK_SAMPLES = 1 << 25
PHASE_ROWS = 128
MODEL_WORKERS = 3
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


def dynamics(fit, ratios=None):
    results = []
    for ndiv in RATIOS if ratios is None else ratios:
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
    return loop.simulate(fit, bands, trims, ratios, cycles, start, initial_error_s=initial, divided=False)


def near_integer(word):
    """True when the word's first fractional line falls where the short record is not searched.

    A word d / 2^18 from an integer puts that line d SPUR_CYCLES / 2^18 bins
    from the carrier of the short record. Its search starts past CARRIER_BINS,
    and a line within a lobe of that edge is not measured whole.
    """
    unit = 1 << mash.WIDTH
    distance = min(word % unit, unit - word % unit)
    return distance * SPUR_CYCLES < (spectra.CARRIER_BINS + spectra.LOBE_BINS + 1) * unit


def split_rows(rows, cycles):
    """Rows cut into equal tasks of at most TASK_ROWS rows and TASK_SAMPLES samples.

    The loop's event step costs about as much for one row as for a few
    hundred, so tasks are large. Without the divided edges recorded, the
    bounds keep a task within about 1 GB and give the long records one task
    and the short ones another, which take about 45 and 25 s on one core.
    The cut depends on the rows alone, never on the worker count, so the
    figures are the same with any number of workers.
    """
    count = max(1, math.ceil(len(rows) / TASK_ROWS), math.ceil(len(rows) * cycles / TASK_SAMPLES))
    size = math.ceil(len(rows) / count)
    return [rows[k:k + size] for k in range(0, len(rows), size)]


def spur_levels(fit, rows, settle, cycles):
    """Spur of each row's locked run, a row being (word, order, dither), as spectra.spur gives it."""
    unit = 1 << mash.WIDTH
    groups = groupby(rows, key=lambda row: row[1:])
    ratios = np.concatenate([mash.many_ratios([word for word, _, _ in group], settle + cycles + 1,
                                              order=order, dither=dither)
                             for (order, dither), group in groups])
    ndivs = [word / unit for word, _, _ in rows]
    run = locked_runs(fit, ratios, ndivs, settle + cycles)

    # a block of rows at a time, since the phase's transforms hold several copies of it
    found = []
    for start in range(0, len(rows), PHASE_ROWS):
        block = slice(start, start + PHASE_ROWS)
        phase = output_phase({key: value[block] for key, value in run.items()}, ndivs[block], fit, settle)
        found += [spectra.spur(row, fit.reference_hz) for row in phase]
    return found


def spur_sweep(modes):
    """Tasks of the spur sweep over the named modes, and the mode, word and record of each row.

    Near-integer words get the long record and every other word the short
    one, and the rows of all modes share tasks, since a run's cost is mostly
    per cycle.
    """
    words = spur_words()
    near = [near_integer(word) for word in words]
    tasks, places = [], []
    for cycles, long in ((NEAR_CYCLES, True), (SPUR_CYCLES, False)):
        rows = [(mode, index) for mode in modes for index, flag in enumerate(near) if flag is long]
        for part in split_rows(rows, cycles) if rows else []:
            tasks.append((spur_levels, ([(words[index], *SPUR_MODES[mode]) for mode, index in part],
                                        SPUR_SETTLE, cycles)))
            places.append([(mode, index, cycles) for mode, index in part])
    return words, tasks, places


def spur_figures(words, places, results, reference_hz):
    """Each mode's largest spur over the words, where it sits and how close to the carrier the search went.

    A word with no line found gives the level that a line would have
    needed, so spur_frac*_dbc is a bound where spur_frac*_is_line is 0, and
    spur_frac*_line_dbc is the largest line found over the words.
    """
    found = {}
    for place, result in zip(places, results):
        for (mode, index, cycles), (level, offset, line) in zip(place, result):
            found.setdefault(mode, [None] * len(words))[index] = (level, offset, line, cycles)
    figures = {}
    for mode, rows in found.items():
        worst = int(np.argmax([row[0] for row in rows]))
        level, offset, line, _ = rows[worst]
        nearest = min(spectra.searched_from_hz(row[3], reference_hz) for row in rows)
        prefix = f"spur_frac{mode}"
        figures[mode] = {
            f"{prefix}_dbc": level,
            f"{prefix}_ndiv": words[worst] / (1 << mash.WIDTH),
            f"{prefix}_is_line": int(line),
            f"{prefix}_offset_khz": abs(offset) / 1e3,
            f"{prefix}_nearest_khz": nearest / 1e3,
            f"{prefix}_line_dbc": max((row[0] for row in rows if row[2]), default=NO_SPUR_DBC),
        }
    return figures


def run_tasks(fit, tasks, workers):
    """Results of (function, arguments) tasks in order, each called as function(fit, *arguments).

    With more than one worker the tasks run in spawned processes, because
    the blocks bench has threads running when it asks for the figures.
    """
    workers = min(workers, len(tasks), os.cpu_count() or 1)
    if workers <= 1:
        return [function(fit, *arguments) for function, arguments in tasks]
    with futures.ProcessPoolExecutor(workers, mp_context=multiprocessing.get_context("spawn")) as pool:
        pending = [pool.submit(function, fit, *arguments) for function, arguments in tasks]
        return [item.result() for item in pending]


def carrier_ratios(fit, carriers_hz):
    unit = 1 << mash.WIDTH
    return [round(carrier / fit.reference_hz * unit) / unit for carrier in carriers_hz]


def centre_ratios(ndiv, count):
    """Ratios of the centre profile with the step that an NDIV write sets."""
    word = mash.ndiv_word(ndiv)
    return mash.profile_ratios(word, mash.spread_step(word), count, centre=True)


def spread_phases(fit, ndivs, depth=loop.SPREAD_DEPTH, centre=False, settle=None, periods=None):
    """Output phase over whole triangle periods at each ratio, with the spread at depth (0 for none).

    The centre profile always has the depth that an NDIV write sets.
    """
    settle = SPREAD_SETTLE if settle is None else settle
    periods = SPREAD_PERIODS if periods is None else periods
    period = 2 * loop.SPREAD_HALF
    cycles = settle + periods * period
    if centre:
        ratios = np.array([centre_ratios(ndiv, cycles + 1) for ndiv in ndivs])
    else:
        ratios = np.array([loop.spread_ratios(ndiv, cycles + 1, depth=depth) for ndiv in ndivs])
    return output_phase(locked_runs(fit, ratios, ndivs, cycles), ndivs, fit, settle)


def spread_gain(fit, carriers_hz=None, settle=None, periods=None):
    ndivs = carrier_ratios(fit, SPREAD_CARRIERS_HZ if carriers_hz is None else carriers_hz)
    phases = spread_phases(fit, ndivs, settle=settle, periods=periods)
    gains = [spectra.spread_gain_db(row, fit.reference_hz) for row in phases]
    return min(gains), ndivs[int(np.argmin(gains))]


def centre_spread_gains(fit, settle=None, periods=None):
    """Centre profile's spread gain at each named carrier, None where the profile is not legal."""
    ndivs = dict(zip(CENTRE_CARRIERS_HZ, carrier_ratios(fit, CENTRE_CARRIERS_HZ.values())))
    legal = [name for name, ndiv in ndivs.items()
             if mash.centre_spread_legal(mash.ndiv_word(ndiv), mash.spread_step(mash.ndiv_word(ndiv)))]
    phases = (spread_phases(fit, [ndivs[name] for name in legal], centre=True, settle=settle, periods=periods)
              if legal else [])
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


def budget_figures(fit):
    """Integer jitter of each line of the jitter budget at 1.2 GHz, when the fit gives the V-to-I by line."""
    if not fit.has_lines:
        return {}
    band, trim = choice(fit, TOP_RATIO)
    return {f"jitter_int_{line}_ps": value
            for line, value in noise.budget_jitter_ps(fit, band, TOP_RATIO, trim).items()}


def cycle_of(fit, word, order):
    return mash.cycle(word, order=order)


def sweep_figures(fit, modes, plain, workers):
    """Spur figures of the named modes, with the spread, dynamics and later-mode figures beside them."""
    words, tasks, places = spur_sweep(modes)
    spread = (SPREAD_SETTLE, SPREAD_PERIODS)
    tasks = tasks + [(centre_spread_gains, spread), (cycle_of, (ORDER3_CYCLE_WORD, 3))]
    if plain:
        tasks += [(spread_gain, (SPREAD_CARRIERS_HZ, *spread)), (dynamics, (RATIOS,))]
    results = run_tasks(fit, tasks, workers)
    spurs = spur_figures(words, places, results[:len(places)], fit.reference_hz)
    return spurs, dict(zip(("centre", "cycle", "spread", "dynamics"), results[len(places):]))


def later_figures(fit, spurs, others):
    band, trim = choice(fit, TOP_RATIO)
    result = {}
    for name in ("dither", "order3"):
        order, dither = SPUR_MODES[f"_{name}"]
        result.update(spurs[f"_{name}"])
        result[f"jitter_frac_{name}_ps"] = fractional_jitter_ps(fit, band, TOP_RATIO, trim, order, dither)
    result["cycle_order3"] = others["cycle"]
    for name, gain in others["centre"].items():
        result[f"spread_gain_centre_{name}_db"] = gain
    return result


def mode_figures(fit, workers=MODEL_WORKERS):
    """Figures of the later modes, beside the ones of the plain modulator."""
    spurs, others = sweep_figures(fit, ["_dither", "_order3"], False, workers)
    return later_figures(fit, spurs, others)


def corner_figures(fit, workers=MODEL_WORKERS, sweeps=None):
    """Figures of a fit, given as a Fit or as the fit file's dictionary.

    sweeps, when given, is what sweep_figures gave for every mode on the same
    fit, which may lack its noise entry, since no sweep reads it.
    """
    if isinstance(fit, dict):
        fit = Fit(fit, "fit")
    spurs, others = sweeps if sweeps is not None else sweep_figures(fit, list(SPUR_MODES), True, workers)
    bw, pm = others["dynamics"]
    gain, gain_ndiv = others["spread"]
    band, trim = choice(fit, TOP_RATIO)
    reference = loop.reference_spur_dbc(fit, band, TOP_RATIO, trim)
    return {
        "pm_deg": pm,
        "bw_mhz": bw / 1e6,
        "jitter_int_ps": noise.jitter_rms_ps(fit, band, TOP_RATIO, trim),
        **budget_figures(fit),
        **spurs[""],
        "spread_gain_db": gain,
        "spread_gain_ndiv": gain_ndiv,
        "jitter_frac_ps": noise.jitter_rms_ps(fit, band, TOP_RATIO, trim, fractional=True),
        "ref_spur_dbc": max(reference, NO_SPUR_DBC),
        **later_figures(fit, spurs, others),
    }


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    workers = MODEL_WORKERS
    if len(argv) == 3 and argv[0] == "--workers" and argv[1].isdigit() and int(argv[1]) > 0:
        workers, argv = int(argv[1]), argv[2:]
    if len(argv) != 1:
        print("usage: python -m model.figures [--workers N] FIT.json", file=sys.stderr)
        return 2
    try:
        figures = corner_figures(load(argv[0]), workers)
    except (FitError, loop.LoopError, spectra.SpectrumError, mash.CycleError, ValueError,
            futures.process.BrokenProcessPool) as error:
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
