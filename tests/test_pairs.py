# ----------------------------------------------------------------------------
# test_pairs.py : tests of the extracted net-pair reader
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pairs
from riecomp import measure

CASE = ROOT / "tests" / "cases" / "pairs_ota.spice"


def test_known_netlist():
    result, worst = pairs.figures(pairs.couplings(CASE.read_text()))
    # o1p: 60 to vss, 3.0 to inp, 0.5 to inn, 4 to outp; o1n: 58 + 2 to vss (its piece joined), 3.3, 0.5, 4
    assert result["o1_p_ff"] == pytest.approx(67.5)
    assert result["o1_n_ff"] == pytest.approx(67.8)
    assert result["gate_p_ff"] == pytest.approx(3.0)
    assert result["gate_n_ff"] == pytest.approx(3.3)
    assert result["gate_mismatch_pct"] == pytest.approx(100 * 0.3 / 3.15)
    assert result["out_mismatch_pct"] == pytest.approx(0.0)
    assert result["cm_vss_ff"] == pytest.approx(1.5)
    assert worst == "gate"
    assert result["worst_mismatch_pct"] == pytest.approx(result["gate_mismatch_pct"])


@pytest.mark.parametrize("first, second", [(3.0, 3.6), (3.6, 3.0)])
def test_worst_pair_in_both_orders(first, second):
    text = CASE.read_text().replace("Cw5 inp o1n 0.5f", f"Cw5 inp o1n {first}f")
    text = text.replace("Cw6 inn o1p 0.5f", f"Cw6 inn o1p {second}f")
    result, worst = pairs.figures(pairs.couplings(text))
    assert worst == "cross"
    assert result["worst_mismatch_pct"] == pytest.approx(100 * 0.6 / 3.3)


@pytest.mark.parametrize("text", ["", "C1 a b 1f\n", "garbled\n"])
def test_no_ota_raises(text):
    with pytest.raises(measure.MeasureError):
        pairs.couplings(text)


@pytest.mark.parametrize("line", ["Cw99 o1p vss", "Cw99 o1p vss 1x", "Cw99 o1p vss -1f", "Cw99 o1p vss 1f extra"])
def test_garbled_capacitor_raises(line):
    text = CASE.read_text().replace(".ends ota", f"{line}\n.ends ota")
    with pytest.raises(measure.MeasureError):
        pairs.couplings(text)


def test_missing_coupling_raises():
    text = CASE.read_text().replace("Cw4 inn o1n 3.3f\n", "")
    with pytest.raises(measure.MeasureError):
        pairs.figures(pairs.couplings(text))


def test_unclosed_subcircuit_raises():
    text = CASE.read_text().replace(".ends ota", "")
    with pytest.raises(measure.MeasureError):
        pairs.couplings(text)


def test_two_common_mode_nets_raise():
    text = CASE.read_text().replace(".ends ota", "Cw20 cm vss 1f\n.ends ota")
    with pytest.raises(measure.MeasureError):
        pairs.figures(pairs.couplings(text))


def test_suffixes():
    assert pairs.value("2.5f") == pytest.approx(2.5e-15)
    assert pairs.value("1e-15") == pytest.approx(1e-15)
    assert pairs.value("3p") == pytest.approx(3e-12)
