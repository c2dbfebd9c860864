import random
import shutil
import subprocess
from pathlib import Path

import pytest

from model import trim_law

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sapsyn_trim.sv", ROOT / "rtl" / "sapsyn_clock_gate.sv",
           ROOT / "tests" / "rtl" / "sapsyn_trim_tb.sv"]
# start to done, as the sequencer's timing was built around it
CYCLES_TO_DONE = 34


def expected(count_low, count_high, ndiv):
    """Trim, clamp and target flags from exact integer products, the rule the logic must meet."""
    ratio = ndiv >> 18
    outside = 256 * ndiv < (count_low * ratio) << 18 or 256 * ndiv > (count_high * ratio) << 18
    difference = count_high - count_low
    if difference <= 0:
        return trim_law.NOMINAL, True, outside
    lhs = (2 * difference * ratio) << 18
    below = [lhs < (2 * bound + 1) * ndiv for bound in trim_law.bounds()]
    code = sum(below[1:trim_law.CODES])
    return code, not below[0] or below[trim_law.CODES], outside


def cases(seed=7, count=400):
    generator = random.Random(seed)
    found = []
    for _ in range(count):
        ndiv = generator.randint(12 << 18, 24 << 18)
        ratio = ndiv >> 18
        centre = 256 * ndiv / (ratio << 18)
        difference = generator.choice([generator.randint(1, 400), generator.randint(40, 160), 0,
                                       -generator.randint(1, 20)])
        low = max(0, int(centre - difference / 2) + generator.randint(-30, 30))
        found.append((low, min(4095, max(0, low + difference)), ndiv))
    # both ends of the table, and words at the edges of the range
    for ndiv in (12 << 18, 24 << 18, (18 << 18) + 12345):
        ratio = ndiv >> 18
        for difference in (1, 2, 49, 50, 51, 148, 149, 150, 151, 1000, 4095):
            found.append((0, difference, ndiv))
    # every whole difference across the table at one word, where the rounding decides
    for difference in range(40, 170):
        found.append((200, 200 + difference, (23 << 18) + 196608))
    return found


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on the path"
    folder = tmp_path_factory.mktemp("trim")
    inputs = cases()
    case_file = folder / "cases.txt"
    case_file.write_text("".join(f"{low} {high} {ndiv}\n" for low, high, ndiv in inputs))
    build = folder / "trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "sapsyn_trim_tb", "-o", str(build),
                    *map(str, SOURCES)], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(build), f"+cases={case_file}"], capture_output=True, text=True,
                         check=True)
    assert "finished" in run.stdout, run.stdout[-2000:]
    rows = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("result ")]
    assert len(rows) == len(inputs), f"{len(rows)} results for {len(inputs)} cases"
    return inputs, [tuple(map(int, row)) for row in rows]


def test_trim_matches_the_exact_products(results):
    inputs, rows = results
    wrong = [(case, row[:3], expected(*case)) for case, row in zip(inputs, rows)
             if (row[0], bool(row[1]), bool(row[2])) != expected(*case)]
    assert not wrong, f"{len(wrong)} of {len(inputs)} differ, first {wrong[0]}"


def test_trim_ends_on_the_same_cycle_as_before(results):
    _, rows = results
    assert {row[3] for row in rows} == {CYCLES_TO_DONE - 1}


def test_both_clamps_and_the_nominal_code_occur(results):
    inputs, rows = results
    codes = {row[0] for row in rows}
    assert {0, trim_law.CODES - 1, trim_law.NOMINAL} <= codes
    assert any(row[1] for row in rows) and any(not row[1] for row in rows)
