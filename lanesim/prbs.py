"""PRBS7 pattern of the lane bench (python3 standard library and numpy only).

Generator x^7 + x^6 + 1, as a Fibonacci shift register with its feedback taps at stages 6 and 7:
the output sequence obeys

    a(n) = a(n-6) XOR a(n-7)        for n >= 7,

and its first seven bits a(0..6) are the seed, given as a 7-bit integer read most significant bit
first: a(i) = (seed >> (6 - i)) & 1. The default seed 0x7F (all ones) gives the sequence

    1111111 0000001 00...           (first 16 bits: 1111111000000100)

whose period is 2^7 - 1 = 127 bits, every nonzero 7-bit window appearing once per period.
"""
import numpy as np

PRBS7_PERIOD = 127
PRBS7_SEED = 0x7F


def prbs7(n, seed=PRBS7_SEED):
    """First n bits (numpy uint8 array of 0/1) of PRBS7 from the 7-bit seed (nonzero)."""
    n = int(n)
    if n < 0:
        raise ValueError("prbs7: negative length")
    seed = int(seed)
    if not 0 < seed < 128:
        raise ValueError("prbs7: the seed must be a nonzero 7-bit integer")
    a = np.zeros(max(n, 7), dtype=np.uint8)
    for i in range(7):
        a[i] = (seed >> (6 - i)) & 1
    for k in range(7, n):
        a[k] = a[k - 6] ^ a[k - 7]
    return a[:n].copy()
