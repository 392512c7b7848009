"""Production trim of f0"""

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

TARGET_HZ = 70e6

# The trim at 27 C and 3.3 V aims 1.7 % above 70 MHz, the centre of the drift
# measured on the extracted core at the trimmed codes of the three corners:
# f0 falls by up to 4.9 % towards 85 C and 3.0 V and rises by up to 1.3 %
# towards 85 C and 3.6 V (doc/design_notes/trim.md).
AIM_HZ = 71.2e6
MID_CODE = 8
CODES = 16

# Errors closer than this are a tie (0.07 Hz at 70 MHz)
TIE_FRACTION = 1e-9


class TrimError(ValueError):
    """Raised for a measurement or ratio table that the trim cannot use."""


@dataclass(frozen=True)
class TrimResult:
    code: int
    measured_hz: float
    predicted_hz: float

    @property
    def residual_pct(self):
        """Signed error of the predicted f0 from 70 MHz."""
        return (self.predicted_hz / TARGET_HZ - 1.0) * 100.0


def check_table(table):
    """Return the ratio table as a tuple indexed by code.

    The table is a sequence of 16 ratios f0(code)/f0(8), or a mapping from
    code to ratio. It must be finite, positive, strictly rising and 1 at the
    mid code.
    """
    if isinstance(table, Mapping):
        if sorted(table) != list(range(CODES)):
            raise TrimError(f"ratio table must map codes 0 to {CODES - 1}")
        ratios = [table[code] for code in range(CODES)]
    elif isinstance(table, (list, tuple)):
        ratios = list(table)
    else:
        raise TrimError(
            f"ratio table must be a sequence or a mapping, got {type(table).__name__}")
    if len(ratios) != CODES:
        raise TrimError(f"ratio table has {len(ratios)} entries, not {CODES}")

    # check each ratio
    for code, ratio in enumerate(ratios):
        if isinstance(ratio, bool) or not isinstance(ratio, numbers.Real):
            raise TrimError(f"ratio of code {code} is not a number: {ratio!r}")
        if not math.isfinite(ratio) or ratio <= 0:
            raise TrimError(f"ratio of code {code} is not finite and positive: {ratio!r}")

    # check the law
    if abs(ratios[MID_CODE] - 1.0) > 1e-6:
        raise TrimError(f"ratio of the mid code is {ratios[MID_CODE]!r}, not 1")
    for code in range(1, CODES):
        if ratios[code] <= ratios[code - 1]:
            raise TrimError(f"ratio table does not rise from code {code - 1} to {code}")
    return tuple(float(ratio) for ratio in ratios)


def check_measurement(f0_hz):
    """Return the mid-code f0 as a float, or raise TrimError."""
    if f0_hz is None:
        raise TrimError("f0 at the mid code is missing")
    if isinstance(f0_hz, bool) or not isinstance(f0_hz, numbers.Real):
        raise TrimError(f"f0 at the mid code is not a number: {f0_hz!r}")
    if not math.isfinite(f0_hz) or f0_hz <= 0:
        raise TrimError(f"f0 at the mid code is not finite and positive: {f0_hz!r}")
    return float(f0_hz)


def reach_hz(table, aim_hz=AIM_HZ):
    """Lowest and highest mid-code f0 that the table can bring to the aim.

    The reach extends half of the end step beyond each end code. A mid-code
    f0 outside it would leave more than half a step of residual, which points
    to a broken part or a garbled measurement rather than to process spread.
    """
    ratios = check_table(table)
    low_step = ratios[1] / ratios[0]
    high_step = ratios[-1] / ratios[-2]
    return (aim_hz / (ratios[-1] * math.sqrt(high_step)),
            aim_hz / (ratios[0] / math.sqrt(low_step)))


def choose_code(f0_hz, table, aim_hz=AIM_HZ):
    """Code that brings f0 * r(code) nearest to the aim.

    Nearest is the smallest absolute error in hertz. When two codes give the
    same error (within TIE_FRACTION of 70 MHz) the lower code is taken, so the
    answer never depends on the order in which the table was written. The
    residual of the result is still taken from 70 MHz.
    """
    f0_hz = check_measurement(f0_hz)
    if isinstance(aim_hz, bool) or not isinstance(aim_hz, numbers.Real) or not 0 < aim_hz < math.inf:
        raise TrimError(f"trim aim is not a finite positive frequency: {aim_hz!r}")
    ratios = check_table(table)
    low, high = reach_hz(ratios, aim_hz)
    if not low <= f0_hz <= high:
        raise TrimError(
            f"f0 at the mid code ({f0_hz / 1e6:.3f} MHz) is outside the trim "
            f"reach of {low / 1e6:.3f} to {high / 1e6:.3f} MHz")

    # scan codes upwards, replacing only on a clear improvement
    best_code, best_error = None, math.inf
    for code in range(CODES):
        error = abs(f0_hz * ratios[code] - aim_hz)
        if error < best_error - TIE_FRACTION * TARGET_HZ:
            best_code, best_error = code, error
    return TrimResult(best_code, f0_hz, f0_hz * ratios[best_code])


def code_bits(code):
    """Pin levels (TRIM0 first) of a code, 1 for VDD."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
        raise TrimError(f"code must be an integer from 0 to {CODES - 1}, got {code!r}")
    return tuple((int(code) >> bit) & 1 for bit in range(4))


def load_ratio_table():
    """Designed ratio table of the bank."""
    from wimtrimfilter.ratio_table import RATIO_TABLE
    return check_table(RATIO_TABLE)
