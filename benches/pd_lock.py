#!/usr/bin/env python3
"""Phase-detector lock with its comparator trimmed in place, or the trim and its residual alone."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import characterise, measure, prbs, settle  # noqa: E402

TEMPLATE = ROOT / "benches" / "pd_lock.sp"

UI = 625e-12
DATA_EDGE = 50e-12
CLOCK_EDGE = 40e-12
GATE_OPEN = 1e-9
BURST_START = 2e-9

# the trim reads PRBS7 bursts, as training does
TRIM_STATE = 0x7F
# the centre and its neighbour are counted over more words, because two cannot tell which of
# two codes near balance balances better when decisions follow the comparator's earlier ones
SEARCH_WORDS = 2
REFINE_WORDS = 6
SEARCH_STEPS = 5
OFFSET_STEPS = 4
OFFSET_SPAN = 6e-3

# lock run: words 0 to LOCK_WORDS[density], phases spread over +-PHASE_SPAN_PS, denser near zero
LOCK_WORDS = {0.05: 29, 0.1: 19, 0.2: 14, 0.35: 14, 0.5: 14}
PHASE_SPAN_PS = 72.0
PHASE_LINEAR = 0.4
LOCK_SEED = 5
READ_AFTER_COMPARE = 6 * UI
MIN_LOCK_WORDS = 4

TSTEP = "20p"
TMAX = "50p"

NGSPICE_FAILURE = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small)", re.IGNORECASE)
RECORD = re.compile(r"^pd_lock record (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
TRIM_RESULT = re.compile(r"^pd_lock trim (\S+)\s*$")
RESIDUAL_RESULT = re.compile(r"^pd_lock residual (\S+) (\S+)\s*$")
ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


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
    """Clock phase of each word (ps, positive late), stepped over the informative words.

    Word 0 is held in reset and never counts. The informative words (at least min_trans admitted
    transitions) take levels from -span to +span, closer together near zero, in a triangle: every
    other level going up, the rest coming down. A word that does not count takes the phase of the
    next one that does, so the phase moves only between informative words.
    """
    informative = [w for w, count in enumerate(counts) if w > 0 and count >= min_trans]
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
    """Word records, the trim code and the residual interval that the deck echoed."""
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
        match = TRIM_RESULT.match(line)
        if match:
            trim = int(float(match.group(1)))
            continue
        match = RESIDUAL_RESULT.match(line)
        if match:
            residual = (float(match.group(1)), float(match.group(2)))
    if not records:
        raise BenchError("the deck echoed no word records")
    if trim is None or residual is None:
        raise BenchError("the deck echoed no trim code or residual interval")
    words = [record["word"] for record in records]
    if words != list(range(1, len(records) + 1)):
        raise BenchError("word records are not numbered 1, 2, 3 and so on")
    return records, trim, residual


def trim_search(decide, search_words=None, refine_words=None):
    """The logic's in-place trim: successive approximation from 16, then one neighbour.

    decide(code) gives one decision (1 late) a word. A late majority means the comparator's
    threshold lies below the input, and the offset rises with code, so it keeps the bit. Returns
    the code, the (code, decisions) evaluated in order, and whether the search ran out of range
    with one-sided decisions.
    """
    search_words = search_words or SEARCH_WORDS
    refine_words = refine_words or REFINE_WORDS
    history = []

    def evaluate(code, words):
        decisions = [decide(code) for _ in range(words)]
        history.append((code, decisions))
        ones = sum(decisions)
        return 2 * ones > words, abs(2 * ones - words), ones in (0, words)

    code, bit = 16, 16
    while bit >= 1:
        high, _, _ = evaluate(code, search_words)
        if not high:
            code -= bit
        bit //= 2
        if bit:
            code += bit

    high, spread, one_sided = evaluate(code, refine_words)
    centre = code
    moved = False
    if high and code < 31:
        code, moved = code + 1, True
    elif not high and code > 0:
        code, moved = code - 1, True

    _, distance, neighbour_sided = evaluate(code, refine_words)
    keep_centre = moved and distance >= spread
    if keep_centre:
        code = centre
    sided = one_sided if (keep_centre or not moved) else neighbour_sided
    return code, history, sided and code in (0, 31)


def trim_words():
    return SEARCH_STEPS * SEARCH_WORDS + 2 * REFINE_WORDS


def replay_trim(records):
    """Checks the deck's trim records against trim_search and returns its code."""
    trim = [record for record in records if record["stage"] < 3]
    if len(trim) != trim_words():
        raise BenchError(f"{len(trim)} trim records, expected {trim_words()}")
    queue = list(trim)

    def decide(code):
        record = queue.pop(0)
        if record["code"] != code:
            raise BenchError(f"word {record['word']} ran at code {record['code']} where the search asks {code}")
        return record["late"]

    code, _, out_of_range = trim_search(decide)
    if out_of_range:
        raise BenchError(f"trim ends at code {code} with one-sided decisions, out of range")
    return code


def residual_of(records, low=-OFFSET_SPAN, high=OFFSET_SPAN, steps=None):
    """Residual (V) from the offset bisection: the bench offset at which the decisions balance.

    Each record must sit at the middle of the interval left by the ones before it. A late decision
    puts the residual below the offset. The result is the middle of the last interval, which must
    not touch either end of the starting one.
    """
    steps = steps or OFFSET_STEPS
    bisection = [record for record in records if record["stage"] == 3]
    if len(bisection) != steps:
        raise BenchError(f"{len(bisection)} offset records, expected {steps}")
    lo, hi = low, high
    for record in bisection:
        middle = (lo + hi) / 2
        if abs(record["offset"] - middle) > 1e-6 * (high - low):
            raise BenchError(f"word {record['word']} at offset {record['offset']:g} where the bisection asks {middle:g}")
        if record["late"]:
            hi = middle
        else:
            lo = middle
    if lo <= low + 1e-12 or hi >= high - 1e-12:
        raise BenchError(f"residual outside +-{high * 1e3:g} mV")
    return (lo + hi) / 2, (lo, hi)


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
    for record in records[1:]:
        if len(record["phases"]) < min_trans or not record["phases"]:
            continue
        if sense is not None and any(rising != sense for rising in record["rising"]):
            continue
        phases.append(float(np.mean(record["phases"])))
        decisions.append(record["late"])
    return lock_point(phases, decisions)


# ngspice

def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "pd_lock.sp").write_text(text)
    before = cpu_of_children()
    result = subprocess.run(["ngspice", "-b", "pd_lock.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True)
    spent = cpu_of_children() - before
    log = result.stdout + result.stderr
    (folder / "pd_lock.log").write_text(log)

    # every pause of the trim prints 'doAnalyses: pause requested', which is not a failure
    failures = [line for line in log.splitlines()
                if NGSPICE_FAILURE.search(line) and "warning" not in line.lower()]
    if result.returncode != 0 or failures:
        raise BenchError(f"ngspice failed in {folder}: " + "; ".join(failures[:5]))
    return log, spent


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def trim_run_words():
    return trim_words() + OFFSET_STEPS


def deck(env, lock=None):
    """The deck, with the trim run and, given (levels, phases_s, stop), the lock run."""
    vdd = float(env["SIGNOFF_VDD"])
    logic = settle.logic_parameters()
    word_ui = logic["WORD_UI"]
    slot_start = BURST_START - UI / 2

    # the trim run ends at the read of its last word's decision
    run_words = trim_run_words()
    trim_stop = BURST_START + (word_ui * (run_words + 1) + 4.2) * UI
    trim_levels = prbs.prbs7(word_ui * (run_words + 1) + 4, TRIM_STATE)
    trim_data = edge_points(trim_levels, slot_start, np.zeros(run_words + 2), word_ui, vdd, DATA_EDGE, trim_stop)

    lock_data = "vdlock dlock 0 0"
    lock_lines = []
    if lock is not None:
        levels, phases_s, lock_stop = lock
        points = edge_points(levels, slot_start, phases_s, word_ui, vdd, DATA_EDGE, lock_stop)
        # the lock data wait past the trim run, so their breakpoints leave its steps alone and
        # the trim is the same at every density
        lock_data = "vdlock dlock 0 " + prbs.pwl_text(points) + f" td={trim_stop + 10e-9:.6e}"
        lock_lines = [
            "* lock run: hold low and no offset, set with the gate shut at the operating point",
            "alter vhold dc = 0",
            "alter voffset dc = 0",
            "alter vselect dc = 1",
            "alter @vdlock[td] = 0",
            f"tran {TSTEP} {lock_stop:.6e} 0 {TMAX}",
            "wrdata lock.txt v(d) v(clk) v(clkb) v(cmp) v(dec) v(en) v(rst) v(vint) v(vrefpd)",
            "rusage all",
        ]

    values = {
        "ui": f"{UI:.6e}",
        "tb": f"{BURST_START:.6e}",
        "trim_stop": f"{trim_stop:.6e}",
        "tstep": TSTEP,
        "tmax": TMAX,
        "search_words": str(SEARCH_WORDS),
        "refine_words": str(REFINE_WORDS),
        "offset_low": f"{-OFFSET_SPAN:.6e}",
        "offset_high": f"{OFFSET_SPAN:.6e}",
        "offset_steps": str(OFFSET_STEPS),
        "lock_run": "\n".join(lock_lines),
    }
    body = TEMPLATE.read_text().splitlines()
    text = "\n".join(body[1:])
    for key, value in values.items():
        if "{" + key + "}" not in text:
            raise BenchError(f"the deck template has no field {key}")
        text = text.replace("{" + key + "}", value)

    # pwl and pulse sources rather than behavioural ones, because their breakpoints keep the
    # edges at pd_core's pins within about 2 ps, where a 50 ps step without them moved them 13 ps
    stimulus = [
        "* data of the trim run and of the lock run, one selected for each",
        "vdtrim dtrim 0 " + prbs.pwl_text(trim_data),
        lock_data,
        "vselect select 0 0",
        "bdata datasrc 0 v = v(dtrim) + (v(dlock) - v(dtrim)) * v(select)",
        "* clocks from the burst start, the gate opening before it",
        clock_source("vclk", "clksrc", BURST_START, vdd, CLOCK_EDGE),
        clock_source("vclkb", "clkbsrc", BURST_START, vdd, CLOCK_EDGE, invert=True),
        f"vrstb rstbsrc 0 pwl(0 0 {GATE_OPEN:.6e} 0 {GATE_OPEN + 40e-12:.6e} {vdd})",
    ]
    head = [body[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {characterise.kit_cells()}", ""]
    return "\n".join(head + stimulus) + "\n" + text + "\n", trim_stop


def check_trim_run(folder, vdd, words, logic):
    """EN stays low through every word of the trim run, and CMP fires once a word."""
    wave = measure.read_wrdata(folder / "trim.txt", ["v(en)", "v(cmp)", "v(rstb)"])
    t = wave["time"]
    opened = t > GATE_OPEN + 0.5e-9
    if np.max(wave["v(en)"][opened]) > vdd / 2:
        raise BenchError("EN rose in the trim run, with HOLD high")
    compares = measure.crossings(t, wave["v(cmp)"], vdd / 2, "rise")
    if len(compares) != words + 1:
        raise BenchError(f"{len(compares)} compare strobes in the trim run, expected {words + 1}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim-only", action="store_true", help="run the in-place trim and residual alone")
    options = parser.parse_args(argv)

    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    logic = settle.logic_parameters()
    word_ui = logic["WORD_UI"]
    min_trans = logic["MIN_TRANS_RESET"]
    folder = Path(env["SIGNOFF_DIR"]) / "pd_lock"

    lock = None
    if not options.trim_only:
        density = density_of(os.environ.get("SIGNOFF_DENSITY"))
        if density not in LOCK_WORDS:
            raise BenchError(f"no lock run is laid out for density {density}")
        words = LOCK_WORDS[density] + 1
        levels = pattern(words, density, LOCK_SEED, word_ui)
        counts = [len(found) for found in admitted(levels, logic)]
        phases_s = phase_schedule(counts, min_trans) * 1e-12
        lock_stop = BURST_START + (word_ui * (words - 1) + 14) * UI + READ_AFTER_COMPARE + UI
        lock = (levels, phases_s, lock_stop)

    text, _ = deck(env, lock)
    log, cpu = run_ngspice(folder, text)
    records, deck_code, (lo, hi) = parse_log(log)

    code = replay_trim(records)
    if code != deck_code:
        raise BenchError(f"the deck's trim code {deck_code} differs from the search's {code}")
    residual, _ = residual_of(records)
    if abs(residual - (lo + hi) / 2) > 1e-6:
        raise BenchError("the deck's residual interval differs from the bisection's")
    check_trim_run(folder, vdd, trim_run_words(), logic)
    # ngspice's total analysis time runs on from one analysis to the next, so the last one is the run's
    analysis = max(float(value) for value in ANALYSIS_TIME.findall(log))

    if lock is not None:
        levels, phases_s, _ = lock
        wave = measure.read_wrdata(folder / "lock.txt", ["v(d)", "v(clk)", "v(clkb)", "v(cmp)", "v(dec)"])
        records_lock = word_records(wave, vdd, BURST_START - UI / 2, levels, phases_s, logic)
        error, (below, above), wrong = lock_of(records_lock, min_trans)
        counted = sum(1 for record in records_lock[1:] if len(record["phases"]) >= max(min_trans, 1))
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
    print(f"residual_mv = {residual * 1e3:.2f}")
    print(f"analysis_cpu_s = {analysis:.0f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError, subprocess.CalledProcessError) as problem:
        print(f"pd_lock bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
