import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import trim_law

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from tb import simulate  # noqa: E402


def test_trim_table_is_the_generators_output():
    assert (ROOT / "rtl" / "sapsyn_trim_table.svh").read_text() == trim_law.verilog_table()


def test_ctrl_compiles_in_icarus(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on the path"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "sapsyn_ctrl",
                             "-o", str(tmp_path / "ctrl.vvp"), *map(str, simulate.sources())],
                            capture_output=True, text=True)
    assert result.returncode == 0 and not result.stderr, result.stderr


def test_yosys_elaborates_the_ctrl():
    assert shutil.which("yosys"), "yosys is not on the path"
    script = "read_slang rtl/*.sv --top sapsyn_ctrl; hierarchy -check -top sapsyn_ctrl; proc; check -assert"
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


# spread step of the register block

def regs_constant(name):
    text = (ROOT / "rtl" / "sapsyn_regs.sv").read_text()
    match = re.search(rf"localparam\s+(?:logic\s*\[[^]]*\]|int)\s+{name}\s*=\s*(?:\d+'d)?(\d+)", text)
    assert match, f"sapsyn_regs.sv has no {name}"
    return int(match.group(1))


def test_spread_step_is_half_a_percent_of_n_at_every_word():
    shift, offset, unit = regs_constant("STEP_SHIFT"), regs_constant("STEP_OFFSET"), regs_constant("STEP_UNIT")
    low, high = regs_constant("STEP_LOW"), regs_constant("STEP_HIGH")
    words = np.arange(12 << 18, (24 << 18) + 1, dtype=np.int64)
    scaled = (words >> shift) + offset
    steps = low + sum((scaled >= step * unit).astype(np.int64) for step in range(low + 1, high + 1))
    assert np.array_equal(steps, (2 * words + 160000) // 320000)
    assert steps[0] == 20 and steps[-1] == 39
    assert 800 * steps[-1] == 31200


# results and inputs of the bench

def test_results_count_failures_and_errors(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure message="bad"/>'
                    '</testcase><testcase name="c"><error message="crash"/></testcase></testsuite></testsuites>')
    assert simulate.read_results(path) == [("a", True, None), ("b", False, "bad"), ("c", False, "crash")]


@pytest.mark.parametrize("text", ["<testsuites><testsuite>", "<testsuites></testsuites>", None])
def test_garbled_or_missing_results_fail(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(simulate.SimulationError):
        simulate.read_results(path)


def test_garbled_fit_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"corner": "tt", "bands": [')
    with pytest.raises(logic.BenchError):
        logic.choose_fit(path)


def test_garbled_case_figures_fail(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('{"reset_unknown_outputs": 0}')
    with pytest.raises(logic.BenchError):
        logic.read_figures(path)
    path.write_text("{")
    with pytest.raises(logic.BenchError):
        logic.read_figures(path)


def test_bench_without_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "iverilog is not on the path" in result.stderr
    assert "failures =" not in result.stdout


def test_modulator_comparison_counts_a_shifted_sequence(tmp_path, monkeypatch):
    rows = [(ratio, 0, ()) for ratio in [24] * logic.LATENCY + [20, 21, 19, 22]]
    wanted = [20, 21, 19, 22]
    monkeypatch.setattr(logic, "SAMPLES", 4)
    monkeypatch.setattr(logic, "run_vvp", lambda *arguments: (rows, 0))
    monkeypatch.setattr(logic.mash, "ratios", lambda *arguments, **keywords: wanted)
    assert logic.compare_modulator(tmp_path) == (0, 4)
    rows = rows[1:] + [(20, 0, ())]
    assert logic.compare_modulator(tmp_path) == (4, 4)


def test_modulator_run_reads_its_samples(tmp_path):
    assert shutil.which("vvp"), "vvp is not on the path"
    word = (20 << 10) + 1
    rows, cycle = logic.run_vvp(tmp_path, 10, word, 1, 40, "short")
    assert len(rows) == 40 and cycle == 0
    ratios = [ratio for ratio, _, _ in rows[logic.LATENCY:]]
    assert ratios == logic.mash.ratios(word, 40 - logic.LATENCY, width=10)


# averages of the cases

class Stub:
    def __init__(self):
        self.on_cycle = []
        self.time_s = 0.0
        self.oscillator_cycles = 0.0


def test_frequency_watch_averages_over_its_window():
    from tb.cases import FrequencyWatch

    loop = Stub()
    watch = FrequencyWatch(loop, 4)
    for frequency in [1.0e9] * 6 + [0.9e9] * 4:
        loop.time_s += 20e-9
        loop.oscillator_cycles += frequency * 20e-9
        loop.on_cycle[0](loop)
    assert watch.averages[0] == pytest.approx(1.0e9, rel=1e-12)
    assert watch.averages[2] == pytest.approx(0.975e9, rel=1e-12)
    assert watch.averages[-1] == pytest.approx(0.9e9, rel=1e-12)
    assert len(watch.averages) == 6


def test_nearest_band_and_trim_from_the_first_cut_fit():
    from tb import cases, harness

    fit = harness.load_fit(ROOT / "tests" / "cases" / "fit_tt_first_cut.json")
    assert cases.nearest_band(fit, 23.75) == 2
    assert cases.nearest_band(fit, 21.9) == 3
    assert cases.nearest_band(fit, 12.08) == 10
    slow = harness.load_fit(ROOT / "tests" / "cases" / "fit_tt_first_cut.json", scale=cases.SLOW_RING)
    assert cases.nearest_band(slow, 24) == 0
    assert cases.expected_trim(fit, 2, 23.75) > cases.expected_trim(fit, 2, 16) > 0


def test_profile_check_takes_the_triangle_and_refuses_a_bent_one():
    from tb.cases import HALF, check_profile

    top, step = 20 << 18, 33
    triangle = [top - step * min(k, 2 * HALF - k) for k in range(2 * HALF)]
    check_profile(triangle[900:] + triangle * 2, top, step)
    with pytest.raises(AssertionError):
        check_profile(triangle[:HALF] + [w - 1 for w in triangle[HALF:]] + triangle, top, step)
    with pytest.raises(AssertionError):
        check_profile(triangle, top, 2 * step)
    with pytest.raises(AssertionError):
        check_profile(triangle[:HALF], top, step)
    check_profile([top] * 10, top, 0)


@pytest.mark.parametrize("arguments, message", [
    (["--fit", "missing.json", "--ndiv", "23.75"], "cannot read the fit"),
    (["--fit", "runs/fit_tt.json", "--ndiv", "24.5"], "outside 12 to 24"),
])
def test_cold_start_refuses_bad_input(tmp_path, arguments, message):
    result = subprocess.run([sys.executable, "-m", "tb.coldstart", *arguments, "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and message in result.stderr
    assert "lock_time_us" not in result.stdout
