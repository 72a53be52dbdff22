"""Detector zero of the nominal die against its row"""

import math
import re
import sys
import tomllib
from pathlib import Path

ROW = "detector_zero"
FIGURE = re.compile(r"(?m)^zero_deg = (\S+)\s*$")


class CheckError(ValueError):
    pass


def limit(limits_path, row=ROW):
    """The row's max from the limits file."""
    specs = tomllib.loads(Path(limits_path).read_text()).get("spec", [])
    found = [spec for spec in specs if spec.get("name") == row]
    if len(found) != 1 or "max" not in found[0]:
        raise CheckError(f"{limits_path} has no single row {row} with a max")
    return float(found[0]["max"])


def zero_deg(log_text):
    """The one zero_deg that the pdzero bench printed."""
    values = FIGURE.findall(log_text)
    if len(values) != 1:
        raise CheckError(f"the bench log holds {len(values)} zero_deg lines, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise CheckError(f"zero_deg reads {values[0]!r}, not a number") from None
    if not math.isfinite(value) or value < 0:
        raise CheckError(f"zero_deg is {value}, not a finite magnitude")
    return value


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m caequad.nominal BENCH_LOG LIMITS_TOML")
    log_path, limits_path = map(Path, arguments)
    if not log_path.is_file():
        raise SystemExit(f"no bench log at {log_path}: the pdzero run did not finish")
    try:
        value, most = zero_deg(log_path.read_text()), limit(limits_path)
    except CheckError as error:
        raise SystemExit(f"nominal detector zero not read: {error}") from None
    print(f"nominal detector zero {value:.3f} deg against {most:g} deg")
    if value > most:
        print("nominal detector zero over the limit")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
