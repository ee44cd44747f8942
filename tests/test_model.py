# ----------------------------------------------------------------------------
# test_model.py : error and noise model against known answers
# ----------------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
import scipy.signal

from riecomp import measure
from riecomp import model


CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Loop-gain fit
# ----------------------------------------------------------------------------

def grid(begin=1e3, end=1e9, per_decade=40):
    return np.geomspace(begin, end, int(per_decade * math.log10(end / begin)) + 1)


PF = 2 * math.pi * 120e6


@pytest.mark.parametrize("zero_hz", [400e6, -400e6, 60e6], ids=["left", "right", "near"])
def test_loop_fit_returns_poles_and_zero(zero_hz):
    known = model.LoopGain(t0=300.0, p1=2 * math.pi * 40e3, p2=2 * math.pi * 45e6,
                           tz=1 / (2 * math.pi * zero_hz), pf=PF)
    freq = grid()
    fitted = model.fit_loop_gain(freq, known(2j * np.pi * freq), PF)

    assert fitted.t0 == pytest.approx(known.t0, rel=1e-4)
    assert fitted.p1 == pytest.approx(known.p1, rel=1e-4)
    assert fitted.p2 == pytest.approx(known.p2, rel=1e-4)
    assert fitted.tz == pytest.approx(known.tz, rel=1e-3)
    assert fitted.pf == PF


def test_loop_fit_phase_past_180_degrees_is_unwrapped():
    # With the feedback pole the phase passes -180 deg inside the fitted
    # band, where a wrapped phase jumps by 360 deg.
    known = model.LoopGain(t0=300.0, p1=2 * math.pi * 40e3, p2=2 * math.pi * 20e6,
                           tz=-1 / (2 * math.pi * 100e6), pf=2 * math.pi * 30e6)
    freq = grid()
    gain = known(2j * np.pi * freq)
    band = np.abs(gain) >= model.LOOP_FIT_FLOOR
    assert np.any(np.abs(np.angle(gain[band])) > 0.9 * math.pi)
    fitted = model.fit_loop_gain(freq, gain, known.pf)
    assert fitted.p2 == pytest.approx(known.p2, rel=1e-4)


def test_loop_fit_of_a_negated_loop_raises():
    known = model.LoopGain(t0=300.0, p1=2 * math.pi * 40e3, p2=2 * math.pi * 45e6, tz=0.0, pf=PF)
    freq = grid()
    with pytest.raises(measure.MeasureError, match="right sign"):
        model.fit_loop_gain(freq, -known(2j * np.pi * freq), PF)


def test_loop_fit_of_the_wrong_shape_raises():
    # a resonance near the crossover, which no two poles and a zero follow
    known = model.LoopGain(t0=300.0, p1=2 * math.pi * 40e3, p2=2 * math.pi * 45e6, tz=0.0, pf=PF)
    freq = grid()
    s = 2j * np.pi * freq
    resonance = 1 / (1 + s / (2 * math.pi * 20e6 * 5) + (s / (2 * math.pi * 20e6)) ** 2)
    with pytest.raises(measure.MeasureError, match="RMS"):
        model.fit_loop_gain(freq, known(s) * resonance, PF)


@pytest.mark.parametrize("change", ["nan", "short", "no_floor", "zero", "descending", "pole"])
def test_loop_fit_rejects(change):
    known = model.LoopGain(t0=300.0, p1=2 * math.pi * 40e3, p2=2 * math.pi * 40e6, tz=0.0)
    freq = grid()
    gain = known(2j * np.pi * freq)
    pole = math.inf
    if change == "nan":
        gain[10] = np.nan
    elif change == "short":
        freq, gain = freq[:5], gain[:5]
    elif change == "no_floor":
        freq, gain = freq[:200], gain[:200]
    elif change == "zero":
        gain[3] = 0
    elif change == "descending":
        freq = freq[::-1]
    elif change == "pole":
        pole = -1.0
    with pytest.raises(measure.MeasureError):
        model.fit_loop_gain(freq, gain, pole, floor=0.01)


def test_band_end_is_the_last_point_above_the_floor():
    freq = np.array([1.0, 2.0, 3.0, 4.0])
    assert model.band_end(freq, np.array([10, 1, 0.2, 0.05])) == 3.0
    assert model.band_end(freq, np.array([10, 0.05, 0.2, 0.3])) == 1.0
    with pytest.raises(measure.MeasureError):
        model.band_end(freq, np.array([10, 1, 0.2, 0.15]))


def test_feedback_fit_returns_beta_and_pole():
    freq = grid()
    transfer = -0.339 / (1 + 2j * np.pi * freq / PF)
    beta, pole = model.fit_feedback(freq, transfer, 100e6)
    assert beta == pytest.approx(0.339, rel=1e-6)
    assert pole == pytest.approx(PF, rel=1e-5)


@pytest.mark.parametrize("change", ["two_poles", "gain", "few", "far"])
def test_feedback_fit_rejects(change):
    freq = grid()
    s = 2j * np.pi * freq
    transfer = 0.339 / (1 + s / PF)
    end = 100e6
    if change == "two_poles":
        transfer = transfer / (1 + s / PF) ** 2
    elif change == "gain":
        transfer = transfer * 4
    elif change == "few":
        end = 1.2e3
    elif change == "far":
        transfer = 0.339 / (1 + s / (1e3 * PF))
    with pytest.raises(measure.MeasureError):
        model.fit_feedback(freq, transfer, end)


# ----------------------------------------------------------------------------
# Cubic and distortion
# ----------------------------------------------------------------------------

def test_cubic_comes_back():
    source = np.linspace(-0.4, 0.4, 17)
    output = 0.001 + 1.95 * source - 0.002 * source ** 2 - 0.03 * source ** 3
    transfer = model.fit_transfer(source, output)
    assert transfer.a0 == pytest.approx(0.001, rel=1e-6)
    assert transfer.a1 == pytest.approx(1.95, rel=1e-9)
    assert transfer.a2 == pytest.approx(-0.002, rel=1e-6)
    assert transfer.a3 == pytest.approx(-0.03, rel=1e-6)


@pytest.mark.parametrize("a3", [-0.03, 0.01])
def test_third_harmonic_of_known_cubic(a3):
    transfer = model.Transfer(0.0, 2.0, 0.0, a3)
    amplitude = 0.4
    phase = 2 * np.pi * np.arange(1024) / 1024
    source = amplitude * np.sin(phase)
    spectrum = np.abs(np.fft.rfft(2.0 * source + a3 * source ** 3))
    expected = 20 * math.log10(spectrum[3] / spectrum[1])
    assert model.harmonic_distortion_db(transfer, amplitude) == pytest.approx(expected, abs=1e-6)


def test_sndr_of_distortion_alone():
    # A flat loop gain leaves the DC cubic as it is, and a density far
    # below the distortion leaves the SNDR at the third harmonic's level.
    transfer = model.Transfer(0.0, 2.0, 0.0, -0.05)
    flat = model.LoopGain(t0=1e6, p1=1e15, p2=1e16, tz=0.0)
    freq = np.geomspace(1.0, 1e10, 201)
    density = np.full(freq.size, 1e-15)
    sndr, _ = model.sndr_db(transfer, flat, freq, density)
    expected = -model.harmonic_distortion_db(transfer, model.TONE_AMPLITUDE / 2.0)
    assert sndr == pytest.approx(expected, abs=0.05)


def test_sndr_of_white_noise_alone():
    # Every image of a white density folds into the Nyquist band, so the
    # noise is its whole power, density^2 times the bandwidth.
    transfer = model.Transfer(0.0, 2.0, 0.0, 1e-12)
    flat = model.LoopGain(t0=1e6, p1=1e15, p2=1e16, tz=0.0)
    freq = np.geomspace(1.0, 1e9, 201)
    density = np.full(freq.size, 5e-9)
    power = 5e-9 ** 2 * (1e9 - model.SAMPLE_RATE / model.RECORD_POINTS)
    expected = 10 * math.log10(model.TONE_AMPLITUDE ** 2 / 2 / power)
    sndr, tone = model.sndr_db(transfer, flat, freq, density)
    assert sndr == pytest.approx(expected, abs=0.1)
    assert tone == pytest.approx(10e3, rel=0.01)


def test_loop_gain_lifts_distortion_at_the_tone():
    transfer = model.Transfer(0.0, 2.0, 0.0, -0.005)
    freq = np.geomspace(1.0, 1e10, 201)
    density = np.full(freq.size, 1e-15)
    flat = model.LoopGain(t0=300.0, p1=1e15, p2=1e16, tz=0.0)
    falling = model.LoopGain(t0=300.0, p1=2 * math.pi * 10e3, p2=1e16, tz=0.0)
    lift = 301 / abs(1 + falling(2j * np.pi * 3 * 163 * 1e6 / 16384))
    sndr_flat, _ = model.sndr_db(transfer, flat, freq, density)
    sndr_falling, _ = model.sndr_db(transfer, falling, freq, density)
    assert sndr_flat - sndr_falling == pytest.approx(20 * math.log10(lift), abs=0.02)


@pytest.mark.parametrize("change", ["length", "flat", "nan"])
def test_transfer_fit_rejects(change):
    source = np.linspace(-0.4, 0.4, 17)
    output = 2 * source
    if change == "length":
        output = output[:-1]
    elif change == "flat":
        source = np.zeros(17)
    elif change == "nan":
        output[4] = np.nan
    with pytest.raises(measure.MeasureError):
        model.fit_transfer(source, output)


def test_noise_rejects():
    freq = np.geomspace(10.0, 1e6, 50)
    with pytest.raises(measure.MeasureError):
        model.folded_density(freq, np.full(50, 1e-8))          # ends below 1000 fs/2
    with pytest.raises(measure.MeasureError):
        model.density_at(freq, -np.ones(50), [100.0])
    with pytest.raises(measure.MeasureError):
        model.density_at(freq, np.ones(50), [1.0])             # below the data
    wide = np.geomspace(10.0, 1e10, 50)
    with pytest.raises(measure.MeasureError):
        model.sndr_db(model.Transfer(0, 2, 0, -0.01), model.LoopGain(300, 1e5, 1e8, 0.0),
                      wide, np.full(50, 1e-8), cycles=128)      # not coherent


# ----------------------------------------------------------------------------
# Step model
# ----------------------------------------------------------------------------

LOOP = model.LoopGain(t0=270.0, p1=2 * math.pi * 44e3, p2=2 * math.pi * 48e6, tz=-0.2e-9, pf=PF)
STEP = model.StepInput(-0.2, 0.2, 50e-9, 2e-9, 450e-9)
GAIN = 1.94


def linear_reference(loop, stimulus, gain):
    """Settling and overshoot of G T / (1 + T) for the stimulus's ramp,
    from scipy's lsim."""
    numerator = loop.t0 * np.array([loop.tz, 1.0])
    denominator = np.polymul(np.polymul([1 / loop.p1, 1], [1 / loop.p2, 1]), [1 / loop.pf, 1])
    closed = scipy.signal.lti(numerator, np.polyadd(denominator, numerator))
    grid = np.linspace(0, stimulus.stop - stimulus.time, 40001)
    ideal = gain * (1 + loop.t0) / loop.t0
    size = stimulus.end - stimulus.start
    edge = np.clip(grid / stimulus.edge, 0, 1) * size
    _, linear, _ = scipy.signal.lsim(closed, edge, grid)
    time = stimulus.time + grid
    output = stimulus.start * gain + ideal * linear
    initial = stimulus.start * gain
    return (measure.settling_time(time, output, stimulus.time, initial=initial),
            measure.overshoot(time, output, stimulus.time, initial=initial))


@pytest.mark.parametrize("size", [0.4, 0.05])
def test_fast_slewing_is_the_linear_closed_loop(size):
    # With the pair never steered, the step is G T / (1 + T), source and
    # feedback both through the summing node's pole, and its settling to
    # 0.1 % from the step's start is that of the linear system.
    stimulus = model.StepInput(-size / 2, size / 2, 50e-9, 2e-9, 450e-9)
    expected, rise = linear_reference(LOOP, stimulus, GAIN)
    settle, model_rise = model.settling(LOOP, model.Slewing(1e15, 0.0), GAIN, stimulus)
    assert settle == pytest.approx(expected, rel=0.005)
    assert model_rise == pytest.approx(rise, rel=0.01, abs=1e-6)
    assert 20e-9 < settle < 80e-9


def test_settling_counts_from_the_step_not_the_record():
    later = dataclasses.replace(STEP, time=100e-9, stop=500e-9)
    first, _ = model.settling(LOOP, model.Slewing(1e15, 0.0), GAIN, STEP)
    second, _ = model.settling(LOOP, model.Slewing(1e15, 0.0), GAIN, later)
    assert second == pytest.approx(first, rel=1e-3)


def test_slow_slewing_sets_the_slope():
    rate = 5e6
    time, output = model.step_response(LOOP, model.Slewing(rate, 0.0), GAIN, STEP)
    middle = (output > -0.1) & (output < 0.1)
    slope = np.polyfit(time[middle], output[middle], 1)[0]
    assert slope == pytest.approx(rate, rel=0.02)


def test_slow_model_gets_a_longer_record():
    # At 1 V/us the 0.78 V step takes about 800 ns, beyond the 400 ns after
    # the step that the stimulus holds.
    settle, _ = model.settling(LOOP, model.Slewing(1e6, 0.0), GAIN, STEP)
    assert 0.7e-6 < settle < 1.0e-6


def test_release_shape():
    assert model.release_shape(0.0) == 0.0
    assert model.release_shape(1e-2) == pytest.approx(0.5e-6, rel=1e-2)
    assert model.release_shape(50.0) == pytest.approx(1.0)
    assert model.release_shape(-50.0) == pytest.approx(-1.0)


def test_lag_released_at_the_end_raises_the_overshoot():
    fast, _ = model.settling(LOOP, model.Slewing(20e6, 0.0), GAIN, STEP)
    rises = [model.settling(LOOP, model.Slewing(20e6, release), GAIN, STEP)[1]
             for release in (0.02, 0.0, -0.02)]
    assert rises[0] < rises[1] < rises[2]


# ----------------------------------------------------------------------------
# Open-loop record
# ----------------------------------------------------------------------------

def open_drive(time):
    """open_loop.sp's drive: down for 22 ns from 20 ns, up for 44 ns from 100 ns."""
    points = [(0, 0), (20e-9, 0), (22e-9, -0.25), (42e-9, -0.25), (44e-9, 0),
              (100e-9, 0), (102e-9, 0.25), (144e-9, 0.25), (146e-9, 0), (260e-9, 0)]
    return np.interp(time, *zip(*points))


def known_record(slewing, offset=0.0):
    time = np.linspace(0, 260e-9, 5201)
    drive = open_drive(time)
    output = model.open_response(LOOP, slewing, 0.339, time, drive)
    half = output / 2
    return model.open_record(time, 0.9 + drive / 2 + offset, 0.9 - drive / 2 + offset,
                             0.9 + half + 0.01, 0.9 - half + 0.01, (115e-9, 139e-9), 144e-9)


@pytest.mark.parametrize("release", [-0.03, 0.02])
def test_open_loop_fit_round_trip(release):
    known = model.Slewing(21e6, release)
    fitted, slope, jump = model.fit_open_loop(LOOP, 0.339, known_record(known))
    assert fitted.rate == pytest.approx(known.rate, rel=1e-4)
    assert fitted.release == pytest.approx(known.release, abs=2e-5)
    assert slope == pytest.approx(21e6, rel=0.05)
    assert jump > 0.03


def test_open_loop_jump_follows_the_lag():
    small = model.fit_open_loop(LOOP, 0.339, known_record(model.Slewing(21e6, 0.0)))[2]
    large = model.fit_open_loop(LOOP, 0.339, known_record(model.Slewing(21e6, -0.05)))[2]
    # released as far as the drive steers the pair, h(u) of its 0.25 V
    steered = model.release_shape(LOOP.gain_bandwidth * 0.25 / 0.339 / 21e6)
    assert large - small == pytest.approx(0.05 * steered, rel=0.05)


def test_open_loop_fit_outside_its_range_raises():
    record = known_record(model.Slewing(21e6, -2 * model.RELEASE_RANGE))
    with pytest.raises(measure.MeasureError, match="release"):
        model.fit_open_loop(LOOP, 0.339, record)


def test_open_record_rejects():
    time = np.linspace(0, 260e-9, 101)
    flat = np.full(time.size, 0.9)
    with pytest.raises(measure.MeasureError):
        model.open_record(time, flat, flat, flat, flat, (139e-9, 115e-9), 144e-9)   # reversed window
    with pytest.raises(measure.MeasureError):
        model.open_record(time, flat, flat, flat, flat, (115e-9, 139e-9), 250e-9)   # jump past the end
    with pytest.raises(measure.MeasureError):
        model.open_record(time + 1e-9, flat, flat, flat, flat, (115e-9, 139e-9), 144e-9)
    with pytest.raises(measure.MeasureError):
        model.open_record(time, flat, flat[:-1], flat, flat, (115e-9, 139e-9), 144e-9)
    record = model.open_record(time, flat, flat, flat, flat, (115e-9, 139e-9), 144e-9)
    with pytest.raises(measure.MeasureError, match="no slope"):
        model.fit_open_loop(LOOP, 0.339, record)


# ----------------------------------------------------------------------------
# Simulator log
# ----------------------------------------------------------------------------

def test_transfer_log():
    source, output = model.read_transfer(CASES / "transfer_good.log", 3)
    assert list(source) == [-0.4, 0.0, 0.4]
    assert list(output) == pytest.approx([-0.7765685, 1.3e-12, 0.7765685])


@pytest.mark.parametrize("name, count", [
    ("transfer_good.log", 4),              # a point missing
    ("transfer_garbled.log", 3),           # an unparsable value
    ("transfer_cut.log", 3),               # a point without its output
    ("transfer_fallback.log", 3),          # operating point by transient
    ("missing.log", 3),
])
def test_transfer_log_rejects(name, count):
    with pytest.raises(measure.MeasureError):
        model.read_transfer(CASES / name, count)
