"""PRBS7 of the lane bench (lanesim/prbs.py): period, first bits from the seed, all states."""
import sys
from pathlib import Path

import numpy as np  # noqa: E402
import pytest  # noqa: E402

from lanesim.prbs import prbs7, PRBS7_PERIOD, PRBS7_SEED  # noqa: E402


def test_first_bits_from_seed():
    # a(0..6) = seed 0x7F = 1111111; a(n) = a(n-6) xor a(n-7):
    # a7..a12 = 1^1 = 0; a13 = a7^a6 = 0^1 = 1; a14 = a8^a7 = 0; a15 = a9^a8 = 0
    assert PRBS7_SEED == 0x7F
    assert "".join(map(str, prbs7(16))) == "1111111000000100"


def test_other_seed_first_bits():
    # seed 0x40 = 1000000: a7 = a1^a0 = 1, a8 = a2^a1 = 0, ..., a12 = a6^a5 = 0, a13 = a7^a6 = 1,
    # a14 = a8^a7 = 1, a15 = a9^a8 = 0
    assert "".join(map(str, prbs7(16, 0x40))) == "1000000100000110"


def test_period_127():
    a = prbs7(3 * PRBS7_PERIOD)
    assert PRBS7_PERIOD == 127
    assert np.array_equal(a[:127], a[127:254])
    assert np.array_equal(a[:127], a[254:381])
    for p in range(1, 127):  # no shorter period
        assert not np.array_equal(a[:127], a[p:p + 127])
    assert int(a[:127].sum()) == 64  # 64 ones, 63 zeros a period


def test_every_nonzero_state_once():
    a = prbs7(127 + 6)
    states = [int("".join(map(str, a[i:i + 7])), 2) for i in range(127)]
    assert sorted(states) == list(range(1, 128))


def test_bad_seed():
    with pytest.raises(ValueError):
        prbs7(10, 0)
    with pytest.raises(ValueError):
        prbs7(10, 128)
