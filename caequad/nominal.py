"""Nominal die's figure against its row"""

import math
import re
import sys
import tomllib
from pathlib import Path

CHECKS = {"detector_zero": ("zero_deg", "detector zero"), "model_agreement": ("agree_deg", "model agreement")}


class CheckError(ValueError):
    pass


def limit(limits_path, row="detector_zero"):
    """The row's max from the limits file."""
    specs = tomllib.loads(Path(limits_path).read_text()).get("spec", [])
    found = [spec for spec in specs if spec.get("name") == row]
    if len(found) != 1 or "max" not in found[0]:
        raise CheckError(f"{limits_path} has no single row {row} with a max")
    return float(found[0]["max"])


def figure(log_text, name):
    """The one value of a figure that the bench printed, a finite magnitude."""
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log_text)
    if len(values) != 1:
        raise CheckError(f"the bench log holds {len(values)} {name} lines, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise CheckError(f"{name} reads {values[0]!r}, not a number") from None
    if not math.isfinite(value) or value < 0:
        raise CheckError(f"{name} is {value}, not a finite magnitude")
    return value


def zero_deg(log_text):
    """The one zero_deg that the pdzero bench printed."""
    return figure(log_text, "zero_deg")


def main(arguments):
    if len(arguments) not in (2, 3) or len(arguments) == 3 and arguments[2] not in CHECKS:
        raise SystemExit(f"usage: python3 -m caequad.nominal BENCH_LOG LIMITS_TOML [{'|'.join(CHECKS)}]")
    log_path, limits_path = map(Path, arguments[:2])
    row = arguments[2] if len(arguments) == 3 else "detector_zero"
    name, label = CHECKS[row]
    if not log_path.is_file():
        raise SystemExit(f"no bench log at {log_path}: the run did not finish")
    try:
        value, most = figure(log_path.read_text(), name), limit(limits_path, row)
    except CheckError as error:
        raise SystemExit(f"nominal {label} not read: {error}") from None
    print(f"nominal {label} {value:.3f} deg against {most:g} deg")
    if value > most:
        print(f"nominal {label} over the limit")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
