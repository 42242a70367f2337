import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402
from model import measure, prbs  # noqa: E402

BITS = lane.SEAMLESS_BURSTS * lane.BURST_BITS
EDGES = lane.PREAMBLE + BITS + lane.POSTAMBLE


def window_samples(sent, latency, flips=()):
    """Samples of a gate window whose strobe is latency UI late, with chosen bits inverted."""
    slots = np.concatenate([np.zeros(lane.PREAMBLE, np.uint8), sent,
                            np.zeros(lane.POSTAMBLE + lane.PREAMBLE, np.uint8)])
    samples = slots[latency:latency + EDGES].copy()
    for index in flips:
        samples[lane.PREAMBLE - latency + index] ^= 1
    return samples


def test_compare_finds_latency_and_counts_every_error():
    sent = prbs.prbs7(3 * BITS)
    windows = [window_samples(sent[w * BITS:(w + 1) * BITS], 3, flips=[0, BITS - 1] if w == 1 else [])
               for w in range(3)]
    errors, bits, latency, framing = lane.compare(windows, sent, BITS)
    assert (errors, bits, latency, framing) == (2, 3 * BITS, 3, 0)


def test_compare_reports_a_framing_change():
    sent = prbs.prbs7(4 * BITS)
    latencies = [2, 2, 4, 2]
    windows = [window_samples(sent[w * BITS:(w + 1) * BITS], latencies[w]) for w in range(4)]
    errors, bits, latency, framing = lane.compare(windows, sent, BITS)
    assert latency == 2
    assert framing == 1
    assert errors > 8


def test_compare_refuses_garbage():
    sent = prbs.prbs7(BITS)
    noise = np.random.default_rng(5).integers(0, 2, EDGES).astype(np.uint8)
    with pytest.raises(ValueError):
        lane.compare([noise], sent, BITS)


def test_compare_refuses_a_short_reference():
    sent = prbs.prbs7(2 * BITS)
    with pytest.raises(ValueError):
        lane.compare([window_samples(sent[:BITS], 2)], sent[:BITS - 1], BITS)


def test_compare_counts_a_lost_first_bit():
    sent = prbs.prbs7(BITS, state=0x55)
    good = window_samples(sent, 2)
    errors, _, _, _ = lane.compare([good], sent, BITS)
    assert errors == 0
    lost = good.copy()
    lost[lane.PREAMBLE - 2] = 1 - sent[0]
    errors, _, _, _ = lane.compare([lost], sent, BITS)
    assert errors == 1


def test_timeline_holds_two_seamless_pairs_and_a_gap_the_logic_can_make():
    plan = lane.timeline()
    assert len(plan["starts"]) == 2
    assert sum(len(slots) for slots in plan["data_slots"]) >= 127
    first_end = plan["starts"][0] + plan["edges"]
    assert plan["starts"][1] - (first_end - 1) >= 49
    last_edge = first_end - 1
    (open0, shut0), (open1, shut1) = plan["windows"]
    assert shut0 / lane.UI == pytest.approx(last_edge + 13)
    assert open1 / lane.UI == pytest.approx(last_edge + 29)
    assert 4 <= plan["starts"][0] - open0 / lane.UI <= 12
    strobe = plan["strobe"]
    assert strobe[plan["starts"][1] - 1] == 0 and strobe[plan["starts"][1]] == 1
    assert np.count_nonzero(np.diff(strobe[plan["starts"][0] - 1:first_end + 1].astype(int))) == plan["edges"]
    assert plan["stop"] > shut1 + lane.READ_AFTER_SHUT * lane.UI


def test_pattern_fills_only_the_data_slots():
    slots = [np.arange(10, 20), np.arange(30, 40)]
    levels, bits = lane.pattern(50, slots, 0x7F)
    assert np.array_equal(levels[10:20], bits[:10])
    assert np.array_equal(levels[30:40], bits[10:])
    assert not levels[:10].any() and not levels[20:30].any() and not levels[40:].any()


def clock(highs, period=2 * lane.UI, step=1e-12):
    """Rail-to-rail clock with the given high times, one pulse a period, starting low."""
    time = np.arange(0.0, (len(highs) + 1) * period, step)
    level = np.zeros_like(time)
    for index, high in enumerate(highs):
        rise = (index + 0.5) * period
        level[(time >= rise) & (time < rise + high)] = 1.2
    return time, level


def test_duty_error_known_answer_and_sign():
    time, level = clock([600e-12] * 6)
    mean, least, most = lane.duty_error(time, level, 1.2, [(0.0, time[-1])])
    assert mean == pytest.approx(-25.0, abs=1.5)
    time, level = clock([650e-12] * 6)
    mean, _, _ = lane.duty_error(time, level, 1.2, [(0.0, time[-1])])
    assert mean == pytest.approx(25.0, abs=1.5)


@pytest.mark.parametrize("highs", [[600e-12, 640e-12, 620e-12], [640e-12, 620e-12, 600e-12]])
def test_duty_error_finds_both_extremes_in_either_order(highs):
    time, level = clock(highs)
    mean, least, most = lane.duty_error(time, level, 1.2, [(0.0, time[-1])])
    assert least == pytest.approx(-25.0, abs=1.5)
    assert most == pytest.approx(15.0, abs=1.5)
    assert mean == pytest.approx(-5.0, abs=1.5)


def test_duty_error_counts_only_pulses_inside_the_spans():
    time, level = clock([500e-12, 600e-12, 600e-12, 500e-12])
    period = 2 * lane.UI
    mean, least, most = lane.duty_error(time, level, 1.2, [(1.2 * period, 2.9 * period)])
    assert least == pytest.approx(-25.0, abs=1.5) and most == pytest.approx(-25.0, abs=1.5)


def test_duty_error_refuses_a_clock_without_pulses_or_stuck_high():
    time = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(lane.BenchError):
        lane.duty_error(time, np.zeros_like(time), 1.2, [(0.0, time[-1])])
    stuck = np.where(time > 1e-9, 1.2, 0.0)
    with pytest.raises(lane.BenchError):
        lane.duty_error(time, stuck, 1.2, [(0.0, time[-1])])


def test_data_spans_follow_the_latency():
    spans = lane.data_spans([10], 64, 3)
    assert spans[0][0] == pytest.approx((10 + lane.PREAMBLE + 3) * lane.UI)
    assert spans[0][1] == pytest.approx((10 + lane.PREAMBLE + 64 + 3 + 1) * lane.UI)


def params(**changes):
    base = {
        "rx_amp_delay_ps": 100.0, "dqs_gate_delay_ps": 150.0, "pd_amp_delay_ps": 80.0,
        "ctr_delay": {"codes": [0, 255], "delay_ps": [2000.0, 4550.0]},
        "dsk_delay": {"codes": [0, 31], "delay_ps": [500.0, 810.0]},
        "duty_error_ps": -20.0, "pd_gain_mv_per_ps": 0.5, "pd_zero_ps": 5.0, "pd_residual_mv": 0.5,
        "pd_data_delay_rise_ps": 740.0, "pd_data_delay_fall_ps": 740.0, "pd_trim_even_ps": 660.0,
        "pd_trim_odd_ps": 660.0,
    }
    base.update(changes)
    zero = base["pd_zero_ps"]
    base.setdefault("pd_zero_by_edge", {kind: zero for kind in ("rise_even", "rise_odd", "fall_even", "fall_odd")})
    return base


def by_edge(even, odd):
    return {"rise_even": even, "fall_even": even, "rise_odd": odd, "fall_odd": odd}


CODES = {"centre": 50, "deskew": 16, "phase": 24, "trim_even": 15, "trim_odd": 15, "trim_pd": 15}


def test_model_phases_known_answer():
    # sampler: 100 + 150 + 2500 + 660 - 20 = 3390 ps, 5 UI and 265 ps, so -47.5 ps from centre
    # detector: 3390 + 740 - 80 - 660 = 3390 ps as well
    phases = lane.model_phases(params(), CODES)
    even, odd, latency = phases["sampler"]
    assert latency == 5
    assert even == pytest.approx(-47.5)
    assert odd == pytest.approx(-67.5)
    assert phases["detector"][0] == pytest.approx(-47.5)


def test_model_phases_follow_the_phase_trim_and_skew_signs():
    later = lane.model_phases(params(), dict(CODES, phase=26))
    assert later["detector"][0] == pytest.approx(-47.5 + 20.0)
    assert later["sampler"][0] == pytest.approx(-47.5)
    slower = lane.model_phases(params(rx_amp_delay_ps=120.0), CODES)
    assert slower["sampler"][0] == pytest.approx(-27.5)


def test_model_phases_carry_the_trim_edges_and_the_data_senses():
    # the trim's CLK 10 ps later than the table at code 16 and its CLKB 15 ps earlier; rising data 12 ps
    # later than falling data at the pins, so rising transitions see the clock 6 ps earlier than the mean
    phases = lane.model_phases(params(pd_trim_even_ps=670.0, pd_trim_odd_ps=645.0, pd_data_delay_rise_ps=746.0,
                                      pd_data_delay_fall_ps=734.0), CODES)
    even, odd, latency = phases["detector"]
    assert latency == 5
    assert even == pytest.approx(-47.5 + 10.0)
    assert odd == pytest.approx(-67.5 - 15.0)
    assert phases["detector_by_edge"] == pytest.approx({"rise_even": -43.5, "fall_even": -31.5,
                                                        "rise_odd": -88.5, "fall_odd": -76.5})
    swapped = lane.model_phases(params(pd_trim_even_ps=645.0, pd_trim_odd_ps=670.0, pd_data_delay_rise_ps=734.0,
                                       pd_data_delay_fall_ps=746.0), CODES)
    assert swapped["detector_by_edge"] == pytest.approx({"rise_even": -56.5, "fall_even": -68.5,
                                                         "rise_odd": -51.5, "fall_odd": -63.5})


def test_lane_codes_take_dq0_and_refuse_a_bad_result():
    trained = {"centre": 48, "deskew": [16, 11, 19, 12, 21, 9, 15, 12], "phase": 24,
               "trim_even": [14, 16, 18, 14, 19, 16, 16, 17], "trim_odd": [16, 14, 16, 12, 16, 16, 14, 14],
               "trim_pd": 12, "status": 2, "status_name": "DONE", "words": 7024}
    assert lane.lane_codes(trained) == {"centre": 48, "phase": 24, "trim_pd": 12, "deskew": 16,
                                        "trim_even": 14, "trim_odd": 16}
    for broken in ({"status_name": "TIMEOUT"}, {"centre": 300}, {"deskew": [16] * 7}, {"phase": "24"},
                   {"trim_pd": None}):
        with pytest.raises(lane.BenchError):
            lane.lane_codes(dict(trained, **broken))
    missing = dict(trained)
    del missing["trim_odd"]
    with pytest.raises(lane.BenchError):
        lane.lane_codes(missing)


def test_run_step_fails_on_a_failing_step():
    with pytest.raises(lane.BenchError):
        lane.run_step(["model.no_such_module"], "a step")


LOGIC = {"WORD_UI": 16, "ADMIT_FIRST": 0, "ADMIT_LAST": 10, "MIN_TRANS_RESET": 1}


def decision_wave(decisions, windows, words):
    """CMP pulses at edge 14 of each word of each gate window, DEC settling 600 ps after each."""
    time = np.arange(0.0, windows[-1][1] + 4e-9, 5e-12)
    compare = np.zeros_like(time)
    decision = np.zeros_like(time)
    moments = []
    for t_open, _ in windows:
        moments += [t_open + (16 * word + 14.5) * lane.UI for word in range(words)]
    for moment, late in zip(moments, decisions):
        compare[(time >= moment) & (time < moment + lane.UI)] = 1.2
        decision[time >= moment + 600e-12] = 1.2 * late
    return {"time": time, "v(xlane.xcentre.pd_cmp)": compare, "v(dec)": decision}


WINDOWS = [(2e-9, 2e-9 + 70 * lane.UI), (60e-9, 60e-9 + 70 * lane.UI)]


def test_pd_words_drop_word_0_and_read_each_word_once():
    wave = decision_wave([1, 0, 1, 1, 0, 0, 1, 0], WINDOWS, 4)
    records = lane.pd_words(wave, 1.2, WINDOWS, 4)
    assert records == [(0, 1, 0), (0, 2, 1), (0, 3, 1), (1, 1, 0), (1, 2, 1), (1, 3, 0)]


def test_pd_words_read_the_last_decision_after_the_gate_shuts():
    wave = decision_wave([0, 0, 0, 0, 0, 0, 0, 0], WINDOWS, 4)
    t_shut = WINDOWS[1][1]
    wave["v(dec)"][wave["time"] > t_shut] = 1.2
    records = lane.pd_words(wave, 1.2, WINDOWS, 4)
    assert [record[2] for record in records] == [0, 0, 0, 0, 0, 1]


def test_pd_words_refuse_a_missing_or_extra_compare():
    wave = decision_wave([0] * 8, WINDOWS, 4)
    with pytest.raises(lane.BenchError):
        lane.pd_words(wave, 1.2, WINDOWS, 5)
    with pytest.raises(lane.BenchError):
        lane.pd_words(wave, 1.2, WINDOWS, 3)
    time = wave["time"]
    flat = {"time": time, "v(xlane.xcentre.pd_cmp)": np.zeros_like(time), "v(dec)": np.zeros_like(time)}
    with pytest.raises(lane.BenchError):
        lane.pd_words(flat, 1.2, WINDOWS, 4)


def test_admitted_transitions_counts_boundaries_0_to_10_only():
    levels = np.zeros(48, np.uint8)
    levels[16] = 1
    assert lane.admitted_transitions(levels, 1, LOGIC) == 2
    levels = np.zeros(48, np.uint8)
    levels[16 + 11:16 + 16] = 1
    assert lane.admitted_transitions(levels, 1, LOGIC) == 0
    levels[16 + 10] = 1
    assert lane.admitted_transitions(levels, 1, LOGIC) == 1


def test_admitted_transitions_refuse_a_word_outside_the_window():
    with pytest.raises(lane.BenchError):
        lane.admitted_transitions(np.zeros(40, np.uint8), 2, LOGIC)
    with pytest.raises(lane.BenchError):
        lane.admitted_transitions(np.zeros(40, np.uint8), 0, LOGIC)


def test_pd_counts_skip_words_without_admitted_transitions():
    quiet = np.zeros(48, np.uint8)
    busy = np.zeros(48, np.uint8)
    busy[16 + 3] = 1
    records = [(0, 1, 1), (1, 1, 1), (1, 2, 0)]
    busy[32 + 5] = 1
    assert lane.pd_counts(records, [quiet, busy], LOGIC) == (1, 1)
    assert lane.pd_counts(records, [busy, busy], LOGIC) == (1, 2)


def test_window_levels_shift_by_the_latency():
    dq = np.arange(100) % 2
    levels = lane.window_levels(dq, [10, 50], 8, 3)
    assert list(levels[0]) == list(dq[13:21])
    assert list(levels[1]) == list(dq[53:61])


def test_elapsed_seconds_reads_rusage_and_refuses_its_absence():
    log = ("Total analysis time (seconds) = 812.25\nTotal elapsed time (seconds) = 830.1\n"
           "Transient analysis time = 790.5\nTransient iterations = 40000\n")
    assert lane.elapsed_seconds(log) == (pytest.approx(812.25), pytest.approx(790.5))
    with pytest.raises(lane.BenchError):
        lane.elapsed_seconds("Total elapsed time (seconds) = 830.1\nTransient analysis time = 790.5\n")
    with pytest.raises(lane.BenchError):
        lane.elapsed_seconds("Total analysis time (seconds) = 812.25\n")


def test_transient_counts_read_rusage_and_refuse_a_missing_or_doubled_count():
    log = ("Total iterations = 41000\nTransient iterations = 36012\nTransient timepoints = 9154\n"
           "Accepted timepoints = 8307\nRejected timepoints = 847\nTransient iterations for the last time point = 0\n")
    assert lane.transient_counts(log) == (9154, 847, 36012)
    with pytest.raises(lane.BenchError):
        lane.transient_counts(log.replace("Transient timepoints = 9154\n", ""))
    with pytest.raises(lane.BenchError):
        lane.transient_counts(log + "Rejected timepoints = 12\n")
    with pytest.raises(lane.BenchError):
        lane.transient_counts(log.replace("= 36012", "= many"))


def devices(text, subcircuit):
    """Instance lines of one subcircuit, names and nets aside: (model, sizes) in order."""
    body = text.split(f".subckt {subcircuit} ")[1].split(".ends")[0].splitlines()[1:]
    return [line.split() for line in body if line[:1] in ("x", "X")]


def test_the_other_bits_load_matches_the_deskew_cell_input_stage():
    cell = (lane.ROOT / "build" / "netlist" / "dsk_delay.spice").read_text()
    stage = devices((lane.ROOT / "lane" / "rx_lane.spice").read_text(), "dsk_input")
    first = devices(cell, "dsk_delay")
    inverter = next(line for line in first if line[2] == "IN")
    driver = [line for line in first if line[2] == inverter[1]]
    assert stage[0][-1] == inverter[-1]
    assert [line[5:] for line in stage[1:]] == [line[5:] for line in driver]


def test_detector_comparator_is_trimmed_in_place_not_through_cal():
    """The samplers' CAL must not reach the detector's comparator, whose trim runs on VINT."""
    centre = devices((lane.ROOT / "lane" / "rx_centre.spice").read_text(), "rx_centre")
    compare = [line for line in centre if line[-1] == "sampler"]
    assert len(compare) == 1
    assert compare[0][1:6] == ["VDD", "VSS", "vint", "VREFPD", "pd_cmp"]
    assert compare[0][6] == "VSS"
    lane_text = (lane.ROOT / "lane" / "rx_lane.spice").read_text()
    top = " ".join(lane_text.split("xcentre", 1)[1].split("rx_centre", 1)[0].split())
    assert "CAL" not in top.split()


def test_predicted_decisions_sign_and_parity():
    levels = np.zeros(48, np.uint8)
    levels[16 + 2] = 1
    records = [(0, 1, 0)]
    logic = LOGIC
    late = params(pd_zero_ps=0.0, pd_residual_mv=0.0)
    assert lane.predicted_decisions(records, [levels], by_edge(10.0, 10.0), late, logic) == [1]
    assert lane.predicted_decisions(records, [levels], by_edge(-10.0, -10.0), late, logic) == [0]
    # the two transitions sit on an even and an odd edge
    assert lane.predicted_decisions(records, [levels], by_edge(12.0, -10.0), late, logic) == [1]
    assert lane.predicted_decisions(records, [levels], by_edge(-12.0, 10.0), late, logic) == [0]


def test_predicted_decisions_take_the_phase_and_zero_of_each_sense():
    # a rising transition on edge 18 (even) and a falling one on edge 19 (odd)
    levels = np.zeros(48, np.uint8)
    levels[16 + 2] = 1
    records = [(0, 1, 0)]
    phases = {"rise_even": 30.0, "fall_even": -100.0, "rise_odd": -100.0, "fall_odd": -20.0}
    zeros = {"rise_even": 0.0, "fall_even": 0.0, "rise_odd": 0.0, "fall_odd": -15.0}
    assert lane.predicted_decisions(records, [levels], phases, params(pd_zero_by_edge=zeros, pd_residual_mv=0.0),
                                    LOGIC) == [1]
    zeros = dict(zeros, fall_odd=45.0)
    assert lane.predicted_decisions(records, [levels], phases, params(pd_zero_by_edge=zeros, pd_residual_mv=0.0),
                                    LOGIC) == [0]


def test_predicted_decisions_use_the_zero_and_residual():
    levels = np.zeros(48, np.uint8)
    levels[16 + 3] = 1
    records = [(0, 1, 0)]
    assert lane.predicted_decisions(records, [levels], by_edge(4.0, 4.0), params(pd_zero_ps=5.0, pd_residual_mv=0.0), LOGIC) == [0]
    assert lane.predicted_decisions(records, [levels], by_edge(6.0, 6.0), params(pd_zero_ps=5.0, pd_residual_mv=0.0), LOGIC) == [1]
    quiet = np.zeros(48, np.uint8)
    assert lane.predicted_decisions(records, [quiet], by_edge(50.0, 50.0), params(pd_residual_mv=-1.0), LOGIC) == [0]
    assert lane.predicted_decisions(records, [quiet], by_edge(-50.0, -50.0), params(pd_residual_mv=1.0), LOGIC) == [1]


def test_predicted_decisions_refuse_a_word_outside_the_window():
    with pytest.raises(lane.BenchError):
        lane.predicted_decisions([(0, 2, 0)], [np.zeros(40, np.uint8)], by_edge(0.0, 0.0), params(), LOGIC)


def sampler_clocks(times, stop):
    time = np.arange(0.0, stop, 2e-12)
    clk = np.zeros_like(time)
    for index, rise in enumerate(times):
        if index % 2 == 0:
            clk[(time >= rise) & (time < rise + lane.UI)] = 1.2
    clkb = np.where(time >= times[0], 1.2 - clk, 0.0)
    clkb[time >= times[-1] + lane.UI] = 0.0
    return {"time": time, "v(xlane.clk0)": clk, "v(xlane.xbit.clkb)": clkb}


def test_sampling_instants_pick_the_data_edges_of_each_window():
    rises = 5e-9 + lane.UI * np.arange(12)
    wave = sampler_clocks(rises, 20e-9)
    instants = lane.sampling_instants(wave, 1.2, [(4e-9, 15e-9)], 12, 3, 6)
    assert instants.size == 6
    assert instants[0] == pytest.approx(rises[3], abs=3e-12)
    assert instants[-1] == pytest.approx(rises[8], abs=3e-12)
    with pytest.raises(lane.BenchError):
        lane.sampling_instants(wave, 1.2, [(4e-9, 15e-9)], 14, 3, 6)


PATTERN = np.array([0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0])


def detector_wave(offset_even, offset_odd, step=1e-12):
    """Detector data with rising and falling transitions before even and odd edges, one bit a UI, its
    clocks offset_* after each UI centre."""
    time = np.arange(0.0, 12e-9, step)
    data = 1.2 * PATTERN[np.minimum((time / lane.UI).astype(int), PATTERN.size - 1)].astype(float)
    clock = np.zeros_like(time)
    clock_b = np.zeros_like(time)
    for index in range(18):
        edge = (index + 0.5) * lane.UI + (offset_odd if index % 2 else offset_even)
        target = clock_b if index % 2 else clock
        target[(time >= edge) & (time < edge + lane.UI / 2)] = 1.2
    return time, data, clock, clock_b


def test_detector_phase_known_answer_sign_and_parity():
    time, data, clock, clock_b = detector_wave(30e-12, -10e-12)
    found = lane.detector_phase(time, data, clock, clock_b, 1.2, [(0.5e-9, 10e-9)])
    assert found["even"] == pytest.approx(30.0, abs=1.5)
    assert found["odd"] == pytest.approx(-10.0, abs=1.5)
    assert found["mean"] == pytest.approx(10.0, abs=1.5)
    assert found["rise_even"] == pytest.approx(30.0, abs=1.5) and found["fall_odd"] == pytest.approx(-10.0, abs=1.5)
    time, data, clock, clock_b = detector_wave(-10e-12, 30e-12)
    found = lane.detector_phase(time, data, clock, clock_b, 1.2, [(0.5e-9, 10e-9)])
    assert found["even"] == pytest.approx(-10.0, abs=1.5)
    assert found["odd"] == pytest.approx(30.0, abs=1.5)
    assert found["count"] == int(np.count_nonzero(np.diff(PATTERN[:17])))


def test_detector_phase_separates_rising_and_falling_data():
    time, data, clock, clock_b = detector_wave(0.0, 0.0)
    # rising data 20 ps later at the pins: the clock is 20 ps earlier for rising transitions
    rises = measure.crossings(time, data, 0.6, "rise")
    later = data.copy()
    for rise in rises:
        later[(time >= rise) & (time < rise + 20e-12)] = 0.0
    found = lane.detector_phase(time, later, clock, clock_b, 1.2, [(0.5e-9, 10e-9)])
    assert found["rise"] == pytest.approx(-20.0, abs=1.5)
    assert found["fall"] == pytest.approx(0.0, abs=1.5)


def test_detector_phase_refuses_a_stopped_clock_or_quiet_data():
    time, data, clock, clock_b = detector_wave(0.0, 0.0)
    stopped = np.where(time > 5e-9, 0.0, clock)
    stopped_b = np.where(time > 5e-9, 0.0, clock_b)
    with pytest.raises(lane.BenchError):
        lane.detector_phase(time, data, stopped, stopped_b, 1.2, [(0.5e-9, 10e-9)])
    with pytest.raises(lane.BenchError):
        lane.detector_phase(time, np.zeros_like(time), clock, clock_b, 1.2, [(0.5e-9, 10e-9)])
    # CLKB never rising leaves no odd edge
    with pytest.raises(lane.BenchError):
        lane.detector_phase(time, data, clock, np.zeros_like(time), 1.2, [(0.5e-9, 10e-9)])


@pytest.mark.parametrize("phases, parity, sense", [
    ({"even": 30.0, "odd": -10.0, "rise": 12.0, "fall": 8.0}, 40.0, 4.0),
    ({"even": -10.0, "odd": 30.0, "rise": 8.0, "fall": 12.0}, -40.0, -4.0),
    ({"even": 2.0, "odd": 1.0, "rise": -20.0, "fall": 5.0}, 1.0, -25.0),
    ({"even": 1.0, "odd": 2.0, "rise": 5.0, "fall": -20.0}, -1.0, 25.0),
])
def test_phase_spread_takes_the_larger_magnitude_in_either_order(phases, parity, sense):
    found = lane.phase_spread(phases, 0.5)
    assert found[0] == pytest.approx(parity)
    assert found[1] == pytest.approx(sense)
    assert found[2] == pytest.approx(max(abs(parity), abs(sense)) + 1.0)


def test_far_end_moves_away_from_zero():
    assert lane.far_end(4.0, 0.7) == pytest.approx(4.7)
    assert lane.far_end(-4.0, 0.7) == pytest.approx(-4.7)


def test_driver_text_is_a_behavioural_pwl_ending_on_a_hold():
    points = [(0.0, 0.4), (1e-10, 0.4), (1.75e-10, 0.8), (2e-9, 0.8)]
    text = lane.driver_text("bsrc_dq", "src_dq", points, 1e-9)
    assert text.startswith("bsrc_dq src_dq 0 v = pwl(time,")
    assert text.rstrip().endswith("2e-09, 0.8)")
    with pytest.raises(lane.BenchError):
        lane.driver_text("bsrc_dq", "src_dq", points[:3], 1e-9)
    with pytest.raises(lane.BenchError):
        lane.driver_text("bsrc_dq", "src_dq", points, 3e-9)
    with pytest.raises(lane.BenchError):
        lane.driver_text("bsrc_dq", "src_dq", np.zeros((0, 2)), 1e-9)


def test_lane_deck_drivers_hold_past_the_stop():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.2"}
    codes = {"centre": 48, "deskew": 16, "phase": 24, "trim_even": 14, "trim_odd": 16, "trim_pd": 12}
    deck, stimulus = lane.lane_deck(env, "channel.spice", codes, "probes.txt")
    for name in ("bsrc_dq", "bsrc_a1", "bsrc_a2", "bsrc_st", "bsrc_sc"):
        body = deck.split(f"{name} ")[1].split(")")[0]
        values = [float(item) for item in body.split("pwl(time,")[1].replace("+", " ").replace(",", " ").split()]
        times, levels = values[0::2], values[1::2]
        assert times[-1] > stimulus["stop"] and levels[-1] == levels[-2]


RAW = """Title: lane
Plotname: Operating Point
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd_bit)\tvoltage
\t1\tv(xlane.vref)\tvoltage
\t2\tv(xlane.xcentre.xcore.x10.xn1.nsg13_lv_nmos#noi)\tvoltage
\t3\ti(vvdd_bit)\tcurrent
\t4\tv(xlane.xcentre.dec)\tvoltage
Values:
 0\t1.2
\t0.6
\t0.1
\t-1e-3
\t1.15
"""


def test_initial_conditions_take_subcircuit_nodes_only():
    text = lane.initial_conditions(RAW)
    assert text.splitlines() == [".ic v(xlane.vref)=0.6", ".ic v(xlane.xcentre.dec)=1.15"]


def test_initial_conditions_refuse_a_garbled_file():
    with pytest.raises(lane.BenchError):
        lane.initial_conditions(RAW.replace("\t1.15\n", ""))
    with pytest.raises(lane.BenchError):
        lane.initial_conditions(RAW.replace("0.6", "six tenths"))
    with pytest.raises(lane.BenchError):
        lane.initial_conditions(RAW.replace("Values:", "Points:"))
    with pytest.raises(lane.BenchError):
        lane.initial_conditions("")


def test_operating_point_deck_drops_klu_and_the_transient():
    deck = "title\n.control\noption klu\nsave v(a)\ntran 20p 1n\nwrdata p.txt v(a)\nrusage all\n.endc\n.end\n"
    lines = lane.operating_point_deck(deck).splitlines()
    assert lines == ["title", ".control", "op", "set filetype=ascii", "write op.raw all", "rusage all", ".endc", ".end"]
    with pytest.raises(lane.BenchError):
        lane.operating_point_deck(deck.replace("option klu\n", ""))


def test_probe_deck_keeps_klu_and_writes_nothing():
    deck = "title\n.control\noption klu\nsave v(a)\ntran 20p 1n\nwrdata p.txt v(a)\nrusage all\n.endc\n.end\n"
    lines = lane.operating_point_deck(deck, klu=True).splitlines()
    assert lines == ["title", ".control", "option klu", "op", "rusage all", ".endc", ".end"]


def test_klu_point_needs_newton_gmin_or_source_stepping():
    found = "Doing analysis at TEMP = 105.000000\nUsing KLU as Direct Linear Solver\nTotal analysis time (seconds) = 3.1\n"
    assert lane.klu_point_found(found, 0)
    assert not lane.klu_point_found(found, 1)
    assert not lane.klu_point_found(found + "Note: Transient op started\nNote: Transient op finished successfully\n", 0)
    assert not lane.klu_point_found(found + lane.OPERATING_POINT_FAILURE + "\n", 0)
    assert not lane.klu_point_found(found + "doAnalyses: OP:  Timestep too small\n", 0)


def edge(time, centre, width):
    """A smooth edge from -0.3 to +0.5 through zero, curved on both sides."""
    return 0.4 * np.tanh((time - centre) / width) + 0.1 - 0.1 * np.exp(-((time - centre) / width) ** 2)


def test_cubic_crossings_beat_linear_on_sparse_points():
    time = np.arange(0.0, 2e-9, 60e-12) + 7e-12
    value = np.sin(2 * np.pi * time / 1.25e-9 + 0.3) + 0.6 * np.sin(2 * np.pi * time / 0.4e-9)
    fine = np.linspace(0.0, 2e-9, 400001)
    exact = measure.crossings(fine, np.sin(2 * np.pi * fine / 1.25e-9 + 0.3) + 0.6 * np.sin(2 * np.pi * fine / 0.4e-9),
                              0.0, "both")
    exact = exact[(exact > time[0]) & (exact < time[-1])]
    cubic = lane.cubic_crossings(time, value, 0.0, "both")
    linear = measure.crossings(time, value, 0.0, "both")
    assert cubic.size == exact.size
    assert np.max(np.abs(cubic - exact)) < 0.25 * np.max(np.abs(linear - exact))
    assert np.max(np.abs(cubic - exact)) < 0.5e-12


def test_cubic_crossings_keep_the_direction_and_the_level():
    time = np.arange(0.0, 3e-9, 20e-12)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * time / 2e-9)
    rises = lane.cubic_crossings(time, value, 0.6, "rise")
    falls = lane.cubic_crossings(time, value, 0.6, "fall")
    assert rises == pytest.approx([2e-9], abs=0.05e-12)
    assert falls == pytest.approx([1e-9], abs=0.05e-12)
    assert lane.cubic_crossings(time, value, 2.0, "both").size == 0


def test_cubic_crossings_refuse_a_garbled_waveform():
    time = np.arange(0.0, 1e-9, 20e-12)
    value = np.sin(2 * np.pi * time / 0.5e-9)
    with pytest.raises(ValueError):
        lane.cubic_crossings(time[::-1], value, 0.0, "both")
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        lane.cubic_crossings(time, broken, 0.0, "both")
    with pytest.raises(ValueError):
        lane.cubic_crossings(time, value[:-1], 0.0, "both")


def test_interpolation_spread_grows_with_the_output_step():
    fine = np.arange(0.0, 3e-9, 5e-12)
    coarse = np.arange(0.0, 3e-9, 80e-12)
    narrow = lane.interpolation_spread(fine, edge(fine, 1.5e-9, 150e-12), 0.0, "rise")
    wide = lane.interpolation_spread(coarse, edge(coarse, 1.5e-9, 150e-12), 0.0, "rise")
    assert narrow < 0.05e-12
    assert wide > 4 * narrow
    assert wide < 5e-12


def test_interpolation_spread_fails_without_a_crossing():
    time = np.arange(0.0, 1e-9, 20e-12)
    with pytest.raises(lane.BenchError):
        lane.interpolation_spread(time, np.full_like(time, 0.2), 0.6, "both")


def test_resolutions_add_both_crossings_of_each_figure():
    time = np.arange(0.0, 10e-9, 40e-12) + 3e-12
    smooth = 0.6 + 0.6 * np.sin(2 * np.pi * time / 1.25e-9)
    wave = {"time": time, "v(dqn)": 0.57 + 0.2 * np.sin(2 * np.pi * time / 2.5e-9), "v(xlane.vref)": np.full_like(time, 0.57)}
    for name in ("v(xlane.clk0)", "v(xlane.xbit.clkb)", "v(xlane.xcentre.pd_clk)", "v(xlane.xcentre.pd_clkb)",
                 "v(xlane.xcentre.pd_data)"):
        wave[name] = smooth
    found = lane.resolutions(wave, 1.2)
    clock_rise = lane.interpolation_spread(time, smooth, 0.6, "rise") * 1e12
    clock_fall = lane.interpolation_spread(time, smooth, 0.6, "fall") * 1e12
    data = lane.interpolation_spread(time, wave["v(dqn)"] - wave["v(xlane.vref)"], 0.0, "both") * 1e12
    assert found["margin"] == pytest.approx(data + clock_rise)
    assert found["duty"] == pytest.approx(clock_rise + clock_fall)
    assert found["pd_phase"] == pytest.approx(lane.interpolation_spread(time, smooth, 0.6, "both") * 1e12 + clock_rise)
    del wave["v(xlane.xcentre.pd_clkb)"]
    with pytest.raises(KeyError):
        lane.resolutions(wave, 1.2)


@pytest.mark.parametrize("sharp", ["v(xlane.clk0)", "v(xlane.xbit.clkb)"])
def test_resolutions_take_the_worse_sampling_clock_in_either_order(sharp):
    time = np.arange(0.0, 10e-9, 40e-12) + 3e-12
    smooth = 0.6 + 0.6 * np.sin(2 * np.pi * time / 2.5e-9)
    steep = 0.6 + 0.6 * np.tanh(4 * np.sin(2 * np.pi * time / 2.5e-9))
    wave = {"time": time, "v(dqn)": smooth - 0.03, "v(xlane.vref)": np.full_like(time, 0.57)}
    for name in ("v(xlane.clk0)", "v(xlane.xbit.clkb)", "v(xlane.xcentre.pd_clk)", "v(xlane.xcentre.pd_clkb)",
                 "v(xlane.xcentre.pd_data)"):
        wave[name] = steep if name == sharp else smooth
    found = lane.resolutions(wave, 1.2)
    data = lane.interpolation_spread(time, smooth, 0.6, "both") * 1e12
    worse = lane.interpolation_spread(time, steep, 0.6, "rise") * 1e12
    assert worse > 3 * lane.interpolation_spread(time, smooth, 0.6, "rise") * 1e12
    assert found["margin"] == pytest.approx(data + worse)


def test_lane_run_ngspice_gives_process_cpu(monkeypatch, tmp_path):
    log = "Total analysis time (seconds) = 812.25\nTransient analysis time = 790.5\n"
    monkeypatch.setattr(lane.spice, "run", lambda folder, text, name: (log, 0, 601.0))
    assert lane.run_ngspice(tmp_path, "deck") == (log, 601.0)


def test_lane_operating_point_failure_carries_its_cpu_and_log(monkeypatch, tmp_path):
    log = lane.OPERATING_POINT_FAILURE + "\nTotal analysis time (seconds) = 40.0\n"
    monkeypatch.setattr(lane.spice, "run", lambda folder, text, name: (log, 1, 12.0))
    with pytest.raises(lane.OperatingPointError) as raised:
        lane.run_ngspice(tmp_path, "deck")
    assert raised.value.cpu == 12.0
    assert lane.spice.analysis_seconds(raised.value.log) == 40.0
