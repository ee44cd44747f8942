# ----------------------------------------------------------------------------
# test_characteristics.py : netlist labels of the datasheet table
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import characteristics  # noqa: E402


EXTRACTED = "extracted ota, schematic bias and feedback"
MODEL     = "model, parameters from simulations of the extracted ota"
TESTER    = "tester's procedure on the extracted ota"


@pytest.fixture
def specs():
    return {row["name"]: row for row in characteristics.rows([ROOT / path for path in characteristics.CONFIGS])}


@pytest.mark.parametrize("name", ["model_settling", "model_settling_range", "model_settle_time", "sndr_stretch"])
def test_model_rows_are_labelled_model(specs, name):
    assert characteristics.netlist(specs[name]) == MODEL


def test_small_step_model_row_is_labelled_model():
    row = {"name": "model_small", "figure": "model.small_error_pct"}
    assert characteristics.netlist(row) == MODEL


def test_trim_agreement_is_the_tester_procedure(specs):
    assert characteristics.netlist(specs["trim_agreement"]) == TESTER


@pytest.mark.parametrize("name", ["thd", "trim_q", "noise", "thd_swing"])
def test_transistor_rows_stay_extracted(specs, name):
    assert characteristics.netlist(specs[name]) == EXTRACTED


def test_every_model_row_of_the_configuration_has_the_label(specs):
    model_rows = [row for row in specs.values() if row["figure"].startswith("model.")]
    assert len(model_rows) >= 4
    assert all(characteristics.netlist(row) == MODEL for row in model_rows)


def test_table_carries_the_label():
    row = {"name": "model_settling", "figure": "model.settle_error_pct", "max": 15, "unit": "%"}
    measured = {"model_settling": [{"value": "4.56", "where": "ss_cold"}, {"value": "3.78", "where": "tt"}]}
    text = characteristics.table([row], measured, "a test run")
    assert f"     - {MODEL}" in text
    assert "     - 3.78" in text
    assert EXTRACTED not in text
