"""Production trim of full-scale current.

Full scale is measured at three trim codes, a code is picked from the
parabola through the logarithms of the readings, and the picked code is
measured again to verify it.
"""

import math
from dataclasses import dataclass

TARGET_MA = 2.00
WINDOW = 0.01
CODES = range(32)
PROBE_CODES = (4, 16, 28)
LINEARITY_SLACK = 0.15

# mirror units on each side at code 0: I_SET = I_REF (FIXED + TRIM) / (DIODE - TRIM)
FIXED_UNITS = 134
DIODE_UNITS = 163


def mirror_ratio(code):
    return (FIXED_UNITS + code) / (DIODE_UNITS - code)


def mirror_step(low=PROBE_CODES[0], high=PROBE_CODES[-1]):
    """Mean relative step per code of the mirror between two codes, as a logarithm."""
    return math.log(mirror_ratio(high) / mirror_ratio(low)) / (high - low)


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int
    full_scale_ma: float
    probes: dict
    passed: bool
    fit_code: float
    step: float


def _checked(code, value):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"no full-scale reading at trim code {code}")
    if value <= 0:
        raise TrimError(f"full-scale reading {value} mA at trim code {code} is not positive")
    return float(value)


def _points(probes):
    if len(probes) != 3:
        raise TrimError(f"need readings at three trim codes, got {sorted(probes)}")
    points = sorted((code, _checked(code, value)) for code, value in probes.items())
    if not points[0][1] < points[1][1] < points[2][1]:
        raise TrimError(f"full scale is not monotonic in the trim code: {points}")
    return points


def line(probes):
    """Step per code of ln(full scale) through the outer readings, and the middle reading."""
    points = _points(probes)
    (c0, f0), (c1, f1), (c2, f2) = points
    span = math.log(f2 / f0)
    step = span / (c2 - c0)
    expected_middle = math.log(f0) + step * (c1 - c0)
    if abs(math.log(f1) - expected_middle) > LINEARITY_SLACK * span:
        raise TrimError(f"readings do not lie on a trim line: {points}")
    if not 0.5 < step / mirror_step(c0, c2) < 1.5:
        raise TrimError(f"trim step of {100 * step:.3f} % does not fit the mirror ratio: {points}")
    return step, c1, f1


def fit(probes):
    """Parabola through ln(full scale) at the three codes, about the middle code.

    Returns (slope, curvature, middle code, middle reading), so that
    ln(full scale) = ln(middle reading) + slope u + curvature u^2 with u the
    code less the middle code.
    """
    line(probes)
    (c0, f0), (c1, f1), (c2, f2) = sorted(probes.items())
    low = math.log(f1 / f0) / (c1 - c0)
    high = math.log(f2 / f1) / (c2 - c1)
    curvature = (high - low) / (c2 - c0)
    slope = low + curvature * (c1 - c0)
    return slope, curvature, c1, f1


def curve(probes, codes):
    """Full scale along codes, as the fitted parabola gives it."""
    slope, curvature, middle, value = fit(probes)
    return [value * math.exp(slope * (code - middle) + curvature * (code - middle) ** 2) for code in codes]


def fit_code(probes, target=TARGET_MA):
    """Unrounded, unclamped code where the fitted parabola meets the target."""
    slope, curvature, middle, value = fit(probes)
    error = math.log(value / target)
    discriminant = slope ** 2 - 4 * curvature * error
    if discriminant < 0:
        raise TrimError(f"the readings' curve does not reach {target} mA: {sorted(probes.items())}")

    # the root on the rising side, in the form that stays exact as the curvature goes to zero
    return middle - 2 * error / (slope + math.sqrt(discriminant))


def pick_code(probes, target=TARGET_MA):
    """Trim code from full-scale readings at three codes, {code: mA}."""
    code = round(fit_code(probes, target))
    return min(max(code, CODES[0]), CODES[-1])


def trim(measure, target=TARGET_MA, window=WINDOW, probe_codes=PROBE_CODES):
    """Run the tester procedure with measure(code) -> full-scale mA."""
    probes = {code: measure(code) for code in probe_codes}
    code = pick_code(probes, target)
    final = _checked(code, measure(code))
    passed = abs(final / target - 1.0) <= window
    return TrimResult(code, final, probes, passed, fit_code(probes, target), line(probes)[0])
