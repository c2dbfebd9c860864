"""The logic bench: sapsyn_ctrl in Icarus around the loop model fitted at tt, and the modulator alone.

Prints failures, tests, mod_mismatches, mod_samples, cycle_10bit,
reset_unknown_outputs and cal_fail_flagged as `name = value` lines.
"""

import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import fit as fit_module  # noqa: E402
from model import mash  # noqa: E402
from tb import simulate  # noqa: E402

RECORDED_FIT = ROOT / "runs" / "fit_tt.json"
FIRST_CUT_FIT = ROOT / "tests" / "cases" / "fit_tt_first_cut.json"
MASH_SOURCES = [ROOT / "rtl" / "sapsyn_mash.sv", ROOT / "tb" / "sapsyn_mash_run.sv"]

SAMPLES = 1 << 16
LATENCY = 7
SAMPLE_WORD = mash.ndiv_word(17) + 78643
SAMPLE_SEED = 12345
CYCLE_WIDTH = 10
CYCLE_WORD = (20 << CYCLE_WIDTH) + 1
CYCLE_BUDGET = 1 << 12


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


def run_vvp(folder, width, ndiv, seed, count, name):
    build = folder / f"{name}.vvp"
    out = folder / f"{name}.txt"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "sapsyn_mash_run", f"-Psapsyn_mash_run.WIDTH={width}",
                               "-o", str(build), *map(str, MASH_SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"the modulator did not compile:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(build), f"+ndiv={ndiv}", f"+seed={seed}", f"+count={count}",
                             f"+out={out}"], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or f"done {count}" not in result.stdout:
        raise BenchError(f"the modulator run {name} stopped:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    rows = []
    for number, line in enumerate(out.read_text().splitlines()):
        fields = line.split()
        if len(fields) != 11 or not all(field.lstrip("-").isdigit() for field in fields):
            raise BenchError(f"{out} line {number + 1} is garbled: {line!r}")
        index, ratio, y, *state = map(int, fields)
        if index != number:
            raise BenchError(f"{out} line {number + 1} holds sample {index}")
        rows.append((ratio, y, tuple(state)))
    if len(rows) != count:
        raise BenchError(f"{out} holds {len(rows)} samples, not {count}")
    cycle = [line for line in result.stdout.splitlines() if line.startswith("cycle = ")]
    if len(cycle) != 1:
        raise BenchError(f"the modulator run {name} printed no cycle")
    return rows, int(cycle[0].split("=")[1])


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


def main():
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

        mismatches, samples = compare_modulator(folder)
        outcomes.append(("modulator_matches_the_reference", mismatches == 0 and samples == SAMPLES,
                         f"{mismatches} of {samples} samples differ"))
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
