"""LO measurement tests"""

import math

import numpy as np
import pytest

from caequad.measure import MeasureError, imbalance, irr_db, mean, phasor, worst, wrap

FREQUENCY = 33e9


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
