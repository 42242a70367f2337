#!/usr/bin/env python3
"""Phase-detector lock with its comparator trimmed in place, or the trim and its residual alone."""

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

from model import characterise, measure, prbs, settle, spice  # noqa: E402

TEMPLATE = ROOT / "benches" / "pd_lock.sp"

UI = 625e-12
DATA_EDGE = 50e-12
CLOCK_EDGE = 40e-12
GATE_OPEN = 1e-9
BURST_START = 2e-9

# the trim reads PRBS7 bursts, as training does
TRIM_STATE = 0x7F
SEARCH_STEPS = 5
OFFSET_STEPS = 3
OFFSET_SPAN = 4e-3

# lock words after the trim, phases spread over +-PHASE_SPAN_PS, denser near zero
LOCK_WORDS = {0.05: 15, 0.1: 10, 0.2: 10, 0.35: 10, 0.5: 8}
PHASE_SPAN_PS = 72.0
PHASE_LINEAR = 0.4
LOCK_SEED = 5
READ_AFTER_COMPARE = 6 * UI
MIN_LOCK_WORDS = 4

TSTEP = "20p"
TMAX = "50p"

RECORD = re.compile(r"^pd_lock record (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
TRIM_RESULT = re.compile(r"^pd_lock trim (\S+)\s*$")
RESIDUAL_RESULT = re.compile(r"^pd_lock residual (\S+) (\S+)\s*$")


class BenchError(RuntimeError):
    pass


# stimulus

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


def pattern(words, density, seed, word_ui=16):
    """Data levels, one a UI from boundary 0 of word 0, with exactly density transitions a bit.

    The line idles low before the first boundary. Transitions sit at boundaries drawn without
    replacement by a seeded generator, so rising and falling ones alternate.
    """
    bits = words * word_ui
    count = density * bits
    if abs(count - round(count)) > 1e-9:
        raise BenchError(f"density {density} gives {count:g} transitions over {bits} bits, not a whole number")
    count = int(round(count))
    if count < 2:
        raise BenchError(f"density {density} over {bits} bits gives fewer than two transitions")
    chosen = np.zeros(bits, dtype=bool)
    chosen[np.random.default_rng(seed).choice(bits, size=count, replace=False)] = True
    return (np.cumsum(chosen) % 2).astype(np.uint8)


def transitions(levels, lead=0):
    """(boundary, rising) of every change of level, boundary k being the start of slot k."""
    levels = np.asarray(levels, dtype=np.uint8)
    before = np.concatenate(([lead], levels[:-1]))
    where = np.nonzero(levels != before)[0]
    return [(int(k), bool(levels[k])) for k in where]


def admitted(levels, logic, lead=0):
    """Per word, the (boundary in the word, rising) transitions that the detector admits."""
    word_ui = logic["WORD_UI"]
    if len(levels) % word_ui:
        raise BenchError(f"{len(levels)} slots are not whole words of {word_ui}")
    words = [[] for _ in range(len(levels) // word_ui)]
    for boundary, rising in transitions(levels, lead):
        word, k = divmod(boundary, word_ui)
        if logic["ADMIT_FIRST"] <= k <= logic["ADMIT_LAST"]:
            words[word].append((k, rising))
    return words


def phase_schedule(counts, min_trans, span_ps=PHASE_SPAN_PS, linear=PHASE_LINEAR):
    """Clock phase of each lock word (ps, positive late), stepped over the informative words.

    The informative words (at least min_trans admitted transitions) take levels from -span to
    +span, closer together near zero, in a triangle: every other level going up, the rest coming
    down. A word that does not count takes the phase of the next one that does, so the phase moves
    only between informative words.
    """
    informative = [w for w, count in enumerate(counts) if count >= min_trans]
    if len(informative) < 2:
        raise BenchError(f"{len(informative)} informative words, too few to step the phase")
    u = np.linspace(-1.0, 1.0, len(informative))
    levels = span_ps * (linear * u + (1 - linear) * u * np.abs(u))
    order = list(range(0, len(levels), 2)) + list(range(len(levels) - 1 - (len(levels) % 2 == 1), 0, -2))
    if sorted(order) != list(range(len(levels))):
        raise BenchError("phase order does not visit every level once")
    phases = np.empty(len(counts))
    for word, level in zip(informative, order):
        phases[word] = levels[level]
    following = None
    for word in range(len(counts) - 1, -1, -1):
        if word in informative:
            following = phases[word]
        elif following is not None:
            phases[word] = following
    last = phases[informative[-1]]
    phases[informative[-1] + 1:] = last
    return phases


def edge_points(levels, slot_start, phases_s, word_ui, v_high, edge, t_end, lead=0):
    """Ramps of the data source. Slot k starts at slot_start + k UI less its word's phase."""
    ramp = edge / 0.8
    level = lead * v_high
    points = [(0.0, level)]
    for boundary, rising in transitions(levels, lead):
        centre = slot_start + boundary * UI - phases_s[boundary // word_ui]
        new = v_high if rising else 0.0
        points += [(centre - ramp / 2, level), (centre + ramp / 2, new)]
        level = new
    points += [(t_end, level), (t_end + UI, level)]
    points = np.array(points)
    if np.any(np.diff(points[:, 0]) <= 0):
        raise BenchError("data points out of order")
    return points


def clock_source(name, node, start, v_high, edge, invert=False):
    """A half-rate clock from start, rising on even edges, static before start."""
    ramp = edge / 0.8
    low, high = (v_high, 0.0) if invert else (0.0, v_high)
    return (f"{name} {node} 0 pulse({low:.6g} {high:.6g} {start - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} "
            f"{UI - ramp:.6e} {2 * UI:.6e})")


# search records

def parse_log(log):
    """Word records, the trim code and the residual interval (None where none was found) that the deck echoed."""
    records = []
    trim = residual = None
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
            if late not in (0, 1) or code != int(code) or not 0 <= code <= 31 or stage not in (0, 1, 2, 3):
                raise BenchError(f"garbled record: {line!r}")
            records.append({"word": int(word), "time": now, "stage": int(stage), "code": int(code),
                            "offset": offset, "late": int(late)})
            continue
        try:
            match = TRIM_RESULT.match(line)
            if match:
                trim = int(float(match.group(1)))
                continue
            match = RESIDUAL_RESULT.match(line)
            if match:
                residual = (float(match.group(1)), float(match.group(2)))
        except ValueError:
            raise BenchError(f"garbled result: {line!r}") from None
    if not records:
        raise BenchError("the deck echoed no word records")
    if trim is None:
        raise BenchError("the deck echoed no trim code")
    words = [record["word"] for record in records]
    if words != list(range(1, len(records) + 1)):
        raise BenchError("word records are not numbered 1, 2, 3 and so on")
    return records, trim, residual


def balance(decide, code, steps=None, low=-OFFSET_SPAN, high=OFFSET_SPAN):
    """Interval (V) that holds the code's balance, by bisection of the bench offset from 0 V.

    decide(code, offset) gives one word's decision (1 late), and a late decision puts the balance
    below the offset.
    """
    steps = steps or OFFSET_STEPS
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


def trim_search(decide, confirm=True, steps=None):
    """The logic's in-place trim: successive approximation from 16, then one neighbour.

    Every word runs at a code and a bench offset, and decide(code, offset) gives its decision (1
    late). The successive approximation takes one word a bit at 0 V, and a late decision keeps the
    bit, because the comparator's offset rises with code. The resulting code is bisected for its
    balance, and one word of its neighbour, on the side that the balance points to, runs at the
    centre's distance from 0 V on the far side. The neighbour is kept only if that word shows its
    balance strictly nearer 0 V, and with confirm it is then bisected too. Returns the code, its
    balance interval (None for a kept neighbour without confirm), the (code, offset, decision) of
    every word in order, and whether the search ended at code 0 or 31 with its balance beyond the
    span.
    """
    steps = steps or OFFSET_STEPS
    history = []

    def word(code, offset):
        late = int(decide(code, offset))
        history.append((code, offset, late))
        return late

    code, bit = 16, 16
    while bit >= 1:
        if not word(code, 0.0):
            code -= bit
        bit //= 2
        if bit:
            code += bit

    centre = code
    centre_balance = balance(word, centre, steps)
    upward = centre_balance[1] <= 0
    neighbour = min(centre + 1, 31) if upward else max(centre - 1, 0)
    test = -sum(centre_balance) / 2
    if distance(centre_balance) >= 1.0:
        test = OFFSET_SPAN if upward else -OFFSET_SPAN
    late = word(neighbour, test)
    if neighbour != centre and late == int(upward):
        interval = balance(word, neighbour, steps) if confirm else None
        return neighbour, interval, history, False
    out_of_range = distance(centre_balance) >= 1.0 and centre in (0, 31)
    return centre, centre_balance, history, out_of_range


def trim_words(confirm=False):
    """Words of the trim, with the neighbour's bisection where confirm asks for it."""
    return SEARCH_STEPS + OFFSET_STEPS + 1 + (OFFSET_STEPS if confirm else 0)


def replay_trim(records, confirm):
    """Checks the deck's trim records against trim_search and returns its code and balance."""
    queue = list(records)

    def decide(code, offset):
        if not queue:
            raise BenchError("the trim records end before the search does")
        record = queue.pop(0)
        if record["code"] != code:
            raise BenchError(f"word {record['word']} ran at code {record['code']} where the search asks {code}")
        if abs(record["offset"] - offset) > 1e-6 * OFFSET_SPAN:
            raise BenchError(f"word {record['word']} at offset {record['offset']:g} where the search asks {offset:g}")
        return record["late"]

    code, interval, _, out_of_range = trim_search(decide, confirm)
    if queue:
        raise BenchError(f"{len(queue)} trim records after the search's last word")
    if out_of_range:
        raise BenchError(f"trim ends at code {code} with its balance beyond +-{OFFSET_SPAN * 1e3:g} mV")
    if interval is not None and distance(interval) >= 1.0:
        raise BenchError(f"residual at code {code} outside +-{OFFSET_SPAN * 1e3:g} mV")
    return code, interval


# reading the lock run

def word_records(wave, vdd, slot_start, levels, phases_s, logic, lead=0):
    """Per word: its decision and the measured phase (s) and sense of each admitted transition.

    A transition's phase is its next CLK or CLKB rise at pd_core's pins less its crossing at the D
    pin and half a UI, so it is positive when the clock is late of the eye centre.
    """
    t = wave["time"]
    half = vdd / 2
    word_ui = logic["WORD_UI"]
    words = len(levels) // word_ui

    # every transition placed must cross once at the D pin, and nothing else may
    expected = transitions(levels, lead)
    crossings = measure.crossings(t, wave["v(d)"], half, "both")
    crossings = crossings[crossings > slot_start - UI]
    if len(crossings) != len(expected):
        raise BenchError(f"{len(crossings)} data crossings at the D pin for {len(expected)} transitions")
    sampling = np.sort(np.concatenate([measure.crossings(t, wave["v(clk)"], half, "rise"),
                                       measure.crossings(t, wave["v(clkb)"], half, "rise")]))
    compares = measure.crossings(t, wave["v(cmp)"], half, "rise")
    if len(compares) != words:
        raise BenchError(f"{len(compares)} compare strobes for {words} words")

    result = []
    for word in range(words):
        t_compare = compares[word]
        nominal = slot_start + (word * word_ui + 14.5) * UI
        if not nominal < t_compare < nominal + UI:
            raise BenchError(f"word {word}: compare at {t_compare * 1e9:.3f} ns, expected just after {nominal * 1e9:.3f} ns")
        t_read = t_compare + READ_AFTER_COMPARE
        if t_read > t[-1]:
            raise BenchError(f"word {word}: the run ends before its decision is read")
        late = int(measure.levels_at(t, wave["v(dec)"], [t_read], half)[0])
        result.append({"word": word, "late": late, "phases": [], "rising": []})

    for (boundary, rising), crossing in zip(expected, crossings):
        word, k = divmod(boundary, word_ui)
        placed = slot_start + boundary * UI - phases_s[word]
        if not placed < crossing < placed + UI / 2:
            raise BenchError(f"boundary {boundary}: crossing at {crossing * 1e9:.3f} ns, placed at {placed * 1e9:.3f} ns")
        if bool(np.interp(crossing + UI / 4, t, wave["v(d)"]) > half) != rising:
            raise BenchError(f"boundary {boundary}: crossing of the wrong sense")
        if not logic["ADMIT_FIRST"] <= k <= logic["ADMIT_LAST"]:
            continue
        edge = sampling[sampling > crossing]
        if edge.size == 0:
            raise BenchError(f"boundary {boundary}: no sampling edge after it")
        result[word]["phases"].append(edge[0] - crossing - UI / 2)
        result[word]["rising"].append(rising)
    return result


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


def lock_of(records, min_trans, sense=None):
    """Lock (s) over the words that count, or those whose admitted transitions all have one sense."""
    phases, decisions = [], []
    for record in records:
        if len(record["phases"]) < min_trans or not record["phases"]:
            continue
        if sense is not None and any(rising != sense for rising in record["rising"]):
            continue
        phases.append(float(np.mean(record["phases"])))
        decisions.append(record["late"])
    return lock_point(phases, decisions)


# ngspice

def run_ngspice(folder, text):
    log, code, spent = spice.run(folder, text, "pd_lock")

    # every pause of the trim prints 'doAnalyses: pause requested', and a pause that lands on a
    # step still iterating prints 'too many iterations' as well; resume retries that step, and the
    # records are checked against the script's own replay, so neither is a failure
    spice.check(log, code, folder, BenchError,
                allowed=("pause requested", "Too many iterations without convergence"))
    return log, spent


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def trim_read_time(word_ui, confirm=False):
    """The read of the last trim word's decision, 4 UI into the word after it."""
    return BURST_START + (word_ui * (trim_words(confirm) + 1) + 4) * UI


def hold_release_time(word_ui):
    """HOLD falls 12 UI into the last trim word, between its admit window and edge 15."""
    return BURST_START + (word_ui * trim_words() + 12) * UI


def first_lock_word():
    return trim_words() + 1


def lock_layout(density, logic, trim_last_level):
    """Levels and phases (s) of the lock words, continuing from the trim data's last level."""
    word_ui = logic["WORD_UI"]
    if density not in LOCK_WORDS:
        raise BenchError(f"no lock run is laid out for density {density}")
    levels = pattern(LOCK_WORDS[density], density, LOCK_SEED, word_ui) ^ np.uint8(trim_last_level)
    counts = [len(found) for found in admitted(levels, logic, lead=trim_last_level)]
    return levels, phase_schedule(counts, logic["MIN_TRANS_RESET"]) * 1e-12


def run_layout(logic, density=None):
    """Data levels and per-word phases (s) of the whole run, and its stop time.

    The trim takes words 1 to trim_words() on PRBS7 data at zero phase. With a density, the lock
    words follow, the first of them taking the trimmed code 4 UI in, long before its compare.
    """
    word_ui = logic["WORD_UI"]
    if density is None:
        levels = prbs.prbs7(word_ui * (trim_words(True) + 1) + 4, TRIM_STATE)
        phases_s = np.zeros(trim_words(True) + 2)
        stop = trim_read_time(word_ui, True) + 0.2 * UI
        return levels, phases_s, stop
    trim_levels = prbs.prbs7(word_ui * first_lock_word(), TRIM_STATE)
    lock_levels, lock_phases = lock_layout(density, logic, int(trim_levels[-1]))
    levels = np.concatenate([trim_levels, lock_levels])
    phases_s = np.concatenate([np.zeros(first_lock_word()), lock_phases])
    words = len(levels) // word_ui
    stop = BURST_START + (word_ui * (words - 1) + 14) * UI + READ_AFTER_COMPARE + UI
    return levels, phases_s, stop


def deck(env, levels, phases_s, stop, lock):
    """The deck of one run: the trim, and the lock words where lock is true."""
    vdd = float(env["SIGNOFF_VDD"])
    logic = settle.logic_parameters()
    word_ui = logic["WORD_UI"]
    slot_start = BURST_START - UI / 2
    data = edge_points(levels, slot_start, phases_s, word_ui, vdd, DATA_EDGE, stop)

    values = {
        "ui": f"{UI:.6e}",
        "tb": f"{BURST_START:.6e}",
        "stop": f"{stop:.6e}",
        "tstep": TSTEP,
        "tmax": TMAX,
        "offset_low": f"{-OFFSET_SPAN:.6e}",
        "offset_high": f"{OFFSET_SPAN:.6e}",
        "offset_steps": str(OFFSET_STEPS),
        "confirm": "0" if lock else "1",
        "lock": "1" if lock else "0",
    }
    body = TEMPLATE.read_text().splitlines()
    text = "\n".join(body[1:])
    for key, value in values.items():
        if "{" + key + "}" not in text:
            raise BenchError(f"the deck template has no field {key}")
        text = text.replace("{" + key + "}", value)

    hold = f"vhold holdsrc 0 {vdd}"
    if lock:
        release = hold_release_time(word_ui)
        hold = f"vhold holdsrc 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 40e-12:.6e} 0)"

    # pwl and pulse sources rather than behavioural ones, because their breakpoints keep the
    # edges at pd_core's pins within about 2 ps, where a 50 ps step without them moved them 13 ps
    stimulus = [
        "* data of the trim and the lock words in one source",
        "vdata datasrc 0 " + prbs.pwl_text(data),
        "* clocks from the burst start, the gate opening before it",
        clock_source("vclk", "clksrc", BURST_START, vdd, CLOCK_EDGE),
        clock_source("vclkb", "clkbsrc", BURST_START, vdd, CLOCK_EDGE, invert=True),
        f"vrstb rstbsrc 0 pwl(0 0 {GATE_OPEN:.6e} 0 {GATE_OPEN + 40e-12:.6e} {vdd})",
        hold,
    ]
    head = [body[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {characterise.kit_cells()}", ""]
    return "\n".join(head + stimulus) + "\n" + text + "\n"


def check_trim(wave, vdd, logic, lock, words):
    """EN stays low through every trim word, and CMP fires once a word up to the last read."""
    t = wave["time"]
    word_ui = logic["WORD_UI"]
    held_until = hold_release_time(word_ui) + 0.1e-9 if lock else t[-1]
    held = (t > GATE_OPEN + 0.5e-9) & (t < held_until)
    if np.max(wave["v(en)"][held]) > vdd / 2:
        raise BenchError("EN rose in a trim word, with HOLD high")
    read = BURST_START + (word_ui * (words + 1) + 4) * UI
    if t[-1] < read:
        raise BenchError(f"the run ends at {t[-1] * 1e9:.3f} ns, before the trim's last read")
    compares = measure.crossings(t, wave["v(cmp)"], vdd / 2, "rise")
    compares = compares[compares < read]
    if len(compares) != words + 1:
        raise BenchError(f"{len(compares)} compare strobes up to the trim's last read, expected {words + 1}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim-only", action="store_true", help="run the in-place trim and residual alone")
    options = parser.parse_args(argv)

    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    logic = settle.logic_parameters()
    min_trans = logic["MIN_TRANS_RESET"]
    folder = Path(env["SIGNOFF_DIR"]) / "pd_lock"

    density = None if options.trim_only else density_of(os.environ.get("SIGNOFF_DENSITY"))
    levels, phases_s, stop = run_layout(logic, density)
    lock = density is not None

    log, _ = run_ngspice(folder, deck(env, levels, phases_s, stop, lock))
    # printed before the figures, so that a run whose lock is not read still shows its cost
    print(f"cpu_s = {spice.process_cpu():.0f}")
    records, deck_code, deck_interval = parse_log(log)
    code, interval = replay_trim(records, not lock)
    if code != deck_code:
        raise BenchError(f"the deck's trim code {deck_code} differs from the search's {code}")
    if (interval is None) != (deck_interval is None):
        raise BenchError("the deck and the search disagree on whether the residual was found")
    if interval is not None and max(abs(a - b) for a, b in zip(interval, deck_interval)) > 1e-6 * OFFSET_SPAN:
        raise BenchError("the deck's residual interval differs from the bisection's")
    if not lock and interval is None:
        raise BenchError("the trim ended without a residual")
    names = ["v(d)", "v(clk)", "v(clkb)", "v(cmp)", "v(dec)", "v(en)"]
    wave = measure.read_wrdata(folder / "run.txt", names)
    check_trim(wave, vdd, logic, lock, len(records))
    # ngspice's total analysis time (elapsed in ngspice 45) runs on from one analysis to the next, so the last one is the run's
    analysis = max(float(value) for value in spice.ANALYSIS_TIME.findall(log))

    if lock:
        records_run = word_records(wave, vdd, BURST_START - UI / 2, levels, phases_s, logic)
        records_lock = records_run[first_lock_word():]
        error, (below, above), wrong = lock_of(records_lock, min_trans)
        counted = sum(1 for record in records_lock if len(record["phases"]) >= max(min_trans, 1))
        print(f"error_ps = {error * 1e12:.1f}")
        print(f"lock_window_ps = {(above - below) * 1e12:.1f}")
        print(f"lock_wrong_words = {wrong}")
        print(f"words_counted = {counted}")
        for name, sense in (("rise", True), ("fall", False)):
            try:
                value, window, _ = lock_of(records_lock, min_trans, sense)
            except BenchError as problem:
                print(f"lock for {name} transitions alone not read: {problem}")
                continue
            print(f"error_{name}_ps = {value * 1e12:.1f}")
            print(f"lock_window_{name}_ps = {(window[1] - window[0]) * 1e12:.1f}")

    print(f"trim_code = {code}")
    if interval is not None:
        print(f"residual_mv = {sum(interval) / 2 * 1e3:.2f}")
    print(f"analysis_elapsed_s = {analysis:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError, subprocess.CalledProcessError) as problem:
        print(f"pd_lock bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
