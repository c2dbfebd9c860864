import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from model import mash

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cosim" / "test_cosim.spice"
BUILD = ROOT / "benches" / "cosim" / "build.py"
SAMPLES = 32
LATENCY = 7
RATIO_RESET = 24


def run_deck(folder, n, seed, fractional):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    vvp = folder / "build" / "cosim" / "sapsyn_mash.vvp"
    command = [sys.executable, str(BUILD), "--n", n, "--seed", str(seed), "--output", str(vvp)]
    if not fractional:
        command.append("--integer")
    subprocess.run(command, check=True, capture_output=True, text=True)
    assert vvp.is_file(), f"{vvp} was not built"
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^ratio_(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert len(printed) == SAMPLES + 1, result.stdout[-2000:]
    reset = float(printed.pop("reset"))
    return reset, [float(printed[str(k)]) for k in range(SAMPLES)]


@pytest.mark.parametrize("n, seed, fractional", [
    ("23.75", 1, True),
    ("3166617/262144", 54321, True),
    ("20", 1, False),
])
def test_cosim_matches_reference(tmp_path, n, seed, fractional):
    reset, printed = run_deck(tmp_path, n, seed, fractional)
    word = int(Fraction(n) * (1 << mash.WIDTH))
    integer = word >> mash.WIDTH
    reference = mash.ratios(word, SAMPLES, seed=seed, fractional=fractional)
    expected = [RATIO_RESET] + [integer] * (LATENCY - 1) + reference[:SAMPLES - LATENCY]

    assert reset == RATIO_RESET
    assert printed == expected
    if fractional:
        early = [RATIO_RESET] + [integer] * (LATENCY - 2) + reference[:SAMPLES - LATENCY + 1]
        late = [RATIO_RESET] + [integer] * LATENCY + reference[:SAMPLES - LATENCY - 1]
        assert printed != early and printed != late

