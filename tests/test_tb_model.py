import copy
import json

import numpy as np
import pytest

from model.prbs import prbs7 as reference_prbs7
from tb.model import (EDGE_FRACTION, LEVEL_MV, UI, Analog, Lines, check_params, decide, load_params,
                      package_value, prbs7, prbs7_steps)


def params():
    return {
        "generator": "tests", "corner": "typ", "process": "tt", "vdd": 1.2, "temp": 25.0, "ui_ps": 625.0,
        "dq_input_cap_ff": 40.0, "dqs_input_cap_ff": 60.0, "rx_amp_delay_ps": 100.0,
        "pd_amp_delay_ps": 95.0, "dqs_gate_delay_ps": 170.0,
        "ctr_delay": {"codes": [0, 128, 255], "delay_ps": [2000.0, 2900.0, 3800.0]},
        "dsk_delay": {"codes": [0, 31], "delay_ps": [475.0, 775.0]},
        "duty_error_ps": -20.0, "sampler_offset_mv": -1.0, "trim_step_mv": 2.0, "pd_trim_step_mv": 1.0,
        "sampler_sigma_mv": 3.0, "input_noise_mv_rms": 1.0, "sampler_aperture_ps": 10.0, "sampler_clk_to_q_ps": 400.0,
        "pd_gain_mv_per_ps": 0.5, "pd_zero_ps": -5.0, "pd_residual_mv": 1.5, "pd_dec_delay_ps": 400.0,
        "supply_ua": {"bit": 1.0, "stb": 1.0, "ctr": 1.0, "ref": 1.0}, "ctr_code_limit": 200,
        "pd_zero_by_edge": {"rise_even": 20.0, "rise_odd": -5.0, "fall_even": -30.0, "fall_odd": 0.0},
        "pd_data_delay_rise_ps": 740.0, "pd_data_delay_fall_ps": 700.0, "pd_trim_even_ps": 640.0,
        "pd_trim_odd_ps": 610.0,
    }


def test_params_load(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(params()))
    assert load_params(path)["corner"] == "typ"


@pytest.mark.parametrize("key", ["pd_gain_mv_per_ps", "ctr_delay", "supply_ua", "ctr_code_limit", "pd_trim_step_mv"])
def test_params_missing_key(key):
    broken = params()
    del broken[key]
    with pytest.raises(ValueError, match=key):
        check_params(broken)


@pytest.mark.parametrize("limit", [-1, 256, 37.5, "37", None, True])
def test_params_garbled_limit(limit):
    broken = params()
    broken["ctr_code_limit"] = limit
    with pytest.raises(ValueError, match="ctr_code_limit"):
        check_params(broken)


def test_params_limit_ends_of_range():
    for limit in (0, 255):
        good = params()
        good["ctr_code_limit"] = limit
        assert check_params(good)["ctr_code_limit"] == limit


def test_params_garbled_tables():
    broken = params()
    broken["dsk_delay"]["codes"] = [0, 20]
    with pytest.raises(ValueError):
        check_params(broken)
    broken = params()
    broken["ctr_delay"]["delay_ps"] = [1.0]
    with pytest.raises(ValueError):
        check_params(broken)
    broken = params()
    broken["ui_ps"] = 500.0
    with pytest.raises(ValueError):
        check_params(broken)


@pytest.mark.parametrize("name", ["ctr_delay", "dsk_delay"])
@pytest.mark.parametrize("delays", [[500.0, 700.0, 650.0, 900.0], [500.0, 450.0, 700.0, 900.0], [500.0, 600.0, 600.0, 800.0]])
def test_params_delays_not_rising(name, delays):
    broken = params()
    last = broken[name]["codes"][-1]
    broken[name] = {"codes": [0, 8, 16, last], "delay_ps": delays}
    with pytest.raises(ValueError, match="do not rise"):
        check_params(broken)


@pytest.mark.parametrize("delays", [[676.0, 797.0, 908.0, 2293.0, 2379.0], [676.0, 797.0, 1400.0, 1500.0, 1580.0]])
def test_params_delay_jump(delays):
    broken = params()
    broken["dsk_delay"] = {"codes": [0, 8, 16, 24, 31], "delay_ps": delays}
    with pytest.raises(ValueError, match="dsk_delay rises"):
        check_params(broken)


def test_params_delay_bend_allowed():
    good = params()
    good["dsk_delay"] = {"codes": [0, 8, 16, 24, 31], "delay_ps": [358.66, 426.51, 479.38, 536.59, 580.84]}
    assert check_params(good) is good


def test_params_not_json(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text("{corner: typ")
    with pytest.raises(json.JSONDecodeError):
        load_params(path)


def test_package_values(tmp_path):
    assert package_value("ADMIT_FIRST") == 0
    assert package_value("ADMIT_LAST") == 9
    assert package_value("THRESH_RESET") == 4
    with pytest.raises(ValueError):
        package_value("NO_SUCH_NAME")
    twice = tmp_path / "pkg.sv"
    twice.write_text("  localparam int WORD_UI = 16;\n  localparam int WORD_UI = 8;\n")
    with pytest.raises(ValueError):
        package_value("WORD_UI", twice)


def test_prbs_matches_the_channel_model():
    bits, state = prbs7(200, 0x7F)
    assert np.array_equal(bits, reference_prbs7(200, 0x7F))
    assert 0 < state < 128
    # period 127
    assert np.array_equal(prbs7(254, 0x3A)[0][:127], prbs7(254, 0x3A)[0][127:])


def test_delay_tables_interpolate():
    analog = Analog(params())
    assert analog.ctr(64) == pytest.approx(2450.0)
    assert analog.dsk(16) == pytest.approx(475.0 + 300.0 * 16 / 31)
    assert analog.strobe_ps(0) == pytest.approx(2270.0)


def test_offsets_follow_the_trim_step_sign():
    analog = Analog(params(), trips_mv={3: 10.0})
    assert analog.trip_mv(3, 16) == pytest.approx(10.0)
    assert analog.trip_mv(3, 11) == pytest.approx(0.0)
    negative = params()
    negative["trim_step_mv"] = -2.0
    negative["pd_trim_step_mv"] = -1.0
    analog = Analog(negative, trips_mv={3: 10.0})
    assert analog.trip_mv(3, 21) == pytest.approx(0.0)
    assert analog.trip_mv(16, analog.pd_best) == pytest.approx(1.5)
    assert analog.pd_best == 66


def test_decisions_are_high_above_the_trip_point():
    assert decide(5.0, 3.0) == 1
    assert decide(3.0, 5.0) == 0
    assert decide(3.0, 5.0, 2.5) == 1
    assert list(decide(np.array([-1.0, 1.0]), np.array([0.0, 0.0]))) == [0, 1]


def test_a_higher_code_turns_a_sampler_low_at_its_balance():
    # trip point 10 mV at code 16 and 2 mV a code, so 0 mV at code 11
    analog = Analog(params(), trips_mv={3: 10.0})
    highs = [int(decide(0.0, analog.trip_mv(3, code))) for code in range(32)]
    assert highs == [1] * 11 + [0] * 21


def test_neighbour_edge_couples_with_its_sign():
    lines = Lines(t_ref=0.0)
    pattern = np.zeros((8, 4), dtype=np.int8)
    pattern[2] = [0, 1, 1, 1]
    lines.drive(0, pattern)
    # DQ2's rising edge at 625 + 50 ps lands in DQ1's low level and DQ3's
    assert lines.voltage(1, UI + 50.0) == pytest.approx(-LEVEL_MV + 15.0)
    assert lines.voltage(3, UI + 50.0) == pytest.approx(-LEVEL_MV + 15.0)
    assert lines.voltage(5, UI + 50.0) == pytest.approx(-LEVEL_MV)


def test_levels_mid_bit_and_edges():
    lines = Lines(t_ref=100.0)
    pattern = np.zeros((8, 4), dtype=np.int8)
    pattern[3] = [0, 1, 1, 0]
    lines.drive(0, pattern)
    lane = 3
    middle = 100.0 + 1.5 * UI - 15.0
    assert lines.voltage(lane, middle) == pytest.approx(LEVEL_MV)
    assert lines.voltage(lane, middle + UI) == pytest.approx(LEVEL_MV)
    assert lines.voltage(lane, middle + 2 * UI) == pytest.approx(-LEVEL_MV)

    # a rising edge crosses VREF on its boundary and reaches the level after half its width
    boundary = 100.0 + UI - 15.0
    assert abs(lines.voltage(lane, boundary)) < 16.0
    quarter = EDGE_FRACTION * UI / 4
    rising = lines.voltage(lane, boundary + quarter)
    falling = lines.voltage(lane, boundary + 2 * UI + quarter)
    assert rising == pytest.approx(LEVEL_MV / 2)
    assert falling == pytest.approx(-LEVEL_MV / 2)


def test_levels_hold_between_bursts():
    lines = Lines(t_ref=0.0)
    lines.drive(0, np.ones((8, 4), dtype=np.int8))
    lines.drive(10, np.zeros((8, 4), dtype=np.int8))
    assert lines.level(0, 7) == 1
    assert lines.level(0, 12) == 0
    assert lines.level(0, 40) == 0


def test_vector_and_scalar_levels_agree():
    lines = Lines(t_ref=3.0)
    rng = np.random.default_rng(0)
    lines.drive(5, rng.integers(0, 2, (8, 300)).astype(np.int8))
    times = rng.uniform(0, 200000, 2000)
    lanes = rng.integers(0, 8, 2000)
    scalar = np.array([lines.voltage(int(lane), t) for lane, t in zip(lanes, times)])
    assert np.allclose(lines.voltages(lanes, times), scalar)


def test_analog_copies_nothing_it_is_given():
    given = params()
    kept = copy.deepcopy(given)
    Analog(given)
    assert given == kept


def test_lane_comparators_are_nominal():
    analog = Analog(params(), seed=7)
    for index in (0, 8):
        assert analog.trip_mv(index, 16) == pytest.approx(-1.0)
    assert analog.trip_mv(3, 16) != pytest.approx(-1.0)
    # -1 mV at code 67 (a sampler's code 16 with TQ and TH high) in steps of 1 mV
    assert analog.pd_best == 68


def test_detector_comparator_takes_its_own_step_on_seven_bits():
    analog = Analog(params(), trips_mv={16: 10.0})
    assert analog.pd_best == 57
    assert analog.trip_mv(16, 57) == pytest.approx(1.5)
    assert analog.trip_mv(16, 59) == pytest.approx(3.5)
    assert analog.trip_mv(16, 55) == pytest.approx(-0.5)
    # the samplers keep the 5-bit step
    assert analog.trip_mv(3, 17) - analog.trip_mv(3, 16) == pytest.approx(2.0)
    assert Analog(params(), trips_mv={16: -25.0}).pd_best == 92
    assert Analog(params(), trips_mv={16: -70.0}).pd_best == 127
    assert Analog(params(), trips_mv={16: 80.0}).pd_best == 0


@pytest.mark.parametrize("name", ["trim_step_mv", "pd_trim_step_mv"])
@pytest.mark.parametrize("step", [0.0, float("nan"), float("inf"), "1.0", None, True])
def test_params_garbled_trim_steps(name, step):
    broken = params()
    broken[name] = step
    with pytest.raises(ValueError, match=name):
        check_params(broken)


@pytest.mark.parametrize("steps", [(2.0, -1.0), (-2.0, 1.0)])
def test_params_trim_steps_of_opposite_sign(steps):
    broken = params()
    broken["trim_step_mv"], broken["pd_trim_step_mv"] = steps
    with pytest.raises(ValueError, match="differ in sign"):
        check_params(broken)


def test_prbs_table_matches_the_register_for_every_state():
    for state in range(200):
        for count in (0, 1, 16, 127, 300):
            bits, after = prbs7(count, state)
            steps, steps_after = prbs7_steps(count, state)
            assert np.array_equal(bits, steps) and after == steps_after


def test_detector_edges_and_senses_known_answers():
    analog = Analog(params())
    # dsk_delay at code 16 is 475 + 300 * 16 / 31 ps
    mid = 475.0 + 300.0 * 16 / 31
    assert analog.pd_clock_offset(0) == pytest.approx(640.0 - mid)
    assert analog.pd_clock_offset(1) == pytest.approx(610.0 - mid)
    assert analog.pd_data_delay(True) == pytest.approx(740.0)
    assert analog.pd_data_delay(False) == pytest.approx(700.0)
    assert analog.pd_data_delay() == pytest.approx(720.0)
    assert analog.pd_zero(True, False) == 20.0 and analog.pd_zero(True, True) == -5.0
    assert analog.pd_zero(False, False) == -30.0 and analog.pd_zero(False, True) == 0.0


@pytest.mark.parametrize("zeros", [
    {"rise_even": 1.0, "rise_odd": 1.0, "fall_even": 1.0},
    {"rise_even": 1.0, "rise_odd": 1.0, "fall_even": 1.0, "fall_odd": float("nan")},
    {"rise_even": 1.0, "rise_odd": 1.0, "fall_even": 1.0, "fall_odd": "2"},
    {"rise_even": 1.0, "rise_odd": 1.0, "fall_even": 1.0, "fall_odd": 1.0, "fall_late": 1.0},
    [1.0, 1.0, 1.0, 1.0],
])
def test_params_garbled_zeros_by_edge(zeros):
    broken = params()
    broken["pd_zero_by_edge"] = zeros
    with pytest.raises(ValueError, match="pd_zero_by_edge"):
        check_params(broken)
