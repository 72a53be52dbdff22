"""Model fit and prediction tests"""

import json
import math
import shutil

import numpy as np
import pytest

from caequad import model
from caequad.measure import MeasureError
from caequad.model import ModelError

CASES = model.ROOT / "tests/cases"
BAND_HZ = np.linspace(28e9, 38e9, 6)
CODES = (0, 1, 2, 4, 8, 15, 16, 24, 31)


def perturbed():
    """A known PPF away from the fit's starting point."""
    return model.coil() | {"r1": 102.0, "c1": 77e-15, "c_low": 3e-15, "c_high": 4e-15, "r2": 70.0, "c2": 48e-15,
                          "c_out": 77e-15, "g_out": 4e-3, "unit_c": 1.7e-15, "unit_r": 6.5e3,
                          "switch_r": 170.0, "switch_c": 2.4e-15, "c_feed": 0.8e-15, "c_skew": 0.4e-15}


def test_binary_weights():
    print("units switched on per code")
    assert [int(model.units_on(code)) for code in (0, 1, 2, 4, 8, 16, 31, 21)] == [0, 1, 2, 4, 8, 16, 31, 21]


def test_coil_from_the_coil_model():
    print("PPF output coil")
    assert model.coil() == pytest.approx({"coil_l": 200e-12, "coil_q": 10.0, "coil_f0": 33e9, "g_drive": 0.0, "c_drive": 0.0})


def test_balanced_code_is_in_quadrature():
    print("symmetric loads give exact quadrature")
    x, y = model.ppf_bases(perturbed() | {"c_high": 3e-15, "c_feed": 0.0, "c_skew": 0.0}, [model.BALANCED], BAND_HZ)
    assert model.imbalance(x, y)[1] == pytest.approx(np.zeros((1, len(BAND_HZ))), abs=1e-9)
    x, y = model.ppf_bases(perturbed(), [model.BALANCED], BAND_HZ)
    assert np.max(np.abs(model.imbalance(x, y)[1])) > 0.01


def test_more_q_units_turn_q_later():
    print("phase error rises with the code")
    x, y = model.ppf_bases(perturbed(), range(32), [33e9])
    phase = model.imbalance(x, y)[1][:, 0]
    assert np.all(np.diff(phase) > 0.1) and phase[0] < -3 and phase[31] > 3


def test_base_admittance_of_a_known_load():
    print("LO buffer base admittance from the bench phasors")
    fit = model.coil()
    reactance = 2 * math.pi * fit["coil_f0"] * fit["coil_l"]
    coil = reactance / fit["coil_q"] + 1j * reactance
    for load in (2e-3 + 5e-3j, 4e-3 - 1e-3j):
        base = 0.15 * np.exp(0.3j)
        drive = base * (1 + model.DRIVE_OHM * (load + 1 / coil))
        assert model.base_admittance(drive, base, fit) == pytest.approx(load, rel=1e-9)
    with pytest.raises(MeasureError):
        model.base_admittance(0.2, 0.0, fit)
    with pytest.raises(MeasureError):
        model.base_admittance(complex("nan"), 0.1, fit)


def test_drive_admittance_moves_the_phase():
    print("large-signal base admittance in the model")
    x, y = model.ppf_bases(perturbed(), [0, 31], [33e9])
    moved = model.ppf_bases(perturbed() | {"g_drive": -2e-3, "c_drive": -5e-15}, [0, 31], [33e9])
    spread = np.ptp(model.imbalance(x, y)[1])
    assert np.ptp(model.imbalance(*moved)[1]) > spread + 0.1


def test_reversed_order_fails():
    print("Q leading I")
    with pytest.raises(MeasureError, match="reversed"):
        model.imbalance(np.array([1.0]), np.array([np.exp(1j * math.radians(90.0))]))
    assert model.imbalance(np.array([1.0]), np.array([np.exp(-1j * math.radians(88.0))]))[1][0] == pytest.approx(-2.0)


def test_fit_recovers_a_known_filter():
    print("fit of synthetic transfers")
    truth = perturbed()
    x, y = model.ppf_bases(truth, CODES, BAND_HZ)
    fit, phase_residual, db_residual = model.fit_ppf(CODES, BAND_HZ, x, y, model.coil())
    assert phase_residual < 0.01 and db_residual < 0.001
    fitted = model.imbalance(*model.ppf_bases(fit, range(32), [33e9]))[1]
    known = model.imbalance(*model.ppf_bases(truth, range(32), [33e9]))[1]
    assert fitted == pytest.approx(known, abs=0.01)


def test_fit_cannot_hide_a_short_msb():
    print("MSB built to the bit-3 count")
    truth = perturbed()
    x, y = model.ppf_bases(truth, CODES, BAND_HZ)
    short = [code - 8 * (code >> 4) for code in CODES]
    x_short, y_short = model.ppf_bases(truth, short, BAND_HZ)
    fit, phase_residual, _ = model.fit_ppf(CODES, BAND_HZ, x_short, y_short, model.coil())
    assert phase_residual > 0.3


def test_fit_rejects_bad_transfers():
    print("garbled transfers")
    x, y = model.ppf_bases(perturbed(), CODES, BAND_HZ)
    x[2, 3] = np.nan
    with pytest.raises(ModelError, match="finite"):
        model.fit_ppf(CODES, BAND_HZ, x, y, model.coil())
    with pytest.raises(ModelError, match="match"):
        model.fit_ppf(CODES[:-1], BAND_HZ, y, y, model.coil())


def lobuf_points(compression, ampm, pull, offset=0.1):
    points = []
    for base_db, base_deg in ((-0.5, 0.2), (0.5, -0.2), (0.0, 3.0)):
        points.append({"base_db": base_db, "base_deg": base_deg, "out_db": base_db / compression,
                       "out_deg": base_deg * (1 + pull) + ampm * base_db + offset})
    return points


def test_lobuf_fit_known_buffer():
    print("compression, AM-PM and pulling")
    points = lobuf_points(5.0, 0.3, 0.02)
    for order in (points, points[::-1]):
        found = model.fit_lobuf(order)
        assert found["compression"] == pytest.approx(5.0)
        assert found["ampm"] == pytest.approx(0.3)
        assert found["pull"] == pytest.approx(0.02)
        assert found["lobuf_offset"] == pytest.approx(0.1)
    found = model.fit_lobuf(lobuf_points(2.5, -0.2, -0.01))
    assert found["ampm"] == pytest.approx(-0.2) and found["pull"] == pytest.approx(-0.01)


def test_lobuf_shift_in_the_macro():
    print("shift that the LO buffers add in the macro")
    lobuf = {"ampm": 0.3, "pull": 0.02}
    for shift in (0.35, -0.2):
        point = {"base_db": -0.8, "base_deg": 0.4, "out_deg": 0.4 * 1.02 + 0.3 * -0.8 + shift}
        assert model.fit_lobuf_shift(point, lobuf)["lobuf_shift"] == pytest.approx(shift, abs=1e-12)
    # the buffers' own AM-PM and pull stay out of the shift
    point = {"base_db": -0.8, "base_deg": 0.4, "out_deg": 0.4}
    assert model.fit_lobuf_shift(point, lobuf)["lobuf_shift"] == pytest.approx(0.24 - 0.008)
    for bad in ({"base_db": -0.8, "base_deg": 0.4}, {"base_db": -0.8, "base_deg": 0.4, "out_deg": float("nan")},
                {"base_db": "-0.8", "base_deg": 0.4, "out_deg": 0.4}):
        with pytest.raises(ModelError, match="macro"):
            model.fit_lobuf_shift(bad, lobuf)


def test_lobuf_fit_hard_limiting():
    print("a buffer that leaves no amplitude error, and one that inverts it")
    for residual in (0.0, -0.0004, 0.0004, -0.0065, -0.019):
        points = lobuf_points(5.0, 0.3, 0.02)
        for point in points:
            point["out_db"] = residual * point["base_db"]
        assert model.fit_lobuf(points)["compression"] == pytest.approx(1 / model.LEAST_SLOPE)
    for compression in (-10.0, -40.0):
        points = lobuf_points(compression, 0.3, 0.02)
        with pytest.raises(ModelError, match="inverts"):
            model.fit_lobuf(points)


def test_lobuf_fit_rejects_bad_points():
    print("LO buffer runs that cannot fit")
    points = lobuf_points(5.0, 0.3, 0.02)
    with pytest.raises(ModelError, match="three"):
        model.fit_lobuf(points[:2])
    with pytest.raises(ModelError, match="finite"):
        model.fit_lobuf([*points[:2], points[2] | {"out_deg": float("nan")}])
    with pytest.raises(ModelError, match="finite"):
        model.fit_lobuf([*points[:2], {key: value for key, value in points[2].items() if key != "out_db"}])
    with pytest.raises(ModelError, match="too little"):
        model.fit_lobuf([points[0], points[0], points[0]])
    with pytest.raises(ModelError, match="inverts"):
        model.fit_lobuf([point | {"out_db": -point["base_db"]} for point in points])


def detector_points(gain, zero, skew=0.0):
    points = []
    for out_deg, out_db in ((-0.1, -0.09), (2.2, -0.06)):
        effective = out_deg - skew * (10 ** (out_db / 20) - 1) / 2
        points.append({"reading_v": gain * (effective - zero), "out_deg": out_deg, "out_db": out_db})
    return points


def test_detector_fit_known_gain_and_zero():
    print("detector gain and zero")
    for skew in (0.0, 7.0):
        points = detector_points(0.0143, 0.17, skew)
        for order in (points, points[::-1]):
            found = model.fit_detector(order, skew)
            assert found["det_gain"] == pytest.approx(0.0143)
            assert found["det_zero"] == pytest.approx(0.17)
    assert model.fit_detector(detector_points(-0.0143, 0.17), 0.0)["det_gain"] == pytest.approx(-0.0143)


def test_detector_fit_rejects_dead_and_garbled_readings():
    print("dead detector and garbled readings")
    points = detector_points(0.0143, 0.17)
    with pytest.raises(ModelError, match="dead"):
        model.fit_detector(detector_points(1e-4, 0.17), 0.0)
    with pytest.raises(ModelError, match="finite"):
        model.fit_detector([points[0], points[1] | {"reading_v": "12 mV"}], 0.0)
    with pytest.raises(ModelError, match="two"):
        model.fit_detector(points * 2, 0.0)


def test_agreement_picks_the_largest_difference():
    print("worst code in both orders")
    transistors = {0: -5.0, 16: -0.1, 31: 4.1}
    assert model.agreement({0: -5.1, 16: -0.3, 31: 4.1}, transistors) == pytest.approx((0.2, 16))
    assert model.agreement({31: 4.1, 16: -0.3, 0: -5.1}, transistors) == pytest.approx((0.2, 16))
    assert model.agreement({0: -5.4, 16: -0.3, 31: 4.1}, transistors) == pytest.approx((0.4, 0))
    with pytest.raises(ModelError, match="codes differ"):
        model.agreement({0: -5.0, 16: -0.1}, transistors)
    with pytest.raises(ModelError, match="finite"):
        model.agreement({0: -5.0, 16: float("nan"), 31: 4.1}, transistors)


def test_fit_file_round_trip(tmp_path):
    print("model_fit.json written and read")
    fit = perturbed() | {"g_drive": -1e-3, "c_drive": -2e-15, "compression": 3.0, "ampm": 0.25, "pull": 0.02,
                         "lobuf_shift": 0.3, "det_gain": 0.014, "det_zero": 0.2, "det_skew": 7.0}
    model.write_fit(tmp_path / "model_fit.json", "typical", (2.5, 27.0), fit)
    corner, found = model.read_fit(tmp_path / "model_fit.json")
    assert corner == "typical" and found == pytest.approx(fit)
    record = json.loads((tmp_path / "model_fit.json").read_text())
    assert record["parameters"]["unit_c"]["unit"] == "F"


def test_fit_file_missing_or_garbled(tmp_path):
    print("bad model_fit.json")
    with pytest.raises(ModelError):
        model.read_fit(tmp_path / "absent.json")
    record = json.loads((CASES / "model_fit_typical.json").read_text())
    del record["parameters"]["det_zero"]
    (tmp_path / "short.json").write_text(json.dumps(record))
    with pytest.raises(ModelError, match="det_zero"):
        model.read_fit(tmp_path / "short.json")
    (tmp_path / "cut.json").write_text((CASES / "model_fit_typical.json").read_text()[:200])
    with pytest.raises(ModelError):
        model.read_fit(tmp_path / "cut.json")
    record = json.loads((CASES / "model_fit_typical.json").read_text())
    record["parameters"]["r1"]["value"] = "NaN"
    (tmp_path / "nan.json").write_text(json.dumps(record))
    with pytest.raises(ModelError, match="r1"):
        model.read_fit(tmp_path / "nan.json")


@pytest.mark.skipif(shutil.which("ngspice") is None or not model.OSDI.exists(), reason="needs ngspice and make model")
def test_compiled_model_matches_its_equations():
    print("compiled model against the fit's equations")
    _, fit = model.read_fit(CASES / "model_fit_typical.json")
    codes, frequencies = [0, 5, 16, 23, 31], [28e9, 33e9, 38e9]
    phase, amplitude, detector = model.predict(fit, codes, frequencies)
    expected = model.outputs(fit, *model.imbalance(*model.ppf_bases(fit, codes, frequencies)))
    assert amplitude == pytest.approx(expected[0], abs=1e-6)
    assert phase == pytest.approx(expected[1], abs=1e-6)
    assert detector == pytest.approx(expected[2], abs=1e-9)
    assert phase[0, 1] < -3 and phase[-1, 1] > 3


@pytest.mark.skipif(shutil.which("ngspice") is None or not model.OSDI.exists(), reason="needs ngspice and make model")
def test_predict_rejects_bad_requests():
    print("codes out of range and a fit that reverses the order")
    _, fit = model.read_fit(CASES / "model_fit_typical.json")
    with pytest.raises(ModelError, match="out of range"):
        model.predict(fit, [32], [33e9])
    with pytest.raises(ModelError, match="out of range"):
        model.predict(fit, [16], [float("nan")])
    with pytest.raises(ModelError, match="lacks"):
        model.predict({key: value for key, value in fit.items() if key != "ampm"}, [16], [33e9])
    with pytest.raises(ModelError, match="reversed"):
        model.predict(fit | {"ampm": 400.0}, [0], [33e9])
