"""Pseudo-random bit sequences, Fibonacci LFSR form (ITU-T O.150 polynomials)."""

import numpy as np

POLYNOMIALS = {7: (7, 6), 31: (31, 28)}


def prbs(order, count, seed=1):
    """Return `count` bits of PRBS-`order` as a uint8 array, starting from register value `seed`."""
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS-{order}")
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("seed must be non-zero")
    tap_a, tap_b = POLYNOMIALS[order]
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> (tap_a - 1)) ^ (state >> (tap_b - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits


def prbs7(count, seed=0x7F):
    return prbs(7, count, seed)


def prbs31(count, seed=0x7FFFFFFF):
    return prbs(31, count, seed)
