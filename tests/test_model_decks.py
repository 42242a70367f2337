import sys
from pathlib import Path

import pytest

from model import agreement, bench, characterise as c, settle
from tb import model as tb_model

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402

ENV = {"SIGNOFF_CORNER": "typ", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25"}


def deck_results(lane_bench=True):
    """What each deck hands to parameters(), with figures near the typical corner's.

    The model bench runs no mismatch deck and no clock to Q.
    """
    codes = [0, 64, 128, 192, 255]
    strobe = {
        "rx_amp_delay_ps": 98.3, "dqs_gate_delay_ps": 148.9, "pd_amp_delay_ps": 81.3,
        "ctr_delay": {"codes": codes, "delay_ps": [2570.0, 2990.0, 3420.0, 3850.0, 4280.0]},
        "dsk_delay": {"codes": [0, 8, 16, 24, 31], "delay_ps": [300.0, 370.0, 440.0, 510.0, 590.0]},
        "duty_error_by_code": {"codes": codes, "dsk_codes": [24, 16, 8, 31, 0],
                               "clk_ps": [-25.0, -25.0, -24.0, -26.0, -25.0],
                               "clkb_ps": [-20.0, -20.0, -21.0, -19.0, -20.0]},
        "first_pulse": {"codes": codes, "dsk_codes": [24, 16, 8, 31, 0], "input_ps": 1250.0,
                        "stb_ps": [1240.0] * 5, "clk_ps": [1230.0] * 5},
        "strobe_supply_ua": {"bit": 100.0, "stb": 900.0, "ctr": 500.0, "ref": 80.0},
        "pd_amp_delay_rise_ps": 70.0, "pd_amp_delay_fall_ps": 92.6, "pd_data_delay_rise_ps": 505.0,
        "pd_data_delay_fall_ps": 540.0, "pd_trim_even_ps": 455.0, "pd_trim_odd_ps": 430.0,
    }
    sampler = {"offset_code0_mv": -85.1, "offset_code16_mv": 1.1, "offset_code31_mv": 52.9,
               "offset_fine63_mv": -3.2, "offset_fine64_mv": -2.1, "offset_fine65_mv": -0.9, "offset_fine66_mv": 0.3,
               "offset_brackets_mv": {"code0": 2.25, "code16": 0.1875, "code31": 2.25, "fine63": 0.09375,
                                      "fine64": 0.09375, "fine65": 0.09375, "fine66": 0.09375},
               "aperture_ps": 253.1, "noise_density_nv": 19.4}
    samples = None
    if lane_bench:
        sampler.update({"sample_delay_ps": -36.4, "clk_to_q_rise_ps": 366.1, "clk_to_q_fall_ps": 471.5})
        samples = [-9.0, 4.0, 12.0, -3.0, 7.5, -15.0, 1.0, 9.0, -6.0, 2.0]
    inputs = {"dq_input_cap_ff": 87.5, "dqs_input_cap_ff": 32.0, "pd_data_load_ff": 12.0, "pd_clk_load_ff": 30.0,
              "pd_clkb_load_ff": 20.0}
    pd = {"pd_gain_mv_per_ps": 0.577, "pd_zero_ps": 8.1, "pd_zero_rise_ps": -21.0, "pd_zero_fall_ps": 38.0,
          "pd_zero_even_ps": 10.0, "pd_zero_odd_ps": 6.2, "pd_carry": 0.12, "pd_fit_rms_mv": 3.0,
          "pd_zero_by_edge": {"rise_even": -19.0, "rise_odd": -23.0, "fall_even": 39.0, "fall_odd": 37.0},
          "pd_pedestal_mv": -0.2, "pd_dec_delay_ps": 361.6, "pd_stuck_decision": None, "pd_points": [],
          "pd_core_ua": 300.0, "pd_comparator_ua": 40.0}
    return strobe, sampler, samples, inputs, pd


def test_lane_decks_are_every_deck_and_the_model_drops_only_mismatch():
    assert set(c.BENCH_DECKS["lane"]) == set(c.DECKS)
    assert set(c.DECKS) - set(c.BENCH_DECKS["model"]) == {"char_mismatch"}


def test_lane_keys_cover_training_and_the_lane():
    assert set(tb_model.REQUIRED) <= set(c.BENCH_KEYS["lane"])
    values = c.parameters(ENV, *deck_results())
    c.require_keys(values, "lane")
    tb_model.check_params(values)

    # the lane's own phases, the detector's prediction and the model agreement read these
    codes = {"centre": 48, "deskew": 16, "phase": 25}
    phases = lane.model_phases(values, codes)
    assert phases["sampler"][1] - phases["sampler"][0] == pytest.approx(values["duty_error_ps"])
    assert agreement._load_params(values) == (pytest.approx(87.5e-15), 1.2)
    for key in ("pd_gain_mv_per_ps", "pd_zero_ps", "pd_residual_mv", "pd_amp_delay_ps"):
        assert key in c.BENCH_KEYS["lane"]


def test_parameters_carry_the_fine_trim_step():
    values = c.parameters(ENV, *deck_results(lane_bench=False))
    # codes 63 to 66 at -3.2, -2.1, -0.9 and +0.3 mV: steps of 1.1, 1.2 and 1.2 mV
    assert values["pd_trim_step_mv"] == pytest.approx(3.5 / 3, abs=1e-3)
    assert values["pd_trim_step_max_mv"] == pytest.approx(1.2)
    assert values["pd_trim_steps_mv"] == pytest.approx({"carry": 1.1, "quarter": 1.2, "half": 1.2})
    assert values["pd_trim_offsets_mv"] == {"63": -3.2, "64": -2.1, "65": -0.9, "66": 0.3}
    assert values["pd_trim_step_resolution_mv"] == pytest.approx(0.031)
    assert values["pd_trim_step_max_resolution_mv"] == pytest.approx(0.094)
    assert values["trim_step_mv"] == pytest.approx(138.0 / 31, abs=1e-3)
    c.require_keys(values, "model")

    # the 5-bit copies play no part, and a coarser bracket on any of the four fine copies sets the resolution
    strobe, sampler, samples, inputs, pd = deck_results(lane_bench=False)
    sampler["offset_code16_mv"] = 5.0
    assert c.parameters(ENV, strobe, sampler, samples, inputs, pd)["pd_trim_step_mv"] == pytest.approx(3.5 / 3, abs=1e-3)
    for copy in c.FINE_COPIES:
        coarse = dict(sampler, offset_brackets_mv=dict(sampler["offset_brackets_mv"], **{copy: 0.75}))
        values = c.parameters(ENV, strobe, coarse, samples, inputs, pd)
        assert values["pd_trim_step_max_resolution_mv"] == pytest.approx(0.75)
        assert values["pd_trim_step_resolution_mv"] == pytest.approx(0.25)
    del sampler["offset_fine65_mv"]
    with pytest.raises(KeyError):
        c.parameters(ENV, strobe, sampler, samples, inputs, pd)


def test_residual_is_left_by_the_fine_trim():
    # the comparator's own copy at mid-code, -2.1 mV, less the -0.2 mV pedestal: -1.9 mV, which the
    # 1.167 mV step trims to +0.433 mV, where the 5-bit step of 4.45 mV would leave all of it
    values = c.parameters(ENV, *deck_results(lane_bench=False))
    assert values["pd_residual_mv"] == pytest.approx(-1.9 + 2 * 3.5 / 3, abs=1e-3)
    strobe, sampler, samples, inputs, pd = deck_results(lane_bench=False)
    sampler["offset_code16_mv"] = 3.0
    assert c.parameters(ENV, strobe, sampler, samples, inputs, pd)["pd_residual_mv"] == values["pd_residual_mv"]
    # within half a step of a code either side, nothing is trimmed
    sampler["offset_fine64_mv"] = -0.2 + 0.5
    assert c.parameters(ENV, strobe, sampler, samples, inputs, pd)["pd_residual_mv"] == pytest.approx(0.5, abs=1e-3)
    sampler["offset_fine64_mv"] = -0.2 - 0.5
    assert c.parameters(ENV, strobe, sampler, samples, inputs, pd)["pd_residual_mv"] == pytest.approx(-0.5, abs=1e-3)


SAMPLER_PINS = ("VDD", "VSS", "INP", "INN", "CLK", "CAL", "TQ", "TH", "T0", "T1", "T2", "T3", "T4", "Q", "QB")


def comparator_code(line):
    """c7 = 4 c5 + 2 TH + TQ of a sampler instance line, with high and vdd as ones and low as zeros."""
    nodes = line.split()[1:-1]
    if len(nodes) != len(SAMPLER_PINS) or line.split()[-1] != "sampler":
        raise ValueError(f"not a sampler instance: {line}")
    pins = dict(zip(SAMPLER_PINS, nodes))
    level = {"high": 1, "vdd": 1, "low": 0}
    c5 = sum(level[pins[f"T{bit}"]] << bit for bit in range(5))
    return 4 * c5 + 2 * level[pins["TH"]] + level[pins["TQ"]]


def test_comparator_code_known_answer():
    assert comparator_code("x vdd 0 a b c cal high low low low low low high q qb sampler") == 65
    assert comparator_code("x vdd 0 a b c cal low high low low low low high q qb sampler") == 66
    assert comparator_code("x vdd 0 a b c cal vdd vdd high high high high high q qb sampler") == 127
    with pytest.raises(ValueError):
        comparator_code("x vdd 0 a b c cal high low low low low high q qb sampler")


def test_char_sampler_copies_sit_at_their_codes():
    lines = (c.BENCHES / "char_sampler.sp").read_text().splitlines()
    found = {line.split()[0]: comparator_code(line) for line in lines if line.startswith("x") and line.endswith("sampler")}
    for copy in c.FINE_COPIES:
        assert found["x" + copy.replace("fine", "f")] == int(copy[len("fine"):])
    # the 5-bit copies keep both fractional legs in the dump, as the data samplers do
    assert [found[name] - 3 for name in ("xs0", "xs16", "xs31")] == [0, 64, 124]


def test_model_decks_yield_what_eye_and_settle_read():
    values = c.parameters(ENV, *deck_results(lane_bench=False))
    assert "sampler_sigma_mv" not in values and "sampler_clk_to_q_ps" not in values
    c.require_keys(values, "model")
    outcome = settle.run(values, settle.logic_parameters(), seed=1)
    assert outcome.settled


def test_missing_key_fails_loudly():
    values = c.parameters(ENV, *deck_results(lane_bench=False))
    with pytest.raises(c.CharacterisationError, match="sampler_sigma_mv.*sampler_clk_to_q_ps"):
        c.require_keys(values, "lane")
    with pytest.raises(ValueError, match="sampler_sigma_mv"):
        tb_model.check_params(values)
    del values["pd_gain_mv_per_ps"]
    with pytest.raises(c.CharacterisationError, match="pd_gain_mv_per_ps"):
        c.require_keys(values, "model")
    with pytest.raises(c.CharacterisationError):
        c.require_keys(values, "lanes")


def test_characterise_runs_only_the_benchs_decks(monkeypatch, tmp_path):
    strobe, sampler, samples, inputs, pd = deck_results()
    ran = []

    def stand_in(name, result):
        def run(*args):
            ran.append(name)
            return result, 1.0
        return run

    def sampler_run(env, folder, clock_to_q):
        ran.append("char_sampler")
        if clock_to_q:
            return sampler, 1.0
        return {key: value for key, value in sampler.items() if "clk_to_q" not in key and "delay" not in key}, 1.0

    monkeypatch.setattr(c, "characterise_input", stand_in("char_input", inputs))
    monkeypatch.setattr(c, "characterise_strobe", stand_in("char_strobe", strobe))
    monkeypatch.setattr(c, "characterise_sampler", sampler_run)
    monkeypatch.setattr(c, "characterise_mismatch", stand_in("char_mismatch", samples))
    monkeypatch.setattr(c, "characterise_pd", stand_in("char_pd", pd))
    env = dict(ENV)

    values, cpu = c.characterise(env, tmp_path, tmp_path / "channel.spice", "model")
    assert ran == ["char_input", "char_strobe", "char_sampler", "char_pd"]
    assert set(cpu) == set(ran) and "sampler_sigma_mv" not in values
    assert "sampler_clk_to_q_ps" not in values

    ran.clear()
    values, cpu = c.characterise(env, tmp_path, tmp_path / "channel.spice", "lane")
    assert sorted(ran) == sorted(c.DECKS)
    assert values["sampler_sigma_samples"] == len(samples)
    assert values["sampler_clk_to_q_ps"] == 471.5

    with pytest.raises(c.CharacterisationError):
        c.characterise(env, tmp_path, tmp_path / "channel.spice", "logic")


def test_model_bench_deck_choice():
    assert bench.decks_for({}) == "model"
    assert bench.decks_for({"RDPHY_DECKS": "lane"}) == "lane"
    with pytest.raises(c.CharacterisationError):
        bench.decks_for({"RDPHY_DECKS": "all"})


def write_log(path, points, iterations):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"Total iterations = {iterations}\nTransient iterations = 7\n"
                    f"Transient timepoints = {points}\nAccepted timepoints = {points}\n")


def test_deck_counts_add_every_log(tmp_path):
    write_log(tmp_path / "char_sampler/run.log", 2461, 9836)
    write_log(tmp_path / "char_sampler/noise/run.log", 0, 128)
    assert c.deck_counts(tmp_path / "char_sampler") == {"timepoints": 2461, "iterations": 9964}
    lines = c.count_lines(tmp_path, {"char_sampler": 66.7})
    assert lines == ["char_sampler: 2461 timepoints, 9964 iterations, 66.7 CPU s"]


def test_deck_counts_fail_without_their_lines(tmp_path):
    with pytest.raises(c.CharacterisationError):
        c.deck_counts(tmp_path / "char_pd")
    (tmp_path / "char_pd").mkdir()
    (tmp_path / "char_pd/run.log").write_text("Total analysis time (seconds) = 58.1\n")
    with pytest.raises(c.CharacterisationError, match="timepoints"):
        c.deck_counts(tmp_path / "char_pd")
