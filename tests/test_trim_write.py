# ----------------------------------------------------------------------------
# test_trim_write.py : trim write post script against known records
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import trim_write  # noqa: E402
from riecomp import measure  # noqa: E402

FREQUENCY = 100e3
PEAK      = 2.5e-6
ZERO      = 5e-6
TAIL      = 600e-9
FULL      = 8.2e-6
VDD       = 1.8
VOCM      = 0.9
TEDGE     = 2e-9
FIRST     = 4e-9     # first write's clock edge
SETTLE    = 0.5e-9   # clock to trim bits

POSITIONS = {"write_peak": PEAK, "write_zero": ZERO, "reset_peak": PEAK, "reset_zero": ZERO}


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def grid(stop, offset=0.0, coarse=20e-9):
    """Coarse steps, with 0.1 ns round the register's edges and 1 ns
    through the recovery at both positions."""
    parts = [offset + np.arange(0.0, stop, coarse), np.arange(0.0, 30e-9, 0.1e-9), [stop]]
    for position in (PEAK, ZERO):
        parts.append(np.arange(position - 5e-9, position + 60e-9, 0.1e-9))
        parts.append(np.arange(position + 60e-9, position + TAIL, 1e-9))
    time = np.unique(np.round(np.concatenate(parts), 15))
    return time[time <= stop]


def ramp(time, points):
    """Piecewise-linear waveform through (time, level) points."""
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def write_record(path, stop, first, final=None, clock_at=None, reset_at=None,
                 diff=None, common=None, offset=0.0, time=None, peak=0.8):
    """One run's record. The register leaves reset at 1 ns, writes first at
    FIRST, then is clocked at clock_at or reset at reset_at, and its bits
    move to final SETTLE after the edge's midpoint. diff and common are
    functions of the time from that midpoint, added at the capacitors
    from it on, and offset is added to the differential before it."""
    time = grid(stop) if time is None else time
    clock = [(0, 0), (FIRST, 0), (FIRST + TEDGE, VDD), (FIRST + 6e-9, VDD), (FIRST + 6e-9 + TEDGE, 0)]
    reset = [(0, 0), (1e-9, 0), (1e-9 + TEDGE, VDD)]
    edge = None
    if clock_at is not None:
        clock += [(clock_at, 0), (clock_at + TEDGE, VDD), (clock_at + 6e-9, VDD), (clock_at + 6e-9 + TEDGE, 0)]
        edge = clock_at + TEDGE / 2
    if reset_at is not None:
        reset += [(reset_at, VDD), (reset_at + TEDGE, 0)]
        edge = reset_at + TEDGE / 2
    clock.append((1.0, clock[-1][1]))
    reset.append((1.0, reset[-1][1]))

    code = np.where(time < FIRST + TEDGE / 2 + SETTLE, 7, first)
    if edge is not None:
        code = np.where(time < edge + SETTLE, code, final)

    differential = peak * np.sin(2 * math.pi * FREQUENCY * time)
    centre = np.full(time.size, VOCM)
    held_differential, held_centre = differential.copy(), centre.copy()
    if edge is not None:
        since = time - edge
        later = since >= 0
        held_differential[~later] += offset
        if diff is not None:
            held_differential[later] += diff(since[later])
        if common is not None:
            held_centre[later] += common(since[later])

    vectors = {
        "outp":  centre + differential / 2,
        "outn":  centre - differential / 2,
        "holdp": held_centre + held_differential / 2,
        "holdn": held_centre - held_differential / 2,
        "wclk":  ramp(time, clock),
        "wrst":  ramp(time, reset),
        "vdd":   np.full(time.size, VDD),
    }
    for index in range(3):
        level = (code >> index) & 1
        vectors[f"t{index}"] = VDD * level
        vectors[f"t{index}b"] = VDD * (1 - level)

    columns = []
    for name in trim_write.VECTORS:
        columns += [time, vectors[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def decay(size, tau):
    return lambda since: size * np.exp(-since / tau)


def pulse(size, tau, rise):
    """A glitch that rises from zero at rise and decays at tau."""
    return lambda since: size * (np.exp(-since / tau) - np.exp(-since / rise))


def pulse_peak(size, tau, rise):
    instant = math.log(tau / rise) * tau * rise / (tau - rise)
    return abs(size) * (math.exp(-instant / tau) - math.exp(-instant / rise))


def write_case(folder, name, **changes):
    """A case record with a small default glitch, changed by changes."""
    final = 3 if name.startswith("write") else 7
    at = POSITIONS[name]
    settings = dict(stop=at + TAIL, first=4, final=final, diff=pulse(5e-3, 5e-9, 0.5e-9),
                    common=pulse(20e-3, 30e-9, 2e-9))
    settings["clock_at" if name.startswith("write") else "reset_at"] = at
    settings.update(changes)
    return write_record(folder / f"{name}.txt", **settings)


def write_folder(folder, peak=0.8, **cases):
    """Six records, each case with its default glitch unless cases gives its changes."""
    for code in (3, 7):
        write_record(folder / f"reference_{code}.txt", FULL, code, peak=peak)
    for name in POSITIONS:
        write_case(folder, name, peak=peak, **cases.get(name, {}))
    return folder


def run_script(folder, *extra):
    return subprocess.run(
        [sys.executable, str(BENCHES / "trim_write.py"), "--frequency", str(FREQUENCY),
         "--folder", str(folder), *extra],
        capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_glitch_and_recovery(tmp_path):
    # 250 mV decaying at 10 ns leaves the 0.8 mV band at 10 ln(312.5) ns,
    # 90 mV at 60 ns at 60 ln(112.5) ns.
    write_folder(tmp_path, write_peak={"diff": pulse(-0.25, 10e-9, 1e-9), "common": pulse(0.09, 60e-9, 2e-9)})
    found = trim_write.figures(tmp_path, FREQUENCY)

    assert found["write_peak_edge_us"] == pytest.approx(2.501, rel=1e-9)
    assert found["write_peak_diff_mv"] == pytest.approx(pulse_peak(250, 10, 1), rel=1e-4)
    assert found["write_peak_cm_mv"] == pytest.approx(pulse_peak(90, 60, 2), rel=1e-4)
    assert found["write_peak_recovery_ns"] == pytest.approx(10 * math.log(312.5), rel=1e-4)
    assert found["write_peak_cm_recovery_ns"] == pytest.approx(60 * math.log(112.5), rel=1e-4)
    assert found["write_peak_before_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["reference_3_vpp"] == pytest.approx(1.6, rel=1e-9)
    assert found["reference_7_vpp"] == pytest.approx(1.6, rel=1e-9)


def test_reset_edge_and_difference_before_it(tmp_path):
    # the tracking error of code 4 against 7, 2.4 mV, fading after the reset
    write_folder(tmp_path, reset_zero={"offset": 2.4e-3, "diff": decay(2.4e-3, 8e-9), "common": None})
    found = trim_write.figures(tmp_path, FREQUENCY)

    assert found["reset_zero_edge_us"] == pytest.approx(5.001, rel=1e-9)
    assert found["reset_zero_before_mv"] == pytest.approx(2.4, rel=1e-6)
    assert found["reset_zero_diff_mv"] == pytest.approx(2.4, rel=1e-6)
    assert found["reset_zero_recovery_ns"] == pytest.approx(8 * math.log(3), rel=1e-4)
    assert found["reset_zero_cm_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["reset_zero_cm_recovery_ns"] == 0.0


def test_glitch_inside_band_recovers_at_once(tmp_path):
    write_folder(tmp_path, write_zero={"diff": pulse(0.7e-3, 5e-9, 0.5e-9)})
    found = trim_write.figures(tmp_path, FREQUENCY)
    assert found["write_zero_diff_mv"] == pytest.approx(pulse_peak(0.7, 5, 0.5), rel=1e-3)
    assert found["write_zero_recovery_ns"] == 0.0


@pytest.mark.parametrize("mode", ["diff", "common"])
@pytest.mark.parametrize("first, second", [(3e-3, -7e-3), (-7e-3, 3e-3), (7e-3, -3e-3), (-3e-3, 7e-3)])
def test_largest_glitch_whichever_sign_and_position(tmp_path, mode, first, second):
    # two lobes 20 ns apart; the band is left last as the second one falls
    def lobes(since):
        return (first * np.exp(-((since - 10e-9) / 3e-9) ** 2)
                + second * np.exp(-((since - 30e-9) / 3e-9) ** 2))

    write_folder(tmp_path, reset_peak={"diff": None, "common": None, mode: lobes})
    found = trim_write.figures(tmp_path, FREQUENCY)
    size, recovery = {"diff": ("diff_mv", "recovery_ns"), "common": ("cm_mv", "cm_recovery_ns")}[mode]
    assert found[f"reset_peak_{size}"] == pytest.approx(7.0, rel=1e-3)
    expected = 30 + 3 * math.sqrt(math.log(abs(second) / 0.8e-3))
    assert found[f"reset_peak_{recovery}"] == pytest.approx(expected, rel=1e-3)


def test_unequal_time_grids_are_interpolated(tmp_path):
    # The reference is stepped at 2 ns from 0.37 ns, the case by the deck's
    # grid. The sine moves 0.5 mV a ns at the zero crossing.
    write_folder(tmp_path, write_zero={"diff": pulse(-30e-3, 10e-9, 1e-9), "common": None})
    reference = np.unique(np.concatenate(([0.0], grid(FULL, offset=0.37e-9, coarse=2e-9)[::3], [FULL])))
    write_record(tmp_path / "reference_3.txt", FULL, 3, time=reference)
    found = trim_write.figures(tmp_path, FREQUENCY)

    assert found["write_zero_diff_mv"] == pytest.approx(pulse_peak(30, 10, 1), rel=1e-3)
    assert found["write_zero_recovery_ns"] == pytest.approx(10 * math.log(37.5), rel=1e-3)
    assert found["write_zero_cm_mv"] == pytest.approx(0.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Script and table
# ----------------------------------------------------------------------------

def test_script_prints_every_figure_and_writes_the_table(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    write_folder(folder)
    table = tmp_path / "trim_write.md"
    done = run_script(folder, "--table", str(table), "--netlist", "schematic", "--commit", "abc1234")
    assert done.returncode == 0, done.stderr

    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert len(printed) == 4 * 6 + 2
    assert float(printed["write_peak_diff_mv"]) == pytest.approx(pulse_peak(5, 5, 0.5), rel=1e-3)
    assert float(printed["write_peak_recovery_ns"]) == pytest.approx(5 * math.log(6.25), rel=1e-4)

    lines = table.read_text().splitlines()
    assert lines[0].startswith("<!-- generated by make trim-write on commit abc1234")
    assert "schematic of ota" in table.read_text()
    rows = [line for line in lines if line.startswith("| write") or line.startswith("| reset")]
    assert len(rows) == 4


def test_table_needs_its_netlist_and_commit(tmp_path):
    done = run_script(write_folder(tmp_path), "--table", str(tmp_path / "table.md"))
    assert done.returncode != 0
    assert not (tmp_path / "table.md").exists()


def test_swing_outside_window_fails_after_printing(tmp_path):
    # 1.5552 Vpp, the swing of a fixed 0.4 V drive at a gain of 1.944
    write_folder(tmp_path, peak=0.7776)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "output swing" in done.stderr
    assert "reference_7_vpp" in done.stdout


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "reset_zero.txt").unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_garbled_record_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "write_peak.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="non-numeric"):
        trim_write.figures(tmp_path, FREQUENCY)


def test_row_cut_short_fails(tmp_path):
    # a simulator that stops mid-write leaves its last row short
    write_folder(tmp_path)
    path = tmp_path / "reference_3.txt"
    text = path.read_text()
    path.write_text(text[:len(text) - 40] + "\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        trim_write.figures(tmp_path, FREQUENCY)


def test_case_cut_during_the_glitch_fails(tmp_path):
    write_folder(tmp_path, write_peak={"stop": PEAK + 5e-9})
    with pytest.raises(measure.MeasureError, match="out of the 0.8 mV band"):
        trim_write.figures(tmp_path, FREQUENCY)


def test_recovery_close_to_the_end_fails(tmp_path):
    # back in band 57 ns after the edge, 40 ns before the record ends
    write_folder(tmp_path, write_peak={"stop": PEAK + 98e-9, "diff": pulse(-0.25, 10e-9, 1e-9), "common": None})
    with pytest.raises(measure.MeasureError, match="before the record ends"):
        trim_write.figures(tmp_path, FREQUENCY)


def test_reference_shorter_than_case_fails(tmp_path):
    write_folder(tmp_path)
    write_record(tmp_path / "reference_7.txt", ZERO + 300e-9, 7)
    with pytest.raises(measure.MeasureError, match="reference runs"):
        trim_write.figures(tmp_path, FREQUENCY)


def test_write_that_never_lands_fails(tmp_path):
    write_folder(tmp_path, write_zero={"final": 4, "diff": None, "common": None})
    with pytest.raises(measure.MeasureError, match="code 4 at .* 3 expected"):
        trim_write.figures(tmp_path, FREQUENCY)


def test_reference_at_another_code_fails(tmp_path):
    write_folder(tmp_path)
    write_record(tmp_path / "reference_7.txt", FULL, 5)
    with pytest.raises(measure.MeasureError, match="reference 7: code 5"):
        trim_write.figures(tmp_path, FREQUENCY)


def test_write_without_its_clock_edge_fails(tmp_path):
    write_folder(tmp_path, write_peak={"clock_at": None, "reset_at": PEAK})
    with pytest.raises(measure.MeasureError, match="1 clock and 1 reset edges, 2 and 0 expected"):
        trim_write.figures(tmp_path, FREQUENCY)


@pytest.mark.parametrize("source, target, position", [("write_peak", "write_zero", "falling zero crossing"),
                                                       ("reset_zero", "reset_peak", "positive peak")])
def test_record_of_the_other_position_fails(tmp_path, source, target, position):
    # a case that holds another position's run, as a deck that wrote one
    # run's data twice leaves it
    write_folder(tmp_path)
    (tmp_path / f"{target}.txt").write_text((tmp_path / f"{source}.txt").read_text())
    with pytest.raises(measure.MeasureError, match=f"not at the {position}"):
        trim_write.figures(tmp_path, FREQUENCY)


def test_trim_bit_between_rails_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "write_peak.txt"
    table = np.loadtxt(path)
    column = 2 * trim_write.VECTORS.index("t1") + 1
    table[-1, column] = 0.9
    np.savetxt(path, table, fmt="%.12e")
    with pytest.raises(measure.MeasureError, match="neither level"):
        trim_write.figures(tmp_path, FREQUENCY)
