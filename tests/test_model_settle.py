import json
from pathlib import Path

import numpy as np
import pytest

from model import settle

LOGIC = {"THRESH_RESET": 4, "MIN_TRANS_RESET": 1, "WORD_UI": 16, "ADMIT_FIRST": 0, "ADMIT_LAST": 9}


def params(step_ps=5.0, gain=0.5, residual=0.0, limit=255):
    return {"ui_ps": 625.0, "pd_gain_mv_per_ps": gain, "pd_residual_mv": residual, "input_noise_mv_rms": 0.0,
            "ctr_delay": {"codes": [0, 255], "delay_ps": [2000.0, 2000.0 + 255 * step_ps]},
            "ctr_code_limit": limit}


def test_noiseless_loop_steps_once_in_two_openings():
    # 250 ps at 5 ps a step is 49 steps to within one step; a step is decided in one
    # opening, the next opening is ignored, and each opening reads 4 words
    words = settle.settle(params(), LOGIC, density=1.0)
    assert words == 49 * 8


def test_trace_follows_the_applied_code():
    trace = []
    words = settle.settle(params(), LOGIC, density=1.0, trace=trace)
    assert trace[0] == (0, 128)
    assert trace[-1] == (words, 128 - 49)
    codes = [code for _, code in trace]
    assert codes[1:5] == [128, 127, 127, 126]
    assert all(b - a == 4 for (a, _), (b, _) in zip(trace, trace[1:]))

    # past the lock the code dithers within a step
    longer = []
    assert settle.settle(params(), LOGIC, density=1.0, trace=longer, run_on=200) == words
    assert longer[-1][0] == words + 200
    assert {code for w, code in longer if w >= words} <= {78, 79, 80}


def test_start_code_keeps_to_the_corners_limit():
    trace = []
    words = settle.settle(params(limit=68), LOGIC, density=1.0, trace=trace)
    assert words == 49 * 8
    assert trace[0] == (0, 68)
    assert trace[-1] == (words, 68 - 49)
    assert settle.start_code_of(params(limit=200)) == 128


def test_start_code_refuses_a_missing_or_bad_limit():
    values = params()
    del values["ctr_code_limit"]
    with pytest.raises(KeyError):
        settle.settle(values, LOGIC, density=1.0)
    with pytest.raises(ValueError):
        settle.start_code_of(params(limit=0))


def test_words_of_a_opening_admit_their_window():
    every = np.ones(63, dtype=bool)
    assert settle.opening_transitions(every, LOGIC) == [10, 10, 10, 8]
    # the transitions into bits 8 and 17 are word 1's first and last admitted boundaries, into 18 no word's
    flips = np.zeros(63, dtype=bool)
    flips[[8 - 1, 17 - 1, 18 - 1]] = True
    assert settle.opening_transitions(flips, LOGIC) == [2, 0, 0, 0]
    assert settle.opening_transitions(flips, dict(LOGIC, ADMIT_LAST=10)) == [3, 0, 0, 0]
    narrow = dict(LOGIC, ADMIT_FIRST=5, ADMIT_LAST=5)
    assert settle.opening_transitions(every, narrow) == [1, 1, 1, 1]


def test_sparse_data_needs_more_words():
    dense = settle.worst_settle(params(), LOGIC, density=0.5)
    sparse = settle.worst_settle(params(), LOGIC, density=0.1)
    assert dense == pytest.approx(49 * 8, rel=0.05)
    assert sparse > 1.3 * dense


def test_threshold_beyond_a_opening_slows_the_loop_and_coarse_steps_speed_it():
    assert settle.settle(params(step_ps=10.0), LOGIC, density=1.0) == 24 * 8
    # four informative words an opening, so a threshold of 2 is no faster and 8 takes two openings
    assert settle.settle(params(), dict(LOGIC, THRESH_RESET=2), density=1.0) == 49 * 8
    assert settle.settle(params(), dict(LOGIC, THRESH_RESET=8), density=1.0) == 49 * 12


def test_min_trans_leaves_out_sparse_words():
    loose = settle.worst_settle(params(), dict(LOGIC, MIN_TRANS_RESET=1), density=0.1)
    strict = settle.worst_settle(params(), dict(LOGIC, MIN_TRANS_RESET=3), density=0.1)
    assert strict > 2 * loose


def test_early_start_raises_the_code():
    trace = []
    words = settle.settle(params(), LOGIC, density=1.0, start_ui=-0.4, trace=trace)
    assert words == 49 * 8
    assert trace[-1][1] == 128 + 49


def test_lock_code_inverts_the_table():
    table = params()["ctr_delay"]
    assert settle.lock_code(table, 128, 250.0) == pytest.approx(78.0)
    with pytest.raises(ValueError):
        settle.lock_code(table, 10, 250.0)


def test_package_values_are_read(tmp_path):
    found = settle.logic_parameters()
    assert found == LOGIC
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
        settle.run(dict(params(), ctr_delay={"codes": [0, 192, 128, 255], "delay_ps": [0.0, 1.0, 2.0, 3.0]}),
                   LOGIC)


def test_garbled_detector_figures_fail():
    with pytest.raises(ValueError):
        settle.run(params(gain=float("nan")), LOGIC)
    with pytest.raises(ValueError):
        settle.run(dict(params(), input_noise_mv_rms=-1.0), LOGIC)
    with pytest.raises(KeyError):
        settle.run({key: value for key, value in params().items() if key != "pd_gain_mv_per_ps"}, LOGIC)


def test_settled_outcome_keeps_its_count():
    outcome = settle.run(params(), LOGIC, density=1.0)
    assert outcome.settled and outcome.case == settle.SETTLED
    assert outcome.words == outcome.figure() == 49 * 8
    assert outcome.code == 128 - 49


def test_negative_gain_walks_off_the_range():
    # each step goes the wrong way, so the code climbs from 128 past 255 in 128 steps of 8 words
    outcome = settle.run(params(gain=-0.5), LOGIC, density=1.0)
    assert not outcome.settled
    assert outcome.case == settle.OFF_RANGE
    assert outcome.code == 256
    assert outcome.words == 128 * 8
    assert outcome.figure() == settle.WORD_LIMIT
    assert settle.settle(params(gain=-0.5), LOGIC, density=1.0) is None


def test_small_step_runs_off_below_the_start():
    # 128 codes of 1.5 ps hold 192 ps, short of the 250 ps start
    outcome = settle.run(params(step_ps=1.5), LOGIC, density=1.0)
    assert outcome.case == settle.OFF_RANGE
    assert outcome.code == -1
    assert outcome.words == 129 * 8
    assert outcome.figure() >= settle.WORD_LIMIT
    # 2.0 ps a code reaches it with a few codes to spare
    assert settle.settle(params(step_ps=2.0), LOGIC, density=1.0) == 124 * 8


def test_word_limit_and_no_gain_do_not_settle():
    outcome = settle.run(params(), LOGIC, density=1.0, word_limit=200)
    assert outcome.case == settle.WORD_LIMIT_REACHED
    assert outcome.words == 200
    assert outcome.figure(word_limit=200) == 200
    assert outcome.figure() == settle.WORD_LIMIT
    assert settle.run(params(gain=0.0), LOGIC).case == settle.NO_GAIN
    assert settle.run(params(gain=0.0), LOGIC).figure() == settle.WORD_LIMIT


def test_worst_outcome_in_either_order():
    short = settle.Outcome(300, settle.SETTLED, 80, seed=2)
    long = settle.Outcome(700, settle.SETTLED, 81, seed=5)
    lost = settle.Outcome(1024, settle.OFF_RANGE, 256, seed=7)
    assert settle.worst([short, long]) == long
    assert settle.worst([long, short]) == long
    assert settle.worst([short, lost, long]) == lost
    assert settle.worst([lost, long, short]) == lost
    with pytest.raises(ValueError):
        settle.worst([])


def test_worst_run_over_seeds_fails_with_one_bad_table():
    assert settle.worst_run(params(gain=-0.5), LOGIC, seeds=3, density=0.5).figure() == settle.WORD_LIMIT
    assert settle.worst_settle(params(gain=-0.5), LOGIC, seeds=3, density=0.5) is None


def test_committed_parameter_files_settle():
    expected = {"typ": 436, "slow": 304, "fast": 592}
    for path in sorted(Path(__file__).parent.glob("cases/blocks_*.json")):
        values = json.loads(path.read_text())
        outcome = settle.worst_run(values, settle.logic_parameters())
        assert outcome.settled, path.name
        assert outcome.figure() == expected[values["corner"]], path.name


def test_stuck_comparator_walks_the_loop_off_its_range():
    late = dict(params(), pd_stuck_decision="late", pd_gain_mv_per_ps=0.0)
    outcome = settle.run(late, LOGIC, density=1.0)
    assert not outcome.settled and outcome.case == settle.OFF_RANGE and outcome.code == -1
    early = dict(params(), pd_stuck_decision="early")
    outcome = settle.run(early, LOGIC, density=1.0)
    assert not outcome.settled and outcome.code == 256
    assert outcome.figure() >= settle.WORD_LIMIT
    with pytest.raises(ValueError):
        settle.run(dict(params(), pd_stuck_decision="sideways"), LOGIC)
