"""Detector zero with LO buffers, detector and TIA"""

import math
import os
import sys
from pathlib import Path

from . import command, measure
from .spice import Simulator, SpiceError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 33e9
OFFSETS_DEG = (-2.0, 2.0)
STOP_NS = 3.5
READING_NS = 3.0
EARLY_NS = 2.5
LSB_DEG = 0.26
SOURCE_V = 0.1
OP_TOLERANCE_V = 1e-6
OP_NODES = ("v(pd_p)-v(pd_n)", "v(det_p)-v(det_n)", "v(i_p)-v(i_n)")
SAVED = ("v(pd_p)", "v(pd_n)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(det_p)", "v(det_n)")

DECK = """* caequad detector zero
.include {header}
.include {cells}
.include {root}/spice/coil.spice
.include {root}/benches/loads.spice

.param vsup={vsup} offset=0 flo={frequency} amplitude={amplitude}

* supplies and bias reference
vcc vcc 0 {{vsup}}
vload vload 0 {{vsup}}
ibias ibias 0 100u
xbias vcc 0 ibias ib_in ib_loi ib_loq ib_pd ib_tia vcm caequad_bias
rbias_in ib_in 0 8k
xcvcm vcm 0 cap_cmim w=45e-6 l=45e-6 m=1

* PPF stand-in: quadrature sources on vcm behind the PPF's second-stage resistance and node capacitance.
* Q starts a quarter period late (plus the offset), so every source starts at its mean and the
* coupling capacitors hold no charge left over from the operating point.
vi_p src_i_p vcm sin(0 {{amplitude}} {{flo}} 0 0 0)
vi_n src_i_n vcm sin(0 {{-amplitude}} {{flo}} 0 0 0)
vq_p src_q_p vcm sin(0 {{amplitude}} {{flo}} {{(90+offset)/360/flo}} 0 0)
vq_n src_q_n vcm sin(0 {{-amplitude}} {{flo}} {{(90+offset)/360/flo}} 0 0)
xri_p src_i_p ppf_i_p 0 rsil w=1e-6 l=10.35e-6 m=1 b=0
xri_n src_i_n ppf_i_n 0 rsil w=1e-6 l=10.35e-6 m=1 b=0
xrq_p src_q_p ppf_q_p 0 rsil w=1e-6 l=10.35e-6 m=1 b=0
xrq_n src_q_n ppf_q_n 0 rsil w=1e-6 l=10.35e-6 m=1 b=0
xci_p ppf_i_p 0 cap_cmim w=6e-6 l=6e-6 m=1
xci_n ppf_i_n 0 cap_cmim w=6e-6 l=6e-6 m=1
xcq_p ppf_q_p 0 cap_cmim w=6e-6 l=6e-6 m=1
xcq_n ppf_q_n 0 cap_cmim w=6e-6 l=6e-6 m=1

* LO buffers with their coils and mixer quads
xloi vcc 0 ppf_i_p ppf_i_n i_p i_n ib_loi caequad_lobuf
xloq vcc 0 ppf_q_p ppf_q_n q_p q_n ib_loq caequad_lobuf
xli_p vcc i_p caequad_coil l={{coil_lo}}
xli_n vcc i_n caequad_coil l={{coil_lo}}
xlq_p vcc q_p caequad_coil l={{coil_lo}}
xlq_n vcc q_n caequad_coil l={{coil_lo}}
xmixer_i vload 0 i_p i_n caequad_mixer_quad
xmixer_q vload 0 q_p q_n caequad_mixer_quad

* detector, TIA and monitor ADC
xpd vcc 0 i_p i_n q_p q_n det_p det_n ib_pd caequad_pd
xtia vcc 0 det_p det_n pd_p pd_n ib_tia caequad_tia
xadc pd_p pd_n 0 caequad_adc_load
.end
"""


class Bench:
    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        deck = self.folder / "pdzero.sp"
        deck.write_text(DECK.format(header=header, cells=cells, root=ROOT, vsup=self.vdd,
                                    frequency=f"{FREQUENCY:.6g}", amplitude=SOURCE_V))
        self.spice = Simulator(deck, self.folder)

    def operating_point(self):
        self.spice.analysis("op", self.temp)
        return self.spice.values(*OP_NODES)

    def point(self, offset):
        """Reading, its drift and the phase at the detector pins for one source offset."""
        self.spice.alter(offset=offset)
        self.spice.command("save " + " ".join(SAVED))
        self.spice.analysis(f"tran 0.5p {STOP_NS}n 0 0.5p", self.temp)
        time_s, waves = self.spice.vectors(*SAVED)

        # average the reading over whole periods, and the half nanosecond before it
        difference = waves["v(pd_p)"] - waves["v(pd_n)"]
        reading = measure.mean(time_s, difference, FREQUENCY, READING_NS * 1e-9)
        early = time_s <= READING_NS * 1e-9
        before = measure.mean(time_s[early], difference[early], FREQUENCY, EARLY_NS * 1e-9)

        # measure the phase at the detector pins
        start = READING_NS * 1e-9
        i_phasor = measure.phasor(time_s, waves["v(i_p)"] - waves["v(i_n)"], FREQUENCY, start)
        q_phasor = measure.phasor(time_s, waves["v(q_p)"] - waves["v(q_n)"], FREQUENCY, start)
        amplitude_db, phase_error = measure.imbalance(i_phasor, q_phasor)
        point = {"reading_v": reading, "drift_v": reading - before, "phase_deg": 90.0 + phase_error,
                 "amp_db": amplitude_db, "swing_mv": 1e3 * min(abs(i_phasor), abs(q_phasor))}
        print(f"  offset {offset:+.1f} deg: I leads Q by {point['phase_deg']:.3f} deg, "
              f"reading {1e3 * reading:+.3f} mV, drift {1e3 * point['drift_v']:+.3f} mV, "
              f"swing {point['swing_mv']:.0f} mV", flush=True)
        return point

    def run(self):
        # record the bias point
        print(f"operating point at {self.vdd} V, {self.temp:g} C", flush=True)
        first = self.operating_point()

        # read both offsets and interpolate in measured phase
        print(f"readings at {FREQUENCY / 1e9:g} GHz", flush=True)
        low, high = (self.point(offset) for offset in OFFSETS_DEG)
        span = high["phase_deg"] - low["phase_deg"]
        slope = (high["reading_v"] - low["reading_v"]) / span if span else math.nan
        if not (math.isfinite(slope) and slope > 0):
            raise measure.MeasureError(f"the reading does not rise with phase (slope {slope!r} V/deg)")
        if low["reading_v"] * high["reading_v"] > 0:
            print("  note: both readings have one sign, so the zero is extrapolated", flush=True)
        zero_phase = low["phase_deg"] - low["reading_v"] / slope

        # repeat the bias point; a moved voltage means the mismatch draw changed
        last = self.operating_point()
        moved = {node: last[node] - first[node] for node in first if abs(last[node] - first[node]) > OP_TOLERANCE_V}
        if moved:
            raise SystemExit(f"the operating point moved between the readings: {moved}")

        return {"zero_deg": abs(zero_phase - 90.0), "zero_signed_deg": zero_phase - 90.0,
                "gain_mv_deg": 1e3 * slope,
                "settle_lsb": max(abs(low["drift_v"]), abs(high["drift_v"])) / (slope * LSB_DEG),
                "swing_mv": min(low["swing_mv"], high["swing_mv"]),
                "amp_err_db": max(abs(low["amp_db"]), abs(high["amp_db"]))}


def main():
    return command.main("pdzero", Bench, Bench.run, (SpiceError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
