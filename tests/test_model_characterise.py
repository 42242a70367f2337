import json
import subprocess
import sys

import numpy as np
import pytest

from model import characterise as c

UI = 625e-12
VDD = 1.2


def square(t, first_rise, high, period, count, delay=0.0, invert=False, edge=20e-12):
    """A clock of `count` periods, high for `high`, starting at first_rise + delay, idle low."""
    v = np.zeros_like(t)
    for k in range(count):
        rise = first_rise + delay + k * period
        v += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - rise - high) / edge + 0.5, 0, 1)
    v = v * VDD
    return VDD - v if invert else v


def windows_of(starts, stop):
    edges = list(starts) + [stop]
    return list(zip(edges[:-1], edges[1:]))


@pytest.fixture
def time():
    return np.arange(0, 40e-9, 1e-12)


def test_paired_delays_known_rise_and_fall(time):
    starts = [0.0, 20e-9]
    period = 2 * UI
    v_in = sum(square(time, s + 1e-9, UI, period, c.BURST_PERIODS) for s in starts)
    v_out = sum(square(time, s + 1e-9, UI + 10e-12, period, c.BURST_PERIODS, delay=300e-12) for s in starts)
    rise, fall = c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, windows_of(starts, time[-1]))
    assert rise == pytest.approx([300e-12, 300e-12], abs=0.5e-12)
    assert fall == pytest.approx([310e-12, 310e-12], abs=0.5e-12)


def test_paired_delays_inverting_output(time):
    period = 2 * UI
    v_in = square(time, 1e-9, UI, period, c.BURST_PERIODS)
    v_out = square(time, 1e-9, UI, period, c.BURST_PERIODS, delay=200e-12, invert=True)
    rise, fall = c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, time[-1])])
    assert rise[0] == pytest.approx(200e-12, abs=0.5e-12)
    assert fall[0] == pytest.approx(200e-12, abs=0.5e-12)


def test_paired_delays_missing_edge_fails(time):
    period = 2 * UI
    v_in = square(time, 1e-9, UI, period, c.BURST_PERIODS)
    v_out = square(time, 1e-9, UI, period, 1, delay=200e-12)
    with pytest.raises(c.CharacterisationError):
        c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, time[-1])])


def test_between_reads_duty_error_with_sign(time):
    period = 2 * UI
    short = square(time, 1e-9, UI - 25e-12, period, c.BURST_PERIODS)
    long = square(time, 1e-9, UI + 15e-12, period, c.BURST_PERIODS)
    window = [(0.0, time[-1])]
    assert c.between(time, short, short, VDD / 2, window)[0] - UI == pytest.approx(-25e-12, abs=0.5e-12)
    assert c.between(time, long, long, VDD / 2, window)[0] - UI == pytest.approx(15e-12, abs=0.5e-12)


def test_every_edge_delay_separates_rise_and_fall(time):
    v_in = square(time, 1e-9, 3 * UI, 8 * UI, 3)
    v_out = square(time, 1e-9, 3 * UI - 20e-12, 8 * UI, 3, delay=100e-12)
    rise, fall = c.every_edge_delay(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, time[-1])])
    assert rise == pytest.approx(100e-12, abs=0.5e-12)
    assert fall == pytest.approx(80e-12, abs=0.5e-12)


def test_burst_current_adds_dynamic_charge():
    t = np.linspace(0, 20e-9, 20001)
    drawn = np.full_like(t, 100e-6)
    drawn[(t > 2e-9) & (t < 4e-9)] += 1e-3
    value = c.burst_current(t, drawn, [(0.0, 10e-9), (10e-9, 20e-9)], toggle_time=4e-9)
    assert value == pytest.approx(100e-6 + 2e-12 / 4e-9, rel=1e-3)


def test_noise_over_aperture_bandwidth():
    # 20 nV/rtHz over 1/(2 * 250 ps) = 2 GHz is 0.894 mV
    assert c.noise_rms_mv(20.0, 250.0) == pytest.approx(0.8944, rel=1e-3)
    with pytest.raises(c.CharacterisationError):
        c.noise_rms_mv(-1.0, 250.0)


def test_trimmed_residual_both_signs():
    assert c.trimmed_residual(5.2, 2.0) == pytest.approx(-0.8)
    assert c.trimmed_residual(-5.2, 2.0) == pytest.approx(0.8)
    assert c.trimmed_residual(5.2, -2.0) == pytest.approx(-0.8)
    with pytest.raises(c.CharacterisationError):
        c.trimmed_residual(1.0, 0.0)


def test_centre_code_least_latency():
    table = {"codes": [0, 255], "delay_ps": [2000.0, 4550.0]}
    # 10 ps a code; latency 4 puts mid-bit at 2812.5 ps, less 500 fixed is 2312.5, code 31
    assert c.centre_code(table, 500.0) == 31
    with pytest.raises(c.CharacterisationError):
        c.centre_code({"codes": [0, 255], "delay_ps": [9000.0, 9100.0]}, 500.0)


def test_mismatch_header_swaps_one_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerMOShv.lib mos_ss\n.temp 105\n")
    path = c.mismatch_header({"SIGNOFF_HEADER": str(header)}, tmp_path / "run")
    text = path.read_text()
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss\n" in text
    header.write_text("* nokit\n.lib /k/nokit.lib mos_ss\n")
    with pytest.raises(c.CharacterisationError):
        c.mismatch_header({"SIGNOFF_HEADER": str(header)}, tmp_path / "run")


def test_figures_and_require():
    found = c.figures_of("noise\naperture_ps = 253.1\nbad line = x\noffset_mv = -1.5e0\n")
    assert found == {"aperture_ps": 253.1, "offset_mv": -1.5}
    with pytest.raises(c.CharacterisationError):
        c.require(found, ["aperture_ps", "gain"], "deck")
    with pytest.raises(c.CharacterisationError):
        c.require({"gain": float("nan")}, ["gain"], "deck")


def test_strobe_schedule_gaps_hold_every_code():
    schedule, slots = c.strobe_schedule()
    assert len(schedule) == len(c.STROBE_STEPS)
    firsts = [first for _, first in schedule]
    assert all(b - a == firsts[1] - firsts[0] for a, b in zip(firsts, firsts[1:]))
    assert slots * UI == pytest.approx(len(schedule) * (firsts[1] - firsts[0]) * UI)
    with pytest.raises(ValueError):
        c.strobe_schedule(((0, 31), (255,)))


def test_strobe_steps_cover_both_tables_in_opposite_directions():
    ctr = [ctr for ctr, _ in c.STROBE_STEPS]
    dsk = [dsk for _, dsk in c.STROBE_STEPS]
    assert sorted(ctr)[0] == 0 and sorted(ctr)[-1] == 255
    assert sorted(dsk)[0] == 0 and sorted(dsk)[-1] == 31
    assert dict(c.STROBE_STEPS)[255] == 0


def test_kit_cells_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(c.CharacterisationError):
        c.kit_cells()


def test_trim_delays_pair_clk_with_rises_and_clkb_with_falls(time):
    period = 2 * UI
    clock_in = square(time, 1e-9, UI - 20e-12, period, c.BURST_PERIODS)
    clock = square(time, 1e-9, UI - 20e-12 - 15e-12, period, c.BURST_PERIODS, delay=300e-12)
    # CLKB rises 330 ps after the input falls, so it rises 330 - 20 ps less than half a period after CLK's input
    clock_b = VDD - square(time, 1e-9, UI - 20e-12 + 30e-12, period, c.BURST_PERIODS, delay=300e-12)
    even, odd = c.trim_delays(time, clock_in, clock, clock_b, VDD / 2, [(0.0, time[-1])])
    assert even == pytest.approx(300e-12, abs=0.5e-12)
    assert odd == pytest.approx(330e-12, abs=0.5e-12)
    early_b = VDD - square(time, 1e-9, UI - 20e-12 - 40e-12, period, c.BURST_PERIODS, delay=300e-12)
    even, odd = c.trim_delays(time, clock_in, clock, early_b, VDD / 2, [(0.0, time[-1])])
    assert (even, odd) == (pytest.approx(300e-12, abs=0.5e-12), pytest.approx(260e-12, abs=0.5e-12))
    with pytest.raises(c.CharacterisationError):
        c.trim_delays(time, clock_in, np.zeros_like(time), clock_b, VDD / 2, [(0.0, time[-1])])


ZEROS = {"rise_even": 30.0, "rise_odd": 10.0, "fall_even": -20.0, "fall_odd": 0.0}


def synthetic_readings(gain=0.5, carry=0.3, zeros=ZEROS):
    """Word readings of a detector whose reading is G (phase - zero of its kind) + carry * the last reading."""
    phases = [100.0, -90.0, -110.0, 95.0, -80.0, 105.0, 90.0, -100.0]
    kinds = ["rise_odd", "fall_odd", "rise_odd", "fall_odd", "rise_even", "fall_even", "rise_even", "fall_even"]
    readings, previous = [], []
    last = 0.0
    for phase, kind in zip(phases, kinds):
        previous.append(last)
        last = gain * (phase - zeros[kind]) + carry * last
        readings.append(last)
    return phases, readings, previous, kinds


def test_carry_fit_known_gain_zeros_and_carry():
    phases, readings, previous, kinds = synthetic_readings()
    gain, zeros, carry = c.carry_fit(phases, readings, previous, kinds)
    assert gain == pytest.approx(0.5, rel=1e-6)
    assert carry == pytest.approx(0.3, abs=1e-6)
    assert zeros == pytest.approx(ZEROS, abs=1e-6)
    found = c.pd_zeros(zeros)
    assert found["pd_zero_ps"] == pytest.approx(5.0)
    assert found["pd_zero_rise_ps"] == pytest.approx(20.0)
    assert found["pd_zero_fall_ps"] == pytest.approx(-10.0)
    assert found["pd_zero_even_ps"] == pytest.approx(5.0)
    assert found["pd_zero_odd_ps"] == pytest.approx(5.0)

    # a falling detector gain and no carry are found as they are
    phases, readings, previous, kinds = synthetic_readings(gain=-0.9, carry=0.0)
    gain, zeros, carry = c.carry_fit(phases, readings, previous, kinds)
    assert gain == pytest.approx(-0.9, rel=1e-6) and carry == pytest.approx(0.0, abs=1e-6)
    assert zeros == pytest.approx(ZEROS, abs=1e-6)


def test_carry_fit_refuses_words_that_fix_no_zero():
    phases, readings, previous, kinds = synthetic_readings()
    with pytest.raises(c.CharacterisationError, match="do not fix"):
        c.carry_fit(phases, readings, previous, ["rise_odd"] * 4 + ["fall_odd"] * 4)
    with pytest.raises(c.CharacterisationError, match="do not fix"):
        c.carry_fit(phases[:6], readings[:6], previous[:6], kinds[:6])
    with pytest.raises(c.CharacterisationError, match="length"):
        c.carry_fit(phases, readings[:-1], previous, kinds)
    with pytest.raises(c.CharacterisationError, match="unknown"):
        c.carry_fit(phases, readings, previous, kinds[:-1] + ["fall_late"])


def test_pd_schedule_puts_both_senses_on_both_edges_and_no_counted_word_after_a_large_one():
    starts, stop = c.pd_schedule()
    slots = [round(start / UI) for start in starts]
    assert round(stop / UI) == slots[-1] + c.PD_WORD_UI
    level = 0
    seen = {}
    for index, (slot, (phase, edge)) in enumerate(zip(slots, c.PD_WORDS)):
        if phase is None:
            continue
        level = 1 - level
        # boundary 1 meets a CLK rise after an odd slot
        assert (slot + 1) % 2 == edge
        if abs(phase) <= c.PD_FIT_LIMIT_PS:
            assert abs(c.PD_WORDS[index - 1][0] or 0.0) <= c.PD_FIT_LIMIT_PS
            seen.setdefault((level, edge), set()).add(phase)
    assert set(seen) == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert all(len(phases) == 2 for phases in seen.values())
    # the pedestal word is blank and follows the run-in's compare and reset
    assert all(phase is None for phase, _ in c.PD_WORDS[:c.PD_PEDESTAL_WORD + 1])
    text, _, _ = c.pd_stimulus(VDD)
    compare = [line for line in text.splitlines() if line.startswith("vcmp")]
    assert len(compare) == 1


def detector_deck_wave(gain=0.5e-3 / 1e-12, carry=0.3, zeros=ZEROS, pin_shift=-30e-12, pedestal=2e-3):
    """A detector deck's waves: clocks as the deck drives them, data for its words, VINT from the readings."""
    starts, stop = c.pd_schedule()
    t = np.arange(0, stop + 0.5e-12, 1e-12)
    clock = np.zeros_like(t)
    for n in range(int(stop / UI)):
        if n % 2 == 0:
            clock += square(t, (n + 0.5) * UI, UI, 1.0, 1)
    clock_b = np.where(t > 0.5 * UI, VDD - clock, 0.0)
    ends = starts[1:] + [stop]
    data = np.zeros_like(t)
    vint = np.full_like(t, pedestal)
    compare = square(t, starts[0] - 1.5 * UI, 0.5 * UI, 1.0, 1)
    level, last = 0, 0.0
    for start, end, (phase, edge) in zip(starts, ends, c.PD_WORDS):
        reading = carry * last
        if phase is not None:
            at_pins = phase * 1e-12 + pin_shift
            level = 1 - level
            data = np.where(t >= start + UI - at_pins, VDD * level, data)
            kind = f"{'rise' if level else 'fall'}_{'odd' if edge else 'even'}"
            # the +-250 ps words saturate and must stay out of the fit
            reading += gain * (float(np.clip(at_pins, -150e-12, 150e-12)) - zeros[kind] * 1e-12)
        vint = np.where(t >= start + 4 * UI, reading + pedestal, vint)
        last = reading
        compare += square(t, end - 1.5 * UI, 0.5 * UI, 1.0, 1)
    decision = np.where(vint > pedestal, VDD, 0.0)
    decision = np.concatenate((np.zeros(300), decision[:-300]))
    wave = {"time": t, "v(d)": data, "v(clk)": clock, "v(clkb)": clock_b, "v(cmp)": compare,
            "v(vint)": vint + 0.6, "v(vrefpd)": np.full_like(t, 0.6), "v(dec)": decision,
            "i(vddpd)": np.full_like(t, -1e-3), "i(vddcmp)": np.full_like(t, -2e-5)}
    return wave, starts, stop, t, decision


def test_pd_figures_known_gain_zeros_carry_and_pedestal():
    wave, starts, stop, t, decision = detector_deck_wave()
    found = c.pd_figures(wave, starts, VDD)
    assert found["pd_gain_mv_per_ps"] == pytest.approx(0.5, rel=0.02)
    assert found["pd_zero_by_edge"] == pytest.approx(ZEROS, abs=1.0)
    assert found["pd_zero_ps"] == pytest.approx(5.0, abs=0.5)
    assert found["pd_zero_rise_ps"] == pytest.approx(20.0, abs=0.5)
    assert found["pd_zero_fall_ps"] == pytest.approx(-10.0, abs=0.5)
    assert found["pd_carry"] == pytest.approx(0.3, abs=0.01)
    assert found["pd_fit_rms_mv"] < 0.5
    assert found["pd_pedestal_mv"] == pytest.approx(2.0, abs=0.01)
    assert found["pd_core_ua"] == pytest.approx(1000.0, rel=1e-3)
    assert found["pd_stuck_decision"] is None and found["pd_dec_delay_ps"] > 0
    assert [point["edge"] for point in found["pd_points"]] == ["rise_odd", "fall_odd", "rise_odd", "fall_odd",
                                                                "rise_even", "fall_even", "rise_even", "fall_even"]

    # the zeros of even and odd edges swap with the edges' zeros
    swapped = {"rise_even": 10.0, "rise_odd": 30.0, "fall_even": 0.0, "fall_odd": -20.0}
    found = c.pd_figures(detector_deck_wave(zeros=swapped)[0], starts, VDD)
    assert found["pd_zero_even_ps"] == pytest.approx(5.0, abs=0.5)
    assert found["pd_zero_by_edge"] == pytest.approx(swapped, abs=1.0)

    # a comparator that holds one decision has no delay, and the decision it holds is named
    for level, held in ((VDD, "late"), (0.0, "early")):
        stuck = dict(wave, **{"v(dec)": np.full_like(t, level)})
        found = c.pd_figures(stuck, starts, VDD)
        assert found["pd_dec_delay_ps"] is None and found["pd_stuck_decision"] == held

    # a decision still moving when the run ends fails
    late = dict(wave, **{"v(dec)": np.where(t > stop - 100e-12, VDD / 2, decision)})
    with pytest.raises(c.CharacterisationError, match="end of the run"):
        c.pd_figures(late, starts, VDD)

    # clocks swapped put every transition on the other edge, which the deck did not place
    swapped_clocks = dict(wave, **{"v(clk)": wave["v(clkb)"], "v(clkb)": wave["v(clk)"]})
    with pytest.raises(c.CharacterisationError, match="deck places"):
        c.pd_figures(swapped_clocks, starts, VDD)

    # inverted data makes every sense the wrong one
    with pytest.raises(c.CharacterisationError, match="deck places"):
        c.pd_figures(dict(wave, **{"v(d)": VDD - wave["v(d)"]}), starts, VDD)

    # a missing compare strobe fails
    with pytest.raises(c.CharacterisationError):
        c.pd_figures(dict(wave, **{"v(cmp)": np.zeros_like(t)}), starts, VDD)


def test_paired_delays_lost_first_edge_fails_not_slips(time):
    # the first pulse swallowed: pairing by count would read one period too much
    period = 2 * UI
    v_in = square(time, 1e-9, UI, period, c.BURST_PERIODS)
    v_out = square(time, 1e-9 + period, UI, period, c.BURST_PERIODS - 1, delay=200e-12)
    with pytest.raises(c.CharacterisationError):
        c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, time[-1])])


def test_paired_delays_lost_last_edge_fails(time):
    period = 2 * UI
    v_in = square(time, 1e-9, UI, period, c.BURST_PERIODS)
    v_out = square(time, 1e-9, UI, period, c.BURST_PERIODS - 1, delay=200e-12)
    with pytest.raises(c.CharacterisationError):
        c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, time[-1])])


def test_paired_delays_extra_edge_fails(time):
    period = 2 * UI
    v_in = square(time, 1e-9, UI, period, c.BURST_PERIODS)
    v_out = square(time, 1e-9, UI, period, c.BURST_PERIODS, delay=200e-12)
    v_out = v_out + square(time, 15e-9, 100e-12, period, 1)
    with pytest.raises(c.CharacterisationError):
        c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, time[-1])])


def test_paired_delays_output_still_busy_at_window_end(time):
    period = 2 * UI
    v_in = square(time, 1e-9, UI, period, c.BURST_PERIODS)
    v_out = square(time, 1e-9, UI, period, c.BURST_PERIODS, delay=300e-12)
    with pytest.raises(c.CharacterisationError):
        c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, 1e-9 + 4.6 * period)])


def test_paired_delays_first_pulse_width(time):
    period = 2 * UI
    v_in = square(time, 1e-9, UI, period, c.BURST_PERIODS)
    v_out = square(time, 1e-9, UI - 30e-12, period, c.BURST_PERIODS, delay=200e-12, invert=True)
    widths = []
    c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, time[-1])], widths)
    assert widths == [pytest.approx(UI - 30e-12, abs=0.5e-12)]


# the slow file made with the code pairs stepped together: one period slipped at the top
SLOW_CTR = {"codes": [0, 64, 128, 192, 255], "delay_ps": [3054.92, 3697.67, 4341.16, 5010.67, 6931.11]}
SLOW_DSK = {"codes": [0, 8, 16, 24, 31], "delay_ps": [676.24, 797.09, 908.25, 2292.89, 2378.91]}
TYP_CTR = {"codes": [0, 64, 128, 192, 255], "delay_ps": [2223.27, 2694.34, 3164.94, 3645.12, 4088.81]}
TYP_DSK = {"codes": [0, 8, 16, 24, 31], "delay_ps": [485.04, 571.39, 652.73, 730.71, 787.45]}


def test_check_table_passes_steady_tables():
    assert c.check_table("ctr_delay", TYP_CTR, 255) is TYP_CTR
    assert c.check_table("dsk_delay", TYP_DSK, 31) is TYP_DSK


def test_check_table_refuses_the_slipped_slow_tables():
    with pytest.raises(c.CharacterisationError, match="ctr_delay"):
        c.check_table("ctr_delay", SLOW_CTR, 255)
    with pytest.raises(c.CharacterisationError, match="dsk_delay"):
        c.check_table("dsk_delay", SLOW_DSK, 31)


@pytest.mark.parametrize("index", range(5))
def test_check_table_refuses_one_period_slip_anywhere(index):
    delays = list(TYP_CTR["delay_ps"])
    delays[index] += 1250.0
    with pytest.raises(c.CharacterisationError):
        c.check_table("ctr_delay", {"codes": TYP_CTR["codes"], "delay_ps": delays}, 255)


def test_check_table_refuses_falling_and_garbled_tables():
    with pytest.raises(c.CharacterisationError):
        c.check_table("dsk_delay", {"codes": [0, 8, 16, 24, 31], "delay_ps": [485, 571, 560, 730, 787]}, 31)
    with pytest.raises(c.CharacterisationError):
        c.check_table("dsk_delay", {"codes": [0, 8, 16, 24], "delay_ps": [485, 571, 652, 730]}, 31)
    with pytest.raises(c.CharacterisationError):
        c.check_table("dsk_delay", {"codes": [0, 8, 16], "delay_ps": [485, 571]}, 16)
    with pytest.raises(c.CharacterisationError):
        c.check_table("dsk_delay", {"codes": [0, 8, 31], "delay_ps": [485, 571, float("nan")]}, 31)


def run_check(path):
    return subprocess.run([sys.executable, "-m", "model.characterise", "--check", str(path)], cwd=c.ROOT,
                          capture_output=True, text=True)


def test_check_option_exits_non_zero_on_the_slow_table(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"ctr_delay": TYP_CTR, "dsk_delay": TYP_DSK}))
    assert run_check(good).returncode == 0
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps({"ctr_delay": SLOW_CTR, "dsk_delay": SLOW_DSK}))
    result = run_check(bad)
    assert result.returncode != 0
    assert "ctr_delay" in result.stderr
    slipped = tmp_path / "slipped.json"
    slipped.write_text(json.dumps({"ctr_delay": TYP_CTR, "dsk_delay": {"codes": TYP_DSK["codes"],
                                   "delay_ps": [485.04, 571.39, 652.73, 730.71, 2037.45]}}))
    assert run_check(slipped).returncode != 0
    assert run_check(tmp_path / "missing.json").returncode != 0


def test_committed_files_pass_the_table_check():
    for corner in ("typ", "slow", "fast"):
        values = json.loads((c.ROOT / "tests/cases" / f"blocks_{corner}.json").read_text())
        c.check_parameters(values)
        assert values["ctr_code_limit"] == c.ctr_code_limit(values)
        c.require_keys(values, "lane")
        offsets = [values["pd_trim_offsets_mv"][str(code)] for code in (63, 64, 65, 66)]
        steps = [values["pd_trim_steps_mv"][kind] for kind in c.FINE_STEPS]
        assert steps == pytest.approx(np.diff(offsets), abs=2e-3)
        assert values["pd_trim_step_mv"] == pytest.approx((offsets[-1] - offsets[0]) / 3, abs=2e-3)
        assert values["pd_trim_step_max_mv"] == pytest.approx(max(map(abs, steps)), abs=2e-3)
        # the largest single step is never below the mean of the three
        assert values["pd_trim_step_max_mv"] >= abs(values["pd_trim_step_mv"]) > 0
        assert values["pd_trim_step_max_resolution_mv"] > values["pd_trim_step_resolution_mv"] > 0
        assert abs(values["pd_residual_mv"]) <= abs(values["pd_trim_step_mv"]) / 2 + 1e-3


def test_ctr_code_limit_known_answer():
    # fixed 600 ps with deskew 16 at 400 ps, centring 2000 ps plus 10 ps a code:
    # 5000 ps is reached at code 200, so 199 is the last below
    values = {"rx_amp_delay_ps": 100.0, "dqs_gate_delay_ps": 500.0,
              "dsk_delay": {"codes": [0, 16, 31], "delay_ps": [300.0, 400.0, 500.0]},
              "ctr_delay": {"codes": [0, 255], "delay_ps": [2000.0, 4550.0]}}
    assert c.ctr_code_limit(values) == 199
    values["dsk_delay"]["delay_ps"] = [300.0, 410.0, 500.0]
    assert c.ctr_code_limit(values) == 198
    values["ctr_delay"]["delay_ps"] = [4000.0, 4100.0]
    with pytest.raises(c.CharacterisationError):
        c.ctr_code_limit(values)


def test_deck_cpu_is_the_process_time_not_ngspice_elapsed(monkeypatch, tmp_path):
    log = "Total analysis time (seconds) = 99.0\nTransient analysis time = 90.0\n"
    monkeypatch.setattr(c.spice, "run", lambda folder, text: (log, 0, 3.5))
    assert c.run_ngspice(tmp_path, "deck") == (log, 3.5)


def test_failed_deck_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(c.spice, "run", lambda folder, text: ("Error: no such model\n", 1, 0.2))
    with pytest.raises(c.CharacterisationError):
        c.run_ngspice(tmp_path, "deck")


def sampler_log(offsets=None, windows=None, tries=8, skip=()):
    """A char_sampler log: the bisected offsets with their windows, and the aperture."""
    offsets = {"code0": -85.125, "code16": 1.125, "code31": 52.875, "fine63": -1.172, "fine64": -0.328,
               "fine65": 0.328, "fine66": 1.359, **(offsets or {})}
    windows = {"code0": 192.0, "code16": 24.0, "code31": 192.0, "fine63": 12.0, "fine64": 12.0, "fine65": 12.0,
               "fine66": 24.0, **(windows or {})}
    lines = [f"offset_{copy}_mv = {value}" for copy, value in offsets.items()]
    lines += [f"window_{copy}_mv = {value}" for copy, value in windows.items()]
    lines += [f"offset_tries = {tries}", "aperture_ps = 25.3"]
    return "\n".join(line for line in lines if line.split(" = ")[0] not in skip) + "\n"


def test_searched_offsets_known_brackets():
    offsets, brackets = c.searched_offsets(c.figures_of(sampler_log()))
    assert offsets["offset_fine63_mv"] == -1.172 and offsets["offset_code31_mv"] == 52.875
    # 2 x 12 mV, 2 x 24 mV and 2 x 192 mV over 2**8
    assert brackets["fine64"] == pytest.approx(0.09375)
    assert brackets["fine66"] == pytest.approx(0.1875)
    assert brackets["code0"] == pytest.approx(1.5)
    _, brackets = c.searched_offsets(c.figures_of(sampler_log(tries=9)))
    assert brackets["code16"] == pytest.approx(0.09375)
    assert brackets["fine65"] == pytest.approx(0.046875)


@pytest.mark.parametrize("edge", [-1, 1])
def test_searched_offsets_at_the_window_edge_fail(edge):
    # every decision one way leaves the offset in the outermost bracket, half a bracket inside
    log = sampler_log(offsets={"fine65": edge * (12.0 - 0.046875)})
    with pytest.raises(c.CharacterisationError, match="fine65.*edge"):
        c.searched_offsets(c.figures_of(log))
    log = sampler_log(offsets={"code0": edge * (192.0 - 0.75)})
    with pytest.raises(c.CharacterisationError, match="code0.*edge"):
        c.searched_offsets(c.figures_of(log))
    # the next bracket inward is a reading
    offsets, _ = c.searched_offsets(c.figures_of(sampler_log(offsets={"fine65": edge * (12.0 - 3 * 0.046875)})))
    assert abs(offsets["offset_fine65_mv"]) == pytest.approx(11.859375)


def test_searched_offsets_missing_or_garbled_fail():
    for name in ("offset_fine63_mv", "offset_fine66_mv", "window_fine64_mv", "offset_tries"):
        with pytest.raises(c.CharacterisationError, match=name):
            c.searched_offsets(c.figures_of(sampler_log(skip=(name,))))
    with pytest.raises(c.CharacterisationError):
        c.searched_offsets(c.figures_of(sampler_log(offsets={"fine65": "nan"})))
    with pytest.raises(c.CharacterisationError):
        c.searched_offsets(c.figures_of(sampler_log(windows={"code16": 0.0})))
    with pytest.raises(c.CharacterisationError):
        c.searched_offsets(c.figures_of(sampler_log(tries=0)))


def offsets_of(steps, start=-2.0):
    return list(np.cumsum([start, *steps]))


def test_fine_trim_steps_known_answer():
    # codes 63 to 66 1.2 mV apart
    found = c.fine_trim_steps([-2.0, -0.8, 0.4, 1.6], 0.09375)
    assert found["pd_trim_step_mv"] == pytest.approx(1.2)
    assert found["pd_trim_step_max_mv"] == pytest.approx(1.2)
    assert found["pd_trim_steps_mv"] == pytest.approx({"carry": 1.2, "quarter": 1.2, "half": 1.2})
    # a single step to a whole bracket, the mean over three to a third of one
    assert found["pd_trim_step_max_resolution_mv"] == pytest.approx(0.09375)
    assert found["pd_trim_step_resolution_mv"] == pytest.approx(0.03125)


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 2, 0), (2, 0, 1), (2, 1, 0)])
def test_fine_trim_steps_largest_in_every_place(order):
    steps = [(0.7, 1.0, 1.9)[index] for index in order]
    found = c.fine_trim_steps(offsets_of(steps), 0.09375)
    assert found["pd_trim_step_mv"] == pytest.approx(3.6 / 3)
    assert found["pd_trim_step_max_mv"] == pytest.approx(1.9)
    assert found["pd_trim_steps_mv"] == pytest.approx(dict(zip(c.FINE_STEPS, steps)))


def test_fine_trim_steps_count_a_step_against_the_trim():
    # a quarter leg that outweighs the half leg, as a single 0.26u unit did at fast: the carry
    # and the half leg step back, so the mean is small and the largest is the quarter leg
    found = c.fine_trim_steps([-1.359, -3.516, 0.797, -0.891], 0.09375)
    assert found["pd_trim_steps_mv"] == pytest.approx({"carry": -2.157, "quarter": 4.313, "half": -1.688})
    assert found["pd_trim_step_mv"] == pytest.approx(0.156, abs=1e-3)
    assert found["pd_trim_step_max_mv"] == pytest.approx(4.313)
    # a step back larger than any forward step is the largest too
    found = c.fine_trim_steps(offsets_of([1.0, -2.5, 1.0]), 0.09375)
    assert found["pd_trim_step_max_mv"] == pytest.approx(2.5)
    # a falling trim keeps its sign in the mean
    found = c.fine_trim_steps(offsets_of([-1.0, -1.3, -0.7], start=2.0), 0.09375)
    assert found["pd_trim_step_mv"] == pytest.approx(-1.0)
    assert found["pd_trim_step_max_mv"] == pytest.approx(1.3)


def test_fine_trim_steps_garbled_fail():
    with pytest.raises(c.CharacterisationError):
        c.fine_trim_steps([-2.0, float("nan"), 0.4, 1.6], 0.09375)
    for bracket in (0.0, -0.09375, float("nan")):
        with pytest.raises(c.CharacterisationError):
            c.fine_trim_steps([-2.0, -0.8, 0.4, 1.6], bracket)
    # the three codes of the 6-bit trim are not enough
    with pytest.raises(c.CharacterisationError):
        c.fine_trim_steps([-2.0, -0.8, 0.4], 0.09375)
    with pytest.raises(c.CharacterisationError):
        c.fine_trim_steps([-2.0, -0.8, 0.4, 1.6, 2.8], 0.09375)


def test_characterise_sampler_reads_the_fine_copies(monkeypatch, tmp_path):
    logs = {"char_sampler": sampler_log(), "noise": "noise_density_nv = 19.4\nnoise_node_v = 0.7\nnoise_split_mv = 2\n"}
    monkeypatch.setattr(c, "deck_text", lambda name, env, values=None: name)
    monkeypatch.setattr(c, "run_ngspice", lambda folder, text: (logs["noise" if text == "char_noise" else text], 1.0))
    env = {"SIGNOFF_VDD": "1.2"}
    values, cpu = c.characterise_sampler(env, tmp_path, clock_to_q=False)
    assert values["offset_fine64_mv"] == -0.328 and values["offset_code16_mv"] == 1.125
    assert values["offset_fine66_mv"] == 1.359
    assert values["offset_brackets_mv"]["fine63"] == pytest.approx(0.09375)
    assert cpu == 2.0
    logs["char_sampler"] = sampler_log(skip=("offset_fine65_mv",))
    with pytest.raises(c.CharacterisationError, match="offset_fine65_mv"):
        c.characterise_sampler(env, tmp_path, clock_to_q=False)
    # a log of the 6-bit deck names no 7-bit copy
    logs["char_sampler"] = sampler_log(skip=tuple(f"{kind}_fine{code}_mv" for kind in ("offset", "window")
                                                  for code in (63, 64, 65, 66)))
    with pytest.raises(c.CharacterisationError, match="fine63"):
        c.characterise_sampler(env, tmp_path, clock_to_q=False)


def test_sparse_deck_drops_the_one_klu_option_and_refuses_a_deck_without_it():
    deck = ".control\nset num_threads=1\noption klu\ntran 20p 1n\n.endc\n"
    assert c.sparse_deck(deck) == ".control\nset num_threads=1\ntran 20p 1n\n.endc\n"
    with pytest.raises(c.CharacterisationError):
        c.sparse_deck(".control\ntran 20p 1n\n.endc\n")
    with pytest.raises(c.CharacterisationError):
        c.sparse_deck(deck + "option klu\n")
