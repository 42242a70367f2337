import pytest

from model import bench, characterise, settle


def figures(lines):
    found = {}
    for line in lines:
        name, sign, value = line.partition(" = ")
        if sign:
            found[name] = float(value)
    return found


def test_settled_loop_prints_its_count():
    lines = bench.settle_lines(settle.Outcome(420, settle.SETTLED, 94, seed=15), 0.577)
    assert figures(lines) == {"settle_words": 420, "settled": 1}
    assert "settled at code 94 after 420 words" in lines[0]


def test_lost_loop_prints_a_failing_count():
    lines = bench.settle_lines(settle.Outcome(1484, settle.OFF_RANGE, 256, seed=1), -0.27)
    assert figures(lines) == {"settle_words": settle.WORD_LIMIT, "settled": 0}
    assert "ran off its range at code 256" in lines[0]
    assert "gain is -0.27 mV/ps" in lines[0]


def test_word_limit_case_is_named():
    lines = bench.settle_lines(settle.Outcome(settle.WORD_LIMIT, settle.WORD_LIMIT_REACHED, 90), 0.02)
    assert figures(lines)["settled"] == 0
    assert figures(lines)["settle_words"] >= settle.WORD_LIMIT
    assert "within 20000 words" in lines[0]
    assert "gain" not in lines[0]


def test_only_figures_carry_an_equals_sign():
    for outcome in (settle.Outcome(420, settle.SETTLED, 94), settle.Outcome(20000, settle.NO_GAIN, 128)):
        note, *rest = bench.settle_lines(outcome, 0.5)
        assert " = " not in note
        assert len(rest) == 2


def test_fine_trim_step_prints_with_its_resolution():
    values = {"pd_trim_step_max_mv": 1.41, "pd_trim_step_mv": 1.19, "pd_trim_step_resolution_mv": 0.031,
              "pd_trim_step_max_resolution_mv": 0.094, "pd_dec_delay_ps": None, "unlisted_mv": 1.0,
              "pd_trim_steps_mv": {"half": 1.41, "carry": 1.03, "quarter": 1.13}}
    lines = bench.figure_lines(values)
    assert figures(lines) == {"pd_trim_step_mv": 1.19, "pd_trim_step_resolution_mv": 0.031,
                              "pd_trim_step_max_mv": 1.41, "pd_trim_step_max_resolution_mv": 0.094,
                              "pd_trim_step_carry_mv": 1.03, "pd_trim_step_quarter_mv": 1.13,
                              "pd_trim_step_half_mv": 1.41}
    assert lines.index("pd_trim_step_mv = 1.19") < lines.index("pd_trim_step_max_mv = 1.41")
    # the single steps follow the codes upward, whatever the file's order
    singles = [line.split(" = ")[0] for line in lines if line.startswith("pd_trim_step_") and "max" not in line
               and "resolution" not in line and not line.startswith("pd_trim_step_mv")]
    assert singles == ["pd_trim_step_carry_mv", "pd_trim_step_quarter_mv", "pd_trim_step_half_mv"]
    assert "pd_dec_delay_ps not measured" in lines


def test_a_step_against_the_trim_prints_its_sign():
    lines = bench.figure_lines({"pd_trim_steps_mv": {"carry": -2.157, "quarter": 4.313, "half": -1.688}})
    assert figures(lines) == {"pd_trim_step_carry_mv": -2.157, "pd_trim_step_quarter_mv": 4.313,
                              "pd_trim_step_half_mv": -1.688}


def test_a_file_without_single_steps_prints_none():
    lines = bench.figure_lines({"pd_trim_step_mv": 1.19})
    assert lines == ["pd_trim_step_mv = 1.19"]


def test_partial_or_garbled_single_steps_fail():
    with pytest.raises(characterise.CharacterisationError, match="quarter"):
        bench.figure_lines({"pd_trim_steps_mv": {"carry": 1.03, "half": 1.41}})
    with pytest.raises(ValueError):
        bench.figure_lines({"pd_trim_steps_mv": {"carry": 1.03, "quarter": "n/a", "half": 1.41}})
