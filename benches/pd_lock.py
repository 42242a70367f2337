#!/usr/bin/env python3
"""Phase-detector lock read from the integrator, with its comparator trimmed in place, or the trim,
its residual and the integrator's carry alone."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import characterise, lock_fit, measure, prbs, settle, spice  # noqa: E402
from tb import offset_search  # noqa: E402

TEMPLATE = ROOT / "benches" / "pd_lock.sp"

UI = 625e-12
WORD_UI = 16
GATE_OPEN = 1e-9
BURST_START = 2e-9
CLOCK_EDGE = 40e-12

# DQ0 as the far-end driver leaves it: 400 mV about 0.6 V with 60 ps edges
DATA_LOW = 0.4
DATA_HIGH = 0.8
DATA_EDGE = 60e-12

# the data source leads the clock source by the amplifier's delay, so that phase 0 at the source
# lands near phase 0 at pd_core's pins; the coarse words measure what is left
DATA_LEAD = 120e-12

# trim: the logic's successive approximation, then the centre and its neighbour bisected
TRIM_STATE = 0x7F
TRIM_BITS = 7
TRIM_TOP = 2 ** TRIM_BITS - 1
TRIM_MID = 2 ** (TRIM_BITS - 1)
SEARCH_STEPS = TRIM_BITS
OFFSET_STEPS = 7
OFFSET_SPAN = 8e-3
TRIM_WORDS = SEARCH_STEPS + 2 * OFFSET_STEPS

# whether a late decision asks the logic's search for a lower code, at the documented TRIM_INVERT
LATE_LOWERS = offset_search.Search(detector=True, invert=offset_search.TRIM_INVERT).lowering(1) == 1

LOGIC = settle.logic_parameters()
ADMITTED = range(LOGIC["ADMIT_FIRST"], LOGIC["ADMIT_LAST"] + 1)
LAST_ADMITTED = ADMITTED[-1]

# the coarse words: two at phases COARSE_PHASES about the source's zero, then one empty; four
# transitions 2 to 3 UI apart, the last on the last admitted boundary
COARSE_PHASES = (-30e-12, 30e-12)
COARSE_BOUNDARIES = (LAST_ADMITTED - 7, LAST_ADMITTED - 5, LAST_ADMITTED - 2, LAST_ADMITTED)
SHIFT_LIMIT = 0.35 * UI

# lock words: transitions a word, and the phases (ps) that each sense steps through about the
# coarse lock
LOCK_COUNTS = {
    0.05: (1, 1, 0, 1, 1, 1, 0, 1, 1, 1),
    0.1: (2, 1, 2, 0, 2, 2, 1, 2, 2, 2),
    0.2: (4, 3, 4, 0, 4, 4, 3, 4, 3, 3),
    0.35: (6, 5, 6, 0, 7, 6, 7, 6, 7, 6),
    0.5: (9, 8, 9, 0, 10, 9, 8, 9, 9, 9),
}
RISE_PHASES_PS = (-24, 8, -8, 24, 16, -16, 0, 24, -24, 8)
FALL_PHASES_PS = (16, -24, 24, -8, -16, 8, 24, -24, 0, -8)
# words of the trim run after the trim: two empty, one rising and one falling transition alone at
# the last admitted boundary, one with a large phase charge and an empty one; the charge word sits
# about 100 ps late of the zero at every corner (-100 to +50 ps at the source), later than any
# phase that the loop holds, and its first transition at boundary 0 meets the reset's release
TAIL_PHASE = 0.0
CARRY_PHASE = 150e-12
CARRY_BOUNDARIES = (0, 2, 4, 6, 8)
MIN_CARRY_CHARGE = 20e-3
TRIM_RUN_COUNTS = [0, 0, 1, 1, len(CARRY_BOUNDARIES), 0]

# tail: VINT's move over the last half UI before the reading; release: both reset switch gates
# past 10% of their swing, the NMOS gate falling and the PMOS gate rising
TAIL_SPAN = 0.5 * UI
GATE_OFF = 0.1
P1_ONSET = (1e-3, 3e-3)

READ_BEFORE_COMPARE = 60e-12
READ_AFTER_COMPARE = 1.5 * UI

# 2 mV of fit residual is worth 4 ps of lock with one transition, the comparator's own allowance
RESIDUAL_LIMIT = 2e-3
MIN_LOCK_WORDS = 4

TSTEP = "20p"
TMAX = "50p"

# the reset switch's turn-off sets the next word's pedestal, which the 50 ps step misplaces by up
# to 7 mV from word to word, so a breakpoint every FINE_STEP holds the step short over the
# turn-off at every corner, FINE_WINDOW after the source's edge 14
FINE_STEP = 20e-12
FINE_WINDOW = (1.2e-9, 2.6e-9)
ONSET_WINDOW = (0.2e-9, 1.8e-9)

RECORD = re.compile(r"^pd_lock record (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
TRIM_RESULT = re.compile(r"^pd_lock trim (\S+)\s*$")
BALANCE_RESULT = re.compile(r"^pd_lock balance (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
ITERATIONS = re.compile(r"Transient iterations\s*=\s*(\d+)")
TIMEPOINTS = re.compile(r"Transient timepoints\s*=\s*(\d+)")


class BenchError(RuntimeError):
    pass


def density_of(text):
    """Transitions per bit from the environment's text; refuses anything but a number in (0, 1]."""
    if text is None or not text.strip():
        raise BenchError("no transition density (SIGNOFF_DENSITY is not set)")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"transition density {text!r} is not a number") from None
    if not math.isfinite(value) or not 0 < value <= 1:
        raise BenchError(f"transition density {text!r} lies outside (0, 1]")
    return value


# stimulus

def transitions(levels, lead=0):
    """(boundary, rising) of every change of level, boundary k being the start of slot k."""
    levels = np.asarray(levels, dtype=np.uint8)
    before = np.concatenate(([lead], levels[:-1]))
    where = np.nonzero(levels != before)[0]
    return [(int(k), bool(levels[k])) for k in where]


def spread_boundaries(count, word):
    """count boundaries spread evenly over a word, as data of that density would hold them.

    A lone transition sits in the middle of the admit window. The first boundary moves by one from
    word to word, so that each sense meets both clock phases over the run.
    """
    if not 0 <= count <= WORD_UI:
        raise BenchError(f"{count} transitions do not fit a word of {WORD_UI} UI")
    if count == 0:
        return []
    if count == 1:
        return [5 + word % 2]
    first = (word % 2 if count < WORD_UI else 0) + (0 if count >= WORD_UI // 2 else 1)
    chosen = [int(first + index * WORD_UI / count) for index in range(count)]
    if len(set(chosen)) < count or chosen[-1] >= WORD_UI:
        raise BenchError(f"{count} transitions do not spread over a word")
    return chosen


def lock_plan(density, lead_level=0):
    """Per lock word, its transitions as (boundary, rising, phase offset in s), the data running
    on from lead_level. Exactly density transitions a bit over the lock words."""
    if density not in LOCK_COUNTS:
        raise BenchError(f"no lock words are laid out for density {density}")
    counts = LOCK_COUNTS[density]
    if abs(sum(counts) - density * WORD_UI * len(counts)) > 1e-9:
        raise BenchError(f"the lock words hold {sum(counts)} transitions, not {density} a bit")
    level = lead_level
    taken = {True: 0, False: 0}
    plan = []
    for word, count in enumerate(counts):
        events = []
        offsets = {}
        for boundary in spread_boundaries(count, word):
            level ^= 1
            rising = bool(level)
            # each sense steps through its own phases, a word at a time
            if rising not in offsets:
                levels = RISE_PHASES_PS if rising else FALL_PHASES_PS
                offsets[rising] = levels[taken[rising] % len(levels)] * 1e-12
                taken[rising] += 1
            events.append((boundary, rising, offsets[rising]))
        plan.append(events)
    return plan


def boundary_time(word, boundary):
    """Source time of boundary k of a pd_timer word at phase 0 at pd_core's pins."""
    return BURST_START + (WORD_UI * word + boundary - 0.5) * UI - DATA_LEAD


def data_points(events, t_end, edge=DATA_EDGE, low=DATA_LOW, high=DATA_HIGH):
    """pwl points of the data source from (time, rising) events, low before the first."""
    ramp = edge / 0.8
    level = low
    points = [(0.0, level)]
    expected = True
    for time, rising in events:
        if bool(rising) != expected:
            raise BenchError("data events do not alternate from a rising one")
        expected = not expected
        new = high if rising else low
        points += [(time - ramp / 2, level), (time + ramp / 2, new)]
        level = new
    points += [(t_end, level), (t_end + UI, level)]
    points = np.array(points)
    if np.any(np.diff(points[:, 0]) <= 0):
        raise BenchError("data points out of order")
    return points


def layout(mode, density=None, shift=0.0):
    """Source events, planned lock transitions and stop time of one ngspice run.

    mode coarse: word 0, two words of four transitions at COARSE_PHASES, an empty word.
    mode lock: word 0, the trim words on PRBS7, the lock words at shift plus their own offsets.
    mode trim: word 0, the trim words, then two empty words, two tail words, a charge word and an
    empty one.
    Returns (events, planned, stop) where planned lists (word, boundary, rising, phase) of the
    transitions that the figures read.
    """
    events, planned = [], []
    level = 0

    def add(word, boundary, rising, phase):
        nonlocal level
        if int(rising) == level:
            raise BenchError(f"word {word} boundary {boundary}: a transition that does not change the level")
        level = int(rising)
        events.append((boundary_time(word, boundary) - phase, rising))

    if mode == "coarse":
        for word, phase in ((1, COARSE_PHASES[0]), (2, COARSE_PHASES[1])):
            for boundary in COARSE_BOUNDARIES:
                add(word, boundary, not level, phase)
                planned.append((word, boundary, bool(level), phase))
        last = 3
        stop = BURST_START + (WORD_UI * last + 16.5) * UI
        return events, planned, stop

    trim_levels = prbs.prbs7(WORD_UI * (TRIM_WORDS + 1), TRIM_STATE)
    # word 0 static, and the last trim word static after its admit window
    trim_levels[WORD_UI * TRIM_WORDS + ADMITTED[-1] + 1:] = trim_levels[WORD_UI * TRIM_WORDS + ADMITTED[-1]]
    trim_levels[:WORD_UI] = 0
    for boundary, rising in transitions(trim_levels):
        word, k = divmod(boundary, WORD_UI)
        add(word, k, rising, 0.0)

    first = TRIM_WORDS + 1
    if mode == "lock":
        plan = lock_plan(density, level)
        for index, word_plan in enumerate(plan):
            for boundary, rising, offset in word_plan:
                add(first + index, boundary, rising, shift + offset)
                planned.append((first + index, boundary, rising, shift + offset))
        last = first + len(plan) - 1
        stop = BURST_START + (WORD_UI * last + 16.5) * UI + READ_AFTER_COMPARE
        return events, planned, stop

    if mode == "trim":
        for tail in (first + 2, first + 3):
            add(tail, LAST_ADMITTED, not level, TAIL_PHASE)
            planned.append((tail, LAST_ADMITTED, bool(level), TAIL_PHASE))
        charge = first + 4
        for boundary in CARRY_BOUNDARIES:
            add(charge, boundary, not level, CARRY_PHASE)
            planned.append((charge, boundary, bool(level), CARRY_PHASE))
        last = first + 5
        stop = BURST_START + (WORD_UI * last + 16.5) * UI
        return events, planned, stop
    raise BenchError(f"unknown run {mode!r}")


def clock_source(name, node, start, v_high, edge):
    """A half-rate clock from start, rising on even edges, static low before start."""
    ramp = edge / 0.8
    return (f"{name} {node} 0 pulse(0 {v_high:.6g} {start - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} "
            f"{UI - ramp:.6e} {2 * UI:.6e})")


def fine_points(stop, extra=()):
    """pwl points of a source that only places breakpoints, FINE_STEP apart over each word's
    FINE_WINDOW and over the extra (start, end) windows."""
    windows = []
    word = 0
    while BURST_START + (WORD_UI * word + 14) * UI + FINE_WINDOW[0] < stop:
        edge = BURST_START + (WORD_UI * word + 14) * UI
        windows.append((edge + FINE_WINDOW[0], edge + FINE_WINDOW[1]))
        word += 1
    windows = sorted(windows + list(extra))
    merged = [list(windows[0])]
    for start, end in windows[1:]:
        if start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    points = [(0.0, 0.0)]
    for start, end in merged:
        times = np.arange(start, min(end, stop), FINE_STEP)
        points += [(time, 1e-3 * (index % 2)) for index, time in enumerate(times)]
    return points


def hold_release_time():
    """HOLD falls 12 UI into the last trim word, between its admit window and edge 15."""
    return BURST_START + (WORD_UI * TRIM_WORDS + 12) * UI


def deck(env, mode, events, stop, extra=()):
    vdd = float(env["SIGNOFF_VDD"])
    values = {
        "ui": f"{UI:.6e}",
        "tb": f"{BURST_START:.6e}",
        "stop": f"{stop:.6e}",
        "tstep": TSTEP,
        "tmax": TMAX,
        "offset_low": f"{-OFFSET_SPAN:.6e}",
        "offset_high": f"{OFFSET_SPAN:.6e}",
        "offset_steps": str(OFFSET_STEPS),
        "first_stage": "3" if mode == "coarse" else "0",
        "late_lowers": str(int(LATE_LOWERS)),
    }
    body = TEMPLATE.read_text().splitlines()
    text = "\n".join(body[1:])
    for key, value in values.items():
        if "{" + key + "}" not in text:
            raise BenchError(f"the deck template has no field {key}")
        text = text.replace("{" + key + "}", value)

    if mode == "coarse":
        hold = "vhold holdsrc 0 0"
    else:
        release = hold_release_time()
        hold = f"vhold holdsrc 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 40e-12:.6e} 0)"

    # pwl and pulse sources rather than behavioural ones, because their breakpoints keep the
    # edges at pd_core's pins within about 2 ps, where a 50 ps step without them moved them 13 ps
    stimulus = [
        "vdata datasrc 0 " + prbs.pwl_text(data_points(events, stop)),
        clock_source("vclk", "clksrc", BURST_START, vdd, CLOCK_EDGE),
        "vfine fine 0 " + prbs.pwl_text(fine_points(stop, extra)),
        "rfine fine 0 1meg",
        f"vrstb rstbsrc 0 pwl(0 0 {GATE_OPEN:.6e} 0 {GATE_OPEN + 40e-12:.6e} {vdd})",
        hold,
    ]
    head = [body[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {characterise.kit_cells()}", ""]
    return "\n".join(head + stimulus) + "\n" + text + "\n"


# trim records

def parse_log(log):
    """Word records, the trim code and the two bisected balances that the deck echoed."""
    records = []
    trim = balances = None
    for line in log.splitlines():
        line = line.strip().strip('"')
        match = RECORD.match(line)
        if match:
            try:
                word, now, stage, code, offset, late = (float(value) for value in match.groups())
            except ValueError:
                raise BenchError(f"garbled record: {line!r}") from None
            if not all(math.isfinite(value) for value in (word, now, stage, code, offset, late)):
                raise BenchError(f"garbled record: {line!r}")
            if late not in (0, 1) or code != int(code) or not 0 <= code <= TRIM_TOP or stage not in (0, 1, 2):
                raise BenchError(f"garbled record: {line!r}")
            records.append({"word": int(word), "time": now, "stage": int(stage), "code": int(code),
                            "offset": offset, "late": int(late)})
            continue
        try:
            match = TRIM_RESULT.match(line)
            if match:
                trim = int(float(match.group(1)))
                continue
            match = BALANCE_RESULT.match(line)
            if match:
                values = [float(value) for value in match.groups()]
                balances = {int(values[0]): (values[1], values[2]), int(values[3]): (values[4], values[5])}
        except ValueError:
            raise BenchError(f"garbled result: {line!r}") from None
    if not records:
        raise BenchError("the deck echoed no word records")
    if trim is None or balances is None:
        raise BenchError("the deck echoed no trim code or balance")
    words = [record["word"] for record in records]
    if words != list(range(1, len(records) + 1)):
        raise BenchError("word records are not numbered 1, 2, 3 and so on")
    return records, trim, balances


def balance(decide, code, steps=OFFSET_STEPS, low=-OFFSET_SPAN, high=OFFSET_SPAN):
    """Interval (V) that holds the code's balance, by bisection of the bench offset from 0 V.

    decide(code, offset) gives one word's decision (1 late), and a late decision puts the balance
    below the offset.
    """
    lo, hi = low, high
    for _ in range(steps):
        offset = (lo + hi) / 2
        if decide(code, offset):
            hi = offset
        else:
            lo = offset
    return lo, hi


def distance(interval, low=-OFFSET_SPAN, high=OFFSET_SPAN):
    """How far a balance lies from 0 V, an interval at either end of the span counting as beyond it."""
    lo, hi = interval
    guard = 1e-6 * (high - low)
    outside = lo <= low + guard or hi >= high - guard
    return abs(lo + hi) / 2 + (1.0 if outside else 0.0)


def trim_search(decide):
    """The in-place trim: the logic's successive approximation from mid-code at the documented
    TRIM_INVERT, then the centre and its neighbour bisected, and the one whose balance lies nearer
    0 V kept (the centre on a tie).

    decide(code, offset) gives one word's decision (1 late), which stands for all the logic's
    decisions at that code. The neighbour lies on the side that the centre's balance points to.
    Returns the code, the balance interval of each code bisected, the (code, offset, decision) of
    every word in order, and whether the search ended at code 0 or TRIM_TOP with its balance
    beyond the span.
    """
    history = []

    def word(code, offset):
        late = int(decide(code, offset))
        history.append((code, offset, late))
        return late

    search = offset_search.Search(detector=True, invert=offset_search.TRIM_INVERT)
    while search.phase == "search":
        search.record(offset_search.DECISIONS * word(search.code, 0.0))

    centre = search.code
    centre_balance = balance(word, centre)
    neighbour = min(centre + 1, TRIM_TOP) if centre_balance[1] <= 0 else max(centre - 1, 0)
    neighbour_balance = balance(word, neighbour)
    balances = {neighbour: neighbour_balance, centre: centre_balance}
    if neighbour != centre and distance(neighbour_balance) < distance(centre_balance):
        chosen = neighbour
    else:
        chosen = centre
    out_of_range = distance(balances[chosen]) >= 1.0 and chosen in (0, TRIM_TOP)
    return chosen, balances, history, out_of_range


def replay_trim(records):
    """Checks the deck's trim records against trim_search and returns its code, its balances and
    whether it ended at a range end with its balance beyond the span."""
    queue = [record for record in records]

    def decide(code, offset):
        if not queue:
            raise BenchError("the trim records end before the search does")
        record = queue.pop(0)
        if record["code"] != code:
            raise BenchError(f"word {record['word']} ran at code {record['code']} where the search asks {code}")
        if abs(record["offset"] - offset) > 1e-6 * OFFSET_SPAN:
            raise BenchError(f"word {record['word']} at offset {record['offset']:g} where the search asks {offset:g}")
        return record["late"]

    code, balances, _, out_of_range = trim_search(decide)
    if queue:
        raise BenchError(f"{len(queue)} trim records after the search's last word")
    if distance(balances[code]) >= 1.0 and not out_of_range:
        raise BenchError(f"residual at code {code} outside +-{OFFSET_SPAN * 1e3:g} mV")
    return code, balances, out_of_range


def check_records(records, deck_code, deck_balances):
    code, balances, out_of_range = replay_trim(records)
    if code != deck_code:
        raise BenchError(f"the deck's trim code {deck_code} differs from the search's {code}")
    if set(balances) != set(deck_balances):
        raise BenchError("the deck and the search bisected different codes")
    for key, interval in balances.items():
        if max(abs(a - b) for a, b in zip(interval, deck_balances[key])) > 1e-6 * OFFSET_SPAN:
            raise BenchError(f"the deck's balance interval at code {key} differs from the bisection's")
    return code, balances, out_of_range


# waveforms

def compares(wave, vdd, words):
    """CMP rise of every word, one a word 16 UI apart, the first one after the first edge 14."""
    found = measure.crossings(wave["time"], wave["v(cmp)"], vdd / 2, "rise")
    if len(found) != words:
        raise BenchError(f"{len(found)} compare strobes for {words} words")
    nominal = BURST_START + 14.5 * UI
    if not nominal < found[0] < nominal + 2 * UI:
        raise BenchError(f"first compare at {found[0] * 1e9:.3f} ns, expected after {nominal * 1e9:.3f} ns within 2 UI")
    spacing = np.diff(found)
    if spacing.size and np.max(np.abs(spacing - WORD_UI * UI)) > 0.2 * UI:
        raise BenchError("compare strobes are not 16 UI apart")
    return found


def readings(wave, times):
    """VINT - VREFPD (V) READ_BEFORE_COMPARE before each compare."""
    t = wave["time"]
    at = np.asarray(times) - READ_BEFORE_COMPARE
    if np.any(at < t[0]) or np.any(at > t[-1]):
        raise BenchError("a reading lies outside the run")
    return np.interp(at, t, wave["v(vint)"]) - np.interp(at, t, wave["v(vrefpd)"])


def decisions(wave, vdd, times):
    """The latch after each compare (1 late), read READ_AFTER_COMPARE later."""
    t = wave["time"]
    at = np.asarray(times) + READ_AFTER_COMPARE
    if np.any(at > t[-1]):
        raise BenchError("the run ends before a decision is read")
    return measure.levels_at(t, wave["v(dec)"], at, vdd / 2).astype(int)


def measured_words(wave, vdd, compare_times, planned, first_word, last_word):
    """Per word from first_word to last_word, the phases (s), senses, clock parities and whether
    admitted of its transitions at pd_core's pins, each matched to a planned one in order.

    Every crossing must follow its source edge by the same delay within a quarter UI, so none is
    lost, added or taken for its neighbour.
    """
    t = wave["time"]
    begin = compare_times[first_word - 1] + UI
    end = compare_times[last_word] + UI
    try:
        rows = measure.detector_phases(t, wave["v(d)"], wave["v(clk)"], wave["v(clkb)"], vdd, UI, begin, end)
    except ValueError as problem:
        raise BenchError(str(problem)) from None
    expected = [entry for entry in planned if first_word <= entry[0] <= last_word]
    if len(rows) != len(expected):
        raise BenchError(f"{len(rows)} data crossings at the D pin for {len(expected)} transitions placed")
    delays = np.array([row[0] - (boundary_time(word, boundary) - phase)
                       for row, (word, boundary, _, phase) in zip(rows, expected)])
    if delays.size and np.max(np.abs(delays - np.median(delays))) > UI / 4:
        raise BenchError("data crossings at the D pin do not follow their source edges")
    result = {word: {"phases": [], "rising": [], "parity": [], "placed": [], "admitted": [], "crossing": []}
              for word in range(first_word, last_word + 1)}
    for (crossing, phase, rising, parity), (word, boundary, placed_rising, placed) in zip(rows, expected):
        if bool(rising) != bool(placed_rising):
            raise BenchError(f"word {word} boundary {boundary}: crossing of the wrong sense")
        record = result[word]
        record["phases"].append(float(phase))
        record["rising"].append(bool(rising))
        record["parity"].append(int(parity))
        record["placed"].append(placed)
        record["admitted"].append(boundary in ADMITTED)
        record["crossing"].append(float(crossing))
    return result


def admitted_only(record):
    """The phases, senses and parities of a word's admitted transitions."""
    keep = record["admitted"]
    return {name: [value for value, flag in zip(record[name], keep) if flag]
            for name in ("phases", "rising", "parity")}


def source_offset(words):
    """Mean phase at the pins less the phase placed at the source (s)."""
    differences = [phase - placed for record in words.values()
                   for phase, placed in zip(record["phases"], record["placed"])]
    if not differences:
        raise BenchError("no transitions to relate the pins to the source")
    return float(np.mean(differences))


# the old estimator, kept for comparison

def lock_point(phases, decisions):
    """Phase at which the decisions balance, with the two word phases that enclose it.

    The lock is taken where a single threshold leaves the fewest words on the wrong side (late
    below it or early above it). Where several thresholds tie, the lock lies midway between the
    word phases just outside the lowest and the highest of them, so decisions that are not
    monotonic in phase widen the window about the lock instead of moving it to one end. The lock
    must lie inside the phases, and decisions that fit better with the sign swapped are refused.
    """
    phases = np.asarray(phases, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if phases.shape != decisions.shape or phases.ndim != 1:
        raise BenchError("phases and decisions must be equal 1-d arrays")
    if phases.size < MIN_LOCK_WORDS:
        raise BenchError(f"{phases.size} words, at least {MIN_LOCK_WORDS} needed for a lock")
    if not np.all(np.isfinite(phases)) or not np.all((decisions == 0) | (decisions == 1)):
        raise BenchError("phases must be finite and decisions 0 or 1")

    if np.all(decisions == decisions[0]):
        raise BenchError("every word decided alike, so the lock lies outside the phases stepped")
    distinct = np.unique(phases)
    cuts = np.concatenate(([-np.inf], (distinct[:-1] + distinct[1:]) / 2, [np.inf]))
    wrong = np.array([np.sum((decisions == 1) & (phases < cut)) + np.sum((decisions == 0) & (phases > cut))
                      for cut in cuts])
    swapped = np.array([np.sum((decisions == 0) & (phases < cut)) + np.sum((decisions == 1) & (phases > cut))
                        for cut in cuts])
    if swapped.min() <= wrong.min():
        raise BenchError("decisions fall with phase as well as or better than they rise, so the sign is swapped")
    best = np.nonzero(wrong == wrong.min())[0]
    if best[0] == 0 or best[-1] == len(cuts) - 1:
        raise BenchError("the lock lies outside the phases stepped")
    below = distinct[best[0] - 1]
    above = distinct[best[-1]]
    return (below + above) / 2, (below, above), int(wrong.min())



# ngspice

def run_ngspice(folder, text, name):
    log, code, spent = spice.run(folder, text, name)

    # every pause of the trim prints 'doAnalyses: pause requested', and a pause that lands on a
    # step still iterating prints 'too many iterations' as well; resume retries that step, and the
    # records are checked against the script's own replay, so neither is a failure
    spice.check(log, code, folder, BenchError,
                allowed=("pause requested", "Too many iterations without convergence"))
    return log, spent


def counts_of(log):
    """Newton iterations and timepoints of the run's transient."""
    iterations = [int(value) for value in ITERATIONS.findall(log)]
    timepoints = [int(value) for value in TIMEPOINTS.findall(log)]
    return (max(iterations) if iterations else 0), (max(timepoints) if timepoints else 0)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


WAVE_NAMES = ["v(d)", "v(clk)", "v(clkb)", "v(cmp)", "v(dec)", "v(en)", "v(vint)", "v(vrefpd)",
              "v(xcore.reset_p)", "v(xcore.reset_n)", "v(xcore.enable_late)", "v(xcore.pulse1a)",
              "v(xcore.pulse1b)"]


def read_wave(path):
    try:
        return measure.read_wrdata(path, WAVE_NAMES)
    except (KeyError, ValueError, OSError) as problem:
        raise BenchError(f"waveforms unreadable: {problem}") from None


def simulate(env, folder, mode, density=None, shift=0.0):
    events, planned, stop = layout(mode, density, shift)

    # the trim run times the sequences after the trim at VINT, so their steps are held short too
    extra = []
    if mode == "trim":
        extra = [(boundary_time(word, boundary) - phase - ONSET_WINDOW[0],
                  boundary_time(word, boundary) - phase + ONSET_WINDOW[1])
                 for word, boundary, _, phase in planned]
    log, spent = run_ngspice(folder, deck(env, mode, events, stop, extra), mode)
    wave = read_wave(folder / "run.txt")
    analysis = max((float(value) for value in spice.ANALYSIS_TIME.findall(log)), default=0.0)
    return log, wave, planned, spent, analysis


def coarse_pass(env, folder, vdd):
    """Mixed zero at pd_core's pins from the coarse words, and the pins' phase less the source's."""
    _, wave, planned, spent, analysis = simulate(env, folder / "coarse", "coarse")
    times = compares(wave, vdd, 4)
    words = measured_words(wave, vdd, times, planned, 1, 3)
    values = readings(wave, times)
    coarse = [{"reading": values[word], "phases": words[word]["phases"]} for word in (1, 2, 3)]
    try:
        zero = lock_fit.coarse_zero(coarse)
    except lock_fit.LockFitError as problem:
        raise BenchError(f"coarse pass: {problem}") from None
    offset = source_offset(words)
    return zero, offset, spent, analysis


def check_hold(wave, vdd, times):
    """EN stays low from the gate opening to the hold release, CMP fires through the trim."""
    t = wave["time"]
    held = (t > GATE_OPEN + 0.5e-9) & (t < hold_release_time() + 0.1e-9)
    if np.max(wave["v(en)"][held]) > vdd / 2:
        raise BenchError("EN rose in a trim word, with HOLD high")
    free = (t > times[TRIM_WORDS + 1] - 14 * UI) & (t < times[TRIM_WORDS + 1])
    if np.max(wave["v(en)"][free]) < vdd / 2:
        raise BenchError("EN stayed low after the hold release")


def balance_reading(records, values, code, balances):
    """The trimmed code's balance in VINT's terms: its bisection words' readings plus the bench
    offset at which its decisions change. Returns the balance (V) and the readings' spread (V)."""
    own = [values[record["word"]] for record in records if record["stage"] in (1, 2) and record["code"] == code]
    if len(own) < OFFSET_STEPS:
        raise BenchError(f"{len(own)} bisection words at code {code}, {OFFSET_STEPS} expected")
    lo, hi = balances[code]
    return float(np.mean(own)) + (lo + hi) / 2, float(np.max(own) - np.min(own))


def lock_run(env, folder, vdd, density):
    zero, offset, coarse_cpu, coarse_analysis = coarse_pass(env, folder, vdd)
    shift = zero - offset
    print(f"coarse_lock_ps = {zero * 1e12:.1f}")
    print(f"coarse_source_offset_ps = {offset * 1e12:.1f}")
    if abs(shift) > SHIFT_LIMIT:
        raise BenchError(f"the coarse lock needs a source shift of {shift * 1e12:.0f} ps, beyond {SHIFT_LIMIT * 1e12:.0f} ps")

    log, wave, planned, main_cpu, main_analysis = simulate(env, folder / "lock", "lock", density, shift)
    print(f"cpu_s = {spice.process_cpu():.0f}")
    print(f"cpu_coarse_s = {coarse_cpu:.0f}")
    print(f"cpu_main_s = {main_cpu:.0f}")
    iterations, timepoints = counts_of(log)
    print(f"iterations = {iterations}")
    print(f"timepoints = {timepoints}")
    print(f"analysis_elapsed_s = {coarse_analysis + main_analysis:.0f}")
    analyse_lock(log, wave, planned, vdd, density)


def analyse_lock(log, wave, planned, vdd, density):
    records, deck_code, deck_balances = parse_log(log)
    if len(records) != TRIM_WORDS:
        raise BenchError(f"{len(records)} trim words, {TRIM_WORDS} expected")
    code, balances, out_of_range = check_records(records, deck_code, deck_balances)
    if out_of_range:
        raise BenchError(f"the trim ends at code {code} with its balance beyond +-{OFFSET_SPAN * 1e3:g} mV")
    lock_words = len(LOCK_COUNTS[density])
    words = 1 + TRIM_WORDS + lock_words
    times = compares(wave, vdd, words)
    check_hold(wave, vdd, times)
    values = readings(wave, times)
    level, spread = balance_reading(records, values, code, balances)
    first = TRIM_WORDS + 1
    measured = measured_words(wave, vdd, times, planned, first, words - 1)
    latch = decisions(wave, vdd, times[first:])

    counted = {word: admitted_only(measured[word]) for word in range(first, words)}
    table = [{"reading": values[word] - level, "previous": values[word - 1] - level,
              "phases": record["phases"], "rising": record["rising"]} for word, record in counted.items()]
    rising = [r for record in counted.values() for r in record["rising"]]
    parity = [p for record in counted.values() for p in record["parity"]]
    print(f"trim_code = {code}")
    print(f"balance_mv = {level * 1e3:.2f}")
    print(f"balance_reading_spread_mv = {spread * 1e3:.2f}")
    print(f"words_counted = {len(table)}")

    # each lock word's move over the last half UI before its reading, which its fit takes as held
    tails = []
    for word, record in counted.items():
        last = max((boundary for entry_word, boundary, _, _ in planned if entry_word == word and boundary in ADMITTED),
                   default=None)
        tails.append(tail_move(wave, times[word]))
        print(f"lock word {word}: last admitted boundary {last}, tail {tails[-1] * 1e3:+.3f} mV")
    print(f"lock_tail_mv = {max(abs(move) for move in tails) * 1e3:.3f}")
    print(f"rising_transitions = {sum(rising)}")
    print(f"falling_transitions = {len(rising) - sum(rising)}")
    print(f"even_edge_transitions = {parity.count(0)}")
    print(f"odd_edge_transitions = {parity.count(1)}")
    if len(set(zip(rising, parity))) < 4:
        raise BenchError("the lock words do not hold both senses on both clock parities")

    # the decision estimator of the earlier bench, printed for comparison and never judged
    informative = [(np.mean(record["phases"]), late) for record, late in zip(counted.values(), latch)
                   if len(record["phases"]) >= max(LOGIC["MIN_TRANS_RESET"], 1)]
    try:
        old, (below, above), wrong_words = lock_point([phase for phase, _ in informative],
                                                      [late for _, late in informative])
        print(f"decision_lock_ps = {old * 1e12:.1f}")
        print(f"decision_lock_window_ps = {(above - below) * 1e12:.1f}")
        print(f"decision_lock_wrong_words = {wrong_words}")
    except BenchError as problem:
        print(f"decision estimator placed no lock: {problem}")

    lo, hi = balances[code]
    figures, problems = lock_figures(table, latch, (hi - lo) / 2)
    for name, value in figures.items():
        print(f"{name} = {value:.{2 if name.endswith('_mv') else 1}f}")
    if problems:
        raise BenchError("; ".join(problems))


def lock_figures(table, latch, balance_step):
    """Figures of the lock words from the fit, and the reasons to fail the run, if any.

    A fit that cannot be made or a slope that is not positive places no lock and raises. A fit
    residual above RESIDUAL_LIMIT, a decision against its word's reading by more than the
    residual, or a lock outside the phases measured is listed.
    """
    try:
        coefficients, covariance, rms, _ = lock_fit.fit(table)
        locks = lock_fit.zeros(coefficients, covariance, balance_step)
        readings_ = [word["reading"] for word in table]
        wrong = lock_fit.decisions_agree(readings_, latch, rms)
        error = lock_fit.far_end([(zero, uncertainty) for zero, uncertainty, _ in locks.values()])
    except lock_fit.LockFitError as problem:
        raise BenchError(f"no lock placed: {problem}") from None

    figures = {"residual_rms_mv": rms * 1e3,
               "carry_pct": coefficients[lock_fit.TERMS.index("carry")] * 100,
               "pedestal_mv": coefficients[lock_fit.TERMS.index("pedestal")] * 1e3}
    for sense, name in (("rise", "error_rise"), ("fall", "error_fall"), ("mixed", "lock")):
        zero, uncertainty, gain = locks[sense]
        figures[f"{name}_ps"] = zero * 1e12
        figures[f"{name}_uncertainty_ps"] = uncertainty * 1e12
        figures[f"gain_{sense}_uv_per_ps"] = gain * 1e-6
    figures["lock_uncertainty_ps"] = max(uncertainty for _, uncertainty, _ in locks.values()) * 1e12
    figures["error_ps"] = error * 1e12

    problems = []
    if rms > RESIDUAL_LIMIT:
        problems.append(f"fit residual {rms * 1e3:.2f} mV rms above the bound of {RESIDUAL_LIMIT * 1e3:.1f} mV")
    if wrong:
        problems.append(f"lock words {wrong} (from 0) decided against their readings")
    phases = [phase for word in table for phase in word["phases"]]
    for sense in ("rise", "fall", "mixed"):
        if not min(phases) <= locks[sense][0] <= max(phases):
            problems.append(f"the {sense} lock {locks[sense][0] * 1e12:.1f} ps lies outside the phases measured")
    return figures, problems


def step_near(t, times, span=50e-12):
    """Largest spacing of the waveform's samples within span of any of times (s)."""
    widest = 0.0
    for at in np.atleast_1d(times):
        inside = np.nonzero((t >= at - span) & (t <= at + span))[0]
        if inside.size < 2:
            raise BenchError(f"the waveform holds too few samples near {at * 1e9:.3f} ns")
        lo, hi = max(inside[0] - 1, 0), min(inside[-1] + 1, t.size - 1)
        widest = max(widest, float(np.max(np.diff(t[lo:hi + 1]))))
    return widest


def reset_releases(wave, vdd, compare_times):
    """Time (s) after each compare but the last at which both reset switch gates are off: the NMOS
    gate below GATE_OFF of VDD and the PMOS gate above 1 - GATE_OFF, the later of the two, with
    the crossing times themselves."""
    t = wave["time"]
    nmos = measure.crossings(t, wave["v(xcore.reset_p)"], GATE_OFF * vdd, "fall")
    pmos = measure.crossings(t, wave["v(xcore.reset_n)"], (1 - GATE_OFF) * vdd, "rise")
    delays, crossings = [], []
    for start, end in zip(compare_times[:-1], compare_times[1:]):
        off_n = nmos[(nmos > start) & (nmos < end)]
        off_p = pmos[(pmos > start) & (pmos < end)]
        if off_n.size != 1 or off_p.size != 1:
            raise BenchError(f"the reset gates after the compare at {start * 1e9:.3f} ns switch "
                             f"{off_n.size} and {off_p.size} times, once each expected")
        later = max(off_n[0], off_p[0])
        delays.append(later - start)
        crossings.append(later)
    return np.array(delays), np.array(crossings)


def p1_onset(wave, crossing, before=100e-12, limit=3 * UI):
    """Time (s) at which a lone transition's sequence first moves VINT: VINT - VREFPD leaves its
    level over the 100 ps before the data crossing by P1_ONSET[0] either way, taken back along its
    move to P1_ONSET[1] to where it started."""
    t = wave["time"]
    v = wave["v(vint)"] - wave["v(vrefpd)"]
    level = float(np.mean(np.interp(np.linspace(crossing - before, crossing, 11), t, v)))
    after = (t > crossing) & (t < crossing + limit)
    move = np.abs(v[after] - level)
    low = measure.crossings(t[after], move, P1_ONSET[0], "rise")
    high = measure.crossings(t[after], move, P1_ONSET[1], "rise")
    if not low.size or not high.size or high[0] <= low[0]:
        raise BenchError(f"VINT does not move within {limit / UI:g} UI of the data crossing at {crossing * 1e9:.3f} ns")
    return low[0] - (high[0] - low[0]) * P1_ONSET[0] / (P1_ONSET[1] - P1_ONSET[0])


def enable_lead(wave, vdd, crossing, limit=2 * UI):
    """Time (s) from pd_core's p1 enable rising to the first p1 pulse of a data crossing rising at the
    enable's gate, both at half VDD; negative where the enable cuts the front of that p1."""
    t = wave["time"]
    pulses = np.concatenate([measure.crossings(t, wave[name], vdd / 2, "rise")
                             for name in ("v(xcore.pulse1a)", "v(xcore.pulse1b)")])
    pulses = np.sort(pulses[(pulses > crossing) & (pulses < crossing + limit)])
    if not pulses.size:
        raise BenchError(f"no p1 pulse within {limit / UI:g} UI of the data crossing at {crossing * 1e9:.3f} ns")
    enables = measure.crossings(t, wave["v(xcore.enable_late)"], vdd / 2, "rise")
    enables = enables[(enables > crossing - 2 * UI) & (enables < pulses[0] + limit)]
    if enables.size != 1:
        raise BenchError(f"{enables.size} rises of the p1 enable about the data crossing at {crossing * 1e9:.3f} ns, one expected")
    return float(pulses[0] - enables[0])


def tail_move(wave, compare_time):
    """VINT - VREFPD's move (V) over the TAIL_SPAN before a word's reading."""
    t = wave["time"]
    v = wave["v(vint)"] - wave["v(vrefpd)"]
    read = compare_time - READ_BEFORE_COMPARE
    return float(np.interp(read, t, v) - np.interp(read - TAIL_SPAN, t, v))


def trim_step(balances, span=OFFSET_SPAN):
    """The largest difference between the balances of the two codes bisected (V), the far end of
    its interval, and the interval's half width. A balance beyond the span places no step."""
    if len(balances) != 2:
        raise BenchError("the trim bisected one code, so no step is placed")
    (lo_a, hi_a), (lo_b, hi_b) = (balances[code] for code in sorted(balances))
    for lo, hi in ((lo_a, hi_a), (lo_b, hi_b)):
        if distance((lo, hi), -span, span) >= 1.0:
            raise BenchError(f"a bisected balance lies beyond +-{span * 1e3:g} mV, so no step is placed")
    far = max(abs(hi_b - lo_a), abs(hi_a - lo_b))
    near = abs((lo_b + hi_b) - (lo_a + hi_a)) / 2
    return far, far - near


def trim_run(env, folder, vdd):
    log, wave, planned, spent, analysis = simulate(env, folder / "trim", "trim")
    print(f"cpu_s = {spice.process_cpu():.0f}")
    iterations, timepoints = counts_of(log)
    print(f"iterations = {iterations}")
    print(f"timepoints = {timepoints}")
    print(f"analysis_elapsed_s = {analysis:.0f}")

    records, deck_code, deck_balances = parse_log(log)
    if len(records) != TRIM_WORDS:
        raise BenchError(f"{len(records)} trim words, {TRIM_WORDS} expected")
    code, balances, out_of_range = check_records(records, deck_code, deck_balances)
    print(f"trim_code = {code}")
    print(f"range_end = {int(out_of_range)}")
    problems = []
    if out_of_range:
        problems.append(f"the trim ends at code {code} with its balance beyond +-{OFFSET_SPAN * 1e3:g} mV, "
                        "so neither its residual nor its step is placed")
    else:
        lo, hi = balances[code]
        print(f"residual_mv = {(lo + hi) / 2 * 1e3:.2f}")
        try:
            step, step_resolution = trim_step(balances)
            print(f"trim_step_mv = {step * 1e3:.2f}")
            print(f"trim_step_resolution_mv = {step_resolution * 1e3:.2f}")
        except BenchError as problem:
            problems.append(str(problem))

    first = TRIM_WORDS + 1
    words = first + len(TRIM_RUN_COUNTS)
    times = compares(wave, vdd, words)
    check_hold(wave, vdd, times)
    measured = measured_words(wave, vdd, times, planned, first, words - 1)
    if [len(measured[word]["phases"]) for word in range(first, words)] != TRIM_RUN_COUNTS:
        raise BenchError("the words after the trim do not hold the transitions placed")
    values = readings(wave, times)

    # held words: the trim words with EN low and the two empty words after them
    held = values[1:first + 2]
    print(f"held_min_mv = {np.min(held) * 1e3:.2f}")
    print(f"held_max_mv = {np.max(held) * 1e3:.2f}")
    print(f"held_spread_mv = {(np.max(held) - np.min(held)) * 1e3:.2f}")

    # tail of the lone transition at the last admitted boundary
    tails = [first + 2, first + 3]
    moves = [tail_move(wave, times[word]) for word in tails]
    for word, move in zip(tails, moves):
        sense = "rise" if measured[word]["rising"][0] else "fall"
        print(f"tail_{sense}_mv = {move * 1e3:.3f}")
        print(f"tail_{sense}_phase_ps = {measured[word]['phases'][0] * 1e12:.1f}")
    print(f"tail_mv = {max(abs(move) for move in moves) * 1e3:.3f}")

    # reset release against boundary 0's p1 at VINT, the p1 arriving as early as the tails' did
    delays, releases = reset_releases(wave, vdd, times)
    print(f"reset_release_ps = {np.max(delays[1:]) * 1e12:.1f}")
    print(f"reset_release_first_word_ps = {delays[0] * 1e12:.1f}")
    onsets = [p1_onset(wave, measured[word]["crossing"][0]) for word in tails]
    latency = min(onset - measured[word]["crossing"][0] for onset, word in zip(onsets, tails))
    charge = first + 4
    boundary_zero = measured[charge]["crossing"][0]
    margin = boundary_zero + latency - releases[charge - 1]
    resolution = step_near(wave["time"], [releases[charge - 1], boundary_zero, *onsets])
    print(f"p1_latency_ps = {latency * 1e12:.1f}")
    print(f"boundary0_phase_ps = {measured[charge]['phases'][0] * 1e12:.1f}")
    print(f"reset_margin_resolution_ps = {resolution * 1e12:.1f}")
    print(f"reset_margin_ps = {(margin - resolution) * 1e12:.1f}")

    # the p1 enable against the same p1 at the enable's gate; a later phase would start it earlier
    lead = enable_lead(wave, vdd, boundary_zero)
    print(f"p1_enable_lead_ps = {lead * 1e12:.1f}")
    print(f"p1_enable_phase_limit_ps = {(measured[charge]['phases'][0] + lead) * 1e12:.1f}")

    pedestal, charged, after = values[first + 1], values[charge], values[charge + 1]
    charge_reading = charged - pedestal
    if abs(charge_reading) < MIN_CARRY_CHARGE:
        raise BenchError(f"the charge word reads {charge_reading * 1e3:.1f} mV over the pedestal, under {MIN_CARRY_CHARGE * 1e3:.0f} mV")
    print(f"carry_pedestal_mv = {pedestal * 1e3:.2f}")
    print(f"carry_charge_mv = {charge_reading * 1e3:.2f}")
    print(f"carry_pct = {(after - pedestal) / charge_reading * 100:.1f}")
    if problems:
        raise BenchError("; ".join(problems))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim-only", action="store_true", help="run the in-place trim, its residual and the carry alone")
    options = parser.parse_args(argv)

    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"]) / "pd_lock"
    if options.trim_only:
        trim_run(env, folder, vdd)
    else:
        lock_run(env, folder, vdd, density_of(os.environ.get("SIGNOFF_DENSITY")))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError, subprocess.CalledProcessError) as problem:
        print(f"pd_lock bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
