import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pd_lock  # noqa: E402

UI = pd_lock.UI
VDD = 1.2
PS = 1e-12


# lock words

@pytest.mark.parametrize("density", sorted(pd_lock.LOCK_COUNTS))
def test_lock_plan_holds_the_density_both_senses_and_both_parities(density):
    plan = pd_lock.lock_plan(density)
    events = [event for word in plan for event in word]
    assert len(events) == round(density * 16 * len(plan))
    assert {rising for _, rising, _ in events} == {True, False}
    admitted = [event for event in events if event[0] in pd_lock.ADMITTED]
    for sense in (True, False):
        assert {boundary % 2 for boundary, rising, _ in admitted if rising == sense} == {0, 1}
        offsets = {offset for _, rising, offset in admitted if rising == sense}
        assert min(offsets) <= -16 * PS and max(offsets) >= 16 * PS
    for word in plan:
        assert all(0 <= boundary < 16 for boundary, _, _ in word)
        assert len({boundary for boundary, _, _ in word}) == len(word)
        assert all(abs(offset) <= 25 * PS for _, _, offset in word)
    # senses alternate along the run, from the level before it
    senses = [rising for _, rising, _ in events]
    assert senses[0] and all(a != b for a, b in zip(senses, senses[1:]))
    assert pd_lock.lock_plan(density, lead_level=1)[0][0][1] is False


@pytest.mark.parametrize("count", range(2, 17))
def test_spread_boundaries_keep_the_density_across_the_word(count):
    for word in (0, 1):
        chosen = pd_lock.spread_boundaries(count, word)
        assert len(set(chosen)) == count and 0 <= min(chosen) and max(chosen) < 16
        assert max(np.diff(chosen)) <= int(np.ceil(16 / count)) + 1
    assert pd_lock.spread_boundaries(1, 0) != pd_lock.spread_boundaries(1, 1)


def test_lock_plan_refuses_a_density_without_words():
    with pytest.raises(pd_lock.BenchError):
        pd_lock.lock_plan(0.3)


@pytest.mark.parametrize("density", sorted(pd_lock.LOCK_COUNTS))
def test_layout_places_the_lock_words_after_the_trim_at_the_shift(density):
    shift = -37 * PS
    events, planned, stop = pd_lock.layout("lock", density, shift)
    first = pd_lock.TRIM_WORDS + 1
    words = {word for word, _, _, _ in planned}
    assert min(words) >= first and max(words) <= first + len(pd_lock.LOCK_COUNTS[density]) - 1
    # the lock words run on from the level that the trim words leave
    lead = int(events[len(events) - len(planned) - 1][1])
    plan = [event for word in pd_lock.lock_plan(density, lead) for event in word]
    assert len(planned) == len(plan)
    times = dict(events)
    for word, boundary, rising, phase in planned:
        assert phase == pytest.approx(shift + [o for b, r, o in pd_lock.lock_plan(density, lead)[word - first]
                                               if b == boundary][0])
        assert pd_lock.boundary_time(word, boundary) - phase in times
    # events alternate in sense and run in time order, the last trim transition before the admit window ends
    assert [rising for _, rising in events] == [k % 2 == 0 for k in range(len(events))]
    assert all(a[0] < b[0] for a, b in zip(events, events[1:]))
    trim_end = pd_lock.boundary_time(pd_lock.TRIM_WORDS, pd_lock.ADMITTED[-1] + 1)
    assert all(time < trim_end or any(time == pd_lock.boundary_time(w, b) - p for w, b, _, p in planned)
               for time, _ in events)
    last = max(words)
    assert stop > pd_lock.BURST_START + (16 * last + 14.5) * UI + pd_lock.READ_AFTER_COMPARE


def test_layout_of_the_coarse_and_trim_runs():
    events, planned, stop = pd_lock.layout("coarse")
    assert [(word, phase) for word, _, _, phase in planned] == (
        [(1, pd_lock.COARSE_PHASES[0])] * 4 + [(2, pd_lock.COARSE_PHASES[1])] * 4)
    assert len(events) == 8
    assert stop > pd_lock.BURST_START + (16 * 3 + 14.5) * UI
    assert [boundary for _, boundary, _, _ in planned[:4]] == list(pd_lock.COARSE_BOUNDARIES)
    assert pd_lock.COARSE_BOUNDARIES[-1] == pd_lock.ADMITTED[-1]
    events, planned, stop = pd_lock.layout("trim")
    first = pd_lock.TRIM_WORDS + 1
    tails = [entry for entry in planned if entry[0] in (first + 2, first + 3)]
    assert [(word, boundary, phase) for word, boundary, _, phase in tails] == [
        (first + 2, pd_lock.ADMITTED[-1], pd_lock.TAIL_PHASE), (first + 3, pd_lock.ADMITTED[-1], pd_lock.TAIL_PHASE)]
    assert tails[0][2] != tails[1][2]
    charge = [entry for entry in planned if entry[0] == first + 4]
    assert [boundary for _, boundary, _, _ in charge] == list(pd_lock.CARRY_BOUNDARIES)
    assert charge[0][1] == 0
    assert {phase for _, _, _, phase in charge} == {pd_lock.CARRY_PHASE}
    assert len(planned) == len(tails) + len(charge)
    assert [sum(entry[0] == word for entry in planned) for word in range(first, first + 6)] == pd_lock.TRIM_RUN_COUNTS
    assert stop > pd_lock.BURST_START + (16 * (first + 5) + 14.5) * UI
    with pytest.raises(pd_lock.BenchError):
        pd_lock.layout("other")


def test_data_points_swing_about_the_reference_with_the_driver_edges():
    points = pd_lock.data_points([(5e-9, True), (6e-9, False)], 10e-9)
    assert points[0, 1] == pytest.approx(0.4)
    assert points[:, 1].max() == pytest.approx(0.8)
    rise = points[2, 0] - points[1, 0]
    assert rise * 0.8 == pytest.approx(60 * PS)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.data_points([(5e-9, False)], 10e-9)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.data_points([(5e-9, True), (5.01e-9, False)], 10e-9)


# trim search and residual

def comparator(balance_code, step=1.4e-3):
    """Decisions of a comparator whose balance rises by step a code through 0 V at balance_code."""
    return lambda code, offset: int(offset > step * (code - balance_code))


@pytest.mark.parametrize("balance, expected", [(19.4, 19), (20.6, 21), (3.3, 3), (118.2, 118), (84.87, 85)])
def test_trim_search_ends_at_the_code_nearest_balance(balance, expected):
    code, balances, history, out_of_range = pd_lock.trim_search(comparator(balance))
    assert code == expected
    assert not out_of_range
    lo, hi = balances[code]
    assert lo < 1.4e-3 * (code - balance) < hi
    assert hi - lo == pytest.approx(2 * pd_lock.OFFSET_SPAN / 2 ** pd_lock.OFFSET_STEPS)
    assert history[0][:2] == (64, 0.0)
    assert all(offset == 0.0 for _, offset, _ in history[:pd_lock.SEARCH_STEPS])
    assert len(history) == pd_lock.TRIM_WORDS


def test_trim_search_keeps_the_centre_or_takes_the_neighbour_whichever_is_nearer():
    # the successive approximation ends at 14 in both cases, whose neighbour is 15
    near_centre = pd_lock.trim_search(comparator(14.2))
    near_neighbour = pd_lock.trim_search(comparator(14.8))
    first = pd_lock.SEARCH_STEPS
    for result in (near_centre, near_neighbour):
        history = result[2]
        assert history[first - 1][0] == 15
        assert {code for code, _, _ in history[first:first + pd_lock.OFFSET_STEPS]} == {14}
        assert {code for code, _, _ in history[first + pd_lock.OFFSET_STEPS:]} == {15}
        assert set(result[1]) == {14, 15}
    assert near_centre[0] == 14
    assert near_neighbour[0] == 15


def drifting(first, then, words=pd_lock.SEARCH_STEPS, step=3.5e-3):
    """A comparator whose balance code moves from first to then after the given number of words."""
    calls = []

    def decide(code, offset):
        calls.append(code)
        balance_code = first if len(calls) <= words else then
        return int(offset > step * (code - balance_code))
    return decide


def test_trim_search_moves_down_where_the_centre_decides_early_in_both_orders():
    # the search ends at 15, whose balance then lies above 0 V, so its neighbour is 14
    for then, expected in ((14.2, 14), (14.8, 15)):
        code, balances, history, _ = pd_lock.trim_search(drifting(15.1, then))
        assert history[pd_lock.SEARCH_STEPS + pd_lock.OFFSET_STEPS][0] == 14
        assert set(balances) == {14, 15}
        assert code == expected


def test_trim_search_stays_on_a_tie():
    # balances at -0.7 and +0.7 mV lie equally far from 0 V, and the centre stays
    code, balances, _, _ = pd_lock.trim_search(comparator(14.5))
    assert code == 14
    assert balances[14][1] <= 0


def test_deck_searches_in_the_sense_of_the_script():
    # a comparator that is always late runs the search to code 0 only where late lowers the code
    assert pd_lock.LATE_LOWERS == (pd_lock.trim_search(lambda code, offset: 1)[0] == 0)
    assert not pd_lock.LATE_LOWERS


def test_trim_search_reports_a_one_sided_end():
    code, _, _, out_of_range = pd_lock.trim_search(lambda code, offset: 1)
    assert code == 127 and out_of_range
    code, _, _, out_of_range = pd_lock.trim_search(lambda code, offset: 0)
    assert code == 0 and out_of_range


@pytest.mark.parametrize("threshold", [1.3e-3, -0.4e-3, -2.9e-3, 3.1e-3])
def test_balance_is_found_by_bisection(threshold):
    lo, hi = pd_lock.balance(lambda code, offset: int(offset > threshold), 16)
    assert lo < threshold < hi
    assert hi - lo == pytest.approx(0.125e-3)


def test_balance_intervals_end_on_eighths_of_a_millivolt_and_the_row_limits():
    for threshold in (-2.05e-3, -1.95e-3, 1.95e-3, 2.05e-3, 0.3e-3):
        lo, hi = pd_lock.balance(lambda code, offset: int(offset > threshold), 16)
        assert lo / 0.125e-3 == pytest.approx(round(lo / 0.125e-3))
        assert (abs((lo + hi) / 2) < 2e-3) == (abs(threshold) < 2e-3)


def test_distance_ranks_a_balance_beyond_the_span_last():
    assert pd_lock.distance((-0.5e-3, 0.0)) == pytest.approx(0.25e-3)
    assert pd_lock.distance((0.0, 0.5e-3)) == pytest.approx(0.25e-3)
    assert pd_lock.distance((-8e-3, -7.5e-3)) > 1.0
    assert pd_lock.distance((7.5e-3, 8e-3)) > 1.0
    assert pd_lock.distance((-4e-3, -3.5e-3)) < 1.0


def trim_records(balance_code):
    records = []

    def decide(code, offset):
        late = comparator(balance_code)(code, offset)
        records.append({"word": len(records) + 1, "time": 0.0, "stage": 0, "code": code, "offset": offset,
                        "late": late})
        return late

    pd_lock.trim_search(decide)
    for index, record in enumerate(records):
        index -= pd_lock.SEARCH_STEPS
        if index >= 0:
            record["stage"] = 1 if index < pd_lock.OFFSET_STEPS else 2
    return records


def test_replay_trim_follows_the_records():
    code, balances, out_of_range = pd_lock.replay_trim(trim_records(14.87))
    assert code == 15 and not out_of_range
    assert balances[15][0] < 1.4e-3 * 0.13 < balances[15][1]


@pytest.mark.parametrize("field, change", [("code", 1), ("offset", 1e-3), ("late", 1)])
def test_replay_trim_refuses_a_record_off_the_search(field, change):
    records = trim_records(14.87)
    records[6][field] = (records[6][field] + change) if field != "late" else 1 - records[6]["late"]
    with pytest.raises(pd_lock.BenchError):
        pd_lock.replay_trim(records)


def test_replay_trim_refuses_a_short_or_long_run_and_a_residual_beyond_the_span():
    with pytest.raises(pd_lock.BenchError):
        pd_lock.replay_trim(trim_records(14.87)[:-1])
    records = trim_records(14.2)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.replay_trim(records + [dict(records[-1], word=len(records) + 1)])
    code, _, out_of_range = pd_lock.replay_trim(trim_records(160.0))
    assert code == 127 and out_of_range


def test_check_records_refuses_a_deck_that_differs_from_the_search():
    records = trim_records(14.87)
    code, balances, _ = pd_lock.replay_trim(records)
    assert pd_lock.check_records(records, code, dict(balances))[:3:2] == (15, False)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.check_records(records, 14, dict(balances))
    shifted = {key: (lo + 0.5e-3, hi + 0.5e-3) for key, (lo, hi) in balances.items()}
    with pytest.raises(pd_lock.BenchError):
        pd_lock.check_records(records, code, shifted)


# deck log

GOOD_LOG = """Circuit: pd_lock
"pd_lock record 1 2.4505E-08 0 16 0 1"
"pd_lock record 2 3.4505E-08 0 24 0 0"
"pd_lock record 3 4.4505E-08 1 17 0.001 1"
"pd_lock balance 17 -0.003 -0.0025 18 0.0005 0.001"
"pd_lock trim 18"
"""


def test_parse_log_reads_records_and_results():
    records, trim, balances = pd_lock.parse_log(GOOD_LOG)
    assert [record["code"] for record in records] == [16, 24, 17]
    assert records[2]["offset"] == pytest.approx(1e-3)
    assert [record["late"] for record in records] == [1, 0, 1]
    assert trim == 18
    assert balances == {17: (-0.003, -0.0025), 18: (0.0005, 0.001)}


@pytest.mark.parametrize("change", [
    ("0 24 0 0", "0 24 0 x"),
    ("0 24 0 0", "0 24 0 2"),
    ("0 24 0 0", "0 128 0 0"),
    ("1 17 0.001 1", "4 17 0.001 1"),
    ("record 2", "record 4"),
    ('"pd_lock trim 18"\n', ""),
    ('"pd_lock balance 17 -0.003 -0.0025 18 0.0005 0.001"\n', ""),
    ("18 0.0005 0.001", "18 0.0005 x"),
    ('"pd_lock trim 18"', '"pd_lock trim x"'),
])
def test_parse_log_refuses_a_garbled_or_short_log(change):
    with pytest.raises(pd_lock.BenchError):
        pd_lock.parse_log(GOOD_LOG.replace(*change))


def test_parse_log_refuses_an_empty_log():
    with pytest.raises(pd_lock.BenchError):
        pd_lock.parse_log("Circuit: pd_lock\n")


def test_counts_of_reads_the_transient_counts():
    assert pd_lock.counts_of("Transient iterations = 6149\nTransient timepoints = 1339\n") == (6149, 1339)


@pytest.mark.parametrize("text", [None, "", "x", "nan", "0", "-0.1", "1.5"])
def test_density_refuses_a_missing_or_garbled_value(text):
    with pytest.raises(pd_lock.BenchError):
        pd_lock.density_of(text)


def test_density_reads_a_number():
    assert pd_lock.density_of("0.35") == pytest.approx(0.35)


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


# waveforms of a run

def digital(t, edges, start_level, ramp=30e-12):
    """A 0 to VDD waveform on t with linear ramps centred on the given edge times."""
    level = np.full_like(t, start_level * VDD)
    now = start_level
    for edge in edges:
        now = 1 - now
        rise = np.clip((t - edge) / ramp + 0.5, 0.0, 1.0)
        level = np.where(t >= edge - ramp / 2, (1 - now) * VDD + (2 * now - 1) * VDD * rise, level)
    return level


def synthetic_run(mode, density=None, shift=0.0, clock_delay=55e-12, late_words=(), values=None, en_from=None):
    """Waveforms of a run as the deck would write them: the data 40 ps after the source's lead,
    the clocks clock_delay after the source, one compare a word and VINT at a level a word."""
    events, planned, stop = pd_lock.layout(mode, density, shift)
    words = {"coarse": 4, "trim": pd_lock.TRIM_WORDS + 5}.get(mode, max(word for word, _, _, _ in planned) + 1)
    t = np.arange(0.0, stop, 2e-12)
    edges = [pd_lock.BURST_START + k * UI + clock_delay for k in range(int(stop / UI))]
    edges = [edge for edge in edges if edge < stop - UI]
    data_delay = pd_lock.DATA_LEAD + 40e-12
    compares = [pd_lock.BURST_START + (16 * word + 14.5) * UI + clock_delay + 100e-12 for word in range(words)]
    compares = [c for c in compares if c + UI < stop]
    values = values if values is not None else [1e-3 * (word % 5 - 2) for word in range(len(compares))]
    vint = np.full_like(t, 0.6)
    for word, start in enumerate(compares):
        begin = compares[word - 1] + UI if word else 0.0
        vint[(t >= begin) & (t < start + UI)] = 0.6 + values[word]
    decision_edges, state = [], 0
    for word, start in enumerate(compares):
        if int(word in late_words) != state:
            decision_edges.append(start + 300e-12)
            state = 1 - state
    en_from = en_from if en_from is not None else pd_lock.hold_release_time() + 3.5 * UI
    wave = {"time": t,
            "v(clk)": digital(t, edges, 0), "v(clkb)": digital(t, edges, 1),
            "v(d)": digital(t, [time + data_delay for time, _ in events], 0),
            "v(cmp)": digital(t, [time for start in compares for time in (start, start + UI)], 0),
            "v(dec)": digital(t, decision_edges, 0),
            "v(en)": np.where(t > en_from, VDD, 0.0),
            "v(vint)": vint, "v(vrefpd)": np.full_like(t, 0.6)}
    return wave, planned, compares


def test_compares_readings_and_decisions_of_each_word():
    wave, _, placed = synthetic_run("coarse", late_words={2})
    times = pd_lock.compares(wave, VDD, 4)
    assert times == pytest.approx(placed, abs=2e-12)
    assert pd_lock.readings(wave, times) == pytest.approx([-2e-3, -1e-3, 0.0, 1e-3], abs=1e-9)
    assert list(pd_lock.decisions(wave, VDD, times[:3])) == [0, 0, 1]


def test_compares_refuse_a_missing_or_misplaced_strobe():
    wave, _, _ = synthetic_run("coarse")
    with pytest.raises(pd_lock.BenchError):
        pd_lock.compares(wave, VDD, 5)
    late = dict(wave, **{"v(cmp)": np.roll(wave["v(cmp)"], int(3 * UI / 2e-12))})
    with pytest.raises(pd_lock.BenchError):
        pd_lock.compares(late, VDD, 4)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.decisions(wave, VDD, [wave["time"][-1]])


def test_measured_words_read_the_phase_with_the_clock_late_positive():
    shift = -12 * PS
    wave, planned, _ = synthetic_run("lock", 0.2, shift)
    words = pd_lock.TRIM_WORDS + 1 + len(pd_lock.LOCK_COUNTS[0.2])
    times = pd_lock.compares(wave, VDD, words)
    first = pd_lock.TRIM_WORDS + 1
    measured = pd_lock.measured_words(wave, VDD, times, planned, first, words - 1)
    # the clocks cross 55 ps and the data 40 ps after their sources, so 15 ps more lateness
    for word, boundary, rising, phase in planned:
        record = measured[word]
        index = record["placed"].index(phase) if record["placed"].count(phase) == 1 else None
        if index is not None:
            assert record["phases"][index] == pytest.approx(phase + 15 * PS, abs=0.5 * PS)
            assert record["rising"][index] == rising
    assert pd_lock.source_offset(measured) == pytest.approx(15 * PS, abs=0.5 * PS)
    assert {p for record in measured.values() for p in record["parity"]} == {0, 1}
    for word, record in measured.items():
        kept = pd_lock.admitted_only(record)
        boundaries = [b for w, b, _, _ in planned if w == word]
        assert len(kept["phases"]) == sum(b in pd_lock.ADMITTED for b in boundaries)
        assert kept["rising"] == [r for r, flag in zip(record["rising"], record["admitted"]) if flag]


def test_measured_words_refuse_a_missing_edge_or_a_wrong_sense():
    wave, planned, _ = synthetic_run("lock", 0.05)
    words = pd_lock.TRIM_WORDS + 1 + len(pd_lock.LOCK_COUNTS[0.05])
    times = pd_lock.compares(wave, VDD, words)
    first = pd_lock.TRIM_WORDS + 1
    with pytest.raises(pd_lock.BenchError, match="crossings"):
        pd_lock.measured_words(wave, VDD, times, planned[:-1], first, words - 1)
    moved = [(w, b + (k == 3), r, p) for k, (w, b, r, p) in enumerate(planned)]
    with pytest.raises(pd_lock.BenchError, match="follow"):
        pd_lock.measured_words(wave, VDD, times, moved, first, words - 1)
    flipped = [(w, b, not r, p) for w, b, r, p in planned]
    with pytest.raises(pd_lock.BenchError, match="sense"):
        pd_lock.measured_words(wave, VDD, times, flipped, first, words - 1)


def test_check_hold_passes_en_after_the_release_and_refuses_it_before():
    wave, _, _ = synthetic_run("trim")
    times = pd_lock.compares(wave, VDD, pd_lock.TRIM_WORDS + 5)
    pd_lock.check_hold(wave, VDD, times)
    early, _, _ = synthetic_run("trim", en_from=pd_lock.BURST_START + 40 * UI)
    with pytest.raises(pd_lock.BenchError, match="HOLD"):
        pd_lock.check_hold(early, VDD, times)
    never, _, _ = synthetic_run("trim", en_from=1.0)
    with pytest.raises(pd_lock.BenchError, match="low"):
        pd_lock.check_hold(never, VDD, times)


def test_balance_reading_adds_the_bisected_offset_to_the_words_own_reading():
    records = trim_records(14.87)
    code, balances, _ = pd_lock.replay_trim(records)
    values = np.zeros(pd_lock.TRIM_WORDS + 1)
    for record in records:
        values[record["word"]] = -5e-3 if record["code"] == code and record["stage"] else 9e-3
    level, spread = pd_lock.balance_reading(records, values, code, balances)
    assert level == pytest.approx(-5e-3 + sum(balances[code]) / 2)
    assert spread == pytest.approx(0.0)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.balance_reading(records[:-2], values, code, balances)


def test_read_wave_refuses_a_missing_vint_column_or_garbled_numbers(tmp_path):
    names = ["time"] + pd_lock.WAVE_NAMES
    rows = [" ".join(f"{k * 1e-12 + i:.3e}" for i in range(len(names))) for k in range(3)]
    good = tmp_path / "good.txt"
    good.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    assert set(pd_lock.read_wave(good)) == set(names)
    missing = tmp_path / "missing.txt"
    missing.write_text(" ".join(n for n in names if n != "v(vint)") + "\n"
                       + "\n".join(r.rsplit(" ", 2)[0] + " " + r.rsplit(" ", 1)[1] for r in rows) + "\n")
    with pytest.raises(pd_lock.BenchError, match="vint"):
        pd_lock.read_wave(missing)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" ".join(names) + "\n" + rows[0] + "\n" + rows[1].replace("e", "x", 1) + "\n")
    with pytest.raises(pd_lock.BenchError):
        pd_lock.read_wave(garbled)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.read_wave(tmp_path / "absent.txt")


# deck and instances

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run", "SIGNOFF_VDD": "1.14"}


def test_deck_fills_every_field_and_holds_the_lane_blocks():
    events, _, stop = pd_lock.layout("lock", 0.5, 0.0)
    text = pd_lock.deck(ENV, "lock", events, stop)
    assert text.splitlines()[1:3] == [".include header.spice", ".include cells.spice"]
    assert set(re.findall(r"\{[a-z_]+\}", text)) == {"{vdd}"}
    for instance in ("pd_core", "pd_timer", "sampler", "rx_vref", "rx_amp", "dsk_delay", "vdata datasrc",
                     "run.txt", "xmatch vdd 0 pd_amp 0 0 0 0 vdd d datab dsk_delay",
                     "xamp vdd 0 dq vref pd_amp rx_amp", "xtrim vdd 0 clkin p0 p1 p2 p3 p4 clk clkb dsk_delay"):
        assert instance in text
    release = pd_lock.hold_release_time()
    assert f"vhold holdsrc 0 pwl(0 1.14 {release:.6e} 1.14" in text
    assert "let stage = 0" in text
    events, _, stop = pd_lock.layout("coarse")
    coarse = pd_lock.deck(ENV, "coarse", events, stop)
    assert "vhold holdsrc 0 0" in coarse and "let stage = 3" in coarse


def test_hold_falls_between_the_admit_window_and_edge_15():
    release = pd_lock.hold_release_time()
    start = pd_lock.BURST_START + 16 * pd_lock.TRIM_WORDS * UI
    assert start + (pd_lock.ADMITTED[-1] + 1) * UI < release < start + 14.5 * UI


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


# lock figures from the fit

def detector_words(noise=0.05e-3, counts=(1, 1, 0, 1, 2, 1, 0, 3, 1, 2, 1, 1), seed=4):
    """Words of a detector with rising zero +12 ps and falling zero -8 ps at 0.5 mV/ps each, no
    pedestal and a carry of 0.3."""
    rng = np.random.default_rng(seed)
    words, previous = [], 0.0
    for index, count in enumerate(counts):
        rising = [bool((index + k) % 2) for k in range(count)]
        phases = [rng.uniform(-25, 25) * PS for _ in rising]
        reading = sum(0.5e-3 / PS * (p - (12 * PS if r else -8 * PS)) for p, r in zip(phases, rising))
        reading += 0.3 * previous + rng.normal(0, noise)
        words.append({"reading": reading, "previous": previous, "phases": phases, "rising": rising})
        previous = reading
    return words


def test_lock_figures_from_a_known_detector():
    words = detector_words()
    latch = [int(word["reading"] > 0) for word in words]
    figures, problems = pd_lock.lock_figures(words, latch, 0.25e-3)
    assert problems == []
    assert figures["error_rise_ps"] == pytest.approx(12, abs=1)
    assert figures["error_fall_ps"] == pytest.approx(-8, abs=1)
    assert figures["lock_ps"] == pytest.approx(2, abs=1)
    assert figures["carry_pct"] == pytest.approx(30, abs=2)
    ends = [figures[f"{name}_ps"] + sign * figures[f"{name}_uncertainty_ps"]
            for name in ("error_rise", "error_fall", "lock") for sign in (-1, 1)]
    assert figures["error_ps"] == pytest.approx(max(ends, key=abs))
    assert figures["error_ps"] > 12
    assert figures["lock_uncertainty_ps"] == max(figures[f"{name}_uncertainty_ps"]
                                                 for name in ("error_rise", "error_fall", "lock"))


def test_lock_figures_list_a_contradicting_decision_and_a_large_residual():
    words = detector_words()
    latch = [int(word["reading"] > 0) for word in words]
    index = int(np.argmax([abs(word["reading"]) for word in words]))
    latch[index] = 1 - latch[index]
    _, problems = pd_lock.lock_figures(words, latch, 0.25e-3)
    assert len(problems) == 1 and "against" in problems[0]
    noisy = detector_words(noise=4e-3)
    _, problems = pd_lock.lock_figures(noisy, [int(word["reading"] > 0) for word in noisy], 0.25e-3)
    assert any("residual" in problem for problem in problems)


def test_lock_figures_refuse_too_few_words_or_a_falling_slope():
    words = detector_words()[:8]
    with pytest.raises(pd_lock.BenchError, match="no lock"):
        pd_lock.lock_figures(words, [int(word["reading"] > 0) for word in words], 0.25e-3)
    words = detector_words()
    for word in words:
        word["phases"] = [-phase for phase in word["phases"]]
    with pytest.raises(pd_lock.BenchError, match="no lock"):
        pd_lock.lock_figures(words, [int(word["reading"] > 0) for word in words], 0.25e-3)


# trim run figures

def test_trim_step_is_the_far_end_of_the_two_balances_in_both_orders():
    low, high = (-1.5e-3, -1.0e-3), (1.0e-3, 1.5e-3)
    for balances in ({40: low, 41: high}, {40: high, 41: low}):
        step, resolution = pd_lock.trim_step(balances)
        assert step == pytest.approx(3.0e-3)
        assert resolution == pytest.approx(0.5e-3)


def test_trim_step_refuses_one_code_or_a_balance_beyond_the_span():
    with pytest.raises(pd_lock.BenchError):
        pd_lock.trim_step({40: (-1e-3, -0.5e-3)})
    span = pd_lock.OFFSET_SPAN
    with pytest.raises(pd_lock.BenchError, match="beyond"):
        pd_lock.trim_step({40: (-1e-3, -0.5e-3), 41: (span - 0.5e-3, span)})


def ramp_wave(t, start, slope, level=0.6, before=0.0):
    """VINT flat at level (VREFPD at 0.6 V) until start, then moving at slope (V/s)."""
    vint = level + before + np.where(t > start, slope * (t - start), 0.0)
    return {"time": t, "v(vint)": vint, "v(vrefpd)": np.full_like(t, 0.6)}


@pytest.mark.parametrize("slope", [0.6e9, -0.1e9])
def test_p1_onset_finds_where_vint_starts_to_move_either_way(slope):
    t = np.arange(0.0, 5e-9, 5e-12)
    wave = ramp_wave(t, 2.437e-9, slope, before=-3e-3)
    assert pd_lock.p1_onset(wave, 2.0e-9) == pytest.approx(2.437e-9, abs=2e-12)


def test_p1_onset_refuses_a_vint_that_never_moves():
    t = np.arange(0.0, 5e-9, 5e-12)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.p1_onset(ramp_wave(t, 4.5e-9, 0.6e9), 2.0e-9)


def test_tail_move_reads_the_last_half_ui_before_the_reading():
    t = np.arange(0.0, 5e-9, 2e-12)
    compare = 4e-9
    read = compare - pd_lock.READ_BEFORE_COMPARE
    wave = ramp_wave(t, read - pd_lock.TAIL_SPAN, 2e6)
    assert pd_lock.tail_move(wave, compare) == pytest.approx(2e6 * pd_lock.TAIL_SPAN, rel=1e-2)
    late = ramp_wave(t, read - pd_lock.TAIL_SPAN / 2, 2e6)
    assert pd_lock.tail_move(late, compare) == pytest.approx(2e6 * pd_lock.TAIL_SPAN / 2, rel=1e-2)
    assert pd_lock.tail_move(ramp_wave(t, read + 10e-12, 2e6), compare) == pytest.approx(0.0)


def gates(t, offs_n, offs_p, ramp=40e-12):
    """reset_p high, falling at offs_n, and reset_n low, rising at offs_p, each back at the next start."""
    nmos = np.full_like(t, VDD)
    pmos = np.zeros_like(t)
    for off in offs_n:
        nmos = np.minimum(nmos, np.clip(VDD * (0.5 - (t - off) / ramp), 0.0, VDD) + VDD * (t > off + 2e-9))
    for off in offs_p:
        pmos = np.maximum(pmos, np.clip(VDD * (0.5 + (t - off) / ramp), 0.0, VDD) * (t < off + 2e-9))
    return nmos, pmos


def test_reset_releases_take_the_later_gate_in_both_orders():
    t = np.arange(0.0, 12e-9, 1e-12)
    compares = [1e-9, 5e-9, 9e-9]
    # the pmos gate later after the first compare, the nmos gate later after the second
    nmos, pmos = gates(t, [1.9e-9, 6.0e-9], [2.0e-9, 5.95e-9])
    wave = {"time": t, "v(xcore.reset_p)": nmos, "v(xcore.reset_n)": pmos}
    delays, times = pd_lock.reset_releases(wave, VDD, compares)
    off = 0.4 * 40e-12
    assert delays == pytest.approx([1.0e-9 + off, 1.0e-9 + off], abs=1e-12)
    assert times == pytest.approx([2.0e-9 + off, 6.0e-9 + off], abs=1e-12)


def test_reset_releases_refuse_a_gate_that_never_turns_off():
    t = np.arange(0.0, 12e-9, 1e-12)
    nmos, pmos = gates(t, [1.9e-9], [2.0e-9, 5.95e-9])
    wave = {"time": t, "v(xcore.reset_p)": nmos, "v(xcore.reset_n)": pmos}
    with pytest.raises(pd_lock.BenchError):
        pd_lock.reset_releases(wave, VDD, [1e-9, 5e-9, 9e-9])


def test_fine_points_place_breakpoints_over_every_window():
    stop = pd_lock.BURST_START + 40 * UI
    extra = [(20e-9, 20.5e-9)]
    points = np.array(pd_lock.fine_points(stop, extra))
    times = points[1:, 0]
    assert np.all(np.diff(times) > 0)
    assert np.max(np.diff(times[(times > 20e-9) & (times < 20.5e-9)])) <= pd_lock.FINE_STEP * 1.001
    for word in (0, 1):
        edge = pd_lock.BURST_START + (16 * word + 14) * UI
        inside = times[(times >= edge + pd_lock.FINE_WINDOW[0]) & (times < edge + pd_lock.FINE_WINDOW[1])]
        assert inside.size == pytest.approx((pd_lock.FINE_WINDOW[1] - pd_lock.FINE_WINDOW[0]) / pd_lock.FINE_STEP, abs=1)
    assert set(np.round(points[1:, 1] * 1e3)) == {0.0, 1.0}


def test_step_near_reads_the_widest_sample_spacing_and_refuses_an_empty_stretch():
    t = np.concatenate((np.arange(0.0, 1e-9, 10e-12), np.arange(1e-9, 2e-9, 40e-12)))
    assert pd_lock.step_near(t, [0.5e-9]) == pytest.approx(10e-12)
    assert pd_lock.step_near(t, [0.5e-9, 1.5e-9]) == pytest.approx(40e-12)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.step_near(t, [5e-9])


def enable_wave(t, enable_at, pulses_a, pulses_b):
    def steps(times):
        level = np.zeros_like(t)
        for on, off in times:
            level[(t >= on) & (t < off)] = VDD
        return level
    return {"time": t, "v(xcore.enable_late)": steps([(enable_at, t[-1] + 1)]),
            "v(xcore.pulse1a)": steps(pulses_a), "v(xcore.pulse1b)": steps(pulses_b)}


def test_enable_lead_is_the_first_pulse_less_the_enable_either_replica():
    t = np.arange(0.0, 10e-9, 1e-12)
    for a, b in (([(2.5e-9, 2.9e-9)], [(2.6e-9, 2.9e-9)]), ([(2.6e-9, 2.9e-9)], [(2.5e-9, 2.9e-9)])):
        assert pd_lock.enable_lead(enable_wave(t, 2.4e-9, a, b), VDD, 2.0e-9) == pytest.approx(100e-12, abs=2e-12)
    late = enable_wave(t, 2.58e-9, [(2.5e-9, 2.9e-9)], [])
    assert pd_lock.enable_lead(late, VDD, 2.0e-9) == pytest.approx(-80e-12, abs=2e-12)


def test_enable_lead_refuses_a_missing_pulse_or_enable():
    t = np.arange(0.0, 10e-9, 1e-12)
    with pytest.raises(pd_lock.BenchError):
        pd_lock.enable_lead(enable_wave(t, 2.4e-9, [], []), VDD, 2.0e-9)
    never = enable_wave(t, 2.4e-9, [(2.5e-9, 2.9e-9)], [])
    never["v(xcore.enable_late)"][:] = 0.0
    with pytest.raises(pd_lock.BenchError):
        pd_lock.enable_lead(never, VDD, 2.0e-9)
