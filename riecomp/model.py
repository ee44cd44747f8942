# ----------------------------------------------------------------------------
# model.py : error and noise model of the riecomp stage
# ----------------------------------------------------------------------------
import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import scipy.integrate
import scipy.optimize

from riecomp import measure
from riecomp.measure import MeasureError


# ----------------------------------------------------------------------------
# Stated parameters
# ----------------------------------------------------------------------------
# No sample rate is given for the ADC. A SAR converter on this chip that
# tracks for the 250 ns in which the stage settles, and converts 12 bits in
# the rest of a 1 us period, runs at 1 MS/s, so the model samples at 1 MS/s
# and folds the noise to 500 kHz. The tone sits on the coherent bin nearest
# 10 kHz (163 cycles in 16384 points, 9.95 kHz).

SAMPLE_RATE         = 1e6       # Hz
RECORD_POINTS       = 16384
TONE_CYCLES         = 163       # odd, so no two samples share a phase
TONE_AMPLITUDE      = 0.8       # V differential peak, 1.6 Vpp at the outputs
NOISE_SEED          = 1

LOOP_FIT_FLOOR      = 0.3       # lowest |T| fitted, about 2.5 fu
SLEW_WINDOW         = (0.3, 0.7)
RELEASE_LIMIT       = 0.3       # V differential, bracket of the release fit
OVERSHOOT_SCALE     = 1e-3      # fraction, overshoot residual's unit in the fit
RECORD_LENGTHENINGS = 2
SOLVER_STEP         = 0.1e-9    # s, largest step of the time-domain model
SOLVER_TOLERANCE    = 1e-8


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
# T(s) = T0 (1 + s tz) / ((1 + s/p1) (1 + s/p2))
# tz is signed: a positive tz is the left-half-plane zero that Rz sets, a
# negative one stands for the right-half-plane feedthrough and the excess
# phase of the poles above p2, which the fit lumps into the same term.

@dataclasses.dataclass(frozen=True)
class LoopGain:
    t0: float    # DC loop gain
    p1: float    # rad/s
    p2: float    # rad/s
    tz: float    # s

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        return self.t0 * (1 + s * self.tz) / ((1 + s / self.p1) * (1 + s / self.p2))

    @property
    def gain_bandwidth(self):
        """T0 p1 in rad/s, the loop's unity-gain frequency for p2 far off."""
        return self.t0 * self.p1


def fit_loop_gain(freq, gain, floor=LOOP_FIT_FLOOR):
    """Fit T0, p1, p2 and tz to a loop gain from its lowest frequency down
    to |T| = floor, on the complex logarithm (gain in nepers, phase in
    radians)."""
    freq, gain = measure._record(freq, gain, 8, "freq", "gain", complex)
    floor = measure._scalar(floor, "floor")
    if freq[0] <= 0:
        raise MeasureError(f"freq must be positive, not {freq[0]:g}")
    if not 0 < floor < 1:
        raise MeasureError(f"floor must lie between 0 and 1, not {floor:g}")
    if np.any(gain == 0):
        raise MeasureError("gain is zero at some frequency")
    unity = measure.crossover(freq, gain)

    # fitted band, ended at the first point below floor
    below = np.flatnonzero(np.abs(gain) < floor)
    if below.size == 0:
        raise MeasureError(f"|gain| never falls below {floor:g}, the band has no end")
    band = slice(0, int(below[0]))
    if below[0] < 8:
        raise MeasureError(f"only {below[0]} points lie above |gain| = {floor:g}")
    s = 2j * np.pi * freq[band]
    target = np.log(gain[band])
    if np.any(np.abs(np.angle(gain[band])) > 0.99 * np.pi):
        raise MeasureError("the loop gain's phase passes 180 degrees inside the fitted band")

    def residual(x):
        loop = LoopGain(math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), x[3] * 1e-9)
        error = np.log(loop(s)) - target
        return np.concatenate((error.real, error.imag))

    t0 = abs(gain[0])
    omega = 2 * np.pi * unity
    start = [math.log(t0), math.log(omega / t0), math.log(3 * omega), 0.0]
    result = scipy.optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasureError(f"the loop-gain fit did not converge: {result.message}")
    loop = LoopGain(math.exp(result.x[0]), math.exp(result.x[1]), math.exp(result.x[2]),
                    result.x[3] * 1e-9)
    if not loop.p1 < loop.p2:
        raise MeasureError(f"the fitted poles are not split: p1 {loop.p1:g}, p2 {loop.p2:g} rad/s")
    return loop


# ----------------------------------------------------------------------------
# Closed-stage transfer
# ----------------------------------------------------------------------------
# vo = a0 + a1 x + a2 x^2 + a3 x^3, x the differential source voltage

@dataclasses.dataclass(frozen=True)
class Transfer:
    a0: float
    a1: float
    a2: float
    a3: float


_TRANSFER = re.compile(r"(?m)^transfer[ \t]*\n[ \t]*source = (\S+)[ \t]*\n[ \t]*output = (\S+)[ \t]*$")


def read_transfer(path, count):
    """Source and output of each point of a DC sweep, from an ngspice log
    that prints "transfer", then source and output on their own lines."""
    count = measure._count(count, "count", 1)
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if re.search(r"(?i)transient op", text):
        raise MeasureError(f"{path}: an operating point needed the transient fallback")
    headings = len(re.findall(r"(?m)^transfer[ \t]*$", text))
    pairs = _TRANSFER.findall(text)
    if headings != count or len(pairs) != count:
        raise MeasureError(f"{path} holds {len(pairs)} whole transfer points of {headings}, not {count}")
    try:
        points = np.array(pairs, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds an unparsable transfer point") from None
    if not np.all(np.isfinite(points)):
        raise MeasureError(f"{path} holds NaN or inf")
    return points[:, 0], points[:, 1]


def fit_transfer(source, output):
    """Cubic through a DC sweep of the closed stage."""
    source, output = measure._record(source, output, 5, "source", "output")
    if np.ptp(source) == 0:
        raise MeasureError("the sweep does not move its source")
    a3, a2, a1, a0 = np.polyfit(source, output, 3)
    if a1 == 0:
        raise MeasureError("the sweep has no linear gain")
    return Transfer(float(a0), float(a1), float(a2), float(a3))


def harmonic_distortion_db(transfer, amplitude):
    """HD3 in dB of a sine of this input amplitude through a memoryless
    cubic: (a3 A^3 / 4) / (a1 A + 3 a3 A^3 / 4)."""
    amplitude = measure._scalar(amplitude, "amplitude")
    third = transfer.a3 * amplitude ** 3 / 4
    fundamental = transfer.a1 * amplitude + 3 * transfer.a3 * amplitude ** 3 / 4
    if third == 0:
        raise MeasureError("the transfer has no cubic term")
    return float(20 * np.log10(abs(third / fundamental)))


# ----------------------------------------------------------------------------
# Large-signal step
# ----------------------------------------------------------------------------
# Differential, referred to the output:
#   e      = G x(t) - vo                  G = a1 (1 + T0) / T0
#   u      = wT e / SR                    wT = T0 p1, SR = I_tail / Cc
#   dvc/dt = SR tanh(u) - p1 vc           Miller capacitor, lossy by p1
#   w      = vc + tz dvc/dt + vr h(u)     plus the Miller current times Rz
#   dvo/dt = p2 (w - vo)
# The pair's tanh characteristic limits the current into Cc to the tail's.
# tz dvc/dt is the drop across Rz that the loop gain shows. h(u) =
# tanh(u) (1 - sech(u)) is zero to third order about u = 0 and tends to
# sign(u) while the pair is steered, so vr is the offset between output and
# capacitor held while slewing and released when slewing ends, without
# changing T(s).

@dataclasses.dataclass(frozen=True)
class Slewing:
    rate: float       # V/s differential, I_tail / Cc
    release: float    # V differential, vr


def release_shape(u):
    u = np.asarray(u, dtype=float)
    return np.tanh(u) * (1 - 1 / np.cosh(np.clip(u, -700, 700)))


@dataclasses.dataclass(frozen=True)
class StepInput:
    start: float      # V differential at the source
    end: float
    time: float       # s, start of the edge
    edge: float       # s
    stop: float       # s, end of the record

    def __call__(self, t):
        fraction = min(max((t - self.time) / self.edge, 0.0), 1.0)
        return self.start + (self.end - self.start) * fraction


def step_response(loop, slewing, gain, stimulus, points=None):
    """Time and differential output of the model for a source step."""
    if slewing.rate <= 0:
        raise MeasureError(f"the slew rate must be positive, not {slewing.rate:g}")
    omega = loop.gain_bandwidth
    ideal = gain * (1 + loop.t0) / loop.t0

    def drive(t, vo):
        u = omega * (ideal * stimulus(t) - vo) / slewing.rate
        steered = math.tanh(u)
        return slewing.rate * steered, steered * (1 - 1 / math.cosh(min(abs(u), 700.0)))

    def derivative(t, state):
        vc, vo = float(state[0]), float(state[1])
        current, shape = drive(t, vo)
        charge = current - loop.p1 * vc
        target = vc + loop.tz * charge + slewing.release * shape
        return [charge, loop.p2 * (target - vo)]

    # operating point before the step
    def balance(vo):
        current, shape = drive(0.0, vo)
        return current / loop.p1 + slewing.release * shape - vo
    level = ideal * stimulus(0.0)
    span = abs(level) + 2 * abs(slewing.release) + 1.0
    vo0 = scipy.optimize.brentq(balance, level - span, level + span, xtol=1e-15)
    vc0 = drive(0.0, vo0)[0] / loop.p1

    points = points or int(round(stimulus.stop / 0.01e-9)) + 1
    grid = np.linspace(0.0, stimulus.stop, points)
    solution = scipy.integrate.solve_ivp(
        derivative, (0.0, stimulus.stop), [vc0, vo0], t_eval=grid, method="LSODA",
        rtol=SOLVER_TOLERANCE, atol=SOLVER_TOLERANCE * 1e-2, max_step=SOLVER_STEP)
    if not solution.success:
        raise MeasureError(f"the step model did not integrate: {solution.message}")
    return solution.t, solution.y[1]


def step_shape(loop, slewing, gain, stimulus):
    """Overshoot and mid-step slope of the model over the stimulus's record,
    read as the transistors' step is read."""
    time, output = step_response(loop, slewing, gain, stimulus)
    initial = output[0]
    expected = gain * stimulus(stimulus.stop)
    final, _ = measure._final_level(time, output)
    if abs(final - expected) > 0.01 * abs(expected - initial):
        raise MeasureError(
            f"the model ends its record at {final:.4g} V, short of {expected:.4g} V;"
            f" a slew rate of {slewing.rate:g} V/s is too slow for it")
    rise = measure.overshoot(time, output, stimulus.time, initial=initial)
    return rise, mid_slope(time, output, stimulus.time, initial)


def settling(loop, slewing, gain, stimulus):
    """Settling time to 0.1 % and overshoot of the model.

    A model that has not settled at the end of the stimulus's record is run
    again over a record four times as long, up to RECORD_LENGTHENINGS times,
    since the model costs little and a slow stage must still get a figure.
    """
    for lengthening in range(RECORD_LENGTHENINGS + 1):
        stop = stimulus.time + (stimulus.stop - stimulus.time) * 4 ** lengthening
        longer = dataclasses.replace(stimulus, stop=stop)
        time, output = step_response(loop, slewing, gain, longer)
        initial = output[0]
        try:
            settle = measure.settling_time(time, output, longer.time, initial=initial)
        except MeasureError:
            if lengthening == RECORD_LENGTHENINGS:
                raise
            continue
        return settle, measure.overshoot(time, output, longer.time, initial=initial)


def mid_slope(time, output, start, initial, window=SLEW_WINDOW):
    """Mean slope between the crossings of two fractions of a step."""
    time, output = measure._record(time, output, 3)
    final, _ = measure._final_level(time, output)
    step = final - initial
    if step == 0:
        raise MeasureError("the step has no size")
    fraction = (output - initial) / step
    after = time >= start
    crossings = []
    for level in window:
        index = np.flatnonzero(after[:-1] & (fraction[:-1] < level) & (fraction[1:] >= level))
        if index.size == 0:
            raise MeasureError(f"the step never crosses {level:.0%} of its size")
        i = int(index[0])
        part = (level - fraction[i]) / (fraction[i + 1] - fraction[i])
        crossings.append(time[i] + part * (time[i + 1] - time[i]))
    return float((window[1] - window[0]) * step / (crossings[1] - crossings[0]))


def fit_slewing(loop, gain, stimulus, slope, overshoot):
    """Slew rate and release offset that give the transistors' mid-step
    slope and overshoot."""
    slope = measure._scalar(slope, "slope")
    overshoot = measure._scalar(overshoot, "overshoot")
    if slope == 0:
        raise MeasureError("the transistors' step has no slope")
    if overshoot < 0:
        raise MeasureError(f"overshoot must not be negative, not {overshoot:g}")
    target = abs(slope)

    def errors(x):
        trial = Slewing(target * math.exp(x[0]), x[1] * RELEASE_LIMIT)
        rise, trial_slope = step_shape(loop, trial, gain, stimulus)
        return [abs(trial_slope) / target - 1, (rise - overshoot) / OVERSHOOT_SCALE]

    def slope_error(logarithm):
        try:
            return errors([logarithm, 0.0])[0]
        except MeasureError:
            return -1.0  # too slow to finish the step in the record

    def overshoot_error(release, logarithm):
        return errors([logarithm, release])[1]

    # slope alone first, which the release barely moves, then the release,
    # then both together from there
    low, high = math.log(0.3), math.log(3.0)
    if slope_error(low) * slope_error(high) > 0:
        raise MeasureError(f"no slew rate gives the transistors' slope of {target:g} V/s")
    rate = scipy.optimize.brentq(slope_error, low, high, xtol=1e-4)
    ends = overshoot_error(-1, rate), overshoot_error(1, rate)
    if ends[0] * ends[1] > 0:
        # The transistors' overshoot lies outside what any release within
        # the limit gives (a stage that slews for most of the step). The
        # release stays at the nearer bound and only the slope is matched,
        # so the model's overshoot, printed beside the transistors', differs.
        bound = -1.0 if abs(ends[0]) < abs(ends[1]) else 1.0

        def bounded_slope_error(logarithm):
            try:
                return errors([logarithm, bound])[0]
            except MeasureError:
                return -1.0

        if bounded_slope_error(low) * bounded_slope_error(high) > 0:
            raise MeasureError(f"no slew rate gives the transistors' slope of {target:g} V/s")
        rate = scipy.optimize.brentq(bounded_slope_error, low, high, xtol=1e-7)
        return Slewing(float(target * math.exp(rate)), bound * RELEASE_LIMIT)
    release = scipy.optimize.brentq(overshoot_error, -1, 1, args=(rate,), xtol=1e-4)

    solution, _, status, message = scipy.optimize.fsolve(
        errors, [rate, release], xtol=1e-7, full_output=True)
    residual = errors(solution)
    if status != 1 or abs(residual[0]) > 1e-4 or abs(residual[1]) > 1e-3:
        raise MeasureError(f"no slew rate and release give the slope {target:g} V/s and"
                           f" the overshoot {overshoot:.3%}: {message.strip()}")
    if abs(solution[1]) > 1:
        raise MeasureError(f"the release {solution[1] * RELEASE_LIMIT:g} V lies beyond {RELEASE_LIMIT} V")
    return Slewing(float(target * math.exp(solution[0])), float(solution[1] * RELEASE_LIMIT))


# ----------------------------------------------------------------------------
# Noise and SNDR
# ----------------------------------------------------------------------------

def density_at(freq, density, points):
    """Noise density in V/rtHz, interpolated in log-log."""
    freq, density = measure._record(freq, density, 2, "freq", "density")
    if freq[0] <= 0 or np.any(density <= 0):
        raise MeasureError("noise frequencies and densities must be positive")
    points = np.asarray(points, dtype=float)
    if np.any(points < freq[0]) or np.any(points > freq[-1]):
        raise MeasureError(f"the noise data cover {freq[0]:g} to {freq[-1]:g} Hz only")
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(density)))


def noise_power(freq, density, begin, end, per_decade=400):
    """Integral of density^2 from begin to end, in V^2."""
    if not begin < end:
        raise MeasureError(f"noise band {begin:g} to {end:g} Hz is empty")
    count = max(int(per_decade * math.log10(end / begin)), 2) + 1
    grid = np.geomspace(begin, end, count)
    return float(np.trapezoid(density_at(freq, density, grid) ** 2, grid))


def folded_density(freq, density, sample_rate=SAMPLE_RATE):
    """One-sided density squared on 0 to fs/2 after sampling, as a function.

    Above fs/2 the density changes little over one fs, so its images land
    spread evenly over the Nyquist band:
      S_f(f) = S(f) + (2 / fs) * integral of S from fs/2 up
    """
    freq, density = measure._record(freq, density, 2, "freq", "density")
    nyquist = sample_rate / 2
    if freq[-1] < 1000 * nyquist:
        raise MeasureError(
            f"the noise data end at {freq[-1]:g} Hz, too close to fs/2 = {nyquist:g} Hz to fold")
    aliased = noise_power(freq, density, nyquist, freq[-1]) / nyquist

    def folded(points):
        return density_at(freq, density, points) ** 2 + aliased
    return folded


def sndr_db(transfer, loop, freq, density, sample_rate=SAMPLE_RATE, points=RECORD_POINTS,
            cycles=TONE_CYCLES, amplitude=TONE_AMPLITUDE, seed=NOISE_SEED):
    """SNDR of a coherent record of the stage's output tone.

    Each harmonic of the DC cubic grows as the loop gain at its frequency
    falls: a_k(f) = a_k |1 + T(0)| / |1 + T(j 2 pi k f)|.
    """
    points = measure._count(points, "points", 64)
    cycles = measure._count(cycles, "cycles", 1)
    if math.gcd(points, cycles) != 1 or cycles >= points // 2:
        raise MeasureError(f"{cycles} cycles in {points} points is not a coherent record")
    tone = cycles * sample_rate / points

    # distortion at the tone's frequency
    suppression = abs(1 + loop(0))
    second = transfer.a2 * suppression / abs(1 + loop(2j * np.pi * 2 * tone))
    third = transfer.a3 * suppression / abs(1 + loop(2j * np.pi * 3 * tone))
    drive = amplitude / transfer.a1
    phase = 2 * np.pi * cycles * np.arange(points) / points
    source = drive * np.sin(phase)
    signal = transfer.a1 * source + second * source ** 2 + third * source ** 3

    # folded noise, shaped in frequency from a seeded draw
    folded = folded_density(freq, density, sample_rate)
    bins = np.arange(1, points // 2 + 1) * sample_rate / points
    variance = folded(bins) * sample_rate / points
    generator = np.random.default_rng(seed)
    draw = generator.standard_normal((2, bins.size))
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[1:] = points * np.sqrt(variance) * (draw[0] + 1j * draw[1]) / 2
    spectrum[-1] = points * np.sqrt(variance[-1]) * draw[0, -1]
    noise = np.fft.irfft(spectrum, n=points)

    record = signal + noise
    lines = np.abs(np.fft.rfft(record)) ** 2
    wanted = lines[cycles]
    rest = lines[1:].sum() - wanted
    if rest <= 0:
        raise MeasureError("the record holds no noise or distortion")
    return float(10 * np.log10(wanted / rest)), tone
