import json
from pathlib import Path

import pytest

from model import settle

LOGIC = {"THRESH_RESET": 4, "MIN_TRANS_RESET": 1, "WORD_UI": 16, "ADMIT_FIRST": 0, "ADMIT_LAST": 10}


def params(step_ps=5.0, gain=0.5, residual=0.0):
    return {"ui_ps": 625.0, "pd_gain_mv_per_ps": gain, "pd_residual_mv": residual, "input_noise_mv_rms": 0.0,
            "ctr_delay": {"codes": [0, 255], "delay_ps": [2000.0, 2000.0 + 255 * step_ps]}}


def test_noiseless_loop_takes_threshold_decisions_a_step():
    # 250 ps at 5 ps a step is 49 steps to within one step, 4 informative words each
    words = settle.settle(params(), LOGIC, density=1.0)
    assert words == 49 * 4


def test_sparse_data_needs_more_words():
    dense = settle.worst_settle(params(), LOGIC, density=0.5)
    sparse = settle.worst_settle(params(), LOGIC, density=0.1)
    assert sparse > dense
    # density 0.1 over 11 admitted boundaries leaves 0.31 of words empty
    assert sparse == pytest.approx(196 / 0.69, rel=0.2)


def test_coarser_steps_settle_sooner_and_threshold_counts():
    assert settle.settle(params(step_ps=10.0), LOGIC, density=1.0) == 24 * 4
    assert settle.settle(params(), dict(LOGIC, THRESH_RESET=2), density=1.0) == 49 * 2


def test_package_values_are_read(tmp_path):
    found = settle.logic_parameters()
    assert set(found) == set(settle.NAMES)
    path = tmp_path / "pkg.sv"
    path.write_text("localparam int THRESH_RESET = 4;\nlocalparam int WORD_UI = 16;\n")
    with pytest.raises(ValueError):
        settle.logic_parameters(path)


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        settle.step_at({"codes": [0, 128], "delay_ps": [0.0, 10.0]}, 5)
    with pytest.raises(ValueError):
        settle.step_at({"codes": [0, 255], "delay_ps": [10.0, 0.0]}, 5)
    with pytest.raises(ValueError):
        settle.settle(params(gain=0.0), LOGIC)


def test_committed_parameter_files_settle():
    for path in sorted(Path(__file__).parent.glob("cases/blocks_*.json")):
        values = json.loads(path.read_text())
        assert settle.worst_settle(values, settle.logic_parameters()) < 2000, path.name
