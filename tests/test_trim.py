import math

import pytest

from flexsteer.trim import TrimError, curve, fit, fit_code, mirror_ratio, mirror_step, pick_code, trim


def dac(spread):
    """Full scale in mA of a part whose I_REF is off nominal by spread."""
    return lambda code: 2.0 * (1 + spread) * (134 + code) / (163 - code) / (150 / 147)


def exact_code(spread):
    # (134 + code) / (163 - code) = g, solved for code
    ratio = 150 / 147 / (1 + spread)
    return (163 * ratio - 134) / (1 + ratio)


def test_mirror_law():
    assert mirror_ratio(0) == pytest.approx(134 / 163)
    assert mirror_ratio(31) == pytest.approx(165 / 132)
    assert mirror_step() == pytest.approx(math.log(162 / 135 * 159 / 138) / 24)
    steps = [mirror_ratio(code + 1) / mirror_ratio(code) - 1 for code in range(31)]
    assert 0.0135 < min(steps) and max(steps) < 0.0138


@pytest.mark.parametrize("spread,code", [(0.0, 16), (0.12, 8), (-0.10, 24), (0.17, 4), (-0.17, 30)])
def test_picks_known_code(spread, code):
    result = trim(dac(spread))
    assert result.code == code
    assert result.full_scale_ma == pytest.approx(dac(spread)(code))


@pytest.mark.parametrize("spread", [0.19, 0.05, 0.0, -0.08, -0.18])
def test_passes_within_half_a_step(spread):
    result = trim(dac(spread))
    assert result.passed and abs(result.full_scale_ma / 2.0 - 1) < 0.0070


def test_out_of_range_is_not_passed():
    result = trim(dac(0.30))
    assert result.code == 0 and not result.passed


def test_missing_reading_fails():
    with pytest.raises(TrimError):
        trim(lambda code: None if code == 16 else dac(0)(code))
    with pytest.raises(TrimError):
        pick_code({4: 1.7, 16: 2.0})
    with pytest.raises(TrimError):
        pick_code({4: 1.7, 16: float("nan"), 28: 2.3})


def test_inconsistent_readings_fail():
    with pytest.raises(TrimError):
        pick_code({4: 2.3, 16: 2.0, 28: 1.7})
    with pytest.raises(TrimError):
        pick_code({4: 1.7, 16: 2.25, 28: 2.3})
    with pytest.raises(TrimError):
        pick_code({4: 0.0, 16: 2.0, 28: 2.3})
    # steps far from the mirror's 1.36 % a code
    with pytest.raises(TrimError):
        pick_code({4: 1.99, 16: 2.0, 28: 2.01})
    with pytest.raises(TrimError):
        pick_code({4: 1.2, 16: 2.0, 28: 3.3})


@pytest.mark.parametrize("spread", [0.12, -0.10, 0.0, 0.17, -0.17])
def test_fit_code_is_unrounded(spread):
    result = trim(dac(spread))
    assert result.fit_code == pytest.approx(exact_code(spread), abs=0.01)
    assert result.step == pytest.approx(mirror_step(), rel=1e-9)


def test_fit_code_is_unclamped():
    low, high = trim(dac(0.30)), trim(dac(-0.25))
    assert low.code == 0 and high.code == 31
    assert low.fit_code == pytest.approx(exact_code(0.30), abs=0.1)
    assert high.fit_code == pytest.approx(exact_code(-0.25), abs=0.1)
    assert low.fit_code < 0 < 31 < high.fit_code


def test_fit_follows_a_bent_law():
    # readings of an ff part whose steps grow faster than the mirror's
    # (trim bench, ff, mismatch sample 30): a line through code 16 with the
    # outer readings' step gives 5.54, while code 5 reads about 1.996 mA
    probes = {4: 1.968, 16: 2.306, 28: 2.730}
    assert fit_code(probes) == pytest.approx(5.26, abs=0.01)
    assert pick_code(probes) == 5


def test_fit_passes_through_the_readings():
    probes = {4: 1.968, 16: 2.306, 28: 2.730}
    assert curve(probes, [4, 16, 28]) == pytest.approx([1.968, 2.306, 2.730], rel=1e-12)
    slope, curvature, middle, value = fit(probes)
    assert curvature > 0 and middle == 16 and value == 2.306
    assert fit_code(probes, 2.306) == pytest.approx(16)


def test_fit_without_curvature_is_the_line():
    probes = {code: 2.0 * math.exp(0.0135 * (code - 10)) for code in (4, 16, 28)}
    assert fit(probes)[1] == pytest.approx(0, abs=1e-15)
    assert fit_code(probes) == pytest.approx(10)


def test_fit_code_missing_reading_fails():
    with pytest.raises(TrimError):
        fit_code({4: 1.7, 28: 2.3})
    with pytest.raises(TrimError):
        fit_code({4: 1.7, 16: None, 28: 2.3})
