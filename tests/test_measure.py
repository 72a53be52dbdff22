"""LO measurement tests"""

import math

import numpy as np
import pytest

import json
from pathlib import Path

from caequad.measure import MeasureError, imbalance, irr_db, mean, phasor, worst, wrap, zero_phase

FREQUENCY = 33e9
CASES = Path(__file__).parent / "cases"


def record(amplitude, degrees, offset=0.0, stop=1e-9, step=0.4e-12):
    time = np.arange(0.0, stop, step)
    # uneven steps as a simulator writes them
    time = np.sort(np.concatenate([time, time[:-1] + step * 0.37]))
    return time, offset + amplitude * np.cos(2 * np.pi * FREQUENCY * time + np.radians(degrees))


def test_phasor_amplitude_and_phase():
    time, wave = record(0.35, 30.0, offset=2.4)
    found = phasor(time, wave, FREQUENCY, 0.5e-9)
    assert abs(found) == pytest.approx(0.35, rel=1e-3)
    assert math.degrees(np.angle(found)) == pytest.approx(30.0, abs=0.02)


def test_mean_over_whole_periods():
    time, wave = record(0.5, 10.0, offset=0.012)
    assert mean(time, wave, FREQUENCY, 0.3e-9) == pytest.approx(0.012, abs=1e-5)


def test_i_leading_q():
    time, i_wave = record(0.30, 0.0)
    _, q_wave = record(0.28, -91.5)
    amplitude, phase = imbalance(phasor(time, i_wave, FREQUENCY, 0.5e-9), phasor(time, q_wave, FREQUENCY, 0.5e-9))
    assert amplitude == pytest.approx(20 * math.log10(0.30 / 0.28), abs=1e-3)
    assert phase == pytest.approx(1.5, abs=0.02)


def test_q_leading_i_fails():
    time, i_wave = record(0.3, 0.0)
    _, q_wave = record(0.3, 90.0)
    with pytest.raises(MeasureError, match="reversed"):
        imbalance(phasor(time, i_wave, FREQUENCY, 0.5e-9), phasor(time, q_wave, FREQUENCY, 0.5e-9))


def test_phase_error_sign():
    assert imbalance(1.0, np.exp(-1j * math.radians(88.0)))[1] == pytest.approx(-2.0)
    assert imbalance(1.0, np.exp(-1j * math.radians(92.0)))[1] == pytest.approx(2.0)


def test_irr_known_points():
    # 1 degree alone gives 41.2 dB; 0.1 dB alone gives 44.8 dB
    assert irr_db(0.0, 1.0) == pytest.approx(41.18, abs=0.01)
    assert irr_db(0.1, 0.0) == pytest.approx(44.79, abs=0.01)
    assert irr_db(-0.1, 0.0) == pytest.approx(44.79, abs=0.05)
    assert irr_db(0.15, 1.3) == pytest.approx(36.92, abs=0.01)
    assert irr_db(0.0, 0.0) == math.inf


def test_wrap():
    assert wrap(270.0) == pytest.approx(-90.0)
    assert wrap(-270.0) == pytest.approx(90.0)
    assert wrap(180.0) == pytest.approx(180.0)


@pytest.mark.parametrize("values", [[36.2, 35.1], [35.1, 36.2]])
def test_worst_in_both_orders(values):
    assert worst(values, larger_is_worse=False) == 35.1
    assert worst(values, larger_is_worse=True) == 36.2


@pytest.mark.parametrize("values", [[], [35.0, math.nan], [35.0, None], ["35.0"]])
def test_worst_of_garbled_fails(values):
    with pytest.raises(MeasureError):
        worst(values, larger_is_worse=False)


def test_garbled_records_fail():
    time, wave = record(0.3, 0.0)
    with pytest.raises(MeasureError):
        phasor(time, wave[:-1], FREQUENCY, 0.5e-9)
    broken = wave.copy()
    broken[100] = math.nan
    with pytest.raises(MeasureError):
        phasor(time, broken, FREQUENCY, 0.5e-9)
    with pytest.raises(MeasureError):
        phasor(time[::-1], wave, FREQUENCY, 0.5e-9)
    with pytest.raises(MeasureError):
        phasor(time, wave, FREQUENCY, 0.99e-9)
    with pytest.raises(MeasureError):
        phasor([], [], FREQUENCY, 0.0)


def line(codes, zero_code, v_per_code, deg_per_code, offset_deg=0.0):
    """Readings and phases of an ideal detector whose zero is at zero_code."""
    return {code: (v_per_code * (code - zero_code), offset_deg + deg_per_code * (code - zero_code)) for code in codes}


def test_known_zero():
    phase, code, bracketed = zero_phase(line((17, 21), 19.4, 4.7e-3, 0.26, offset_deg=0.35))
    assert bracketed
    assert code == pytest.approx(19.4, abs=1e-9)
    assert phase == pytest.approx(0.35, abs=1e-9)


def test_sign_of_zero_is_kept():
    phase, _, _ = zero_phase(line((12, 14), 13.0, 4.7e-3, 0.26, offset_deg=-0.6))
    assert phase == pytest.approx(-0.6, abs=1e-9)


def test_falling_reading():
    phase, code, _ = zero_phase(line((3, 9), 5.5, -2e-3, -0.3, offset_deg=0.2))
    assert (phase, code) == (pytest.approx(0.2, abs=1e-9), pytest.approx(5.5, abs=1e-9))


def test_order_of_readings_does_not_matter():
    points = line((16, 10, 21), 19.65, 4.7e-3, 0.26, offset_deg=0.62)
    reversed_points = dict(reversed(list(points.items())))
    assert zero_phase(points) == zero_phase(reversed_points)
    assert zero_phase(points)[0] == pytest.approx(0.62, abs=1e-9)


def test_trim_bracket_is_used_over_far_readings():
    # a trim's readings: both ends, then the final bracket at adjacent codes
    points = line((0, 31, 16, 17), 16.3, 4.7e-3, 0.26, offset_deg=-0.45)
    points[0] = (points[0][0] * 1.3, points[0][1] + 0.4)
    phase, code, bracketed = zero_phase(points)
    assert bracketed
    assert code == pytest.approx(16.3, abs=1e-9)
    assert phase == pytest.approx(-0.45, abs=1e-9)


def test_extrapolated_zero_is_flagged():
    phase, code, bracketed = zero_phase(line((28, 31), 32.5, 4e-3, 0.25, offset_deg=0.1))
    assert not bracketed
    assert code == pytest.approx(32.5, abs=1e-9)
    assert phase == pytest.approx(0.1, abs=1e-9)


def test_recorded_zero():
    case = json.loads((CASES / "zero_phase_typical.json").read_text())
    points = {int(code): tuple(pair) for code, pair in case["points"].items()}
    phase, code, bracketed = zero_phase(points)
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
    with pytest.raises(MeasureError):
        zero_phase(points)
