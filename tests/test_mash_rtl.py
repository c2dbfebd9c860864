import shutil
import subprocess
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import pytest

from model import mash

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sapsyn_mash.sv", ROOT / "tests" / "rtl" / "sapsyn_mash_tb.sv"]
RATIO_RESET = 24
LATENCY = 7
PIPELINE = LATENCY - 2


@dataclass
class Inputs:
    rst_n: int = 1
    enable: int = 1
    frac_en: int = 1
    load: int = 0
    dither: int = 0
    order3: int = 0
    ndiv: int = 0
    seed: int = 1


class Expected:
    """Clock-level behaviour of the block around the reference modulator."""

    def __init__(self, width):
        self.width = width
        self.modulator = mash.Modulator(1, width)
        self.pending = deque()
        self.integers = deque([RATIO_RESET] * (LATENCY - 1))
        self.running_last = 0
        self.y_stage = 0

    def clock(self, inputs):
        if not inputs.rst_n:
            self.running_last = 0
            self.y_stage = 0
            self.integers = deque([RATIO_RESET] * (LATENCY - 1))
            return 0, RATIO_RESET
        integer, word = mash.split_ndiv(inputs.ndiv, self.width)
        y = self.y_stage
        ratio = (self.integers.popleft() + y) % 64
        self.integers.append(integer)
        running = inputs.enable & inputs.frac_en
        restart = inputs.load or (running and not self.running_last)
        self.running_last = running

        if restart or not running:
            self.integers = deque([integer] * (LATENCY - 1))
        if restart:
            self.modulator = mash.Modulator(inputs.seed | 1, self.width, 3 if inputs.order3 else 4, inputs.dither)
            self.pending = deque([0] * PIPELINE)
            self.y_stage = 0
        elif running:
            self.pending.append(self.modulator.step(word))
            self.y_stage = self.pending.popleft()
        else:
            self.y_stage = 0
        return y, ratio


@pytest.fixture(scope="module")
def simulators(tmp_path_factory):
    assert shutil.which("iverilog"), "iverilog is not on the path"
    assert shutil.which("vvp"), "vvp is not on the path"
    folder = tmp_path_factory.mktemp("mash_rtl")
    built = {}
    for width in (18, 10):
        output = folder / f"mash_{width}.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "sapsyn_mash_tb",
                        f"-Psapsyn_mash_tb.WIDTH={width}", "-o", str(output),
                        *map(str, SOURCES)], check=True)
        built[width] = output
    return folder, built


def simulate(simulators, width, vectors):
    folder, built = simulators
    bits = 6 + (width + 6) + width
    path = folder / f"vectors_{width}_{len(vectors)}.hex"
    with open(path, "w") as handle:
        for v in vectors:
            packed = (v.rst_n << (bits - 1)) | (v.enable << (bits - 2)) | (v.frac_en << (bits - 3))
            packed |= (v.load << (bits - 4)) | (v.dither << (bits - 5)) | (v.order3 << (bits - 6))
            packed |= (v.ndiv << width) | v.seed
            handle.write(f"{packed:x}\n")
    command = ["vvp", "-n", str(built[width]), f"+vectors={path}", f"+count={len(vectors)}"]
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    samples = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("sample ")]
    assert f"done {len(vectors)}" in result.stdout, result.stdout[-2000:]
    assert len(samples) == len(vectors)
    rows = []
    for k, fields in enumerate(samples):
        assert all(field.lstrip("-").isdigit() for field in fields), (k, fields)
        index, y, ratio, *state = (int(field) for field in fields)
        assert index == k
        rows.append((y, ratio, tuple(state)))
    return rows


def ndiv(n_integer, fraction, width=18):
    return (n_integer << width) | fraction


def reset_then(count, **fields):
    return [Inputs(rst_n=0, **fields)] * 2 + [Inputs(**fields)] * count


def check(simulators, width, vectors):
    rows = simulate(simulators, width, vectors)
    expected = Expected(width)
    wanted = [expected.clock(v) for v in vectors]
    got = [(y, ratio) for y, ratio, _ in rows]
    bad = [k for k in range(len(vectors)) if wanted[k] != got[k]]
    if bad:
        first = bad[0]
        pytest.fail(f"{len(bad)} mismatches, first at clock {first}: {got[first]} against {wanted[first]}")
    return rows


# fractional words

def test_n_23_75_for_65536_clocks(simulators):
    vectors = reset_then(1 << 16, ndiv=ndiv(23, 196608))
    rows = check(simulators, 18, vectors)
    ratios = [ratio for _, ratio, _ in rows[2:]]
    assert ratios[:LATENCY] == [RATIO_RESET] + [23] * (LATENCY - 1)
    assert ratios[LATENCY:LATENCY + 32] == mash.ratios(ndiv(23, 196608), 32)


@pytest.mark.parametrize("fields", [
    dict(ndiv=ndiv(12, 98765)),
    dict(ndiv=ndiv(20, 1)),
    dict(ndiv=ndiv(20, (1 << 18) - 1)),
    dict(ndiv=ndiv(23, (1 << 18) - 2)),
    dict(ndiv=ndiv(17, 78643), seed=12345),
    dict(ndiv=ndiv(17, 78643), seed=12344),
])
def test_words_and_seeds(simulators, fields):
    check(simulators, 18, reset_then(3000, **fields))


def test_even_seed_has_bit_zero_forced(simulators):
    even = simulate(simulators, 18, reset_then(200, ndiv=ndiv(17, 78643), seed=12344))
    odd = simulate(simulators, 18, reset_then(200, ndiv=ndiv(17, 78643), seed=12345))
    assert [row[:2] for row in even] == [row[:2] for row in odd]
    low = (1 << 9) - 1
    assert even[2][2][0] == 12345 & low and even[2][2][4] == 12345 >> 9
    assert even[3][2][0] == (12345 + 78643) & low


# restarts and modes

def test_load_mid_run(simulators):
    first = dict(ndiv=ndiv(23, 196608), seed=1)
    second = dict(ndiv=ndiv(14, 54321), seed=777)
    vectors = reset_then(1000, **first) + [Inputs(load=1, **second)] + [Inputs(**second)] * 2000
    vectors += [Inputs(load=1, **first)] + [Inputs(**first)] * 500
    rows = check(simulators, 18, vectors)
    after = [ratio for _, ratio, _ in rows[1002 + LATENCY:1002 + LATENCY + 100]]
    assert after == mash.ratios(ndiv(14, 54321), 100, seed=777)


def test_word_changes_without_load(simulators):
    top = ndiv(20, 150000)
    profile = [top - 39 * k for k in range(800)] + [top - 39 * (800 - k) for k in range(800)]
    vectors = [Inputs(rst_n=0, ndiv=top)] * 2 + [Inputs(ndiv=word) for word in profile * 2]
    check(simulators, 18, vectors)


def test_spread_across_an_integer(simulators):
    top = ndiv(21, 15000)
    profile = [top - 39 * k for k in range(800)] + [top - 39 * (800 - k) for k in range(800)]
    vectors = [Inputs(rst_n=0, ndiv=top)] * 2 + [Inputs(ndiv=word) for word in profile * 2]
    rows = check(simulators, 18, vectors)

    # the divider's phase against N stays within the fourth-order bound of 5 periods
    phase = 0
    worst = 0
    for index in range(2 + LATENCY, len(rows)):
        phase += (rows[index][1] << 18) - vectors[index - LATENCY + 1].ndiv
        worst = max(worst, abs(phase))
    assert worst < 5 << 18
    assert {ratio for _, ratio, _ in rows[2 + LATENCY:]} >= {14, 28}


def test_integer_mode_and_enable(simulators):
    word = ndiv(20, 0)
    fractional = ndiv(20, 131073)
    vectors = reset_then(100, ndiv=word, frac_en=0)
    vectors += [Inputs(ndiv=fractional)] * 300
    vectors += [Inputs(ndiv=fractional, enable=0)] * 50
    vectors += [Inputs(ndiv=fractional)] * 300
    vectors += [Inputs(ndiv=fractional, frac_en=0)] * 20
    vectors += [Inputs(ndiv=fractional, load=1, frac_en=0)] + [Inputs(ndiv=fractional)] * 300
    rows = check(simulators, 18, vectors)
    assert rows[2][:2] == (0, RATIO_RESET)
    assert all(y == 0 and ratio == 20 for y, ratio, _ in rows[3:102])
    assert all(y == 0 and ratio == 20 for y, ratio, _ in rows[102:102 + LATENCY])
    first = mash.outputs(131073, 1)[0]
    assert rows[102 + LATENCY][:2] == (first, 20 + first)


def test_reset_mid_run(simulators):
    fields = dict(ndiv=ndiv(18, 33333), seed=99)
    vectors = reset_then(500, **fields) + [Inputs(rst_n=0, **fields)] * 3 + [Inputs(**fields)] * 500
    rows = check(simulators, 18, vectors)
    assert rows[503][:2] == (0, RATIO_RESET)


# ten-bit build

def rtl_cycle(simulators, fraction, period, order3=0):
    """Cycle counted on the RTL's own accumulators and y, once every stage runs."""
    warm = 4
    settle = 2 * LATENCY
    vectors = [Inputs(rst_n=0, ndiv=ndiv(20, fraction, 10), order3=order3)]
    vectors += [Inputs(ndiv=ndiv(20, fraction, 10), order3=order3)] * (warm + 2 * period + settle + 1)
    rows = check(simulators, 10, vectors)[1:]
    start = rows[warm][2]
    steps = [(state, y) for y, _, state in rows[warm + 1:]]
    return mash.measure_cycle(steps, start, budget=4 * period, settle=settle)


def test_ten_bit_cycle_of_an_odd_word(simulators):
    assert rtl_cycle(simulators, 1, 4096) == 4096


def test_ten_bit_cycle_of_an_even_word(simulators):
    assert rtl_cycle(simulators, 2, 2048) == 2048


def test_ten_bit_third_order_cycle_of_an_odd_word(simulators):
    assert rtl_cycle(simulators, 1, 2048, order3=1) == 2048


# later modes

@pytest.mark.parametrize("dither, order3", [(1, 0), (0, 1), (1, 1)])
def test_modes_for_20000_clocks(simulators, dither, order3):
    fields = dict(ndiv=ndiv(19, 131071), seed=4321, dither=dither, order3=order3)
    rows = check(simulators, 18, reset_then(20000, **fields))
    ratios = [ratio for _, ratio, _ in rows[2 + LATENCY:]]
    plain = mash.ratios(ndiv(19, 131071), len(ratios), seed=4321)
    assert ratios != plain
    assert min(ratios) >= 19 - (3 if order3 else 7) and max(ratios) <= 20 + (3 if order3 else 7)


def test_modes_change_at_a_load(simulators):
    first = dict(ndiv=ndiv(23, 196608), seed=1)
    second = dict(ndiv=ndiv(14, 54321), seed=777, dither=1, order3=1)
    vectors = reset_then(1000, **first) + [Inputs(load=1, **second)] + [Inputs(**second)] * 3000
    vectors += [Inputs(load=1, **first)] + [Inputs(**first)] * 500
    rows = check(simulators, 18, vectors)
    after = [ratio for _, ratio, _ in rows[1002 + LATENCY:1002 + LATENCY + 100]]
    assert after == mash.ratios(ndiv(14, 54321), 100, seed=777, order=3, dither=True)


# the comparison itself

def test_comparison_catches_a_shifted_sequence(simulators):
    vectors = reset_then(300, ndiv=ndiv(23, 196608))
    rows = simulate(simulators, 18, vectors)
    expected = Expected(18)
    wanted = [expected.clock(v) for v in vectors]
    shifted = [(y, ratio) for y, ratio, _ in rows[1:]]
    assert shifted != wanted[:-1]


# lint and synthesis

@pytest.mark.parametrize("width", [18, 10])
def test_verilator_lint_is_clean(width):
    assert shutil.which("verilator"), "verilator is not on the path"
    result = subprocess.run(["verilator", "--lint-only", "-Wall", f"-GWIDTH={width}",
                             str(ROOT / "rtl" / "sapsyn_mash.sv")], capture_output=True, text=True)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr


def test_yosys_reads_and_maps_it():
    assert shutil.which("yosys"), "yosys is not on the path"
    script = "read_slang rtl/sapsyn_mash.sv; synth -top sapsyn_mash; tee -o /dev/stdout stat"
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "$_DFF" in result.stdout
