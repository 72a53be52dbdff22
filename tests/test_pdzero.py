"""Detector zero interpolation and code choice"""

import json
import math
from pathlib import Path

import pytest

from caequad import measure, pdzero

CASES = Path(__file__).parent / "cases"


def line(codes, zero_code, v_per_code, deg_per_code, offset_deg=0.0):
    """Readings and phases of an ideal detector whose zero is at zero_code."""
    return {code: (v_per_code * (code - zero_code), offset_deg + deg_per_code * (code - zero_code)) for code in codes}


def test_known_zero():
    phase, code, bracketed = pdzero.zero_phase(line((17, 21), 19.4, 4.7e-3, 0.26, offset_deg=0.35))
    assert bracketed
    assert code == pytest.approx(19.4, abs=1e-9)
    assert phase == pytest.approx(0.35, abs=1e-9)


def test_sign_of_phase_is_kept():
    phase, _, _ = pdzero.zero_phase(line((12, 14), 13.0, 4.7e-3, 0.26, offset_deg=-0.6))
    assert phase == pytest.approx(-0.6, abs=1e-9)


def test_falling_reading():
    phase, code, _ = pdzero.zero_phase(line((3, 9), 5.5, -2e-3, -0.3, offset_deg=0.2))
    assert (phase, code) == (pytest.approx(0.2, abs=1e-9), pytest.approx(5.5, abs=1e-9))


def test_order_of_readings_does_not_matter():
    points = line((16, 10, 21), 19.65, 4.7e-3, 0.26, offset_deg=0.62)
    reversed_points = dict(reversed(list(points.items())))
    assert pdzero.zero_phase(points) == pdzero.zero_phase(reversed_points)
    assert pdzero.zero_phase(points)[0] == pytest.approx(0.62, abs=1e-9)


def test_extrapolated_zero_is_flagged():
    phase, code, bracketed = pdzero.zero_phase(line((28, 31), 32.5, 4e-3, 0.25, offset_deg=0.1))
    assert not bracketed
    assert code == pytest.approx(32.5, abs=1e-9)
    assert phase == pytest.approx(0.1, abs=1e-9)


def test_recorded_case():
    case = json.loads((CASES / "pdzero_typical.json").read_text())
    points = {int(code): tuple(pair) for code, pair in case["points"].items()}
    phase, code, bracketed = pdzero.zero_phase(points)
    assert bracketed
    assert phase == pytest.approx(case["zero_deg"], abs=1e-3)
    assert code == pytest.approx(case["zero_code"], abs=1e-2)


@pytest.mark.parametrize("points", [
    {},
    {16: (0.01, 0.2)},
    {16: (0.01, 0.2), 20: (math.nan, 0.5)},
    {16: (0.01, 0.2), 20: (-0.01, math.inf)},
    {16: (0.01, 0.2), 20: ("-0.01", 0.5)},
    {16: (0.01, 0.2), 20: (-0.01,)},
    {16: (0.01, 0.2), 20: (0.01, 0.5)},
])
def test_missing_or_garbled_points_fail(points):
    with pytest.raises(measure.MeasureError):
        pdzero.zero_phase(points)


def test_first_code_is_balanced():
    assert pdzero.next_code({}) == 15


def test_second_code_passes_the_predicted_zero():
    # 3.65 codes to the zero at 4.7 mV per code: read a code or more beyond it
    assert pdzero.next_code({16: -17.16e-3}, 4.7e-3) == 22
    assert pdzero.next_code({16: 17.16e-3}, 4.7e-3) == 10


def test_secant_slope_wins_over_nominal():
    # a measured slope of 2 mV per code puts the zero near code 26
    assert pdzero.next_code({16: -20e-3, 21: -10e-3}, 4.7e-3) == 28


def test_end_of_range():
    assert pdzero.next_code({16: -0.2}, 4.7e-3) == 31
    assert pdzero.next_code({16: -0.2, 31: -0.1}, 4.7e-3) is None


def test_garbled_reading_fails_the_choice():
    with pytest.raises(measure.MeasureError):
        pdzero.next_code({16: math.nan})
