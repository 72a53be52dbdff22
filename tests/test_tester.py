"""Trim search tests"""

import math

import numpy as np
import pytest

from caequad.tester import MOST_READINGS, OutOfRange, TrimError, trim


def linear(zero, slope=1.0):
    return lambda code: slope * (code - zero)


@pytest.mark.parametrize("zero", [0.4, 5.3, 16.0, 16.2, 24.7, 30.6])
def test_linear_curve_gives_known_code(zero):
    result = trim(linear(zero, 0.012), threshold=0.05)
    assert result.code == round(zero)
    assert len(result.readings) <= MOST_READINGS


@pytest.mark.parametrize("zero", [12.6, 14.3, 15.6, 16.2, 18.4])
def test_linear_curve_near_the_centre_takes_four_readings(zero):
    result = trim(linear(zero, 0.012), threshold=0.05)
    assert result.code == round(zero)
    assert len(result.readings) == 4


@pytest.mark.parametrize("offset_mv, zero", [(-100, 22.0), (-74, 15.9), (-128, 28.8), (-67, 14.3)])
def test_bent_detector_curve_takes_five_readings_at_most(offset_mv, zero):
    # readings in mV bending like the detector's over the code, -0.016 code^2 + 4.9 code + offset; a step
    # that lands on the wide side of the zero would leave a bracket that only bisection can close
    def read(code):
        return -0.016 * code ** 2 + 4.9 * code + offset_mv
    roots = np.roots([-0.016, 4.9, offset_mv])
    assert min(roots, key=abs) == pytest.approx(zero, abs=0.1)
    result = trim(read, threshold=20)
    assert result.code == min(range(32), key=lambda code: abs(read(code)))
    assert len(result.readings) <= 5


@pytest.mark.parametrize("power", [3, 5, 7])
def test_steep_curve_stays_within_the_readings(power):
    # a curve that defeats the secant steps must still close in by bisection
    for zero in (2.3, 9.6, 21.4, 28.7):
        result = trim(lambda code: math.copysign(abs(code - zero) ** power, code - zero), threshold=0.05)
        assert result.code == round(zero)
        assert len(result.readings) <= MOST_READINGS


def test_sign_flipped_curve():
    assert trim(linear(11.3, -0.02), threshold=0.05).code == 11


def test_curve_with_offset_and_bend():
    assert trim(lambda code: 0.001 * (code - 20.2) ** 3 + 0.004 * (code - 20.2), threshold=0.05).code == 20


@pytest.mark.parametrize("order", [(0.004, -0.009), (-0.009, 0.004), (0.009, -0.004), (-0.004, 0.009)])
def test_unequal_neighbours_in_both_orders(order):
    # the sign changes between codes 9 and 10; the smaller magnitude must win whichever side it is on
    below, above = order
    def read(code):
        if code <= 9:
            return below + 0.01 * (9 - code) * math.copysign(1, below)
        return above + 0.01 * (code - 10) * math.copysign(1, above)
    expected = 9 if abs(below) < abs(above) else 10
    assert trim(read, threshold=0.05).code == expected


@pytest.mark.parametrize("width", [np.float16, np.float32, np.float64, np.longdouble, np.int16, np.int64])
def test_numpy_scalar_readings(width):
    result = trim(lambda code: width(round(12 * (code - 7.2))), threshold=0.05)
    assert result.code == 7


@pytest.mark.parametrize("garbled, message", [(math.nan, "NaN"), (np.float32("nan"), "NaN"), (math.inf, "infinite"),
                                              (-np.float64("inf"), "infinite"), (None, "not a number"),
                                              ("0.01", "not a number"), (True, "not a number"),
                                              (np.bool_(True), "not a number"), (1 + 0j, "not a number")])
def test_garbled_reading_fails(garbled, message):
    # garble every inner code, so the first reading after the ends is the bad one
    def read(code):
        return garbled if 0 < code < 31 else 0.01 * (code - 12.5)
    with pytest.raises(TrimError, match=message):
        trim(read, threshold=0.05)


def test_garbled_end_fails():
    with pytest.raises(TrimError):
        trim(lambda code: math.nan if code == 31 else -0.1, threshold=0.05)


def test_flat_curve_fails():
    with pytest.raises(TrimError, match="no LO"):
        trim(lambda code: 1e-4 * (code - 15.5), threshold=0.05)


def test_same_sign_ends_fail():
    with pytest.raises(OutOfRange, match="same sign") as low:
        trim(linear(-3.0, 0.01), threshold=0.05)
    assert low.value.readings == {0: pytest.approx(0.03), 31: pytest.approx(0.34)}
    with pytest.raises(OutOfRange, match="same sign"):
        trim(linear(40.0, 0.01), threshold=0.05)


def test_bad_threshold_fails():
    with pytest.raises(TrimError):
        trim(linear(10), threshold=0)
