import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pd_lock  # noqa: E402
from model import settle  # noqa: E402

LOGIC = settle.logic_parameters()
UI = pd_lock.UI
VDD = 1.2


# pattern generator

@pytest.mark.parametrize("density, extra", sorted(pd_lock.LOCK_WORDS.items()))
def test_pattern_density_is_exact_over_the_run(density, extra):
    words = extra + 1
    levels = pd_lock.pattern(words, density, pd_lock.LOCK_SEED)
    changes = pd_lock.transitions(levels)
    assert len(levels) == 16 * words
    assert len(changes) == round(density * 16 * words)
    senses = {rising for _, rising in changes}
    assert senses == {True, False}


def test_pattern_is_seeded():
    first = pd_lock.pattern(20, 0.1, 3)
    assert np.array_equal(first, pd_lock.pattern(20, 0.1, 3))
    assert not np.array_equal(first, pd_lock.pattern(20, 0.1, 4))


def test_pattern_refuses_a_density_that_does_not_divide_the_run():
    with pytest.raises(pd_lock.BenchError):
        pd_lock.pattern(15, 0.33, 1)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.pattern(1, 0.05, 1)


def test_admitted_counts_boundaries_0_to_10_with_their_sense():
    levels = np.zeros(48, dtype=np.uint8)
    # word 1: rises at 0, falls at 5, rises at 10, falls at 11, rises at 15
    levels[16:21] = 1
    levels[26:27] = 1
    levels[31:] = 1
    # word 2: falls at 3
    levels[35:] = 0
    words = pd_lock.admitted(levels, LOGIC)
    assert words[0] == []
    assert words[1] == [(0, True), (5, False), (10, True)]
    assert words[2] == [(3, False)]


def test_admitted_refuses_a_part_word():
    with pytest.raises(pd_lock.BenchError):
        pd_lock.admitted(np.zeros(20, dtype=np.uint8), LOGIC)


def test_phase_schedule_steps_only_on_informative_words():
    counts = [3, 1, 0, 2, 0, 0, 1, 1, 0]
    phases = pd_lock.phase_schedule(counts, 1, span_ps=60.0, linear=1.0)
    informative = [1, 3, 6, 7]
    assert sorted(np.round(phases[informative], 6)) == [-60.0, -20.0, 20.0, 60.0]
    assert phases[2] == phases[3]
    assert phases[4] == phases[5] == phases[6]
    assert phases[8] == phases[7]
    # up on every other level, then down
    assert list(np.round(phases[informative], 6)) == [-60.0, 20.0, 60.0, -20.0]


# lock estimator

def test_lock_point_known_answer_in_both_orders():
    phases = np.linspace(-50e-12, 50e-12, 21)
    decisions = (phases > 12.5e-12).astype(int)
    for order in (slice(None), slice(None, None, -1)):
        lock, window, wrong = pd_lock.lock_point(phases[order], decisions[order])
        assert lock == pytest.approx(12.5e-12)
        assert window == pytest.approx((10e-12, 15e-12))
        assert wrong == 0
    shuffled = np.random.default_rng(2).permutation(21)
    assert pd_lock.lock_point(phases[shuffled], decisions[shuffled])[0] == pytest.approx(12.5e-12)


def test_lock_point_catches_a_swapped_sign():
    phases = np.linspace(-50e-12, 50e-12, 21)
    with pytest.raises(pd_lock.BenchError, match="swapped"):
        pd_lock.lock_point(phases, (phases < 12.5e-12).astype(int))


def test_lock_point_with_decisions_out_of_order():
    # early, late, early, late, late: two thresholds leave one word wrong, and the lock lies
    # midway between the phases just outside them
    phases = np.array([-20.0, -10.0, 0.0, 10.0, 20.0])
    decisions = np.array([0, 1, 0, 1, 1])
    lock, window, wrong = pd_lock.lock_point(phases, decisions)
    assert lock == pytest.approx(-5.0)
    assert window == pytest.approx((-20.0, 10.0))
    assert wrong == 1


def test_lock_point_refuses_a_lock_outside_the_phases():
    phases = np.linspace(-50.0, 50.0, 11)
    with pytest.raises(pd_lock.BenchError, match="outside"):
        pd_lock.lock_point(phases, np.ones(11, dtype=int))


def test_lock_point_refuses_garbage():
    with pytest.raises(pd_lock.BenchError):
        pd_lock.lock_point([1.0, 2.0, 3.0], [0, 1, 1])
    with pytest.raises(pd_lock.BenchError):
        pd_lock.lock_point([1.0, 2.0, np.nan, 4.0], [0, 0, 1, 1])
    with pytest.raises(pd_lock.BenchError):
        pd_lock.lock_point([1.0, 2.0, 3.0, 4.0], [0, 2, 1, 1])
    with pytest.raises(pd_lock.BenchError):
        pd_lock.lock_point([1.0, 2.0, 3.0, 4.0], [0, 1, 1])


def test_lock_of_takes_the_counted_words_and_one_sense():
    records = [{"word": 0, "late": 1, "phases": [90e-12], "rising": [True]}]
    for index, phase in enumerate(np.linspace(-40e-12, 40e-12, 9)):
        rising = index % 2 == 0
        zero = 15e-12 if rising else -15e-12
        records.append({"word": index + 1, "late": int(phase > zero), "phases": [phase], "rising": [rising]})
    records.append({"word": 10, "late": 1, "phases": [], "rising": []})
    assert pd_lock.lock_of(records, 1, sense=True)[0] == pytest.approx(10e-12)
    assert pd_lock.lock_of(records, 1, sense=False)[0] == pytest.approx(-20e-12)
    assert pd_lock.lock_of(records, 1)[0] == pytest.approx(-5e-12)


# trim search and residual

def comparator(balance_code):
    """Decisions of a comparator whose offset rises through zero at balance_code."""
    return lambda code: int(code < balance_code)


@pytest.mark.parametrize("balance, expected", [(19.4, 19), (20.6, 20), (3.5, 3), (28.2, 28)])
def test_trim_search_lands_below_the_balance(balance, expected):
    code, history, out_of_range = pd_lock.trim_search(comparator(balance), 2, 6)
    assert code == expected
    assert not out_of_range
    assert [len(decisions) for _, decisions in history] == [2] * 5 + [6, 6]
    assert history[0][0] == 16


def test_trim_search_reports_a_one_sided_end():
    code, _, out_of_range = pd_lock.trim_search(lambda code: 1, 2, 6)
    assert code == 31 and out_of_range
    code, _, out_of_range = pd_lock.trim_search(lambda code: 0, 2, 6)
    assert code == 0 and out_of_range


def test_trim_search_keeps_a_balanced_neighbour():
    # code 16 splits its first two decisions, so the search drops bit 4 and ends at 15, all late;
    # its neighbour 16 then balances better over six words and is kept
    pattern = {16: iter([0, 1, 1, 0, 1, 0, 0, 1])}

    def decide(code):
        if code in pattern:
            return next(pattern[code])
        return int(code < 16)

    code, history, _ = pd_lock.trim_search(decide, 2, 6)
    assert [code for code, _ in history] == [16, 8, 12, 14, 15, 15, 16]
    assert code == 16


def test_trim_search_goes_back_to_an_equally_balanced_centre():
    # both codes one-sided over six words: the centre stays
    code, history, _ = pd_lock.trim_search(comparator(19.4), 2, 6)
    assert [code for code, _ in history][-2:] == [19, 20]
    assert code == 19


def trim_records(balance, offsets_late):
    records = []
    word = 1
    queue = []

    def decide(code):
        queue.append(code)
        return int(code < balance)

    pd_lock.trim_search(decide)
    for code in queue:
        records.append({"word": word, "time": 0.0, "stage": 0, "code": code, "offset": 0.0, "late": int(code < balance)})
        word += 1
    for offset, late in offsets_late:
        records.append({"word": word, "time": 0.0, "stage": 3, "code": 0, "offset": offset, "late": late})
        word += 1
    return records


def test_replay_trim_follows_the_records():
    assert pd_lock.replay_trim(trim_records(19.4, [])) == 19


def test_replay_trim_refuses_a_wrong_code():
    records = trim_records(19.4, [])
    records[3]["code"] += 1
    with pytest.raises(pd_lock.BenchError):
        pd_lock.replay_trim(records)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.replay_trim(trim_records(19.4, [])[:-1])


def bisect(threshold, low=-6e-3, high=6e-3, steps=4):
    records = []
    lo, hi = low, high
    for step in range(steps):
        offset = (lo + hi) / 2
        late = int(offset > threshold)
        records.append({"word": step + 1, "time": 0.0, "stage": 3, "code": 16, "offset": offset, "late": late})
        if late:
            hi = offset
        else:
            lo = offset
    return records


@pytest.mark.parametrize("threshold", [1.3e-3, -0.4e-3, -2.9e-3, 5.1e-3])
def test_residual_is_the_balance_of_the_bench_offset(threshold):
    residual, (lo, hi) = pd_lock.residual_of(bisect(threshold), steps=4)
    assert lo < threshold < hi
    assert hi - lo == pytest.approx(0.75e-3)
    assert abs(residual - threshold) <= 0.375e-3


def test_residual_refuses_a_threshold_outside_the_span():
    with pytest.raises(pd_lock.BenchError, match="outside"):
        pd_lock.residual_of(bisect(7e-3), steps=4)
    with pytest.raises(pd_lock.BenchError, match="outside"):
        pd_lock.residual_of(bisect(-7e-3), steps=4)


def test_residual_refuses_a_record_off_the_bisection():
    records = bisect(1.3e-3)
    for record in records:
        record["late"] = 1 - record["late"]
    with pytest.raises(pd_lock.BenchError):
        pd_lock.residual_of(records, steps=4)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.residual_of(bisect(1.3e-3)[:3], steps=4)


# deck log

GOOD_LOG = """Circuit: pd_lock
"pd_lock record 1 2.4505E-08 0 16 0 1"
"pd_lock record 2 3.4505E-08 0 24 0 0"
"pd_lock trim 17"
"pd_lock record 3 4.4505E-08 3 17 0.001 1"
"pd_lock residual -0.003 0"
"""


def test_parse_log_reads_records_and_results():
    records, trim, residual = pd_lock.parse_log(GOOD_LOG)
    assert [record["code"] for record in records] == [16, 24, 17]
    assert records[2]["offset"] == pytest.approx(1e-3)
    assert [record["late"] for record in records] == [1, 0, 1]
    assert trim == 17
    assert residual == (-0.003, 0.0)


@pytest.mark.parametrize("change", [
    ("0 24 0 0", "0 24 0 x"),
    ("0 24 0 0", "0 24 0 2"),
    ("0 24 0 0", "0 40 0 0"),
    ("record 2", "record 4"),
    ('"pd_lock trim 17"\n', ""),
    ('"pd_lock residual -0.003 0"\n', ""),
])
def test_parse_log_refuses_a_garbled_or_short_log(change):
    with pytest.raises(pd_lock.BenchError):
        pd_lock.parse_log(GOOD_LOG.replace(*change))


def test_parse_log_refuses_an_empty_log():
    with pytest.raises(pd_lock.BenchError):
        pd_lock.parse_log("Circuit: pd_lock\n")


@pytest.mark.parametrize("text", [None, "", "x", "nan", "0", "-0.1", "1.5"])
def test_density_refuses_a_missing_or_garbled_value(text):
    with pytest.raises(pd_lock.BenchError):
        pd_lock.density_of(text)


def test_density_reads_a_number():
    assert pd_lock.density_of("0.35") == pytest.approx(0.35)


# measured phases at the pins

def digital(t, edges, start_level, ramp=30e-12):
    """A 0 to VDD waveform on t with linear ramps centred on the given edge times."""
    level = np.full_like(t, start_level * VDD)
    now = start_level
    for edge in edges:
        now = 1 - now
        rise = np.clip((t - edge) / ramp + 0.5, 0.0, 1.0)
        level = np.where(t >= edge - ramp / 2, (1 - now) * VDD + (2 * now - 1) * VDD * rise, level)
    return level


def synthetic_lock_run(levels, phases_s, clock_delay, late_words):
    words = len(levels) // 16
    slot_start = pd_lock.BURST_START - UI / 2
    stop = pd_lock.BURST_START + (16 * words + 8) * UI
    t = np.arange(0.0, stop, 1e-12)
    edges = [pd_lock.BURST_START + k * UI + clock_delay for k in range(16 * words + 8)]
    clk = digital(t, edges, 0)
    clkb = digital(t, edges, 1)
    crossings = [slot_start + boundary * UI - phases_s[boundary // 16] + 40e-12
                 for boundary, _ in pd_lock.transitions(levels)]
    data = digital(t, crossings, 0)
    compares = [pd_lock.BURST_START + (16 * word + 14) * UI + clock_delay + 100e-12 for word in range(words)]
    cmp = digital(t, [time for start in compares for time in (start, start + UI)], 0)
    decision_edges = []
    state = 0
    for word, start in enumerate(compares):
        if int(word in late_words) != state:
            decision_edges.append(start + 300e-12)
            state = 1 - state
    dec = digital(t, decision_edges, 0)
    return {"time": t, "v(d)": data, "v(clk)": clk, "v(clkb)": clkb, "v(cmp)": cmp, "v(dec)": dec}


def test_word_records_measure_the_phase_with_the_clock_late_positive():
    levels = pd_lock.pattern(5, 0.2, 1)
    phases_s = np.array([0.0, 30e-12, -20e-12, 10e-12, 0.0])
    wave = synthetic_lock_run(levels, phases_s, clock_delay=55e-12, late_words={1, 3})
    records = pd_lock.word_records(wave, VDD, pd_lock.BURST_START - UI / 2, levels, phases_s, LOGIC)
    assert [record["late"] for record in records] == [0, 1, 0, 1, 0]
    admitted = pd_lock.admitted(levels, LOGIC)
    for record, found, phase in zip(records, admitted, phases_s):
        assert len(record["phases"]) == len(found)
        assert record["rising"] == [rising for _, rising in found]
        # the data cross 40 ps and the clock 55 ps after their sources: 15 ps more lateness
        for measured in record["phases"]:
            assert measured == pytest.approx(phase + 15e-12, abs=0.5e-12)


def test_word_records_refuse_a_missing_data_edge():
    levels = pd_lock.pattern(5, 0.2, 1)
    phases_s = np.zeros(5)
    wave = synthetic_lock_run(levels, phases_s, 55e-12, set())
    levels = levels.copy()
    levels[40:] ^= 1
    with pytest.raises(pd_lock.BenchError):
        pd_lock.word_records(wave, VDD, pd_lock.BURST_START - UI / 2, levels, phases_s, LOGIC)


def test_word_records_refuse_a_missing_compare():
    levels = pd_lock.pattern(5, 0.2, 1)
    phases_s = np.zeros(5)
    wave = synthetic_lock_run(levels, phases_s, 55e-12, set())
    wave["v(cmp)"] = np.zeros_like(wave["time"])
    with pytest.raises(pd_lock.BenchError):
        pd_lock.word_records(wave, VDD, pd_lock.BURST_START - UI / 2, levels, phases_s, LOGIC)


# deck and instances

def test_deck_fills_every_field_and_holds_the_lane_blocks():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run", "SIGNOFF_VDD": "1.14"}
    levels = pd_lock.pattern(15, 0.5, pd_lock.LOCK_SEED)
    phases_s = np.zeros(15)
    text, _ = pd_lock.deck(env, (levels, phases_s, 160e-9))
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    for field in ("{ui}", "{tb}", "{trim_stop}", "{tmax}", "{search_words}", "{refine_words}", "{offset_steps}", "{lock_run}"):
        assert field not in text
    for instance in ("pd_core", "pd_timer", "sampler", "rx_vref", "alter vhold dc = 0", "alter vselect dc = 1"):
        assert instance in text
    trim_only, _ = pd_lock.deck(env)
    assert "lock.txt" not in trim_only and "trim.txt" in trim_only


def ports_of(netlist, name):
    match = re.search(rf"^\.subckt {name} (.*)$", netlist, re.MULTILINE)
    assert match, f"no subcircuit {name}"
    return match.group(1).split()


def test_every_pd_timer_instance_has_the_hold_port():
    root = Path(pd_lock.ROOT)
    netlist = root / "build" / "netlist" / "pd_timer.spice"
    if not netlist.is_file():
        pytest.fail("build/netlist/pd_timer.spice is missing; run make netlist")
    ports = ports_of(netlist.read_text(), "pd_timer")
    assert ports == ["VDD", "VSS", "CLK", "CLKB", "RSTB", "HOLD", "EN", "CMP", "RST"]
    files = [root / "lane" / "rx_centre.spice", root / "benches" / "pd_timer.sp", root / "benches" / "pd_lock.sp"]
    for path in files:
        lines = [line.split() for line in path.read_text().splitlines() if line.split()[-1:] == ["pd_timer"]]
        assert lines, f"{path.name} holds no pd_timer"
        for line in lines:
            assert len(line) - 2 == len(ports), f"{path.name}: {' '.join(line)}"
