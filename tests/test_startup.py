# ----------------------------------------------------------------------------
# test_startup.py : startup post script against known records
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES   = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import startup
from riecomp import measure

# ngspice's last point of "tran 5n 5u" lies one step of rounding below 5 us
LAST = float(np.nextafter(5e-6, 0))


# ----------------------------------------------------------------------------
# Known records
# ----------------------------------------------------------------------------

def grid():
    """A coarse ramp, then 2.5 ns steps through the window, with a point at
    exactly 4.5 us."""
    time = np.concatenate([np.linspace(5e-11, 4.4e-6, 88, endpoint=False),
                           4.4e-6 + 2.5e-9 * np.arange(240)])
    time[np.argmin(np.abs(time - 4.5e-6))] = 4.5e-6
    return np.append(time, LAST)


def index(time, value):
    return int(np.argmin(np.abs(time - value)))


def record(common, differential, errors, vocm=0.9):
    """Outputs of one start and their capacitors.

    The outputs settle to vocm + common +- differential / 2, with a 0.4 V
    common-mode error through the ramp and a 20 mV bump at 4.8 us. Each
    side's out - hold peaks at errors[side] at 4.7 us (n) or 4.75 us (p),
    after 50 mV at the last point before the window.
    """
    time = grid()
    centre = vocm + common + 0.4 * (time < 2e-6) + 0.02 * (np.abs(time - 4.8e-6) < 1e-9)
    outputs = {"p": centre + differential / 2, "n": centre - differential / 2}

    vectors = {"vocm": np.full(time.size, vocm)}
    for side, peak in zip("pn", [4.75e-6, 4.7e-6]):
        error = np.zeros(time.size)
        error[np.flatnonzero(time < 4.5e-6)[-1]] = 0.05
        error[index(time, peak)] = errors[side]
        vectors[f"out{side}"] = outputs[side]
        vectors[f"hold{side}"] = outputs[side] - error
    return time, vectors


def write_record(path, time, vectors, names=startup.VECTORS):
    """The layout of wrdata at numdgt=16: the scale before every vector."""
    columns = []
    for name in names:
        columns.extend([time, vectors[name]])
    rows = np.column_stack(columns)
    path.write_text("".join("".join(f"{value: .16e} " for value in row) + "\n" for row in rows))


def write_starts(folder, starts):
    for start, (common, differential, errors) in starts.items():
        write_record(folder / f"startup_{start}.txt", *record(common, differential, errors))


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    startup.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


LOW  = (2.6e-3, 1.5e-3, {"p": 0.2e-3, "n": -0.35e-3})
HIGH = (-1.1e-3, -0.7e-3, {"p": 0.1e-3, "n": 0.05e-3})


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_one_start_reads_its_known_figures(tmp_path):
    path = tmp_path / "startup_low.txt"
    write_record(path, *record(*LOW, vocm=0.85))
    common, tracking, differential = startup.read_start(path)

    # The bump at 4.8 us and the errors before the window must not count
    assert common == pytest.approx(2.6e-3, rel=1e-9)
    assert tracking["p"] == pytest.approx(0.2e-3, rel=1e-9)
    assert tracking["n"] == pytest.approx(0.35e-3, rel=1e-9)
    assert differential == pytest.approx(1.5e-3, rel=1e-9)


def test_printed_figures(tmp_path, monkeypatch, capsys):
    write_starts(tmp_path, {"low": LOW, "high": HIGH})
    figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures == pytest.approx({"vocm_error_mv": 2.6, "track_error_mv": 0.35,
                                     "vdiff_low_mv": 1.5, "vdiff_high_mv": -0.7}, rel=1e-6)


def test_window_holds_its_edges(tmp_path):
    # A point at exactly 4.5 us and the last point count, the point before does not
    time, vectors = record(*LOW)
    vectors["holdp"] = vectors["outp"].copy()
    vectors["holdp"][np.flatnonzero(time < 4.5e-6)[-1]] -= 0.05
    vectors["holdp"][index(time, 4.5e-6)] -= 0.4e-3
    vectors["holdn"] = vectors["outn"].copy()
    vectors["holdn"][-1] += 0.3e-3
    path = tmp_path / "startup_low.txt"
    write_record(path, time, vectors)

    _, tracking, _ = startup.read_start(path)
    assert tracking["p"] == pytest.approx(0.4e-3, rel=1e-9)
    assert tracking["n"] == pytest.approx(0.3e-3, rel=1e-9)


def test_deck_writes_what_the_script_reads(tmp_path):
    # The bench's own control section on known sources, so that the files'
    # names, layout and two starts are the simulator's
    bench = (BENCHES / "startup.sp").read_text().splitlines()
    control = bench[bench.index(".control"):bench.index(".endc") + 1]
    deck = tmp_path / "startup_sources.sp"
    deck.write_text((CASES / "startup_sources.sp").read_text() + "\n".join(control) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    starts = {start: startup.read_start(tmp_path / f"startup_{start}.txt") for start in startup.STARTS}
    assert starts["low"][0] == pytest.approx(2.6e-3, rel=1e-6)
    assert starts["high"][0] == pytest.approx(1.1e-3, rel=1e-6)
    assert starts["low"][1] == pytest.approx({"p": 0.2e-3, "n": 0.35e-3}, rel=1e-6)
    assert starts["high"][1] == pytest.approx({"p": 0.1e-3, "n": 0.05e-3}, rel=1e-6)
    assert startup.figures(tmp_path) == pytest.approx(
        {"vocm_error_mv": 2.6, "track_error_mv": 0.35, "vdiff_low_mv": 1.5, "vdiff_high_mv": -0.7}, rel=1e-6)


# ----------------------------------------------------------------------------
# Worst of the starts and sides
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("commons, worst", [
    pytest.param((2.6e-3, -1.1e-3), 2.6, id="low-start-worse"),
    pytest.param((1.1e-3, -2.6e-3), 2.6, id="high-start-worse"),
    pytest.param((-0.4e-3, 0.3e-3), 0.4, id="low-start-worse-negative"),
    pytest.param((0.3e-3, -0.4e-3), 0.4, id="high-start-worse-negative"),
])
def test_common_mode_takes_the_worse_start(tmp_path, commons, worst):
    errors = {"p": 0.1e-3, "n": 0.1e-3}
    write_starts(tmp_path, {"low": (commons[0], 1e-3, errors), "high": (commons[1], 1e-3, errors)})
    assert startup.figures(tmp_path)["vocm_error_mv"] == pytest.approx(worst, rel=1e-6)


# Four unequal errors, rotated so that the largest sits in each start and
# side in turn: low p, low n, high p, high n
ERRORS = [0.4e-3, -0.3e-3, 0.2e-3, -0.1e-3]


@pytest.mark.parametrize("shift", range(4), ids=["low-p", "low-n", "high-p", "high-n"])
def test_tracking_takes_the_worst_start_and_side(tmp_path, shift):
    errors = ERRORS[-shift:] + ERRORS[:-shift]
    write_starts(tmp_path, {"low": (1e-3, 0.0, {"p": errors[0], "n": errors[1]}),
                            "high": (1e-3, 0.0, {"p": errors[2], "n": errors[3]})})
    assert startup.figures(tmp_path)["track_error_mv"] == pytest.approx(0.4, rel=1e-6)


def test_differential_outputs_keep_their_start_and_sign(tmp_path):
    errors = {"p": 0.1e-3, "n": 0.1e-3}
    write_starts(tmp_path, {"low": (1e-3, -0.9e-3, errors), "high": (1e-3, 0.6e-3, errors)})
    figures = startup.figures(tmp_path)
    assert figures["vdiff_low_mv"] == pytest.approx(-0.9, rel=1e-6)
    assert figures["vdiff_high_mv"] == pytest.approx(0.6, rel=1e-6)


# ----------------------------------------------------------------------------
# Missing, cut and garbled records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start", startup.STARTS)
def test_missing_start_fails(tmp_path, start):
    write_starts(tmp_path, {"low": LOW, "high": HIGH})
    (tmp_path / f"startup_{start}.txt").unlink()
    with pytest.raises(measure.MeasureError):
        startup.figures(tmp_path)


def test_script_exits_with_an_error_on_a_missing_start(tmp_path):
    write_starts(tmp_path, {"low": LOW})
    done = subprocess.run([sys.executable, str(BENCHES / "startup.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "startup.py:" in done.stderr


def garble(lines):
    return lines[:100] + [lines[100].replace("e-0", "x-0", 1)] + lines[101:]


@pytest.mark.parametrize("change", [
    pytest.param(lambda lines: [], id="empty"),
    pytest.param(lambda lines: lines[:-1] + [lines[-1][:150]], id="last-line-cut"),
    pytest.param(lambda lines: lines[:-20], id="last-lines-lost"),
    pytest.param(lambda lines: lines[:80], id="ends-before-the-window"),
    pytest.param(garble, id="garbled-token"),
    pytest.param(lambda lines: ["time outp outn holdp holdn vocm"] + lines, id="header"),
    pytest.param(lambda lines: lines[:-1] + [lines[-1].replace(lines[-1].split()[3], "nan")], id="nan"),
    pytest.param(lambda lines: [" ".join(line.split()[:8]) for line in lines], id="four-vectors"),
    pytest.param(lambda lines: [" ".join(line.split()[1:] + line.split()[:1]) for line in lines],
                 id="columns-shifted"),
])
def test_cut_or_garbled_record_fails(tmp_path, change):
    write_starts(tmp_path, {"low": LOW, "high": HIGH})
    path = tmp_path / "startup_high.txt"
    lines = path.read_text().splitlines()
    path.write_text("".join(line + "\n" for line in change(lines)))
    with pytest.raises(measure.MeasureError):
        startup.figures(tmp_path)


def test_record_past_the_window_fails(tmp_path):
    # A longer transient would move the end figures away from 5 us
    time, vectors = record(*LOW)
    time = np.append(time[:-1], [5e-6, 5.1e-6])
    vectors = {name: np.append(vector, vector[-1]) for name, vector in vectors.items()}
    path = tmp_path / "startup_low.txt"
    write_record(path, time, vectors)
    with pytest.raises(measure.MeasureError, match="ends at"):
        startup.read_start(path)
