from numbers import Integral

import numpy as np

TRIM_BITS = 4
TRIM_CODES = 1 << TRIM_BITS
UNIT = 1e-3
TEST_INPUT_ABOVE_TAP = UNIT


def correction(codes, unit=UNIT):
    """Return the amount by which each trim code lowers the threshold, in volts."""
    codes = np.asarray(codes)
    return (2 * codes - (TRIM_CODES - 1)) * unit


def residual(offsets, codes, unit=UNIT):
    return np.asarray(offsets, dtype=float) - correction(codes, unit)


def _decisions(decide, codes):
    decisions = decide(codes.copy())
    array = np.asarray(decisions)
    if array.dtype != bool:
        raise ValueError(f"decisions must be booleans, not {array.dtype}")
    if array.shape != codes.shape:
        raise ValueError(f"{array.shape} decisions for {codes.size} comparators")
    return array


def search_codes(decide, comparators):
    """Find each comparator's smallest trim code that makes it fire.

    decide(codes) applies one code to each comparator, with the test input
    TEST_INPUT_ABOVE_TAP above that comparator's tap, and returns True where
    the comparator fires. Comparators that never fire get the top code.
    """
    if isinstance(comparators, bool) or not isinstance(comparators, Integral) or comparators < 1:
        raise ValueError("comparators must be a positive integer")

    low = np.zeros(comparators, dtype=int)
    high = np.full(comparators, TRIM_CODES - 1, dtype=int)

    # the top code is taken as firing, so four halvings settle all sixteen codes
    for _ in range(TRIM_BITS):
        middle = (low + high) // 2
        fired = _decisions(decide, middle)
        high = np.where(fired, middle, high)
        low = np.where(fired, low, middle + 1)

    return low
