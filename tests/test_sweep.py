"""Sweep output parsing"""

import pytest

from caequad.sweep import SweepError, figures

OUTPUT = """input_level fast_hot lo_dbm=-3.0: vbc_in_max_v=0.1, ppf_in_mv=400
input_level fast_hot lo_dbm=3.0: vbc_in_max_v=0.33993, ppf_in_mv=564.47
row tia_phase_margin, met on the schematic: 66.78 deg (at least 45) at slow_cold_high_vdd
tia slow_cold_high_vdd: gain_dc=4.1686, pm_deg=66.784
"""


def test_plain_run():
    assert figures(OUTPUT, "tia", "slow_cold_high_vdd") == {"gain_dc": 4.1686, "pm_deg": 66.784}


def test_swept_level_picks_its_own_line():
    assert figures(OUTPUT, "input_level", "fast_hot", ("lo_dbm", "3"))["vbc_in_max_v"] == pytest.approx(0.33993)


def test_missing_run_fails():
    with pytest.raises(SweepError, match="0 summary lines"):
        figures(OUTPUT, "tia", "fast_hot_low_vdd")


def test_failed_run_fails():
    with pytest.raises(SweepError, match="unreadable"):
        figures("trim typical: the bench exited with 1; see run.log\n", "trim", "typical")


def test_nan_fails():
    with pytest.raises(SweepError, match="unreadable"):
        figures("trim typical: step_max_deg=nan, monotonic=1\n", "trim", "typical")
