# ----------------------------------------------------------------------------
# test_thd.py : THD bench script against known records
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from riecomp import measure

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES   = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))
import thd  # noqa: E402


FREQUENCY = 100e3
PERIODS   = 2
STEP      = 5e-9
LENGTH    = 30e-6
VOCM      = 0.9


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def write_record(path, peak, third=0.0, second=0.0, hold_offset=0.0, clock_falls=None):
    """A thd bench record of a differential sine of peak peak, with a third
    harmonic in both outputs and a second harmonic in common mode only, and
    the sampling capacitors hold_offset below the outputs."""
    time = np.arange(0.0, LENGTH + STEP / 2, STEP)
    phase = 2 * math.pi * FREQUENCY * time
    half = 0.5 * (peak * np.sin(phase) + third * np.sin(3 * phase))
    common = VOCM + second * np.cos(2 * phase)
    outp, outn = common + half, common - half
    clock = np.where(time >= 10e-9, 1.8, 0.0)
    if clock_falls is not None:
        clock = np.where(time >= clock_falls, 0.0, clock)
    columns = []
    for vector in (outp, outn, outp - hold_offset, outn - hold_offset, clock):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def run_script(record):
    return subprocess.run(
        [sys.executable, str(BENCHES / "thd.py"), "--frequency", str(FREQUENCY),
         "--periods", str(PERIODS), "--record", str(record)],
        capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_thd_swing_and_tracking(tmp_path):
    # HD3 at -70 dB; the peak falls where the third harmonic opposes the
    # tone, so the differential swing is 2 (peak - third).
    peak, third = 0.8, 0.8 * 10 ** (-70 / 20)
    record = write_record(tmp_path / "thd.txt", peak, third, hold_offset=0.3e-3)
    found = thd.figures(record, FREQUENCY, PERIODS)

    assert found["thd_db"] == pytest.approx(-70.0, abs=0.02)
    assert found["output_vpp"] == pytest.approx(2 * (peak - third), rel=2e-5)
    assert found["track_error_mv"] == pytest.approx(0.3, rel=1e-6)


def test_common_mode_harmonic_is_not_counted(tmp_path):
    # A second harmonic common to both outputs cancels in the difference.
    record = write_record(tmp_path / "thd.txt", 0.8, 0.8e-4, second=10e-3)
    assert thd.figures(record, FREQUENCY, PERIODS)["thd_db"] == pytest.approx(-80.0, abs=0.02)


def test_script_prints_figures_at_full_swing(tmp_path):
    done = run_script(write_record(tmp_path / "thd.txt", 0.8, 0.8e-4))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["output_vpp"]) == pytest.approx(1.6 - 1.6e-4, rel=2e-5)
    assert float(printed["thd_db"]) == pytest.approx(-80.0, abs=0.02)


# ----------------------------------------------------------------------------
# Swing window
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("peak", [0.7776, 0.8244], ids=["low", "high"])
def test_swing_outside_window_fails(tmp_path, peak):
    # 1.5552 Vpp is the swing of a fixed 0.4 V drive at a gain of 1.944
    done = run_script(write_record(tmp_path / "thd.txt", peak, peak * 1e-4))
    assert done.returncode != 0
    assert "output swing" in done.stderr
    assert "output_vpp" in done.stdout


@pytest.mark.parametrize("vpp", [1.584, 1.616])
def test_swing_window_edges_pass(vpp):
    thd.check_swing(vpp)


@pytest.mark.parametrize("vpp", [1.5839, 1.6161, 0.8, 3.2])
def test_swing_past_edges_fails(vpp):
    with pytest.raises(measure.MeasureError):
        thd.check_swing(vpp)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_garbled_record_fails():
    # one row cut short, as a simulator that stops mid-write leaves it
    with pytest.raises(measure.MeasureError, match="columns"):
        thd.figures(CASES / "thd_garbled.txt", FREQUENCY, PERIODS)


def test_missing_record_fails(tmp_path):
    done = run_script(tmp_path / "absent.txt")
    assert done.returncode != 0
    assert "output_vpp" not in done.stdout


def test_switch_holding_in_analysed_periods_fails(tmp_path):
    record = write_record(tmp_path / "thd.txt", 0.8, 0.8e-4, clock_falls=LENGTH - 5e-6)
    with pytest.raises(measure.MeasureError, match="does not track"):
        thd.figures(record, FREQUENCY, PERIODS)
