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
EVALUATION_NS = (0.6, 1.0)
SETTLE_NS = 1.5
WINDOW_NS = 0.25
THRESHOLD_V = 0.02
OP_TOLERANCE_V = 1e-6
OP_NODES = ("v(pd_p)-v(pd_n)", "v(xdut.det_p)-v(xdut.det_n)", "v(xdut.vcm)", "v(xdut.ppf_q_p)-v(xdut.ppf_q_n)")
OUTPUTS = ("v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(xdut.ppf_i_p)", "v(xdut.ppf_i_n)", "v(xdut.ppf_q_p)",
           "v(xdut.ppf_q_n)", "v(xdut.xloi.mid_p)", "v(xdut.xloi.mid_n)", "v(xdut.xloq.mid_p)", "v(xdut.xloq.mid_n)")
READINGS = ("v(pd_p)", "v(pd_n)", "v(xdut.det_p)", "v(xdut.det_n)", "v(xdut.vcm)")

# The trim transient ends here only if the tester takes every reading it may.
TRIM_STOP_NS = EVALUATION_NS[1] + tester.MOST_READINGS * (SETTLE_NS + WINDOW_NS) + 1.0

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

* trim code pins from the tester's 100 ohm drivers
vcode4 drive4 0 {{c4*vsup}}
vcode3 drive3 0 {{c3*vsup}}
vcode2 drive2 0 {{c2*vsup}}
vcode1 drive1 0 {{c1*vsup}}
vcode0 drive0 0 {{c0*vsup}}
rcode4 drive4 code4 100
rcode3 drive3 code3 100
rcode2 drive2 code2 100
rcode1 drive1 code1 100
rcode0 drive0 code0 100

{circuit}.end
"""

# Mixer quads and monitor ADC
LOADS = """xmixer_i vload 0 i_p i_n caequad_mixer_quad
xmixer_q vload 0 q_p q_n caequad_mixer_quad
cadc_p pd_p 0 0.5p
cadc_n pd_n 0 0.5p
"""

MACRO = """xdut vcc 0 lo_p lo_n ibias code4 code3 code2 code1 code0 i_p i_n q_p q_n pd_p pd_n caequad
"""

# ngspice draws mismatch in parse order, so the loads come first: a device added to the macro then leaves
# the quads' draw of every sample as it was.
CIRCUIT = LOADS + "\n" + MACRO


def bits(code):
    return {f"c{bit}": (code >> bit) & 1 for bit in range(5)}


class Chain:
    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        self.corner_vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner_temp = float(os.environ["SIGNOFF_TEMP"])
        deck = self.folder / "chain.sp"
        deck.write_text(DECK.format(header=header, cells=cells, root=ROOT, vsup=TRIM_VDD, circuit=CIRCUIT))
        table = netlist.read(cells, ROOT / "spice/caequad.spice")
        top = ["vcc", "0", "lo_p", "lo_n", "ibias", "code4", "code3", "code2", "code1", "code0",
               "i_p", "i_n", "q_p", "q_n", "pd_p", "pd_n"]
        self.hbts = list(netlist.devices(table, "caequad", "xdut", top, netlist.HBT))
        self.mos = list(netlist.devices(table, "caequad", "xdut", top, netlist.MOS))
        if len(self.hbts) < 20:
            raise SystemExit(f"only {len(self.hbts)} HBTs found in the macro")
        self.spice = Simulator(deck, self.folder)
        self.vdd, self.temp, self.code, self.frequency = TRIM_VDD, TRIM_TEMP, BALANCED, 33e9
        self.cpu = {"parse": self.spice.cpu_s()}
        self.now_ns = None

    def lap(self, step):
        """Book the ngspice CPU time since the last lap to a step."""
        spent = self.spice.cpu_s() - sum(self.cpu.values())
        self.cpu[step] = self.cpu.get(step, 0.0) + spent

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

    def window(self, time_s, waves, frequency, start):
        """Imbalance at the outputs, between the LO buffer stages and at their bases, over whole periods from start."""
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
                  "base_amp_db": base_db, "base_phase_deg": base_phase, "mid_amp_db": mid_db}

        # compression of the amplitude error by each LO buffer stage
        for name, upstream, downstream in (("compression", base_db, amplitude_db), ("compression_pre", base_db, mid_db),
                                           ("compression_out", mid_db, amplitude_db)):
            if downstream == 0:
                raise measure.MeasureError(f"no amplitude error left to compare at {frequency / 1e9:g} GHz")
            result[name] = upstream / downstream
        return result

    @staticmethod
    def show(label, result):
        print(f"  {label}: IRR {result['irr_db']:6.2f} dB, amplitude {result['amp_db']:+.3f} dB, "
              f"phase {result['phase_deg']:+.3f} deg, swing {result['swing_mv']:.0f} mV, base {result['base_mv']:.0f} mV "
              f"({result['base_amp_db']:+.3f} dB, {result['base_phase_deg']:+.3f} deg), compression "
              f"{result['compression_pre']:.2f} x {result['compression_out']:.2f}", flush=True)

    def start_lo(self):
        """Start the LO at the balanced code in the transient that carries every reading; returns the bias point."""
        self.set(vdd=TRIM_VDD, temp=TRIM_TEMP, code=BALANCED, frequency=33e9)
        self.spice.command("save " + " ".join(OUTPUTS + READINGS))
        self.lap("parse")
        self.spice.begin(f"tran 0.5p {TRIM_STOP_NS:g}n 0 {STEP}", self.temp, 0.001)
        self.lap("op")
        self.now_ns = self.spice.advance(EVALUATION_NS[1], self.temp)
        time_s, waves = self.spice.vectors(*OUTPUTS, *READINGS)

        # the transient's first point is its operating point
        at = {name: wave[0] for name, wave in waves.items()}
        first = {"v(pd_p)-v(pd_n)": at["v(pd_p)"] - at["v(pd_n)"],
                 "v(xdut.det_p)-v(xdut.det_n)": at["v(xdut.det_p)"] - at["v(xdut.det_n)"],
                 "v(xdut.vcm)": at["v(xdut.vcm)"],
                 "v(xdut.ppf_q_p)-v(xdut.ppf_q_n)": at["v(xdut.ppf_q_p)"] - at["v(xdut.ppf_q_n)"]}
        pretrim = self.window(time_s, waves, self.frequency, EVALUATION_NS[0] * 1e-9)
        self.lap("start-up")
        return first, pretrim

    def reading(self, code):
        """Detector voltage at one code: the code pins change with the LO running, and pd_p - pd_n is
        averaged over whole periods from SETTLE_NS after the change."""
        changed = self.now_ns
        pins = {f"vcode{bit}": ((code >> bit) & 1) * self.vdd for bit in range(5)}
        self.now_ns = self.spice.advance(changed + SETTLE_NS + WINDOW_NS, self.temp, **pins)
        self.code = code
        time_s, waves = self.spice.vectors(*OUTPUTS, *READINGS)
        start, before = (changed + SETTLE_NS) * 1e-9, (changed + SETTLE_NS - WINDOW_NS) * 1e-9
        difference = waves["v(pd_p)"] - waves["v(pd_n)"]
        value = measure.mean(time_s, difference, self.frequency, start)
        early = time_s <= start
        result = self.window(time_s, waves, self.frequency, start)
        result["reading_v"] = value
        result["drift_v"] = value - measure.mean(time_s[early], difference[early], self.frequency, before)
        self.windows[code] = result
        print(f"  code {code:2d} at {changed:5.2f} ns: {1e3 * value:+9.3f} mV, drift {1e3 * result['drift_v']:+.3f} mV, "
              f"phase {result['phase_deg']:+.3f} deg, amplitude {result['amp_db']:+.3f} dB", flush=True)
        self.lap("readings")
        return value

    def evaluate(self, frequency):
        """Imbalance, swing, power and headroom at the present code and conditions, from a fresh transient."""
        self.set(frequency=frequency)
        self.transient(EVALUATION_NS[1])
        time_s, waves = self.spice.vectors(*OUTPUTS, "i(vcc)", *(f"v({node})" for node in self.nodes))
        start = EVALUATION_NS[0] * 1e-9
        result = self.window(time_s, waves, frequency, start)
        result["power_mw"] = -1e3 * self.vdd * measure.mean(time_s, waves["i(vcc)"], frequency, start)

        # largest Vce and Vbc with swing
        def voltage(node):
            return waves[f"v({node})"] if node != "0" else np.zeros_like(time_s)

        def largest(devices, higher, lower):
            return max(float(np.max((voltage(nodes[higher]) - voltage(nodes[lower]))[time_s >= start]))
                       for _, nodes, _ in devices)

        result["vce_max_v"] = largest(self.hbts, 0, 2)
        result["vbc_max_v"] = largest(self.hbts, 1, 0)
        result["quad_vbc_max_v"] = largest(self.quads, 1, 0)
        self.show(f"{frequency / 1e9:4.0f} GHz", result)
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
        self.windows = {}

        # LO started at the balanced code and the trim conditions; the pre-trim error ends its start-up
        print(f"LO at 33 GHz from the bias point at {TRIM_VDD} V, {TRIM_TEMP:g} C, code {BALANCED}", flush=True)
        first, pretrim = self.start_lo()
        self.show("pre-trim", pretrim)

        # trim by the tester procedure, every reading in the same transient
        print(f"trim at {TRIM_VDD} V, {TRIM_TEMP:g} C, {SETTLE_NS:g} ns settling and {WINDOW_NS:g} ns a reading", flush=True)
        try:
            result = tester.trim(self.reading, THRESHOLD_V)
            code, readings, margin = result.code, result.readings, min(result.code, 31 - result.code)
        except tester.OutOfRange as error:
            # A die whose zero lies beyond the range fails at test; hold the nearer end to show the shortfall.
            print(f"  trim failed: {error}", flush=True)
            readings = error.readings
            code, margin = min(readings, key=lambda key: abs(readings[key])), 0
        ends = self.windows[31], self.windows[0]
        lsb_v = abs(readings[31] - readings[0]) / 31
        if ends[0]["phase_deg"] == ends[1]["phase_deg"]:
            raise measure.MeasureError("codes 0 and 31 give the same output phase")
        v_per_deg = abs((readings[31] - readings[0]) / (ends[0]["phase_deg"] - ends[1]["phase_deg"]))
        drift_v = max(abs(value["drift_v"]) for value in self.windows.values())
        figures = {"code": code, "code_margin": margin, "trimmed": int(margin > 0),
                   "pretrim_deg": abs(pretrim["phase_deg"]),
                   "pretrim_signed_deg": pretrim["phase_deg"], "readings": len(readings),
                   "settle_lsb": drift_v / lsb_v, "settle_deg": drift_v / v_per_deg, "gain_mv_deg": 1e3 * v_per_deg}

        # detector zero in situ and the trimmed phase, both at the trim conditions
        zero, zero_code, bracketed = measure.zero_phase({key: (readings[key], self.windows[key]["phase_deg"])
                                                         for key in readings})
        trimmed = self.windows[code]
        print(f"  zero reading at code {zero_code:.2f}{'' if bracketed else ' (extrapolated)'}: phase {zero:+.3f} deg; "
              f"code {code} reads phase {trimmed['phase_deg']:+.3f} deg, amplitude {trimmed['amp_db']:+.3f} dB", flush=True)
        nearest = sorted(readings, key=lambda key: abs(readings[key]))[:2]
        figures["settle_zero_deg"] = max(abs(self.windows[key]["drift_v"]) for key in nearest) / v_per_deg
        figures.update({"zero_insitu_deg": abs(zero), "zero_insitu_signed_deg": zero,
                        "trimmed_phase_deg": abs(trimmed["phase_deg"]), "trimmed_phase_signed_deg": trimmed["phase_deg"]})

        if band:
            figures.update(self.band(code, first))
        else:
            # the trimmed code's own reading window is the evaluation at the trim conditions
            figures.update({"irr33_db": trimmed["irr_db"], "amp_err_db": abs(trimmed["amp_db"]),
                            "amp_err_signed_db": trimmed["amp_db"], "swing33_mv": trimmed["swing_mv"]})
            self.repeat(first)
        figures.update({f"cpu_{step.replace('-', '')}_s": value for step, value in self.cpu.items()})
        figures["cpu_per_reading_s"] = self.cpu["readings"] / len(readings)
        return figures

    def repeat(self, first):
        """Repeat the first bias point; a moved voltage means the mismatch draw changed."""
        self.set(vdd=TRIM_VDD, temp=TRIM_TEMP, code=BALANCED, frequency=33e9)
        last = self.operating_point()
        moved = {node: last[node] - first[node] for node in first if abs(last[node] - first[node]) > OP_TOLERANCE_V}
        if moved:
            raise SystemExit(f"the operating point moved between trim and evaluation: {moved}")
        self.lap("check")

    def band(self, code, first):
        """The band with the code held, at the corner's supply and temperature."""
        loads = netlist.read(ROOT / "benches/loads.spice")
        self.quads = []
        for instance, phases in (("xmixer_i", ("i_p", "i_n")), ("xmixer_q", ("q_p", "q_n"))):
            self.quads += netlist.devices(loads, "caequad_mixer_quad", instance, ["vload", "0", *phases], netlist.HBT)
        if len(self.quads) != 8:
            raise measure.MeasureError(f"found {len(self.quads)} mixer quad HBTs, not 8")
        self.nodes = sorted({node for _, terminals, _ in self.hbts + self.quads for node in terminals[:3] if node != "0"})
        self.spice.command("save i(vcc) " + " ".join(f"v({node})" for node in self.nodes))

        print(f"code {code} held at {self.corner_vdd} V, {self.corner_temp:g} C", flush=True)
        self.set(code=code, vdd=self.corner_vdd, temp=self.corner_temp)
        evaluations = {ghz: self.evaluate(ghz * 1e9) for ghz in BAND_GHZ}
        self.lap("band")

        # MOS saturation margins at the corner's conditions, code held
        self.spice.analysis("op", self.temp)
        margin_v, device = self.saturation_margin()
        print(f"  least Vds - Vdsat: {1e3 * margin_v:.0f} mV at {device}", flush=True)
        self.lap("band")
        self.repeat(first)

        figures = {"vds_margin_min_v": margin_v, "irr33_db": evaluations[33]["irr_db"]}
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
