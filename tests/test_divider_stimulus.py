import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider_stimulus  # noqa: E402


def pairs(sequence):
    return set(zip(sequence, sequence[1:]))


def test_committed_deck_is_the_generator_output():
    assert divider_stimulus.DECK.read_text() == divider_stimulus.deck()


def test_every_ratio_is_loaded():
    assert set(divider_stimulus.sweep()) == set(range(5, 33))


def test_crossings_run_both_ways():
    seen = pairs(divider_stimulus.sweep())
    for low, high in ((7, 8), (15, 16), (31, 32), (5, 32)):
        assert (low, high) in seen
        assert (high, low) in seen


def test_each_ratio_follows_the_edge_before_the_one_that_takes_it():
    sequence = [5, 9, 6]
    periods = divider_stimulus.expected_periods(sequence)
    assert periods == [5, 5, 9, 6]
    reaction = divider_stimulus.REACTION_PERIODS
    assert divider_stimulus.change_points(sequence, periods) == [(reaction, 9), (5 + reaction, 6)]


def test_ratio_out_of_range_is_refused(monkeypatch):
    monkeypatch.setattr(divider_stimulus, "sweep", lambda: [5, 33])
    with pytest.raises(ValueError):
        divider_stimulus.deck()
