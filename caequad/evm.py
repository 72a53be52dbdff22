"""Image-limited EVM of a 64-QAM link from the model"""

import argparse
import glob
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .model import BALANCED, BANK, ModelError, predict, read_fit

BAND_HZ = np.linspace(28e9, 38e9, 11)
TRIM_HZ = 33e9
PRETRIM = re.compile(r"(?m)^pretrim_signed_deg = ([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*$")


def evm_percent(amplitude_db, phase_deg, spread_deg=0.0):
    """Image-limited EVM (percent) from the I/Q imbalance, EVM = 10^(-IRR/20).

    With a spread the phase error is taken as normal about phase_deg, and the image power is averaged.
    """
    for value in (amplitude_db, phase_deg, spread_deg):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise measure.MeasureError(f"{value!r} is not a finite number")
    if spread_deg < 0:
        raise measure.MeasureError(f"spread {spread_deg} is negative")
    gain = 10 ** (amplitude_db / 20)
    cosine = math.cos(math.radians(phase_deg)) * math.exp(-math.radians(spread_deg) ** 2 / 2)
    image = (gain * gain - 2 * gain * cosine + 1) / (gain * gain + 2 * gain * cosine + 1)
    return 100 * math.sqrt(max(image, 0.0))


def pretrim_spread(logs):
    """Signed pre-trim phase errors at 33 GHz of the mismatch samples, and their standard deviation."""
    errors = {}
    for path in logs:
        found = PRETRIM.findall(Path(path).read_text())
        if len(found) != 1:
            raise measure.MeasureError(f"{path} holds {len(found)} pre-trim phase errors, not one")
        errors[str(path)] = float(found[0])
    if len(errors) < 2:
        raise measure.MeasureError(f"{len(errors)} mismatch sample(s); a spread needs two or more")
    return errors, float(np.std(list(errors.values()), ddof=1))


def trimmed_code(fit):
    """Code whose model detector voltage at 33 GHz is nearest zero, as the tester would pick it."""
    detector = predict(fit, range(BANK + 1), [TRIM_HZ])[2][:, 0]
    return int(np.argmin(np.abs(detector)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fits", required=True, help="glob of model_fit.json files, one a corner")
    parser.add_argument("--mc", required=True, help="glob of the mc run's command.log files, one a sample")
    arguments = parser.parse_args()

    # mismatch spread from the mc run
    logs = sorted(glob.glob(arguments.mc))
    fits = sorted(glob.glob(arguments.fits))
    try:
        if not fits:
            raise ModelError(f"no model fits match {arguments.fits}; run the model bench first")
        errors, spread = pretrim_spread(logs)
        print(f"pre-trim phase spread {spread:.3f} deg (1 sigma) over {len(errors)} mismatch samples at typical, "
              f"mean {np.mean(list(errors.values())):+.3f} deg, applied at every corner", flush=True)

        # each corner before and after trim
        rows, seen = [], {}
        for path in fits:
            corner, fit = read_fit(path)
            if corner in seen:
                raise ModelError(f"{seen[corner]} and {path} both fit corner {corner}")
            seen[corner] = path
            code = trimmed_code(fit)
            phase, amplitude, _ = predict(fit, [BALANCED, code, min(code + 1, BANK), max(code - 1, 0)], BAND_HZ)

            # a trimmed die sits anywhere within half a step of the zero
            column = int(np.argmin(np.abs(BAND_HZ - TRIM_HZ)))
            step = max(abs(phase[2, column] - phase[1, column]), abs(phase[1, column] - phase[3, column]))
            quantization = step / math.sqrt(12)
            print(f"{corner}: trimmed code {code}, from the model's detector zero at 33 GHz; step {step:.3f} deg, "
                  f"quantization {quantization:.3f} deg rms", flush=True)
            for column, frequency in enumerate(BAND_HZ):
                rows.append((corner, frequency, code,
                             evm_percent(float(amplitude[0, column]), float(phase[0, column])),
                             evm_percent(float(amplitude[0, column]), float(phase[0, column]), spread),
                             evm_percent(float(amplitude[1, column]), float(phase[1, column])),
                             evm_percent(float(amplitude[1, column]), float(phase[1, column]), quantization),
                             float(phase[1, column]), float(amplitude[1, column])))
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"evm failed: {error}", file=sys.stderr)
        return 1

    print("\n| Corner | GHz | Code | EVM before trim, nominal (%) | EVM before trim, with spread (%) | "
          "EVM after trim, nominal (%) | EVM after trim, with quantization (%) | Phase after trim (deg) | "
          "Amplitude after trim (dB) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, frequency, code, before, spread_before, after, quantized, phase, amplitude in rows:
        print(f"| {corner} | {frequency / 1e9:.0f} | {code} | {before:.2f} | {spread_before:.2f} | {after:.2f} | "
              f"{quantized:.2f} | {phase:+.3f} | {amplitude:+.3f} |")
    print("\nWorst over the band (model):")
    for corner in dict.fromkeys(row[0] for row in rows):
        mine = [row for row in rows if row[0] == corner]
        print(f"  {corner}: {max(row[3] for row in mine):.2f} % before trim, {max(row[4] for row in mine):.2f} % "
              f"with the spread, {max(row[5] for row in mine):.2f} % after trim at code {mine[0][2]}, "
              f"{max(row[6] for row in mine):.2f} % with quantization")
    return 0


if __name__ == "__main__":
    sys.exit(main())
