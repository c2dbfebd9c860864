"""Reference MASH 1-1-1-1 modulator in exact integer arithmetic.

Stages and noise cancellation follow "Calculation of Cycle Lengths in
Higher-Order MASH DDSMs with Constant Inputs" (B. Fitzgibbon, M. P. Kennedy),
section II, where each stage adds the new value of the one before it within
the same clock.
"""

from itertools import islice

WIDTH = 18
INTEGER_BITS = 6
ORDER = 4
N_MIN = 12
N_MAX = 24


class CycleError(Exception):
    pass


def start_state(seed=1, width=WIDTH):
    if not 0 <= seed < 1 << width:
        raise ValueError(f"seed {seed} does not fit {width} bits")
    return (seed, 0, 0, 0)


def trajectory(word, seed=1, width=WIDTH):
    """Yield (accumulators, y) after every clock, starting from the load."""
    modulus = 1 << width
    if not 0 <= word < modulus:
        raise ValueError(f"word {word} does not fit {width} bits")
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


class Modulator:
    """Clock-by-clock modulator for a word that may change every clock."""

    def __init__(self, seed=1, width=WIDTH):
        self.width = width
        self.load(seed)

    def load(self, seed):
        self.state = start_state(seed, self.width)
        self.c4_last = self.sum3_last = self.sum2_last = 0

    def step(self, word):
        modulus = 1 << self.width
        if not 0 <= word < modulus:
            raise ValueError(f"word {word} does not fit {self.width} bits")
        a1, a2, a3, a4 = self.state
        c1, a1 = divmod(a1 + word, modulus)
        c2, a2 = divmod(a2 + a1, modulus)
        c3, a3 = divmod(a3 + a2, modulus)
        c4, a4 = divmod(a4 + a3, modulus)
        self.state = (a1, a2, a3, a4)

        sum3 = c3 + c4 - self.c4_last
        sum2 = c2 + sum3 - self.sum3_last
        y = c1 + sum2 - self.sum2_last
        self.c4_last, self.sum3_last, self.sum2_last = c4, sum3, sum2
        return y


def outputs(word, count, seed=1, width=WIDTH):
    return [y for _, y in islice(trajectory(word, seed, width), count)]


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


def ratios(ndiv, count, seed=1, width=WIDTH, fractional=True):
    """Divider ratios floor(N) + y_k, k = 0 .. count - 1."""
    integer, fraction = split_ndiv(ndiv, width)
    if not N_MIN <= ndiv / (1 << width) <= N_MAX:
        raise ValueError(f"N = {ndiv / (1 << width)} is outside {N_MIN} to {N_MAX}")
    if not fractional:
        return [integer] * count
    return [integer + y for y in outputs(fraction, count, seed, width)]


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


def cycle(word, seed=1, width=WIDTH, budget=None):
    """Cycle of the modulator for a constant word."""
    if budget is None:
        budget = 1 << (width + 2)
    return measure_cycle(trajectory(word, seed, width), start_state(seed, width),
                         budget, settle=ORDER - 1)
