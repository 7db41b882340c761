import math
import warnings

import numpy as np


class MeasureError(ValueError):
    """A record that can't give the figure asked of it."""


def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    return array


def _increasing(values, name):
    array = _finite_array(values, name)
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return array


# TRIM SEARCH

def trim_search(measure, target=1.2, bits=4, tie=1e-9):
    """Tester's trim rule: binary search to bracket the target, then the nearer neighbour.

    measure(code) returns V_REF at that code; V_REF must rise with the code. The search keeps
    a bit while V_REF at the trial code is at or below the target, which leaves the highest code
    at or below it; of that code and the next one up, the nearer to the target wins, and a tie
    (distances within tie volts) goes to the lower code. Returns (code, codes measured in order).
    """
    top = (1 << bits) - 1
    cache = {}
    order = []

    def read(code):
        if code not in cache:
            value = measure(code)
            if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasureError(f"code {code}: no reading ({value!r})")
            cache[code] = float(value)
            order.append(code)
        return cache[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if read(trial) <= target:
            code = trial

    low = read(code)
    if low > target:
        if code != 0 or read(1) < low:
            raise MeasureError(f"code {code} reads {low} above the target: readings not monotonic")
        return 0, order
    if code == top:
        return top, order
    high = read(code + 1)
    if high <= target or high < low:
        raise MeasureError(f"codes {code} and {code + 1} ({low}, {high}) do not bracket {target}")
    chosen = code if (target - low) - (high - target) <= tie else code + 1
    return chosen, order


# BOX DRIFT

def box_drift(temps, volts, t_nom=27.0):
    """Box-method drift in ppm/C over the swept range, and its linear and curvature parts.

    drift = (V_max - V_min) / (V(t_nom) * (T_max - T_min)). The linear part is the slope of the
    least-squares line over V(t_nom); the curvature part is the spread of the residuals about
    that line, in the same box units. Returns a dict with drift_ppm, linear_ppm, curvature_ppm,
    v_nom and slope_uv_per_c (signed).
    """
    temps = _increasing(temps, "temperatures")
    volts = _finite_array(volts, "voltages")
    if temps.size != volts.size:
        raise MeasureError("temperatures and voltages differ in length")
    if temps.size < 3:
        raise MeasureError("need three temperatures or more")
    if not temps[0] <= t_nom <= temps[-1]:
        raise MeasureError(f"{t_nom} C lies outside the sweep")
    span = temps[-1] - temps[0]
    v_nom = float(np.interp(t_nom, temps, volts))
    if v_nom <= 0:
        raise MeasureError("V at the nominal temperature is not positive")
    slope, offset = np.polyfit(temps, volts, 1)
    residual = volts - (slope * temps + offset)
    scale = 1e6 / (v_nom * span)
    return {
        "drift_ppm": float((volts.max() - volts.min()) * scale),
        "linear_ppm": float(abs(slope) * span * scale),
        "curvature_ppm": float((residual.max() - residual.min()) * scale),
        "v_nom": v_nom,
        "slope_uv_per_c": float(slope * 1e6),
    }


# SETTLING

def crossing_time(times, values, level, rising=True, after=None):
    """First time the record crosses level in the given direction, by linear interpolation."""
    times = _increasing(times, "times")
    values = _finite_array(values, "values")
    if times.size != values.size:
        raise MeasureError("times and values differ in length")
    start = 0 if after is None else int(np.searchsorted(times, after))
    for index in range(max(start, 1), times.size):
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            fraction = (level - before) / (now - before)
            return float(times[index - 1] + fraction * (times[index] - times[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level}")


def _record(times, values, start):
    """A time record checked for use from start on: increasing times, values of equal length."""
    times = _increasing(times, "times")
    values = _finite_array(values, "values")
    if times.size != values.size:
        raise MeasureError("times and values differ in length")
    if not times[0] <= start < times[-1]:
        raise MeasureError("start lies outside the record")
    return times, values


def settle_time(times, values, start, tol=0.01, final=None, quiet_share=0.1):
    """Time from start until the record enters and stays within tol of its final value.

    final defaults to the last sample; the last quiet_share of the record must then move by
    less than a tenth of the band, or the record is too short to say. Returns seconds.
    """
    times, values = _record(times, values, start)
    if final is None:
        final = float(values[-1])
    band = tol * abs(final)
    if band <= 0:
        raise MeasureError("final value is zero: no band to settle into")
    tail = values[times >= times[-1] - quiet_share * (times[-1] - start)]
    if tail.max() - tail.min() > 0.1 * band:
        raise MeasureError("record still moving at its end")
    error = np.abs(values - final)
    outside = np.nonzero((error > band) & (times >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("never settles")
    e0, e1 = error[last], error[last + 1]
    fraction = (e0 - band) / (e0 - e1)
    settled = times[last] + fraction * (times[last + 1] - times[last])
    return float(max(settled, start) - start)


def overshoot(times, values, start, final=None):
    """Peak of the record from start on above its final value, as a share of that value.

    final defaults to the last sample and must be positive; the result is 0 for a record that
    never rises above it.
    """
    times, values = _record(times, values, start)
    if final is None:
        final = float(values[-1])
    if not final > 0:
        raise MeasureError("final value is not positive")
    peak = float(values[times >= start].max())
    return max(peak - final, 0.0) / final


# LOWEST NODE

def lowest_node(names, columns):
    """Lowest value over several records and the name of the record that reaches it.

    names and columns are parallel lists; a tie goes to the first name. Returns (value, name).
    """
    if len(names) == 0 or len(names) != len(columns):
        raise MeasureError("names and records differ in number, or there are none")
    best = None
    for name, column in zip(names, columns):
        low = float(_finite_array(column, name).min())
        if best is None or low < best[0]:
            best = (low, name)
    return best


# PHASE MARGIN

# The gain's slope at the lowest frequency is read over this span (decades).
SLOPE_SPAN_DEC = 0.25


def phase_margin(freqs, loop):
    """Phase margin in degrees of a loop gain L(jw), negative-feedback convention.

    The closed loop is A/(1+L); PM = 180 + angle(L) at |L| = 1, the phase unwrapped from the
    lowest frequency. There the phase must lie within 90 degrees of 90 times the gain's slope in
    decades per decade, as it does for a minimum-phase loop (Bode's gain-phase relation): 0 deg
    on a flat gain, -180 deg in a band where two integrators act, as a ripple loop's integrator
    makes below the main loop's dominant pole. An inverted loop is 180 deg off wherever the
    sweep starts, and the phase's turn is taken nearest that figure. With several unity
    crossings the smallest margin is returned. Returns (pm_deg, crossover_hz).
    """
    freqs = _increasing(freqs, "frequencies")
    if freqs[0] <= 0:
        raise MeasureError("frequencies must be positive")
    loop = np.asarray(loop, dtype=complex)
    if loop.shape != freqs.shape or not np.all(np.isfinite(loop)):
        raise MeasureError("loop gain missing, garbled or of another length")
    magnitude = np.abs(loop)
    if not np.all(magnitude > 0):
        raise MeasureError("loop gain is zero at some frequency")
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise MeasureError("loop gain does not cross unity inside the sweep")
    log_f = np.log10(freqs)
    log_m = np.log10(magnitude)
    if log_f[-1] - log_f[0] < SLOPE_SPAN_DEC:
        raise MeasureError("sweep too short to read the gain's slope")
    slope = (np.interp(log_f[0] + SLOPE_SPAN_DEC, log_f, log_m) - log_m[0]) / SLOPE_SPAN_DEC
    expected = 90.0 * slope
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase += 360.0 * round((expected - phase[0]) / 360.0)
    if abs(phase[0] - expected) > 90:
        raise MeasureError(f"low-frequency phase {phase[0]:.0f} deg against {expected:.0f} deg from"
                           " the gain's slope: not a negative-feedback loop gain")
    best = None
    for index in range(1, freqs.size):
        if (log_m[index - 1] > 0) != (log_m[index] > 0):
            fraction = log_m[index - 1] / (log_m[index - 1] - log_m[index])
            crossing = 10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1]))
            angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            margin = 180.0 + angle
            if best is None or margin < best[0]:
                best = (float(margin), float(crossing))
    return best


# RECORDS

def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` real vectors: returns (scale, [vector, ...]).

    wrdata writes the scale before each vector; a complex vector takes two columns (real,
    imaginary) after one scale. Pass columns as a list of 'r' or 'c', one for each vector.
    """
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: can't be read ({error})") from error
    widths = [2 if kind == "r" else 3 for kind in columns]
    if data.shape[0] == 0 or data.shape[1] != sum(widths):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {sum(widths)}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds NaN or infinity")
    scale = data[:, 0]
    vectors = []
    column = 0
    for kind, width in zip(columns, widths):
        if not np.allclose(data[:, column], scale):
            raise MeasureError(f"{path}: scales disagree")
        if kind == "r":
            vectors.append(data[:, column + 1])
        else:
            vectors.append(data[:, column + 1] + 1j * data[:, column + 2])
        column += width
    return scale, vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_named_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    The first line names the scale and each vector. Returns (scale, names, [vector, ...]) with
    the scale's own name left out.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: can't be read ({error})") from error
    if len(header) < 2 or any(_is_number(name) for name in header):
        raise MeasureError(f"{path}: no header naming the vectors")
    if data.shape[0] == 0 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds NaN or infinity")
    if len(set(header[1:])) != len(header) - 1:
        raise MeasureError(f"{path}: a vector is named twice")
    return data[:, 0], header[1:], [data[:, column] for column in range(1, len(header))]


# CLOCKED RECORDS

def clock_edges(times, clock, rising=True):
    """Times at which a clock record crosses half its swing, min to max, in one direction.

    Each crossing is interpolated linearly between the samples around it. Returns an array of
    seconds, empty if the record never crosses that way.
    """
    times = _increasing(times, "times")
    clock = _finite_array(clock, "clock")
    if times.size != clock.size:
        raise MeasureError("times and clock differ in length")
    low, high = float(clock.min()), float(clock.max())
    if not high > low:
        raise MeasureError("clock never moves")
    level = 0.5 * (low + high)
    before, after = clock[:-1], clock[1:]
    if rising:
        index = np.nonzero((before < level) & (after >= level))[0]
    else:
        index = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[index]) / (after[index] - before[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def whole_periods(edges, span, least=2, spread=0.01):
    """The last whole clock periods of a record, from a list of its edges of one direction.

    The window ends at the last edge and holds the fewest periods that last span seconds or
    more, and at least `least`. Every period in it must lie within `spread` of their median.
    Returns (start, end, periods).
    """
    if least < 1 or len(edges) < least + 1:
        raise MeasureError(f"{len(edges)} clock edges: fewer than {least} whole periods")
    edges = _increasing(edges, "clock edges")
    lengths = np.diff(edges)
    # A relative 1e-3: interpolated edges put a period of exactly span / n a few ppm either side.
    count = max(least, int(math.ceil(span / float(np.median(lengths[-least:])) - 1e-3)))
    if count > lengths.size:
        raise MeasureError(f"{lengths.size} whole periods in the record, {count} needed")
    window = lengths[-count:]
    period = float(np.median(window))
    if np.any(np.abs(window - period) > spread * period):
        raise MeasureError(f"clock periods from {window.min():.6g} to {window.max():.6g} s: not a steady clock")
    return float(edges[-count - 1]), float(edges[-1]), count


def _window(times, values, start, end):
    """The piecewise-linear record between start and end, its ends interpolated."""
    times = _increasing(times, "times")
    values = _finite_array(values, "values")
    if times.size != values.size:
        raise MeasureError("times and values differ in length")
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"window {start:.6g} to {end:.6g} s lies outside the record")
    inside = (times > start) & (times < end)
    t = np.concatenate(([start], times[inside], [end]))
    v = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(end, times, values)]))
    return t, v


def window_mean(times, values, start, end):
    """Time average of a piecewise-linear record from start to end (trapezoids).

    ngspice's steps crowd at a clock's edges, so a plain mean of the samples would weigh them.
    """
    t, v = _window(times, values, start, end)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1])) / 2 / (end - start))


def window_span(times, values, start, end):
    """Peak-to-peak of a record from start to end, its ends interpolated."""
    _, v = _window(times, values, start, end)
    return float(v.max() - v.min())
