import numpy as np
import pytest

from flexsteer import measure
from flexsteer.measure import MeasureError

LSB = measure.LSB_A


def ideal_bits():
    return [LSB * 2 ** k for k in range(10)]


def test_ideal_curve_is_linear():
    assert measure.dnl_inl(measure.transfer_curve(ideal_bits())) == pytest.approx((0, 0), abs=1e-9)


def test_msb_error_gives_known_dnl():
    bits = ideal_bits()
    bits[9] += 0.5 * LSB
    dnl, inl = measure.dnl_inl(measure.transfer_curve(bits))
    # endpoint gain absorbs a share: lsb' = lsb (1 + 0.5/1023)
    lsb = 1 + 0.5 / 1023
    assert dnl == pytest.approx(abs((512 + 0.5 - 511) / lsb - 1), rel=1e-6)
    assert inl == pytest.approx((512.5 / lsb - 512), rel=1e-6)
    assert dnl == pytest.approx(0.5, abs=0.01)


def test_dnl_sign_both_orders():
    high, low = ideal_bits(), ideal_bits()
    high[9] += 0.3 * LSB
    low[9] -= 0.3 * LSB
    assert measure.dnl_inl(measure.transfer_curve(high))[0] == pytest.approx(0.3, abs=0.01)
    assert measure.dnl_inl(measure.transfer_curve(low))[0] == pytest.approx(0.3, abs=0.01)


def test_linearity_from_units_uses_table():
    master = [32 * LSB] * 32
    slave = [LSB] * 32
    master[19] += 0.4 * LSB  # the single bit 5 unit
    dnl, _ = measure.linearity(master, slave)
    assert dnl == pytest.approx(0.4, abs=0.01)


def test_decreasing_curve_fails():
    with pytest.raises(MeasureError):
        measure.dnl_inl(-measure.transfer_curve(ideal_bits()))


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        measure.linearity([LSB] * 31, [LSB] * 32)
    with pytest.raises(MeasureError):
        measure.dnl_inl([float("nan")] * 1024)


def test_code_error_endpoint_and_sign():
    codes = np.array([0, 1023, 512, 100, 900])
    volts = (codes - 511.5) * measure.LSB_V
    volts[2] += 0.6 * measure.LSB_V
    error, rule = measure.code_error(codes, volts)
    assert rule == "endpoint" and error == pytest.approx(0.6, abs=1e-6)
    # reversed output: every code lies on a line of negative slope
    error, rule = measure.code_error(codes, -(codes - 511.5) * measure.LSB_V)
    assert rule == "nominal" and error > 500


def test_code_error_gross_gain_uses_nominal():
    codes = np.array([0, 1023, 300])
    error, rule = measure.code_error(codes, 2 * (codes - 511.5) * measure.LSB_V)
    assert rule == "nominal" and error == pytest.approx(511.5, rel=1e-6)
    error, rule = measure.code_error(codes, 1.2 * (codes - 511.5) * measure.LSB_V)
    assert rule == "endpoint" and error == pytest.approx(0, abs=1e-9)


def test_code_error_needs_endpoints():
    with pytest.raises(MeasureError):
        measure.code_error([0, 5, 7], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.code_error([0, 1023, 5], [0.0, float("nan"), 1.0])


def single_pole(t, t0, tau, before, after):
    return before + (after - before) * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))


def test_settling_known_answer():
    t = np.linspace(0, 20e-9, 20001)
    v = single_pole(t, 1e-9, 0.5e-9, 0.0, 1.0)
    # ln(1/0.001) tau after the start
    expected = 0.5e-9 * np.log(1000)
    assert measure.settling_time(t, v, 1e-9, 1.0, 1e-3) == pytest.approx(expected, rel=1e-3)


def test_settling_falling_edge_and_band():
    t = np.linspace(0, 20e-9, 20001)
    v = single_pole(t, 2e-9, 1e-9, 1.0, 0.0)
    tight = measure.settling_time(t, v, 0, 0.0, 1e-3)
    loose = measure.settling_time(t, v, 0, 0.0, 2e-3)
    assert tight == pytest.approx(2e-9 + 1e-9 * np.log(1000), rel=1e-3)
    assert tight - loose == pytest.approx(1e-9 * np.log(2), rel=1e-2)


def test_unsettled_record_fails():
    t = np.linspace(0, 5e-9, 501)
    with pytest.raises(MeasureError):
        measure.settling_time(t, single_pole(t, 0, 5e-9, 0, 1), 0, 1.0, 1e-3)


def test_glitch_known_area_and_sign():
    t = np.linspace(0, 20e-9, 40001)
    clean = single_pole(t, 2e-9, 0.4e-9, 0.0, 1e-3)
    assert measure.glitch_area(t, clean, 1e-9, 2e-9, 0.0, 1e-3, 0.4e-9) == pytest.approx(0, abs=1e-16)
    # a 10 mV by 0.5 ns rectangle is 5 pV-s
    bump = clean + np.where((t > 3e-9) & (t < 3.5e-9), 10e-3, 0.0)
    assert measure.glitch_area(t, bump, 1e-9, 2e-9, 0.0, 1e-3, 0.4e-9) == pytest.approx(5e-12, rel=0.01)
    dip = clean - np.where((t > 3e-9) & (t < 3.5e-9), 10e-3, 0.0)
    assert measure.glitch_area(t, dip, 1e-9, 2e-9, 0.0, 1e-3, 0.4e-9) == pytest.approx(-5e-12, rel=0.01)


def test_glitch_late_step_counts():
    t = np.linspace(0, 20e-9, 40001)
    late = single_pole(t, 3e-9, 0.4e-9, 0.0, 1e-3)
    area = measure.glitch_area(t, late, 1e-9, 2e-9, 0.0, 1e-3, 0.4e-9)
    assert area == pytest.approx(-1e-3 * 1e-9, rel=0.01)


def test_glitch_short_record_fails():
    t = np.linspace(0, 5e-9, 501)
    with pytest.raises(MeasureError):
        measure.glitch_area(t, t * 0, 1e-9, 2e-9, 0, 1e-3, 0.4e-9)


def test_read_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    t, a, b = measure.read_columns(path, 2)
    assert list(a) == [1, 3] and list(b) == [2, 4]
    with pytest.raises(MeasureError):
        measure.read_columns(path, 3)
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "missing.txt", 1)


def test_dead_bias():
    assert measure.is_dead(0.6, 2.0) and measure.is_dead(float("nan"), 2.0)
    assert not measure.is_dead(2.1, 2.0)


def test_crossing_skews_known_answer():
    rising = [False] * 9 + [True]
    # bits 0 to 8 fall at 500 ps and rise at 480 ps, bit 9 rises at 540 and falls at 510
    first = [10e-9 + 500e-12] * 9 + [10e-9 + 540e-12]
    second = [30e-9 + 480e-12] * 9 + [30e-9 + 510e-12]
    load, direction = measure.crossing_skews(first, second, 10e-9, 30e-9, rising)
    assert load == pytest.approx(35e-12, abs=1e-15)
    assert direction == pytest.approx(30e-12, abs=1e-15)


def test_crossing_skews_sign_and_order():
    rising = [True, False]
    late_rise = measure.crossing_skews([0.6e-9, 0.5e-9], [0.5e-9, 0.5e-9], 0, 0, rising)
    early_rise = measure.crossing_skews([0.5e-9, 0.6e-9], [0.5e-9, 0.5e-9], 0, 0, rising)
    assert late_rise == pytest.approx((50e-12, 100e-12))
    assert early_rise == pytest.approx((50e-12, -100e-12))
    # the worst bit is found wherever it stands
    swapped = measure.crossing_skews([0.5e-9, 0.6e-9], [0.5e-9, 0.5e-9], 0, 0, rising[::-1])
    assert swapped == pytest.approx((50e-12, 100e-12))


def test_crossing_skews_garbled_fails():
    with pytest.raises(MeasureError):
        measure.crossing_skews([1e-9] * 10, [1e-9] * 9, 0, 0, [True] * 10)
    with pytest.raises(MeasureError):
        measure.crossing_skews([1e-9, float("nan")], [1e-9, 1e-9], 0, 0, [True, False])
    with pytest.raises(MeasureError):
        measure.crossing_skews([1e-9, 1e-9], [1e-9, 1e-9], 2e-9, 0, [True, False])
