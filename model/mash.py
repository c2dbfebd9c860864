"""Reference MASH 1-1-1-1 modulator in exact integer arithmetic.

Stages and noise cancellation follow "Calculation of Cycle Lengths in
Higher-Order MASH DDSMs with Constant Inputs" (B. Fitzgibbon, M. P. Kennedy),
section II, where each stage adds the new value of the one before it within
the same clock.
"""

from itertools import islice

import numpy as np

WIDTH = 18
INTEGER_BITS = 6
ORDER = 4
ORDERS = (3, 4)
N_MIN = 12
N_MAX = 24

# dither source: x^18 + x^11 + 1, shifted towards bit 17, which is the dither bit
LFSR_WIDTH = 18
LFSR_TAP = 10

# triangle: half a period in divided cycles, and the centre profile's lift in steps
SPREAD_HALF = 800
CENTRE_LIFT = SPREAD_HALF // 2


class CycleError(Exception):
    pass


def start_state(seed=1, width=WIDTH):
    if not 0 <= seed < 1 << width:
        raise ValueError(f"seed {seed} does not fit {width} bits")
    return (seed, 0, 0, 0)


def check_order(order):
    if order not in ORDERS:
        raise ValueError(f"order {order} is not one of {ORDERS}")


def trajectory(word, seed=1, width=WIDTH, order=ORDER):
    """Yield (accumulators, y) after every clock, starting from the load.

    The third order leaves the fourth accumulator at zero, so its carry never comes.
    """
    modulus = 1 << width
    if not 0 <= word < modulus:
        raise ValueError(f"word {word} does not fit {width} bits")
    check_order(order)
    fourth = order == 4
    a1, a2, a3, a4 = start_state(seed, width)

    # y = c1 + (1 - z^-1) (c2 + (1 - z^-1) (c3 + (1 - z^-1) c4)), nested so
    # that three registers hold the whole cancellation network
    c4_last = sum3_last = sum2_last = 0

    while True:
        a1 += word
        if a1 >= modulus:
            a1 -= modulus
            c1 = 1
        else:
            c1 = 0

        a2 += a1
        if a2 >= modulus:
            a2 -= modulus
            sum2 = 1
        else:
            sum2 = 0

        a3 += a2
        if a3 >= modulus:
            a3 -= modulus
            sum3 = 1
        else:
            sum3 = 0

        if fourth:
            a4 += a3
        if a4 >= modulus:
            a4 -= modulus
            sum3 += 1 - c4_last
            c4_last = 1
        else:
            sum3 -= c4_last
            c4_last = 0

        sum2 += sum3 - sum3_last
        sum3_last = sum3
        yield (a1, a2, a3, a4), c1 + sum2 - sum2_last
        sum2_last = sum2


def lfsr_next(state):
    feedback = (state >> (LFSR_WIDTH - 1) ^ state >> LFSR_TAP) & 1
    return (state << 1 | feedback) & ((1 << LFSR_WIDTH) - 1)


def dither_bits(seed, count):
    """Dither bits of the first count clocks after a load from seed, whose bit 0 is forced as in SEED."""
    state = seed | 1
    bits = np.empty(count, dtype=np.int64)
    for k in range(count):
        bits[k] = state >> (LFSR_WIDTH - 1)
        state = lfsr_next(state)
    return bits


class Modulator:
    """Clock-by-clock modulator for a word that may change every clock.

    With dither, the LFSR's bit is added to the first accumulator with the word.
    """

    def __init__(self, seed=1, width=WIDTH, order=ORDER, dither=False):
        check_order(order)
        self.width = width
        self.order = order
        self.dither = dither
        self.load(seed)

    def load(self, seed):
        self.state = start_state(seed, self.width)
        self.lfsr = seed | 1
        self.c4_last = self.sum3_last = self.sum2_last = 0

    def step(self, word):
        modulus = 1 << self.width
        if not 0 <= word < modulus:
            raise ValueError(f"word {word} does not fit {self.width} bits")
        if self.dither:
            word += self.lfsr >> (LFSR_WIDTH - 1)
            self.lfsr = lfsr_next(self.lfsr)
        a1, a2, a3, a4 = self.state
        c1, a1 = divmod(a1 + word, modulus)
        c2, a2 = divmod(a2 + a1, modulus)
        c3, a3 = divmod(a3 + a2, modulus)
        c4, a4 = divmod(a4 + a3, modulus) if self.order == 4 else (0, a4)
        self.state = (a1, a2, a3, a4)

        sum3 = c3 + c4 - self.c4_last
        sum2 = c2 + sum3 - self.sum3_last
        y = c1 + sum2 - self.sum2_last
        self.c4_last, self.sum3_last, self.sum2_last = c4, sum3, sum2
        return y


def outputs(word, count, seed=1, width=WIDTH, order=ORDER, dither=False):
    if dither:
        modulator = Modulator(seed, width, order, dither)
        return [modulator.step(word) for _ in range(count)]
    return [y for _, y in islice(trajectory(word, seed, width, order), count)]


def split_ndiv(ndiv, width=WIDTH):
    """Integer part and fraction word of N in 6.width fixed point."""
    if not 0 <= ndiv < 1 << (width + INTEGER_BITS):
        raise ValueError(f"ndiv {ndiv} does not fit {INTEGER_BITS}.{width} bits")
    return ndiv >> width, ndiv & ((1 << width) - 1)


def ndiv_word(n, width=WIDTH):
    """Fixed-point word of a ratio given as a float or Fraction."""
    word = round(n * (1 << width))
    if word != n * (1 << width):
        raise ValueError(f"ratio {n} is not a multiple of 2^-{width}")
    return int(word)


def check_range(ndiv, width=WIDTH):
    if not N_MIN <= ndiv / (1 << width) <= N_MAX:
        raise ValueError(f"N = {ndiv / (1 << width)} is outside {N_MIN} to {N_MAX}")


def ratios(ndiv, count, seed=1, width=WIDTH, fractional=True, order=ORDER, dither=False):
    """Divider ratios floor(N) + y_k, k = 0 .. count - 1."""
    integer, fraction = split_ndiv(ndiv, width)
    check_range(ndiv, width)
    if not fractional:
        return [integer] * count
    return [integer + y for y in outputs(fraction, count, seed, width, order, dither)]


def many_ratios(ndivs, count, seed=1, order=ORDER, dither=False):
    """Ratios of many constant 6.18 words at once, clock for clock those of ratios()."""
    check_order(order)
    words = np.asarray(ndivs, dtype=np.int64)
    for ndiv in (words.min(), words.max()):
        check_range(int(ndiv))
    mask = (1 << WIDTH) - 1
    fraction, integer = words & mask, words >> WIDTH
    bits = dither_bits(seed, count) if dither else np.zeros(count, dtype=np.int64)
    first = np.full(words.size, seed, dtype=np.int64)
    second, third, fourth = (np.zeros(words.size, dtype=np.int64) for _ in range(3))
    carry4 = carry4_last = sum3_last = sum2_last = np.zeros(words.size, dtype=np.int64)
    result = np.empty((words.size, count), dtype=np.int16)
    for k in range(count):
        first = first + fraction + bits[k]
        carry1, first = first >> WIDTH, first & mask
        second = second + first
        carry2, second = second >> WIDTH, second & mask
        third = third + second
        carry3, third = third >> WIDTH, third & mask
        if order == 4:
            fourth = fourth + third
            carry4, fourth = fourth >> WIDTH, fourth & mask
        sum3 = carry3 + carry4 - carry4_last
        sum2 = carry2 + sum3 - sum3_last
        result[:, k] = integer + carry1 + sum2 - sum2_last
        carry4_last, sum3_last, sum2_last = carry4, sum3, sum2
    return result


# spread profiles

def spread_step(ndiv):
    """SSC_STEP that an NDIV write sets, round(ndiv / 160000) with halves up: 0.5 % of N over the half period."""
    return (2 * ndiv + 160000) // 320000


def centre_spread_legal(ndiv, step):
    """Both ends of the centre profile within the ratio range, so the bottom stays at or above 0.6 GHz."""
    lift = CENTRE_LIFT * step
    return (ndiv - lift >= N_MIN << WIDTH) & (ndiv + lift <= N_MAX << WIDTH)


def centre_spread_bounds():
    """Lowest and highest NDIV that take centre spread with the step that the write sets."""
    words = np.arange(N_MIN << WIDTH, (N_MAX << WIDTH) + 1, dtype=np.int64)
    legal = centre_spread_legal(words, spread_step(words))
    low, high = words[legal][[0, -1]]
    if not legal[words.searchsorted(low):words.searchsorted(high) + 1].all():
        raise ValueError("the legal words with centre spread are not one range")
    return int(low), int(high)


def profile_top(ndiv, step, centre=False):
    """Top of the triangle: N for down-spread, half the depth above it for centre spread."""
    return ndiv + CENTRE_LIFT * step if centre else ndiv


def profile_words(ndiv, step, count, centre=False, lead=0):
    """Word on the modulator each divided cycle, from lead steps after the top of the triangle."""
    phase = (np.arange(count) + lead) % (2 * SPREAD_HALF)
    return profile_top(ndiv, step, centre) - step * np.minimum(phase, 2 * SPREAD_HALF - phase)


def profile_ratios(ndiv, step, count, seed=1, centre=False, order=ORDER, dither=False, lead=0):
    """Ratios of the triangle, the modulator loaded lead steps after its top.

    A word that takes effect at the top reaches the modulator's first clock one
    step down the triangle, so the logic's sequence has a lead of 1.
    """
    modulator = Modulator(seed, order=order, dither=dither)
    mask = (1 << WIDTH) - 1
    return [int(word >> WIDTH) + modulator.step(int(word & mask))
            for word in profile_words(ndiv, step, count, centre, lead)]


def _prime_factors(number):
    factors = set()
    divisor = 2
    while divisor * divisor <= number:
        while number % divisor == 0:
            factors.add(divisor)
            number //= divisor
        divisor += 1
    if number > 1:
        factors.add(number)
    return sorted(factors)


def _check(item, start, clock):
    if not isinstance(item, tuple) or len(item) != 2:
        raise CycleError(f"clock {clock} gave {item!r}, not (state, output)")
    state, output = item
    if type(state) is not type(start):
        raise CycleError(f"clock {clock} gave state {state!r}")
    if type(output) is not int:
        raise CycleError(f"clock {clock} gave output {output!r}")
    return state, output


def measure_cycle(steps, start, budget, settle=0):
    """Cycle of a state machine given as an iterator of (state, output).

    The cycle is the first return of the state to start within budget
    clocks. It is accepted only if the state returns again one period later,
    the outputs after the first settle clocks repeat with that period, and
    they do not repeat with any whole fraction of it.
    """
    if budget < 1:
        raise CycleError("budget must be at least one clock")
    iterator = iter(steps)
    collected = []
    append = collected.append

    # first return to the start state
    period = None
    for clock, item in enumerate(iterator, 1):
        state, output = _check(item, start, clock)
        append(output)
        if state == start:
            period = clock
            break
        if clock == budget:
            break
    if period is None:
        if len(collected) < budget:
            raise CycleError(f"sequence ended after {len(collected)} clocks")
        raise CycleError(f"no return to the start state within {budget} clocks")

    # second period, state and output
    returned = False
    for clock, item in enumerate(iterator, period + 1):
        state, output = _check(item, start, clock)
        append(output)
        if clock == 2 * period:
            returned = state == start
        if clock == 2 * period + settle:
            break
    if len(collected) < 2 * period + settle:
        raise CycleError(f"sequence ended after {len(collected)} clocks")
    if not returned:
        raise CycleError(f"state did not return again at clock {2 * period}")

    first = collected[settle:settle + period]
    second = collected[settle + period:settle + 2 * period]
    if first != second:
        mismatch = next(k for k in range(period) if first[k] != second[k])
        raise CycleError(
            f"output does not repeat with period {period} "
            f"(clock {settle + mismatch + 1})")

    # not a whole fraction of it
    for factor in _prime_factors(period):
        shorter = period // factor
        if first[:period - shorter] == first[shorter:]:
            raise CycleError(
                f"output repeats with {shorter}, a fraction of the state's {period}")
    return period


def cycle(word, seed=1, width=WIDTH, budget=None, order=ORDER):
    """Cycle of the modulator for a constant word."""
    if budget is None:
        budget = 1 << (width + 2)
    return measure_cycle(trajectory(word, seed, width, order), start_state(seed, width),
                         budget, settle=order - 1)
