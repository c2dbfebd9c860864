import itertools

import pytest

from model import mash
from model import mash_bench
from model.mash_bench import common_or_smallest


def by_formula(words, seed, width):
    """Outputs computed stage by stage with the expanded cancellation formula."""
    modulus = 1 << width
    accumulators = [seed, 0, 0, 0]
    carries = []
    result = []
    for word in words:
        carry = []
        feed = word
        for stage in range(4):
            total = accumulators[stage] + feed
            carry.append(total // modulus)
            accumulators[stage] = total % modulus
            feed = accumulators[stage]
        carries.append(carry)

        def c(stage, delay):
            index = len(carries) - 1 - delay
            return carries[index][stage - 1] if index >= 0 else 0

        result.append(c(1, 0)
                      + c(2, 0) - c(2, 1)
                      + c(3, 0) - 2 * c(3, 1) + c(3, 2)
                      + c(4, 0) - 3 * c(4, 1) + 3 * c(4, 2) - c(4, 3))
    return result


# known cycles

def test_every_word_at_8_bits():
    for word in range(1, 256):
        if word % 2:
            for seed in (1, 2, 0):
                assert mash.cycle(word, seed=seed, width=8) == 1024, (word, seed)
        else:
            for seed in (1, 3):
                assert mash.cycle(word, seed=seed, width=8) == 512, (word, seed)


def test_zero_seed_at_8_bits():
    for word in range(4, 256, 4):
        assert mash.cycle(word, seed=0, width=8) <= 256, word
    for word in range(2, 256, 4):
        assert mash.cycle(word, seed=0, width=8) == 512, word


@pytest.mark.parametrize("word, seed, expected", [
    (1, 1, 4096),
    (1023, 1, 4096),
    (341, 0, 4096),
    (2, 1, 2048),
    (768, 1, 2048),
    (1022, 5, 2048),
    (4, 0, 1024),
    (8, 0, 512),
    (768, 0, 16),
    (6, 0, 2048),
])
def test_cycles_at_10_bits(word, seed, expected):
    assert mash.cycle(word, seed=seed, width=10) == expected


@pytest.mark.parametrize("word, seed, expected", [
    (196608, 1, 524288),
    (196608, 0, 16),
    (131072, 0, 8),
])
def test_cycles_at_18_bits(word, seed, expected):
    assert mash.cycle(word, seed=seed) == expected


def test_word_zero():
    assert mash.cycle(0, seed=0, width=10) == 1
    assert mash.outputs(0, 10, seed=0, width=10) == [0] * 10
    assert mash.cycle(0, seed=1, width=10) == 2048
    assert sum(mash.outputs(0, 2048 + 3, seed=1, width=10)[3:]) == 0


# output

def test_cancellation_network_matches_expanded_formula():
    for word, seed in ((1, 1), (98765, 1), (196608, 0), (262143, 12345)):
        assert mash.outputs(word, 5000, seed) == by_formula([word] * 5000, seed, 18)


def test_clocked_modulator_with_a_changing_word():
    words = [150000 - 39 * k for k in range(800)] + [150000 - 39 * (800 - k) for k in range(800)]
    modulator = mash.Modulator(seed=3)
    assert [modulator.step(word) for word in words] == by_formula(words, 3, 18)
    modulator.load(5)
    assert [modulator.step(777) for _ in range(3000)] == mash.outputs(777, 3000, seed=5)


def test_output_range_reaches_both_ends():
    seen = set()
    for word in (1, 131073, 262143, 196608):
        seen.update(mash.outputs(word, 1 << 16, seed=1))
    assert seen == set(range(-7, 9))


@pytest.mark.parametrize("word, seed, width", [
    (1, 1, 10), (3, 0, 10), (1000, 1, 10), (768, 0, 10), (98765, 1, 18), (196608, 1, 18),
])
def test_mean_is_word_over_modulus(word, seed, width):
    period = mash.cycle(word, seed=seed, width=width)
    window = mash.outputs(word, period + 3, seed=seed, width=width)[3:]
    assert sum(window) * (1 << width) == word * period
    assert min(window) >= -7 and max(window) <= 8


def test_ratios_at_23_75():
    ndiv = mash.ndiv_word(23.75)
    assert ndiv == (23 << 18) + 196608
    count = 524288 + 3
    ratios = mash.ratios(ndiv, count)
    assert ratios[:4] == [23 + y for y in mash.outputs(196608, 4)]
    window = ratios[3:]
    assert sum(window) * 4 == 95 * len(window)
    assert min(window) >= 5 and max(window) <= 32


def test_ratio_limits_and_integer_mode():
    low = mash.ratios((12 << 18) + 1, 1 << 16)
    high = mash.ratios((24 << 18) - 1, 1 << 16)
    assert min(low) == 5
    assert max(high) == 31
    assert mash.ratios(20 << 18, 100, fractional=False) == [20] * 100
    with pytest.raises(ValueError):
        mash.ratios((11 << 18) + 5, 10)
    with pytest.raises(ValueError):
        mash.ratios((24 << 18) + 1, 10)
    with pytest.raises(ValueError):
        mash.ndiv_word(23.1)


def test_bad_words_and_seeds():
    with pytest.raises(ValueError):
        mash.cycle(1 << 10, width=10)
    with pytest.raises(ValueError):
        mash.cycle(-1)
    with pytest.raises(ValueError):
        mash.cycle(1, seed=1 << 18)


# measurement on garbled input

def counter(period, output_of):
    for clock in itertools.count(1):
        yield (clock % period,), output_of(clock)


def test_no_return_within_budget():
    steps = (((clock,), 0) for clock in itertools.count(1))
    with pytest.raises(mash.CycleError, match="within"):
        mash.measure_cycle(steps, (0,), budget=1000)


def test_budget_is_a_count():
    assert mash.measure_cycle(counter(1000, lambda clock: clock % 1000), (0,), budget=1000) == 1000
    with pytest.raises(mash.CycleError):
        mash.measure_cycle(counter(1000, lambda clock: clock % 1000), (0,), budget=999)


def test_sequence_that_ends():
    steps = [((1,), 0), ((2,), 0), ((0,), 1), ((1,), 0)]
    with pytest.raises(mash.CycleError, match="ended"):
        mash.measure_cycle(steps, (0,), budget=10)


@pytest.mark.parametrize("garbage", [
    [None] * 20,
    [((0,), 1, 2)] * 20,
    [(0, 1)] * 20,
    [((0,), 1.0)] * 20,
    [((0,), "1")] * 20,
    [((0,), True)] * 20,
])
def test_garbage_from_the_state_function(garbage):
    with pytest.raises(mash.CycleError):
        mash.measure_cycle(garbage, (0,), budget=10)


def test_state_returns_but_output_does_not():
    with pytest.raises(mash.CycleError, match="does not repeat"):
        mash.measure_cycle(counter(8, lambda clock: clock), (0,), budget=100)


def test_state_does_not_return_a_second_time():
    states = [(1,), (2,), (0,), (5,), (6,), (7,), (8,)]
    steps = [(state, k % 3) for k, state in enumerate(states)]
    with pytest.raises(mash.CycleError, match="again"):
        mash.measure_cycle(steps, (0,), budget=10)


def test_true_period_with_nearly_equal_halves():
    pattern = [0, 1, 0, 1, 0, 1, 0, 2]
    steps = counter(8, lambda clock: pattern[(clock - 1) % 8])
    assert mash.measure_cycle(steps, (0,), budget=100) == 8


def test_output_that_repeats_at_half_the_state_period():
    steps = counter(8, lambda clock: clock % 4)
    with pytest.raises(mash.CycleError, match="fraction"):
        mash.measure_cycle(steps, (0,), budget=100)


def test_output_that_repeats_at_a_third():
    steps = counter(12, lambda clock: clock % 4)
    with pytest.raises(mash.CycleError, match="fraction"):
        mash.measure_cycle(steps, (0,), budget=100)


def test_settle_clocks_are_skipped():
    def steps():
        yield (1,), 9
        while True:
            for state, output in (((2,), 1), ((0,), 2), ((1,), 3)):
                yield state, output

    with pytest.raises(mash.CycleError):
        mash.measure_cycle(steps(), (0,), budget=10)
    assert mash.measure_cycle(steps(), (0,), budget=10, settle=1) == 3


def test_bench_picks_the_smallest_in_either_order():
    assert common_or_smallest("words", [524288, 524288]) == 524288
    assert common_or_smallest("words", [524288, 262144]) == 262144
    assert common_or_smallest("words", [262144, 524288]) == 262144


def test_bench_fails_when_a_measurement_fails(monkeypatch, capsys):
    def garbled(word, seed=1, width=18, budget=None):
        raise mash.CycleError("no return to the start state within 4 clocks")

    monkeypatch.setattr(mash, "cycle", garbled)
    assert mash_bench.main() == 1
    printed = capsys.readouterr().out
    assert "cycle_odd" not in printed and "failed" in printed
