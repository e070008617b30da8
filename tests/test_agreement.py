import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_agreement  # noqa: E402
import model_bench  # noqa: E402

# written by the agreement bench (scripts/model_agreement.py, agreement.json in its run folder) at
# typical on the extracted core, in the run of commit 07ae95e (signoff sim agreement --corner typical).
# Its rows count their travel from each step's own kick, as the bench did before commit 336f644, so
# the record checks the model's equations but not the bench's present table.
RECORD = ROOT / "tests" / "data" / "agreement_typical.json"
LIMIT = 0.3e-3


def record():
    data = json.loads(RECORD.read_text())
    conversions = [tuple(one) for one in data["conversions"]]
    return data, conversions


def model_difference(tmp_path, parameters, table):
    data, conversions = record()
    model_bench.write_table(tmp_path / "settling.txt", table)
    model = model_agreement.model_errors(tmp_path, ROOT, parameters, conversions, 0)
    return model_agreement.largest_difference(data["stage_errors"], model)


def test_record_holds_settling_limited_conversions():
    data, conversions = record()
    assert conversions[0][0] == 0.0
    assert max(abs(error) for error in data["stage_errors"].values()) > model_agreement.LEAST_SETTLING_ERROR
    assert {phase for _, phase, _, _ in conversions[1:]} == set(model_agreement.SHORT_PHASES)


def test_model_agrees_with_the_transistors(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed for the model"
    data, _ = record()
    assert model_difference(tmp_path, data["parameters"], data["table"]) <= LIMIT


def test_model_without_its_doublet_fails(tmp_path):
    data, _ = record()
    table = [dict(row, doublet_share=0.0) for row in data["table"]]
    assert model_difference(tmp_path, data["parameters"], table) > LIMIT


def test_model_without_its_slew_fails(tmp_path):
    data, _ = record()
    table = [dict(row, slew_rate=1e15) for row in data["table"]]
    parameters = dict(data["parameters"], slew_rate=1e15)
    assert model_difference(tmp_path, parameters, table) > LIMIT


@pytest.mark.parametrize("term", ["kick_load", "kick_ref"])
def test_model_without_its_kick_fails(tmp_path, term):
    data, _ = record()
    parameters = dict(data["parameters"], **{term: 0.0})
    assert model_difference(tmp_path, parameters, data["table"]) > LIMIT
