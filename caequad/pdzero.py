"""Detector zero in the macro's own context"""

import math
import sys
from pathlib import Path

from . import command, measure
from .chain import BALANCED, DECK, TRIM_TEMP, TRIM_VDD, bits
from .spice import Simulator, SpiceError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 33e9
CODES = 32
MOST_READINGS = 4
READING_NS = (3.0, 3.5)
STEP = "1p"
OP_TOLERANCE_V = 1e-6
OP_NODES = ("v(pd_p)-v(pd_n)", "v(xdut.det_p)-v(xdut.det_n)", "v(xdut.vcm)")
SAVED = ("v(pd_p)", "v(pd_n)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)",
         "v(xdut.det_p)", "v(xdut.det_n)", "v(xdut.vcm)")

# Reading per code of the typical die, used only to pick the second code.
NOMINAL_V_PER_CODE = 5e-3


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise measure.MeasureError(f"{what} is {value!r}, not a finite number")
    return float(value)


def next_code(readings, v_per_code=NOMINAL_V_PER_CODE):
    """Code to read next, one code past the predicted zero; None when no unread code is left that way.

    readings maps code to the reading in volts. With two or more readings the slope comes from the two
    nearest to zero, otherwise from v_per_code.
    """
    if not readings:
        return BALANCED
    for code, value in readings.items():
        _finite(value, f"the reading at code {code}")
    nearest = sorted(readings, key=lambda code: abs(readings[code]))
    code = nearest[0]
    slope = v_per_code
    if len(nearest) > 1:
        other = nearest[1]
        secant = (readings[other] - readings[code]) / (other - code)
        if secant != 0:
            slope = secant
    distance = -readings[code] / slope
    direction = 1 if distance > 0 else -1
    step = max(1, math.ceil(1.25 * abs(distance) + 0.5))
    target = min(CODES - 1, max(0, code + direction * step))
    while target in readings and 0 < target < CODES - 1:
        target += direction
    return None if target in readings else target


def zero_phase(points):
    """Output phase where the reading crosses zero, interpolated in (reading, phase) pairs.

    points maps code to (reading in volts, phase error in degrees). The pair of adjacent codes whose
    readings change sign is used; without one, the two readings nearest zero are extrapolated.
    Returns (phase, fractional code, bracketed).
    """
    if len(points) < 2:
        raise measure.MeasureError(f"{len(points)} reading(s); the zero needs two")
    for code, pair in points.items():
        if not isinstance(pair, tuple) or len(pair) != 2:
            raise measure.MeasureError(f"the point at code {code} is {pair!r}, not (reading, phase)")
        _finite(pair[0], f"the reading at code {code}")
        _finite(pair[1], f"the phase at code {code}")
    codes = sorted(points)
    pairs = [(low, high) for low, high in zip(codes, codes[1:]) if points[low][0] * points[high][0] <= 0]
    bracketed = bool(pairs)
    if bracketed:
        low, high = pairs[0]
    else:
        low, high = sorted(sorted(codes, key=lambda code: abs(points[code][0]))[:2])
    (reading_low, phase_low), (reading_high, phase_high) = points[low], points[high]
    if reading_high == reading_low:
        raise measure.MeasureError(f"codes {low} and {high} read the same; no slope")
    fraction = -reading_low / (reading_high - reading_low)
    return phase_low + fraction * (phase_high - phase_low), low + fraction * (high - low), bracketed


class Bench:
    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        deck = self.folder / "pdzero.sp"
        deck.write_text(DECK.format(header=header, cells=cells, root=ROOT, vsup=TRIM_VDD))
        self.spice = Simulator(deck, self.folder)

    def operating_point(self):
        self.spice.alter(vsup=TRIM_VDD, flo=f"{FREQUENCY:.6g}", **bits(BALANCED))
        self.spice.analysis("op", TRIM_TEMP)
        return self.spice.values(*OP_NODES)

    def point(self, code):
        """Reading, its drift and the output phase error at one code, from one transient."""
        start, stop = READING_NS
        self.spice.alter(vsup=TRIM_VDD, flo=f"{FREQUENCY:.6g}", **bits(code))
        self.spice.command("save " + " ".join(SAVED))
        self.spice.analysis(f"tran 0.5p {stop}n 0 {STEP}", TRIM_TEMP)
        time_s, waves = self.spice.vectors(*SAVED)

        # average the reading over whole periods, and over the same span before it
        difference = waves["v(pd_p)"] - waves["v(pd_n)"]
        reading = measure.mean(time_s, difference, FREQUENCY, start * 1e-9)
        early = time_s <= start * 1e-9
        before = measure.mean(time_s[early], difference[early], FREQUENCY, (2 * start - stop) * 1e-9)

        # output phase over the same window
        i_phasor = measure.phasor(time_s, waves["v(i_p)"] - waves["v(i_n)"], FREQUENCY, start * 1e-9)
        q_phasor = measure.phasor(time_s, waves["v(q_p)"] - waves["v(q_n)"], FREQUENCY, start * 1e-9)
        amplitude_db, phase_deg = measure.imbalance(i_phasor, q_phasor)
        print(f"  code {code:2d}: reading {1e3 * reading:+8.3f} mV, drift {1e3 * (reading - before):+.3f} mV, "
              f"phase {phase_deg:+.3f} deg, amplitude {amplitude_db:+.3f} dB, "
              f"swing {1e3 * min(abs(i_phasor), abs(q_phasor)):.0f} mV", flush=True)
        return {"reading_v": reading, "drift_v": reading - before, "phase_deg": phase_deg, "amp_db": amplitude_db}

    def run(self):
        # record the bias point
        print(f"operating point at {TRIM_VDD} V, {TRIM_TEMP:g} C, code {BALANCED}", flush=True)
        first = self.operating_point()

        # read codes until two readings bracket the zero
        print(f"readings at {FREQUENCY / 1e9:g} GHz", flush=True)
        points = {}
        while len(points) < MOST_READINGS:
            code = next_code({key: value["reading_v"] for key, value in points.items()})
            if code is None:
                break
            points[code] = self.point(code)
            pairs = {key: (value["reading_v"], value["phase_deg"]) for key, value in points.items()}
            if len(points) > 1 and zero_phase(pairs)[2]:
                break
        phase, code, bracketed = zero_phase(pairs)
        if not bracketed:
            # The reading stays linear in output phase well beyond the code range, so the zero of a die that
            # could not be trimmed is still reported, extrapolated in measured phase.
            print(f"  note: no two readings bracket the zero, so it is extrapolated to code {code:.2f}", flush=True)

        # slope and settling from the two codes nearest the zero
        nearest = sorted(points, key=lambda key: abs(key - code))[:2]
        low, high = points[min(nearest)], points[max(nearest)]
        v_per_code = (high["reading_v"] - low["reading_v"]) / (max(nearest) - min(nearest))
        v_per_deg = (high["reading_v"] - low["reading_v"]) / (high["phase_deg"] - low["phase_deg"])
        settle = max(abs(value["drift_v"]) for value in points.values()) / abs(v_per_code)
        print(f"  zero at code {code:.2f}: phase error {phase:+.3f} deg", flush=True)

        # repeat the bias point; a moved voltage means the mismatch draw changed
        last = self.operating_point()
        moved = {node: last[node] - first[node] for node in first if abs(last[node] - first[node]) > OP_TOLERANCE_V}
        if moved:
            raise SystemExit(f"the operating point moved between the readings: {moved}")

        return {"zero_deg": abs(phase), "zero_signed_deg": phase, "zero_code": code,
                "gain_mv_deg": 1e3 * v_per_deg, "gain_mv_code": 1e3 * v_per_code, "settle_lsb": settle,
                "readings": len(points), "amp_err_db": max(abs(value["amp_db"]) for value in points.values())}


def main():
    return command.main("pdzero", Bench, Bench.run, (SpiceError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
