"""Figures of merit from simulated currents and waveforms."""

import math

import numpy as np

from .assignment import bit_weights, read_table

CODES = 1024
FULL_SCALE_A = 2.0e-3
LSB_A = FULL_SCALE_A / (CODES - 1)
LOAD_OHM = 200.0
LSB_V = 2 * LSB_A * LOAD_OHM


class MeasureError(ValueError):
    pass


def finite(values, name, count=None, error=MeasureError):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or (count is not None and array.size != count):
        raise error(f"{name}: expected {count or 'a vector of'} values, got shape {array.shape}")
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise error(f"{name}: missing or non-finite values")
    return array


def transfer_curve(bits):
    """Output current of every code from the ten bit currents."""
    bits = finite(bits, "bit currents", 10)
    codes = np.arange(CODES)
    return ((codes[:, None] >> np.arange(10)) & 1) @ bits


def endpoint_inl(codes, values):
    """Endpoint INL in LSB at the given codes, which must include 0 and 1023."""
    codes = np.asarray(codes, dtype=int)
    values = finite(values, "output values", codes.size)
    if codes.ndim != 1 or np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError("codes must be a vector within 0..1023")
    ends = [np.nonzero(codes == end)[0] for end in (0, CODES - 1)]
    if not all(end.size == 1 for end in ends):
        raise MeasureError("codes 0 and 1023 must each appear once")
    low, high = values[ends[0][0]], values[ends[1][0]]
    lsb = (high - low) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError("transfer curve is not increasing end to end")
    return (values - low) / lsb - codes


def linearity_curves(curve):
    """DNL of each step (1023 values) and endpoint INL of each code, in LSB."""
    curve = finite(curve, "transfer curve", CODES)
    inl = endpoint_inl(np.arange(CODES), curve)
    return np.diff(inl), inl


def dnl_inl(curve):
    """Worst |DNL| and |endpoint INL| in LSB of a 1024-point transfer curve."""
    dnl, inl = linearity_curves(curve)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def linearity(master_currents, slave_currents, table=None):
    master = finite(master_currents, "unit currents", 32)
    slave = finite(slave_currents, "sub-unit currents", 32)
    return dnl_inl(transfer_curve(bit_weights(master, slave, table or read_table())))


def code_error(codes, volts, lsb_volts=LSB_V, gain_window=0.25):
    """Worst sampled code error in LSB.

    volts is V(IOUTN) - V(IOUTP), which rises with the code. The line runs
    through the samples at codes 0 and 1023, unless that gain has the wrong
    sign or is more than gain_window off nominal, when the nominal line
    (code - 511.5) x lsb_volts is used instead.
    """
    codes = np.asarray(codes, dtype=int)
    volts = finite(volts, "output samples", codes.size)
    if codes.ndim != 1 or codes.size < 3:
        raise MeasureError("need at least three sampled codes")
    if np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError("code outside 0..1023")
    if not (np.any(codes == 0) and np.any(codes == CODES - 1)):
        raise MeasureError("codes 0 and 1023 must both be sampled")
    low = volts[codes == 0].mean()
    high = volts[codes == CODES - 1].mean()
    gain = (high - low) / (CODES - 1)
    if gain <= 0 or abs(gain / lsb_volts - 1.0) > gain_window:
        line = (codes - (CODES - 1) / 2.0) * lsb_volts
        errors = (volts - line) / lsb_volts
        rule = "nominal"
    else:
        line = low + codes * gain
        errors = (volts - line) / gain
        rule = "endpoint"
    return float(np.max(np.abs(errors))), rule


def _waveform(times, values):
    times = finite(times, "time")
    values = finite(values, "waveform", times.size)
    if np.any(np.diff(times) < 0):
        raise MeasureError("time is not increasing")
    return times, values


def settling_time(times, values, edge, final, band):
    """Time from edge to the last exit from final +- band."""
    times, values = _waveform(times, values)
    if band <= 0:
        raise MeasureError("band must be positive")
    after = times >= edge
    if after.sum() < 2:
        raise MeasureError("waveform ends before the edge")
    outside = np.abs(values[after] - final) > band
    if outside[-1]:
        raise MeasureError("waveform has not settled by the end of the record")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    t = times[after]
    v = np.abs(values[after] - final) - band
    # interpolate the crossing back into the band
    t_cross = t[last] + (t[last + 1] - t[last]) * v[last] / (v[last] - v[last + 1])
    return float(t_cross - edge)


def glitch_area(times, values, edge, start, before, after, tau, window=10e-9):
    """Net area of values less an ideal single-pole step, over window from edge.

    The ideal step goes from before to after with time constant tau,
    starting at start (the switches' crossing).
    """
    times, values = _waveform(times, values)
    if tau <= 0 or window <= 0:
        raise MeasureError("tau and window must be positive")
    if times[0] > edge or times[-1] < edge + window:
        raise MeasureError("record does not cover the glitch window")
    grid = np.linspace(edge, edge + window, 4001)
    actual = np.interp(grid, times, values)
    age = np.clip(grid - start, 0.0, None)
    ideal = before + (after - before) * (1.0 - np.exp(-age / tau))
    return float(np.trapezoid(actual - ideal, grid))


def crossing_skews(first, second, first_edge, second_edge, rising_first):
    """Load skew and edge-direction skew of the switch-gate crossings.

    first and second hold each bit's crossing time after the clock edges
    first_edge and second_edge, where every bit toggles once each way, and
    rising_first[bit] is true where the bit goes 0 to 1 at the first edge.
    The load skew is the spread over the bits of the mean of the two delays.
    The edge-direction skew is the largest |0 to 1 delay - 1 to 0 delay| of
    one bit, with the signed value of that bit (positive where 0 to 1 is later).
    """
    first = finite(first, "first crossings") - first_edge
    second = finite(second, "second crossings", first.size) - second_edge
    rising = np.asarray(rising_first, dtype=bool)
    if rising.shape != first.shape:
        raise MeasureError("rising_first must name every bit")
    if np.any(first < 0) or np.any(second < 0):
        raise MeasureError("a crossing comes before its clock edge")
    rise = np.where(rising, first, second)
    fall = np.where(rising, second, first)
    load = (rise + fall) / 2
    direction = rise - fall
    worst = int(np.argmax(np.abs(direction)))
    return float(load.max() - load.min()), float(direction[worst])


def read_columns(path, columns):
    """Read an ngspice wrdata file, keeping every second column (values)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def is_dead(current, nominal, window=0.30):
    return not (math.isfinite(current) and abs(current / nominal - 1.0) <= window)
