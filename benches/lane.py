#!/usr/bin/env python3
"""Transistor lane of rdphy: PRBS7 over the channel, read in bursts, bits compared."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import agreement, measure, prbs, settle, spice  # noqa: E402

UI = 625e-12
EDGE = 60e-12
DRIVER_OHMS = 40.0
SWING_LOW = 0.4
SWING_HIGH = 0.8

PREAMBLE = 8
POSTAMBLE = 8
BURST_BITS = 32
SEAMLESS_BURSTS = 2
SEGMENTS = 2
RUN_IN = 5
GAP = 48
FIRST_GATE_BEFORE = 4
DRIVE_BEFORE = 3
DRIVE_AFTER = 4

# GATE_EN moves on the 100 MHz clk, 16 UI steps at an unknown phase to the strobe, and shuts only in
# gaps of 49 UI or more edge to edge. The lane takes the earliest phase, falling 13 UI and rising
# 29 UI after the last far-end strobe edge, which is the tightest case for the last group's capture
# and the last decision.
GATE_FALL_AFTER = 13
GATE_RISE_AFTER = 29
READ_AFTER_SHUT = 1

DQ_STATE = 0x7F
AGGRESSOR_STATES = (0x1B, 0x65)
DQ0_SKEW = 20e-12
MATCH_CODE = 16

DECISION_DELAY = 4 * UI

OPERATING_POINT_FAILURE = "The operating point could not be simulated"
TRANSIENT_OP = "Transient op started"


class BenchError(RuntimeError):
    pass


# ngspice runs

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


class OperatingPointError(BenchError):
    def __init__(self, message, cpu, log=""):
        super().__init__(message)
        self.cpu = cpu
        self.log = log


def run_ngspice(folder, deck_text, name="run"):
    """Returns the log and the ngspice process's CPU seconds."""
    log, code, spent = spice.run(folder, deck_text, name)
    if OPERATING_POINT_FAILURE in log:
        raise OperatingPointError(f"no operating point in {folder / name}.sp", spent, log)
    spice.check(log, code, folder, BenchError)
    return log, spent


def operating_point_deck(deck, klu=False):
    """The lane deck cut to its operating point, under Sparse written to op.raw in ASCII, or under
    KLU as a probe that writes nothing."""
    lines = deck.splitlines()
    changes = {"save ": [], "wrdata ": [], "tran ": ["op"] if klu else ["op", "set filetype=ascii", "write op.raw all"]}
    if not klu:
        changes["option klu"] = []
    result = []
    for line in lines:
        starts = [start for start in changes if line.startswith(start)]
        if starts:
            result += changes.pop(starts[0])
        else:
            result.append(line)
    if changes:
        raise BenchError("the lane deck has no line starting " + ", ".join(repr(start) for start in changes))
    return "\n".join(result) + "\n"


def klu_point_found(log, code):
    """Whether the KLU probe found the operating point by Newton, gmin or source stepping.

    ngspice's last resort, a transient from zero, is refused: in the lane's transient at slow
    with centring code 41 it ran for over an hour without ending, where the probe's own ended in
    under a minute.
    """
    return code == 0 and TRANSIENT_OP not in log and OPERATING_POINT_FAILURE not in log and not spice.failures(log)


def initial_conditions(raw_text):
    """.ic lines from an ASCII operating point raw file, for the nodes inside subcircuits.

    KLU refuses an initial condition on a top-level node that only sources drive, and internal
    device nodes cannot be named, so both are left out and settle in the run-in before the first burst.
    """
    lines = raw_text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + index].split()[1] for index in range(count)]
        first = lines.index("Values:") + 1
        values = [float(line.split()[-1]) for line in lines[first:first + count]]
    except (StopIteration, ValueError, IndexError) as problem:
        raise BenchError(f"unreadable operating point file ({problem})") from None
    if len(values) != count:
        raise BenchError(f"operating point file holds {len(values)} values for {count} names")
    chosen = [f".ic {name}={value:.9g}" for name, value in zip(names, values)
              if name.startswith("v(") and "." in name and "#" not in name]
    if not chosen:
        raise BenchError("operating point file holds no node inside a subcircuit")
    return "\n".join(chosen) + "\n"


def run_step(command, what):
    """One Python step of the bench in its own process; returns (stdout, CPU seconds)."""
    before = spice.children_cpu()
    result = subprocess.run([sys.executable, "-m", *command], cwd=ROOT, capture_output=True, text=True)
    cpu = spice.children_cpu() - before
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{what} failed: " + " | ".join(tail))
    return result.stdout, cpu


# codes trained on the model

def characterise(run_dir):
    path = run_dir / "blocks.json"
    _, cpu = run_step(["model.characterise", "--out", str(path)], "characterisation")
    if not path.is_file():
        raise BenchError(f"characterisation wrote no {path}")
    return path, cpu


def train(params_path, run_dir):
    path = run_dir / "codes.json"
    _, cpu = run_step(["tb.train", "--params", str(params_path), "--out", str(path),
                       "--build", str(run_dir / "tb_train")], "training")
    if not path.is_file():
        raise BenchError(f"training wrote no {path}")
    return json.loads(path.read_text()), cpu


def lane_codes(trained):
    """DQ0's codes and the shared ones from a training result."""
    if trained.get("status_name") != "DONE":
        raise BenchError(f"training ended in {trained.get('status_name')!r}, not DONE")
    limits = {"centre": 255, "phase": 31, "trim_pd": 127, "deskew": 31, "trim_even": 31, "trim_odd": 31}
    codes = {}
    for name, last in limits.items():
        value = trained.get(name)
        if isinstance(value, list):
            if len(value) != 8:
                raise BenchError(f"training gave {len(value)} {name} codes, not 8")
            value = value[0]
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= last:
            raise BenchError(f"training gave no usable {name} code ({value!r})")
        codes[name] = value
    return codes


def table_delay(table, code):
    return float(np.interp(code, table["codes"], table["delay_ps"]))


def model_phases(params, codes):
    """The model's phase errors at the codes, in ps.

    The samplers' error from DQ0's eye centre (even edges, odd edges, latency in whole UI), the
    detector clock's error from the centre of its own data eye at pd_core's pins, through its
    amplifier and matching cell (even and odd edges over both data senses, and latency), and
    the detector's phase for each data sense and clock edge.
    """
    ui_ps = UI * 1e12
    sampler = (params["rx_amp_delay_ps"] + params["dqs_gate_delay_ps"] + table_delay(params["ctr_delay"], codes["centre"])
               + table_delay(params["dsk_delay"], codes["deskew"]) - DQ0_SKEW * 1e12)
    data_rise, data_fall = params["pd_data_delay_rise_ps"], params["pd_data_delay_fall_ps"]
    detector = sampler + table_delay(params["dsk_delay"], codes["phase"]) - 0.5 * (data_rise + data_fall)
    result = {}
    for name, delay in (("sampler", sampler), ("detector", detector)):
        latency = math.floor(delay / ui_ps)
        even = delay - (latency + 0.5) * ui_ps
        result[name] = (even, even + params["duty_error_ps"], latency)

    # the phase trim's own delay to each edge, and the data's own delay for each sense
    mid = table_delay(params["dsk_delay"], MATCH_CODE)
    even, odd, latency = result["detector"]
    clock = {"even": even + params["pd_trim_even_ps"] - mid, "odd": odd + params["pd_trim_odd_ps"] - mid}
    data = {"rise": data_rise - 0.5 * (data_rise + data_fall), "fall": data_fall - 0.5 * (data_rise + data_fall)}
    by_edge = {f"{sense}_{edge}": clock[edge] - data[sense] for sense in data for edge in clock}
    result["detector"] = (clock["even"], clock["odd"], latency)
    result["detector_by_edge"] = by_edge
    return result


def predicted_decisions(records, levels, phases, params, logic):
    """The model's decision for each word: sign of G * sum(phase error - zero) + residual, 1 for late.

    levels are the data bits that the detector's own edges sample; each admitted transition adds
    the phase error of its data sense and clock edge less the zero of that kind.
    """
    gain, residual = params["pd_gain_mv_per_ps"], params["pd_residual_mv"]
    zeros = params["pd_zero_by_edge"]
    predicted = []
    for window, word, _ in records:
        first = word * logic["WORD_UI"]
        value = residual
        for boundary in range(logic["ADMIT_FIRST"], logic["ADMIT_LAST"] + 1):
            edge = first + boundary
            if edge < 1 or edge >= len(levels[window]):
                raise BenchError(f"word {word} reaches outside the edges of window {window}")
            if levels[window][edge] != levels[window][edge - 1]:
                kind = f"{'rise' if levels[window][edge] else 'fall'}_{'odd' if edge % 2 else 'even'}"
                value += gain * (phases[kind] - zeros[kind])
        predicted.append(int(value > 0))
    return predicted


# stimulus

def timeline():
    """UI slots of the run: segments of seamless bursts, strobe levels, data slots and gate windows."""
    edges = PREAMBLE + SEAMLESS_BURSTS * BURST_BITS + POSTAMBLE
    starts = [RUN_IN + segment * (edges + GAP) for segment in range(SEGMENTS)]
    last_edges = [start + edges - 1 for start in starts]
    length = last_edges[-1] + GATE_FALL_AFTER + READ_AFTER_SHUT + 1
    if starts[-1] - last_edges[0] < 49:
        raise BenchError("the gate can shut and reopen only in gaps of at least 49 UI")

    strobe = np.zeros(length, dtype=np.uint8)
    data_slots = []
    for start in starts:
        strobe[start:start + edges:2] = 1
        data_slots.append(np.arange(start + PREAMBLE, start + edges - POSTAMBLE))

    opens = [starts[0] - FIRST_GATE_BEFORE] + [last + GATE_RISE_AFTER for last in last_edges[:-1]]
    shuts = [last + GATE_FALL_AFTER for last in last_edges]
    for start, slot in zip(starts, opens):
        if not 0 < slot < start:
            raise BenchError(f"the gate opens at slot {slot}, not in the idle time before slot {start}")
    return {
        "starts": starts, "edges": edges, "length": length, "strobe": strobe, "data_slots": data_slots,
        "windows": [(slot_open * UI, slot_shut * UI) for slot_open, slot_shut in zip(opens, shuts)],
        "stop": (length - 0.5) * UI,
    }


def pattern(length, data_slots, state):
    levels = np.zeros(length, dtype=np.uint8)
    bits = prbs.prbs7(sum(len(slots) for slots in data_slots), state=state)
    levels[np.concatenate(data_slots)] = bits
    return levels, bits


def pwl_text(name, node, points):
    return f"{name} {node} 0 " + prbs.pwl_text(np.asarray(points, dtype=float))


def driver_text(name, node, points, stop):
    """A far-end driver's waveform as a behavioural source, which sets no breakpoints.

    The last two points must hold one level beyond the stop time, because pwl() extrapolates
    its last segment.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or len(points) < 2 or points[-1, 0] <= stop or points[-1, 1] != points[-2, 1]:
        raise BenchError(f"{name}: the waveform does not end on a hold past {stop:g} s")
    pairs = [f"{t:.12g}, {v:.12g}" for t, v in points]
    return f"{name} {node} 0 v = pwl(time,\n+ " + ",\n+ ".join(pairs) + ")"


def gate_points(windows, vdd):
    points = [(0.0, 0.0)]
    ramp = 100e-12
    for t_open, t_shut in windows:
        points += [(t_open, 0.0), (t_open + ramp, vdd), (t_shut, vdd), (t_shut + ramp, 0.0)]
    return points


def drive_points(starts, edges):
    points = [(0.0, 0.0)]
    for start in starts:
        t_on = (start - DRIVE_BEFORE) * UI
        t_off = (start + edges + DRIVE_AFTER) * UI
        points += [(t_on, 0.0), (t_on + 10e-12, 1.0), (t_off, 1.0), (t_off + 10e-12, 0.0)]
    return points


def code_sources(pins, code, vdd):
    return [f"v{pin.lower()} {pin} 0 {vdd if (code >> bit) & 1 else 0.0}" for bit, pin in enumerate(pins)]


def lane_deck(env, channel, codes, probes_file):
    vdd = float(env["SIGNOFF_VDD"])
    plan = timeline()
    dq, sent = pattern(plan["length"], plan["data_slots"], DQ_STATE)
    aggressors = [pattern(plan["length"], plan["data_slots"], state)[0] for state in AGGRESSOR_STATES]

    # pwl() in a behavioural source extrapolates its last segment, so every waveform ends on a hold
    def waveform(levels, start=0.0):
        return prbs.pwl(levels, UI, start, SWING_LOW, SWING_HIGH, EDGE, t_end=plan["stop"] + UI)

    strobe = plan["strobe"]
    lines = [
        "rdphy transistor lane",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {channel}",
        *[f".include {ROOT / 'lane' / name}" for name in ("rx_strobe.spice", "rx_bit.spice", "rx_centre.spice", "rx_lane.spice")],
        "",
        "* supplies by share",
        *[f"v{name} {name.upper()} 0 {vdd}" for name in ("vdd_bit", "vdd_stb", "vdd_ctr", "vdd_ref", "vdd_load")],
        "",
        "* far-end drivers, 40 ohm with 60 ps edges, DQ0 and its aggressors 20 ps after the strobe",
        "* a pwl voltage source would set a breakpoint at every ramp corner, and each costs several",
        "* short steps, so the drivers are behavioural sources of the same waveform",
        driver_text("bsrc_dq", "src_dq", waveform(dq, DQ0_SKEW), plan["stop"]),
        driver_text("bsrc_a1", "src_a1", waveform(aggressors[0], DQ0_SKEW), plan["stop"]),
        driver_text("bsrc_a2", "src_a2", waveform(aggressors[1], DQ0_SKEW), plan["stop"]),
        driver_text("bsrc_st", "src_st", waveform(strobe), plan["stop"]),
        driver_text("bsrc_sc", "src_sc", waveform(1 - strobe), plan["stop"]),
        *[f"rdrv_{name} src_{name} {name}f {DRIVER_OHMS}" for name in ("dq", "a1", "a2")],
        "* the strobe driver lets go between bursts, so dqs_park holds the idle strobe",
        *[f"rdrv_{name} src_{name} drv_{name} {DRIVER_OHMS}" for name in ("st", "sc")],
        *[f"sdrv_{name} drv_{name} {name}f drive_on 0 driver_switch" for name in ("st", "sc")],
        pwl_text("vsrc_drive", "drive_on", drive_points(plan["starts"], plan["edges"])),
        ".model driver_switch sw(vt=0.5 vh=0.1 ron=0.01 roff=1e12)",
        "xchannel a1f dqf a2f stf scf a1n dqn a2n stn scn 0 channel",
        "",
        "* gate enable and codes, static during each burst",
        pwl_text("vsrc_gate", "src_gate", gate_points(plan["windows"], vdd)),
        "rgate src_gate gate_en 200",
        *code_sources([f"C{bit}" for bit in range(8)], codes["centre"], vdd),
        *code_sources([f"D{bit}" for bit in range(5)], codes["deskew"], vdd),
        *code_sources([f"P{bit}" for bit in range(5)], codes["phase"], vdd),
        *code_sources([f"TE{bit}" for bit in range(5)], codes["trim_even"], vdd),
        *code_sources([f"TO{bit}" for bit in range(5)], codes["trim_odd"], vdd),
        *code_sources([f"TP{bit}" for bit in range(7)], codes["trim_pd"], vdd),
        "vcal CAL 0 0",
        "vhold HOLD 0 0",
        "",
        "xlane VDD_BIT VDD_STB VDD_CTR VDD_REF VDD_LOAD 0 dqn stn scn gate_en",
        "+ C0 C1 C2 C3 C4 C5 C6 C7 D0 D1 D2 D3 D4 P0 P1 P2 P3 P4 CAL HOLD",
        "+ TE0 TE1 TE2 TE3 TE4 TO0 TO1 TO2 TO3 TO4 TP0 TP1 TP2 TP3 TP4 TP5 TP6",
        "+ q0 q1 q2 q3 q4 q5 q6 q7 rclk dec decb rx_lane",
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "* with the default 1 pA current tolerance, gmin and source stepping both fail at the fast",
        "* corner with the trained codes, and 1 nA moves no clock edge by more than 2 ps at typical",
        "option abstol=1e-9",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save " + " ".join(PROBES),
        f"tran 20p {plan['stop']:.6e}",
        "wrdata " + probes_file + " " + " ".join(PROBES),
        "rusage all",
        ".endc",
        ".end",
    ]
    stimulus = dict(plan, sent=sent, dq=dq, aggressors=aggressors)
    return "\n".join(lines) + "\n", stimulus


PROBES = [
    "v(dqn)", "v(xlane.vref)", "v(xlane.clk0)", "v(xlane.xbit.clkb)",
    *[f"v(q{bit})" for bit in range(8)], "v(rclk)", "v(gate_en)", "v(dec)", "v(xlane.xcentre.pd_cmp)",
    "v(xlane.xcentre.pd_data)", "v(xlane.xcentre.pd_clk)", "v(xlane.xcentre.pd_clkb)", "v(xlane.xcentre.pd_amp)",
    "i(vvdd_bit)", "i(vvdd_stb)", "i(vvdd_ctr)", "i(vvdd_ref)",
]


# reading the run

def samples_of(wave, vdd, windows, edges, bits):
    """Deserialiser groups at each RCLK fall while the gate is open, one array of samples a window."""
    time = wave["time"]
    falls = measure.crossings(time, wave["v(rclk)"], vdd / 2, "fall")
    per_window = []
    for t_open, t_shut in windows:
        samples = []
        for t_fall in falls[(falls > t_open) & (falls <= t_shut)]:
            for bit in range(8):
                samples += list(measure.levels_at(time, wave[f"v(q{bit})"], [t_fall - 20e-12], vdd / 2))
        if not PREAMBLE + bits <= len(samples) <= edges:
            raise BenchError(f"gate window at {t_open * 1e9:.2f} ns: {len(samples)} samples, "
                             f"expected {PREAMBLE + bits} to {edges}")
        per_window.append(np.array(samples, dtype=np.uint8))
    return per_window


def compare(per_window, sent, bits):
    """Errors over every data bit at the one framing that fits all windows best.

    A framing is the sample index of bit 0. It must be clear: the next best framing has to
    miss at least an eighth more of the bits, else the run is refused as garbage.
    """
    if len(sent) != bits * len(per_window):
        raise ValueError(f"{len(sent)} bits sent, {bits} expected in each of {len(per_window)} windows")
    framings = range(PREAMBLE + 1)
    misses = np.zeros((len(per_window), len(framings)), dtype=int)
    for index, samples in enumerate(per_window):
        expected = sent[index * bits:(index + 1) * bits]
        for framing in framings:
            received = samples[framing:framing + bits]
            if received.size < bits:
                misses[index, framing] = bits
            else:
                misses[index, framing] = np.count_nonzero(received != expected)
    totals = misses.sum(axis=0)
    order = np.argsort(totals, kind="stable")
    best, second = int(order[0]), int(order[1])
    compared = bits * len(per_window)
    if totals[second] - totals[best] < compared / 8:
        raise ValueError(f"no clear framing: {totals[best]} errors at {best}, {totals[second]} at {second} of {compared} bits")
    framing_changes = int(np.count_nonzero(misses.min(axis=1) < misses[:, best]))
    return int(totals[best]), compared, PREAMBLE - best, framing_changes


def cubic_crossings(time, value, level, direction):
    """Crossing times of value through level, each refined on the cubic through four samples.

    The brackets are those of measure.crossings. A bracket at either end of the record takes
    the three samples that exist. The root is found by bisection inside its bracket.
    """
    linear = measure.crossings(time, value, level, direction)
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(value, dtype=float) - level
    index = np.searchsorted(time, linear, side="right") - 1
    if linear.size == 0:
        return linear
    first = np.clip(index - 1, 0, time.size - 4 if time.size >= 4 else 0)
    count = min(4, time.size)
    nodes = first[:, None] + np.arange(count)
    knots, samples = time[nodes], shifted[nodes]

    def cubic(at):
        total = np.zeros_like(at)
        for j in range(count):
            term = samples[:, j].copy()
            for k in range(count):
                if k != j:
                    term *= (at - knots[:, k]) / (knots[:, j] - knots[:, k])
            total += term
        return total

    low, high = time[index], time[index + 1]
    low_value = shifted[index]
    for _ in range(40):
        middle = 0.5 * (low + high)
        middle_value = cubic(middle)
        same = np.sign(middle_value) == np.sign(low_value)
        low = np.where(same, middle, low)
        low_value = np.where(same, middle_value, low_value)
        high = np.where(same, high, middle)
    return 0.5 * (low + high)


def interpolation_spread(time, value, level, direction):
    """Largest distance between the linear and the cubic reading of any crossing, in s.

    Fails on a waveform without a crossing, which could otherwise pass for a perfect reading.
    """
    linear = measure.crossings(time, value, level, direction)
    if linear.size == 0:
        raise BenchError(f"no {direction} crossing of {level:g} to measure a resolution on")
    return float(np.max(np.abs(cubic_crossings(time, value, level, direction) - linear)))


def resolutions(wave, vdd):
    """Resolution of the timing figures from the interpolation between output points, in ps.

    A figure built from two crossings can be off by the spread of each.
    """
    time = wave["time"]
    half = vdd / 2

    def spread(name, direction, level=half):
        return interpolation_spread(time, wave[name], level, direction)

    data = interpolation_spread(time, wave["v(dqn)"] - wave["v(xlane.vref)"], 0.0, "both")
    sampling = max(spread("v(xlane.clk0)", "rise"), spread("v(xlane.xbit.clkb)", "rise"))
    detector = max(spread("v(xlane.xcentre.pd_clk)", "rise"), spread("v(xlane.xcentre.pd_clkb)", "rise"))
    return {
        "margin": (data + sampling) * 1e12,
        "duty": (spread("v(xlane.clk0)", "rise") + spread("v(xlane.clk0)", "fall")) * 1e12,
        "pd_phase": (spread("v(xlane.xcentre.pd_data)", "both") + detector) * 1e12,
    }


def margin(wave, vdd):
    time = wave["time"]
    difference = wave["v(dqn)"] - wave["v(xlane.vref)"]
    data_cross = measure.crossings(time, difference, 0.0, "both")
    edges = np.sort(np.concatenate([
        measure.crossings(time, wave["v(xlane.clk0)"], vdd / 2, "rise"),
        measure.crossings(time, wave["v(xlane.xbit.clkb)"], vdd / 2, "rise"),
    ]))
    left, right, least = measure.eye_margin(data_cross, edges, UI)
    return left * 1e12, right * 1e12, least * 1e12


def sampling_instants(wave, vdd, windows, edges, first, bits):
    """Times of the sampling edges that take data bits, edge first to first + bits - 1 of each window."""
    time = wave["time"]
    both = np.sort(np.concatenate([
        measure.crossings(time, wave["v(xlane.clk0)"], vdd / 2, "rise"),
        measure.crossings(time, wave["v(xlane.xbit.clkb)"], vdd / 2, "rise"),
    ]))
    instants = []
    for t_open, t_shut in windows:
        inside = both[(both > t_open) & (both < t_shut)]
        if inside.size != edges:
            raise BenchError(f"gate window at {t_open * 1e9:.2f} ns: {inside.size} sampling edges, expected {edges}")
        instants.append(inside[first:first + bits])
    return np.concatenate(instants)


def detector_phase(time, data, clock, clock_b, vdd, spans):
    """Detector phases at pd_core's pins over the transitions inside the spans, in ps.

    Phases follow model.measure.detector_phases. Returns the means over even and odd clock
    edges, over rising and falling data and over each of the four kinds of transition, and
    the mean of those four, which weighs the kinds equally as the characterised zero does.
    Each kind must hold a transition.
    """
    rows = []
    for begin, end in spans:
        try:
            found = measure.detector_phases(time, data, clock, clock_b, vdd, UI, begin, end)
        except ValueError as problem:
            raise BenchError(f"detector phase: {problem}") from None
        rows.append(found)
    rows = np.concatenate(rows) if rows else np.zeros((0, 4))
    phase, rising, odd = rows[:, 1] * 1e12, rows[:, 2] == 1, rows[:, 3] == 1
    groups = {"even": ~odd, "odd": odd, "rise": rising, "fall": ~rising,
              "rise_even": rising & ~odd, "rise_odd": rising & odd, "fall_even": ~rising & ~odd,
              "fall_odd": ~rising & odd}
    empty = [name for name, select in groups.items() if not np.any(select)]
    if empty:
        raise BenchError(f"the detector's data has no transition of kind {', '.join(empty)}")
    result = {name: float(phase[select].mean()) for name, select in groups.items()}
    result["mean"] = float(np.mean([result[kind] for kind in ("rise_even", "rise_odd", "fall_even", "fall_odd")]))
    result["count"] = int(phase.size)
    return result


def phase_spread(phases, resolution):
    """Parity and sense spreads of the detector's phases, and the larger one with the resolution added.

    A spread is the difference of two phases, each good to the resolution, so the larger
    spread's far end lies twice the resolution out.
    """
    parity = phases["even"] - phases["odd"]
    sense = phases["rise"] - phases["fall"]
    return parity, sense, max(abs(parity), abs(sense)) + 2 * resolution


def far_end(value, resolution):
    """The end of value +- resolution that lies farther from zero."""
    return value + math.copysign(resolution, value)


def data_spans(starts, bits, latency):
    """Times in which the sampling edges of each window's data bits fall."""
    return [((start + PREAMBLE + latency) * UI, (start + PREAMBLE + bits + latency + 1) * UI) for start in starts]


def duty_error(time, clock, vdd, spans):
    """CLK high time minus half a strobe period, over the pulses that rise inside the spans.

    Returns (mean, least, most) in ps. A pulse that does not fall within one strobe period is
    refused.
    """
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    falls = measure.crossings(time, clock, vdd / 2, "fall")
    highs = []
    for begin, end in spans:
        for rise in rises[(rises >= begin) & (rises < end)]:
            later = falls[falls > rise]
            if later.size == 0 or later[0] - rise >= 2 * UI:
                raise BenchError(f"the sampling clock rising at {rise * 1e9:.3f} ns does not fall within a period")
            highs.append(later[0] - rise)
    if not highs:
        raise BenchError("no sampling clock pulse inside the data spans")
    errors = (np.array(highs) - UI) * 1e12
    return float(errors.mean()), float(errors.min()), float(errors.max())


def admitted_transitions(levels, word, logic):
    """DQ0 transitions at the boundaries that pd_timer admits in one detector word.

    levels[i] is the data bit that the detector's edge i samples, edge 0 being the first after
    the gate opens. Boundary k of word w is the transition into the bit of edge w * WORD_UI + k.
    """
    first = word * logic["WORD_UI"]
    boundaries = np.arange(logic["ADMIT_FIRST"], logic["ADMIT_LAST"] + 1) + first
    if boundaries[0] < 1 or boundaries[-1] >= len(levels):
        raise BenchError(f"word {word} reaches outside the {len(levels)} edges of its window")
    return int(np.count_nonzero(levels[boundaries] != levels[boundaries - 1]))


def pd_words(wave, vdd, windows, words_per_window):
    """Each detector word's decision, read once as the logic reads it: (window, word, late).

    Words are counted from the first strobe edge after the gate opens and word 0, held in reset,
    is dropped. The windows hold no idle time with the gate open, so no other word is dropped.
    A word's decision is read a latch time after its CMP, and the window's last decision after
    the gate shuts, from the comparator's latch.
    """
    if words_per_window < 2:
        raise BenchError("a gate window must hold at least two detector words")
    time = wave["time"]
    compares = measure.crossings(time, wave["v(xlane.xcentre.pd_cmp)"], vdd / 2, "rise")
    records = []
    for index, (t_open, t_shut) in enumerate(windows):
        inside = compares[(compares > t_open) & (compares < t_shut)]
        if inside.size != words_per_window:
            raise BenchError(f"gate window {index}: {inside.size} detector compares, expected {words_per_window}")
        reads = list(inside[1:-1] + DECISION_DELAY) + [t_shut + READ_AFTER_SHUT * UI]
        late = measure.levels_at(time, wave["v(dec)"], reads, vdd / 2)
        records += [(index, word, int(level)) for word, level in enumerate(late, start=1)]
    return records


def window_levels(dq, starts, edges, latency):
    """The data bit that each detector edge samples, one array a window."""
    return [dq[start + latency:start + latency + edges] for start in starts]


def pd_counts(records, levels, logic):
    """Early and late decisions over the words that the logic counts (MIN_TRANS admitted transitions)."""
    early = late = 0
    for window, word, decision in records:
        if admitted_transitions(levels[window], word, logic) >= logic["MIN_TRANS_RESET"]:
            late += decision
            early += 1 - decision
    return early, late


def energy(wave, vdd, starts, bits, latency_s):
    time = wave["time"]
    supplies = {name: (vdd, -wave[f"i(vvdd_{name})"]) for name in ("bit", "stb", "ctr", "ref")}
    shares = {"bit": 1.0, "stb": 1 / 8, "ctr": 1 / 8, "ref": 1 / 8}
    total = 0.0
    for start in starts:
        t0 = (start + PREAMBLE) * UI + latency_s
        t1 = t0 + bits * UI
        total += measure.energy_pj(time, supplies, t0, t1, bits, shares) * bits
    return total / (bits * len(starts))


def lane_run(env, channel, codes, name):
    """The lane transient; returns (wave, stimulus, times and counts, fallback).

    The times are the ngspice processes' CPU seconds and ngspice's own analysis and transient
    times, which ngspice 45 counts as elapsed time.

    A probe cut to the operating point runs under KLU first. Where it finds none without
    ngspice's transient from zero, which latches without a defined DC state can cause, the
    operating point is solved under Sparse and the KLU transient starts from it (uic).
    """
    folder = Path(env["SIGNOFF_DIR"]) / name
    probes = "probes.txt"
    deck, stimulus = lane_deck(env, channel, codes, probes)
    probe_log, probe_code, extra_cpu = spice.run(folder, operating_point_deck(deck, klu=True), "probe")
    extra = spice.analysis_seconds(probe_log)
    fallback = int(not klu_point_found(probe_log, probe_code))
    if not fallback:
        try:
            log, spent = run_ngspice(folder, deck)
        except OperatingPointError as failure:
            extra += spice.analysis_seconds(failure.log)
            extra_cpu += failure.cpu
            fallback = 1
    if fallback:
        op_log, op_cpu = run_ngspice(folder, operating_point_deck(deck), "op")
        extra += elapsed_seconds(op_log)[0]
        extra_cpu += op_cpu
        (folder / "initial.spice").write_text(initial_conditions((folder / "op.raw").read_text()))
        started = deck.replace("\n.control\n", "\n.include initial.spice\n.control\n", 1)
        started, count = re.subn(r"^tran 20p (\S+)$", r"tran 20p \1 0 20p uic", started, flags=re.MULTILINE)
        if count != 1:
            raise BenchError("the lane deck has no single tran line")
        log, spent = run_ngspice(folder, started)
    wave = measure.read_wrdata(folder / probes, PROBES)
    total, transient = elapsed_seconds(log)
    return wave, stimulus, (spent + extra_cpu, total + extra, transient, *transient_counts(log)), fallback


def elapsed_seconds(log):
    """Whole analysis and transient time from ngspice's rusage report, in s (elapsed, not CPU, in ngspice 45)."""
    found = []
    for label in ("Total analysis time", "Transient analysis time"):
        matches = re.findall(rf"^\s*{label}(?: \(seconds\))?\s*=\s*([0-9.eE+-]+)\s*$", log, re.MULTILINE)
        if len(matches) != 1:
            raise BenchError(f"ngspice printed no single {label.lower()}")
        found.append(float(matches[0]))
    return tuple(found)


def transient_counts(log):
    """Timepoints (accepted and rejected), rejected timepoints and Newton iterations of the transient."""
    found = []
    for label in ("Transient timepoints", "Rejected timepoints", "Transient iterations"):
        matches = re.findall(rf"^\s*{label}\s*=\s*(\d+)\s*$", log, re.MULTILINE)
        if len(matches) != 1:
            raise BenchError(f"ngspice printed no single {label.lower()}")
        found.append(int(matches[0]))
    return tuple(found)


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    run_dir = Path(env["SIGNOFF_DIR"])
    logic = settle.logic_parameters()

    params_path, cpu_characterise = characterise(run_dir)
    params = json.loads(params_path.read_text())
    trained, cpu_train = train(params_path, run_dir)
    codes = lane_codes(trained)
    phases = model_phases(params, codes)

    channel_dir = run_dir / "channel"
    subprocess.run([sys.executable, "-m", "model.channel", "--out", str(channel_dir)], cwd=ROOT, check=True)
    wave, stimulus, cpu, fallback = lane_run(env, channel_dir / "channel.spice", codes, "lane")
    # the run's whole CPU time, printed before the figures so that a run that fails them still shows it
    print(f"cpu_s = {spice.process_cpu():.0f}")

    # bits and eye
    starts, edges = stimulus["starts"], stimulus["edges"]
    bits = SEAMLESS_BURSTS * BURST_BITS
    per_window = samples_of(wave, vdd, stimulus["windows"], edges, bits)
    errors, compared, latency, framing_changes = compare(per_window, stimulus["sent"], bits)
    left, right, least = margin(wave, vdd)
    duty_mean, duty_least, duty_most = duty_error(wave["time"], wave["v(xlane.clk0)"], vdd,
                                                  data_spans(starts, bits, latency))
    energy_pj = energy(wave, vdd, starts, bits, (latency + 0.5) * UI)
    resolution = resolutions(wave, vdd)
    instants = sampling_instants(wave, vdd, stimulus["windows"], edges, PREAMBLE - latency, bits)
    agreed = agreement.compare(wave["time"], wave["v(dqn)"], wave["v(xlane.vref)"], stimulus["dq"],
                               stimulus["aggressors"], UI, DQ0_SKEW, params, ROOT / "model", instants)

    # detector words, on the lane and in the model
    records = pd_words(wave, vdd, stimulus["windows"], edges // logic["WORD_UI"])
    sampled = window_levels(stimulus["dq"], starts, edges, latency)
    counted = [admitted_transitions(sampled[window], word, logic) >= logic["MIN_TRANS_RESET"]
               for window, word, _ in records]
    detector_shift = phases["detector"][2] - phases["sampler"][2]
    predicted = predicted_decisions(records, window_levels(stimulus["dq"], starts, edges, latency + detector_shift),
                                    phases["detector_by_edge"], params, logic)
    early, late = pd_counts(records, sampled, logic)
    pd = detector_phase(wave["time"], wave["v(xlane.xcentre.pd_data)"], wave["v(xlane.xcentre.pd_clk)"],
                        wave["v(xlane.xcentre.pd_clkb)"], vdd, data_spans(starts, bits, 1))
    pd_parity, pd_sense, pd_spread = phase_spread(pd, resolution["pd_phase"])
    model_late = sum(guess for guess, keep in zip(predicted, counted) if keep)
    matched = sum(guess == record[2] for guess, record, keep in zip(predicted, records, counted) if keep)

    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"margin_ps = {least:.1f}")
    print(f"margin_left_ps = {left:.1f}")
    print(f"margin_right_ps = {right:.1f}")
    print(f"margin_resolution_ps = {resolution['margin']:.2f}")
    print(f"model_error_pct = {agreed['error_pct']:.1f}")
    print(f"model_height_mv = {agreed['model_height_mv']:.1f}")
    print(f"lane_height_mv = {agreed['lane_height_mv']:.1f}")
    print(f"model_width_ps = {agreed['model_width_ps']:.1f}")
    print(f"lane_width_ps = {agreed['lane_width_ps']:.1f}")
    print(f"duty_error_ps = {duty_mean:.1f}")
    print(f"duty_error_least_ps = {duty_least:.1f}")
    print(f"duty_error_most_ps = {duty_most:.1f}")
    print(f"duty_error_resolution_ps = {resolution['duty']:.2f}")
    print(f"model_duty_error_ps = {params['duty_error_ps']:.1f}")
    print(f"energy_pj = {energy_pj:.3f}")
    print(f"pd_early = {early}")
    print(f"pd_late = {late}")
    print(f"pd_model_early = {sum(counted) - model_late}")
    print(f"pd_model_late = {model_late}")
    print(f"pd_words_matched = {matched}")
    print(f"model_sample_phase_ps = {0.5 * (phases['sampler'][0] + phases['sampler'][1]):.1f}")
    model_pd = phases["detector_by_edge"]
    print(f"model_pd_phase_ps = {np.mean(list(model_pd.values())) - params['pd_zero_ps']:.1f}")
    # the row figures are the ends of their resolution intervals farther from the limits
    print(f"pd_phase_ps = {far_end(pd['mean'] - params['pd_zero_ps'], resolution['pd_phase']):.1f}")
    print(f"pd_phase_mean_ps = {pd['mean'] - params['pd_zero_ps']:.1f}")
    print(f"pd_phase_resolution_ps = {resolution['pd_phase']:.2f}")
    print(f"pd_phase_spread_ps = {pd_spread:.1f}")
    print(f"pd_phase_parity_ps = {pd_parity:.1f}")
    print(f"pd_phase_sense_ps = {pd_sense:.1f}")
    for name in ("even", "odd", "rise", "fall", "rise_even", "rise_odd", "fall_even", "fall_odd"):
        print(f"pd_phase_{name}_ps = {pd[name]:.1f}")
    print(f"pd_transitions = {pd['count']}")
    print(f"model_pd_phase_even_ps = {phases['detector'][0]:.1f}")
    print(f"model_pd_phase_odd_ps = {phases['detector'][1]:.1f}")
    print(f"model_pd_phase_parity_ps = {phases['detector'][0] - phases['detector'][1]:.1f}")
    print(f"model_pd_phase_sense_ps = {model_pd['rise_even'] - model_pd['fall_even']:.1f}")
    for name in ("pd_zero_ps", "pd_zero_rise_ps", "pd_zero_fall_ps", "pd_zero_even_ps", "pd_zero_odd_ps"):
        print(f"{name} = {params[name]:.1f}")
    print(f"lane_sample_phase_ps = {0.5 * (left - right):.1f}")
    print(f"framing_changes = {framing_changes}")
    print(f"latency_ui = {latency}")
    print(f"model_latency_ui = {phases['sampler'][2]}")
    for name in ("centre", "deskew", "phase", "trim_even", "trim_odd", "trim_pd"):
        print(f"{name}_code = {codes[name]}")
    print(f"characterise_cpu_s = {cpu_characterise:.0f}")
    print(f"train_cpu_s = {cpu_train:.0f}")
    print(f"op_fallback = {fallback}")
    print(f"spice_cpu_s = {cpu[0]:.0f}")
    print(f"analysis_elapsed_s = {cpu[1]:.0f}")
    print(f"transient_elapsed_s = {cpu[2]:.0f}")
    print(f"transient_timepoints = {cpu[3]}")
    print(f"transient_rejected = {cpu[4]}")
    print(f"transient_iterations = {cpu[5]}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError, subprocess.CalledProcessError) as problem:
        print(f"lane bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
