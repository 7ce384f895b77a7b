"""Production trim of full-scale current.

Full scale is measured at three trim codes, a code is picked from the line
through them, and the picked code is measured again to verify it.
"""

import math
from dataclasses import dataclass

TARGET_MA = 2.00
WINDOW = 0.01
CODES = range(32)
PROBE_CODES = (4, 16, 28)
STEP_SHARE = 1.0 / 83.0
LINEARITY_SLACK = 0.15


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int
    full_scale_ma: float
    probes: dict
    passed: bool
    line_code: float
    slope_ma: float


def _checked(code, value):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"no full-scale reading at trim code {code}")
    if value <= 0:
        raise TrimError(f"full-scale reading {value} mA at trim code {code} is not positive")
    return float(value)


def line(probes):
    """Slope in mA per code of the readings' line, and the middle reading it passes through."""
    if len(probes) != 3:
        raise TrimError(f"need readings at three trim codes, got {sorted(probes)}")
    points = sorted((code, _checked(code, value)) for code, value in probes.items())
    (c0, f0), (c1, f1), (c2, f2) = points
    if not f0 < f1 < f2:
        raise TrimError(f"full scale is not monotonic in the trim code: {points}")
    slope = (f2 - f0) / (c2 - c0)
    expected_middle = f0 + slope * (c1 - c0)
    if abs(f1 - expected_middle) > LINEARITY_SLACK * slope * (c2 - c0):
        raise TrimError(f"readings do not lie on a trim line: {points}")
    # I_SET is proportional to 67 + TRIM, so the line meets zero near code -67
    step = slope / f1 * (67 + c1)
    if not 0.5 < step / 1.0 < 1.5:
        raise TrimError(f"trim step of {slope:.4f} mA does not fit the mirror ratio: {points}")
    return slope, c1, f1


def line_code(probes, target=TARGET_MA):
    """Unrounded, unclamped code where the line through the readings meets the target."""
    slope, code, value = line(probes)
    return code + (target - value) / slope


def pick_code(probes, target=TARGET_MA):
    """Trim code from full-scale readings at three codes, {code: mA}."""
    code = round(line_code(probes, target))
    return min(max(code, CODES[0]), CODES[-1])


def trim(measure, target=TARGET_MA, window=WINDOW, probe_codes=PROBE_CODES):
    """Run the tester procedure with measure(code) -> full-scale mA."""
    probes = {code: measure(code) for code in probe_codes}
    code = pick_code(probes, target)
    final = _checked(code, measure(code))
    passed = abs(final / target - 1.0) <= window
    return TrimResult(code, final, probes, passed, line_code(probes, target), line(probes)[0])
