"""Trim search against the detector voltage"""

import math
import numbers
from dataclasses import dataclass, field

CODES = 32
MOST_READINGS = 8
LEAN = 0.5
WIDE = 20


class TrimError(RuntimeError):
    pass


class OutOfRange(TrimError):
    """Both ends read the same sign, so the zero lies beyond the code range."""

    def __init__(self, message, readings):
        super().__init__(message)
        self.readings = readings


@dataclass
class Trim:
    code: int
    readings: dict = field(default_factory=dict)


def _checked(code, value):
    # numpy scalars of every width register as numbers.Real; bool does too, but is no reading
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"the reading at code {code} is {value!r}, not a number")
    value = float(value)
    if math.isnan(value):
        raise TrimError(f"the reading at code {code} is NaN")
    if math.isinf(value):
        raise TrimError(f"the reading at code {code} is infinite ({value})")
    return value


def trim(read, threshold):
    """Search on the reading's sign; returns the code whose reading has the least magnitude.

    read(code) gives the detector voltage at that code. The ends are read first and must differ in sign by
    at least threshold, which catches a dead detector or a missing LO. The sign change is then closed in by
    secant steps, each held close enough to the middle that a bisection could still finish in the readings left.
    A step rounds the estimated zero toward the wider part of the bracket, so that the likely outcome leaves
    the narrow part, whose ends then predict the zero well. Where that wider part spans more than WIDE codes,
    the step goes LEAN codes further into it: the chord misses a bent curve's zero by up to a code, and a miss
    there would leave a bracket that the readings left could only bisect.
    """
    if not threshold > 0:
        raise TrimError("the threshold must be positive")
    readings = {}

    def reading(code):
        if len(readings) >= MOST_READINGS:
            raise TrimError(f"more than {MOST_READINGS} readings")
        readings[code] = _checked(code, read(code))
        return readings[code]

    # read the ends
    low, high = 0, CODES - 1
    at_low, at_high = reading(low), reading(high)
    if abs(at_high - at_low) < threshold:
        raise TrimError(f"the ends differ by {abs(at_high - at_low):.3g}, under {threshold:.3g}: no LO or a dead detector")
    if at_low * at_high > 0:
        raise OutOfRange(f"both ends read the same sign ({at_low:.3g}, {at_high:.3g}): the zero is out of range", readings)
    rising = at_high > at_low

    def probe(code):
        nonlocal low, high
        if (reading(code) > 0) == rising:
            high = code
        else:
            low = code

    # close in on the sign change by secant steps, each kept where a bisection could still finish after it
    while high - low > 1:
        reach = 2 ** (MOST_READINGS - len(readings) - 1)
        estimate = low + (high - low) * readings[low] / (readings[low] - readings[high])
        if estimate - low > high - estimate:
            guess = math.floor(estimate - (LEAN if estimate - low > WIDE else 0.0))
        else:
            guess = math.ceil(estimate + (LEAN if high - estimate > WIDE else 0.0))
        probe(min(high - 1, low + reach, max(low + 1, high - reach, guess)))

    # keep the least magnitude, lower code on a tie
    code = min(readings, key=lambda key: (abs(readings[key]), key))
    return Trim(code, readings)
