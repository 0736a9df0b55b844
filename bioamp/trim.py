import math
import re
from typing import NamedTuple

LOWEST_CODE = 0
HIGHEST_CODE = 15
LOWEST_READING_UA = 1.0
HIGHEST_READING_UA = 5.0

# a half step is rarely exact in binary, so decisions at a boundary get this much slack (in steps)
SLACK = 1e-9

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class TrimError(Exception):
    pass


class TrimResult(NamedTuple):
    code: int
    i7_ua: float
    confirm_ua: float
    error_pct: float


def parse_reading(reading):
    """One supply-current reading in uA, from log text or a number."""
    if reading is None or isinstance(reading, bool):
        raise TrimError(f"no reading ({reading!r})")
    if isinstance(reading, str):
        text = reading.strip()
        if not text:
            raise TrimError("empty reading")
        if not NUMBER.fullmatch(text):
            raise TrimError(f"reading {reading!r} is not a number")
        value = float(text)
    else:
        try:
            value = float(reading)
        except (TypeError, ValueError):
            raise TrimError(f"reading {reading!r} is not a number") from None

    if not math.isfinite(value):
        raise TrimError(f"reading {reading!r} is not finite")
    if value <= 0:
        raise TrimError(f"reading {reading!r} uA is not a positive current")
    if not LOWEST_READING_UA <= value <= HIGHEST_READING_UA:
        raise TrimError(f"reading {reading!r} uA is outside {LOWEST_READING_UA} uA to {HIGHEST_READING_UA} uA, "
                        "so its unit is suspect")
    return value


def round_half_up(steps):
    return math.floor(steps + 0.5 + SLACK)


def trim(read_current, mid_code=7, target_ua=2.5, step_ua=0.05):
    i7 = parse_reading(read_current(mid_code))

    code = mid_code + round_half_up((target_ua - i7) / step_ua)
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise TrimError(f"I{mid_code} = {i7} uA needs code {code}, outside {LOWEST_CODE} to {HIGHEST_CODE}")

    confirm = parse_reading(read_current(code))
    expected = i7 + (code - mid_code) * step_ua
    if abs(confirm - expected) > step_ua * (1 + SLACK):
        raise TrimError(f"code {code} reads {confirm} uA, more than one step from the expected {expected:.4f} uA")

    return TrimResult(code, i7, confirm, 100 * (confirm - target_ua) / target_ua)
