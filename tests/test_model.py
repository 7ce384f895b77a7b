import math

import numpy as np
import pytest

from flexsteer import model
from flexsteer.measure import CODES, LSB_A
from flexsteer.model import ModelError

SUPPLY = 1.8
LOAD = 200.0


def ideal(per_amp=0.0, unit_offsets=None, subunit_offsets=None):
    """Ideal array read at code 0 with both outputs at the supply."""
    units = np.full(32, 32 * LSB_A)
    subunits = np.full(32, LSB_A)
    for index, offset in (unit_offsets or {}).items():
        units[index] += offset * LSB_A
    for index, offset in (subunit_offsets or {}).items():
        subunits[index] += offset * LSB_A
    return model.sources(units, subunits, 0, (SUPPLY, SUPPLY), per_amp)


def test_perfect_array_has_no_error():
    _, dnl, inl = model.static_linearity(ideal(), SUPPLY)
    assert np.max(np.abs(dnl)) == pytest.approx(0, abs=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_bit5_unit_moves_dnl_and_inl_at_its_codes(offset):
    # unit 19 is the one bit 5 unit in the assignment table
    _, dnl, inl = model.static_linearity(ideal(unit_offsets={19: offset}), SUPPLY)
    lsb = (CODES - 1 + offset) / (CODES - 1)
    assert dnl[31] == pytest.approx((32 + offset - 31) / lsb - 1, abs=1e-9)
    assert dnl[63] == pytest.approx((64 - 32 - offset - 31) / lsb - 1, abs=1e-9)
    assert inl[32] == pytest.approx((32 + offset) / lsb - 32, abs=1e-9)
    assert inl[31] == pytest.approx(31 / lsb - 31, abs=1e-9)
    assert np.sign(dnl[31]) == np.sign(offset) and np.sign(inl[32]) == np.sign(offset)
    assert dnl[31] == pytest.approx(offset, abs=0.01)


def test_bit0_subunit_moves_odd_codes():
    # sub-unit 16 is the one bit 0 sub-unit
    _, dnl, inl = model.static_linearity(ideal(subunit_offsets={16: -0.5}), SUPPLY)
    assert dnl[0] == pytest.approx(-0.5, abs=0.01)
    assert dnl[1] == pytest.approx(+0.5, abs=0.01)
    assert inl[1] == pytest.approx(-0.5, abs=0.01)
    assert inl[2] == pytest.approx(0.0, abs=0.01)


def test_side_current_follows_its_load():
    per_amp = 1 / 50.0
    array = ideal(per_amp)
    codes = np.array([1, 100, 512, 1023])
    positive, negative = model.side_currents(array, codes, SUPPLY, LOAD)
    conductance = per_amp * LSB_A
    # read at the supply, every source loses g R I of its own current for each LSB on its side
    assert positive == pytest.approx(codes * LSB_A / (1 + codes * conductance * LOAD), rel=1e-12)
    assert negative == pytest.approx((1023 - codes) * LSB_A / (1 + (1023 - codes) * conductance * LOAD), rel=1e-12)


def test_output_resistance_bends_single_ended_inl_by_the_formula():
    # INL of one side peaks at N^2 R / (4 R_o) for an LSB source of output resistance R_o
    rout_lsb = 5e6 * 32
    array = ideal(1 / (rout_lsb * LSB_A))
    codes = np.arange(CODES)
    positive, _ = model.side_currents(array, codes, SUPPLY, LOAD)
    inl = (positive - positive[0]) / ((positive[-1] - positive[0]) / (CODES - 1)) - codes
    expected = (CODES - 1) ** 2 * LOAD / (4 * rout_lsb)
    assert np.argmax(inl) in (511, 512)
    assert inl.max() == pytest.approx(expected, rel=0.02)


def test_differential_output_cancels_the_even_bow():
    array = ideal(1 / (5e6 * 32 * LSB_A))
    _, _, inl = model.static_linearity(array, SUPPLY, LOAD)
    single = (CODES - 1) ** 2 * LOAD / (4 * 5e6 * 32)
    assert np.max(np.abs(inl)) < single / 20
    assert inl[256] == pytest.approx(-inl[767], abs=1e-6)


def test_source_read_on_the_other_side_is_corrected():
    per_amp = 1 / 30.0
    units = np.full(32, 32 * LSB_A)
    subunits = np.full(32, LSB_A)
    # at code 512 the bit 9 units were read on IOUTP at 1.6 V, the rest on IOUTN at 1.7 V
    array = model.sources(units, subunits, 512, (1.6, 1.7), per_amp)
    volts = dict(zip(array.bits, array.volts))
    assert volts[9] == 1.6 and volts[8] == 1.7 and volts[0] == 1.7
    positive, negative = model.side_currents(array, [512], SUPPLY, LOAD)
    drop = LOAD * positive[0]
    assert positive[0] == pytest.approx(16 * 32 * LSB_A * (1 + per_amp * (SUPPLY - drop - 1.6)), rel=1e-9)


def test_sources_reject_missing_currents():
    with pytest.raises(ModelError):
        model.sources([LSB_A] * 31, [LSB_A] * 32, 0, (SUPPLY, SUPPLY), 0.0)
    with pytest.raises(ModelError):
        model.sources([math.nan] * 32, [LSB_A] * 32, 0, (SUPPLY, SUPPLY), 0.0)
    with pytest.raises(ModelError):
        model.sources([LSB_A] * 32, [LSB_A] * 32, 0, (SUPPLY, SUPPLY), -1.0)


def test_step_fit_recovers_delay_and_tau():
    times = np.linspace(0, 6e-9, 600)
    volts = model.step_response(times, 0.4e-9, 0.45e-9, -0.4, 0.4)
    delay, tau = model.fit_step(times, volts, -0.4, 0.4)
    assert delay == pytest.approx(0.4e-9, rel=1e-3)
    assert tau == pytest.approx(0.45e-9, rel=1e-3)


def test_step_fit_of_a_flat_record_fails():
    times = np.linspace(0, 6e-9, 600)
    with pytest.raises(ModelError):
        model.fit_step(times, np.zeros_like(times), 0.0, 0.0)


def test_period_means_of_a_step_and_a_glitch():
    delay, tau, period = 0.5e-9, 0.4e-9, 10e-9
    codes = np.array([0, 1023, 1023, 511, 512, 511])
    levels = codes * 1.0
    means = model.period_means(levels, codes, delay, tau, 2e-12, -3e-12, period)
    share = (delay + tau * (1 - math.exp(-(period - delay) / tau))) / period
    assert means[1] == pytest.approx(1023 * (1 - share))
    assert means[2] == pytest.approx(1023)
    assert means[3] == pytest.approx(511 + 512 * share - 3e-12 / period)
    assert means[4] == pytest.approx(512 - share + 2e-12 / period)
    assert means[5] == pytest.approx(511 + share - 3e-12 / period)


def test_tone_is_coherent_and_full_scale():
    codes = model.tone_codes()
    assert codes.size == 8192 and codes.min() == 0 and codes.max() == 1023
    _, power = model.spectrum(codes.astype(float))
    assert np.argmax(power) == 401
    with pytest.raises(ModelError):
        model.tone_codes(cycles=400)


@pytest.mark.parametrize("level_dbc,order", [(-60.0, 3), (-72.0, 2)])
def test_sfdr_of_a_tone_with_one_harmonic(level_dbc, order):
    phase = 2 * np.pi * 401 * np.arange(8192) / 8192
    samples = np.sin(phase) + 10 ** (level_dbc / 20) * np.sin(order * phase + 0.3)
    _, power = model.spectrum(samples)
    assert model.sfdr_dbc(power) == pytest.approx(-level_dbc, abs=1e-6)
    assert model.snr_db(power) > 200


def test_snr_counts_analogue_noise():
    phase = 2 * np.pi * 401 * np.arange(8192) / 8192
    _, power = model.spectrum(0.4 * np.sin(phase))
    noise = 1e-4
    assert model.snr_db(power, noise_rms=noise) == pytest.approx(10 * math.log10(0.08 / noise ** 2), abs=1e-6)


def test_spectrum_without_its_tone_fails():
    phase = 2 * np.pi * 203 * np.arange(8192) / 8192
    _, power = model.spectrum(np.sin(phase))
    with pytest.raises(ModelError):
        model.sfdr_dbc(power)


def test_flat_noise_integrates_over_the_band():
    frequencies = np.logspace(2, 8, 61)
    density = np.full(frequencies.size, 5e-9)
    assert model.integrated_noise(frequencies, density) == pytest.approx(5e-9 * math.sqrt(50e6), rel=1e-9)


def test_short_or_garbled_noise_sweep_fails():
    frequencies = np.logspace(2, 7, 51)
    with pytest.raises(ModelError):
        model.integrated_noise(frequencies, np.full(51, 5e-9))
    with pytest.raises(ModelError):
        model.integrated_noise(np.logspace(2, 8, 61), np.full(60, 5e-9))
    with pytest.raises(ModelError):
        model.integrated_noise(np.logspace(2, 8, 61), np.full(61, math.nan))
