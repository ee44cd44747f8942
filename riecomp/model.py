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

LOOP_FIT_FLOOR      = 0.1       # lowest |T| fitted, about 10 fu
LOOP_FIT_RESIDUAL   = 0.02      # largest RMS error of the fit, nepers and radians
LOOP_FIT_REACH      = 30        # feedback pole resolved up to this times the band's end
RECORD_LENGTHENINGS = 2
SOLVER_STEP         = 0.1e-9    # s, largest step of the time-domain model
SOLVER_TOLERANCE    = 1e-8

# open-loop slewing record (open_loop.sp)
OPEN_SETTLE         = 15e-9     # s after the drive's edge before the slope is read
OPEN_TAIL           = 5e-9      # s before the release where the slope stops
OPEN_JUMP           = 25e-9     # s after the release where the jump is read
SLEW_RANGE          = (0.3, 3.0)    # slew rate searched, times the record's slope
RELEASE_RANGE       = 0.5       # V differential, release searched either side of 0
OPEN_ROUNDS         = 6


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
# T(s) = T0 (1 + s tz) / ((1 + s/p1) (1 + s/p2) (1 + s/pf))
# The OTA's gain holds p1, p2 and tz. tz is signed: a positive tz is the
# left-half-plane zero that Rz sets, a negative one the right-half-plane
# feedthrough of Cc, into which the fit also lumps the OTA's poles above p2.
# pf is the feedback network's pole at the input pins, (200 + Rin) || Rf
# with the pair's and the wiring's capacitance, from the network's own
# transfer.

@dataclasses.dataclass(frozen=True)
class LoopGain:
    t0: float               # DC loop gain
    p1: float               # rad/s
    p2: float               # rad/s
    tz: float               # s
    pf: float = math.inf    # rad/s

    def poles(self):
        return (self.p1, self.p2, self.pf)

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        value = self.t0 * (1 + s * self.tz)
        for pole in self.poles():
            value = value / (1 + s / pole)
        return value

    def log(self, omega):
        """ln T(j omega) with a continuous phase that starts at 0."""
        omega = np.asarray(omega, dtype=float)
        magnitude = math.log(self.t0) + 0.5 * np.log1p((omega * self.tz) ** 2)
        phase = np.arctan(omega * self.tz)
        for pole in self.poles():
            magnitude = magnitude - 0.5 * np.log1p((omega / pole) ** 2)
            phase = phase - np.arctan(omega / pole)
        return magnitude + 1j * phase

    @property
    def gain_bandwidth(self):
        """T0 p1 in rad/s, the loop's unity-gain frequency for p2 far off."""
        return self.t0 * self.p1


def _continuous_log(gain):
    return np.log(np.abs(gain)) + 1j * np.unwrap(np.angle(gain))


def fit_feedback(freq, transfer, end):
    """beta0 and pf of the feedback network's transfer from the outputs to
    the input pins, v(sump, sumn) / v(outp, outn), fitted up to end Hz."""
    freq, transfer = measure._record(freq, transfer, 8, "freq", "transfer", complex)
    end = measure._scalar(end, "end")
    if freq[0] <= 0:
        raise MeasureError(f"freq must be positive, not {freq[0]:g}")
    if np.any(transfer == 0):
        raise MeasureError("the feedback transfer is zero at some frequency")
    band = freq <= end
    if np.count_nonzero(band) < 8:
        raise MeasureError(f"fewer than 8 points of the feedback transfer lie below {end:g} Hz")
    if not 0 < abs(transfer[0]) < 1:
        raise MeasureError(f"the feedback transfer is {abs(transfer[0]):g} at DC, not a divider")
    omega = 2 * np.pi * freq[band]
    sign = 1.0 if transfer[0].real > 0 else -1.0
    if abs(np.angle(transfer[0] / sign)) > 0.1:
        raise MeasureError("the feedback transfer is neither in phase nor in antiphase at its lowest frequency")
    target = _continuous_log(transfer[band] / sign)

    def residual(x):
        error = x[0] - np.log1p(1j * omega / math.exp(x[1])) - target
        return np.concatenate((error.real, error.imag))

    start = [math.log(abs(transfer[0])), math.log(10 * omega[-1])]
    result = scipy.optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    rms = math.sqrt(np.mean(residual(result.x) ** 2))
    beta, pole = math.exp(result.x[0]), math.exp(result.x[1])
    if not result.success or rms > LOOP_FIT_RESIDUAL:
        raise MeasureError(f"the feedback transfer is no single pole up to {end:g} Hz (RMS error {rms:.3g})")
    if pole > LOOP_FIT_REACH * omega[-1]:
        raise MeasureError(f"the feedback pole ({pole:g} rad/s) lies beyond {LOOP_FIT_REACH} times"
                           " the fitted band's end, where the data can't place it")
    return beta, pole


def band_end(freq, gain, floor=LOOP_FIT_FLOOR):
    """Last frequency above |T| = floor, where the loop-gain fit ends."""
    freq, gain = measure._record(freq, gain, 2, "freq", "gain", complex)
    below = np.flatnonzero(np.abs(gain) < floor)
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"|gain| does not fall below {floor:g} inside the record")
    return float(freq[below[0] - 1])


def fit_loop_gain(freq, gain, feedback_pole=math.inf, floor=LOOP_FIT_FLOOR):
    """Fit T0, p1, p2 and tz to a loop gain from its lowest frequency
    down to |T| = floor, with the feedback pole given, on the complex
    logarithm with the phase unwrapped from DC (gain in nepers, phase in
    radians)."""
    freq, gain = measure._record(freq, gain, 8, "freq", "gain", complex)
    floor = measure._scalar(floor, "floor")
    if freq[0] <= 0:
        raise MeasureError(f"freq must be positive, not {freq[0]:g}")
    if not 0 < floor < 1:
        raise MeasureError(f"floor must lie between 0 and 1, not {floor:g}")
    if np.any(gain == 0):
        raise MeasureError("gain is zero at some frequency")
    if abs(np.angle(gain[0])) > math.pi / 4:
        raise MeasureError(
            f"the loop gain's phase is {math.degrees(np.angle(gain[0])):.0f} deg at its lowest"
            " frequency; a loop of the right sign starts near 0")
    unity = measure.crossover(freq, gain)

    # fitted band, ended at the first point below floor
    below = np.flatnonzero(np.abs(gain) < floor)
    if below.size == 0:
        raise MeasureError(f"|gain| never falls below {floor:g}, the band has no end")
    if below[0] < 10:
        raise MeasureError(f"only {below[0]} points lie above |gain| = {floor:g}")
    band = slice(0, int(below[0]))
    omega = 2 * np.pi * freq[band]
    target = _continuous_log(gain[band])
    if not feedback_pole > 0:
        raise MeasureError(f"the feedback pole must be positive, not {feedback_pole:g}")

    def build(x):
        return LoopGain(math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), x[3] * 1e-9, feedback_pole)

    def residual(x):
        error = build(x).log(omega) - target
        return np.concatenate((error.real, error.imag))

    t0 = abs(gain[0])
    crossing = 2 * np.pi * unity
    start = [math.log(t0), math.log(crossing / t0), math.log(3 * crossing), 0.0]
    result = scipy.optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise MeasureError(f"the loop-gain fit did not converge: {result.message}")
    loop = build(result.x)

    # range of the fit
    rms = math.sqrt(np.mean(residual(result.x) ** 2))
    if rms > LOOP_FIT_RESIDUAL:
        raise MeasureError(f"the loop-gain fit leaves an RMS error of {rms:.3g}, over {LOOP_FIT_RESIDUAL}")
    if not loop.p1 < crossing < loop.p2:
        raise MeasureError(
            f"the fitted poles do not straddle the crossover: p1 {loop.p1:g}, fu {crossing:g},"
            f" p2 {loop.p2:g} rad/s")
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
# Differential, referred to the output, with wT = T0 p1:
#   dvc/dt = SR tanh(u) - p1 vc           Miller capacitor, lossy by p1
#   w      = vc + tz dvc/dt + vr h(u)
#   dvo/dt = p2 (w - vo)
#   dep/dt = pf (e - ep)                  error at the input pins
#   u      = wT ep / SR
# With the loop closed, e = G x(t) - vo and G = a1 (1 + T0) / T0, and the
# summing nodes' pole pf filters source and feedback alike. With the loop
# opened at the input pins, ep = vid / beta0 at once. The pair's tanh
# limits the current into Cc. h(u) = tanh(u) (1 - sech(u)) is
# zero to third order about u = 0 and tends to sign(u) while the pair is
# steered, so vr is the offset between output and capacitor beyond the
# linear terms, held while slewing and released when slewing ends, without
# changing T(s). A negative vr is a lag.

@dataclasses.dataclass(frozen=True)
class Slewing:
    rate: float       # V/s differential, SR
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


def _respond(loop, slewing, error, stop, state, grid, filtered):
    """Integrates the model from state [vc, vo, ep]. error(t, vo) is the
    error that the input pins see, through the summing node's pole pf when
    filtered, at once when not."""
    if not slewing.rate > 0:
        raise MeasureError(f"the slew rate must be positive, not {slewing.rate:g}")
    omega = loop.gain_bandwidth
    filtered = filtered and math.isfinite(loop.pf)

    def derivative(t, values):
        vc, vo, ep = (float(value) for value in values)
        if filtered:
            follow = loop.pf * (error(t, vo) - ep)
        else:
            ep, follow = error(t, vo), 0.0
        u = omega * ep / slewing.rate
        steered = math.tanh(u)
        shape = steered * (1 - 1 / math.cosh(min(abs(u), 700.0)))
        charge = slewing.rate * steered - loop.p1 * vc
        target = vc + loop.tz * charge + slewing.release * shape
        return [charge, loop.p2 * (target - vo), follow]

    solution = scipy.integrate.solve_ivp(
        derivative, (0.0, stop), state, t_eval=grid, method="LSODA",
        rtol=SOLVER_TOLERANCE, atol=SOLVER_TOLERANCE * 1e-2, max_step=SOLVER_STEP)
    if not solution.success:
        raise MeasureError(f"the step model did not integrate: {solution.message}")
    return solution.y[1]


def step_response(loop, slewing, gain, stimulus, points=None):
    """Time and differential output of the closed stage for a source step."""
    ideal = gain * (1 + loop.t0) / loop.t0
    omega = loop.gain_bandwidth

    def error(t, vo):
        return ideal * stimulus(t) - vo

    def drive(vo):
        u = omega * error(0.0, vo) / slewing.rate
        return slewing.rate * math.tanh(u), float(release_shape(u))

    # operating point before the step
    def balance(vo):
        current, shape = drive(vo)
        return current / loop.p1 + slewing.release * shape - vo
    if not slewing.rate > 0:
        raise MeasureError(f"the slew rate must be positive, not {slewing.rate:g}")
    level = ideal * stimulus(0.0)
    span = abs(level) + 2 * abs(slewing.release) + 1.0
    vo0 = scipy.optimize.brentq(balance, level - span, level + span, xtol=1e-15)
    vc0 = drive(vo0)[0] / loop.p1

    points = points or int(round(stimulus.stop / 0.01e-9)) + 1
    grid = np.linspace(0.0, stimulus.stop, points)
    return grid, _respond(loop, slewing, error, stimulus.stop, [vc0, vo0, error(0.0, vo0)], grid, True)


def open_response(loop, slewing, beta, time, drive):
    """Differential output of the OTA opened at its input pins, for a
    differential pin voltage drive(t) sampled on time (from 0 at rest)."""
    time, drive = measure._record(time, drive, 3, "time", "drive")
    beta = measure._scalar(beta, "beta")
    if not 0 < beta < 1:
        raise MeasureError(f"beta must lie between 0 and 1, not {beta:g}")
    if time[0] != 0 or drive[0] != 0:
        raise MeasureError("the open-loop drive must start at rest at time 0")

    def error(t, vo):
        return np.interp(t, time, drive) / beta
    return _respond(loop, slewing, error, time[-1], [0.0, 0.0, 0.0], time, False)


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


# ----------------------------------------------------------------------------
# Slew rate and release from the open-loop record
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class OpenRecord:
    time: np.ndarray      # s, from 0 at rest
    drive: np.ndarray     # V differential at the input pins, 0 at rest
    output: np.ndarray    # V differential at the outputs, 0 at rest
    slew: tuple           # s, start and end of the slewing drive
    release: float        # s, start of the drive's edge back to rest


def open_record(time, pin_p, pin_n, out_p, out_n, slew, release):
    """An open-loop record referred to its resting levels at time 0."""
    time, pin_p = measure._record(time, pin_p, 10, "time", "pin_p")
    for name, values in (("pin_n", pin_n), ("out_p", out_p), ("out_n", out_n)):
        measure._record(time, values, 10, "time", name)
    slew = tuple(measure._scalar(value, "slew") for value in slew)
    release = measure._scalar(release, "release")
    if time[0] != 0:
        raise MeasureError(f"the open-loop record starts at {time[0]:g} s, not 0")
    if not (0 < slew[0] < slew[1] <= release and release + OPEN_JUMP <= time[-1]):
        raise MeasureError(
            f"the slewing window {slew[0]:g} to {slew[1]:g} s and the release at {release:g} s"
            f" do not fit a record of {time[-1]:g} s")
    drive = np.asarray(pin_p, dtype=float) - np.asarray(pin_n, dtype=float)
    output = np.asarray(out_p, dtype=float) - np.asarray(out_n, dtype=float)
    return OpenRecord(time, drive - drive[0], output - output[0], slew, release)


def open_figures(time, output, slew, release):
    """Slope while slewing (least squares over the window) and the jump of
    the output from the release to OPEN_JUMP after it."""
    window = (time >= slew[0]) & (time <= slew[1])
    if np.count_nonzero(window) < 5:
        raise MeasureError("the slewing window holds fewer than 5 points")
    slope = np.polyfit(time[window], output[window], 1)[0]
    jump = np.interp(release + OPEN_JUMP, time, output) - np.interp(release, time, output)
    return float(slope), float(jump)


def fit_open_loop(loop, beta, record):
    """Slew rate and release that give the open-loop record's slope while
    slewing and its jump at the release."""
    slope, jump = open_figures(record.time, record.output, record.slew, record.release)
    if slope == 0:
        raise MeasureError("the open-loop record has no slope while slewing")

    def model_figures(rate, release):
        trial = Slewing(rate, release)
        output = open_response(loop, trial, beta, record.time, record.drive)
        return open_figures(record.time, output, record.slew, record.release)

    def solve(function, low, high, what):
        ends = function(low), function(high)
        if ends[0] * ends[1] > 0:
            raise MeasureError(f"no {what} between {low:g} and {high:g} matches the open-loop record")
        return scipy.optimize.brentq(function, low, high, xtol=1e-7 * max(abs(low), abs(high)))

    # The slope depends little on the release, which only shifts the output
    # while the pair is steered, so each is solved in turn until the slope
    # holds with the release solved.
    target = abs(slope)
    release = 0.0
    for _ in range(OPEN_ROUNDS):
        rate = solve(lambda rate: abs(model_figures(rate, release)[0]) / target - 1,
                     SLEW_RANGE[0] * target, SLEW_RANGE[1] * target, "slew rate")
        release = solve(lambda release: model_figures(rate, release)[1] - jump,
                        -RELEASE_RANGE, RELEASE_RANGE, "release")
        check = model_figures(rate, release)[0]
        if abs(abs(check) / target - 1) <= 1e-4:
            break
    else:
        raise MeasureError(f"with the release solved, the model's slope is {check:g} V/s,"
                           f" not the record's {slope:g} V/s, after {OPEN_ROUNDS} rounds")
    return Slewing(float(rate), float(release)), slope, jump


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
