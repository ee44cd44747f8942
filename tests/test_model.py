# ----------------------------------------------------------------------------
# test_model.py : error and noise model against known answers
# ----------------------------------------------------------------------------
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


@pytest.mark.parametrize("zero_hz", [150e6, -150e6, 60e6], ids=["left", "right", "near"])
def test_loop_fit_returns_poles_and_zero(zero_hz):
    known = model.LoopGain(t0=300.0, p1=2 * math.pi * 40e3, p2=2 * math.pi * 40e6,
                           tz=1 / (2 * math.pi * zero_hz))
    freq = grid()
    fitted = model.fit_loop_gain(freq, known(2j * np.pi * freq))

    assert fitted.t0 == pytest.approx(known.t0, rel=1e-3)
    assert fitted.p1 == pytest.approx(known.p1, rel=1e-3)
    assert fitted.p2 == pytest.approx(known.p2, rel=1e-3)
    assert fitted.tz == pytest.approx(known.tz, rel=1e-2)


def test_loop_fit_swapped_poles_are_not_accepted():
    # p2 below p1 would be a fit that swapped the poles; the answer must
    # still come back with p1 the lower one
    known = model.LoopGain(t0=100.0, p1=2 * math.pi * 1e5, p2=2 * math.pi * 1e8, tz=0.0)
    freq = grid()
    fitted = model.fit_loop_gain(freq, known(2j * np.pi * freq))
    assert fitted.p1 < fitted.p2
    assert fitted.p1 == pytest.approx(known.p1, rel=1e-3)


@pytest.mark.parametrize("change", ["nan", "short", "no_floor", "zero", "descending"])
def test_loop_fit_rejects(change):
    known = model.LoopGain(t0=300.0, p1=2 * math.pi * 40e3, p2=2 * math.pi * 40e6, tz=0.0)
    freq = grid()
    gain = known(2j * np.pi * freq)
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
    with pytest.raises(measure.MeasureError):
        model.fit_loop_gain(freq, gain, floor=0.01)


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

LOOP = model.LoopGain(t0=270.0, p1=2 * math.pi * 44e3, p2=2 * math.pi * 42e6, tz=-1e-9)
STEP = model.StepInput(-0.2, 0.2, 50e-9, 2e-9, 450e-9)


def test_fast_slewing_is_the_linear_closed_loop():
    # With the pair never steered, the step is T / (1 + T) times the ideal
    # gain, and its settling is that of the linear system.
    time, output = model.step_response(LOOP, model.Slewing(1e15, 0.0), 1.94, STEP)

    numerator = LOOP.t0 * np.array([LOOP.tz, 1.0])
    denominator = np.polymul([1 / LOOP.p1, 1], [1 / LOOP.p2, 1])
    closed = scipy.signal.lti(numerator, np.polyadd(denominator, numerator))
    grid = np.linspace(0, 400e-9, 40001)
    ideal = 1.94 * (1 + LOOP.t0) / LOOP.t0
    edge = np.clip(grid / STEP.edge, 0, 1) * 0.4
    _, linear, _ = scipy.signal.lsim(closed, edge, grid)
    reference = STEP.time + grid
    expected = measure.settling_time(reference, -0.2 * 1.94 + ideal * linear, STEP.time,
                                     initial=-0.2 * 1.94)
    settle = measure.settling_time(time, output, STEP.time, initial=output[0])
    assert settle == pytest.approx(expected, rel=0.01)
    assert output[-1] == pytest.approx(0.2 * 1.94, rel=1e-6)


def test_slow_slewing_sets_the_slope():
    rate = 5e6
    time, output = model.step_response(LOOP, model.Slewing(rate, 0.0), 1.94, STEP)
    slope = model.mid_slope(time, output, STEP.time, output[0])
    assert slope == pytest.approx(rate, rel=0.02)


def test_slewing_fit_round_trip():
    known = model.Slewing(19e6, -0.08)
    rise, slope = model.step_shape(LOOP, known, 1.94, STEP)
    fitted = model.fit_slewing(LOOP, 1.94, STEP, slope, rise)
    assert fitted.rate == pytest.approx(known.rate, rel=1e-3)
    assert fitted.release == pytest.approx(known.release, rel=1e-2)


def test_slow_model_gets_a_longer_record():
    # At 1 V/us the 0.78 V step takes about 800 ns, beyond the 400 ns after
    # the step that the stimulus holds.
    settle, _ = model.settling(LOOP, model.Slewing(1e6, 0.0), 1.94, STEP)
    assert 0.7e-6 < settle < 1.0e-6


def test_release_shape():
    assert model.release_shape(0.0) == 0.0
    assert model.release_shape(1e-2) == pytest.approx(0.5e-6, rel=1e-2)
    assert model.release_shape(50.0) == pytest.approx(1.0)
    assert model.release_shape(-50.0) == pytest.approx(-1.0)


def test_slewing_fit_holds_the_release_at_its_bound():
    # An overshoot that no release within the limit reaches keeps the
    # release at the nearer bound and still matches the slope.
    known = model.Slewing(19e6, -model.RELEASE_LIMIT)
    rise, slope = model.step_shape(LOOP, known, 1.94, STEP)
    fitted = model.fit_slewing(LOOP, 1.94, STEP, slope, rise * 3 + 0.01)
    assert fitted.release == -model.RELEASE_LIMIT
    assert model.step_shape(LOOP, fitted, 1.94, STEP)[1] == pytest.approx(slope, rel=1e-3)


@pytest.mark.parametrize("slope, overshoot", [(0.0, 0.001), (20e6, -0.001), (1e3, 0.001)])
def test_slewing_fit_rejects(slope, overshoot):
    with pytest.raises(measure.MeasureError):
        model.fit_slewing(LOOP, 1.94, STEP, slope, overshoot)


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
