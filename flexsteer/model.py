"""Error and noise model of the DAC from one mismatch sample's simulated figures."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize, signal

from .assignment import read_table
from .measure import CODES, LOAD_OHM, finite, linearity_curves

SAMPLE_RATE = 100e6
PERIOD = 1 / SAMPLE_RATE
MIDSCALE = 512
TONE_SAMPLES = 8192
TONE_CYCLES = 401
NOISE_BAND = 50e6
HARMONICS = range(2, 10)


class ModelError(ValueError):
    pass


def _vector(values, name, count=None):
    return finite(values, name, count, ModelError)


@dataclass
class Sources:
    """The steered sources of one sample: units 1 to 31 and sub-units 1 to 31."""

    bits: np.ndarray
    currents: np.ndarray
    volts: np.ndarray
    conductances: np.ndarray


def sources(unit_currents, subunit_currents, stated_code, outputs, conductance_per_amp, table=None):
    """Sources from the probe currents read at stated_code.

    outputs holds V(IOUTP) and V(IOUTN) at stated_code, the voltage that each
    source saw when it was read. Every source gets the output conductance of
    a master unit with its switch, scaled by its own current.
    """
    master, slave = table or read_table()
    units = _vector(unit_currents, "unit currents", 32)
    subunits = _vector(subunit_currents, "sub-unit currents", 32)
    if not (math.isfinite(conductance_per_amp) and conductance_per_amp >= 0):
        raise ModelError(f"output conductance per ampere must be finite and not negative, got {conductance_per_amp}")
    if not 0 <= stated_code < CODES:
        raise ModelError(f"stated code {stated_code} is outside 0..1023")
    outputs = _vector(outputs, "output voltages at the stated code", 2)

    bits, currents = [], []
    for table_part, values in ((master, units), (slave, subunits)):
        for index, (bit, _) in sorted(table_part.items()):
            if bit.isdigit():
                bits.append(int(bit))
                currents.append(values[index])
    bits = np.array(bits)
    currents = np.array(currents)
    steered = ((stated_code >> bits) & 1).astype(bool)
    volts = np.where(steered, outputs[0], outputs[1])
    return Sources(bits, currents, volts, conductance_per_amp * currents)


def side_currents(array, codes, supply, load=LOAD_OHM):
    """Currents sunk by IOUTP and IOUTN at each code.

    A side sinks I = sum(I_j + g_j (V - V_j)) over the sources steered to it,
    and its load sets V = supply - R I, so
    I = (sum(I_j - g_j V_j) + G supply) / (1 + G R), with G = sum(g_j).
    """
    codes = np.asarray(codes, dtype=int)
    on = ((codes[:, None] >> array.bits[None, :]) & 1).astype(float)
    offset = array.currents - array.conductances * array.volts
    sides = []
    for steered in (on, 1.0 - on):
        conductance = steered @ array.conductances
        sides.append((steered @ offset + conductance * supply) / (1 + conductance * load))
    return sides[0], sides[1]


def transfer(array, codes, supply, load=LOAD_OHM):
    """Differential output V(IOUTN) - V(IOUTP) at each code."""
    positive, negative = side_currents(array, codes, supply, load)
    return load * (positive - negative)


def static_linearity(array, supply, load=LOAD_OHM):
    """Transfer curve, DNL of each step and endpoint INL of each code (LSB)."""
    curve = transfer(array, np.arange(CODES), supply, load)
    dnl, inl = linearity_curves(curve)
    return curve, dnl, inl


def step_response(times, delay, tau, before, after):
    """Single pole starting delay after the edge at time 0."""
    age = np.clip(np.asarray(times, dtype=float) - delay, 0.0, None)
    return before + (after - before) * (1.0 - np.exp(-age / tau))


def fit_step(times, volts, before, after):
    """Delay and time constant of the single pole that best fits a step.

    times run from the input edge. The fit works in nanoseconds to keep the
    solver's steps well scaled.
    """
    times = _vector(times, "step time")
    volts = _vector(volts, "step waveform", times.size)
    if times.size < 20 or np.any(np.diff(times) <= 0):
        raise ModelError("step record is too short or its time is not increasing")
    if not (math.isfinite(before) and math.isfinite(after)) or after == before:
        raise ModelError("step needs two distinct finite end levels")
    nanoseconds = times * 1e9

    def shape(t, delay, tau):
        return step_response(t, delay, tau, before, after)

    # start from half the record's 50% crossing and the nominal load pole
    halfway = nanoseconds[np.argmax((volts - before) / (after - before) >= 0.5)]
    guess = (max(halfway / 2, 0.01), LOAD_OHM * 2e-12 * 1e9)
    try:
        (delay, tau), _ = optimize.curve_fit(
            shape, nanoseconds, volts, p0=guess, bounds=([0.0, 1e-3], [nanoseconds[-1], nanoseconds[-1]])
        )
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"single-pole fit of the step failed: {error}") from error
    return delay * 1e-9, tau * 1e-9


def period_means(levels, codes, delay, tau, glitch_up, glitch_down, period=PERIOD):
    """Mean output over each period of a repeating code sequence.

    Each transition follows the single pole after its delay, so a period
    keeps the share (delay + tau (1 - exp(-(T - delay) / tau))) / T of the
    previous level. A transition across midscale adds its glitch area
    (glitch_up into code 512 and above, glitch_down out of it) over the period.
    """
    levels = _vector(levels, "sequence levels")
    codes = np.asarray(codes, dtype=int)
    if codes.shape != levels.shape:
        raise ModelError("one code is needed for each level")
    if not (0 <= delay and 0 < tau and delay + 10 * tau < period):
        raise ModelError(f"delay {delay:.3e} s and tau {tau:.3e} s do not settle within a period")
    share = (delay + tau * (1 - math.exp(-(period - delay) / tau))) / period
    means = levels - (levels - np.roll(levels, 1)) * share
    upper = codes >= MIDSCALE
    was_upper = np.roll(upper, 1)
    means += (glitch_up * (upper & ~was_upper) + glitch_down * (~upper & was_upper)) / period
    return means


def tone_codes(cycles=TONE_CYCLES, samples=TONE_SAMPLES):
    """A full-scale coherent sine; an odd cycle count visits every phase once."""
    if cycles % 2 == 0 or not 0 < cycles < samples // 2:
        raise ModelError(f"{cycles} cycles of {samples} samples is not a coherent tone")
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.round((CODES - 1) / 2 * (1 + np.sin(phase))).astype(int)


def spectrum(samples, rate=SAMPLE_RATE):
    """One-sided power of each bin (V^2), with no window since the tone is coherent."""
    samples = _vector(samples, "output samples")
    return signal.periodogram(samples, fs=rate, window="boxcar", detrend="constant", scaling="spectrum")


def _fundamental(power, cycles):
    if not 0 < cycles < power.size - 1:
        raise ModelError(f"tone bin {cycles} is outside the spectrum")
    others = power.copy()
    others[[0, cycles]] = 0.0
    if power[cycles] <= 0 or others.max() >= power[cycles]:
        raise ModelError(f"bin {cycles} is not the largest tone of the spectrum")
    return others


def sfdr_dbc(power, cycles=TONE_CYCLES):
    """Fundamental over the largest other bin, DC left out."""
    power = _vector(power, "spectrum")
    others = _fundamental(power, cycles)
    return float(10 * math.log10(power[cycles] / others.max()))


def harmonic_bins(cycles, samples):
    bins = set()
    for order in HARMONICS:
        folded = (order * cycles) % samples
        bins.add(min(folded, samples - folded))
    return sorted(bins)


def snr_db(power, cycles=TONE_CYCLES, noise_rms=0.0):
    """Fundamental over every bin but DC and harmonics 2 to 9, plus the analogue noise."""
    power = _vector(power, "spectrum")
    others = _fundamental(power, cycles)
    others[harmonic_bins(cycles, 2 * (power.size - 1))] = 0.0
    return float(10 * math.log10(power[cycles] / (others.sum() + noise_rms ** 2)))


def spectrum_dbc(power, cycles=TONE_CYCLES, floor_dbc=-300.0):
    power = _vector(power, "spectrum")
    relative = np.maximum(power / power[cycles], 10 ** (floor_dbc / 10))
    return 10 * np.log10(relative)


def integrated_noise(frequencies, density, band=NOISE_BAND):
    """RMS output noise over 0 to band from a .noise density in V/sqrt(Hz).

    Below the first simulated point the density is held at its first value.
    """
    frequencies = _vector(frequencies, "noise frequencies")
    density = _vector(density, "noise density", frequencies.size)
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0 or np.any(density < 0):
        raise ModelError("noise sweep must rise from above 0 Hz with a density of 0 or more")
    if frequencies[-1] < band * (1 - 1e-6):
        raise ModelError(f"noise sweep ends at {frequencies[-1]:.4g} Hz, short of {band:.4g} Hz")
    inside = frequencies < band
    grid = np.concatenate(([0.0], frequencies[inside], [band]))
    power = density ** 2
    power = np.concatenate(([power[0]], power[inside], [np.interp(band, frequencies, power)]))
    return float(math.sqrt(integrate.trapezoid(power, grid)))
