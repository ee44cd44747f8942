# ----------------------------------------------------------------------------
# test_powerdown.py : powerdown post script against known records
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES   = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import powerdown
from riecomp import measure

VDD    = 1.8
FALL   = 2e-6
RISE   = 7e-6
END    = 10e-6
SOURCE = 0.2
HELD   = 0.388
OFF    = -0.17
DIP    = 0.01


# ----------------------------------------------------------------------------
# Known records
# ----------------------------------------------------------------------------

def wake(tau, held=HELD, off=OFF):
    """Last time outside the band of a first-order return from off to held."""
    return tau * math.log(abs(off - held) / (powerdown.BAND * abs(held)))


def record(current=0.15e-6, reference=0.03e-6, tau=30e-9, held=HELD, off=OFF, common=0.0, en_low=0.0,
           rise=RISE, end=END):
    """One code's vectors on a 2.5 ns grid, cut at end.

    The supply current rings point to point by 0.5 uA around current in
    the window, and is 5 uA before it and 2 uA after it. outp carries a
    0.3 V dip 1 us after en falls, before the output range counts, and a
    10 mV dip 3 us after, which counts; outn a 10 mV bump at 2.5 us. outp
    has a 5 mV bump 600 ns after en rises that its capacitor does not see.
    Both outputs sit common away from 0.9 V.
    """
    time = np.linspace(0, END, round(END / 2.5e-9) + 1)
    en = np.interp(time, [0, FALL - 1e-9, FALL + 1e-9, rise - 1e-9, rise + 1e-9, END],
                   [VDD, VDD, en_low, en_low, VDD, VDD])

    output = np.where(time < FALL, held, off + (held - off) * np.exp(-(time - FALL) / 20e-9))
    output = np.where(time < rise, output, held + (off - held) * np.exp(-(time - rise) / tau))
    holdp, holdn = 0.9 + common + output / 2, 0.9 + common - output / 2

    def near(instant):
        return np.abs(time - instant) < 1e-9

    outp = holdp - 0.3 * near(FALL + 1e-6) - DIP * near(FALL + 3e-6) + 5e-3 * near(rise + 600e-9)
    outn = holdn + DIP * near(FALL + 2.5e-6)

    ringing = 0.5e-6 * (-1.0) ** np.arange(time.size)
    window = (time > FALL + 3.95e-6) & (time < FALL + 4.95e-6)
    supply = np.select([time < FALL, time >= rise, window, time < FALL + 3.95e-6],
                       [310e-6, 310e-6, current + ringing, 5e-6], 2e-6)
    reference = np.where((time < FALL) | (time >= rise), 10e-6, reference)

    vectors = {"vdd": np.full(time.size, VDD), "en": en, "source": np.full(time.size, SOURCE),
               "outp": outp, "outn": outn, "holdp": holdp, "holdn": holdn,
               "supply": supply, "reference": reference}
    kept = time <= end
    return time[kept], {name: vector[kept] for name, vector in vectors.items()}


def write_record(path, time, vectors):
    """The layout of wrdata at numdgt=16: the scale before every vector."""
    columns = []
    for name in powerdown.VECTORS:
        columns.extend([time, vectors[name]])
    rows = np.column_stack(columns)
    path.write_text("".join("".join(f"{value: .16e} " for value in row) + "\n" for row in rows))


def write_codes(folder, first=None, second=None):
    for code, settings in zip(powerdown.CODES, [first or {}, second or {}]):
        write_record(folder / f"powerdown_code{code}.txt", *record(**settings))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_one_code_reads_its_known_figures(tmp_path):
    path = tmp_path / "powerdown_code0.txt"
    write_record(path, *record())
    reading = powerdown.read_code(path)

    assert reading["current"] == pytest.approx(0.18e-6, rel=1e-3)
    assert reading["wake"] == pytest.approx(wake(30e-9), abs=0.2e-9)
    assert reading["low"] == pytest.approx(0.9 + OFF / 2 - DIP, abs=1e-9)
    assert reading["high"] == pytest.approx(0.9 - OFF / 2 + DIP, abs=1e-9)
    assert reading["held"] == pytest.approx(HELD, rel=1e-9)
    assert reading["expected"] == pytest.approx(2 * SOURCE, rel=1e-9)
    assert reading["enable"] == pytest.approx(0, abs=1e-12)


def test_mean_weights_each_point_by_its_interval():
    # A ramp sampled densely in its first half: the sample mean reads low
    time = np.concatenate([np.linspace(0, 0.5e-6, 500, endpoint=False), np.linspace(0.5e-6, 1e-6, 6)])
    current = 1e-7 + 0.2 * time
    assert powerdown.mean(time, current, 0, 1e-6) == pytest.approx(2e-7, rel=1e-9)
    assert powerdown.mean(time, current, 0.25e-6, 0.75e-6) == pytest.approx(2e-7, rel=1e-9)


def test_printed_figures(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    powerdown.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"idd_pd_ua", "wake_ns", "out_off_low_v", "out_off_high_v", "held_v", "en_read_v"}
    assert float(figures["idd_pd_ua"]) == pytest.approx(0.18, rel=1e-3)
    assert float(figures["wake_ns"]) == pytest.approx(wake(30e-9) * 1e9, abs=0.2)


# ----------------------------------------------------------------------------
# Worse of the two codes, in both orders
# ----------------------------------------------------------------------------

# The first holds the highest current and the lowest output, the second
# the slowest wake-up, the highest output and the held level farthest off
LEAKY = {"current": 0.4e-6, "tau": 20e-9, "held": 0.395, "off": -0.1, "common": -0.06}
SLOW  = {"current": 0.02e-6, "tau": 50e-9, "held": 0.385, "off": -0.2}


@pytest.mark.parametrize("first, second", [(LEAKY, SLOW), (SLOW, LEAKY)],
                         ids=["code0-leaks-more", "code7-leaks-more"])
def test_each_figure_takes_the_worse_code(tmp_path, first, second):
    write_codes(tmp_path, first, second)
    figures = powerdown.figures(tmp_path)
    assert figures["idd_pd_ua"] == pytest.approx(0.43, rel=1e-3)
    assert figures["wake_ns"] == pytest.approx(wake(50e-9, 0.385, -0.2) * 1e9, abs=0.2)
    assert figures["out_off_low_v"] == pytest.approx(0.9 - 0.06 - 0.05 - DIP, abs=1e-9)
    assert figures["out_off_high_v"] == pytest.approx(0.9 + 0.1 + DIP, abs=1e-9)
    assert figures["held_v"] == pytest.approx(0.385, rel=1e-9)


def test_highest_en_is_printed(tmp_path):
    write_codes(tmp_path, {"en_low": 0.05}, {"en_low": 0.15})
    assert powerdown.figures(tmp_path)["en_read_v"] == pytest.approx(0.15, rel=1e-9)


# ----------------------------------------------------------------------------
# Conditions that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("settings, message", [
    pytest.param({"en_low": 0.2}, "en reaches", id="en-not-low"),
    pytest.param({"held": 0.2}, "held output", id="held-at-gain-one"),
    pytest.param({"held": -0.388}, "held output", id="held-inverted"),
    pytest.param({"held": 0.375}, "held output", id="held-below-its-window"),
    pytest.param({"off": HELD}, "already at its held level", id="output-never-left"),
    pytest.param({"rise": 6.5e-6}, "before the current window ends", id="en-rises-in-the-window"),
    pytest.param({"tau": 300e-9}, "before the record ends", id="wake-too-near-the-end"),
    pytest.param({"end": 7.1e-6}, "not back", id="record-ends-in-the-wake"),
    pytest.param({"end": 6.95e-6}, "en must be high", id="record-ends-before-en-rises"),
])
def test_condition_fails(tmp_path, settings, message):
    path = tmp_path / "powerdown_code7.txt"
    write_record(path, *record(**settings))
    with pytest.raises(measure.MeasureError, match=message):
        powerdown.read_code(path)


def test_held_level_inside_its_window_passes(tmp_path):
    path = tmp_path / "powerdown_code0.txt"
    write_record(path, *record(held=0.385))
    assert powerdown.read_code(path)["held"] == pytest.approx(0.385, rel=1e-9)


# ----------------------------------------------------------------------------
# Missing, cut and garbled records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", powerdown.CODES)
def test_missing_code_fails(tmp_path, code):
    write_codes(tmp_path)
    (tmp_path / f"powerdown_code{code}.txt").unlink()
    with pytest.raises(measure.MeasureError):
        powerdown.figures(tmp_path)


def test_script_exits_with_an_error_and_prints_nothing(tmp_path):
    write_codes(tmp_path, {}, {"en_low": 0.3})
    done = subprocess.run([sys.executable, str(BENCHES / "powerdown.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "powerdown.py:" in done.stderr


@pytest.mark.parametrize("change", [
    pytest.param(lambda lines: [], id="empty"),
    pytest.param(lambda lines: lines[:-1] + [lines[-1][:150]], id="last-line-cut"),
    pytest.param(lambda lines: lines[:3000], id="cut-in-the-wake"),
    pytest.param(lambda lines: lines[:100] + [lines[100].replace("e-0", "x-0", 1)] + lines[101:],
                 id="garbled-token"),
    pytest.param(lambda lines: [" ".join(line.split()[:16]) for line in lines], id="eight-vectors"),
    pytest.param(lambda lines: lines[:2600] + [lines[2600].replace(lines[2600].split()[15], "nan")]
                 + lines[2601:], id="nan-current"),
])
def test_cut_or_garbled_record_fails(tmp_path, change):
    write_codes(tmp_path)
    path = tmp_path / "powerdown_code7.txt"
    lines = path.read_text().splitlines()
    path.write_text("".join(line + "\n" for line in change(lines)))
    with pytest.raises(measure.MeasureError):
        powerdown.figures(tmp_path)


# ----------------------------------------------------------------------------
# The deck's own control section
# ----------------------------------------------------------------------------

def test_deck_writes_what_the_script_reads(tmp_path):
    # Known sources in place of the stage, so that the files' names, column
    # order and second code are the simulator's
    bench = (BENCHES / "powerdown.sp").read_text().splitlines()
    control = bench[bench.index(".control"):bench.index(".endc") + 1]
    deck = tmp_path / "powerdown_sources.sp"
    deck.write_text((CASES / "powerdown_sources.sp").read_text() + "\n".join(control) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    codes = [powerdown.read_code(tmp_path / f"powerdown_code{code}.txt") for code in powerdown.CODES]
    assert [reading["current"] for reading in codes] == pytest.approx([0.12e-6, 0.82e-6], rel=1e-6)
    assert [reading["wake"] for reading in codes] == pytest.approx(
        [wake(tau, 0.4, -0.2) for tau in (30e-9, 100e-9)], abs=2e-9)
    assert powerdown.figures(tmp_path)["idd_pd_ua"] == pytest.approx(0.82, rel=1e-6)
