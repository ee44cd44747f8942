# ----------------------------------------------------------------------------
# measure.py : step, loop-gain, distortion and tester measurements
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


FINAL_FRACTION        = 0.02     # tail of the record that gives the final level
OVERSHOOT_FLOOR       = 2e-5     # smallest overshoot read as a resolvable Q
PHASE_LAG_LIMIT       = 135.0    # deg, largest lag of the loop gain's first point
PHASE_LEAD_LIMIT      = 45.0     # deg, largest lead of the loop gain's first point
THD_POINTS_PER_CYCLE  = 64
NOISE_POINTS_PER_TURN = 20       # frequency points per cosine period at the longest lag
NOISE_GRID_LIMIT      = 4_000_000
PEAK_FITS             = ("spline", "parabola")
LOGIC_MARGIN          = 0.1      # share of the supply within which a level reads as a rail

_FOREIGN_CHARACTER = re.compile(r"[^0-9eE+\-.\s]")


class MeasureError(ValueError):
    """Raised when an input cannot give a trustworthy measurement."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _scalar(value, name):
    if isinstance(value, bool):
        raise MeasureError(f"{name} must be a number, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, not {number}")
    return number


def _count(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, not {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, not {value}")
    return int(value)


def _array(values, name, minimum, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or inf")
    return array


def _record(time, value, minimum, time_name="time", value_name="value", dtype=float):
    time = _array(time, time_name, minimum)
    value = _array(value, value_name, minimum, dtype)
    if time.size != value.size:
        raise MeasureError(
            f"{time_name} has {time.size} points but {value_name} has {value.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{time_name} is not strictly increasing")
    return time, value


def _final_level(time, value):
    # Time-weighted mean, because simulator steps are not uniform
    begin = time[-1] - FINAL_FRACTION * (time[-1] - time[0])
    inside = time > begin
    times = np.concatenate(([begin], time[inside]))
    values = np.concatenate(([np.interp(begin, time, value)], value[inside]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / (times[-1] - times[0]), begin


def final_level(time, value):
    """Time-weighted mean of the last FINAL_FRACTION of a record, and the
    time at which that tail begins."""
    time, value = _record(time, value, 3)
    return _final_level(time, value)


def _step_levels(time, value, start, initial, final):
    start = _scalar(start, "start")
    if not time[0] <= start < time[-1]:
        raise MeasureError(
            f"start {start:g} is outside the record {time[0]:g} to {time[-1]:g}")

    if initial is None:
        initial = value[np.searchsorted(time, start, side="right") - 1]
    else:
        initial = _scalar(initial, "initial")

    final_begin = None
    if final is None:
        final, final_begin = _final_level(time, value)
        if start >= final_begin:
            raise MeasureError(
                f"start {start:g} lies in the tail {final_begin:g} to {time[-1]:g}"
                " that gives the final level")
    else:
        final = _scalar(final, "final")

    step = final - initial
    if step == 0 or abs(step) <= 1e-12 * max(abs(initial), abs(final)):
        raise MeasureError(f"step size is zero (initial {initial:g}, final {final:g})")
    return start, float(initial), float(final), final_begin


# ----------------------------------------------------------------------------
# Simulator tables
# ----------------------------------------------------------------------------

def read_columns(path, count=None):
    """Read a whitespace-separated numeric table, as written by ngspice wrdata.

    Returns a 2-D float array with one row per sample. count, if given, is
    the exact number of columns expected. Blank lines are skipped, and a
    header line or any other non-numeric token raises MeasureError.
    """
    if count is not None:
        count = _count(count, "count", 1)

    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")

    width = len(rows[0])
    for number, row in enumerate(rows, start=1):
        if len(row) != width:
            raise MeasureError(
                f"{path}: data row {number} has {len(row)} columns, the first has {width}")
    if count is not None and width != count:
        raise MeasureError(f"{path} has {width} columns, {count} expected")

    # Letters other than an exponent are refused before conversion, so that
    # nan, inf and headers cannot reach the float parser.
    match = _FOREIGN_CHARACTER.search(text)
    if match:
        raise MeasureError(f"{path} contains a non-numeric character {match.group()!r}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} contains an unparsable token: {error}") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} contains NaN or inf")
    return table


def read_vectors(path, names, complex_values=False):
    """Read a wrdata file of len(names) vectors as (x, {name: y}).

    wrdata repeats the scale before every vector, so a real vector takes two
    columns (x y) and, with complex_values, a complex vector from an AC
    analysis takes three (x real imaginary). Every scale column must equal
    the first one.
    """
    if isinstance(names, str):
        raise MeasureError("names must be a sequence of vector names, not one string")
    names = list(names)
    if not names:
        raise MeasureError("names is empty")
    if len(set(names)) != len(names):
        raise MeasureError(f"names repeat: {names}")

    stride = 3 if complex_values else 2
    table = read_columns(path, count=stride * len(names))

    scale = table[:, 0]
    vectors = {}
    for index, name in enumerate(names):
        column = stride * index
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path}: the scale of {name} differs from the first scale")
        if complex_values:
            vectors[name] = table[:, column + 1] + 1j * table[:, column + 2]
        else:
            vectors[name] = table[:, column + 1]
    return scale, vectors


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

def trace_from(time, value, begin):
    """The record from begin on, with its value at begin interpolated in front."""
    inside = time > begin
    times = np.concatenate(([begin], time[inside]))
    values = np.concatenate(([np.interp(begin, time, value)], value[inside]))
    return times, values


def band_entry(times, errors, limit):
    """Time at which |errors| comes back within limit for the last time.

    The crossing is interpolated linearly between samples. Returns None
    where the errors never leave the band, and raises MeasureError where the
    record ends out of it.
    """
    outside = np.abs(errors) > limit
    if outside[-1]:
        raise MeasureError(
            f"out of the {limit * 1e3:.3g} mV band at the end of the record"
            f" (error {errors[-1] * 1e3:.3g} mV)")
    if not outside.any():
        return None

    last = np.flatnonzero(outside)[-1]
    level = math.copysign(limit, errors[last])
    fraction = (level - errors[last]) / (errors[last + 1] - errors[last])
    return times[last] + fraction * (times[last + 1] - times[last])


def settling_time(time, value, start, band=1e-3, initial=None, final=None):
    """Time from start after which |value - final| stays within band * |step|.

    start is the instant the step is applied. initial defaults to the value
    at the last sample at or before start, final to the time-weighted mean of
    the last 2 % of the record. The last band crossing is interpolated
    linearly between samples. Raises MeasureError if the record ends out of
    band, or, with the default final level, if the response leaves the band
    inside the tail that the final level is taken from.
    """
    time, value = _record(time, value, 3)
    band = _scalar(band, "band")
    if not 0 < band < 1:
        raise MeasureError(f"band must lie between 0 and 1, not {band:g}")
    start, initial, final, final_begin = _step_levels(time, value, start, initial, final)
    limit = band * abs(final - initial)

    # Error trace from the step
    times, errors = trace_from(time, value, start)
    errors = errors - final
    crossing = band_entry(times, errors, limit)
    if crossing is None:
        return 0.0
    if final_begin is not None and crossing >= final_begin:
        raise MeasureError(
            f"response leaves the band at {crossing:g}, inside the tail that gives"
            " the final level, so the record is too short")
    return float(crossing - start)


def overshoot(time, value, start, initial=None, final=None):
    """Peak excursion beyond final after start, in the step's direction.

    The result is a fraction of |final - initial|, and 0.0 where the response
    never passes final. A falling step's overshoot is its minimum below
    final. Levels default as in settling_time.
    """
    time, value = _record(time, value, 3)
    start, initial, final, _ = _step_levels(time, value, start, initial, final)
    step = final - initial

    excursion = math.copysign(1.0, step) * (value[time >= start] - final)
    peak = float(np.max(excursion))
    if peak <= 0:
        return 0.0
    return peak / abs(step)


# ----------------------------------------------------------------------------
# Sampling switch
# ----------------------------------------------------------------------------

def track_windows(time, clock, threshold):
    """(begin, end) of every interval in which clock lies above threshold.

    The crossings are interpolated linearly. A window still open at the end
    of the record ends at its last point, and one open at its start begins
    at its first. Raises MeasureError if the clock never lies above the
    threshold.
    """
    time, clock = _record(time, clock, 2, value_name="clock")
    threshold = _scalar(threshold, "threshold")
    above = clock > threshold
    if not above.any():
        raise MeasureError(f"the clock never rises above {threshold:g}")

    def crossing(index):
        fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
        return float(time[index] + fraction * (time[index + 1] - time[index]))

    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    begins = [crossing(index) for index in rising]
    ends = [crossing(index) for index in falling]
    if above[0]:
        begins.insert(0, float(time[0]))
    if above[-1]:
        ends.append(float(time[-1]))
    return list(zip(begins, ends))


def _window(time, begin, end, minimum=2):
    begin = _scalar(begin, "begin")
    end = _scalar(end, "end")
    if not begin < end:
        raise MeasureError(f"window {begin:g} to {end:g} is empty")
    if begin < time[0] or end > time[-1]:
        raise MeasureError(
            f"window {begin:g} to {end:g} is outside the record {time[0]:g} to {time[-1]:g}")
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < minimum:
        raise MeasureError(
            f"window {begin:g} to {end:g} holds fewer than {minimum} points of the record")
    return inside


def largest_difference(time, first, second, begin, end):
    """Largest |first - second| over the samples from begin to end."""
    time, first = _record(time, first, 2, value_name="first")
    _, second = _record(time, second, 2, value_name="second")
    inside = _window(time, begin, end)
    return float(np.max(np.abs(first[inside] - second[inside])))


def on_resistance(time, near, far, current, begin, end):
    """Switch resistance (near - far) / current from begin to end.

    current flows from near to far through the switch. Only the samples at
    which |current| is at least half its largest value in the window count,
    and their median is returned. Raises MeasureError where no current flows.
    """
    time, near = _record(time, near, 2, value_name="near")
    _, far = _record(time, far, 2, value_name="far")
    _, current = _record(time, current, 2, value_name="current")
    inside = _window(time, begin, end)
    flowing = np.abs(current[inside])
    if flowing.max() == 0:
        raise MeasureError(f"no current flows from {begin:g} to {end:g}")
    counted = flowing >= 0.5 * flowing.max()
    ratio = (near[inside] - far[inside])[counted] / current[inside][counted]
    return float(np.median(ratio))


def charge(time, current, begin, end):
    """Integral of current from begin to end, trapezoidal between samples."""
    time, current = _record(time, current, 2, value_name="current")
    _window(time, begin, end, minimum=1)
    grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


# ----------------------------------------------------------------------------
# Pole Q and trim code
# ----------------------------------------------------------------------------

def q_from_overshoot(fraction, floor=OVERSHOOT_FLOOR):
    """Q of the second-order step response with this fractional overshoot.

    zeta = -ln(os) / sqrt(pi^2 + ln(os)^2) and Q = 1 / (2 zeta), after
    "EE 435 Lecture 16: Compensation", section "Relationship between pole Q
    and phase margin". An overshoot at or below floor cannot be resolved and
    gives 0.0, which means Q at or below 0.5. A caller must treat 0.0 as
    meeting an upper Q limit and as failing a lower one of 0.5 or more.
    """
    fraction = _scalar(fraction, "overshoot")
    floor = _scalar(floor, "floor")
    if fraction < 0:
        raise MeasureError(f"overshoot must not be negative, not {fraction:g}")
    if fraction >= 1:
        raise MeasureError(f"overshoot must be below 1, not {fraction:g}")
    if not 0 <= floor < 1:
        raise MeasureError(f"floor must lie in [0, 1), not {floor:g}")
    if fraction <= floor:
        return 0.0

    logarithm = math.log(fraction)
    zeta = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    return 1.0 / (2.0 * zeta)


def overshoot_from_q(q):
    """Fractional step overshoot of a second-order pair of quality factor q.

    Returns 0.0 for q at or below 0.5, where the pair does not ring.
    """
    q = _scalar(q, "q")
    if q < 0:
        raise MeasureError(f"q must not be negative, not {q:g}")
    if q <= 0.5:
        return 0.0
    zeta = 1.0 / (2.0 * q)
    return math.exp(-math.pi * zeta / math.sqrt(1.0 - zeta ** 2))


def smallest_code(q_by_code, q_max=0.6):
    """Smallest code whose Q is at or below q_max, returned as (code, q).

    q_by_code is indexed by trim code and holds values from
    q_from_overshoot, so 0.0 (no resolvable overshoot) meets the limit.
    Raises MeasureError if no code does.
    """
    q_values = _array(q_by_code, "q_by_code", 1)
    q_max = _scalar(q_max, "q_max")
    if np.any(q_values < 0):
        raise MeasureError(f"q_by_code holds a negative Q: {q_values.tolist()}")

    meeting = np.flatnonzero(q_values <= q_max)
    if meeting.size == 0:
        raise MeasureError(f"no code reaches Q <= {q_max:g}: {q_values.tolist()}")
    code = int(meeting[0])
    return code, float(q_values[code])


def worst(values, sense):
    """(index, value) of the smallest entry for sense "min", largest for "max".

    The first index is returned when the worst value repeats.
    """
    values = _array(values, "values", 1)
    if sense == "min":
        index = int(np.argmin(values))
    elif sense == "max":
        index = int(np.argmax(values))
    else:
        raise MeasureError(f'sense must be "min" or "max", not {sense!r}')
    return index, float(values[index])


def trim_code(bits, complements, supply, margin=LOGIC_MARGIN):
    """Code read from the levels of the trim bits and their complements.

    bits and complements are voltages, least significant bit first. A bit
    reads as 1 when its level lies within margin * supply of the supply and
    its complement within margin * supply of ground, and as 0 the other way
    round. Returns (code, invalid), where invalid lists the bits that read
    as neither and code is None when that list is not empty.
    """
    bits = _array(bits, "bits", 1)
    complements = _array(complements, "complements", 1)
    if bits.size != complements.size:
        raise MeasureError(f"{bits.size} bits against {complements.size} complements")
    supply = _scalar(supply, "supply")
    margin = _scalar(margin, "margin")
    if supply <= 0:
        raise MeasureError(f"supply must be positive, not {supply:g}")
    if not 0 < margin < 0.5:
        raise MeasureError(f"margin must lie between 0 and 0.5, not {margin:g}")

    high = bits >= (1 - margin) * supply
    low = bits <= margin * supply
    high_complement = complements >= (1 - margin) * supply
    low_complement = complements <= margin * supply
    one = high & low_complement
    zero = low & high_complement
    invalid = [int(index) for index in np.flatnonzero(~(one | zero))]
    if invalid:
        return None, invalid
    return int(sum(1 << index for index in np.flatnonzero(one))), []


# ----------------------------------------------------------------------------
# Tester readings
# ----------------------------------------------------------------------------

def sample(time, value, interval, anchor):
    """Samples of a record on the tester's grid, as (sample_time, samples).

    The grid holds every anchor + k * interval (k an integer) that lies
    inside the record, and each sample is interpolated linearly between the
    record's points. At least three samples must fall inside.
    """
    time, value = _record(time, value, 2)
    interval = _scalar(interval, "interval")
    anchor = _scalar(anchor, "anchor")
    if interval <= 0:
        raise MeasureError(f"interval must be positive, not {interval:g}")

    # The tolerance keeps a grid point that rounding puts just outside
    first = math.ceil((time[0] - anchor) / interval - 1e-9)
    last = math.floor((time[-1] - anchor) / interval + 1e-9)
    if last - first + 1 < 3:
        raise MeasureError(
            f"the record {time[0]:g} to {time[-1]:g} holds fewer than 3 samples"
            f" {interval:g} apart")
    grid = np.clip(anchor + interval * np.arange(first, last + 1), time[0], time[-1])
    return grid, np.interp(grid, time, value)


def peak_fit(samples, sign=1):
    """Position and value of the peak of evenly spaced samples.

    The peak is the vertex of the parabola through the largest sample (the
    smallest for sign = -1) and its two neighbours, and its position is
    counted in sample intervals from the first sample. A largest sample at
    either end has only one neighbour and is returned as it stands.
    """
    samples = _array(samples, "samples", 3)
    if isinstance(sign, bool) or sign not in (1, -1):
        raise MeasureError(f"sign must be 1 or -1, not {sign!r}")

    oriented = sign * samples
    index = int(np.argmax(oriented))
    if index in (0, samples.size - 1):
        return float(index), float(samples[index])

    before, centre, after = oriented[index - 1:index + 2]
    curvature = before - 2.0 * centre + after
    if curvature == 0:
        return float(index), float(samples[index])
    offset = 0.5 * (before - after) / curvature
    peak = centre - 0.125 * (before - after) ** 2 / curvature
    return float(index + offset), float(sign * peak)


def spline_peak(samples, sign=1):
    """Position and value of the peak of evenly spaced samples.

    The peak is the largest value (the smallest for sign = -1) of the
    not-a-knot cubic spline through all the samples, between the neighbours
    of the largest sample. Its position is counted in sample intervals from
    the first sample.
    """
    samples = _array(samples, "samples", 4)
    if isinstance(sign, bool) or sign not in (1, -1):
        raise MeasureError(f"sign must be 1 or -1, not {sign!r}")

    oriented = sign * samples
    index = int(np.argmax(oriented))
    spline = CubicSpline(np.arange(samples.size, dtype=float), oriented)
    roots = spline.derivative().roots(extrapolate=False)
    candidates = np.concatenate(([float(index)], roots[np.abs(roots - index) <= 1]))
    values = spline(candidates)
    best = int(np.argmax(values))
    return float(candidates[best]), float(sign * values[best])


def sampled_overshoot(time, samples, start, final_from, initial=None, fit="spline"):
    """Overshoot of a sampled step as a fraction of the step.

    The peak comes from spline_peak over the samples after start, or from
    peak_fit with fit = "parabola". initial defaults to the last sample at
    or before start, and the final level is the mean of the samples from
    final_from on. A step whose fitted peak does not pass the final level
    gives 0.0.
    """
    if fit not in PEAK_FITS:
        raise MeasureError(f"fit must be one of {PEAK_FITS}, not {fit!r}")
    time, samples = _record(time, samples, 3, value_name="samples")
    start = _scalar(start, "start")
    final_from = _scalar(final_from, "final_from")
    if not time[0] <= start < final_from <= time[-1]:
        raise MeasureError(
            f"start {start:g} and final_from {final_from:g} must lie in that order"
            f" inside the samples {time[0]:g} to {time[-1]:g}")

    tail = samples[time >= final_from]
    if tail.size < 2:
        raise MeasureError(f"fewer than 2 samples from {final_from:g} give the final level")
    final = float(tail.mean())
    if initial is None:
        initial = float(samples[time <= start][-1])
    else:
        initial = _scalar(initial, "initial")
    step = final - initial
    if step == 0 or abs(step) <= 1e-12 * max(abs(initial), abs(final)):
        raise MeasureError(f"step size is zero (initial {initial:g}, final {final:g})")

    after = samples[time > start]
    if after.size < 4:
        raise MeasureError(f"fewer than 4 samples follow the step at {start:g}")
    sign = 1 if step > 0 else -1
    _, peak = (spline_peak if fit == "spline" else peak_fit)(after, sign)
    return max(sign * (peak - final), 0.0) / abs(step)


def noise_covariance(frequency, spectrum, interval, count):
    """Covariance matrix of count samples, interval apart, of stationary noise.

    spectrum is the one-sided amplitude density in V/sqrt(Hz) at frequency,
    as .noise writes it. The covariance at lag tau is the integral of
    spectrum^2 cos(2 pi f tau), with the power density interpolated log-log
    between the given points and integrated by the trapezoid rule on a grid
    fine enough for the longest lag. Noise outside the given band is left
    out, and the matrix includes what aliases onto the sample grid.
    """
    frequency, spectrum = _record(frequency, spectrum, 2, "frequency", "spectrum")
    interval = _scalar(interval, "interval")
    count = _count(count, "count", 1)
    if frequency[0] <= 0:
        raise MeasureError(f"frequency must be positive, not {frequency[0]:g}")
    if np.any(spectrum <= 0):
        raise MeasureError("spectrum must be positive at every frequency")
    if interval <= 0:
        raise MeasureError(f"interval must be positive, not {interval:g}")

    # Integration grid: log-spaced where the longest lag turns slowly
    longest = max(count - 1, 1) * interval
    spacing = 1.0 / (NOISE_POINTS_PER_TURN * longest)
    linear = np.arange(max(frequency[0], spacing), frequency[-1], spacing)
    if linear.size > NOISE_GRID_LIMIT:
        raise MeasureError(
            f"the band up to {frequency[-1]:g} Hz needs {linear.size} points at lag"
            f" {longest:g} s, more than {NOISE_GRID_LIMIT}")
    logarithmic = np.geomspace(frequency[0], frequency[-1], 2000)
    grid = np.unique(np.concatenate((logarithmic, linear, [frequency[-1]])))

    power = np.exp(np.interp(np.log(grid), np.log(frequency), 2.0 * np.log(spectrum)))
    weights = np.zeros_like(grid)
    widths = np.diff(grid)
    weights[:-1] += 0.5 * widths
    weights[1:] += 0.5 * widths
    weights *= power

    lags = np.array([np.sum(weights * np.cos(2.0 * math.pi * grid * lag * interval))
                     for lag in range(count)])
    index = np.arange(count)
    return lags[np.abs(index[:, None] - index[None, :])]


def noise_records(covariance, repeats, generator):
    """repeats rows of zero-mean Gaussian noise with this covariance matrix,
    drawn from a numpy Generator."""
    try:
        covariance = np.asarray(covariance, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("covariance is not numeric") from None
    if covariance.ndim != 2 or covariance.shape[0] != covariance.shape[1] or covariance.size == 0:
        raise MeasureError(f"covariance must be a square matrix, not shape {covariance.shape}")
    if not np.all(np.isfinite(covariance)):
        raise MeasureError("covariance contains NaN or inf")
    if not np.allclose(covariance, covariance.T, rtol=1e-9, atol=0):
        raise MeasureError("covariance is not symmetric")
    repeats = _count(repeats, "repeats", 1)
    if not isinstance(generator, np.random.Generator):
        raise MeasureError("generator must be a numpy Generator with a fixed seed")

    # Band-limited noise gives a nearly singular matrix, so its square root
    # comes from the eigenvalues, and rounding below zero is cut off.
    values, vectors = np.linalg.eigh(covariance)
    if values[0] < -1e-9 * max(values[-1], 0.0):
        raise MeasureError(f"covariance is not positive semidefinite ({values[0]:g})")
    root = vectors * np.sqrt(np.clip(values, 0.0, None))
    return generator.standard_normal((repeats, covariance.shape[0])) @ root.T


def _records(records, name="records"):
    try:
        records = np.asarray(records, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} are not numeric") from None
    if records.ndim != 2 or records.shape[1] == 0:
        raise MeasureError(f"{name} must be rows of samples, not shape {records.shape}")
    if not np.all(np.isfinite(records)):
        raise MeasureError(f"{name} contain NaN or inf")
    return records


def jackknife_error(records, reading):
    """Standard error of reading(mean of the records), by the delete-one
    jackknife over the records (one a row)."""
    records = _records(records)
    count = records.shape[0]
    if count < 2:
        raise MeasureError(f"the jackknife needs at least 2 records, not {count}")

    total = records.sum(axis=0)
    values = np.array([_scalar(reading((total - row) / (count - 1)), "reading")
                       for row in records])
    return float(math.sqrt((count - 1) / count * np.sum((values - values.mean()) ** 2)))


def repeats_for_margin(sigma, margin, bound, sigmas=3.0):
    """Repeats whose mean resolves margin at sigmas standard errors, when one
    reading has standard deviation sigma, and never more than bound."""
    sigma = _scalar(sigma, "sigma")
    margin = _scalar(margin, "margin")
    bound = _count(bound, "bound", 1)
    sigmas = _scalar(sigmas, "sigmas")
    if sigma < 0 or margin < 0 or sigmas <= 0:
        raise MeasureError(
            f"sigma and margin must not be negative and sigmas must be positive"
            f" (sigma {sigma:g}, margin {margin:g}, sigmas {sigmas:g})")
    if margin == 0:
        return bound
    return min(max(math.ceil((sigmas * sigma / margin) ** 2), 1), bound)


@dataclass(frozen=True)
class Decision:
    """Outcome of one averaged comparison with a threshold."""
    reading: float       # reading of the mean record
    error: float         # its standard error
    margin: float        # |reading - threshold|
    repeats: int
    below: bool          # reading at or below the threshold
    resolved: bool       # margin at least sigmas standard errors


def averaged_decision(draw, reading, threshold, pilot, bound, sigmas=3.0):
    """Compares reading(mean of repeated records) with threshold.

    draw(count) returns count new records as rows. After pilot records the
    standard error comes from the jackknife, and the repeats grow towards the
    count that resolves the margin at sigmas standard errors, at most doubling
    at each look, and never beyond bound. A decision that bound leaves unresolved is
    returned with resolved False.
    """
    threshold = _scalar(threshold, "threshold")
    pilot = _count(pilot, "pilot", 2)
    bound = _count(bound, "bound", pilot)

    def more(count):
        rows = _records(draw(count), "drawn records")
        if rows.shape[0] != count:
            raise MeasureError(f"draw returned {rows.shape[0]} records, {count} were asked for")
        return rows

    records = more(pilot)
    while True:
        count = records.shape[0]
        value = _scalar(reading(records.mean(axis=0)), "reading")
        error = jackknife_error(records, reading)
        margin = abs(value - threshold)
        needed = repeats_for_margin(error * math.sqrt(count), margin, bound, sigmas)
        if needed <= count or count >= bound:
            break
        target = min(needed, 2 * count, bound)
        fresh = more(target - count)
        if fresh.shape[1] != records.shape[1]:
            raise MeasureError(
                f"drawn records have {fresh.shape[1]} samples, the first had {records.shape[1]}")
        records = np.vstack((records, fresh))

    return Decision(value, error, margin, count, value <= threshold, margin >= sigmas * error)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def middlebrook(tv, ti):
    """Loop gain T = (tv ti - 1) / (tv + ti + 2) from Tian's two probe runs.

    The loop is broken by a series probe source between the driving side
    (node X) and the loaded side (node Y). In the voltage run the probe
    voltage is v(Y) - v(X), and tv = -v(X) / v(Y). In the current run the
    probe voltage is zero and a unit current is injected into the joined
    node, and ti = i_X / i_Y, where i_X and i_Y flow from that node into the
    driving side and into the loaded side. A negative-feedback loop then has
    a positive T at low frequency.
    """
    tv = _array(tv, "tv", 1, complex)
    ti = _array(ti, "ti", 1, complex)
    if tv.size != ti.size:
        raise MeasureError(f"tv has {tv.size} points but ti has {ti.size}")

    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("tv + ti + 2 is zero, the loop gain is undefined")
    return (tv * ti - 1) / denominator


def _unity_crossing(freq, gain):
    freq, gain = _record(freq, gain, 2, "freq", "gain", complex)
    if freq[0] <= 0:
        raise MeasureError(f"freq must be positive, not {freq[0]:g}")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("gain is zero at some frequency")

    level = np.log(magnitude)
    if level[0] <= 0:
        raise MeasureError(f"|gain| starts at {magnitude[0]:.3g}, not above 1")
    falling = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    rising = np.flatnonzero((level[:-1] <= 0) & (level[1:] > 0))
    if falling.size == 0:
        raise MeasureError("|gain| never falls through 1")

    # A loop gain that returns above 1 has several crossovers, and one
    # figure would hide the worse of them.
    if rising.size:
        raise MeasureError(
            f"|gain| rises through 1 again near {freq[rising[0] + 1]:g}")

    index = int(falling[0])
    fraction = level[index] / (level[index] - level[index + 1])
    return freq, gain, index, fraction


def crossover(freq, gain):
    """Frequency where |gain| falls through 1, interpolated in log-log."""
    freq, _, index, fraction = _unity_crossing(freq, gain)
    logarithm = np.log(freq[index]) + fraction * np.log(freq[index + 1] / freq[index])
    return float(np.exp(logarithm))


def phase_margin(freq, gain, unstable_poles=0):
    """180 plus the unwrapped phase of gain in degrees at the crossover.

    The phase is unwrapped from the lowest frequency and interpolated
    linearly in log frequency. A negative-feedback loop gain starts near
    0 degrees there, or lags by up to 90 for an integrating loop.

    unstable_poles = 1 is for a loop gain taken where a second, positive
    loop stays closed, so that the opened system has one real right-half-plane
    pole and the loop gain starts near -180 degrees. The Nyquist criterion
    then asks for one counter-clockwise encirclement of -1, which the locus
    makes while it crosses the unit circle between -180 and 0 degrees, so the
    phase is unwrapped from -180 and the margin is again 180 plus the phase
    at the crossover.

    The caller states unstable_poles from the circuit, never from the gain
    itself. A first point more than PHASE_LAG_LIMIT behind or PHASE_LEAD_LIMIT
    ahead of the expected start has the wrong DC sign and raises
    MeasureError, as does a crossover phase above 0 (a margin above 180).
    """
    if isinstance(unstable_poles, bool) or unstable_poles not in (0, 1):
        raise MeasureError(f"unstable_poles must be 0 or 1, not {unstable_poles!r}")
    freq, gain, index, fraction = _unity_crossing(freq, gain)

    # Unwrapped so that the first point lies within half a turn of the start
    expected = -180.0 if unstable_poles else 0.0
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * math.floor((phase[0] - expected) / 360.0 + 0.5)
    lead = phase[0] - expected
    if not -PHASE_LAG_LIMIT <= lead <= PHASE_LEAD_LIMIT:
        start = math.degrees(np.angle(gain[0]))
        raise MeasureError(
            f"loop gain phase is {start:.1f} deg at the lowest frequency, where"
            f" {expected:.0f} deg is expected with {unstable_poles} open-loop"
            " right-half-plane poles, so its DC sign is wrong")

    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    if crossing_phase > 0:
        raise MeasureError(
            f"loop gain phase is {crossing_phase:.1f} deg at the crossover, a margin"
            " above 180 deg, so the loop's sign or its open-loop poles are not as stated")
    return float(180.0 + crossing_phase)


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def thd_db(time, value, frequency, periods, harmonics=9, start=None):
    """THD in dB of a coherent record of whole periods of frequency.

    The window holds the last periods periods of the record, or begins at
    start. It is resampled by linear interpolation onto a uniform grid of a
    power-of-two count of points (at least 64 a period, and no fewer than the
    samples inside it), the mean is removed, and the spectrum is taken with
    no window. Harmonics 2 to harmonics are summed in power against the
    fundamental.
    """
    time, value = _record(time, value, 3)
    frequency = _scalar(frequency, "frequency")
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, not {frequency:g}")
    periods = _count(periods, "periods", 1)
    harmonics = _count(harmonics, "harmonics", 2)

    # Window of whole periods
    duration = periods / frequency
    if time[-1] - time[0] < duration * (1 - 1e-9):
        raise MeasureError(
            f"record lasts {time[-1] - time[0]:g}, {periods} periods need {duration:g}")
    if start is None:
        begin = max(time[-1] - duration, time[0])
    else:
        begin = _scalar(start, "start")
        if begin < time[0] or begin + duration > time[-1] + 1e-9 * duration:
            raise MeasureError(
                f"window {begin:g} to {begin + duration:g} is outside the record"
                f" {time[0]:g} to {time[-1]:g}")

    # Uniform resampling
    inside = np.count_nonzero((time >= begin) & (time < begin + duration))
    points = 1 << math.ceil(math.log2(max(THD_POINTS_PER_CYCLE * periods, inside)))
    if harmonics * periods >= points // 2:
        raise MeasureError(f"harmonic {harmonics} lies above the Nyquist frequency")
    grid = begin + duration * np.arange(points) / points
    samples = np.interp(grid, time, value)

    # Spectrum
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[periods]
    strongest = int(np.argmax(spectrum[1:])) + 1
    if strongest != periods or fundamental == 0:
        raise MeasureError(
            f"the largest spectral line is at {strongest * frequency / periods:g} Hz,"
            f" not at the fundamental {frequency:g} Hz")
    power = np.sum(spectrum[periods * np.arange(2, harmonics + 1)] ** 2)
    if power == 0:
        raise MeasureError("harmonic power is exactly zero, THD is not resolvable")
    return float(10.0 * np.log10(power / fundamental ** 2))
