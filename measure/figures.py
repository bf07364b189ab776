import numpy as np

FRAME = 256e-6  # one refresh period at 1 MHz


def _check_record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be one-dimensional and of equal length")
    if len(time) < 2:
        raise ValueError("record has fewer than two points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, values


def _check_window(time, start, end):
    if not start < end:
        raise ValueError(f"empty window {start:.6g} to {end:.6g} s")
    if start < time[0] or end > time[-1]:
        raise ValueError(f"window {start:.6g} to {end:.6g} s is outside the record "
                         f"({time[0]:.6g} to {time[-1]:.6g} s)")


def _window(time, values, start, end):
    """Samples inside [start, end], with both ends interpolated."""
    _check_window(time, start, end)
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, values)
    return (np.concatenate(([start], time[inside], [end])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def _integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


# SUPPLY CURRENT
def iavg(time, current, t0, window=FRAME):
    """Average of current over [t0, t0 + window], trapezoidal over a non-uniform step."""
    time, current = _check_record(time, current)
    t_window, i_window = _window(time, current, t0, t0 + window)
    return _integral(t_window, i_window) / window


# HOLD NODE
def droop_slope(time, voltage, start, end):
    """Least-squares slope in V/s of voltage over [start, end].

    Every sample is weighted by the time it stands for, so a cluster of short
    steps (around an edge) does not pull the fit.
    """
    time, voltage = _check_record(time, voltage)
    t_window, v_window = _window(time, voltage, start, end)
    if len(t_window) < 3:
        raise ValueError(f"too few samples between {start:.6g} and {end:.6g} s for a fit")
    steps = np.diff(t_window)
    weights = np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2
    t_mean = np.sum(weights * t_window) / np.sum(weights)
    v_mean = np.sum(weights * v_window) / np.sum(weights)
    spread = np.sum(weights * (t_window - t_mean) ** 2)
    return float(np.sum(weights * (t_window - t_mean) * (v_window - v_mean)) / spread)


def falling_edge(time, signal, after=None):
    """Time at which signal first falls through half its high level after 'after'."""
    return _edge(time, signal, after, falling=True)


def rising_edge(time, signal, after=None):
    """Time at which signal first rises through half its high level after 'after'."""
    return _edge(time, signal, after, falling=False)


def _edge(time, signal, after, falling):
    time, signal = _check_record(time, signal)
    threshold = 0.5 * np.max(signal)
    if threshold <= 0:
        raise ValueError("signal never goes high")
    start = time[0] if after is None else after
    high = signal >= threshold
    if falling:
        edges = np.nonzero(high[:-1] & ~high[1:] & (time[1:] > start))[0]
    else:
        edges = np.nonzero(~high[:-1] & high[1:] & (time[1:] > start))[0]
    for k in edges:
        crossing = time[k] + (signal[k] - threshold) / (signal[k] - signal[k + 1]) * (time[k + 1] - time[k])
        if crossing > start:
            return float(crossing)
    kind = "falling" if falling else "rising"
    raise ValueError(f"no {kind} edge after {start:.6g} s")


def pedestal(time, voltage, s2_open, slope, delay=5e-6, before=20e-9):
    """Held minus live voltage across S2 opening, corrected for the droop.

    live is taken 'before' ahead of the phi_in edge and held 'delay' after it,
    and slope (V/s) times the time between them is removed.
    """
    time, voltage = _check_record(time, voltage)
    t_live = s2_open - before
    t_held = s2_open + delay
    _check_window(time, t_live, t_held)
    live, held = np.interp([t_live, t_held], time, voltage)
    return float(held - live - slope * (t_held - t_live))


# SETTLING
class NotSettled(ValueError):
    """The record is outside the band at the end of its window."""


def settle_time(time, values, t_edge, band, final=None, relative=False, t_end=None):
    """Time from t_edge until values enter and stay within band of final.

    final defaults to the last sample (of the window, when t_end is given). A
    relative band is a fraction of |final|.
    """
    time, values = _check_record(time, values)
    end = time[-1] if t_end is None else t_end
    t_window, v_window = _window(time, values, t_edge, end)
    if final is None:
        final = v_window[-1]
    if not np.isfinite(final):
        raise ValueError("final value is not finite")
    limit = band * abs(final) if relative else band
    if not limit > 0:
        raise ValueError("band must be positive")

    error = v_window - final
    outside = np.nonzero(np.abs(error) > limit)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(error) - 1:
        raise NotSettled(f"not within the band at {end:.6g} s")
    boundary = np.sign(error[k]) * limit
    fraction = (error[k] - boundary) / (error[k] - error[k + 1])
    return float(t_window[k] + fraction * (t_window[k + 1] - t_window[k]) - t_edge)


def overshoot(time, values, t_edge, t_end=None):
    """Peak after t_edge above the window's last value, as a fraction of that value."""
    time, values = _check_record(time, values)
    end = time[-1] if t_end is None else t_end
    _, v_window = _window(time, values, t_edge, end)
    final = v_window[-1]
    if not final > 0:
        raise ValueError("final value is not positive")
    return float(max(np.max(v_window) - final, 0.0) / final)


# TEMPERATURE COEFFICIENT
def tc_box(temperature, voltage):
    """Box-method temperature coefficient in ppm/C."""
    temperature = np.asarray(temperature, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if temperature.ndim != 1 or temperature.shape != voltage.shape or len(temperature) < 2:
        raise ValueError("need at least two (temperature, voltage) pairs")
    if not np.all(np.isfinite(temperature)) or not np.all(np.isfinite(voltage)):
        raise ValueError("temperature or voltage holds NaN or infinite values")
    span = np.max(temperature) - np.min(temperature)
    if span <= 0:
        raise ValueError("temperatures do not span a range")
    mean = np.mean(voltage)
    if mean == 0:
        raise ValueError("mean voltage is zero")
    return float((np.max(voltage) - np.min(voltage)) / (abs(mean) * span) * 1e6)


# STABILITY
def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection at one break.

    voltage_ratio is -v(driver side)/v(load side) with the series source driven, and
    current_ratio is i(into driver side)/i(into load side) with the shunt source driven.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop_gain):
    """Smallest phase margin in degrees over every unity crossing of a broken loop.

    loop_gain is the complex return ratio whose phase starts near 0 at low
    frequency, and the margin at a crossing is 180 plus its phase there. Gain and
    phase are interpolated against log frequency. Returns (margin, crossing frequency).
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    frequency, loop_gain = _check_record(frequency, loop_gain)
    if frequency[0] <= 0:
        raise ValueError("frequencies must be positive")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")
    log_gain = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_frequency = np.log10(frequency)

    crossings = np.union1d(np.nonzero(log_gain[:-1] * log_gain[1:] < 0)[0], np.nonzero(log_gain == 0)[0])
    if len(crossings) == 0:
        raise ValueError(f"loop gain never crosses 1 between {frequency[0]:.3g} and {frequency[-1]:.3g} Hz")

    margins = []
    for k in crossings:
        if log_gain[k] == 0 or k == len(log_gain) - 1:
            fraction = 0.0
        else:
            fraction = log_gain[k] / (log_gain[k] - log_gain[k + 1])
        j = min(k + 1, len(log_gain) - 1)
        at_phase = phase[k] + fraction * (phase[j] - phase[k])
        at_frequency = 10 ** (log_frequency[k] + fraction * (log_frequency[j] - log_frequency[k]))
        margins.append((180.0 + at_phase, at_frequency))
    margin, crossing = min(margins)
    return float(margin), float(crossing)
