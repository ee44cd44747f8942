# ----------------------------------------------------------------------------
# test_offset_summary.py : tests of the per-sample summary of a mismatch run
# ----------------------------------------------------------------------------
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import offset_summary


def write_run(folder, samples):
    """One sample folder per (vos_mv, vcm_error_mv), numbered from 0, with
    a run.log as ngspice's echo prints it."""
    for index, (vos, vcm) in enumerate(samples):
        sample = folder / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(
            f"Circuit: riecomp offset\nvos_mv = {vos}\nvcm_error_mv = {vcm}\n")


def summary(folder, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["offset_summary.py", str(folder)])
    offset_summary.main()
    return capsys.readouterr().out


def test_known_answer(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(1.0, 10.0), (-2.0, -4.0), (4.0, 3.0)])
    out = summary(tmp_path, monkeypatch, capsys)
    sigma = statistics.stdev([10.0, -4.0, 3.0])
    assert "samples = 3" in out
    assert "vos_mv: mean 1.000, sigma 3.000, worst 4.000 in tt_sample_2" in out
    assert f"vcm_error_mv: mean 3.000, sigma {sigma:.3f}, worst 10.000 in tt_sample_0" in out


@pytest.mark.parametrize("values, worst", [((-7.5, 6.0), "tt_sample_0"), ((6.0, -7.5), "tt_sample_1")])
def test_worst_by_size_in_both_orders(tmp_path, monkeypatch, capsys, values, worst):
    write_run(tmp_path, [(0.5, values[0]), (0.2, values[1]), (0.1, 1.0)])
    out = summary(tmp_path, monkeypatch, capsys)
    assert f"worst -7.500 in {worst}" in out


def test_samples_in_numeric_order(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [(0.1, 0.1)] * 10 + [(0.1, 9.0)] + [(0.1, 0.1)])
    out = summary(tmp_path, monkeypatch, capsys)
    assert "worst 9.000 in tt_sample_10" in out


@pytest.mark.parametrize("log", [
    "vos_mv = 1.0\n",                                   # no common-mode figure
    "vos_mv = 1.0\nvcm_error_mv = oops\n",              # garbled number
    "vos_mv = 1.0\nvcm_error_mv = 2.0\nvcm_error_mv = 3.0\n",   # two values
    "",                                                 # empty log
])
def test_garbled_sample_fails(tmp_path, monkeypatch, capsys, log):
    write_run(tmp_path, [(1.0, 2.0), (3.0, 4.0)])
    (tmp_path / "tt_sample_1" / "run.log").write_text(log)
    with pytest.raises(SystemExit) as stop:
        summary(tmp_path, monkeypatch, capsys)
    assert stop.value.code not in (None, 0)


def test_no_samples_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        summary(tmp_path, monkeypatch, capsys)
    assert stop.value.code not in (None, 0)
