"""EVM from the model tests"""

import math
import shutil

import numpy as np
import pytest

from caequad import evm, model
from caequad.measure import MeasureError

CASES = model.ROOT / "tests/cases"


def mc_log(phase_deg):
    # the lines that the chain bench prints for one mismatch sample, values made up for the test
    return (f"LO at 33 GHz from the bias point at 2.5 V, 27 C, code 15\n"
            f"  pre-trim: IRR  33.10 dB, amplitude -0.120 dB, phase {phase_deg:+.3f} deg, swing 340 mV, "
            f"base 130 mV (-0.700 dB, {phase_deg:+.3f} deg), compression 2.00 x 3.00\n"
            f"trim at 2.5 V, 27 C, 1.5 ns settling and 0.5 ns a reading\n"
            f"  code  0 at  1.00 ns:  -60.000 mV, drift +0.010 mV, phase -5.000 deg, amplitude -0.100 dB\n"
            f"pretrim_deg = {abs(phase_deg):.6g}\npretrim_signed_deg = {phase_deg:.6g}\n")


def test_evm_known_points():
    print("EVM from IRR")
    # 1 degree alone is 41.18 dB of IRR, 0.1 dB alone is 44.79 dB
    assert evm.evm_percent(0.0, 1.0) == pytest.approx(100 * 10 ** (-41.18 / 20), rel=1e-3)
    assert evm.evm_percent(0.1, 0.0) == pytest.approx(100 * 10 ** (-44.79 / 20), rel=1e-3)
    assert evm.evm_percent(-0.1, 0.0) == pytest.approx(evm.evm_percent(0.1, 0.0), rel=2e-3)
    assert evm.evm_percent(0.0, -2.0) == pytest.approx(2 * evm.evm_percent(0.0, 1.0), rel=1e-3)


def test_spread_adds_in_power():
    print("phase spread")
    # a normal phase error of sigma about zero images like a fixed error of sigma
    assert evm.evm_percent(0.0, 0.0, 1.0) == pytest.approx(evm.evm_percent(0.0, 1.0), rel=1e-3)
    both = evm.evm_percent(0.0, 1.0, 2.0)
    assert both == pytest.approx(math.sqrt(5) * evm.evm_percent(0.0, 1.0), rel=2e-3)


def test_evm_rejects_garbled_input():
    print("garbled imbalance")
    for arguments in ((float("nan"), 0.0), (0.0, "1 deg"), (0.0, 1.0, -0.5), (0.0, float("inf"))):
        with pytest.raises(MeasureError):
            evm.evm_percent(*arguments)


def test_pretrim_spread_from_logs(tmp_path):
    print("pre-trim spread of the mismatch run")
    values = [2.1, -1.4, 0.3, -3.0, 1.0]
    paths = []
    for number, value in enumerate(values):
        path = tmp_path / f"typical_sample_{number + 1}.log"
        path.write_text(mc_log(value))
        paths.append(path)
    errors, spread = evm.pretrim_spread(paths)
    assert sorted(errors.values()) == pytest.approx(sorted(values))
    assert spread == pytest.approx(np.std(values, ddof=1))
    errors, reversed_spread = evm.pretrim_spread(paths[::-1])
    assert reversed_spread == pytest.approx(spread)


def test_pretrim_spread_rejects_missing_and_garbled_logs(tmp_path):
    print("missing and garbled mismatch logs")
    good = tmp_path / "good.log"
    good.write_text(mc_log(1.5))
    garbled = tmp_path / "garbled.log"
    garbled.write_text(mc_log(1.5).replace("pretrim_signed_deg = 1.5", "pretrim_signed_deg = n/a"))
    with pytest.raises(MeasureError, match="0 pre-trim"):
        evm.pretrim_spread([good, garbled])
    with pytest.raises(MeasureError, match="two or more"):
        evm.pretrim_spread([good])
    with pytest.raises(OSError):
        evm.pretrim_spread([good, tmp_path / "absent.log"])


@pytest.mark.skipif(shutil.which("ngspice") is None or not model.OSDI.exists(), reason="needs ngspice and make model")
def test_trimmed_code_is_the_detector_zero():
    print("trimmed code from the model's detector")
    _, fit = model.read_fit(CASES / "model_fit_typical.json")
    detector = model.outputs(fit, *model.imbalance(*model.ppf_bases(fit, range(32), [33e9])))[2][:, 0]
    code = evm.trimmed_code(fit)
    assert code == int(np.argmin(np.abs(detector)))
    assert detector[code - 1] * detector[code + 1] < 0
    flipped = fit | {"det_zero": fit["det_zero"] + 2.0}
    assert evm.trimmed_code(flipped) > code + 4


@pytest.mark.skipif(shutil.which("ngspice") is None or not model.OSDI.exists(), reason="needs ngspice and make model")
def test_evm_refuses_two_fits_of_one_corner(tmp_path, monkeypatch, capsys):
    print("two fits of one corner")
    for folder in ("first", "second"):
        (tmp_path / folder).mkdir()
        shutil.copy(CASES / "model_fit_typical.json", tmp_path / folder / "model_fit.json")
    for number, value in enumerate((1.2, -0.8)):
        (tmp_path / f"sample_{number}.log").write_text(mc_log(value))
    monkeypatch.setattr("sys.argv", ["evm", "--fits", str(tmp_path / "*/model_fit.json"), "--mc", str(tmp_path / "*.log")])
    assert evm.main() == 1
    assert "both fit corner typical" in capsys.readouterr().err
