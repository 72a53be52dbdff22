"""Nominal detector zero check tests"""

from pathlib import Path

import pytest

from caequad.nominal import CheckError, limit, main, zero_deg

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff/caequad.limits.toml"


def test_recorded_log_gives_its_zero():
    # a pdzero log of the first-cut nominal die, zero at +0.619 degree
    assert zero_deg((CASES / "pdzero_nominal.log").read_text()) == pytest.approx(0.618843, abs=1e-9)


def test_limit_is_the_row_max():
    assert limit(LIMITS) == pytest.approx(0.7)


def test_missing_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "other"\nmax = 1\n')
    with pytest.raises(CheckError):
        limit(limits)


@pytest.mark.parametrize("text", ["", "zero_deg = 0.2\nzero_deg = 0.3\n", "zero_deg = nan\n", "zero_deg = -0.1\n",
                                  "zero_deg = 0.2x\n", "zero_signed_deg = 0.2\n"])
def test_garbled_log_fails(text):
    with pytest.raises(CheckError):
        zero_deg(text)


@pytest.mark.parametrize("value, code", [(0.69, 0), (0.71, 1), (0.1, 0), (16.2, 1)])
def test_verdict_on_both_sides_of_the_limit(tmp_path, value, code):
    log = tmp_path / "command.log"
    log.write_text(f"zero_deg = {value}\n")
    assert main([str(log), str(LIMITS)]) == code


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        main([str(tmp_path / "absent.log"), str(LIMITS)])
