"""Datasheet plot tests"""

import json
import math
import shutil
import struct
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from caequad import plots
from caequad.plots import PlotError

CASE = Path(__file__).parent / "cases/plots_run"


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run/spec"


def linear_model(fit, codes, frequencies_hz):
    # phase rises 0.25 deg a code from the fit's offset at the balanced code 15, detector 15 mV a degree
    # Like the real model, it fills a grid with codes down and frequencies across.
    codes, frequencies_hz = np.asarray(codes)[:, None], np.asarray(frequencies_hz)[None, :]
    phase = fit["offset_deg"] + 0.25 * (codes - 15) + 0.1 * (frequencies_hz / 1e9 - 33)
    amplitude = np.full(phase.shape, fit["amplitude_db"])
    return phase, amplitude, 0.015 * phase


@pytest.fixture
def model(monkeypatch):
    module = types.ModuleType("caequad.model")
    module.predict = linear_model
    module.read_fit = lambda path: ("stand-in", json.loads(Path(path).read_text()))
    monkeypatch.setitem(sys.modules, "caequad.model", module)
    return module


def write_fit(spec, corner, offset_deg, amplitude_db=0.0):
    folder = spec / "model" / corner
    folder.mkdir(parents=True)
    (folder / "model_fit.json").write_text(json.dumps({"offset_deg": offset_deg, "amplitude_db": amplitude_db}))


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_values_in_the_signoff_format():
    values = plots.read_values(CASE / "spec/values.csv")
    assert len(values) == 11
    assert values[2] == plots.Value("function", "slow_hot", 45.6347, "dB", "schematic")
    assert values[5].where == "typical sample 1"


def test_band_keeps_the_sign_and_skips_the_base_figures():
    figures = plots.read_figures(CASE / "spec/chain/typical/command.log")
    points = plots.band(figures, "typical")
    assert list(points) == [28, 30, 32, 33, 34, 36, 38]
    assert points[28] == (-0.4, -0.05)
    assert points[33] == (1.0, 0.0)
    assert figures["amp_err_base_33g_db"] == 0.8


def test_irr_known_answers():
    # 1 degree alone gives 41.18 dB (2 degrees would give 35.16); 0.1 dB alone gives 44.80 dB
    corners, views = plots.chain_band(plots.read_values(CASE / "spec/values.csv"), CASE / "spec", plots.read_limits()[1])
    assert list(corners) == ["typical", "slow_hot"]
    assert corners["typical"][1][33] == pytest.approx(41.183, abs=0.002)
    assert corners["slow_hot"][1][38] == pytest.approx(44.797, abs=0.002)
    assert min(corners["slow_hot"][1].values()) == corners["slow_hot"][1][38]
    assert views == {"typical": "PPF core extracted", "slow_hot": "PPF core extracted"}


def test_doubled_phase_disagrees_with_the_row(run):
    replace(run / "chain/typical/command.log", "phase_err_33g_deg = 1\n", "phase_err_33g_deg = 2\n")
    with pytest.raises(PlotError, match="function_typ at typical"):
        plots.chain_band(plots.read_values(run / "values.csv"), run, plots.read_limits()[1])


def test_amplitude_in_power_disagrees_with_the_row(run):
    # 0.1 dB read as a power ratio would give about 50.8 dB
    replace(run / "values.csv", "irr_band,slow_hot,44.797", "irr_band,slow_hot,50.8")
    with pytest.raises(PlotError, match="irr_band at slow_hot"):
        plots.chain_band(plots.read_values(run / "values.csv"), run, plots.read_limits()[1])


def test_model_pretrim_irr(model, run):
    write_fit(run, "typical", offset_deg=-2.0)
    fit = plots.model_fits(run)["typical"]
    curve = plots.pretrim_irr(model.predict, fit, "typical")
    assert curve[plots.MODEL_GHZ.tolist().index(33.0)] == pytest.approx(35.162, abs=0.002)
    assert curve[0] == pytest.approx(plots.irr_db(0.0, -2.5))


def test_model_of_the_wrong_shape_fails(model):
    model.predict = lambda fit, codes, frequencies_hz: (np.zeros(3), np.zeros(3), np.zeros(3))
    with pytest.raises(PlotError, match="shape"):
        plots.predicted(model.predict, {}, plots.CODES, np.full(32, 33e9), "typical")


def test_model_with_nan_fails(model):
    model.predict = lambda fit, codes, frequencies_hz: (np.full(codes.shape, math.nan),) * 3
    with pytest.raises(PlotError, match="not finite"):
        plots.predicted(model.predict, {}, plots.CODES, np.full(32, 33e9), "typical")


def test_missing_model_module_is_named(monkeypatch, run):
    monkeypatch.setitem(sys.modules, "caequad.model", None)
    write_fit(run, "typical", offset_deg=-2.0)
    with pytest.raises(PlotError, match="caequad/model.py"):
        plots.Run(run / "values.csv").plot_irr(run / "irr.png")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(PlotError, match="no such file"):
        plots.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,where,value,unit\nfunction,typical,41.2,dB\n", "header"),
    ("row,where,value,unit,netlist\n", "no row"),
    ("row,where,value,unit,netlist\nfunction,typical,abc,dB,schematic\n", "not a number"),
    ("row,where,value,unit,netlist\nfunction,typical,nan,dB,schematic\n", "nan"),
    ("row,where,value,unit,netlist\nfunction,typical,41.2,dB\n", "4 fields"),
])
def test_garbled_values_file_fails(tmp_path, text, message):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(PlotError, match=message):
        plots.read_values(tmp_path / "values.csv")


def test_values_without_the_chain_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ntrim_step,typical,0.3102,deg,schematic\n")
    with pytest.raises(PlotError, match="no row of the chain"):
        plots.chain_band(plots.read_values(tmp_path / "values.csv"), tmp_path, plots.read_limits()[1])


@pytest.mark.parametrize("old, new, message", [
    ("amp_err_36g_db = 0.04\n", "", "amp_err_36g_db"),
    ("phase_err_38g_deg = 0.3\n", "phase_err_38g_deg = nan\n", "not finite"),
    ("phase_err_32g_deg = 0.6\n", "phase_err_32g_deg = 0.6.1\n", "not a number"),
])
def test_garbled_chain_log_fails(run, old, new, message):
    replace(run / "chain/typical/command.log", old, new)
    with pytest.raises(PlotError, match=message):
        plots.chain_band(plots.read_values(run / "values.csv"), run, plots.read_limits()[1])


def test_missing_chain_log_fails(run):
    (run / "chain/slow_hot/command.log").unlink()
    with pytest.raises(PlotError, match="no such file"):
        plots.chain_band(plots.read_values(run / "values.csv"), run, plots.read_limits()[1])


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_writes_three_small_plots(model, run, tmp_path, capsys):
    write_fit(run, "typical", offset_deg=-1.2, amplitude_db=0.4)
    write_fit(run, "slow_hot", offset_deg=0.8, amplitude_db=0.6)
    assert plots.main([str(run / "values.csv"), "--out", str(tmp_path / "doc"), "--label", "test case"]) == 0
    for name in ("caequad_irr.png", "caequad_phase_code.png", "caequad_detector.png"):
        path = tmp_path / "doc" / name
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 60_000
    assert "plots done" in capsys.readouterr().out


def test_main_without_fits_fails_the_model_plots(run, tmp_path, capsys):
    assert plots.main([str(run / "values.csv"), "--out", str(tmp_path / "doc")]) == 1
    assert (tmp_path / "doc/caequad_irr.png").is_file()
    assert not (tmp_path / "doc/caequad_phase_code.png").exists()
    assert "plots failed: phase, detector" in capsys.readouterr().err


def test_main_with_a_missing_file_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "values.csv"), "--out", str(tmp_path / "doc")]) == 1
    assert "no such file" in capsys.readouterr().err
