#!/usr/bin/env python3
"""Transistor lane of rdphy: PRBS7 over the channel, read in bursts, bits compared."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, prbs  # noqa: E402

UI = 625e-12
EDGE = 60e-12
DRIVER_OHMS = 40.0
SWING_LOW = 0.4
SWING_HIGH = 0.8

PREAMBLE = 8
POSTAMBLE = 8
BURST_BITS = 32
LEAD = 16
GAP = 24
GATE_OPEN_BEFORE = 8
GATE_SHUT_AFTER = 13
DRIVE_BEFORE = 4
DRIVE_AFTER = 4

DQ_STATE = 0x7F
AGGRESSOR_STATES = (0x1B, 0x65)

MAIN_BURSTS = 4
CENTRE_GUARD = 16
DECISION_DELAY = 4 * UI

# a coarse sweep is enough to choose codes, and keeps the lane's own delays run short
LANE_SWEEP = {
    "compose dsk_codes values": "compose dsk_codes values 0 8 16 20 24 28 31 31 31",
    "compose ctr_codes values": "compose ctr_codes values 0 32 64 96 128 160 192 224 255",
}
DESKEW_CODE = 16

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
NGSPICE_FAILURE = re.compile(r"(^|\s)(error|fatal|aborted|doAnalyses|timestep too small)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ngspice runs

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def run_ngspice(folder, deck_text, env):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = folder / "run.sp"
    deck.write_text(deck_text)
    run_env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=run_env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failures = [line for line in log.splitlines()
                if NGSPICE_FAILURE.search(line) and "warning" not in line.lower()]
    if result.returncode != 0 or failures:
        raise BenchError(f"ngspice failed in {folder}: " + "; ".join(failures[:5]))
    return log


def figures_of(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_block_deck(name, env, replace=None):
    body = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    for start, line in (replace or {}).items():
        matches = [index for index, text in enumerate(body) if text.startswith(start)]
        if len(matches) != 1:
            raise BenchError(f"{name}.sp: expected one line starting {start!r}")
        body[matches[0]] = line
    text = "\n".join([body[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"] + body[1:])
    folder = Path(env["SIGNOFF_DIR"]) / name
    log = run_ngspice(folder, text + "\n", env)
    return folder, figures_of(log)


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where} printed no {' '.join(missing)}")
    return [found[name] for name in names]


# codes from block runs

def delay_tables(path):
    """Deskew and centring delay against code from the delays bench, mean of both edges, in ps."""
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != 7 or rows.shape[0] < 2:
        raise BenchError(f"{path}: expected step and six columns")
    if np.any(rows[:, 1:] < -1e5):
        raise BenchError(f"{path}: a delay was not measured")
    tables = []
    for code_column in (1, 4):
        codes, first = np.unique(rows[:, code_column].astype(int), return_index=True)
        delays = 0.5 * (rows[first, code_column + 1] + rows[first, code_column + 2])
        tables.append((codes, delays))
    return tables


def code_for_delay(codes, delays, target):
    """Nearest whole code to a target delay, interpolating between measured codes."""
    every = np.arange(codes[0], codes[-1] + 1)
    return int(every[np.argmin(np.abs(np.interp(every, codes, delays) - target))])


def delay_at(table, code):
    codes, delays = table
    return float(np.interp(code, codes, delays))


def block_codes(env):
    delays_folder, _ = run_block_deck("delays", env, LANE_SWEEP)
    deskew, centre = delay_tables(delays_folder / "delays_table.txt")

    _, found = run_block_deck("sampler_offset", env)
    trim, = require(found, ["trim_code"], "sampler_offset")

    _, found = run_block_deck("rx_amp", env)
    rise, fall = require(found, ["delay_rise_ps", "delay_fall_ps"], "rx_amp")
    amp_delay = 0.5 * (rise + fall)

    _, found = run_block_deck("dqs_gate", env)
    gate_delay, = require(found, ["delay_ps"], "dqs_gate")

    deskew_delay = delay_at(deskew, DESKEW_CODE)
    centre_code, latency = centring(centre, amp_delay + gate_delay + deskew_delay)
    return {
        "centre_code": centre_code,
        "latency": latency,
        "trim": int(round(trim)),
        "phase": code_for_delay(*deskew, deskew_delay + amp_delay),
    }


def centring(centre, fixed_ps):
    """Least latency whose mid-bit target lies inside the centring range with guard codes both sides."""
    codes, delays = centre
    ui_ps = UI * 1e12
    for latency in range(PREAMBLE + 1):
        target = (latency + 0.5) * ui_ps - fixed_ps
        code = code_for_delay(codes, delays, target)
        if CENTRE_GUARD <= code <= codes[-1] - CENTRE_GUARD:
            return code, latency
    raise BenchError(f"no centring code puts the strobe mid-bit within {PREAMBLE} UI ({fixed_ps:.0f} ps fixed delay)")


# stimulus

def timeline(bursts):
    """UI slots of the run: burst starts, strobe, DQ and gate windows."""
    starts = [LEAD + b * (PREAMBLE + BURST_BITS + POSTAMBLE + GAP) for b in range(bursts)]
    length = starts[-1] + PREAMBLE + BURST_BITS + POSTAMBLE + GAP
    strobe = np.zeros(length, dtype=np.uint8)
    data_slots = []
    for start in starts:
        for edge in range(PREAMBLE + BURST_BITS + POSTAMBLE):
            strobe[start + edge] = 1 if edge % 2 == 0 else 0
        data_slots.append(np.arange(start + PREAMBLE, start + PREAMBLE + BURST_BITS))
    return starts, length, strobe, data_slots


def pattern(length, data_slots, state):
    levels = np.zeros(length, dtype=np.uint8)
    bits = prbs.prbs7(len(data_slots) * BURST_BITS, state=state)
    for index, slots in enumerate(data_slots):
        levels[slots] = bits[index * BURST_BITS:(index + 1) * BURST_BITS]
    return levels, bits


def pwl_text(name, node, points):
    return f"{name} {node} 0 " + prbs.pwl_text(np.asarray(points, dtype=float))


def gate_points(starts, vdd):
    points = [(0.0, 0.0)]
    ramp = 100e-12
    for start in starts:
        t_open = (start - GATE_OPEN_BEFORE) * UI
        t_shut = (start + PREAMBLE + BURST_BITS + POSTAMBLE + GATE_SHUT_AFTER) * UI
        points += [(t_open, 0.0), (t_open + ramp, vdd), (t_shut, vdd), (t_shut + ramp, 0.0)]
    return points


def drive_points(starts):
    points = [(0.0, 0.0)]
    for start in starts:
        t_on = (start - DRIVE_BEFORE) * UI
        t_off = (start + PREAMBLE + BURST_BITS + POSTAMBLE + DRIVE_AFTER) * UI
        points += [(t_on, 0.0), (t_on + 10e-12, 1.0), (t_off, 1.0), (t_off + 10e-12, 0.0)]
    return points


def code_sources(pins, code, vdd):
    return [f"v{pin.lower()} {pin} 0 {vdd if (code >> bit) & 1 else 0.0}" for bit, pin in enumerate(pins)]


def lane_deck(env, channel, codes, centre_code, bursts, probes_file):
    vdd = float(env["SIGNOFF_VDD"])
    starts, length, strobe, data_slots = timeline(bursts)
    dq, sent = pattern(length, data_slots, DQ_STATE)
    aggressors = [pattern(length, data_slots, state)[0] for state in AGGRESSOR_STATES]
    stop = length * UI

    def waveform(levels):
        return prbs.pwl(levels, UI, 0.0, SWING_LOW, SWING_HIGH, EDGE)

    strobe_c = 1 - strobe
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
        "* far-end drivers, 40 ohm with 60 ps edges",
        pwl_text("vsrc_dq", "src_dq", waveform(dq)),
        pwl_text("vsrc_a1", "src_a1", waveform(aggressors[0])),
        pwl_text("vsrc_a2", "src_a2", waveform(aggressors[1])),
        pwl_text("vsrc_st", "src_st", waveform(strobe)),
        pwl_text("vsrc_sc", "src_sc", waveform(strobe_c)),
        *[f"rdrv_{name} src_{name} {name}f {DRIVER_OHMS}" for name in ("dq", "a1", "a2")],
        "* the strobe driver lets go between bursts, so dqs_park holds the idle strobe",
        *[f"rdrv_{name} src_{name} drv_{name} {DRIVER_OHMS}" for name in ("st", "sc")],
        *[f"sdrv_{name} drv_{name} {name}f drive_on 0 driver_switch" for name in ("st", "sc")],
        pwl_text("vsrc_drive", "drive_on", drive_points(starts)),
        ".model driver_switch sw(vt=0.5 vh=0.1 ron=0.01 roff=1e12)",
        "xchannel a1f dqf a2f stf scf a1n dqn a2n stn scn 0 channel",
        "",
        "* gate enable and codes, static during each burst",
        pwl_text("vsrc_gate", "src_gate", gate_points(starts, vdd)),
        "rgate src_gate gate_en 200",
        *code_sources([f"C{bit}" for bit in range(8)], centre_code, vdd),
        *code_sources([f"D{bit}" for bit in range(5)], DESKEW_CODE, vdd),
        *code_sources([f"P{bit}" for bit in range(5)], codes["phase"], vdd),
        *code_sources([f"TE{bit}" for bit in range(5)], codes["trim"], vdd),
        *code_sources([f"TO{bit}" for bit in range(5)], codes["trim"], vdd),
        *code_sources([f"TP{bit}" for bit in range(5)], codes["trim"], vdd),
        "vcal CAL 0 0",
        "",
        "xlane VDD_BIT VDD_STB VDD_CTR VDD_REF VDD_LOAD 0 dqn stn scn gate_en",
        "+ C0 C1 C2 C3 C4 C5 C6 C7 D0 D1 D2 D3 D4 P0 P1 P2 P3 P4 CAL",
        "+ TE0 TE1 TE2 TE3 TE4 TO0 TO1 TO2 TO3 TO4 TP0 TP1 TP2 TP3 TP4",
        "+ q0 q1 q2 q3 q4 q5 q6 q7 rclk dec decb rx_lane",
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save " + " ".join(PROBES),
        f"tran 20p {stop:.6e}",
        "wrdata " + probes_file + " " + " ".join(PROBES),
        "rusage time totiter accept",
        ".endc",
        ".end",
    ]
    stimulus = {"starts": starts, "sent": sent, "stop": stop}
    return "\n".join(lines) + "\n", stimulus


PROBES = [
    "v(dqn)", "v(xlane.vref)", "v(xlane.clk0)", "v(xlane.xbit.clkb)",
    *[f"v(q{bit})" for bit in range(8)], "v(rclk)", "v(gate_en)", "v(dec)", "v(xlane.xcentre.pd_cmp)",
    "i(vvdd_bit)", "i(vvdd_stb)", "i(vvdd_ctr)", "i(vvdd_ref)",
]


# reading the run

def samples_of(wave, vdd, starts):
    """Deserialiser groups at each RCLK fall, one list of samples a burst."""
    time = wave["time"]
    falls = measure.crossings(time, wave["v(rclk)"], vdd / 2, "fall")
    per_burst = []
    edges_per_burst = PREAMBLE + BURST_BITS + POSTAMBLE
    bounds = list(starts[1:]) + [None]
    for start, following in zip(starts, bounds):
        t_begin = start * UI
        t_end = following * UI if following is not None else time[-1]
        burst = [t for t in falls if t_begin < t <= t_end]
        bits = []
        for t_fall in burst:
            for bit in range(8):
                bits += list(measure.levels_at(time, wave[f"v(q{bit})"], [t_fall - 20e-12], vdd / 2))
        if len(bits) < PREAMBLE + BURST_BITS or len(bits) > edges_per_burst:
            raise BenchError(f"burst at slot {start}: {len(bits)} samples, expected {PREAMBLE + BURST_BITS} to {edges_per_burst}")
        per_burst.append(np.array(bits, dtype=np.uint8))
    return per_burst


def compare(per_burst, sent):
    """Errors over every data bit at the one framing that fits all bursts best.

    A framing is the sample index of bit 0. It must be clear: the next best framing has to
    miss at least an eighth more of the bits, else the run is refused as garbage.
    """
    framings = range(PREAMBLE + 1)
    misses = np.zeros((len(per_burst), len(framings)), dtype=int)
    for index, samples in enumerate(per_burst):
        expected = sent[index * BURST_BITS:(index + 1) * BURST_BITS]
        for framing in framings:
            received = samples[framing:framing + BURST_BITS]
            if received.size < BURST_BITS:
                misses[index, framing] = BURST_BITS
            else:
                misses[index, framing] = np.count_nonzero(received != expected)
    totals = misses.sum(axis=0)
    order = np.argsort(totals, kind="stable")
    best, second = int(order[0]), int(order[1])
    bits = BURST_BITS * len(per_burst)
    if totals[second] - totals[best] < bits / 8:
        raise ValueError(f"no clear framing: {totals[best]} errors at {best}, {totals[second]} at {second} of {bits} bits")
    framing_changes = int(np.count_nonzero(misses.min(axis=1) < misses[:, best]))
    return int(totals[best]), bits, PREAMBLE - best, framing_changes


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


def pd_decisions(wave, vdd, starts):
    """Early and late word decisions, leaving out each burst's first word, which admits nothing."""
    time = wave["time"]
    compares = np.asarray(measure.crossings(time, wave["v(xlane.xcentre.pd_cmp)"], vdd / 2, "rise"))
    bounds = [start * UI for start in starts] + [time[-1]]
    counted = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        counted += list(compares[(compares > begin) & (compares <= end)][1:])
    if not counted:
        raise BenchError("the phase detector made no word decision")
    # the comparator's latch holds its decision for a whole word, and it needs up to 640 ps at slow
    late = measure.levels_at(time, wave["v(dec)"], np.asarray(counted) + DECISION_DELAY, vdd / 2)
    return int(np.count_nonzero(late == 0)), int(np.count_nonzero(late == 1))


def energy(wave, vdd, starts, latency_s):
    time = wave["time"]
    supplies = {name: (vdd, -wave[f"i(vvdd_{name})"]) for name in ("bit", "stb", "ctr", "ref")}
    shares = {"bit": 1.0, "stb": 1 / 8, "ctr": 1 / 8, "ref": 1 / 8}
    total = 0.0
    for start in starts:
        t0 = (start + PREAMBLE) * UI + latency_s
        t1 = t0 + BURST_BITS * UI
        total += measure.energy_pj(time, supplies, t0, t1, BURST_BITS, shares) * BURST_BITS
    return total / (BURST_BITS * len(starts))


def lane_run(env, channel, codes, centre_code, bursts, name):
    folder = Path(env["SIGNOFF_DIR"]) / name
    probes = "probes.txt"
    deck, stimulus = lane_deck(env, channel, codes, centre_code, bursts, probes)
    run_ngspice(folder, deck, env)
    wave = measure.read_wrdata(folder / probes, PROBES)
    return wave, stimulus


def main():
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    run_dir = Path(env["SIGNOFF_DIR"])

    channel_dir = run_dir / "channel"
    subprocess.run([sys.executable, "-m", "model.channel", "--out", str(channel_dir)], cwd=ROOT, check=True)
    channel = channel_dir / "channel.spice"

    codes = block_codes(env)
    centre_code = codes["centre_code"]

    wave, stimulus = lane_run(env, channel, codes, centre_code, MAIN_BURSTS, "lane")
    per_burst = samples_of(wave, vdd, stimulus["starts"])
    errors, bits, latency, framing_changes = compare(per_burst, stimulus["sent"])
    left, right, least = margin(wave, vdd)
    early, late = pd_decisions(wave, vdd, stimulus["starts"])
    latency_s = (latency + 0.5) * UI
    energy_pj = energy(wave, vdd, stimulus["starts"], latency_s)

    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"margin_ps = {least:.1f}")
    print(f"margin_left_ps = {left:.1f}")
    print(f"margin_right_ps = {right:.1f}")
    print(f"energy_pj = {energy_pj:.3f}")
    print(f"pd_early = {early}")
    print(f"pd_late = {late}")
    print(f"framing_changes = {framing_changes}")
    print(f"latency_ui = {latency}")
    print(f"planned_latency_ui = {codes['latency']}")
    print(f"centre_code = {centre_code}")
    print(f"deskew_code = {DESKEW_CODE}")
    print(f"phase_code = {codes['phase']}")
    print(f"trim_code = {codes['trim']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, subprocess.CalledProcessError) as problem:
        print(f"lane bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
