"""Noise testbench arithmetic on linear stand-ins"""

import math
import os
import re
import shutil
import subprocess

import pytest

from caequad.model import ROOT

DECK = ROOT / "benches/noise.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
BAND_GHZ = (28, 30, 32, 33, 34, 36, 38)

# A linear stand-in for the macro: each LO buffer base is a 100 ohm divider behind a gain of 2 from its LO
# pin, each output a 2 kohm divider behind a gain of 10 from its base. The extra lines load one output
# through a series resonator, tuned to 38 GHz on I or to 28 GHz on Q, which raises that output's own part
# most at one end of the band.
STAND_IN = """
.subckt caequad vcc gnd lo_p lo_n ibias code4 code3 code2 code1 code0 i_p i_n q_p q_n pd_p pd_n
rterm_p lo_p gnd 50
rterm_n lo_n gnd 50
ribias ibias gnd 10k
rpd_p pd_p gnd 1k
rpd_n pd_n gnd 1k
{bases}
{outputs}
{extra}
.ends caequad
.subckt caequad_mixer_quad vcc gnd lo_p lo_n
rquad lo_p lo_n 100meg
.ends caequad_mixer_quad
"""

BASE = """ebase_{name} drive_{name} gnd {pin} gnd {gain}
rseries_{name} drive_{name} ppf_{name} 100
rshunt_{name} ppf_{name} gnd 100"""

OUTPUT = """eout_{name} out_{name} gnd ppf_{name} gnd 10
rseries_out_{name} out_{name} {name} 2k
rshunt_out_{name} {name} gnd 2k"""

RISING_ON_I = """rextra_p i_p extra_p 100
lextra_p extra_p tuned_p 5n
cextra_p tuned_p gnd 3.51f
rextra_n i_n extra_n 100
lextra_n extra_n tuned_n 5n
cextra_n tuned_n gnd 3.51f"""

FALLING_ON_Q = """rextra_p q_p extra_p 100
lextra_p extra_p tuned_p 5n
cextra_p tuned_p gnd 6.46f
rextra_n q_n extra_n 100
lextra_n extra_n tuned_n 5n
cextra_n tuned_n gnd 6.46f"""


def deck_text(extra="", base_gain=2):
    """The noise testbench with the stand-in in place of the macro and the bench loads."""
    pins = {"i_p": "lo_p", "i_n": "lo_n", "q_p": "lo_p", "q_n": "lo_n"}
    bases = "\n".join(BASE.format(name=name, pin=pin, gain=base_gain) for name, pin in pins.items())
    outputs = "\n".join(OUTPUT.format(name=name) for name in pins)
    lines = [line for line in DECK.read_text().splitlines() if not line.startswith(".include")]
    stand_in = STAND_IN.format(bases=bases, outputs=outputs, extra=extra)
    return "\n".join([lines[0], ".param vdd=2.5", ".temp 27", stand_in, *lines[1:]]) + "\n"


def run(tmp_path, text):
    """Run a deck in ngspice and return its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "noise.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                            env={**{key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"},
                                 "HOME": str(tmp_path)})
    figures = {}
    for line in (result.stdout + result.stderr).splitlines():
        match = re.match(r"\s*(floor_\w+|small_signal_gain_\w)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match[1]] = float(match[2])
    return figures, result.stdout + result.stderr


def expected_flat_floor():
    """Floor of the stand-in without extra noise, from its resistors."""
    four_kt = 4 * BOLTZMANN * KELVIN
    base_amplitude = 0.4472
    base_noise = 2 * four_kt * (25 + 50)
    output_noise = 2 * four_kt * 1000
    upstream = base_noise / (base_amplitude**2 / 2)
    own = output_noise / ((5 * base_amplitude) ** 2 / 2)
    return 10 * math.log10(upstream + own)


def per_point(figures, output):
    return {ghz: figures[f"floor_{output}_{ghz}ghz_dbc_hz"] for ghz in BAND_GHZ}


def test_flat_stand_in_gives_the_resistor_floor(tmp_path):
    print("noise testbench on a flat linear stand-in")
    figures, log = run(tmp_path, deck_text())
    assert "floor_est_dbc_hz" in figures, log[-2000:]
    expected = expected_flat_floor()
    for output in "iq":
        assert list(per_point(figures, output).values()) == pytest.approx([expected] * len(BAND_GHZ), abs=0.1)
        assert figures[f"small_signal_gain_{output}"] == pytest.approx(5.0, rel=1e-3)
    assert figures["floor_est_dbc_hz"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("extra, output, other, worst_ghz, best_ghz", [
    (RISING_ON_I, "i", "q", 38, 28),
    (FALLING_ON_Q, "q", "i", 28, 38),
])
def test_worst_output_and_frequency(tmp_path, extra, output, other, worst_ghz, best_ghz):
    print(f"extra noise on {output.upper()}, worst at {worst_ghz} GHz")
    figures, log = run(tmp_path, deck_text(extra))
    assert "floor_est_dbc_hz" in figures, log[-2000:]
    points = per_point(figures, output)
    assert points[worst_ghz] > points[best_ghz] + 0.3
    assert figures[f"floor_{output}_dbc_hz"] > figures[f"floor_{other}_dbc_hz"] + 0.3
    assert figures["floor_est_dbc_hz"] == pytest.approx(max(points.values()), abs=2e-3)
    assert figures["floor_est_dbc_hz"] == figures[f"floor_{output}_dbc_hz"]
    assert figures["floor_est_ghz"] == worst_ghz and figures[f"floor_{output}_ghz"] == worst_ghz


def test_no_carrier_gives_no_floor(tmp_path):
    print("bases without a carrier")
    figures, log = run(tmp_path, deck_text(base_gain=0))
    assert not math.isfinite(figures.get("floor_est_dbc_hz", math.nan)), log[-2000:]
