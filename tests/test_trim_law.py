import math

import pytest

from model import trim_law


def test_nominal_difference_gives_nominal_code():
    assert trim_law.trim_code(100, 100 + trim_law.D_REF) == (17, False)


def test_larger_gain_asks_for_less_current():
    low, _ = trim_law.trim_code(0, 1.5 * trim_law.D_REF)
    high, _ = trim_law.trim_code(0, 0.7 * trim_law.D_REF)
    assert low < 17 < high


def test_one_step_ratio_moves_one_code():
    code, _ = trim_law.trim_code(0, trim_law.D_REF / trim_law.STEP_RATIO)
    assert code == 18


def test_clamps_at_both_ends():
    assert trim_law.trim_code(0, 10 * trim_law.D_REF) == (0, True)
    assert trim_law.trim_code(0, 0.1 * trim_law.D_REF) == (31, True)
    assert trim_law.trim_code(50, 40)[1]


def test_table_agrees_with_the_law():
    bounds = trim_law.bounds()
    for difference in range(1, 400):
        code = sum(1 for k in range(1, trim_law.CODES) if difference <= bounds[k])
        clamped = difference <= bounds[trim_law.CODES] or difference > bounds[0]
        assert (code, clamped) == trim_law.trim_code(0, difference)


def test_rejects_a_garbled_difference():
    with pytest.raises(trim_law.TrimError):
        trim_law.raw_code(math.nan)
