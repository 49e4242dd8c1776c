"""RF figures computed from ngspice results."""

import math
import re

import numpy as np
from scipy.interpolate import CubicSpline

REFERENCE_KELVIN = 290.0


class MeasurementError(ValueError):
    """A figure cannot be computed from the data given."""


class PortOrderError(MeasurementError):
    """The network runs backwards, its ports are likely swapped."""


# stability

def _two_port(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"expected an (N, 2, 2) array of S-parameters, got shape {s.shape}")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("non-finite S-parameters")
    return s


def mu(s):
    """Edwards-Sinsky stability factor seen from port 1, one value a frequency."""
    s = _two_port(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mu_prime(s):
    """Edwards-Sinsky stability factor seen from port 2."""
    s = _two_port(s)
    return mu(s[:, ::-1, ::-1])


# band search

# a band edge counts as a sweep point within this share of its frequency
EDGE_TOLERANCE = 1e-6


def band_worst(freq, values, fmin, fmax, kind):
    """Worst value within fmin <= f <= fmax, as (value, frequency).

    Both edges must be points of the sweep, because a response that falls
    towards an edge is worst at the edge itself.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.shape != values.shape:
        raise MeasurementError(f"{freq.size} frequencies but {values.size} values")
    if kind not in ("min", "max"):
        raise MeasurementError(f"kind must be 'min' or 'max', not {kind!r}")

    inside = band_points(freq, fmin, fmax)
    if not np.all(np.isfinite(values[inside])):
        raise MeasurementError(f"non-finite value between {fmin:g} and {fmax:g} Hz")

    pick = np.argmin(values[inside]) if kind == "min" else np.argmax(values[inside])
    index = inside[pick]
    return float(values[index]), float(freq[index])


def band_points(freq, fmin, fmax):
    """Indices of the sweep points from fmin to fmax, both of which must be points."""
    freq = np.asarray(freq, dtype=float)
    low, high = fmin * (1 - EDGE_TOLERANCE), fmax * (1 + EDGE_TOLERANCE)
    inside = np.flatnonzero((freq >= low) & (freq <= high))
    if inside.size == 0:
        raise MeasurementError(f"no point between {fmin:g} and {fmax:g} Hz")
    for edge in (fmin, fmax):
        if not np.any(np.abs(freq[inside] - edge) <= EDGE_TOLERANCE * edge):
            raise MeasurementError(f"the sweep has no point at the band edge {edge:g} Hz")
    return inside


def band_spread(freq, values, fmin, fmax):
    """Highest less lowest value within fmin <= f <= fmax, edges held as points."""
    return band_worst(freq, values, fmin, fmax, "max")[0] - band_worst(freq, values, fmin, fmax, "min")[0]


def covers(freq, fmin, fmax):
    """Raise unless the sweep reaches from fmin to fmax."""
    freq = np.asarray(freq, dtype=float)
    if freq.size == 0 or freq.min() > fmin or freq.max() < fmax:
        low, high = (freq.min(), freq.max()) if freq.size else (math.nan, math.nan)
        raise MeasurementError(
            f"sweep spans {low:g} to {high:g} Hz and does not cover {fmin:g} to {fmax:g} Hz")


def grid_point(freq, f0):
    """Index of the sweep point at f0, which must be a point of the sweep."""
    freq = np.asarray(freq, dtype=float)
    hits = np.flatnonzero(np.abs(freq - f0) <= EDGE_TOLERANCE * abs(f0))
    if hits.size == 0:
        raise MeasurementError(f"the sweep has no point at {f0:g} Hz")
    return int(hits[0])


def value_on_grid(freq, values, f0):
    """Value at the sweep point f0, never interpolated."""
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(freq):
        raise MeasurementError(f"{np.size(freq)} frequencies but {values.size} values")
    value = float(values[grid_point(freq, f0)])
    if not math.isfinite(value):
        raise MeasurementError(f"non-finite value at {f0:g} Hz")
    return value


def value_at(freq, values, f0):
    """Linear interpolation of a real quantity at f0, inside the sweep only."""
    freq = np.asarray(freq, dtype=float)
    covers(freq, f0, f0)
    return float(np.interp(f0, freq, np.asarray(values, dtype=float)))


def db20(values):
    magnitude = np.abs(values)
    if np.any(magnitude <= 0):
        raise MeasurementError("zero magnitude has no decibel value")
    return 20 * np.log10(magnitude)


def check_forward(network, f0):
    """Raise PortOrderError unless |S21| exceeds |S12| at f0."""
    freq = network.f
    s21 = value_at(freq, np.abs(network.s[:, 1, 0]), f0)
    s12 = value_at(freq, np.abs(network.s[:, 0, 1]), f0)
    if not s21 > s12:
        raise PortOrderError(
            f"|S21| = {s21:.4g} does not exceed |S12| = {s12:.4g} at {f0:g} Hz, "
            "the ports look swapped")


# group delay

# unwrapping needs the phase to move by well under half a turn from point to point
PHASE_STEP_LIMIT = np.pi / 2


def group_delay_s(freq, s21):
    """Group delay at every point of a sweep, from the unwrapped phase of S21."""
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if freq.shape != s21.shape or freq.ndim != 1:
        raise MeasurementError("frequencies and S21 must be one-dimensional and of equal length")
    if freq.size < 3:
        raise MeasurementError(f"{freq.size} frequencies, at least 3 needed for a group delay")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(s21))):
        raise MeasurementError("non-finite frequency or S21")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies do not rise from point to point")
    if np.any(s21 == 0):
        raise MeasurementError("S21 of zero has no phase")

    phase = np.unwrap(np.angle(s21))
    step = np.abs(np.diff(phase)).max()
    if step > PHASE_STEP_LIMIT:
        raise MeasurementError(
            f"the phase of S21 moves {step:.3g} rad between points, too coarse a sweep to unwrap")
    return -np.gradient(phase, 2 * np.pi * freq, edge_order=2)


def channel_delay(freq, delay, centre, width):
    """Group delay at a channel's centre and its highest less lowest value across the channel.

    The centre and both edges must be points of the sweep.
    """
    delay = np.asarray(delay, dtype=float)
    if delay.shape != np.shape(freq):
        raise MeasurementError(f"{np.size(freq)} frequencies but {delay.size} delays")
    at_centre = value_on_grid(freq, delay, centre)
    inside = band_points(freq, centre - width / 2, centre + width / 2)
    if not np.all(np.isfinite(delay[inside])):
        raise MeasurementError(f"non-finite group delay in the channel about {centre:g} Hz")
    return at_centre, float(np.ptp(delay[inside]))


# noise

def noise_figure_db(total, source, temp_c):
    """Noise figure from output noise densities (V/sqrt(Hz)) of a .noise run.

    ngspice runs the source resistor at the circuit temperature, so its
    noise power is scaled to the 290 K of the noise figure definition.
    """
    total = np.asarray(total, dtype=float)
    source = np.asarray(source, dtype=float)
    kelvin = float(temp_c) + 273.15
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(source)) and math.isfinite(kelvin)):
        raise MeasurementError("non-finite noise density or temperature")
    if np.any(total <= 0) or np.any(source <= 0) or kelvin <= 0:
        raise MeasurementError("noise densities and absolute temperature must be positive")
    if np.any(source > total):
        raise MeasurementError("source noise exceeds the total output noise")

    reference = source ** 2 * REFERENCE_KELVIN / kelvin
    factor = (total ** 2 - source ** 2 + reference) / reference
    result = 10 * np.log10(factor)
    return float(result) if result.ndim == 0 else result


def noise_contributions(table, top, row=0):
    """The top device contributions as (device, share of output noise power).

    A device total is an onoise_<device> vector that has parts of its own
    (onoise_<device>_thermal, onoise.<device>.id and the like).  The totals must add up to
    onoise_spectrum, which catches parts taken for devices and the reverse.
    """
    if "onoise_spectrum" not in table:
        raise MeasurementError("no onoise_spectrum vector")
    # resistors read onoise_r1 with onoise_r1_thermal, transistors onoise.m.x1.m0 with onoise.m.x1.m0.id
    names = [name for name in table
             if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"]
    devices = [name for name in names
               if any(other.startswith((name + "_", name + ".")) for other in names)]
    if not devices:
        raise MeasurementError("no per-device noise vectors (give .noise a points-per-summary value)")

    total = float(np.real(table["onoise_spectrum"][row])) ** 2
    if not total > 0:
        raise MeasurementError("total output noise is not positive")
    shares = {name[len("onoise_"):]: float(np.real(table[name][row])) ** 2 / total for name in devices}
    if abs(sum(shares.values()) - 1) > 0.01:
        raise MeasurementError(
            f"device contributions add up to {100 * sum(shares.values()):.2f} % of the output noise")

    ranked = sorted(shares.items(), key=lambda item: item[1], reverse=True)
    return ranked[:top]


def figure_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


# large signal

# transient records

# the fewest samples through which the spline is a true cubic
RECORD_SAMPLES = 4


def transient_record(time, values):
    """Time and values of a transient record as float arrays, refused unless fit to resample."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError("time and values must be one-dimensional and of equal length")
    if time.size < RECORD_SAMPLES:
        raise MeasurementError(
            f"{time.size} samples in the transient record, at least {RECORD_SAMPLES} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("non-finite sample in the transient record")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise from sample to sample")
    return time, values


def resample(time, values, start, step, count):
    """A record, as transient_record returns it, at start + k step for k from 0 to count - 1.

    The record goes through a cubic spline, because ngspice's time steps are
    not uniform and a straight line between them loses amplitude.  A grid
    that overshoots the record by rounding takes its end value.  Returns the
    grid and the values on it.
    """
    grid = start + step * np.arange(count)
    return grid, CubicSpline(time, values)(np.clip(grid, time[0], time[-1]))


def _whole_record(time, values, step):
    count = int(math.floor((time[-1] - time[0]) / step * (1 + 1e-9))) + 1
    return resample(time, values, time[0], step, count)


def tone_amplitude(time, values, freq, cycles):
    """Amplitude of the tone at freq over the last whole periods of a record."""
    time, values = transient_record(time, values)
    if freq <= 0 or int(cycles) != cycles or cycles < 1:
        raise MeasurementError("frequency must be positive and cycles a whole number of at least 1")

    stop = time[-1]
    start = stop - cycles / freq
    if start < time[0] - 1e-6 / freq:
        raise MeasurementError(
            f"record spans {time[-1] - time[0]:.4g} s, shorter than {cycles} periods at {freq:g} Hz")
    start = max(start, time[0])
    samples = 256 * int(cycles)
    grid, uniform = resample(time, values, start, (stop - start) / samples, samples)

    phasor = np.sum(uniform * np.exp(-2j * np.pi * freq * (grid - start))) * 2 / samples
    return float(abs(phasor))


# a window holds whole periods, and lies inside the record, within this share
WINDOW_TOLERANCE = 1e-6

# uniform samples a window, far above twice the highest tone a bench drives
WINDOW_SAMPLES = 16384


def window_amplitudes(time, values, freqs, start, stop):
    """Amplitude of each tone in freqs over the window from start to stop.

    The window must hold whole periods of every tone, so that the tones of a
    common grid fall on their own bins and do not leak into each other.
    """
    time, values = transient_record(time, values)
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasurementError(f"window from {start:g} to {stop:g} s is empty")

    span = stop - start
    slack = WINDOW_TOLERANCE * span
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window from {start:g} to {stop:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")
    for freq in freqs:
        periods = freq * span
        if not (freq > 0 and abs(periods - round(periods)) <= WINDOW_TOLERANCE and round(periods) >= 1):
            raise MeasurementError(
                f"window of {span:g} s holds {periods:.6g} periods at {freq:g} Hz, not a whole number")

    grid, uniform = resample(time, values, start, span / WINDOW_SAMPLES, WINDOW_SAMPLES)
    phasors = np.exp(-2j * np.pi * np.outer(freqs, grid - start)) @ uniform * 2 / WINDOW_SAMPLES
    return np.abs(phasors)


def settling_time(time, values, final, tolerance, until):
    """First time from which values stay within tolerance of final, up to until."""
    time, values = transient_record(time, values)
    if not (math.isfinite(final) and final != 0 and tolerance > 0):
        raise MeasurementError("settling needs a finite, non-zero final value and a positive tolerance")
    window = np.flatnonzero(time <= until)
    if window.size < 2:
        raise MeasurementError(f"no samples before {until:g} s")
    outside = np.abs(values[window] - final) > tolerance * abs(final)
    if outside[-1]:
        raise MeasurementError(
            f"not within {100 * tolerance:g} % of {final:.4g} by {until:g} s ({values[window[-1]]:.4g})")
    if not np.any(outside):
        return float(time[window[0]])
    return float(time[window[np.flatnonzero(outside)[-1] + 1]])


def tone_envelope(time, values, freq, cycles):
    """Amplitude of the tone at freq over successive windows of whole periods.

    Returns the end time of each window and the amplitude over it.
    """
    time, values = transient_record(time, values)
    if freq <= 0 or int(cycles) != cycles or cycles < 1:
        raise MeasurementError("frequency must be positive and cycles a whole number of at least 1")
    per_window = 64 * int(cycles)
    grid, uniform = _whole_record(time, values, cycles / freq / per_window)
    count = (grid.size - 1) // per_window
    if count < 1:
        raise MeasurementError(f"record is shorter than {cycles} periods at {freq:g} Hz")
    windows = uniform[:count * per_window].reshape(count, per_window)
    phase = np.exp(-2j * np.pi * np.arange(per_window) / 64)
    amplitude = np.abs(windows @ phase) * 2 / per_window
    return grid[per_window * np.arange(1, count + 1)], amplitude


def moving_mean(time, values, span, step):
    """Mean over the span that ends at each point of a uniform grid of the given step."""
    time, values = transient_record(time, values)
    grid, uniform = _whole_record(time, values, step)
    width = int(round(span / step))
    if width < 1 or width > grid.size:
        raise MeasurementError(f"span {span:g} s does not fit the record")
    total = np.concatenate(([0.0], np.cumsum(uniform)))
    return grid[width - 1:], (total[width:] - total[:-width]) / width


def crossing_time(time, values, level, rising, after=None):
    """First time after `after` at which values cross level upward (rising) or downward."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    k = edges[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def settled_from(time, inside, hold):
    """Start of the last run of samples inside a bound, which must reach the end and last hold."""
    time = np.asarray(time, dtype=float)
    inside = np.asarray(inside, dtype=bool)
    if time.size == 0:
        raise MeasurementError("no samples to judge settling on")
    if not inside[-1]:
        raise MeasurementError(f"outside the bound at the end of the record, {time[-1]:g} s")
    outside = np.flatnonzero(~inside)
    start = time[0] if outside.size == 0 else time[outside[-1] + 1]
    if time[-1] - start < hold:
        raise MeasurementError(
            f"inside the bound for {time[-1] - start:.3g} s only, less than the {hold:g} s asked")
    return float(start)


def window_mean(time, values, start, stop):
    """Time-weighted mean of values from start to stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.interp(t, time, values)
    return float(np.trapezoid(v, t) / (stop - start))


def available_power_dbm(vpeak_emf, rs=50.0):
    return 10 * np.log10(np.asarray(vpeak_emf, dtype=float) ** 2 / (8 * rs) / 1e-3)


def load_power_dbm(vpeak, rl=50.0):
    return 10 * np.log10(np.asarray(vpeak, dtype=float) ** 2 / (2 * rl) / 1e-3)


def small_signal_gain_db(pin_dbm, pout_dbm):
    pin, pout = _power_sweep(pin_dbm, pout_dbm)
    return float(pout[0] - pin[0])


def p1db_input_dbm(pin_dbm, pout_dbm):
    """Input power at which the gain has fallen 1 dB below its small-signal value."""
    pin, pout = _power_sweep(pin_dbm, pout_dbm)
    gain = pout - pin
    target = gain[0] - 1.0

    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasurementError(
            f"gain falls only {gain[0] - gain.min():.3f} dB up to {pin[-1]:.2f} dBm, never 1 dB")
    upper = below[0]
    lower = upper - 1
    fraction = (gain[lower] - target) / (gain[lower] - gain[upper])
    return float(pin[lower] + fraction * (pin[upper] - pin[lower]))


def _power_sweep(pin_dbm, pout_dbm):
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.ndim != 1:
        raise MeasurementError("input and output powers must be one-dimensional and of equal length")
    if pin.size < 3:
        raise MeasurementError(f"{pin.size} power steps, at least 3 needed")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise MeasurementError("non-finite power")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError("input powers do not rise from step to step")
    return pin, pout
