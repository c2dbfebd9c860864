import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from model import mash  # noqa: E402

SHORT = 3000


@pytest.fixture
def short(monkeypatch):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on the path"
    monkeypatch.setattr(logic, "SAMPLES", SHORT)


@pytest.mark.parametrize("name", list(logic.MODES))
def test_every_mode_matches_its_reference(tmp_path, short, name):
    assert logic.compare_mode(tmp_path, name, **logic.MODES[name]) == (0, SHORT)


@pytest.mark.parametrize("name, flipped", [("dither", "dither"), ("order3", "order"), ("centre_spread", "centre")])
def test_a_reference_without_the_mode_misses(tmp_path, short, monkeypatch, name, flipped):
    mode = dict(logic.MODES[name])
    ratios, profile_ratios = mash.ratios, mash.profile_ratios

    def plain(function):
        def call(*arguments, **keywords):
            keywords[flipped] = {"dither": False, "order": 4, "centre": False}[flipped]
            return function(*arguments, **keywords)
        return call
    monkeypatch.setattr(logic.mash, "ratios", plain(ratios))
    monkeypatch.setattr(logic.mash, "profile_ratios", plain(profile_ratios))
    differ, count = logic.compare_mode(tmp_path, name, **mode)
    assert count == SHORT and differ > SHORT // 4


def test_centre_run_is_one_step_into_the_triangle(tmp_path, short):
    ndiv, seed = logic.MODES["centre_spread"]["ndiv"], logic.MODES["centre_spread"]["seed"]
    step = mash.spread_step(ndiv)
    ratios, load = logic.run_ratio_vvp(tmp_path, mash.profile_top(ndiv, step, True), seed, step, SHORT, "centre",
                                       spread=True)
    got = ratios[load + logic.LATENCY:]
    assert got == mash.profile_ratios(ndiv, step, len(got), seed, centre=True, lead=1)
    assert got != mash.profile_ratios(ndiv, step, len(got), seed, centre=True, lead=0)


@pytest.mark.parametrize("first, second", [((0, 65536), (2, 100)), ((2, 100), (0, 65536))])
def test_tally_adds_mismatches_and_keeps_the_fewest_samples(first, second, monkeypatch):
    monkeypatch.setattr(logic, "SAMPLES", 65536)
    outcomes, mismatches, samples = logic.tally({"a": first, "b": second})
    assert (mismatches, samples) == (2, 100)
    assert [passed for _, passed, _ in outcomes] == [first == (0, 65536), second == (0, 65536)]


@pytest.mark.parametrize("lines, count", [
    (["0 20", "1 21"], 3),
    (["0 20", "2 21"], 2),
    (["0 20", "1 x"], 2),
    (["0 20", "1"], 2),
    ([], 1),
])
def test_garbled_or_short_samples_fail(lines, count):
    with pytest.raises(logic.BenchError):
        logic.read_rows(lines, count, 2, "run")


def test_run_without_its_word_or_load_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="load"):
        logic.printed("done 4\n", "run", "load")
    build = logic.compile_run(tmp_path, "bare", "sapsyn_ratio_run", logic.RATIO_SOURCES)
    with pytest.raises(logic.BenchError, match="stopped"):
        logic.execute(tmp_path, build, "bare", 10, ["+seed=1"])
