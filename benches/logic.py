"""The logic bench: sapsyn_ctrl in Icarus around the loop model fitted at tt, and the modulator in every mode.

Prints failures, tests, mod_mismatches, mod_samples, cycle_10bit,
reset_unknown_outputs, cal_fail_flagged, bench_minutes and bench_wall_minutes
as `name = value` lines.
"""

import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit as fit_module  # noqa: E402
from model import mash  # noqa: E402
from tb import simulate  # noqa: E402

RECORDED_FIT = ROOT / "runs" / "fit_tt.json"
FIRST_CUT_FIT = ROOT / "tests" / "cases" / "fit_tt_first_cut.json"
MASH_SOURCES = [ROOT / "rtl" / "sapsyn_mash.sv", ROOT / "tb" / "sapsyn_mash_run.sv"]
RATIO_SOURCES = [ROOT / "rtl" / name for name in ("sapsyn_ratio.sv", "sapsyn_mash.sv", "sapsyn_spread.sv",
                                                   "sapsyn_sync.sv", "sapsyn_clock_gate.sv")] + \
    [ROOT / "tb" / "sapsyn_ratio_run.sv"]

SAMPLES = 1 << 16
LATENCY = 7
SAMPLE_WORD = mash.ndiv_word(17) + 78643
SAMPLE_SEED = 12345
CYCLE_WIDTH = 10
CYCLE_WORD = (20 << CYCLE_WIDTH) + 1
CYCLE_BUDGET = 1 << 12

# every later mode against the reference, each with its own word and seed; the
# spread profiles run through the word handshake, the triangle and the modulator
MODES = {
    "dither": dict(ndiv=mash.ndiv_word(19) + 131071, seed=4321, dither=True),
    "order3": dict(ndiv=mash.ndiv_word(13) + 98765, seed=12345, order=3),
    "order3_dither": dict(ndiv=mash.ndiv_word(22) + 200001, seed=99, order=3, dither=True),
    "down_spread": dict(ndiv=mash.ndiv_word(20) + 150001, seed=777, spread=True),
    "centre_spread": dict(ndiv=mash.ndiv_word(12) + 8001, seed=4321, spread=True, centre=True),
    "centre_spread_order3": dict(ndiv=mash.ndiv_word(23) + 246255, seed=555, spread=True, centre=True, order=3),
}


class BenchError(RuntimeError):
    pass


def choose_fit(path=None):
    if path is not None:
        chosen = Path(path)
    elif RECORDED_FIT.exists():
        chosen = RECORDED_FIT
    else:
        chosen = FIRST_CUT_FIT
    try:
        fit_module.load(chosen)
    except fit_module.FitError as error:
        raise BenchError(str(error)) from None
    return chosen


def mode_arguments(order=mash.ORDER, dither=False, spread=False):
    return ["+order3"] * (order == 3) + ["+dither"] * dither + ["+spread"] * spread


def compile_run(folder, name, top, sources, parameters=()):
    build = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, *parameters, "-o", str(build), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{top} did not compile:\n{compiled.stderr}")
    return build


def execute(folder, build, name, count, arguments):
    result = subprocess.run(["vvp", "-n", str(build.resolve()), *arguments, f"+count={count}"],
                            capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or f"done {count}" not in result.stdout:
        raise BenchError(f"the modulator run {name} stopped:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def read_rows(lines, count, fields_per_row, source):
    """Samples numbered from 0, each a line of integers."""
    rows = []
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) != fields_per_row or not all(field.lstrip("-").isdigit() for field in fields):
            raise BenchError(f"{source} line {number + 1} is garbled: {line!r}")
        index, *values = map(int, fields)
        if index != number:
            raise BenchError(f"{source} line {number + 1} holds sample {index}")
        rows.append(values)
    if len(rows) != count:
        raise BenchError(f"{source} holds {len(rows)} samples, not {count}")
    return rows


def printed(stdout, name, label):
    lines = [line for line in stdout.splitlines() if line.startswith(f"{label} = ")]
    if len(lines) != 1:
        raise BenchError(f"the modulator run {name} printed no {label}")
    return int(lines[0].split("=")[1])


def run_vvp(folder, width, ndiv, seed, count, name, order=mash.ORDER, dither=False):
    build = compile_run(folder, name, "sapsyn_mash_run", MASH_SOURCES, [f"-Psapsyn_mash_run.WIDTH={width}"])
    out = (folder / f"{name}.txt").resolve()
    stdout = execute(folder, build, name, count,
                     [f"+ndiv={ndiv}", f"+seed={seed}", f"+out={out}", *mode_arguments(order, dither)])
    rows = [(ratio, y, tuple(state)) for ratio, y, *state in read_rows(out.read_text().splitlines(), count, 11, out)]
    return rows, printed(stdout, name, "cycle")


def run_ratio_vvp(folder, ndiv, seed, step, count, name, order=mash.ORDER, dither=False, spread=False):
    """Ratios of the divided-clock domain after one word, and the sample at which the modulator loaded."""
    build = compile_run(folder, name, "sapsyn_ratio_run", RATIO_SOURCES)
    stdout = execute(folder, build, name, count,
                     [f"+ndiv={ndiv}", f"+seed={seed}", f"+step={step}", *mode_arguments(order, dither, spread)])
    load = printed(stdout, name, "load")
    if not 0 <= load < count - LATENCY:
        raise BenchError(f"the modulator run {name} never loaded its word")
    samples = [line[len("sample "):] for line in stdout.splitlines() if line.startswith("sample ")]
    return [ratio for ratio, in read_rows(samples, count, 2, f"the run {name}")], load


def compare_mode(folder, name, ndiv, seed, order=mash.ORDER, dither=False, spread=False, centre=False):
    """Mismatches and samples of one mode, from the first modulated clock."""
    if not spread:
        rows, _ = run_vvp(folder, 18, ndiv, seed, SAMPLES + LATENCY, f"mode_{name}", order, dither)
        got = [ratio for ratio, _, _ in rows[LATENCY:]]
        wanted = mash.ratios(ndiv, SAMPLES, seed=seed, order=order, dither=dither)
    else:
        step = mash.spread_step(ndiv)
        top = mash.profile_top(ndiv, step, centre)
        ratios, load = run_ratio_vvp(folder, top, seed, step, SAMPLES + 2 * LATENCY, f"mode_{name}",
                                     order, dither, spread)
        got = ratios[load + LATENCY:][:SAMPLES]
        wanted = mash.profile_ratios(ndiv, step, SAMPLES, seed=seed, centre=centre, order=order, dither=dither,
                                     lead=1)
    return sum(1 for a, b in zip(got, wanted) if a != b) + abs(len(got) - len(wanted)), len(got)


def compare_modes(folder):
    return {name: compare_mode(folder, name, **mode) for name, mode in MODES.items()}


def tally(compared):
    """A case for each mode, the mismatches over every mode and the fewest samples that any mode compared."""
    outcomes = [(f"modulator_{name}_matches_the_reference", differ == 0 and count == SAMPLES,
                 f"{differ} of {count} samples differ") for name, (differ, count) in compared.items()]
    return outcomes, sum(differ for differ, _ in compared.values()), min(count for _, count in compared.values())


def compare_modulator(folder):
    """Ratios of the RTL against the reference, sample for sample, from the first modulated clock."""
    rows, _ = run_vvp(folder, 18, SAMPLE_WORD, SAMPLE_SEED, SAMPLES + LATENCY, "mash_samples")
    got = [ratio for ratio, _, _ in rows[LATENCY:]]
    wanted = mash.ratios(SAMPLE_WORD, SAMPLES, seed=SAMPLE_SEED)
    return sum(1 for a, b in zip(got, wanted) if a != b) + abs(len(got) - len(wanted)), len(got)


def cycle_10bit(folder):
    """Cycle counted in Icarus, confirmed by the state and the output repeating with it."""
    warm = 4
    count = warm + 2 * CYCLE_BUDGET + 2 * LATENCY + 2
    rows, counted = run_vvp(folder, CYCLE_WIDTH, CYCLE_WORD, 1, count, "mash_cycle")
    steps = [(state, y) for _, y, state in rows[warm + 1:]]
    try:
        confirmed = mash.measure_cycle(steps, rows[warm][2], budget=CYCLE_BUDGET + 1, settle=2 * LATENCY)
    except mash.CycleError as error:
        raise BenchError(f"the 10-bit cycle is not confirmed: {error}") from None
    if confirmed != counted:
        raise BenchError(f"Icarus counted a cycle of {counted}, the state repeats every {confirmed}")
    return counted


def read_figures(path):
    try:
        figures = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"the cases' figures {path} are missing or garbled: {error}") from None
    for name in ("reset_unknown_outputs", "cal_fail_flagged"):
        if not isinstance(figures.get(name), int):
            raise BenchError(f"the cases' figures hold no {name}")
    return figures


def cpu_minutes():
    """CPU time of the bench and of the simulators it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    began = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        simulate.require_simulator()
        fit = choose_fit(sys.argv[1] if len(sys.argv) > 1 else None)
        print(f"fit: {fit.relative_to(ROOT) if fit.is_relative_to(ROOT) else fit}")

        figures_path = folder / "figures.json"
        if figures_path.exists():
            figures_path.unlink()
        runner = simulate.build(folder)
        outcomes = simulate.run(runner, folder, "tb.cases",
                                {"SAPSYN_FIT": str(fit), "SAPSYN_FIGURES": str(figures_path)})
        figures = read_figures(figures_path)

        cases, mismatches, samples = tally({"plain": compare_modulator(folder), **compare_modes(folder)})
        outcomes += cases
        cycle = cycle_10bit(folder)
        outcomes.append(("ten_bit_cycle", cycle == CYCLE_BUDGET, f"cycle {cycle}"))
    except (BenchError, simulate.SimulationError, mash.CycleError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, passed, message in outcomes:
        print(f"case {name}: {'pass' if passed else 'MISS ' + (message or '').splitlines()[0]}")
    for name, time_us in sorted(figures.items()):
        if name.startswith("lock_time_us"):
            print(f"{name.replace('lock_time_us_', 'lock time ')}: {time_us:.2f} us (model)")

    print(f"failures = {sum(1 for _, passed, _ in outcomes if not passed)}")
    print(f"tests = {len(outcomes)}")
    print(f"mod_mismatches = {mismatches}")
    print(f"mod_samples = {samples}")
    print(f"cycle_10bit = {cycle}")
    print(f"reset_unknown_outputs = {figures['reset_unknown_outputs']}")
    print(f"cal_fail_flagged = {figures['cal_fail_flagged']}")
    print(f"bench_minutes = {cpu_minutes():.6g}")
    print(f"bench_wall_minutes = {(time.monotonic() - began) / 60:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
