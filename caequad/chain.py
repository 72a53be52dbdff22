"""Whole-macro bench: trim by the tester procedure, then the band with the code held"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import command, measure, netlist, tester
from .spice import Simulator, SpiceError

ROOT = Path(__file__).resolve().parent.parent
BAND_GHZ = (28, 30, 32, 33, 34, 36, 38)
TRIM_VDD, TRIM_TEMP = 2.5, 27.0
BALANCED = 15
STEP = "1p"
READING_NS = (3.0, 3.5)
EVALUATION_NS = (0.6, 1.0)
THRESHOLD_V = 0.02
OP_TOLERANCE_V = 1e-6
OP_NODES = ("v(pd_p)-v(pd_n)", "v(xdut.det_p)-v(xdut.det_n)", "v(xdut.vcm)", "v(xdut.ppf_q_p)-v(xdut.ppf_q_n)")

DECK = """* caequad whole macro
.include {header}
.include {cells}
.include {root}/spice/caequad.spice
.include {root}/benches/loads.spice

.param vsup={vsup} flo=33g c4=1 c3=0 c2=0 c1=0 c0=0

* KLU solves the transients 2.5 times faster than Sparse with the extracted core, to six digits of
* the same reading. It breaks .noise, which no whole-macro bench runs.
.option klu

* supplies and bias reference
vcc vcc 0 {{vsup}}
vload vload 0 {{vsup}}
ibias ibias 0 100u

* LO source, 0 dBm available from 100 ohm differential
vlo_p src_p 0 sin(0 0.4472 {{flo}} 0 0 0)
vlo_n src_n 0 sin(0 0.4472 {{flo}} 0 0 180)
rsource_p src_p lo_p 50
rsource_n src_n lo_n 50

* trim code pins
vcode4 code4 0 {{c4*vsup}}
vcode3 code3 0 {{c3*vsup}}
vcode2 code2 0 {{c2*vsup}}
vcode1 code1 0 {{c1*vsup}}
vcode0 code0 0 {{c0*vsup}}

xdut vcc 0 lo_p lo_n ibias code4 code3 code2 code1 code0 i_p i_n q_p q_n pd_p pd_n caequad

* mixer quads and monitor ADC
xmixer_i vload 0 i_p i_n caequad_mixer_quad
xmixer_q vload 0 q_p q_n caequad_mixer_quad
cadc_p pd_p 0 0.5p
cadc_n pd_n 0 0.5p
.end
"""


def bits(code):
    return {f"c{bit}": (code >> bit) & 1 for bit in range(5)}


class Chain:
    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        self.corner_vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner_temp = float(os.environ["SIGNOFF_TEMP"])
        deck = self.folder / "chain.sp"
        deck.write_text(DECK.format(header=header, cells=cells, root=ROOT, vsup=TRIM_VDD))
        table = netlist.read(cells, ROOT / "spice/caequad.spice")
        top = ["vcc", "0", "lo_p", "lo_n", "ibias", "code4", "code3", "code2", "code1", "code0",
               "i_p", "i_n", "q_p", "q_n", "pd_p", "pd_n"]
        self.hbts = list(netlist.devices(table, "caequad", "xdut", top, netlist.HBT))
        self.mos = list(netlist.devices(table, "caequad", "xdut", top, netlist.MOS))
        if len(self.hbts) < 20:
            raise SystemExit(f"only {len(self.hbts)} HBTs found in the macro")
        self.spice = Simulator(deck, self.folder)
        self.vdd, self.temp, self.code, self.frequency = TRIM_VDD, TRIM_TEMP, BALANCED, 33e9

    def set(self, vdd=None, temp=None, code=None, frequency=None):
        self.vdd = self.vdd if vdd is None else vdd
        self.temp = self.temp if temp is None else temp
        self.code = self.code if code is None else code
        self.frequency = self.frequency if frequency is None else frequency
        self.spice.alter(vsup=self.vdd, flo=f"{self.frequency:.6g}", **bits(self.code))

    def operating_point(self):
        self.spice.analysis("op", self.temp)
        return self.spice.values(*OP_NODES)

    def transient(self, stop_ns):
        self.spice.analysis(f"tran 0.5p {stop_ns}n 0 {STEP}", self.temp)

    def reading(self, code):
        """Detector voltage at one code: pd_p - pd_n over whole periods after 3 ns."""
        self.set(code=code)
        self.transient(READING_NS[1])
        time_s, waves = self.spice.vectors("v(pd_p)", "v(pd_n)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)")
        difference = waves["v(pd_p)"] - waves["v(pd_n)"]
        value = measure.mean(time_s, difference, self.frequency, READING_NS[0] * 1e-9)
        early = measure.mean(time_s[time_s <= READING_NS[0] * 1e-9], difference[time_s <= READING_NS[0] * 1e-9],
                             self.frequency, (2 * READING_NS[0] - READING_NS[1]) * 1e-9)
        self.drift[code] = value - early

        # output phase over the reading window
        start = READING_NS[0] * 1e-9
        out_i = measure.phasor(time_s, waves["v(i_p)"] - waves["v(i_n)"], self.frequency, start)
        out_q = measure.phasor(time_s, waves["v(q_p)"] - waves["v(q_n)"], self.frequency, start)
        self.phases[code] = measure.imbalance(out_i, out_q)[1]
        print(f"  code {code:2d}: {1e3 * value:+9.3f} mV, phase {self.phases[code]:+.3f} deg", flush=True)
        return value

    def evaluate(self, frequency, headroom=False):
        """Imbalance at the outputs, between the LO buffer stages and at their bases, at the present code and conditions."""
        self.set(frequency=frequency)
        self.transient(EVALUATION_NS[1])
        names = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(xdut.ppf_i_p)", "v(xdut.ppf_i_n)",
                 "v(xdut.ppf_q_p)", "v(xdut.ppf_q_n)", "v(xdut.xloi.mid_p)", "v(xdut.xloi.mid_n)",
                 "v(xdut.xloq.mid_p)", "v(xdut.xloq.mid_n)", "i(vcc)"]
        quads = []
        if headroom:
            loads = netlist.read(ROOT / "benches/loads.spice")
            for instance, phases in (("xmixer_i", ("i_p", "i_n")), ("xmixer_q", ("q_p", "q_n"))):
                quads += netlist.devices(loads, "caequad_mixer_quad", instance, ["vload", "0", *phases], netlist.HBT)
            if len(quads) != 8:
                raise measure.MeasureError(f"found {len(quads)} mixer quad HBTs, not 8")
        nodes = sorted({node for _, terminals, _ in self.hbts + quads for node in terminals[:3] if node != "0"}) if headroom else []
        time_s, waves = self.spice.vectors(*names, *(f"v({node})" for node in nodes))
        start = EVALUATION_NS[0] * 1e-9

        def differential(positive, negative):
            return measure.phasor(time_s, waves[positive] - waves[negative], frequency, start)

        out_i, out_q = differential("v(i_p)", "v(i_n)"), differential("v(q_p)", "v(q_n)")
        base_i, base_q = differential("v(xdut.ppf_i_p)", "v(xdut.ppf_i_n)"), differential("v(xdut.ppf_q_p)", "v(xdut.ppf_q_n)")
        mid_i = differential("v(xdut.xloi.mid_n)", "v(xdut.xloi.mid_p)")
        mid_q = differential("v(xdut.xloq.mid_n)", "v(xdut.xloq.mid_p)")
        amplitude_db, phase_deg = measure.imbalance(out_i, out_q)
        base_db, base_phase = measure.imbalance(base_i, base_q)
        mid_db = measure.imbalance(mid_i, mid_q)[0]
        result = {"amp_db": amplitude_db, "phase_deg": phase_deg, "irr_db": measure.irr_db(amplitude_db, phase_deg),
                  "swing_mv": 1e3 * min(abs(out_i), abs(out_q)), "base_mv": 1e3 * min(abs(base_i), abs(base_q)),
                  "base_amp_db": base_db, "base_phase_deg": base_phase, "mid_amp_db": mid_db,
                  "power_mw": -1e3 * self.vdd * measure.mean(time_s, waves["i(vcc)"], frequency, start)}

        # compression of the amplitude error by each LO buffer stage
        for name, upstream, downstream in (("compression", base_db, amplitude_db), ("compression_pre", base_db, mid_db),
                                           ("compression_out", mid_db, amplitude_db)):
            if downstream == 0:
                raise measure.MeasureError(f"no amplitude error left to compare at {frequency / 1e9:g} GHz")
            result[name] = upstream / downstream

        if headroom:
            def voltage(node):
                return waves.get(f"v({node})", np.zeros_like(time_s)) if node != "0" else np.zeros_like(time_s)
            window = time_s >= start
            result["vce_max_v"] = max(float(np.max((voltage(c) - voltage(e))[window])) for _, (c, b, e, *_), _ in self.hbts)
            result["vbc_max_v"] = max(float(np.max((voltage(b) - voltage(c))[window])) for _, (c, b, e, *_), _ in self.hbts)
            result["quad_vbc_max_v"] = max(float(np.max((voltage(b) - voltage(c))[window])) for _, (c, b, e, *_), _ in quads)
        print(f"  {frequency / 1e9:4.0f} GHz: IRR {result['irr_db']:6.2f} dB, amplitude {amplitude_db:+.3f} dB, "
              f"phase {phase_deg:+.3f} deg, swing {result['swing_mv']:.0f} mV, base {result['base_mv']:.0f} mV "
              f"({base_db:+.3f} dB, {base_phase:+.3f} deg), compression {result['compression_pre']:.2f} x "
              f"{result['compression_out']:.2f}", flush=True)
        return result

    def saturation_margin(self):
        """Least |Vds| - |Vdsat| over the MOS that work in saturation (not switches, not diodes)."""
        margins = {}
        for name, (drain, gate, *_), model in self.mos:
            # the PPF's only MOS are trim switches, named by the extraction when the core is drawn
            if drain == gate or name.startswith("xdut.xppf."):
                continue
            device = f"@n.{name}.n{model}"
            values = self.spice.values(f"{device}[vds]", f"{device}[vdss]")
            margins[name] = abs(values[f"{device}[vds]"]) - abs(values[f"{device}[vdss]"])
        device = min(margins, key=margins.get)
        return margins[device], device

    def run(self, band):
        self.drift, self.phases = {}, {}

        # bias point at the trim conditions
        print(f"operating point at {TRIM_VDD} V, {TRIM_TEMP:g} C, code {BALANCED}", flush=True)
        self.set(vdd=TRIM_VDD, temp=TRIM_TEMP, code=BALANCED, frequency=33e9)
        first = self.operating_point()

        # pre-trim error at the balanced code
        print("pre-trim at 33 GHz", flush=True)
        pretrim = self.evaluate(33e9)

        # trim by the tester procedure
        print(f"trim at {TRIM_VDD} V, {TRIM_TEMP:g} C", flush=True)
        try:
            result = tester.trim(self.reading, THRESHOLD_V)
            code, readings, margin = result.code, result.readings, min(result.code, 31 - result.code)
        except tester.OutOfRange as error:
            # A die whose zero lies beyond the range fails at test; hold the nearer end to show the shortfall.
            print(f"  trim failed: {error}", flush=True)
            readings = error.readings
            code, margin = min(readings, key=lambda key: abs(readings[key])), 0
        lsb_v = abs(readings[31] - readings[0]) / 31
        figures = {"code": code, "code_margin": margin, "trimmed": int(margin > 0),
                   "pretrim_deg": abs(pretrim["phase_deg"]), "readings": len(readings),
                   "settle_lsb": max(abs(drift) for drift in self.drift.values()) / lsb_v}

        # detector zero in situ and the trimmed phase, both at the trim conditions
        # pdzero builds its deck from this module, so its interpolation is imported late
        from .pdzero import zero_phase
        zero, zero_code, bracketed = zero_phase({key: (readings[key], self.phases[key]) for key in readings})
        print(f"  zero reading at code {zero_code:.2f}{'' if bracketed else ' (extrapolated)'}: phase {zero:+.3f} deg; "
              f"code {code} reads phase {self.phases[code]:+.3f} deg", flush=True)
        figures.update({"zero_insitu_deg": abs(zero), "zero_insitu_signed_deg": zero,
                        "trimmed_phase_deg": abs(self.phases[code]), "trimmed_phase_signed_deg": self.phases[code]})

        # band with the code held, at the corner's supply and temperature
        self.set(code=code)
        evaluations = {}
        conditions = (self.corner_vdd, self.corner_temp) if band else (TRIM_VDD, TRIM_TEMP)
        print(f"code {code} held at {conditions[0]} V, {conditions[1]:g} C", flush=True)
        self.set(vdd=conditions[0], temp=conditions[1])
        for ghz in (BAND_GHZ if band else (33,)):
            evaluations[ghz] = self.evaluate(ghz * 1e9, headroom=band)

        # MOS saturation margins at the corner's conditions, code held
        if band:
            self.spice.analysis("op", self.temp)
            margin_v, device = self.saturation_margin()
            figures["vds_margin_min_v"] = margin_v
            print(f"  least Vds - Vdsat: {1e3 * margin_v:.0f} mV at {device}", flush=True)

        # repeat the first bias point; a moved voltage means the mismatch draw changed
        self.set(vdd=TRIM_VDD, temp=TRIM_TEMP, code=BALANCED, frequency=33e9)
        last = self.operating_point()
        moved = {node: last[node] - first[node] for node in first if abs(last[node] - first[node]) > OP_TOLERANCE_V}
        if moved:
            raise SystemExit(f"the operating point moved between trim and evaluation: {moved}")

        figures["irr33_db"] = evaluations[33]["irr_db"]
        if band:
            figures["irr_min_db"] = measure.worst([value["irr_db"] for value in evaluations.values()], larger_is_worse=False)
            figures["amp_err_db"] = measure.worst([abs(value["amp_db"]) for value in evaluations.values()], larger_is_worse=True)
            figures["amp_err_base_db"] = measure.worst([abs(value["base_amp_db"]) for value in evaluations.values()], larger_is_worse=True)
            figures["phase_err_max_deg"] = measure.worst([abs(value["phase_deg"]) for value in evaluations.values()], larger_is_worse=True)
            figures["swing38_mv"] = evaluations[38]["swing_mv"]
            figures["base_min_mv"] = measure.worst([value["base_mv"] for value in evaluations.values()], larger_is_worse=False)
            figures["vce_max_v"] = measure.worst([value["vce_max_v"] for value in evaluations.values()], larger_is_worse=True)
            figures["vbc_max_v"] = measure.worst([value["vbc_max_v"] for value in evaluations.values()], larger_is_worse=True)
            figures["quad_vbc_max_v"] = measure.worst([value["quad_vbc_max_v"] for value in evaluations.values()],
                                                      larger_is_worse=True)
            figures["amp_err_mid_db"] = measure.worst([abs(value["mid_amp_db"]) for value in evaluations.values()],
                                                      larger_is_worse=True)
            figures["compression_38g"] = evaluations[38]["compression"]
            figures["compression_pre_38g"] = evaluations[38]["compression_pre"]
            figures["compression_out_38g"] = evaluations[38]["compression_out"]
            figures["base_38g_mv"] = evaluations[38]["base_mv"]
            figures["power_mw"] = evaluations[33]["power_mw"]
            for ghz, value in evaluations.items():
                figures[f"phase_err_{ghz}g_deg"] = value["phase_deg"]
                figures[f"amp_err_{ghz}g_db"] = value["amp_db"]
                figures[f"amp_err_base_{ghz}g_db"] = value["base_amp_db"]
        return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mc", action="store_true", help="33 GHz at the trim conditions only, for mismatch samples")
    arguments = parser.parse_args()
    return command.main("chain", Chain, lambda chain: chain.run(band=not arguments.mc),
                        (SpiceError, tester.TrimError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
