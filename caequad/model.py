"""Behavioural model fitted from block runs, against the transistors"""

import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import command, measure
from .chain import DECK, LOADS, MACRO, SETTLE_NS, WINDOW_NS, bits
from .spice import FATAL, Simulator, SpiceError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/caequad.osdi"
FREQUENCY = 33e9
CODES = (0, 8, 16, 24, 31)
BALANCED = 15
BANK = 31
AC_CODES = (0, 1, 2, 4, 8, 15, 16, 24, 31)
AC_POINTS = 11
AC_BAND_HZ = (28e9, 38e9)
STEP = "1p"
EVALUATION_NS = (0.6, 1.0)
DETECTOR_CODES = (16, 24)
LOBUF_IMBALANCE_DB = 1.0
# output amplitude error per dB at the base that the LO buffer bench resolves, 0.002 dB at 1 dB of drive
LEAST_SLOPE = 0.002
# A hard-driven buffer can turn the last trace of the error over, as at fast_cold with 183 mV at the bases
# (-0.0065 dB per dB). An inversion under 0.02 dB per dB moves the outputs by less than the amplitude rows
# resolve, so it counts as full limiting, and only a larger one fails the fit.
LEAST_INVERSION = 0.02
LOBUF_LAG_DEG = 3.0
DRIVE_OHM = 80
LEAST_READING_V = 0.005

# Port skew of the detector (deg). Its zero moves 0.07 degree per 2 percent of Q amplitude, which gives
# skew / 2 = 3.5 degrees; two readings cannot separate it from the zero, so it is held.
DETECTOR_SKEW_DEG = 7.0

# fitted PPF quantities: name, unit and the schematic value the fit starts from
PPF_PARAMETERS = (
    ("r1", "ohm", 90.0), ("c1", "F", 84e-15), ("c_low", "F", 13e-15), ("c_high", "F", 12e-15),
    ("r2", "ohm", 80.0), ("c2", "F", 42e-15), ("c_out", "F", 60e-15), ("g_out", "S", 1.5e-3),
    ("unit_c", "F", 2.1e-15), ("unit_r", "ohm", 3.5e3), ("switch_r", "ohm", 150.0), ("switch_c", "F", 1.0e-15),
)

# layout couplings in fF: start, least and largest; across the lowpass resistor, and on the I outputs over the Q ones
COUPLINGS = (("c_feed", "F", 0.5, 0.0, 10.0), ("c_skew", "F", 0.0, -20.0, 20.0))
UNITS = {name: unit for name, unit, *_ in PPF_PARAMETERS + COUPLINGS} | {
    "coil_l": "H", "coil_q": "1", "coil_f0": "Hz", "g_drive": "S", "c_drive": "F",
    "compression": "1", "ampm": "deg/dB", "pull": "1", "lobuf_shift": "deg",
    "det_gain": "V/deg", "det_zero": "deg", "det_skew": "deg"}

AC_DECK_SOURCES = (("sin(0 0.4472 {{flo}} 0 0 0)", "dc 0 ac 0.5 sin(0 0.4472 {{flo}} 0 0 0)"),
                   ("sin(0 0.4472 {{flo}} 0 0 180)", "dc 0 ac 0.5 180 sin(0 0.4472 {{flo}} 0 0 180)"))

LOBUF_DECK = """* caequad LO buffers driven in quadrature
.include {header}
.include {cells}
.include {root}/spice/coil.spice
.include {root}/benches/loads.spice

.param vsup={vsup} flo=33g amp_i=0.1 amp_q=0.1 lag=0
.option klu

* supplies and bias reference; the input buffer's mirror branch ends in a resistor
vcc vcc 0 {{vsup}}
vload vload 0 {{vsup}}
ibias ibias 0 100u
xbias vcc 0 ibias ib_in ib_loi ib_loq ib_pd ib_tia vcm caequad_bias
rib_in ib_in 0 7k

* drive through the second-stage resistance, I leading Q, each starting at its mean
vdrive_ip drive_ip vcm dc 0 ac 0.5 sin(0 {{amp_i/2}} {{flo}} 0 0 0)
vdrive_in drive_in vcm dc 0 ac 0.5 180 sin(0 {{amp_i/2}} {{flo}} 0 0 180)
vdrive_qp drive_qp vcm sin(0 {{amp_q/2}} {{flo}} {{(0.25+lag/360)/flo}} 0 0)
vdrive_qn drive_qn vcm sin(0 {{amp_q/2}} {{flo}} {{(0.25+lag/360)/flo}} 0 180)
rdrive_ip drive_ip ppf_i_p {drive}
rdrive_in drive_in ppf_i_n {drive}
rdrive_qp drive_qp ppf_q_p {drive}
rdrive_qn drive_qn ppf_q_n {drive}

* PPF output coils to vcm
xlpi_p ppf_i_p vcm caequad_coil l={{coil_ppf}}
xlpi_n ppf_i_n vcm caequad_coil l={{coil_ppf}}
xlpq_p ppf_q_p vcm caequad_coil l={{coil_ppf}}
xlpq_n ppf_q_n vcm caequad_coil l={{coil_ppf}}

* LO buffers, their tanks, detector and TIA as in the macro
xloi vcc 0 ppf_i_p ppf_i_n i_p i_n ib_loi caequad_lobuf
xloq vcc 0 ppf_q_p ppf_q_n q_p q_n ib_loq caequad_lobuf
xli_p vcc i_p caequad_coil l={{coil_lo}}
xli_n vcc i_n caequad_coil l={{coil_lo}}
xlq_p vcc q_p caequad_coil l={{coil_lo}}
xlq_n vcc q_n caequad_coil l={{coil_lo}}
xpd vcc 0 i_p i_n q_p q_n det_p det_n ib_pd caequad_pd
xtia vcc 0 det_p det_n pd_p pd_n ib_tia caequad_tia

* mixer quads and monitor ADC
xmixer_i vload 0 i_p i_n caequad_mixer_quad
xmixer_q vload 0 q_p q_n caequad_mixer_quad
cadc_p pd_p 0 0.5p
cadc_n pd_n 0 0.5p
.end
"""


class ModelError(RuntimeError):
    pass


def base_admittance(drive, base, fit, frequency=FREQUENCY):
    """Admittance of one LO buffer base from the drive and base phasors of the LO buffer bench."""
    coil_r = 2 * np.pi * fit["coil_f0"] * fit["coil_l"] / fit["coil_q"]
    if base == 0 or not np.isfinite(drive) or not np.isfinite(base):
        raise measure.MeasureError(f"base {base} or drive {drive} is not a usable phasor")
    return ((drive - base) / DRIVE_OHM - base / (coil_r + 2j * np.pi * frequency * fit["coil_l"])) / base


def coil():
    """PPF output coil from the coil model: inductance, Q and the frequency where Q holds."""
    text = (ROOT / "spice/coil.spice").read_text()
    inductance = re.search(r"coil_ppf=(\S+)p\b", text)
    subcircuit = re.search(r"\.subckt caequad_coil .*\bq=(\S+) f0=(\S+)g\b", text)
    if not (inductance and subcircuit):
        raise ModelError("spice/coil.spice has no coil_ppf or no q and f0 on caequad_coil")
    return {"coil_l": float(inductance[1]) * 1e-12, "coil_q": float(subcircuit[1]), "coil_f0": float(subcircuit[2]) * 1e9,
            "g_drive": 0.0, "c_drive": 0.0}


def units_on(code):
    """Units switched on by a code, with the binary weights of bits 0 to 4."""
    code = np.asarray(code)
    return sum(((code >> bit) & 1) * (1 << bit) for bit in range(5))


def ppf_bases(fit, codes, frequencies_hz):
    """LO buffer base phasors (I, Q) per unit of differential PPF input; codes down, frequencies across.

    The same nodal equations as model/caequad.va, for the fit.
    """
    s = 2j * np.pi * np.asarray(frequencies_hz, dtype=float)[None, :]
    on = units_on(np.asarray(codes))[:, None]
    g1, g2 = 1 / fit["r1"], 1 / fit["r2"]
    y1, y2 = s * fit["c1"], s * fit["c2"]

    # trim units switched off and on
    off_unit = 1 / (1 / (s * fit["unit_c"]) + 1 / (1 / fit["unit_r"] + s * fit["switch_c"]))
    on_unit = 1 / (1 / (s * fit["unit_c"]) + 1 / (1 / fit["unit_r"] + 1 / fit["switch_r"] + s * fit["switch_c"]))

    # loads with their banks
    coil_r = 2 * np.pi * fit["coil_f0"] * fit["coil_l"] / fit["coil_q"]
    load = fit["g_out"] + fit["g_drive"] + s * (fit["c_out"] + fit["c_drive"]) + 1 / (coil_r + s * fit["coil_l"])
    inverse_i = 1 / (g2 + y2 + load + s * fit["c_skew"] + BALANCED * on_unit + (BANK - BALANCED) * off_unit)
    inverse_q = 1 / (g2 + y2 + load + on * on_unit + (BANK - on) * off_unit)

    # first-stage nodes with the outputs eliminated
    feed = g1 + s * fit["c_feed"]
    m11 = feed + g2 + y1 + y2 + s * fit["c_low"] - g2 * g2 * inverse_i - y2 * y2 * inverse_q
    m22 = g1 + g2 + y1 + y2 + s * fit["c_high"] - g2 * g2 * inverse_q - y2 * y2 * inverse_i
    m12 = g2 * y2 * (inverse_i - inverse_q)
    determinant = m11 * m22 - m12 * m12
    low = (feed * m22 - y1 * m12) / determinant
    high = (y1 * m11 - feed * m12) / determinant
    return (g2 * low - y2 * high) * inverse_i, -(g2 * high + y2 * low) * inverse_q


def imbalance(i_phasor, q_phasor):
    """Amplitude error (dB, I over Q) and phase error (deg) arrays; a reversed phase order fails."""
    ratio = np.asarray(i_phasor) / np.asarray(q_phasor)
    lead = np.degrees(np.angle(ratio))
    if np.any(~np.isfinite(ratio)) or np.any(lead <= 0):
        raise measure.MeasureError("I does not lead Q; the phase order is reversed")
    return 20 * np.log10(np.abs(ratio)), lead - 90


def outputs(fit, base_db, base_phase):
    """Output imbalance after the LO buffers and the detector voltage."""
    out_db = base_db / fit["compression"]
    out_phase = base_phase * (1 + fit["pull"]) + fit["ampm"] * base_db + fit["lobuf_shift"]
    ratio = 10 ** (out_db / 20) - 1
    return out_db, out_phase, fit["det_gain"] * (out_phase - fit["det_zero"] - fit["det_skew"] * ratio / 2)


def fit_ppf(codes, frequencies_hz, i_transfer, q_transfer, fixed):
    """Least-squares fit of the PPF quantities to the measured base transfers (codes by frequencies)."""
    codes = np.asarray(codes)
    i_transfer, q_transfer = np.asarray(i_transfer), np.asarray(q_transfer)
    if i_transfer.shape != (len(codes), len(frequencies_hz)) or q_transfer.shape != i_transfer.shape:
        raise ModelError("the transfers do not match the codes and frequencies")
    if not (np.all(np.isfinite(i_transfer)) and np.all(np.isfinite(q_transfer))):
        raise ModelError("a transfer is not a finite number")
    measured_db, measured_phase = imbalance(i_transfer, q_transfer)
    names = [name for name, _, _ in PPF_PARAMETERS]
    start = np.array([value for _, _, value in PPF_PARAMETERS])
    bound = math.log(5.0)
    lower = [-bound] * len(names) + [low for *_, low, _ in COUPLINGS]
    upper = [bound] * len(names) + [high for *_, high in COUPLINGS]

    # scale factors in log, couplings in fF
    def unpack(logs):
        scaled = dict(zip(names, start * np.exp(logs[:len(names)])))
        return fixed | scaled | {name: 1e-15 * value for (name, *_), value in zip(COUPLINGS, logs[len(names):])}

    # phase error in degrees, amplitude error weighted 10 deg per dB, the I transfer at lower weight
    def residuals(logs):
        x, y = ppf_bases(unpack(logs), codes, frequencies_hz)
        ratio = x / y
        return np.concatenate([
            (np.degrees(np.angle(ratio)) - 90 - measured_phase).ravel(),
            10 * (20 * np.log10(np.abs(ratio)) - measured_db).ravel(),
            2 * (20 * np.log10(np.abs(x / i_transfer))).ravel(),
            0.2 * np.degrees(np.angle(x / i_transfer)).ravel()])

    first = np.concatenate([np.zeros(len(names)), [value for _, _, value, _, _ in COUPLINGS]])
    result = least_squares(residuals, first, bounds=(lower, upper), max_nfev=600)
    if not result.success:
        raise ModelError(f"the PPF fit did not converge: {result.message}")
    fit = unpack(result.x)
    x, y = ppf_bases(fit, codes, frequencies_hz)
    model_db, model_phase = imbalance(x, y)
    return fit, float(np.max(np.abs(model_phase - measured_phase))), float(np.max(np.abs(model_db - measured_db)))


def fit_lobuf(points):
    """Compression, AM-PM and pulling of the LO buffers with their loads.

    points: three or more dicts with base_db, base_deg, out_db, out_deg. The phase moves from base to output by
    offset + ampm base_db + pull base_deg; the offset is the bench's own and stays out of the model.
    """
    if len(points) < 3:
        raise ModelError(f"{len(points)} LO buffer runs; the fit needs three")
    for point in points:
        for key in ("base_db", "base_deg", "out_db", "out_deg"):
            value = point.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"LO buffer {key} is {value!r}, not a finite number")
    base_db = np.array([point["base_db"] for point in points])
    base_deg = np.array([point["base_deg"] for point in points])
    design = np.column_stack([np.ones(len(points)), base_db, base_deg])
    if np.linalg.cond(design) > 1e3:
        raise ModelError("the LO buffer drives do not separate amplitude from phase, too little to fit")

    # phase shift through the buffers, and the amplitude error left at the outputs
    shift = np.array([point["out_deg"] - point["base_deg"] for point in points])
    offset, ampm, pull = np.linalg.lstsq(design, shift, rcond=None)[0]
    out_db = np.array([point["out_db"] for point in points])
    _, slope = np.linalg.lstsq(design[:, :2], out_db, rcond=None)[0]
    if slope < -LEAST_INVERSION:
        raise ModelError(f"the LO buffer inverts the amplitude error (slope {slope:.4f})")

    # A buffer that limits harder than the bench resolves leaves no error to measure, and its slope is noise.
    return {"compression": 1 / max(slope, LEAST_SLOPE), "ampm": ampm, "pull": pull, "lobuf_offset": offset}


def fit_lobuf_shift(point, lobuf):
    """Phase that the LO buffers add in the macro beyond what their bench gives (deg).

    point: the whole macro at one code, with base_db, base_deg and out_deg; lobuf: ampm and pull from the bench.
    """
    for key in ("base_db", "base_deg", "out_deg"):
        value = point.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"macro {key} is {value!r}, not a finite number")
    bench = lobuf["pull"] * point["base_deg"] + lobuf["ampm"] * point["base_db"]
    return {"lobuf_shift": point["out_deg"] - point["base_deg"] - bench}


def fit_detector(points, skew_deg=DETECTOR_SKEW_DEG):
    """Gain (V/deg) and zero (deg) from readings at two codes, with the port skew held.

    points: two dicts with reading_v, out_deg and out_db.
    """
    if len(points) != 2:
        raise ModelError(f"{len(points)} detector readings; the fit needs two")
    for point in points:
        for key in ("reading_v", "out_deg", "out_db"):
            value = point.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"detector {key} is {value!r}, not a finite number")
    effective = [point["out_deg"] - skew_deg * (10 ** (point["out_db"] / 20) - 1) / 2 for point in points]
    readings = [point["reading_v"] for point in points]
    if abs(readings[1] - readings[0]) < LEAST_READING_V or effective[1] == effective[0]:
        raise ModelError(f"the readings {readings[0]:+.4f} V and {readings[1]:+.4f} V do not resolve a gain "
                         "(no LO or a dead detector)")
    gain = (readings[1] - readings[0]) / (effective[1] - effective[0])
    return {"det_gain": gain, "det_zero": effective[0] - readings[0] / gain, "det_skew": skew_deg}


def agreement(model_deg, transistor_deg):
    """Largest |model - transistor| phase error and the code where it falls."""
    if set(model_deg) != set(transistor_deg) or not model_deg:
        raise ModelError(f"codes differ: model {sorted(model_deg)}, transistors {sorted(transistor_deg)}")
    differences = {}
    for code in model_deg:
        for value in (model_deg[code], transistor_deg[code]):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"the phase error at code {code} is {value!r}, not a finite number")
        differences[code] = abs(model_deg[code] - transistor_deg[code])
    code = max(differences, key=differences.get)
    return differences[code], code


def model_card(fit):
    missing = [name for name in UNITS if name not in fit]
    if missing:
        raise ModelError(f"the fit lacks {', '.join(missing)}")
    return ".model caequad caequad_model " + " ".join(f"{name}={float(fit[name]):.10g}" for name in UNITS)


def predict(fit, codes, frequencies_hz, folder=None):
    """Phase error (deg), amplitude error (dB) and detector voltage (V) from the compiled model in ngspice.

    Each array has codes down and frequencies across.
    """
    codes = [int(code) for code in np.atleast_1d(codes)]
    frequencies = [float(value) for value in np.atleast_1d(frequencies_hz)]
    if not codes or not frequencies or any(not 0 <= code <= BANK for code in codes) or \
            any(not (math.isfinite(value) and value > 0) for value in frequencies):
        raise ModelError(f"codes {codes} or frequencies {frequencies} out of range")
    if not OSDI.exists():
        raise ModelError(f"{OSDI} is missing; run make model")

    # one instance per code and frequency, all solved in one operating point
    lines = ["* caequad model", model_card(fit)]
    for row, code in enumerate(codes):
        for column, frequency in enumerate(frequencies):
            lines.append(f"n{row}_{column} phase{row}_{column} amplitude{row}_{column} detector{row}_{column} "
                         f"caequad code={code} freq={frequency:.10g}")
    names = [f"v({kind}{row}_{column})" for row in range(len(codes)) for column in range(len(frequencies))
             for kind in ("phase", "amplitude", "detector")]
    lines += [".control", f"pre_osdi {OSDI}", "op", "set numdgt=12", *(f"print {name}" for name in names), ".endc", ".end"]

    with tempfile.TemporaryDirectory(dir=folder) as scratch:
        deck = Path(scratch) / "model.sp"
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=scratch, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    output = done.stdout + done.stderr
    if done.returncode != 0 or FATAL.search(output):
        raise ModelError(f"the model deck failed: {output.strip()[-400:]}")
    values = {match[1].lower(): float(match[2]) for match in re.finditer(r"(?m)^(v\(\w+\))\s*=\s*(\S+)", output)}
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"the model deck printed no {missing[0]}")

    shape = (len(codes), len(frequencies))
    phase, amplitude, detector = (np.array([[values[f"v({kind}{row}_{column})"] for column in range(shape[1])]
                                            for row in range(shape[0])]) for kind in ("phase", "amplitude", "detector"))
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(amplitude)) and np.all(np.isfinite(detector))):
        raise ModelError("the model gave a value that is not a finite number")
    if np.any(np.abs(phase) >= 90):
        raise ModelError("the model's I does not lead Q; the phase order is reversed")
    return phase, amplitude, detector


def write_fit(path, corner, conditions, fit):
    record = {"corner": corner, "vdd": conditions[0], "temp": conditions[1],
              "parameters": {name: {"value": float(fit[name]), "unit": unit} for name, unit in UNITS.items()}}
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def read_fit(path):
    """Corner name and parameters of a model_fit.json; a missing or garbled parameter fails."""
    try:
        record = json.loads(Path(path).read_text())
        fit = {name: record["parameters"][name]["value"] for name in UNITS}
        corner = record["corner"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path} is not a model fit: {error}") from None
    for name, value in fit.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} is {value!r}, not a finite number")
    return corner, fit


class Bench:
    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        self.header, self.cells = header, cells
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        # Corner runs draw no mismatch. With the loads after the macro the operating point at fast_hot converges
        # with the MSB fault, where the other order fails in gmin and source stepping.
        text = DECK.format(header=header, cells=cells, root=ROOT, vsup=self.vdd, circuit=MACRO + "\n" + LOADS)
        for plain, with_ac in AC_DECK_SOURCES:
            plain, with_ac = plain.replace("{{", "{").replace("}}", "}"), with_ac.replace("{{", "{").replace("}}", "}")
            if text.count(plain) != 1:
                raise SystemExit(f"the chain deck has no single LO source '{plain}' to give an AC value")
            text = text.replace(plain, with_ac)
        deck = self.folder / "macro.sp"
        deck.write_text(text)
        self.spice = Simulator(deck, self.folder)

    def ac(self):
        """Base transfers over codes and the band, from AC at the bias point of the whole macro."""
        i_transfer, q_transfer = [], []
        names = []
        for phase in ("i", "q", "in"):
            difference = f"(v(xdut.ppf_{phase}_p)-v(xdut.ppf_{phase}_n))"
            names += [f"real{difference}", f"imag{difference}"]
        for code in AC_CODES:
            self.spice.alter(vsup=self.vdd, flo=f"{FREQUENCY:.6g}", **bits(code))
            self.spice.analysis(f"ac lin {AC_POINTS} {AC_BAND_HZ[0]:.6g} {AC_BAND_HZ[1]:.6g}", self.temp)
            frequency, waves = self.spice.vectors(*names)
            base_i, base_q, source = (waves[names[2 * k]] + 1j * waves[names[2 * k + 1]] for k in range(3))
            i_transfer.append(base_i / source)
            q_transfer.append(base_q / source)
        expected = np.linspace(*AC_BAND_HZ, AC_POINTS)
        if not np.allclose(frequency, expected, rtol=1e-6):
            raise ModelError(f"AC gave frequencies {frequency}, not {expected}")
        return expected, np.array(i_transfer), np.array(q_transfer)

    def transients(self):
        """Output and base imbalance at 33 GHz at each compared code, and the detector reading at some, all in one
        transient whose code pins change with the LO running."""
        names = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(xdut.ppf_i_p)", "v(xdut.ppf_i_n)",
                 "v(xdut.ppf_q_p)", "v(xdut.ppf_q_n)", "v(pd_p)", "v(pd_n)"]
        slots = [SETTLE_NS + WINDOW_NS if code in DETECTOR_CODES else EVALUATION_NS[1] for code in CODES]
        self.spice.alter(vsup=self.vdd, flo=f"{FREQUENCY:.6g}", **bits(CODES[0]))
        self.spice.command("save " + " ".join(names))
        now = self.spice.begin(f"tran 0.5p {sum(slots) + 1:g}n 0 {STEP}", self.temp, slots[0])
        points, changed = {}, 0.0
        for code, slot in zip(CODES, slots):
            if changed > 0:
                pins = {f"vcode{bit}": ((code >> bit) & 1) * self.vdd for bit in range(5)}
                now = self.spice.advance(changed + slot, self.temp, **pins)
            time_s, waves = self.spice.vectors(*names)
            start = (now - (EVALUATION_NS[1] - EVALUATION_NS[0])) * 1e-9

            def differential(positive, negative):
                return measure.phasor(time_s, waves[positive] - waves[negative], FREQUENCY, start)

            out_i, out_q = differential("v(i_p)", "v(i_n)"), differential("v(q_p)", "v(q_n)")
            base_i, base_q = differential("v(xdut.ppf_i_p)", "v(xdut.ppf_i_n)"), differential("v(xdut.ppf_q_p)", "v(xdut.ppf_q_n)")
            out_db, out_deg = measure.imbalance(out_i, out_q)
            base_db, base_deg = measure.imbalance(base_i, base_q)
            point = {"out_db": out_db, "out_deg": out_deg, "base_db": base_db, "base_deg": base_deg,
                     "base_mv": 500 * (abs(base_i) + abs(base_q))}
            text = (f"  code {code:2d} at {changed:4.1f} ns: phase {out_deg:+.3f} deg, amplitude {out_db:+.3f} dB, "
                    f"base {point['base_mv']:.0f} mV {base_deg:+.3f} deg {base_db:+.3f} dB")
            if code in DETECTOR_CODES:
                point["reading_v"] = measure.mean(time_s, waves["v(pd_p)"] - waves["v(pd_n)"], FREQUENCY,
                                                  (changed + SETTLE_NS) * 1e-9)
                text += f", reading {1e3 * point['reading_v']:+.3f} mV"
            print(text, flush=True)
            points[code], changed = point, now
        return points

    def lobuf(self, base_mv, fit):
        """Two runs of the LO buffers alone with the imbalance reversed, at the macro's base amplitude.

        Also returns the change of the base admittance from the bias point to the LO drive.
        """
        folder = self.folder / "lobuf"
        folder.mkdir(exist_ok=True)
        deck = folder / "lobuf.sp"
        deck.write_text(LOBUF_DECK.format(header=self.header, cells=self.cells, root=ROOT, vsup=self.vdd, drive=DRIVE_OHM))
        spice = Simulator(deck, folder)
        points = []
        try:
            # divider from the drive to the I base, small-signal at the bias point
            spice.alter(vsup=self.vdd, flo=f"{FREQUENCY:.6g}")
            spice.analysis(f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}", self.temp)
            parts = spice.values(*(f"{part}(v({positive})-v({negative}))" for positive, negative in
                                   (("drive_ip", "drive_in"), ("ppf_i_p", "ppf_i_n")) for part in ("real", "imag")))
            drive, base = (complex(*list(parts.values())[index:index + 2]) for index in (0, 2))
            drive_gain = abs(base / drive)
            if not 0.05 < drive_gain < 2:
                raise ModelError(f"the drive reaches the LO buffer base with a gain of {drive_gain:.3g}")
            small = base_admittance(drive, base, fit)
            large = []

            # amplitude imbalance either way in quadrature, then a phase error at equal amplitude
            for sign, lag in ((-1, 0.0), (1, 0.0), (0, LOBUF_LAG_DEG)):
                scale = 10 ** (sign * LOBUF_IMBALANCE_DB / 40)
                amplitude = 1e-3 * base_mv / drive_gain
                spice.alter(vsup=self.vdd, flo=f"{FREQUENCY:.6g}", amp_i=f"{amplitude * scale:.6g}",
                            amp_q=f"{amplitude / scale:.6g}", lag=f"{lag:g}")
                spice.analysis(f"tran 0.5p {EVALUATION_NS[1]}n 0 {STEP}", self.temp)
                names = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(ppf_i_p)", "v(ppf_i_n)", "v(ppf_q_p)", "v(ppf_q_n)",
                         "v(drive_ip)", "v(drive_in)", "v(drive_qp)", "v(drive_qn)"]
                time_s, waves = spice.vectors(*names)
                start = EVALUATION_NS[0] * 1e-9

                def differential(positive, negative):
                    return measure.phasor(time_s, waves[positive] - waves[negative], FREQUENCY, start)

                out_db, out_deg = measure.imbalance(differential("v(i_p)", "v(i_n)"), differential("v(q_p)", "v(q_n)"))
                base_i, base_q = differential("v(ppf_i_p)", "v(ppf_i_n)"), differential("v(ppf_q_p)", "v(ppf_q_n)")
                base_db, base_deg = measure.imbalance(base_i, base_q)
                large += [base_admittance(differential("v(drive_ip)", "v(drive_in)"), base_i, fit),
                          base_admittance(differential("v(drive_qp)", "v(drive_qn)"), base_q, fit)]
                print(f"  drive {sign:+d} dB {lag:+g} deg: base {500 * (abs(base_i) + abs(base_q)):.0f} mV {base_db:+.3f} dB "
                      f"{base_deg:+.3f} deg, outputs {out_db:+.3f} dB {out_deg:+.3f} deg", flush=True)
                points.append({"base_db": base_db, "base_deg": base_deg, "out_db": out_db, "out_deg": out_deg})
        finally:
            spice.close()
        change = np.mean(large) - small
        print(f"  base admittance {1e3 * small.real:.3f} {1e3 * small.imag:+.3f}j mS at the bias point, "
              f"{1e3 * change.real:+.3f} {1e3 * change.imag:+.3f}j mS more at the drive", flush=True)
        return points, {"g_drive": change.real, "c_drive": change.imag / (2 * np.pi * FREQUENCY)}

    def run(self):
        fit = coil()
        conditions = (self.vdd, self.temp)
        print(f"{self.corner} at its own {self.vdd} V and {self.temp:g} C", flush=True)

        # PPF with its banks, AC at the bias point
        print(f"AC over {len(AC_CODES)} codes, {AC_BAND_HZ[0] / 1e9:g} to {AC_BAND_HZ[1] / 1e9:g} GHz", flush=True)
        frequencies, i_transfer, q_transfer = self.ac()
        np.savez(self.folder / "ppf_ac.npz", codes=AC_CODES, frequencies=frequencies, i=i_transfer, q=q_transfer)
        ppf, phase_residual, db_residual = fit_ppf(AC_CODES, frequencies, i_transfer, q_transfer, fit)
        fit |= ppf
        names = [name for name, *_ in PPF_PARAMETERS + COUPLINGS]
        print("  " + ", ".join(f"{name} {fit[name]:.4g} {UNITS[name]}" for name in names), flush=True)
        print(f"  fit residual {phase_residual:.3f} deg, {db_residual:.3f} dB", flush=True)

        # whole macro at the compared codes, the detector read at two of them
        print(f"whole macro at {FREQUENCY / 1e9:g} GHz", flush=True)
        points = self.transients()

        # LO buffers alone at the macro's base amplitude next to the balance
        print("LO buffers alone", flush=True)
        near = min(CODES, key=lambda code: abs(code - BALANCED))
        lobuf_points, drive = self.lobuf(points[near]["base_mv"], fit)
        lobuf = fit_lobuf(lobuf_points)
        offset = lobuf.pop("lobuf_offset")
        fit |= lobuf | drive

        # the bench drives pure sines; in the macro the PPF returns the buffers' harmonics to their bases
        fit |= fit_lobuf_shift(points[near], lobuf)
        print(f"  compression {fit['compression']:.3f}, AM-PM {fit['ampm']:+.4f} deg/dB, pull {fit['pull']:+.4f}, "
              f"bench offset {offset:+.3f} deg, shift in the macro at code {near} {fit['lobuf_shift']:+.3f} deg",
              flush=True)

        # detector in context
        fit |= fit_detector([points[code] for code in DETECTOR_CODES])
        print(f"  detector {1e3 * fit['det_gain']:.2f} mV/deg, zero {fit['det_zero']:+.3f} deg", flush=True)
        write_fit(self.folder / "model_fit.json", self.corner, conditions, fit)

        # compiled model against the transistors, and against its own equations
        phase, amplitude, detector = predict(fit, CODES, [FREQUENCY], self.folder)
        x, y = ppf_bases(fit, CODES, [FREQUENCY])
        check = outputs(fit, *imbalance(x, y))[1]
        if np.max(np.abs(check - phase)) > 1e-6:
            raise ModelError(f"the compiled model and the fit's equations differ by {np.max(np.abs(check - phase)):.3g} deg")
        model_deg = {code: float(phase[row, 0]) for row, code in enumerate(CODES)}
        transistor_deg = {code: points[code]["out_deg"] for code in CODES}
        agree, worst_code = agreement(model_deg, transistor_deg)

        figures = {"agree_deg": agree, "agree_code": worst_code}
        print("code  model deg  transistors deg  difference deg  model dB  transistors dB", flush=True)
        for row, code in enumerate(CODES):
            print(f"{code:4d}  {model_deg[code]:+9.3f}  {transistor_deg[code]:+15.3f}  "
                  f"{model_deg[code] - transistor_deg[code]:+14.3f}  {amplitude[row, 0]:+8.3f}  "
                  f"{points[code]['out_db']:+14.3f}", flush=True)
            figures[f"model_c{code}_deg"] = model_deg[code]
            figures[f"transistor_c{code}_deg"] = transistor_deg[code]
        figures["fit_residual_deg"] = phase_residual
        return figures


def main():
    return command.main("model", Bench, Bench.run, (SpiceError, measure.MeasureError, ModelError))


if __name__ == "__main__":
    sys.exit(main())
