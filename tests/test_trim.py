import numpy as np
import pytest

from virta.trim import TEST_INPUT_ABOVE_TAP, UNIT, correction, residual, search_codes


class Comparators:
    def __init__(self, offsets, unit=UNIT):
        self.offsets = np.asarray(offsets, dtype=float)
        self.unit = unit
        self.taps = np.linspace(-0.28, 0.28, self.offsets.size)
        self.calls = 0

    def __call__(self, codes):
        self.calls += 1
        test_input = self.taps + TEST_INPUT_ABOVE_TAP
        threshold = self.taps + self.offsets - (2 * codes - 15) * self.unit
        return test_input > threshold


def test_corrections_are_odd_steps_about_zero():
    assert correction(np.arange(16)) == pytest.approx((2 * np.arange(16) - 15) * 1e-3)
    assert correction(11) == pytest.approx(7e-3)
    assert correction(4) == pytest.approx(-7e-3)


def test_positive_offset_gets_the_plus_7_mv_code():
    comparators = Comparators([6.9e-3])
    assert list(search_codes(comparators, 1)) == [11]
    assert comparators.calls == 4


def test_negative_offset_gets_the_minus_7_mv_code():
    assert list(search_codes(Comparators([-6.9e-3]), 1)) == [4]


@pytest.mark.parametrize(
    "offsets, codes",
    [
        ([6.9e-3, -6.9e-3, 0.4e-3, -12.2e-3], [11, 4, 8, 1]),
        ([-12.2e-3, 0.4e-3, -6.9e-3, 6.9e-3], [1, 8, 4, 11]),
    ],
)
def test_several_comparators_in_one_batch(offsets, codes):
    comparators = Comparators(offsets)
    assert list(search_codes(comparators, len(offsets))) == codes
    assert comparators.calls == 4


@pytest.mark.parametrize(
    "offsets, codes",
    [
        ([30e-3, -30e-3, 16.5e-3, -16.5e-3], [15, 0, 15, 0]),
        ([-30e-3, 30e-3, -16.5e-3, 16.5e-3], [0, 15, 0, 15]),
    ],
)
def test_codes_saturate_at_both_ends(offsets, codes):
    assert list(search_codes(Comparators(offsets), len(offsets))) == codes


def test_residual_within_one_unit_over_the_range():
    offsets = np.linspace(-15.95e-3, 15.95e-3, 320)
    codes = search_codes(Comparators(offsets), offsets.size)
    left = residual(offsets, codes)
    assert np.all(np.abs(left) <= 1e-3 + 1e-12)
    assert left.min() < -0.9e-3 and left.max() > 0.9e-3


def test_search_follows_a_larger_unit():
    offsets = np.array([8.3e-3, -8.3e-3])
    codes = search_codes(Comparators(offsets, unit=1.2e-3), 2)
    assert list(codes) == [11, 4]


@pytest.mark.parametrize(
    "decide",
    [
        lambda codes: np.ones(codes.size + 1, dtype=bool),
        lambda codes: np.ones(codes.size - 1, dtype=bool),
        lambda codes: np.ones(codes.size, dtype=int),
        lambda codes: (codes > 7).astype(float),
        lambda codes: None,
        lambda codes: ["yes"] * codes.size,
        lambda codes: np.ones((codes.size, 1), dtype=bool),
    ],
)
def test_garbled_decisions_fail(decide):
    with pytest.raises(ValueError):
        search_codes(decide, 3)


@pytest.mark.parametrize("comparators", [0, -1, 2.0, True, None])
def test_garbled_comparator_counts_fail(comparators):
    with pytest.raises(ValueError):
        search_codes(Comparators([0.0]), comparators)
