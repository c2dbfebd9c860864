import numpy as np
import pytest
from test_ctrl import regs_constant

from model import mash

UNIT = 1 << mash.WIDTH


# third order

def test_third_order_by_hand_at_3_bits():
    # word 3 of 8, seed 1: y = c1 + (c2 - c2') + (c3 - 2 c3' + c3'')
    assert mash.outputs(3, 6, seed=1, width=3, order=3) == [0, 1, 1, -1, 2, -2]


def test_third_order_reaches_minus_3_to_4_only():
    seen = set()
    for word in (1, 131073, 262143, 196608):
        seen.update(mash.outputs(word, 1 << 15, seed=1, order=3))
    assert seen == set(range(-3, 5))


def test_third_order_leaves_the_fourth_accumulator_at_zero():
    states = [state for state, _ in zip(mash.trajectory(98765, order=3), range(100))]
    assert all(state[3] == 0 for state, _ in states)


@pytest.mark.parametrize("word, seed, width, expected", [
    (1, 1, 10, 2048), (341, 0, 10, 2048), (1023, 5, 10, 2048), (2, 1, 10, 2048), (4, 0, 10, 512),
])
def test_third_order_cycles_at_10_bits(word, seed, width, expected):
    assert mash.cycle(word, seed=seed, width=width, order=3) == expected


@pytest.mark.parametrize("word", [1, 341, 1023])
def test_third_order_mean_is_the_word_over_a_cycle(word):
    period = mash.cycle(word, width=10, order=3)
    window = mash.outputs(word, period + 2, width=10, order=3)[2:]
    assert sum(window) * 1024 == word * period


def test_clocked_third_order_matches_the_trajectory():
    modulator = mash.Modulator(seed=12345, order=3)
    assert [modulator.step(54321) for _ in range(3000)] == mash.outputs(54321, 3000, seed=12345, order=3)


def test_orders_other_than_3_and_4_are_refused():
    for order in (2, 5):
        with pytest.raises(ValueError):
            mash.Modulator(order=order)
        with pytest.raises(ValueError):
            mash.cycle(1, order=order)
        with pytest.raises(ValueError):
            mash.many_ratios([mash.ndiv_word(20.5)], 4, order=order)


# dither

def test_lfsr_is_maximal_length():
    start = state = 1
    for clock in range(1, 1 << mash.LFSR_WIDTH):
        state = mash.lfsr_next(state)
        if state == start:
            break
    assert clock == (1 << mash.LFSR_WIDTH) - 1 and state == start
    assert mash.dither_bits(1, clock).sum() == 1 << (mash.LFSR_WIDTH - 1)


def test_dither_bits_by_hand():
    # bit 0 of the seed reaches bit 17 after 17 shifts; an even seed is loaded odd
    assert list(mash.dither_bits(1, 18)) == [0] * 17 + [1]
    assert list(mash.dither_bits(0, 18)) == [0] * 17 + [1]
    assert list(mash.dither_bits(1 << 17 | 1, 2)) == [1, 0]


def test_dither_adds_to_the_first_accumulator_by_hand():
    # seed 0x20001 gives a dither bit at the first clock only: 262143 + 1 carries once more at the second
    seed = 1 << 17 | 1
    assert mash.outputs(262143, 2, seed=seed, dither=True) == [1, 3]
    assert mash.outputs(262143, 2, seed=seed) == [1, 2]


@pytest.mark.parametrize("dither, bias", [(True, 131072 / 262143), (False, 0.0)])
def test_dither_biases_the_mean_by_half_an_lsb(dither, bias):
    # over one LFSR period at 8 bits the end terms stay within 5 * 256 / 262143 of an LSB
    count = (1 << mash.LFSR_WIDTH) - 1
    word = 77
    modulator = mash.Modulator(seed=1, width=8, dither=dither)
    total = sum(modulator.step(word) for _ in range(count))
    assert (total * 256 - word * count) / count == pytest.approx(bias, abs=0.006)


def test_dither_changes_the_sequence_but_keeps_the_range():
    plain = mash.outputs(98765, 1 << 14)
    dithered = mash.outputs(98765, 1 << 14, dither=True)
    assert plain != dithered
    assert min(dithered) >= -7 and max(dithered) <= 8


# many words at once

@pytest.mark.parametrize("order, dither", [(4, False), (4, True), (3, False), (3, True)])
def test_many_ratios_match_one_word_at_a_time(order, dither):
    words = [mash.ndiv_word(12.5) + 1, mash.ndiv_word(17.25) + 3, mash.ndiv_word(23.75)]
    together = mash.many_ratios(words, 2000, seed=12345, order=order, dither=dither)
    one_by_one = [mash.ratios(word, 2000, seed=12345, order=order, dither=dither) for word in words]
    assert np.array_equal(together, np.array(one_by_one))


def test_many_ratios_refuse_a_word_out_of_range():
    with pytest.raises(ValueError):
        mash.many_ratios([mash.ndiv_word(20.5), (24 << 18) + 1], 4)


# spread profiles

def test_centre_bounds_in_2_to_the_minus_18():
    low, high = mash.centre_spread_bounds()
    assert (low, high) == (12 * UNIT + 8000, 24 * UNIT - 15600)
    assert (regs_constant("CENTRE_MIN"), regs_constant("CENTRE_MAX")) == (low, high)


@pytest.mark.parametrize("ndiv, legal", [
    (12 * UNIT + 8000, True), (12 * UNIT + 7999, False),
    (24 * UNIT - 15600, True), (24 * UNIT - 15599, False),
    (round(12.08 * UNIT), True), (24 * UNIT, False), (18 * UNIT, True),
])
def test_centre_rule_on_both_sides_of_each_bound(ndiv, legal):
    assert bool(mash.centre_spread_legal(ndiv, mash.spread_step(ndiv))) is legal


def test_centre_rule_takes_the_written_step():
    ndiv = 12 * UNIT + 7999
    assert mash.spread_step(ndiv) == 20
    assert not mash.centre_spread_legal(ndiv, 20)
    assert mash.centre_spread_legal(ndiv, 19)
    assert not mash.centre_spread_legal(24 * UNIT - 15600, 40)


@pytest.mark.parametrize("ndiv, step", [(12 * UNIT + 1, 20), (18 * UNIT, 29), (24 * UNIT, 39)])
def test_spread_step_is_the_nearest_to_n_over_160000(ndiv, step):
    assert mash.spread_step(ndiv) == step == round(ndiv / 160000)


@pytest.mark.parametrize("centre, top, bottom, mean", [
    (False, 0, -800, -400), (True, 400, -400, 0),
])
def test_profile_ends_and_mean_in_steps(centre, top, bottom, mean):
    ndiv, step = 20 * UNIT + 12345, 33
    words = mash.profile_words(ndiv, step, 3200, centre)
    assert words[0] == ndiv + top * step and words.max() == ndiv + top * step
    assert words[800] == words.min() == ndiv + bottom * step
    assert words.sum() == 3200 * ndiv + 3200 * mean * step
    assert np.array_equal(mash.profile_words(ndiv, step, 3199, centre, lead=1), words[1:])


def test_centre_ratios_average_to_n_over_a_period():
    ndiv = 18 * UNIT + 77777
    ratios = mash.profile_ratios(ndiv, mash.spread_step(ndiv), 1600 * 8, centre=True)
    assert sum(ratios) / len(ratios) == pytest.approx(ndiv / UNIT, abs=1e-3)
    assert max(ratios) - ndiv // UNIT <= 8 and ndiv // UNIT - min(ratios) <= 8
