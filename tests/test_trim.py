import pytest

from flexsteer.trim import TrimError, line_code, pick_code, trim


def dac(spread):
    """Full scale in mA of a part whose I_REF is off nominal by spread."""
    return lambda code: 2.0 * (1 + spread) * (67 + code) / 83


@pytest.mark.parametrize("spread,code", [(0.0, 16), (0.12, 7), (-0.10, 25), (0.17, 4)])
def test_picks_known_code(spread, code):
    result = trim(dac(spread))
    assert result.code == code
    assert result.full_scale_ma == pytest.approx(dac(spread)(code))


def test_passes_within_window():
    result = trim(dac(0.05))
    assert result.passed and abs(result.full_scale_ma - 2.0) <= 0.02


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
    # a slope that is not proportional to 67 + code
    with pytest.raises(TrimError):
        pick_code({4: 1.99, 16: 2.0, 28: 2.01})


@pytest.mark.parametrize("spread", [0.12, -0.10])
def test_line_code_is_unrounded(spread):
    # I_SET goes as 67 + code, so the line meets 2 mA at 83 / (1 + spread) - 67
    result = trim(dac(spread))
    assert result.line_code == pytest.approx(83 / (1 + spread) - 67, abs=1e-9)


def test_line_code_is_unclamped():
    low, high = trim(dac(0.30)), trim(dac(-0.25))
    assert low.code == 0 and low.line_code == pytest.approx(83 / 1.30 - 67)
    assert high.code == 31 and high.line_code == pytest.approx(83 / 0.75 - 67)
    assert low.line_code < 0 < 31 < high.line_code


def test_line_code_missing_reading_fails():
    with pytest.raises(TrimError):
        line_code({4: 1.7, 28: 2.3})
    with pytest.raises(TrimError):
        line_code({4: 1.7, 16: None, 28: 2.3})
