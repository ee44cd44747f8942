# ----------------------------------------------------------------------------
# test_miller.py : Miller capacitance bench script against known loops
# ----------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from riecomp import measure

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES   = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))
import miller  # noqa: E402


DC_GAIN  = 300.0
UNIT     = 0.2e-12                 # F
GM_BETA  = 2 * math.pi * 12e6 * 8 * UNIT   # beta gm1, S: 12 MHz at code 4
GM5      = 0.7e-3                  # S
C1       = 0.3e-12                 # F, stage-1 output
CL       = 2.3e-12                 # F, output
ZERO     = 2 * math.pi * 200e6     # rad/s, left half plane


# ----------------------------------------------------------------------------
# Reference loops
# ----------------------------------------------------------------------------

def grid():
    return np.geomspace(10e3, 100e6, 81)


def two_pole(freq, miller_farad, dc_gain=DC_GAIN):
    """Two-stage loop gain whose poles follow the Miller capacitance as they
    do in the stage: T0 p1 = beta gm1 / Cc, and p2 from gm5, C1 and CL."""
    s = 2j * math.pi * freq
    p1 = GM_BETA / miller_farad / dc_gain
    p2 = GM5 * miller_farad / (C1 * CL + miller_farad * (C1 + CL))
    return dc_gain * (1 + s / ZERO) / ((1 + s / p1) * (1 + s / p2))


def bank(fixed=4.26, errors=(0, 0, 0, 0, 0, 0, 0, 0)):
    return [UNIT * (fixed + code + error) for code, error in zip(miller.CODES, errors)]


def write_probes(folder, code, gain):
    """Tian probe files whose paired differential loop gain is gain: the
    current run sees a nearly ideal load, and the voltage run is solved
    for the rest."""
    freq = grid()
    current_ratio = 1e6
    voltage_ratio = (gain * (current_ratio + 2) + 1) / (current_ratio - gain)
    into_load = 2 / (current_ratio + 1)

    def columns(vectors):
        out = []
        for vector in vectors:
            vector = np.broadcast_to(np.asarray(vector, dtype=complex), freq.shape)
            out += [freq, vector.real, vector.imag]
        return np.column_stack(out)

    np.savetxt(folder / f"miller_voltage{code}.txt",
               columns([-voltage_ratio / 2, voltage_ratio / 2, 0.5, -0.5]), fmt="%.15e")
    np.savetxt(folder / f"miller_current{code}.txt",
               columns([-into_load / 2 + 0 * freq, into_load / 2 + 0 * freq]), fmt="%.15e")


# ----------------------------------------------------------------------------
# Capacitance ratios
# ----------------------------------------------------------------------------

def test_ratios_known_answer():
    capacitors = bank(errors=(0, 0.05, -0.08, 0, 0.12, 0, -0.03, 0))
    freq = grid()
    ratios = miller.relative_miller(freq, [two_pole(freq, c) for c in capacitors])
    expected = [c / capacitors[0] for c in capacitors]
    assert ratios == pytest.approx(expected, rel=2e-3)
    assert ratios[7] == pytest.approx((4.26 + 7) / 4.26, rel=2e-3)


def test_ratios_are_not_the_magnitude_ratio_below_p1():
    # At 20 kHz p1 still flattens |T|; Im(1/T) keeps its slope there.
    capacitors = bank()
    freq = grid()
    gains = [two_pole(freq, c) for c in capacitors]
    ratios = miller.relative_miller(freq, gains, band=(10e3, 40e3))
    magnitude = abs(gains[0][0]) / abs(gains[7][0])
    assert ratios[7] == pytest.approx(capacitors[7] / capacitors[0], rel=2e-3)
    assert magnitude < 0.5 * ratios[7]


def test_ratios_through_probe_files(tmp_path):
    capacitors = bank(fixed=17.0)
    freq = grid()
    for code, capacitor in enumerate(capacitors):
        write_probes(tmp_path, code, two_pole(freq, capacitor))
    ratios = miller.relative_miller(*miller.read_gains(tmp_path))
    assert ratios[7] == pytest.approx(24.0 / 17.0, rel=2e-3)
    assert ratios[1] == pytest.approx(18.0 / 17.0, rel=2e-3)


def test_band_above_p2_raises():
    freq = grid()
    gains = [two_pole(freq, c) for c in bank()]
    with pytest.raises(measure.MeasureError, match="across the band"):
        miller.relative_miller(freq, gains, band=(5e6, 60e6))


def test_inverted_loop_raises():
    freq = grid()
    gains = [two_pole(freq, c) for c in bank()]
    gains[3] = -gains[3]
    with pytest.raises(measure.MeasureError, match="integrator"):
        miller.relative_miller(freq, gains)


def test_missing_code_raises():
    freq = grid()
    with pytest.raises(measure.MeasureError):
        miller.relative_miller(freq, [two_pole(freq, c) for c in bank()[:7]])


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def ratios_from_steps(steps):
    return list(np.concatenate(([1.0], 1.0 + np.cumsum(steps))))


FORWARD  = [0.25, 0.30, 0.25, 0.25, 0.10, 0.25, 0.35]
BACKWARD = FORWARD[::-1]


def test_linearity_known_answer():
    found = miller.linearity(ratios_from_steps(FORWARD))
    assert found["span"] == pytest.approx(2.75)
    assert found["lsb"] == pytest.approx(0.25)
    assert found["dnl"] == pytest.approx([0, 0.2, 0, 0, -0.6, 0, 0.4])
    assert found["dnl_step"] == 4
    assert found["dnl_lsb"] == pytest.approx(0.6)
    assert found["inl"] == pytest.approx([0, 0, 0.2, 0.2, 0.2, -0.4, -0.4, 0])
    assert found["inl_code"] == 5
    assert found["nonmonotonic"] == 0


def test_linearity_worst_in_both_orders():
    found = miller.linearity(ratios_from_steps(BACKWARD))
    assert found["dnl_step"] == 2
    assert found["dnl_lsb"] == pytest.approx(0.6)
    assert found["step_max_code"] == 0
    assert found["step_max"] == pytest.approx(1.35)


def test_largest_relative_step_late_in_the_bank():
    steps = [0.25, 0.25, 0.25, 0.25, 0.25, 0.25, 1.0]
    found = miller.linearity(ratios_from_steps(steps))
    assert found["step_max_code"] == 6
    assert found["step_max"] == pytest.approx(3.5 / 2.5)
    found = miller.linearity(ratios_from_steps(steps[::-1]))
    assert found["step_max_code"] == 0
    assert found["step_max"] == pytest.approx(2.0)


@pytest.mark.parametrize("step", [-0.05, 0.0], ids=["falling", "flat"])
def test_nonmonotonic_step_is_counted(step):
    found = miller.linearity(ratios_from_steps([0.3, 0.3, 0.3, step, 0.3, 0.3, 0.3]))
    assert found["nonmonotonic"] == 1
    assert found["dnl_step"] == 3


def test_oversized_fixed_part_narrows_the_span():
    # C0 of 16 units in place of 4: the same steps, a quarter of the span
    found = miller.linearity([(16 + code) / 16 for code in miller.CODES])
    assert found["span"] == pytest.approx(23 / 16)
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("ratios", [
    [1, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2],
    [1, 1.2, 1.4, math.nan, 1.8, 2.0, 2.2, 2.4],
    [1, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3],
], ids=["seven", "nan", "falling"])
def test_linearity_bad_ratios_raise(ratios):
    with pytest.raises(measure.MeasureError):
        miller.linearity(ratios)


# ----------------------------------------------------------------------------
# Bad input files
# ----------------------------------------------------------------------------

def test_garbled_probe_file_raises(tmp_path):
    freq = grid()
    for code, capacitor in enumerate(bank()):
        write_probes(tmp_path, code, two_pole(freq, capacitor))
    shutil.copy(CASES / "miller_garbled.txt", tmp_path / "miller_voltage5.txt")
    with pytest.raises(measure.MeasureError, match="non-numeric|columns"):
        miller.read_gains(tmp_path)


def test_missing_probe_file_raises(tmp_path):
    freq = grid()
    for code, capacitor in enumerate(bank()):
        write_probes(tmp_path, code, two_pole(freq, capacitor))
    (tmp_path / "miller_current6.txt").unlink()
    with pytest.raises(measure.MeasureError, match="cannot read"):
        miller.read_gains(tmp_path)
