"""Cold start of the logic around the plant built from one fit.

    python -m tb.coldstart --fit FIT.json --ndiv 23.75 [--spread] --folder DIR

prints lock_time_us and exits non-zero when the loop does not lock.
"""

import argparse
import json
import sys
from pathlib import Path

from model import fit as fit_module
from tb import harness, simulate


def main(argv=None):
    parser = argparse.ArgumentParser(description="cold start of sapsyn_ctrl around the loop model")
    parser.add_argument("--fit", required=True)
    parser.add_argument("--ndiv", required=True, type=float)
    parser.add_argument("--spread", action="store_true")
    parser.add_argument("--folder", required=True)
    arguments = parser.parse_args(argv)

    if not 12 <= arguments.ndiv <= 24:
        print(f"coldstart: N = {arguments.ndiv} is outside 12 to 24", file=sys.stderr)
        return 2
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = folder / "figures.json"
    if figures.exists():
        figures.unlink()
    try:
        fit_module.load(arguments.fit)
        runner = simulate.build(folder)
        outcomes = simulate.run(runner, folder, "tb.coldstart_case", {
            "SAPSYN_FIT": str(Path(arguments.fit).resolve()),
            "SAPSYN_NDIV": repr(arguments.ndiv),
            "SAPSYN_SPREAD": "1" if arguments.spread else "0",
            "SAPSYN_FIGURES": str(figures),
        })
    except (fit_module.FitError, simulate.SimulationError, harness.HarnessError) as error:
        print(f"coldstart: {error}", file=sys.stderr)
        return 1

    (name, passed, message), = outcomes
    if not passed:
        print(f"coldstart: N = {arguments.ndiv} failed: {message}", file=sys.stderr)
        return 1
    try:
        lock_us = json.loads(figures.read_text())["lock_time_us"]
    except (OSError, ValueError, KeyError) as error:
        print(f"coldstart: no lock time was recorded ({error})", file=sys.stderr)
        return 1
    print(f"lock_time_us = {lock_us:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
