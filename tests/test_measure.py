# ----------------------------------------------------------------------------
# test_measure.py : measurement library against known answers
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest
import scipy.optimize
import scipy.signal

from riecomp import measure


NATURAL_FREQUENCY = 2 * math.pi * 10e6     # rad/s
STEP_START        = 150e-9
RECORD_END        = 1.5e-6
MEAN_SAMPLE_STEP  = 0.5e-9


# ----------------------------------------------------------------------------
# Reference signals
# ----------------------------------------------------------------------------

def uneven_grid(begin, end, mean_step, seed):
    """Rising time grid with steps spread from 0.5 to 1.5 times mean_step."""
    generator = np.random.default_rng(seed)
    count = int((end - begin) / mean_step) + 1
    steps = generator.uniform(0.5, 1.5, count)
    steps *= (end - begin) / steps.sum()
    return begin + np.concatenate(([0.0], np.cumsum(steps)))


def second_order_unit_step(elapsed, zeta, natural):
    elapsed = np.maximum(elapsed, 0.0)
    if zeta < 1:
        damped = natural * math.sqrt(1 - zeta ** 2)
        envelope = np.exp(-zeta * natural * elapsed) / math.sqrt(1 - zeta ** 2)
        return 1 - envelope * np.sin(damped * elapsed + math.acos(zeta))
    root = math.sqrt(zeta ** 2 - 1)
    slow = natural * (zeta - root)
    fast = natural * (zeta + root)
    return 1 - (fast * np.exp(-slow * elapsed) - slow * np.exp(-fast * elapsed)) / (fast - slow)


def step_record(response, initial, size, seed=1):
    time = uneven_grid(0.0, RECORD_END, MEAN_SAMPLE_STEP, seed)
    unit = np.where(time >= STEP_START, response(time - STEP_START), 0.0)
    return time, initial + size * unit


def exact_settling(error, band_limit, horizon, points=200001):
    """Last time |error| equals band_limit, by a dense scan and a root search."""
    elapsed = np.linspace(0.0, horizon, points)
    outside = np.abs(error(elapsed)) > band_limit
    last = np.flatnonzero(outside)[-1]
    return scipy.optimize.brentq(
        lambda value: abs(error(value)) - band_limit,
        elapsed[last], elapsed[last + 1], xtol=1e-18, rtol=1e-14)


def q_of_overshoot(fraction):
    logarithm = math.log(fraction)
    zeta = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    return 1 / (2 * zeta)


def third_order_unit_step(zeta, pole_ratio):
    """Step response of a second-order pair and a real pole, time in 1/natural."""
    numerator = [pole_ratio]
    denominator = np.polymul(np.polymul([1, 2 * zeta, 1], [1, pole_ratio]), [1, 0])
    residues, poles, _ = scipy.signal.residue(numerator, denominator)

    def response(normalised):
        normalised = np.atleast_1d(np.maximum(normalised, 0.0))
        terms = residues[:, None] * np.exp(poles[:, None] * normalised[None, :])
        return np.real(terms.sum(axis=0))
    return response


# ----------------------------------------------------------------------------
# Second-order step
# ----------------------------------------------------------------------------

EDGES = [
    pytest.param(0.5, 0.8, id="rising"),
    pytest.param(1.3, -0.8, id="falling"),
    pytest.param(1.2, -0.35, id="falling-small"),
]


@pytest.mark.parametrize("initial, size", EDGES)
@pytest.mark.parametrize("zeta", [0.6, 0.8, 0.9])
def test_second_order_step(zeta, initial, size):
    time, value = step_record(
        lambda elapsed: second_order_unit_step(elapsed, zeta, NATURAL_FREQUENCY),
        initial, size)

    band = 1e-3
    expected_settling = exact_settling(
        lambda elapsed: size * (second_order_unit_step(elapsed, zeta, NATURAL_FREQUENCY) - 1),
        band * abs(size), 1e-6)
    expected_overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))

    settling = measure.settling_time(time, value, STEP_START, band)
    assert settling == pytest.approx(expected_settling, rel=0.01)

    fraction = measure.overshoot(time, value, STEP_START)
    assert fraction == pytest.approx(expected_overshoot, rel=0.01)
    assert measure.q_from_overshoot(fraction) == pytest.approx(1 / (2 * zeta), rel=0.01)


def test_settling_levels_given_explicitly():
    zeta = 0.7
    time, value = step_record(
        lambda elapsed: second_order_unit_step(elapsed, zeta, NATURAL_FREQUENCY), 0.2, 0.8)
    expected = exact_settling(
        lambda elapsed: 0.8 * (second_order_unit_step(elapsed, zeta, NATURAL_FREQUENCY) - 1),
        1e-2 * 0.8, 1e-6)

    settling = measure.settling_time(time, value, STEP_START, band=1e-2, initial=0.2, final=1.0)
    assert settling == pytest.approx(expected, rel=0.01)


def test_settling_is_not_quantised_to_the_grid():
    # A coarse grid must still give the interpolated crossing
    zeta = 0.8
    time = np.linspace(0.0, RECORD_END, 751)
    unit = np.where(time >= STEP_START,
                    second_order_unit_step(time - STEP_START, zeta, NATURAL_FREQUENCY), 0.0)
    expected = exact_settling(
        lambda elapsed: second_order_unit_step(elapsed, zeta, NATURAL_FREQUENCY) - 1,
        1e-3, 1e-6)

    settling = measure.settling_time(time, unit, STEP_START)
    assert settling == pytest.approx(expected, rel=0.01)
    assert not np.any(np.isclose(STEP_START + settling, time, rtol=0, atol=1e-12))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_band_entry_interpolates_the_last_crossing(sign):
    # error 5, 3, then a line from 3 down to -1 between 2 and 4 s: it last
    # enters the 2 band at 2.5 s; the same with the sign flipped
    times = np.array([0.0, 1.0, 2.0, 4.0, 5.0])
    errors = sign * np.array([5.0, 3.0, 3.0, -1.0, 0.5])
    assert measure.band_entry(times, errors, 2.0) == pytest.approx(2.5)


def test_band_entry_of_errors_that_stay_inside_is_none():
    assert measure.band_entry(np.arange(4.0), np.array([0.1, -0.2, 0.1, 0.0]), 0.5) is None


def test_band_entry_rejects_a_record_that_ends_outside():
    with pytest.raises(measure.MeasureError, match="end of the record"):
        measure.band_entry(np.arange(3.0), np.array([0.0, 0.1, 0.9]), 0.5)


# ----------------------------------------------------------------------------
# Third-order step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.5, 0.6])
def test_third_order_q_follows_overshoot(zeta):
    response = third_order_unit_step(zeta, 8.0)

    dense = np.linspace(0.0, 40.0, 400001)
    reference_overshoot = response(dense).max() - 1
    reference_q = q_of_overshoot(reference_overshoot)
    pair_q = 1 / (2 * zeta)
    assert abs(reference_q - pair_q) / pair_q > 2e-3

    time, value = step_record(
        lambda elapsed: response(NATURAL_FREQUENCY * elapsed), 0.5, 0.8, seed=3)
    fraction = measure.overshoot(time, value, STEP_START)
    q = measure.q_from_overshoot(fraction)

    assert fraction == pytest.approx(reference_overshoot, rel=2e-3)
    assert q == pytest.approx(reference_q, rel=2e-4)


# ----------------------------------------------------------------------------
# Steps without overshoot
# ----------------------------------------------------------------------------

NO_OVERSHOOT = [
    pytest.param(lambda elapsed: 1 - np.exp(-elapsed / 20e-9), id="first-order"),
    pytest.param(lambda elapsed: second_order_unit_step(elapsed, 1.2, NATURAL_FREQUENCY),
                 id="zeta-1.2"),
]


@pytest.mark.parametrize("response", NO_OVERSHOOT)
@pytest.mark.parametrize("initial, size", EDGES)
def test_step_without_overshoot(response, initial, size):
    time, value = step_record(response, initial, size)

    fraction = measure.overshoot(time, value, STEP_START)
    assert fraction == pytest.approx(0.0, abs=1e-12)

    q = measure.q_from_overshoot(fraction)
    assert q == 0.0
    assert measure.smallest_code([0.9, 0.7, q]) == (2, 0.0)


def test_first_order_settling():
    time, value = step_record(lambda elapsed: 1 - np.exp(-elapsed / 20e-9), 0.5, 0.8)
    expected = 20e-9 * math.log(1e3)
    assert measure.settling_time(time, value, STEP_START) == pytest.approx(expected, rel=0.01)


# ----------------------------------------------------------------------------
# Q from overshoot
# ----------------------------------------------------------------------------

def test_q_from_overshoot_known_values():
    # zeta = 1/sqrt(2) gives an overshoot of exactly exp(-pi)
    assert measure.q_from_overshoot(math.exp(-math.pi)) == pytest.approx(1 / math.sqrt(2))
    assert measure.overshoot_from_q(1 / math.sqrt(2)) == pytest.approx(math.exp(-math.pi))
    assert measure.overshoot_from_q(1.0) == pytest.approx(math.exp(-math.pi / math.sqrt(3)))


@pytest.mark.parametrize("q", [0.51, 0.55, 0.6, 0.8, 2.0, 5.0])
def test_q_round_trip(q):
    fraction = measure.overshoot_from_q(q)
    assert measure.q_from_overshoot(fraction, floor=0.0) == pytest.approx(q, rel=1e-9)


def test_q_below_floor_reads_zero():
    # Q = 0.51 rings by about 2e-7, far below the default floor
    assert measure.overshoot_from_q(0.51) < 2e-5
    assert measure.q_from_overshoot(measure.overshoot_from_q(0.51)) == 0.0
    assert measure.q_from_overshoot(measure.overshoot_from_q(0.55)) == pytest.approx(0.55)


def test_q_floor():
    assert measure.q_from_overshoot(0.0) == 0.0
    assert measure.q_from_overshoot(2e-5) == 0.0
    assert measure.q_from_overshoot(1e-3, floor=1e-3) == 0.0
    assert 0.5 < measure.q_from_overshoot(2.1e-5) < 0.53
    assert measure.overshoot_from_q(0.5) == 0.0
    assert measure.overshoot_from_q(0.3) == 0.0
    assert measure.overshoot_from_q(0.0) == 0.0


@pytest.mark.parametrize("fraction", [-1e-6, 1.0, 1.5, float("nan"), float("inf"), "0.1x", None])
def test_q_from_overshoot_rejects(fraction):
    with pytest.raises(measure.MeasureError):
        measure.q_from_overshoot(fraction)


@pytest.mark.parametrize("q", [-0.1, float("nan"), float("inf")])
def test_overshoot_from_q_rejects(q):
    with pytest.raises(measure.MeasureError):
        measure.overshoot_from_q(q)


# ----------------------------------------------------------------------------
# Trim code choice and worst case
# ----------------------------------------------------------------------------

def test_overdamped_bank():
    code, q = measure.smallest_code([0.0] * 8)
    assert code == 0
    assert q == 0.0
    assert not 0.5 <= q <= 0.6


@pytest.mark.parametrize("q_by_code, expected", [
    ([0.9, 0.7, 0.58, 0.52, 0.0, 0.0, 0.0, 0.0], (2, 0.58)),
    ([0.0, 0.0, 0.0, 0.0, 0.52, 0.58, 0.7, 0.9], (0, 0.0)),
    ([0.95, 0.8, 0.66, 0.61, 0.59, 0.55, 0.0, 0.0], (4, 0.59)),
    ([0.95, 0.8, 0.66, 0.6, 0.61, 0.55, 0.0, 0.0], (3, 0.6)),
    ([0.55, 0.95, 0.8, 0.66, 0.61, 0.59, 0.0, 0.0], (0, 0.55)),
])
def test_smallest_code(q_by_code, expected):
    assert measure.smallest_code(q_by_code) == expected


def test_smallest_code_limit():
    bank = [0.9, 0.7, 0.58, 0.52, 0.0, 0.0, 0.0, 0.0]
    assert measure.smallest_code(bank, q_max=0.55) == (3, 0.52)
    assert measure.smallest_code(bank, q_max=0.75) == (1, 0.7)


@pytest.mark.parametrize("q_by_code", [
    [0.9, 0.8, 0.7, 0.65, 0.62, 0.61, 0.605, 0.7],
    [],
    [0.9, float("nan"), 0.5],
    [0.9, -0.1, 0.5],
])
def test_smallest_code_rejects(q_by_code):
    with pytest.raises(measure.MeasureError):
        measure.smallest_code(q_by_code)


# ----------------------------------------------------------------------------
# Trim code read back from the bank's gates
# ----------------------------------------------------------------------------

def gate_levels(code, supply, high=1.0, low=0.0):
    """Bit and complement levels of a code, least significant bit first."""
    bits = [(code >> index) & 1 for index in range(3)]
    return ([supply * (high if bit else low) for bit in bits],
            [supply * (low if bit else high) for bit in bits])


@pytest.mark.parametrize("code", range(8))
@pytest.mark.parametrize("supply", [1.62, 1.98])
def test_trim_code_at_the_rails(code, supply):
    bits, complements = gate_levels(code, supply)
    assert measure.trim_code(bits, complements, supply) == (code, [])


def test_trim_code_bit_order():
    assert measure.trim_code([1.8, 0.0, 0.0], [0.0, 1.8, 1.8], 1.8) == (1, [])
    assert measure.trim_code([0.0, 0.0, 1.8], [1.8, 1.8, 0.0], 1.8) == (4, [])


def test_trim_code_within_margin():
    bits, complements = gate_levels(6, 1.8, high=0.905, low=0.095)
    assert measure.trim_code(bits, complements, 1.8) == (6, [])


@pytest.mark.parametrize("high, low", [(0.895, 0.0), (1.0, 0.105), (0.5, 0.5)])
def test_trim_code_outside_margin(high, low):
    bits, complements = gate_levels(5, 1.8, high=high, low=low)
    code, invalid = measure.trim_code(bits, complements, 1.8)
    assert code is None
    assert invalid == [0, 1, 2]


def test_trim_code_swapped_complement():
    bits, complements = gate_levels(4, 1.8)
    complements[2] = 1.8
    assert measure.trim_code(bits, complements, 1.8) == (None, [2])
    bits, complements = gate_levels(4, 1.8)
    bits[0], complements[0] = 0.0, 0.0
    assert measure.trim_code(bits, complements, 1.8) == (None, [0])


@pytest.mark.parametrize("bits, complements, supply", [
    ([1.8, 0.0], [0.0, 1.8, 1.8], 1.8),
    ([], [], 1.8),
    ([1.8, float("nan"), 0.0], [0.0, 1.8, 1.8], 1.8),
    ([1.8, 0.0, 0.0], [0.0, 1.8, 1.8], 0.0),
    ([1.8, 0.0, 0.0], [0.0, 1.8, 1.8], float("nan")),
    (["high", "low", "low"], [0.0, 1.8, 1.8], 1.8),
])
def test_trim_code_rejects(bits, complements, supply):
    with pytest.raises(measure.MeasureError):
        measure.trim_code(bits, complements, supply)


@pytest.mark.parametrize("values, sense, expected", [
    ([5.0, 2.0, 9.0, 4.0], "min", (1, 2.0)),
    ([4.0, 9.0, 2.0, 5.0], "min", (2, 2.0)),
    ([5.0, 2.0, 9.0, 4.0], "max", (2, 9.0)),
    ([4.0, 9.0, 2.0, 5.0], "max", (1, 9.0)),
    ([-3.0, -7.0], "min", (1, -7.0)),
    ([-7.0, -3.0], "max", (1, -3.0)),
])
def test_worst(values, sense, expected):
    assert measure.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [
    ([], "min"),
    ([1.0, float("nan")], "max"),
    ([1.0, 2.0], "minimum"),
    ([1.0, 2.0], None),
])
def test_worst_rejects(values, sense):
    with pytest.raises(measure.MeasureError):
        measure.worst(values, sense)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

# Driver: a current gm(s) * v_in flows into node X, with gm(s) = -gm0/(1 + s/p1)
# and v_in = k v(Y). Node X has go and Cx to ground, node Y has gl and Cy.
GM0   = 1e-3
POLE1 = 2 * math.pi * 50e6
GO    = 1e-5
GL    = 1e-4
CX    = 1e-12
CY    = 2e-12
K     = 1 / 3


def probe_runs(frequency):
    """tv and ti of the probed loop, from nodal analysis at one frequency."""
    s = 2j * math.pi * frequency
    transconductance = -GM0 / (1 + s / POLE1) * K
    admittance_x = GO + s * CX
    admittance_y = GL + s * CY

    # Unknowns v(X), v(Y) and the probe current from X to Y
    nodal = np.array([
        [admittance_x, -transconductance, 1],
        [0, admittance_y, -1],
        [-1, 1, 0],
    ], dtype=complex)

    voltage_x, voltage_y, _ = np.linalg.solve(nodal, [0, 0, 1])
    tv = -voltage_x / voltage_y

    voltage_x, voltage_y, _ = np.linalg.solve(nodal, [0, 1, 0])
    current_x = admittance_x * voltage_x - transconductance * voltage_y
    current_y = admittance_y * voltage_y
    assert current_x + current_y == pytest.approx(1.0, rel=1e-12)
    ti = current_x / current_y
    return tv, ti


def test_middlebrook_matches_return_ratio():
    frequency = np.logspace(0, 10, 201)
    runs = np.array([probe_runs(point) for point in frequency])
    tv, ti = runs[:, 0], runs[:, 1]

    s = 2j * math.pi * frequency
    expected = GM0 * K / ((1 + s / POLE1) * (GO + GL + s * (CX + CY)))
    loop_gain = measure.middlebrook(tv, ti)

    assert np.max(np.abs(loop_gain / expected - 1)) < 1e-9
    assert loop_gain[0].real > 0
    assert np.max(np.abs(tv / expected - 1)) > 0.01
    assert np.max(np.abs(ti / expected - 1)) > 0.01


def test_middlebrook_rejects():
    with pytest.raises(measure.MeasureError):
        measure.middlebrook([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.middlebrook([1.0, complex("nan")], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.middlebrook([], [])
    with pytest.raises(measure.MeasureError):
        measure.middlebrook([-1.0], [-1.0])


@pytest.mark.parametrize("unity, pole2", [
    (2 * math.pi * 100e6, 2 * math.pi * 150e6),
    (2 * math.pi * 100e6, 2 * math.pi * 400e6),
    (2 * math.pi * 30e6, 2 * math.pi * 20e6),
])
def test_two_pole_crossover_and_margin(unity, pole2):
    frequency = np.logspace(3, 10, 7 * 40 + 1)
    s = 2j * math.pi * frequency
    gain = unity / (s * (1 + s / pole2))

    crossing = math.sqrt(pole2 ** 2 / 2 * (math.sqrt(1 + 4 * unity ** 2 / pole2 ** 2) - 1))
    margin = 90 - math.degrees(math.atan(crossing / pole2))

    assert measure.crossover(frequency, gain) == pytest.approx(crossing / (2 * math.pi), rel=0.005)
    assert measure.phase_margin(frequency, gain) == pytest.approx(margin, abs=0.1)


def test_three_pole_margin_below_zero():
    # Crossover phase lies beyond -180, so it is wrong unless unwrapped
    dc_gain = 1e4
    poles = 2 * math.pi * np.array([10e3, 5e6, 20e6])
    frequency = np.logspace(2, 10, 8 * 50 + 1)

    def loop(omega):
        return dc_gain / np.prod(1 + 1j * np.asarray(omega)[..., None] / poles, axis=-1)

    crossing = scipy.optimize.brentq(lambda omega: abs(loop(omega)) - 1, poles[0], 1e10)
    margin = 180 - math.degrees(np.sum(np.arctan(crossing / poles)))
    assert margin < -10

    gain = loop(2 * math.pi * frequency)
    assert measure.crossover(frequency, gain) == pytest.approx(crossing / (2 * math.pi), rel=0.005)
    assert measure.phase_margin(frequency, gain) == pytest.approx(margin, abs=0.1)


def test_margin_of_middlebrook_loop():
    frequency = np.logspace(0, 10, 10 * 40 + 1)
    runs = np.array([probe_runs(point) for point in frequency])
    loop_gain = measure.middlebrook(runs[:, 0], runs[:, 1])

    def magnitude(omega):
        s = 1j * omega
        return abs(GM0 * K / ((1 + s / POLE1) * (GO + GL + s * (CX + CY)))) - 1

    crossing = scipy.optimize.brentq(magnitude, 1.0, 1e11)
    pole_load = (GO + GL) / (CX + CY)
    margin = 180 - math.degrees(math.atan(crossing / POLE1) + math.atan(crossing / pole_load))

    assert measure.phase_margin(frequency, loop_gain) == pytest.approx(margin, abs=0.1)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -loop_gain)


def winding(loop, rotation):
    """Counter-clockwise turns of 1 + loop * exp(-j rotation) around 0, for
    omega from -infinity to +infinity."""
    omega = np.logspace(-3, 13, 40001)
    upper = 1 + loop(omega) * np.exp(-1j * math.radians(rotation))
    path = np.concatenate((np.conj(upper[::-1]), upper))
    return round(float(np.sum(np.diff(np.unwrap(np.angle(path))))) / (2 * math.pi))


def test_margin_with_one_unstable_open_loop_pole():
    # A negative loop seen through a positive inner loop of gain 12, as when
    # a second common-mode path stays closed, starts near -180 degrees.
    def loop(omega):
        s = 1j * np.asarray(omega)
        forward = 300 / ((1 + s / (2 * math.pi * 10e3)) * (1 + s / (2 * math.pi * 20e6)) * (1 + s / (2 * math.pi * 50e6)))
        inner = 12 / (1 + s / (2 * math.pi * 1e3))
        return forward / (1 - inner)

    frequency = np.logspace(2, 10, 8 * 50 + 1)
    gain = loop(2 * math.pi * frequency)
    margin = measure.phase_margin(frequency, gain, unstable_poles=1)
    assert 20 < margin < 90

    # one open-loop right-half-plane pole: stable while the locus winds once
    assert winding(loop, 0) == 1
    assert winding(loop, margin - 2) == 1
    assert winding(loop, margin + 2) != 1

    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, gain)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, gain, unstable_poles=2)
    stable = 1e3 / (2j * math.pi * frequency / (2 * math.pi * 1e3) + 1)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, stable, unstable_poles=1)


def test_loop_gain_rejects():
    frequency = np.logspace(3, 9, 61)
    s = 2j * math.pi * frequency
    two_pole = 2 * math.pi * 1e6 / (s * (1 + s / (2 * math.pi * 3e6)))

    with pytest.raises(measure.MeasureError):
        measure.crossover(frequency, two_pole / 1e6)
    with pytest.raises(measure.MeasureError):
        measure.crossover(frequency, 1e6 + 0 * s)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole / 1e6)
    with pytest.raises(measure.MeasureError):
        measure.crossover(frequency[::-1], two_pole)
    with pytest.raises(measure.MeasureError):
        measure.crossover(frequency[:-1], two_pole)
    with pytest.raises(measure.MeasureError):
        measure.crossover(-frequency[::-1], two_pole)

    # A second crossover from a resonance above the first
    peaked = two_pole * (1 + 1e5 * np.exp(-np.log10(frequency / 300e6) ** 2 / 0.01))
    assert np.abs(peaked[-20:]).max() > 1
    with pytest.raises(measure.MeasureError):
        measure.crossover(frequency, peaked)


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

TONE      = 100e3
AMPLITUDE = 0.4


def tone_record(third_db, fifth_db, periods=6, seed=5, lead=None, second_db=None):
    time = uneven_grid(0.0, periods / TONE, 1 / (TONE * 1000), seed)
    phase = 2 * math.pi * TONE * time
    value = 0.9 + AMPLITUDE * np.sin(phase + 0.3)
    if second_db is not None:
        value += AMPLITUDE * 10 ** (second_db / 20) * np.sin(2 * phase - 0.7)
    if third_db is not None:
        value += AMPLITUDE * 10 ** (third_db / 20) * np.sin(3 * phase + 1.1)
    if fifth_db is not None:
        value += AMPLITUDE * 10 ** (fifth_db / 20) * np.sin(5 * phase - 0.4)
    if lead is not None:
        value = np.where(time < lead, np.clip(value, 0.6, 1.2), value)
    return time, value


def test_thd_known_harmonics():
    time, value = tone_record(-70, -80)
    expected = 20 * math.log10(math.sqrt(1e-7 + 1e-8))
    assert measure.thd_db(time, value, TONE, 4) == pytest.approx(expected, abs=0.3)


def test_thd_doubled_harmonics_read_6_db_higher():
    time, value = tone_record(-70, -80)
    base = measure.thd_db(time, value, TONE, 4)
    time, value = tone_record(-70 + 20 * math.log10(2), -80 + 20 * math.log10(2))
    doubled = measure.thd_db(time, value, TONE, 4)
    assert doubled - base == pytest.approx(20 * math.log10(2), abs=0.1)


def test_thd_third_doubled_alone():
    time, value = tone_record(-70 + 20 * math.log10(2), -80)
    expected = 20 * math.log10(math.sqrt(4e-7 + 1e-8))
    assert measure.thd_db(time, value, TONE, 4) == pytest.approx(expected, abs=0.3)


def test_thd_second_harmonic_alone():
    time, value = tone_record(None, None, second_db=-70)
    assert measure.thd_db(time, value, TONE, 4) == pytest.approx(-70, abs=0.3)

    time, value = tone_record(None, None, second_db=-70 + 20 * math.log10(2))
    assert measure.thd_db(time, value, TONE, 4) == pytest.approx(-70 + 20 * math.log10(2), abs=0.3)


def test_thd_second_with_third():
    time, value = tone_record(-76, None, second_db=-70)
    expected = 10 * math.log10(1e-7 + 10 ** -7.6)
    assert measure.thd_db(time, value, TONE, 4) == pytest.approx(expected, abs=0.3)
    assert measure.thd_db(time, value, TONE, 4, harmonics=2) == pytest.approx(-70, abs=0.3)


def test_thd_pure_sine():
    time, value = tone_record(None, None)
    assert measure.thd_db(time, value, TONE, 4) < -100


def test_thd_window_position():
    # The first two periods are clipped, the last four are clean
    time, value = tone_record(-70, -80, lead=2 / TONE)
    clean = 20 * math.log10(math.sqrt(1e-7 + 1e-8))
    assert measure.thd_db(time, value, TONE, 4) == pytest.approx(clean, abs=0.3)
    assert measure.thd_db(time, value, TONE, 4, start=2 / TONE) == pytest.approx(clean, abs=0.3)
    assert measure.thd_db(time, value, TONE, 2, start=0.0) > -30


def test_thd_harmonic_count():
    time, value = tone_record(-70, -80)
    third_only = 20 * math.log10(math.sqrt(1e-7))
    assert measure.thd_db(time, value, TONE, 4, harmonics=3) == pytest.approx(third_only, abs=0.3)


def test_thd_rejects():
    time, value = tone_record(-70, -80, periods=4)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, TONE, 5)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, TONE, 2, start=3 / TONE)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, TONE, 2, start=-1e-6)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, 1.3 * TONE, 4)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, TONE, 0)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, TONE, 2.5)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, -TONE, 4)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, TONE, 4, harmonics=1)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, value, TONE, 4, harmonics=1000)
    with pytest.raises(measure.MeasureError):
        measure.thd_db(time, np.full_like(value, 0.9), TONE, 4)


# ----------------------------------------------------------------------------
# Garbled step records
# ----------------------------------------------------------------------------

def good_step():
    return step_record(
        lambda elapsed: second_order_unit_step(elapsed, 0.8, NATURAL_FREQUENCY), 0.5, 0.8)


STEP_FUNCTIONS = [
    pytest.param(lambda time, value, start: measure.settling_time(time, value, start),
                 id="settling"),
    pytest.param(lambda time, value, start: measure.overshoot(time, value, start),
                 id="overshoot"),
]


@pytest.mark.parametrize("function", STEP_FUNCTIONS)
def test_step_rejects_garbled_input(function):
    time, value = good_step()

    broken = value.copy()
    broken[400] = np.nan
    with pytest.raises(measure.MeasureError):
        function(time, broken, STEP_START)

    broken = value.copy()
    broken[-1] = np.inf
    with pytest.raises(measure.MeasureError):
        function(time, broken, STEP_START)

    shuffled = time.copy()
    shuffled[[500, 501]] = shuffled[[501, 500]]
    with pytest.raises(measure.MeasureError):
        function(shuffled, value, STEP_START)

    repeated = time.copy()
    repeated[501] = repeated[500]
    with pytest.raises(measure.MeasureError):
        function(repeated, value, STEP_START)

    with pytest.raises(measure.MeasureError):
        function(time[:-1], value, STEP_START)
    with pytest.raises(measure.MeasureError):
        function(time[:2], value[:2], 0.0)
    with pytest.raises(measure.MeasureError):
        function([], [], 0.0)
    with pytest.raises(measure.MeasureError):
        function(time, value, -1e-9)
    with pytest.raises(measure.MeasureError):
        function(time, value, 2 * RECORD_END)
    with pytest.raises(measure.MeasureError):
        function(time, value, float("nan"))
    with pytest.raises(measure.MeasureError):
        function(time, np.full_like(value, 0.7), STEP_START)


def test_settling_rejects_unsettled_record():
    time, value = good_step()
    short = time < STEP_START + 60e-9

    # Ends out of band of the given final level
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time[short], value[short], STEP_START, final=1.3)

    # Still moving in the tail that gives the final level
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time[short], value[short], STEP_START)

    ramp = 0.5 + 0.8 * time / time[-1]
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, ramp, STEP_START)


def test_settling_rejects_band():
    time, value = good_step()
    for band in (0.0, -1e-3, 1.0, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.settling_time(time, value, STEP_START, band=band)


def test_step_start_in_final_tail():
    time, value = good_step()
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, value, 0.99 * RECORD_END)


# ----------------------------------------------------------------------------
# Simulator tables
# ----------------------------------------------------------------------------

def write_table(path, table):
    # Same number format as wrdata at its default precision
    np.savetxt(path, table, fmt="% .8e")
    return path


def test_read_columns(tmp_path):
    table = np.array([[0.0, 0.5, 0.0, -1e-3],
                      [1e-9, 0.51, 1e-9, -2e-3],
                      [2e-9, 0.52, 2e-9, -3e-3]])
    path = write_table(tmp_path / "step.txt", table)
    read = measure.read_columns(path)
    assert read.shape == (3, 4)
    assert np.allclose(read, table, rtol=1e-8, atol=0)
    assert np.array_equal(measure.read_columns(str(path), count=4), read)


def test_read_vectors(tmp_path):
    scale = np.array([0.0, 1e-9, 2e-9, 3e-9])
    outp = np.array([0.9, 1.0, 1.1, 1.2])
    outn = np.array([0.9, 0.8, 0.7, 0.6])
    path = write_table(tmp_path / "out.txt", np.column_stack([scale, outp, scale, outn]))

    x, vectors = measure.read_vectors(path, ["outp", "outn"])
    assert np.allclose(x, scale)
    assert list(vectors) == ["outp", "outn"]
    assert np.allclose(vectors["outp"], outp)
    assert np.allclose(vectors["outn"], outn)

    with pytest.raises(measure.MeasureError):
        measure.read_vectors(path, ["outp"])
    with pytest.raises(measure.MeasureError):
        measure.read_vectors(path, ["outp", "outp"])
    with pytest.raises(measure.MeasureError):
        measure.read_vectors(path, [])

    shifted = write_table(tmp_path / "shifted.txt",
                          np.column_stack([scale, outp, scale + 1e-12, outn]))
    with pytest.raises(measure.MeasureError):
        measure.read_vectors(shifted, ["outp", "outn"])


def test_read_complex_vectors(tmp_path):
    frequency = np.array([1e3, 1e4, 1e5])
    loop = np.array([100 - 1j, 10 - 5j, 0.5 - 2j])
    path = write_table(tmp_path / "ac.txt",
                       np.column_stack([frequency, loop.real, loop.imag]))
    x, vectors = measure.read_vectors(path, ["loop"], complex_values=True)
    assert np.allclose(x, frequency)
    assert np.allclose(vectors["loop"], loop)


@pytest.mark.parametrize("text", [
    "",
    "\n  \n",
    "0.0 1.0\n1.0e-9 abc\n",
    "0.0 1.0\n1.0e-9 1.0.0\n",
    "0.0 1.0\n1.0e-9 1e\n",
    "0.0 1.0\n1.0e-9 nan\n",
    "0.0 1.0\n1.0e-9 inf\n",
    "0.0 1.0\n1.0e-9 1e999\n",
    "time v(out)\n0.0 1.0\n",
    "0.0 1.0\n1.0e-9\n",
    "0.0 1.0\n1.0e-9 2.0 3.0\n",
])
def test_read_columns_rejects(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path)


def test_read_columns_missing_and_count(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "missing.txt")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path)

    path = write_table(tmp_path / "pair.txt", np.array([[0.0, 1.0], [1e-9, 1.1]]))
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, count=4)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, count=0)

    binary = tmp_path / "binary.raw"
    binary.write_bytes(b"\x00\xff\xfe\x81")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(binary)


# ----------------------------------------------------------------------------
# Sampling switch
# ----------------------------------------------------------------------------

def square_clock(time, period, high_from, high_to, edge):
    """Trapezoid clock of unit height, high from high_from to high_to of each period."""
    phase = np.mod(time, period)
    rising = np.clip((phase - high_from) / edge, 0, 1)
    falling = np.clip((phase - high_to) / edge, 0, 1)
    return rising - falling


def test_track_windows_of_known_clock():
    time = uneven_grid(0, 100e-9, 0.05e-9, seed=7)
    clock = square_clock(time, 50e-9, 20e-9, 45e-9, 2e-9)
    windows = measure.track_windows(time, clock, 0.5)
    assert len(windows) == 2
    for index, (begin, end) in enumerate(windows):
        assert begin == pytest.approx(index * 50e-9 + 21e-9, abs=0.06e-9)
        assert end == pytest.approx(index * 50e-9 + 46e-9, abs=0.06e-9)


def test_track_windows_open_at_both_ends():
    time = np.linspace(0, 10e-9, 1001)
    clock = np.where((time < 3e-9) | (time > 7e-9), 1.8, 0.0)
    windows = measure.track_windows(time, clock, 0.9)
    assert windows[0][0] == 0.0
    assert windows[-1][1] == pytest.approx(10e-9)
    assert len(windows) == 2


def test_track_windows_rejects():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.track_windows(time, np.zeros(11), 0.9)
    with pytest.raises(measure.MeasureError):
        measure.track_windows(time, np.ones(10), 0.5)
    with pytest.raises(measure.MeasureError):
        measure.track_windows(time, np.full(11, np.nan), 0.5)
    with pytest.raises(measure.MeasureError):
        measure.track_windows(time, np.ones(11), "half")


@pytest.mark.parametrize("first_error, second_error", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_largest_difference_takes_the_window_worst(first_error, second_error):
    time = np.linspace(0, 10e-6, 10001)
    output = 0.9 + 0.4 * np.sin(2 * math.pi * 100e3 * time)
    held = output.copy()
    held[(time > 2e-6) & (time < 2.1e-6)] += first_error
    held[(time > 6e-6) & (time < 6.1e-6)] -= second_error
    held[time < 1e-6] += 0.5
    assert measure.largest_difference(time, output, held, 1e-6, 10e-6) == pytest.approx(
        max(first_error, second_error))
    assert measure.largest_difference(time, output, held, 0, 10e-6) == pytest.approx(0.5)


def test_largest_difference_rejects():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.largest_difference(time, time, time, 0.5e-6, 0.4e-6)
    with pytest.raises(measure.MeasureError):
        measure.largest_difference(time, time, time, 0.5e-6, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.largest_difference(time, time, time[:-1], 0, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.largest_difference(time, time, time, 0.5e-6, 0.505e-6)


@pytest.mark.parametrize("resistance", [47.0, 180.0])
def test_on_resistance_of_known_resistor(resistance):
    time = np.linspace(0, 50e-9, 5001)
    current = 100e-6 * np.clip((time - 26e-9) / 2e-9, 0, 1) * np.clip((46e-9 - time) / 2e-9, 0, 1)
    near = np.full_like(time, 0.9)
    far = near - resistance * current
    assert measure.on_resistance(time, near, far, current, 21e-9, 47e-9) == pytest.approx(resistance)

    # current the other way
    assert measure.on_resistance(time, far, near, -current, 21e-9, 47e-9) == pytest.approx(resistance)


def test_on_resistance_rejects():
    time = np.linspace(0, 50e-9, 501)
    level = np.full_like(time, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.on_resistance(time, level, level, np.zeros_like(time), 0, 50e-9)
    with pytest.raises(measure.MeasureError):
        measure.on_resistance(time, level, level, np.ones_like(time), 40e-9, 60e-9)


def test_charge_of_known_pulse():
    time = uneven_grid(0, 20e-9, 0.01e-9, seed=3)
    current = np.where((time > 5e-9) & (time < 7e-9), -50e-6, 0.0)
    assert measure.charge(time, current, 4e-9, 10e-9) == pytest.approx(-100e-15, rel=0.02)
    assert measure.charge(time, current, 8e-9, 10e-9) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.charge(time, current, 15e-9, 25e-9)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, current, 10e-9, 4e-9)


# ----------------------------------------------------------------------------
# Tester readings
# ----------------------------------------------------------------------------

TESTER_INTERVAL = 10e-9
TESTER_START    = 50e-9
TESTER_FINAL    = 300e-9
TESTER_STEP     = 0.1       # V at the sampling capacitors
READING_NOISE   = 250e-6    # V rms, flat to 50 MHz, so white on the grid

# Peak times after the step: the design review's figure, and the stage's at tt
REVIEW_PEAK = 47e-9
STAGE_PEAK  = 39e-9


def analytic_step(q, peak=REVIEW_PEAK, end=400e-9, points=40001):
    """Analytic 100 mV step of pole Q q that peaks at peak after the step."""
    zeta = 1 / (2 * q)
    natural = math.pi / (peak * math.sqrt(1 - zeta ** 2))
    time = np.linspace(0.0, end, points)
    unit = np.where(time > TESTER_START,
                    second_order_unit_step(time - TESTER_START, zeta, natural), 0.0)
    return time, 0.9 + TESTER_STEP * unit


def sampled_reader(q, delay, seed, peak=REVIEW_PEAK, fit="spline"):
    """Sampled step, with draw and reading functions that add the noise."""
    time, value = analytic_step(q, peak)
    grid, samples = measure.sample(time, value, TESTER_INTERVAL, TESTER_START + delay)
    kept = grid >= TESTER_START + delay - TESTER_INTERVAL
    grid, samples = grid[kept], samples[kept]

    frequency = np.geomspace(1e3, 50e6, 200)
    spectrum = np.full_like(frequency, READING_NOISE / math.sqrt(50e6))
    covariance = measure.noise_covariance(frequency, spectrum, TESTER_INTERVAL, grid.size)
    generator = np.random.default_rng(seed)

    def draw(count):
        return samples + measure.noise_records(covariance, count, generator)

    def reading(record):
        return measure.sampled_overshoot(grid, record, TESTER_START, TESTER_FINAL, fit=fit)

    return grid, samples, draw, reading


def test_sample_on_the_grid():
    time = uneven_grid(0.0, 400e-9, 0.05e-9, seed=11)
    value = 0.2 + 1e6 * time
    grid, samples = measure.sample(time, value, 10e-9, 52.5e-9)
    assert grid.size == 40
    assert grid[0] == pytest.approx(2.5e-9)
    assert np.allclose(np.diff(grid), 10e-9, rtol=1e-9, atol=0)
    assert np.any(np.isclose(grid, 52.5e-9, rtol=0, atol=1e-15))
    assert np.allclose(samples, 0.2 + 1e6 * grid, rtol=1e-12, atol=1e-12)


def test_sample_rejects():
    time = np.linspace(0.0, 100e-9, 101)
    value = np.sin(time * 1e8)
    for interval in (0.0, -10e-9, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.sample(time, value, interval, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.sample(time, value, 60e-9, 0.0)
    broken = value.copy()
    broken[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.sample(time, broken, 10e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.sample(time[::-1], value, 10e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.sample(time, value[:-1], 10e-9, 0.0)


@pytest.mark.parametrize("vertex", [3.0, 3.3, 2.6])
def test_peak_fit_of_a_parabola(vertex):
    position = np.arange(7.0)
    samples = 1.2 - 0.05 * (position - vertex) ** 2
    assert measure.peak_fit(samples) == pytest.approx((vertex, 1.2))
    assert measure.peak_fit(-samples, sign=-1) == pytest.approx((vertex, -1.2))


def test_peak_fit_at_an_end():
    assert measure.peak_fit([3.0, 2.0, 1.0]) == (0.0, 3.0)
    assert measure.peak_fit([1.0, 2.0, 3.0]) == (2.0, 3.0)
    assert measure.peak_fit([1.0, 2.0, 3.0], sign=-1) == (0.0, 1.0)
    assert measure.peak_fit([1.0, 1.0, 1.0, 1.0]) == (0.0, 1.0)


def test_peak_fit_rejects():
    for sign in (0, 2, True, "up", None):
        with pytest.raises(measure.MeasureError):
            measure.peak_fit([1.0, 2.0, 1.0], sign=sign)
    with pytest.raises(measure.MeasureError):
        measure.peak_fit([1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.peak_fit([1.0, float("nan"), 1.0])
    with pytest.raises(measure.MeasureError):
        measure.peak_fit([[1.0, 2.0, 1.0]])


@pytest.mark.parametrize("size", [TESTER_STEP, -TESTER_STEP])
def test_sampled_overshoot_on_a_fine_grid(size):
    time, value = analytic_step(0.7)
    value = 0.9 + (value - 0.9) * size / TESTER_STEP
    grid, samples = measure.sample(time, value, 1e-9, TESTER_START)
    kept = grid >= TESTER_START - 1e-9
    for fit in measure.PEAK_FITS:
        fraction = measure.sampled_overshoot(
            grid[kept], samples[kept], TESTER_START, TESTER_FINAL, fit=fit)
        assert fraction == pytest.approx(measure.overshoot_from_q(0.7), rel=2e-3)


def test_sampled_overshoot_of_an_overdamped_step():
    time = np.linspace(0.0, 400e-9, 41)
    samples = np.where(time > TESTER_START, 1.0 - 0.1 * np.exp(-(time - TESTER_START) / 20e-9), 0.9)
    assert measure.sampled_overshoot(time, samples, TESTER_START, TESTER_FINAL) == pytest.approx(0.0, abs=1e-5)


def test_sampled_overshoot_rejects():
    time, value = analytic_step(0.7)
    grid, samples = measure.sample(time, value, TESTER_INTERVAL, TESTER_START)
    with pytest.raises(measure.MeasureError):
        measure.sampled_overshoot(grid, samples, TESTER_FINAL, TESTER_START)
    with pytest.raises(measure.MeasureError):
        measure.sampled_overshoot(grid, samples, TESTER_START, grid[-1])
    with pytest.raises(measure.MeasureError):
        measure.sampled_overshoot(grid, samples, TESTER_START, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.sampled_overshoot(grid, np.full_like(samples, 0.9), TESTER_START, TESTER_FINAL)
    with pytest.raises(measure.MeasureError):
        measure.sampled_overshoot(grid, samples, TESTER_START, TESTER_FINAL, initial="low")
    broken = samples.copy()
    broken[9] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.sampled_overshoot(grid, broken, TESTER_START, TESTER_FINAL)
    with pytest.raises(measure.MeasureError):
        measure.sampled_overshoot(grid[:-1], samples, TESTER_START, TESTER_FINAL)


def spline_cubic(position):
    return 0.7 - 0.04 * (position - 3.4) ** 2 - 0.01 * (position - 3.4) ** 3


def test_spline_peak_of_a_cubic():
    # The not-a-knot spline through samples of a cubic is the cubic itself
    position = np.arange(8.0)
    dense = np.linspace(2.0, 5.0, 300001)
    peak = dense[np.argmax(spline_cubic(dense))]
    assert measure.spline_peak(spline_cubic(position)) == pytest.approx(
        (peak, spline_cubic(peak)), rel=1e-6)
    assert measure.spline_peak(-spline_cubic(position), sign=-1) == pytest.approx(
        (peak, -spline_cubic(peak)), rel=1e-6)


def test_spline_peak_rejects():
    for sign in (0, 2, True, None):
        with pytest.raises(measure.MeasureError):
            measure.spline_peak([1.0, 2.0, 1.5, 1.0], sign=sign)
    with pytest.raises(measure.MeasureError):
        measure.spline_peak([1.0, 2.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.spline_peak([1.0, 2.0, float("inf"), 1.0])


def test_sampled_overshoot_rejects_an_unknown_fit():
    time, value = analytic_step(0.7)
    grid, samples = measure.sample(time, value, TESTER_INTERVAL, TESTER_START)
    for fit in ("cubic", None, ""):
        with pytest.raises(measure.MeasureError):
            measure.sampled_overshoot(grid, samples, TESTER_START, TESTER_FINAL, fit=fit)


# The Q = 0.606 step overshoots by 1.02 mV against 0.88 mV at Q = 0.6, and
# the Q = 0.594 step by 0.75 mV. The delays include those at which the
# parabola and the bare samples read lowest.
GRID_DELAYS = [0.0, 2.6e-9, 3.9e-9, 4.7e-9, 7.5e-9]


@pytest.mark.parametrize("peak", [REVIEW_PEAK, STAGE_PEAK])
@pytest.mark.parametrize("delay", GRID_DELAYS)
def test_q_0606_sampled_with_noise_reads_above_06(delay, peak):
    _, _, draw, reading = sampled_reader(0.606, delay, seed=17, peak=peak)
    threshold = measure.overshoot_from_q(0.6)
    decision = measure.averaged_decision(draw, reading, threshold, 32, 1024)
    assert not decision.below
    assert decision.resolved
    assert measure.q_from_overshoot(decision.reading) > 0.6


@pytest.mark.parametrize("q", [0.594, 0.56])
@pytest.mark.parametrize("peak", [REVIEW_PEAK, STAGE_PEAK])
@pytest.mark.parametrize("delay", GRID_DELAYS)
def test_lower_q_sampled_with_noise_reads_below_06(delay, peak, q):
    _, _, draw, reading = sampled_reader(q, delay, seed=19, peak=peak)
    threshold = measure.overshoot_from_q(0.6)
    decision = measure.averaged_decision(draw, reading, threshold, 32, 1024)
    assert decision.below
    assert decision.resolved
    assert measure.q_from_overshoot(decision.reading) < 0.6


def test_bare_sample_maximum_under_reads_q_0606():
    grid, samples, _, _ = sampled_reader(0.606, 2.8e-9, seed=0)
    final = samples[grid >= TESTER_FINAL].mean()
    bare = (samples[grid > TESTER_START].max() - final) / TESTER_STEP
    assert measure.q_from_overshoot(bare) <= 0.6
    fitted = measure.sampled_overshoot(grid, samples, TESTER_START, TESTER_FINAL)
    assert measure.q_from_overshoot(fitted) > 0.6


def test_parabola_misreads_a_narrow_peak():
    # Three samples 10 ns apart span most of a peak 39 ns after the step,
    # so the parabola reads low at one grid delay and high at another.
    grid, samples, _, _ = sampled_reader(0.606, 4.7e-9, seed=0, peak=STAGE_PEAK)
    parabola = measure.sampled_overshoot(grid, samples, TESTER_START, TESTER_FINAL, fit="parabola")
    spline = measure.sampled_overshoot(grid, samples, TESTER_START, TESTER_FINAL)
    assert measure.q_from_overshoot(parabola) <= 0.6
    assert measure.q_from_overshoot(spline) > 0.6

    grid, samples, _, _ = sampled_reader(0.594, 5.2e-9, seed=0, peak=STAGE_PEAK)
    parabola = measure.sampled_overshoot(grid, samples, TESTER_START, TESTER_FINAL, fit="parabola")
    spline = measure.sampled_overshoot(grid, samples, TESTER_START, TESTER_FINAL)
    assert measure.q_from_overshoot(parabola) > 0.6
    assert measure.q_from_overshoot(spline) <= 0.6


# ----------------------------------------------------------------------------
# Noise on the sample grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("band, expected_lag", [
    (50e6, 0.0),
    (25e6, 1 / (2 * math.pi * 10e-9)),
])
def test_noise_covariance_of_a_flat_band(band, expected_lag):
    density = 20e-9
    frequency = np.geomspace(1e3, band, 300)
    spectrum = np.full_like(frequency, density)
    covariance = measure.noise_covariance(frequency, spectrum, 10e-9, 30)
    assert covariance.shape == (30, 30)
    assert covariance[0, 0] == pytest.approx(density ** 2 * (band - 1e3), rel=1e-3)
    assert covariance[5, 6] == pytest.approx(density ** 2 * expected_lag, abs=2e-3 * covariance[0, 0])
    assert np.allclose(covariance, covariance.T)

    doubled = measure.noise_covariance(frequency, 2 * spectrum, 10e-9, 30)
    assert np.allclose(doubled, 4 * covariance)


def test_noise_covariance_of_a_single_pole():
    # Integrated to 1000 times the pole, the variance is close to pi/2 S0^2 fp
    density, pole = 30e-9, 20e6
    frequency = np.geomspace(1e3, 1000 * pole, 400)
    spectrum = density / np.sqrt(1 + (frequency / pole) ** 2)
    covariance = measure.noise_covariance(frequency, spectrum, 10e-9, 4)
    expected = density ** 2 * pole * (math.atan(1000) - math.atan(1e3 / pole))
    assert covariance[0, 0] == pytest.approx(expected, rel=2e-3)
    # exp(-2 pi fp tau) correlation of a one-pole process
    assert covariance[0, 1] / covariance[0, 0] == pytest.approx(
        math.exp(-2 * math.pi * pole * 10e-9), abs=0.01)


def test_noise_covariance_rejects():
    frequency = np.geomspace(1e3, 1e8, 50)
    spectrum = np.full_like(frequency, 1e-8)
    with pytest.raises(measure.MeasureError):
        measure.noise_covariance(frequency, -spectrum, 10e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.noise_covariance(frequency, np.zeros_like(spectrum), 10e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.noise_covariance(frequency - 1e3, spectrum, 10e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.noise_covariance(frequency[::-1], spectrum, 10e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.noise_covariance(frequency, spectrum[:-1], 10e-9, 10)
    with pytest.raises(measure.MeasureError):
        measure.noise_covariance(frequency, spectrum, 0.0, 10)
    with pytest.raises(measure.MeasureError):
        measure.noise_covariance(frequency, spectrum, 10e-9, 0)
    with pytest.raises(measure.MeasureError):
        measure.noise_covariance(np.geomspace(1e3, 1e12, 50), spectrum, 10e-9, 1000)


def test_noise_records_follow_the_covariance():
    covariance = np.array([[4.0, 1.0, 0.0], [1.0, 2.0, -0.5], [0.0, -0.5, 1.0]]) * 1e-8
    records = measure.noise_records(covariance, 40000, np.random.default_rng(23))
    assert records.shape == (40000, 3)
    assert np.allclose(np.cov(records, rowvar=False), covariance, rtol=0, atol=0.03 * 4e-8)
    assert np.abs(records.mean(axis=0)).max() < 4 * math.sqrt(4e-8 / 40000)


def test_noise_records_rejects():
    generator = np.random.default_rng(1)
    with pytest.raises(measure.MeasureError):
        measure.noise_records(np.ones((2, 3)), 5, generator)
    with pytest.raises(measure.MeasureError):
        measure.noise_records([[1.0, 0.5], [0.0, 1.0]], 5, generator)
    with pytest.raises(measure.MeasureError):
        measure.noise_records([[1.0, 2.0], [2.0, 1.0]], 5, generator)
    with pytest.raises(measure.MeasureError):
        measure.noise_records([[1.0, float("nan")], [float("nan"), 1.0]], 5, generator)
    with pytest.raises(measure.MeasureError):
        measure.noise_records(np.eye(2), 0, generator)
    with pytest.raises(measure.MeasureError):
        measure.noise_records(np.eye(2), 5, 1)


# ----------------------------------------------------------------------------
# Averaging decision
# ----------------------------------------------------------------------------

def test_jackknife_of_a_mean_is_its_standard_error():
    records = np.random.default_rng(29).normal(0.0, 1.0, (50, 8))
    expected = records.mean(axis=1).std(ddof=1) / math.sqrt(50)
    assert measure.jackknife_error(records, np.mean) == pytest.approx(expected, rel=1e-9)
    assert measure.jackknife_error(3 * records, np.mean) == pytest.approx(3 * expected, rel=1e-9)


def test_jackknife_rejects():
    records = np.ones((5, 4))
    with pytest.raises(measure.MeasureError):
        measure.jackknife_error(records[:1], np.mean)
    with pytest.raises(measure.MeasureError):
        measure.jackknife_error(np.ones(4), np.mean)
    broken = records.copy()
    broken[2, 1] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.jackknife_error(broken, np.mean)
    with pytest.raises(measure.MeasureError):
        measure.jackknife_error(records, lambda record: float("nan"))


@pytest.mark.parametrize("sigma, margin, bound, expected", [
    (0.3, 0.14, 1024, 42),
    (0.3, 0.07, 1024, 166),
    (0.3, 0.07, 100, 100),
    (0.3, 3.0, 1024, 1),
    (0.3, 0.0, 64, 64),
    (0.0, 0.1, 64, 1),
])
def test_repeats_for_margin(sigma, margin, bound, expected):
    assert measure.repeats_for_margin(sigma, margin, bound) == expected


def test_repeats_for_margin_orders():
    small, large = 0.05, 0.2
    assert measure.repeats_for_margin(0.3, small, 10000) > measure.repeats_for_margin(0.3, large, 10000)
    assert measure.repeats_for_margin(0.3, large, 10000) < measure.repeats_for_margin(0.3, small, 10000)
    assert measure.repeats_for_margin(0.3, 0.1, 10000, sigmas=6) == 4 * measure.repeats_for_margin(0.3, 0.1, 10000)


@pytest.mark.parametrize("sigma, margin, bound, sigmas", [
    (-0.1, 0.1, 10, 3), (0.1, -0.1, 10, 3), (0.1, 0.1, 0, 3), (0.1, 0.1, 10, 0),
    (float("nan"), 0.1, 10, 3), (0.1, 0.1, 2.5, 3),
])
def test_repeats_for_margin_rejects(sigma, margin, bound, sigmas):
    with pytest.raises(measure.MeasureError):
        measure.repeats_for_margin(sigma, margin, bound, sigmas)


def white_reader(level, sigma, seed, width=6):
    generator = np.random.default_rng(seed)
    return lambda count: level + generator.normal(0.0, sigma, (count, width))


def alternating_reader(level, spread, width=6):
    """Rows at level + spread and level - spread in turn, so that the spread
    of the readings is known exactly."""
    drawn = 0

    def draw(count):
        nonlocal drawn
        signs = (-1.0) ** np.arange(drawn, drawn + count)
        drawn += count
        return level + spread * signs[:, None] * np.ones((count, width))
    return draw


@pytest.mark.parametrize("level, below", [(0.9, True), (1.1, False)])
def test_averaged_decision_repeats_follow_the_margin(level, below):
    # about (3 * 0.3 / 0.1)^2 = 81 repeats, a quarter of them at twice the margin
    decision = measure.averaged_decision(alternating_reader(level, 0.3), np.mean, 1.0, 16, 4096)
    assert decision.below is below
    assert decision.resolved
    assert decision.margin == pytest.approx(0.1, abs=0.005)
    assert 78 <= decision.repeats <= 90

    wider = measure.averaged_decision(
        alternating_reader(2 * level - 1.0, 0.3), np.mean, 1.0, 16, 4096)
    assert wider.below is below
    assert 19 <= wider.repeats <= 24


@pytest.mark.parametrize("level, below", [(0.9, True), (1.1, False)])
def test_averaged_decision_with_white_noise(level, below):
    decision = measure.averaged_decision(white_reader(level, 1.0, 31), np.mean, 1.0, 16, 4096)
    assert decision.below is below
    assert decision.resolved
    assert decision.margin >= 3 * decision.error
    assert decision.error == pytest.approx(1 / math.sqrt(6 * decision.repeats), rel=0.25)


def test_averaged_decision_stops_at_the_bound():
    decision = measure.averaged_decision(white_reader(1.001, 1.0, 37), np.mean, 1.0, 16, 200)
    assert decision.repeats == 200
    assert not decision.resolved


def test_averaged_decision_clear_margin_needs_only_the_pilot():
    decision = measure.averaged_decision(white_reader(2.0, 0.01, 41), np.mean, 1.0, 16, 1024)
    assert decision.repeats == 16
    assert not decision.below


def test_averaged_decision_rejects_garbled_draws():
    def with_nan(count):
        rows = np.ones((count, 4))
        rows[0, 0] = np.nan
        return rows

    with pytest.raises(measure.MeasureError):
        measure.averaged_decision(with_nan, np.mean, 1.0, 8, 64)
    with pytest.raises(measure.MeasureError):
        measure.averaged_decision(lambda count: np.ones((count + 1, 4)), np.mean, 1.0, 8, 64)
    with pytest.raises(measure.MeasureError):
        measure.averaged_decision(lambda count: np.ones(count), np.mean, 1.0, 8, 64)

    widths = iter([4, 5])
    generator = np.random.default_rng(43)

    def changing(count):
        return 1.0 + generator.normal(0.0, 1.0, (count, next(widths)))

    with pytest.raises(measure.MeasureError):
        measure.averaged_decision(changing, np.mean, 1.0, 8, 64)
    with pytest.raises(measure.MeasureError):
        measure.averaged_decision(white_reader(1.0, 1.0, 1), np.mean, 1.0, 1, 64)
    with pytest.raises(measure.MeasureError):
        measure.averaged_decision(white_reader(1.0, 1.0, 1), np.mean, 1.0, 32, 16)
