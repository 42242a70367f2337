import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import measure, prbs, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LANE = ROOT / "lane"

UI_PS = 625.0
UI = UI_PS * 1e-12
EDGE = 60e-12
SWING_LOW = 0.4
SWING_HIGH = 0.8

# strobe deck: each step sets a centring and a deskew code in an idle gap, then toggles
# the strobe. The path is longest at (255, 0), and the codes near the lock points see
# deskew codes near 16. Each burst opens with a high pulse of one period, because at
# slow the loaded centring line swallows a first pulse of one UI at code 255. The first
# period and the last two are not measured, being slower than the rest.
STROBE_STEPS = ((0, 24), (64, 16), (128, 8), (192, 31), (255, 0))
BURST_PERIODS = 5
BURST_LEVELS = (1, 1, 0) + (1, 0) * (BURST_PERIODS - 1)
SETTLED = slice(1, BURST_PERIODS - 2)
STEP_RUN_IN = UI
STEP_GAP = 7e-9
CODE_RAMP = 50e-12
DQ_STATE = 0x7F

# a table whose step changes by more than this factor from a neighbouring step is refused
STEP_FACTOR = 2.0
PREAMBLE_UI = 8

# decks each bench runs. Training draws the other samplers' offsets from the mismatch deck's
# sigma, while the model bench's eye and settle read no mismatch figure and no clock to Q, so
# char_sampler also skips its last transient there.
DECKS = ("char_input", "char_strobe", "char_sampler", "char_mismatch", "char_pd")
BENCH_DECKS = {"lane": DECKS, "model": ("char_input", "char_strobe", "char_sampler", "char_pd")}

# parameter keys that each bench reads: training's check, the lane's phases and model agreement,
# and the model bench's eye and settle
BENCH_KEYS = {
    "lane": ("generator", "corner", "process", "vdd", "temp", "ui_ps", "dq_input_cap_ff", "dqs_input_cap_ff",
             "rx_amp_delay_ps", "pd_amp_delay_ps", "dqs_gate_delay_ps", "ctr_delay", "dsk_delay", "duty_error_ps",
             "sampler_offset_mv", "trim_step_mv", "sampler_sigma_mv", "input_noise_mv_rms", "sampler_aperture_ps",
             "sampler_clk_to_q_ps", "pd_gain_mv_per_ps", "pd_zero_ps", "pd_residual_mv", "pd_dec_delay_ps",
             "supply_ua", "ctr_code_limit", "pd_zero_by_edge", "pd_data_delay_rise_ps", "pd_data_delay_fall_ps",
             "pd_trim_even_ps", "pd_trim_odd_ps", "pd_trim_step_mv", "pd_trim_step_max_mv"),
    "model": ("vdd", "ui_ps", "dq_input_cap_ff", "duty_error_ps", "input_noise_mv_rms", "ctr_delay", "ctr_code_limit",
              "pd_gain_mv_per_ps", "pd_residual_mv", "pd_trim_step_mv"),
}

# copies whose offsets char_sampler bisects: codes 0, 16 and 31 of the 5-bit trim, and the detector
# comparator's 7-bit codes 63 to 66 (c7 = 4 c5 + 2 TH + TQ), whose three steps are the carry into
# c5 16 with both fractional legs going back, the quarter leg, and the half leg with the quarter going back
OFFSET_COPIES = ("code0", "code16", "code31", "fine63", "fine64", "fine65", "fine66")
FINE_COPIES = ("fine63", "fine64", "fine65", "fine66")
FINE_STEPS = ("carry", "quarter", "half")
FINE_FIGURES = ("pd_trim_step_mv", "pd_trim_step_max_mv", "pd_trim_step_resolution_mv", "pd_trim_step_max_resolution_mv")

# pd_core's and pd_timer's loads on the detector's data and clocks, which char_strobe puts on
# the matching cell and the phase trim
PD_LOADS = ("pd_data_load_ff", "pd_clk_load_ff", "pd_clkb_load_ff")

# the detector's zeros, and the delays that place its data and clocks at pd_core's pins
PD_ZERO_KEYS = ("pd_zero_ps", "pd_zero_rise_ps", "pd_zero_fall_ps", "pd_zero_even_ps", "pd_zero_odd_ps")
PD_PATH_KEYS = ("pd_amp_delay_rise_ps", "pd_amp_delay_fall_ps", "pd_data_delay_rise_ps", "pd_data_delay_fall_ps",
                "pd_trim_even_ps", "pd_trim_odd_ps")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


class CharacterisationError(RuntimeError):
    pass


# ngspice runs

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_PROCESS")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacterisationError("missing environment: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def kit_cells():
    """The kit's standard-cell netlist, for the stand-in drivers of the decks.

    A drawn block reaches the decks as its extracted netlist, which carries no kit cell,
    so a kit cell that only its schematic used would otherwise go missing. Cells that the
    signoff netlist already defines are defined again here, and ngspice keeps the first.
    """
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise CharacterisationError(f"no kit standard-cell netlist at {path}")
    return path


def deck_text(name, env, includes=(), values=None):
    """A bench deck with the corner's header, the cells and the given files included.

    values fills {key} fields in the deck's control section, where ngspice does not
    expand parameters.
    """
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise CharacterisationError(f"no deck {path}")
    body = path.read_text().splitlines()
    text = "\n".join(body[1:])
    for key, value in (values or {}).items():
        text = text.replace("{" + key + "}", value)
    head = [body[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
            f".include {kit_cells()}"]
    head += [f".include {item}" for item in includes]
    return "\n".join(head) + "\n" + text + "\n"


OPERATING_POINT_FAILURE = "The operating point could not be simulated"


def sparse_deck(text):
    """The deck without its KLU option, so that ngspice solves it under Sparse."""
    lines = text.splitlines()
    kept = [line for line in lines if line.strip() != "option klu"]
    if len(kept) != len(lines) - 1:
        raise CharacterisationError("the deck holds no single KLU option to take out")
    return "\n".join(kept) + "\n"


def run_ngspice(folder, text):
    """Run one deck in its own folder; returns (log, the ngspice process's CPU seconds)."""
    log, code, spent = spice.run(folder, text)
    spice.check(log, code, folder, CharacterisationError)
    return log, spent


COUNTS = {"timepoints": re.compile(r"^Transient timepoints\s*=\s*(\d+)", re.MULTILINE),
          "iterations": re.compile(r"^Total iterations\s*=\s*(\d+)", re.MULTILINE)}


def deck_counts(folder):
    """Timepoints and Newton iterations of every ngspice log under a deck's folder.

    They do not grow with the machine's load, unlike CPU seconds. Every deck ends with
    rusage all, so a log without them fails.
    """
    logs = sorted(Path(folder).rglob("run.log"))
    if not logs:
        raise CharacterisationError(f"no ngspice log under {folder}")
    totals = dict.fromkeys(COUNTS, 0)
    for path in logs:
        text = path.read_text()
        for name, pattern in COUNTS.items():
            found = pattern.findall(text)
            if len(found) != 1:
                raise CharacterisationError(f"{path}: {len(found)} lines of {name}, one expected")
            totals[name] += int(found[0])
    return totals


def figures_of(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacterisationError(f"{where} printed no {' '.join(missing)}")
    values = [found[name] for name in names]
    if not all(np.isfinite(values)):
        raise CharacterisationError(f"{where}: a figure that is not finite among {' '.join(names)}")
    return values


# strobe deck

def strobe_schedule(steps=STROBE_STEPS):
    """UI slots of each step: (code change time, first strobe slot), and the slot count of the run."""
    if not steps or any(len(step) != 2 for step in steps):
        raise ValueError("each step needs one centring and one deskew code")
    step_slots = int(round((STEP_RUN_IN + len(BURST_LEVELS) * UI + STEP_GAP) / UI))
    run_in_slots = int(round(STEP_RUN_IN / UI))
    schedule = [(index * step_slots * UI, index * step_slots + run_in_slots) for index in range(len(steps))]
    return schedule, len(steps) * step_slots


def code_source(name, node, bit, codes, change_times, vdd):
    points = []
    for code, t_change in zip(codes, change_times):
        level = vdd if (code >> bit) & 1 else 0.0
        if not points:
            points.append((0.0, level))
        elif points[-1][1] != level:
            points += [(t_change, points[-1][1]), (t_change + CODE_RAMP, level)]
    return f"{name} {node} 0 " + prbs.pwl_text(np.array(points))


def strobe_stimulus(vdd, steps=STROBE_STEPS):
    schedule, slots = strobe_schedule(steps)
    strobe = np.zeros(slots, dtype=np.uint8)
    data = np.zeros(slots, dtype=np.uint8)
    length = len(BURST_LEVELS)
    bits = prbs.prbs7(length * len(schedule), DQ_STATE)
    for index, (_, first) in enumerate(schedule):
        strobe[first:first + length] = BURST_LEVELS
        data[first:first + length] = bits[index * length:(index + 1) * length]

    def source(name, node, levels):
        return f"{name} {node} 0 " + prbs.pwl_text(prbs.pwl(levels, UI, 0.0, SWING_LOW, SWING_HIGH, EDGE))

    lines = [source("vsrc_st", "src_st", strobe), source("vsrc_sc", "src_sc", 1 - strobe),
             source("vsrc_dq", "src_dq", data)]
    changes = [t for t, _ in schedule]
    ctr_codes = [ctr for ctr, _ in steps]
    dsk_codes = [dsk for _, dsk in steps]
    lines += [code_source(f"vc{bit}", f"c{bit}", bit, ctr_codes, changes, vdd) for bit in range(8)]
    lines += [code_source(f"vd{bit}", f"d{bit}", bit, dsk_codes, changes, vdd) for bit in range(5)]
    return "\n".join(lines) + "\n", schedule, slots * UI


def idle_level(t, v, level, at):
    return bool(np.interp(at, t, v) > level)


def paired_delays(t, v_in, level_in, v_out, level_out, windows, first_width=None):
    """Mean delay of the settled rising and falling input edges in each window, in s.

    Each window starts and ends with both lines idle and holds one burst of
    BURST_PERIODS periods. Edges are paired by count from the first, so every input
    edge must come out exactly once. A lost or extra edge is an error, never a slip by
    one period. An output that idles at the other level is inverting, and its edges
    are paired with the opposite input edges. The width of the first output pulse
    (s) of each window is appended to first_width.
    """
    rises, falls = [], []
    for start, end in windows:
        inverting = idle_level(t, v_in, level_in, start) != idle_level(t, v_out, level_out, start)
        if idle_level(t, v_out, level_out, end) != idle_level(t, v_out, level_out, start):
            raise CharacterisationError(f"window {start * 1e9:.2f} ns: the output is not idle at the window's end")
        inside = (t >= start) & (t <= end)
        if np.count_nonzero(inside) < 2:
            raise CharacterisationError(f"no samples in window {start:.3e} to {end:.3e}")
        edges_in = [measure.crossings(t[inside], v_in[inside], level_in, d) for d in ("rise", "fall")]
        edges_out = [measure.crossings(t[inside], v_out[inside], level_out, d) for d in ("rise", "fall")]
        if inverting:
            edges_out = edges_out[::-1]
        for side in range(2):
            if not len(edges_in[side]) == len(edges_out[side]) == BURST_PERIODS:
                raise CharacterisationError(
                    f"window {start * 1e9:.2f} ns: {len(edges_in[side])} input edges and "
                    f"{len(edges_out[side])} output edges of one kind, {BURST_PERIODS} expected")
        delay_rise = edges_out[0] - edges_in[0]
        delay_fall = edges_out[1] - edges_in[1]
        if np.any(delay_rise <= 0) or np.any(delay_fall <= 0):
            raise CharacterisationError(f"window {start * 1e9:.2f} ns: an output edge before its input edge")
        rises.append(delay_rise[SETTLED].mean())
        falls.append(delay_fall[SETTLED].mean())
        if first_width is not None:
            opening, closing = edges_out[::-1] if idle_level(t, v_in, level_in, start) else edges_out
            first_width.append(float(closing[0] - opening[0]))
    return np.array(rises), np.array(falls)


def between(t, first, second, level, windows, second_edge="fall"):
    """Mean time from each settled rise of `first` to the next `second_edge` of `second`, a window."""
    times = []
    for start, end in windows:
        inside = (t >= start) & (t <= end)
        up = measure.crossings(t[inside], first[inside], level, "rise")
        other = measure.crossings(t[inside], second[inside], level, second_edge)
        if len(up) < SETTLED.stop:
            raise CharacterisationError(f"window {start * 1e9:.2f} ns: too few periods")
        spans = []
        for rise in up[SETTLED]:
            after = other[other > rise]
            if after.size == 0:
                raise CharacterisationError(f"window {start * 1e9:.2f} ns: no edge after a rise")
            spans.append(after[0] - rise)
        times.append(np.mean(spans))
    return np.array(times)


def every_edge_delay(t, v_in, level_in, v_out, level_out, windows):
    """Mean delay of rising and of falling input edges, every edge of every window, in s.

    For data lines, where the count of edges differs from window to window.
    """
    rises, falls = [], []
    for start, end in windows:
        inverting = idle_level(t, v_in, level_in, start) != idle_level(t, v_out, level_out, start)
        inside = (t >= start) & (t <= end)
        edges_in = [measure.crossings(t[inside], v_in[inside], level_in, d) for d in ("rise", "fall")]
        edges_out = [measure.crossings(t[inside], v_out[inside], level_out, d) for d in ("rise", "fall")]
        if inverting:
            edges_out = edges_out[::-1]
        for side, store in ((0, rises), (1, falls)):
            if len(edges_in[side]) != len(edges_out[side]):
                raise CharacterisationError(
                    f"window {start * 1e9:.2f} ns: {len(edges_in[side])} input edges, {len(edges_out[side])} output edges")
            store += list(edges_out[side] - edges_in[side])
    rises, falls = np.array(rises), np.array(falls)
    if rises.size == 0 or falls.size == 0:
        raise CharacterisationError("no data edges")
    if np.any(rises <= 0) or np.any(falls <= 0):
        raise CharacterisationError("a data output edge before its input edge")
    return float(rises.mean()), float(falls.mean())


def trim_delays(t, clock_in, clock, clock_b, level, windows):
    """Mean delays of the phase trim from its input's rise to CLK's rise and from its fall to CLKB's rise, in s.

    The cell makes CLK and CLKB from one input, so its two output rises are not half a period
    apart when the input's high time or the cell's rising and falling delays differ.
    """
    even, _ = paired_delays(t, clock_in, level, clock, level, windows)
    _, odd = paired_delays(t, clock_in, level, clock_b, level, windows)
    return float(np.mean(even)), float(np.mean(odd))


def burst_current(t, drawn, windows, toggle_time):
    """Mean current while toggling: idle current plus the extra charge of every window over toggle_time."""
    idle = []
    extra = 0.0
    for start, end in windows:
        settle = end - 0.5e-9
        end = min(end, t[-1])
        idle_now = measure.charge(t, drawn, settle, end) / (end - settle)
        idle.append(idle_now)
        extra += measure.charge(t, drawn, start, end) - idle_now * (end - start)
    return float(np.mean(idle) + extra / toggle_time)


STROBE_PROBES = ["v(stn)", "v(scn)", "v(xstrobe.amp_out)", "v(xstrobe.gate_out)", "v(stb)", "v(clk0)",
                 "v(clkb)", "v(dqn)", "v(vref)", "v(pd_amp)", "v(pd_data)", "v(pd_clk)", "v(pd_clkb)",
                 "i(vstb)", "i(vbit)", "i(vctr)", "i(vref)"]


def table(codes, delays):
    order = np.argsort(codes)
    return {"codes": [int(codes[k]) for k in order], "delay_ps": [round(float(delays[k]) * 1e12, 2) for k in order]}


def strobe_figures(wave, schedule, stop, vdd, steps=STROBE_STEPS):
    t = wave["time"]
    half = vdd / 2
    starts = [start for start, _ in schedule] + [min(stop, t[-1])]
    windows = list(zip(starts[:-1], starts[1:]))
    pad = wave["v(stn)"] - wave["v(scn)"]
    ctr_codes = [ctr for ctr, _ in steps]
    dsk_codes = [dsk for _, dsk in steps]

    first_stb, first_clk = [], []
    amp_rise, amp_fall = paired_delays(t, pad, 0.0, wave["v(xstrobe.amp_out)"], half, windows)
    gate_rise, gate_fall = paired_delays(t, wave["v(xstrobe.amp_out)"], half, wave["v(xstrobe.gate_out)"], half,
                                         windows)
    ctr_rise, ctr_fall = paired_delays(t, wave["v(xstrobe.gate_out)"], half, wave["v(stb)"], half, windows,
                                       first_stb)
    dsk_rise, dsk_fall = paired_delays(t, wave["v(stb)"], half, wave["v(clk0)"], half, windows, first_clk)
    clk_high = between(t, wave["v(clk0)"], wave["v(clk0)"], half, windows, "fall")
    clk_to_clkb = between(t, wave["v(clk0)"], wave["v(clkb)"], half, windows, "rise")

    data = wave["v(dqn)"] - wave["v(vref)"]
    pd_rise, pd_fall = every_edge_delay(t, data, 0.0, wave["v(pd_amp)"], half, windows)
    pd_data_rise, pd_data_fall = every_edge_delay(t, data, 0.0, wave["v(pd_data)"], half, windows)

    # at slow the last step's clock leaves the phase trim after the run ends
    trim_even, trim_odd = trim_delays(t, wave["v(clk0)"], wave["v(pd_clk)"], wave["v(pd_clkb)"], half, windows[:-1])

    # one edge a UI while toggling, as in a burst
    toggle_time = len(windows) * 2 * BURST_PERIODS * UI
    supply = {name: burst_current(t, -wave[f"i({source})"], windows, toggle_time) * 1e6
              for name, source in (("stb", "vstb"), ("bit", "vbit"), ("ctr", "vctr"), ("ref", "vref"))}

    ps = 1e12
    order = np.argsort(ctr_codes)
    return {
        "rx_amp_delay_ps": float(np.mean((amp_rise + amp_fall) / 2) * ps),
        "rx_amp_delay_rise_ps": float(np.mean(amp_rise) * ps),
        "rx_amp_delay_fall_ps": float(np.mean(amp_fall) * ps),
        "dqs_gate_delay_ps": float(np.mean((gate_rise + gate_fall) / 2) * ps),
        "ctr_delay": table(ctr_codes, (ctr_rise + ctr_fall) / 2),
        "dsk_delay": table(dsk_codes, (dsk_rise + dsk_fall) / 2),
        "duty_error_by_code": {"codes": [int(ctr_codes[k]) for k in order],
                               "dsk_codes": [int(dsk_codes[k]) for k in order],
                               "clk_ps": [round(float(clk_high[k]) * ps - UI_PS, 2) for k in order],
                               "clkb_ps": [round(float(clk_to_clkb[k]) * ps - UI_PS, 2) for k in order]},
        "first_pulse": {"codes": [int(ctr_codes[k]) for k in order],
                        "dsk_codes": [int(dsk_codes[k]) for k in order],
                        "input_ps": round(2 * UI_PS, 2),
                        "stb_ps": [round(first_stb[k] * ps, 2) for k in order],
                        "clk_ps": [round(first_clk[k] * ps, 2) for k in order]},
        "pd_amp_delay_ps": (pd_rise + pd_fall) / 2 * ps,
        "pd_amp_delay_rise_ps": pd_rise * ps,
        "pd_amp_delay_fall_ps": pd_fall * ps,
        "pd_data_delay_rise_ps": pd_data_rise * ps,
        "pd_data_delay_fall_ps": pd_data_fall * ps,
        "pd_trim_even_ps": trim_even * ps,
        "pd_trim_odd_ps": trim_odd * ps,
        "strobe_supply_ua": supply,
    }


def characterise_strobe(env, folder, channel, loads):
    vdd = float(env["SIGNOFF_VDD"])
    stimulus, schedule, stop = strobe_stimulus(vdd)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.spice").write_text(stimulus)
    includes = [channel, *(LANE / name for name in ("rx_strobe.spice", "rx_bit.spice")), folder / "stimulus.spice"]
    values = {"tstop": f"{stop:.6e}", "tmax": "200p", **{name: f"{loads[name]:.3f}f" for name in PD_LOADS}}
    text = deck_text("char_strobe", env, includes, values)

    # where KLU finds no operating point (it fails at fast since the detector comparator's trim
    # legs came in), the whole deck runs again under Sparse, whose gmin stepping finds it
    log, code, cpu = spice.run(folder, text)
    if OPERATING_POINT_FAILURE in log:
        text = sparse_deck(text)
        log, code, spent = spice.run(folder, text)
        cpu += spent
    spice.check(log, code, folder, CharacterisationError)
    wave = measure.read_wrdata(folder / "strobe.txt", STROBE_PROBES)
    return strobe_figures(wave, schedule, stop, vdd), cpu


# detector deck: words of PD_WORD_UI, each with one admitted transition at boundary 1 or none,
# the clock phase stepped word by word. A transition meets a CLKB rise (odd edge) in a word that
# starts on an even UI and a CLK rise (even edge) in one that starts on an odd UI, so the word
# before the first even-edge word is one UI longer, its compare and reset one UI later. A
# transition at boundary 2 would meet a CLK rise too, but at slow its sequence is still running
# at the compare 4.5 UI later. The run-in ends with a compare and a reset, as a blank word does,
# so the first word, blank, gives the reset pedestal. The counted words give each data sense on
# each clock edge two phases about the zero, and their order mixes the phase of the word before,
# from which the integrator carries charge. The words at +-250 ps come last, so that no counted
# word follows them, and only make sure that the comparator changes its decision, for its delay.
PD_WORD_UI = 8
PD_RUN_IN_UI = 4
PD_WORDS = ((None, None),
            (150.0, 1), (-50.0, 1), (-50.0, 1), (150.0, 1),
            (-50.0, 0), (150.0, 0), (150.0, 0), (-50.0, 0),
            (250.0, 0), (-250.0, 0))
PD_PEDESTAL_WORD = 0
PD_FIT_LIMIT_PS = 200.0
PD_EDGE = 50e-12
PD_EDGE_NAMES = ("rise_even", "rise_odd", "fall_even", "fall_odd")


def pd_schedule(words=PD_WORDS):
    """Word starts (s) and the run's end, 1.5 UI after the last compare strobe.

    Every word's compare comes 1.5 UI before the next word, the run-in's too.

    Each word with a transition starts on the UI whose parity puts its boundary 1 before the
    clock edge that the word names (0 for CLK, 1 for CLKB).
    """
    slots = []
    slot = PD_RUN_IN_UI
    for phase, edge in words:
        if phase is not None and (slot + 1) % 2 != edge:
            slot += 1
        slots.append(slot)
        slot += PD_WORD_UI
    return [k * UI for k in slots], slot * UI


def pd_stimulus(vdd, words=PD_WORDS):
    starts, stop = pd_schedule(words)

    def ramp_points(edges, start_level):
        level = start_level
        points = [(0.0, level)]
        for t_edge, new in edges:
            if new == level:
                continue
            points += [(t_edge - PD_EDGE / 2, level), (t_edge + PD_EDGE / 2, new)]
            level = new
        points.append((stop, level))
        return np.array(points)

    # clock edges mid-UI, clk rising on even UI
    slots = int(round(stop / UI))
    clock = [((n + 0.5) * UI, vdd if n % 2 == 0 else 0.0) for n in range(slots)]
    clock_b = [(t, vdd - level) for t, level in clock]

    # compare 1.5 UI and reset 0.5 UI before the next word, whatever the word's length
    data, enable, reset = [], [], []
    compare = [(starts[0] - 1.5 * UI, vdd), (starts[0] - UI, 0.0)]
    level = 0.0
    for start, end, (phase, _) in zip(starts, starts[1:] + [stop], words):
        if phase is not None:
            level = vdd - level
            data.append((start + UI - phase * 1e-12, level))
        enable += [(start - 0.5 * UI, vdd), (start + 3.5 * UI, 0.0)]
        reset += [(start - 0.5 * UI - 20e-12, 0.0), (end - 1.5 * UI + 20e-12, vdd)]
        compare += [(end - 1.5 * UI, vdd), (end - UI, 0.0)]

    lines = [f"vclk clksrc 0 " + prbs.pwl_text(ramp_points(clock[1:], 0.0)),
             f"vclkb clkbsrc 0 " + prbs.pwl_text(ramp_points(clock_b[1:], vdd)),
             f"vdata datasrc 0 " + prbs.pwl_text(ramp_points(data, 0.0)),
             f"ven ensrc 0 " + prbs.pwl_text(ramp_points(enable, 0.0)),
             f"vrst rstsrc 0 " + prbs.pwl_text(ramp_points(reset, vdd)),
             f"vcmp cmpsrc 0 " + prbs.pwl_text(ramp_points(compare, 0.0))]
    return "\n".join(lines) + "\n", starts, stop


PD_PROBES = ["v(d)", "v(clk)", "v(clkb)", "v(cmp)", "v(vint)", "v(vrefpd)", "v(dec)", "i(vddpd)", "i(vddcmp)"]


def carry_fit(phase_ps, charge_mv, previous_mv, edges):
    """Gain, zero of each edge kind and carry from word readings.

    Each reading is G * (phase - zero of its kind) + carry * the previous word's reading, all
    less the pedestal. edges names each word's kind from PD_EDGE_NAMES. Returns (gain in mV/ps,
    {kind: zero in ps}, carry as a fraction).
    """
    phase_ps, charge_mv, previous_mv = (np.asarray(v, float) for v in (phase_ps, charge_mv, previous_mv))
    if not phase_ps.shape == charge_mv.shape == previous_mv.shape == (len(edges),):
        raise CharacterisationError("readings, phases and edge kinds differ in length")
    unknown = [name for name in edges if name not in PD_EDGE_NAMES]
    if unknown:
        raise CharacterisationError(f"unknown edge kinds {unknown}")
    columns = [phase_ps] + [np.array([name == kind for name in edges], float) for kind in PD_EDGE_NAMES]
    matrix = np.column_stack(columns + [previous_mv])
    if len(edges) <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise CharacterisationError("the detector words do not fix a gain, a zero for every edge kind and a carry")
    solution = np.linalg.lstsq(matrix, charge_mv, rcond=None)[0]
    gain = float(solution[0])
    if gain == 0:
        raise CharacterisationError("flat line fit")
    zeros = {kind: float(-solution[1 + k] / gain) for k, kind in enumerate(PD_EDGE_NAMES)}
    return gain, zeros, float(solution[-1])


def pd_zeros(zeros):
    """Mixed, rising, falling, even and odd zeros from the zero of each edge kind, equal weights."""
    def mean(*kinds):
        return float(np.mean([zeros[kind] for kind in kinds]))
    return {"pd_zero_ps": mean(*PD_EDGE_NAMES),
            "pd_zero_rise_ps": mean("rise_even", "rise_odd"), "pd_zero_fall_ps": mean("fall_even", "fall_odd"),
            "pd_zero_even_ps": mean("rise_even", "fall_even"), "pd_zero_odd_ps": mean("rise_odd", "fall_odd")}


def pd_figures(wave, starts, vdd, words=PD_WORDS):
    t = wave["time"]
    half = vdd / 2
    compares = measure.crossings(t, wave["v(cmp)"], half, "rise")
    if len(compares) != len(starts) + 1 or len(words) != len(starts):
        raise CharacterisationError(f"{len(compares)} compare strobes for {len(starts)} words and the run-in")
    compares = compares[1:]
    try:
        transitions = measure.detector_phases(t, wave["v(d)"], wave["v(clk)"], wave["v(clkb)"], vdd, UI)
    except ValueError as problem:
        raise CharacterisationError(f"detector phase: {problem}") from None
    held = wave["v(vint)"] - wave["v(vrefpd)"]
    readings = np.array([float(np.interp(t_compare - 10e-12, t, held)) for t_compare in compares])
    if any(phase is not None for phase, _ in words[:PD_PEDESTAL_WORD + 1]):
        raise CharacterisationError("the pedestal word and the words before it must be blank")
    base = readings[PD_PEDESTAL_WORD]

    level = 0
    points = []
    for index, (start, (phase, edge)) in enumerate(zip(starts, words)):
        inside = transitions[(transitions[:, 0] > start) & (transitions[:, 0] < start + 3 * UI)]
        if phase is None:
            if inside.size:
                raise CharacterisationError("a data edge in a blank word")
            continue
        if len(inside) != 1:
            raise CharacterisationError(f"{len(inside)} data edges in a word, expected 1")
        _, at_pins, rising, parity = inside[0]
        level = 1 - level
        if int(rising) != level or int(parity) != edge:
            raise CharacterisationError(f"word {index}: its transition is not the {'rising' if level else 'falling'} "
                                        f"one before a {'CLKB' if edge else 'CLK'} rise that the deck places")
        if abs(phase) > PD_FIT_LIMIT_PS:
            continue
        if index == 0 or abs(words[index - 1][0] or 0.0) > PD_FIT_LIMIT_PS:
            raise CharacterisationError(f"word {index} is counted but follows a large word")
        kind = f"{'rise' if rising else 'fall'}_{'odd' if parity else 'even'}"
        points.append((at_pins * 1e12, (readings[index] - base) * 1e3, (readings[index - 1] - base) * 1e3, kind))
    if len(points) < 4:
        raise CharacterisationError("too few detector words")

    phase_ps = np.array([p[0] for p in points])
    charge_mv = np.array([p[1] for p in points])
    previous_mv = np.array([p[2] for p in points])
    kinds = [p[3] for p in points]
    gain, zeros, carry = carry_fit(phase_ps, charge_mv, previous_mv, kinds)
    fitted = np.array([gain * (phase - zeros[kind]) + carry * before
                       for phase, before, kind in zip(phase_ps, previous_mv, kinds)])

    # decision delay wherever the decision changed; a decision still on its way at the end of
    # the run would hide the last word's delay
    delays = []
    dec = wave["v(dec)"]
    if 0.1 * vdd < dec[-1] < 0.9 * vdd:
        raise CharacterisationError(f"the comparator's decision is at {dec[-1]:.2f} V at the end of the run")
    changes = measure.crossings(t, dec, half, "both")
    for t_compare in compares:
        after = changes[(changes > t_compare) & (changes < t_compare + PD_WORD_UI * UI)]
        if after.size:
            delays.append(after[0] - t_compare)

    # a comparator that holds one decision through every word, the +-250 ps words too, has no
    # decision delay to read; it is recorded as such, because the model can still judge the loop
    stuck = None
    if not delays:
        levels = np.array([np.interp(t_compare + PD_WORD_UI * UI / 2, t, dec) for t_compare in compares])
        if not (np.all(levels > half) or np.all(levels < half)):
            raise CharacterisationError("the comparator's decision changed without a crossing")
        stuck = "late" if levels[0] > half else "early"

    window = (starts[0], starts[-1] + PD_WORD_UI * UI)
    core = measure.charge(t, -wave["i(vddpd)"], *window) / (window[1] - window[0])
    comparator = measure.charge(t, -wave["i(vddcmp)"], *window) / (window[1] - window[0])
    return {
        "pd_gain_mv_per_ps": gain,
        **pd_zeros(zeros),
        "pd_zero_by_edge": zeros,
        "pd_carry": carry,
        "pd_fit_rms_mv": float(np.sqrt(np.mean((charge_mv - fitted) ** 2))),
        "pd_pedestal_mv": base * 1e3,
        "pd_dec_delay_ps": float(np.max(delays) * 1e12) if delays else None,
        "pd_stuck_decision": stuck,
        "pd_points": [{"phase_ps": round(float(p), 2), "charge_mv": round(float(c), 2),
                       "previous_mv": round(float(b), 2), "edge": k}
                      for p, c, b, k in points],
        "pd_core_ua": core * 1e6,
        "pd_comparator_ua": comparator * 1e6,
    }


def characterise_pd(env, folder):
    vdd = float(env["SIGNOFF_VDD"])
    stimulus, starts, stop = pd_stimulus(vdd)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.spice").write_text(stimulus)
    text = deck_text("char_pd", env, [folder / "stimulus.spice"], {"tstop": f"{stop:.6e}", "tmax": "50p"})
    _, cpu = run_ngspice(folder, text)
    wave = measure.read_wrdata(folder / "pd.txt", PD_PROBES)
    return pd_figures(wave, starts, vdd), cpu


# sampler decks

def mismatch_header(env, folder):
    """The corner's header with the MOS models swapped for their mismatch variant."""
    text = Path(env["SIGNOFF_HEADER"]).read_text()
    swapped, count = re.subn(r"(cornerMOSlv\.lib\s+)(mos_[a-z]+)\s*$", r"\1\2_mismatch", text, flags=re.MULTILINE)
    if count != 1:
        raise CharacterisationError("header: no single low-voltage MOS library line to swap for mismatch")
    path = Path(folder) / "header_mismatch.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(swapped)
    return path


def searched_offsets(found, where="char_sampler"):
    """Each copy's offset from the deck's bisection, and the width of the bracket that it ends in, in mV.

    The search halves a window of +-window_mv offset_tries times, so each offset is the middle
    of a bracket of 2 window / 2**tries. An offset in the outermost bracket of its window may lie
    beyond the window, so it fails.
    """
    tries, = require(found, ["offset_tries"], where)
    if tries < 1 or tries != int(tries):
        raise CharacterisationError(f"{where}: {tries:g} bisection tries")
    offsets, brackets = {}, {}
    for copy in OFFSET_COPIES:
        offset, window = require(found, [f"offset_{copy}_mv", f"window_{copy}_mv"], where)
        if window <= 0:
            raise CharacterisationError(f"{where}: search window of {copy} is {window:g} mV")
        bracket = 2 * window / 2 ** int(tries)
        if abs(offset) > window - bracket:
            raise CharacterisationError(f"{where}: offset of {copy} at {offset:.3f} mV, the edge of its "
                                        f"+-{window:g} mV search")
        offsets[f"offset_{copy}_mv"] = offset
        brackets[copy] = bracket
    return offsets, brackets


def fine_trim_steps(offsets_mv, bracket_mv):
    """The detector comparator's 7-bit trim step about mid-code, mean and largest, with their resolutions, in mV.

    offsets_mv holds the offsets at codes 63 to 66 in order. The mean keeps the trim's sign, and
    the largest is the largest magnitude of the three single steps, so a step against the trim's
    direction counts too. Each offset lies within half its bracket, so a single step resolves a
    whole bracket and the mean over three steps a third of one.
    """
    offsets = np.asarray(offsets_mv, float)
    if offsets.shape != (len(FINE_COPIES),) or not np.all(np.isfinite(offsets)) or not bracket_mv > 0:
        raise CharacterisationError(f"7-bit trim: offsets {', '.join(map(str, offsets_mv))} mV with a "
                                    f"bracket of {bracket_mv} mV")
    steps = np.diff(offsets)
    return {"pd_trim_step_mv": float(offsets[-1] - offsets[0]) / steps.size,
            "pd_trim_step_max_mv": float(np.max(np.abs(steps))),
            "pd_trim_step_resolution_mv": bracket_mv / steps.size,
            "pd_trim_step_max_resolution_mv": bracket_mv,
            "pd_trim_steps_mv": dict(zip(FINE_STEPS, steps.tolist()))}


def characterise_sampler(env, folder, clock_to_q=True):
    """Offsets, aperture and clock to Q in one deck; the noise copy in a deck of its own, with no clock to follow.

    Without clock_to_q the deck stops after the aperture, and the clock to Q and the
    sampling instant after the clock edge are left out.
    """
    folder = Path(folder)
    log, cpu = run_ngspice(folder, deck_text("char_sampler", env, values={"clock_to_q": str(int(clock_to_q))}))
    found = figures_of(log)
    offsets, brackets = searched_offsets(found)
    names = ["aperture_ps"]
    if clock_to_q:
        names += ["sample_delay_ps", "clk_to_q_rise_ps", "clk_to_q_fall_ps"]
    elif "clk_to_q_rise_ps" in found:
        raise CharacterisationError("char_sampler ran its clock to Q transient though it was not asked to")
    values = {**offsets, "offset_brackets_mv": brackets, **dict(zip(names, require(found, names, "char_sampler")))}
    log, cpu_noise = run_ngspice(folder / "noise", deck_text("char_noise", env))
    found = figures_of(log)
    values["noise_density_nv"], = require(found, ["noise_density_nv"], "char_noise")
    node, split = require(found, ["noise_node_v", "noise_split_mv"], "char_noise")
    vdd = float(env["SIGNOFF_VDD"])
    if node < vdd / 2 or split > 20:
        raise CharacterisationError(f"char_noise: noise bias off balance ({node:.3f} V, {split:.1f} mV apart)")
    return values, cpu + cpu_noise


def characterise_mismatch(env, folder):
    folder = Path(folder)
    header = mismatch_header(env, folder)
    text = deck_text("char_mismatch", dict(env, SIGNOFF_HEADER=str(header)))
    log, cpu = run_ngspice(folder, text)
    samples = [float(m.group(2)) for m in map(FIGURE.match, log.splitlines())
               if m and m.group(1) == "offset_sample_mv"]
    if len(samples) < 5 or not np.all(np.isfinite(samples)):
        raise CharacterisationError(f"char_mismatch: {len(samples)} offset samples")
    if np.any(np.abs(samples) > 63):
        raise CharacterisationError("char_mismatch: an offset at the end of the search range")
    return samples, cpu


def characterise_input(env, folder):
    log, cpu = run_ngspice(folder, deck_text("char_input", env))
    names = ["dq_input_cap_ff", "dqs_input_cap_ff", *PD_LOADS]
    found = dict(zip(names, require(figures_of(log), names, "char_input")))
    for name in PD_LOADS:
        if not 0 < found[name] < 1000:
            raise CharacterisationError(f"char_input: {name} is {found[name]:.4g} fF")
    return found, cpu


# the parameter file

def noise_rms_mv(density_nv, aperture_ps):
    """Input noise of a sampler that integrates over its aperture: white density over 1/(2 aperture)."""
    if density_nv <= 0 or aperture_ps <= 0:
        raise CharacterisationError("noise density and aperture must be positive")
    bandwidth = 1 / (2 * aperture_ps * 1e-12)
    return density_nv * 1e-9 * np.sqrt(bandwidth) * 1e3


def trimmed_residual(offset_mv, step_mv):
    """What is left of an offset after the nearest whole trim code, in mV."""
    if step_mv == 0:
        raise CharacterisationError("a trim step of zero")
    return offset_mv - step_mv * round(offset_mv / step_mv)


def check_table(name, values, last_code):
    """Refuse a delay table that does not rise steadily from code 0 to last_code.

    A step more than STEP_FACTOR times larger or smaller than a neighbouring step is
    taken as a lost edge or a period slip in the run that made the table.
    """
    codes = np.asarray(values.get("codes", []), float)
    delays = np.asarray(values.get("delay_ps", []), float)
    if codes.size < 3 or codes.size != delays.size:
        raise CharacterisationError(f"{name}: needs at least three codes with one delay each")
    if codes[0] != 0 or codes[-1] != last_code or np.any(np.diff(codes) <= 0):
        raise CharacterisationError(f"{name}: codes must ascend from 0 to {last_code}")
    if not np.all(np.isfinite(delays)) or np.any(np.diff(delays) <= 0):
        raise CharacterisationError(f"{name}: delay does not rise with code ({', '.join(f'{d:.0f}' for d in delays)} ps)")
    slopes = np.diff(delays) / np.diff(codes)
    for k in range(1, slopes.size):
        ratio = slopes[k] / slopes[k - 1]
        if not 1 / STEP_FACTOR <= ratio <= STEP_FACTOR:
            raise CharacterisationError(
                f"{name}: step of {slopes[k]:.2f} ps a code from code {codes[k]:.0f} against {slopes[k - 1]:.2f} "
                f"below it, more than a factor {STEP_FACTOR:g} apart")
    return values


def check_parameters(values):
    check_table("ctr_delay", values["ctr_delay"], 255)
    check_table("dsk_delay", values["dsk_delay"], 31)
    return values


def strobe_latency_ps(values, code, dsk_code=16):
    """Pad to sampler clock at a centring code, with the deskew at dsk_code."""
    fixed = values["rx_amp_delay_ps"] + values["dqs_gate_delay_ps"]
    fixed += np.interp(dsk_code, values["dsk_delay"]["codes"], values["dsk_delay"]["delay_ps"])
    return fixed + np.interp(code, values["ctr_delay"]["codes"], values["ctr_delay"]["delay_ps"])


def ctr_code_limit(values, preamble=PREAMBLE_UI):
    """Largest centring code whose strobe latency stays below the preamble."""
    codes = np.arange(256)
    below = codes[strobe_latency_ps(values, codes) < preamble * UI_PS]
    if below.size == 0:
        raise CharacterisationError(f"the strobe latency passes {preamble} UI at centring code 0")
    return int(below[-1])


def centre_code(ctr_table, fixed_ps, guard=16, preamble=8):
    """Least latency whose mid-bit code lies inside the range with guard codes both sides."""
    codes = np.arange(ctr_table["codes"][0], ctr_table["codes"][-1] + 1)
    delays = np.interp(codes, ctr_table["codes"], ctr_table["delay_ps"])
    for latency in range(preamble + 1):
        target = (latency + 0.5) * UI_PS - fixed_ps
        code = int(codes[np.argmin(np.abs(delays - target))])
        if guard <= code <= codes[-1] - guard:
            return code
    raise CharacterisationError("no centring code puts the strobe mid-bit within the preamble")


def parameters(env, strobe, sampler, samples, inputs, pd):
    step = (sampler["offset_code31_mv"] - sampler["offset_code0_mv"]) / 31
    brackets = sampler["offset_brackets_mv"]
    fine = fine_trim_steps([sampler[f"offset_{copy}_mv"] for copy in FINE_COPIES],
                           max(brackets[copy] for copy in FINE_COPIES))
    dsk_mid = float(np.interp(16, strobe["dsk_delay"]["codes"], strobe["dsk_delay"]["delay_ps"]))
    fixed = strobe["rx_amp_delay_ps"] + strobe["dqs_gate_delay_ps"] + dsk_mid
    code = centre_code(strobe["ctr_delay"], fixed)
    duty = strobe["duty_error_by_code"]
    # the comparator's own copy at mid-code, so the residual and the step come from the same copies
    comparator_threshold = sampler["offset_fine64_mv"] - pd["pd_pedestal_mv"]
    values = {
        "generator": "model/make_blocks.py (signoff sim signoff/rdphy.toml model, which runs model/characterise.py)",
        "corner": env["SIGNOFF_CORNER"],
        "process": env["SIGNOFF_PROCESS"],
        "vdd": float(env["SIGNOFF_VDD"]),
        "temp": float(env["SIGNOFF_TEMP"]),
        "ui_ps": UI_PS,
        "dq_input_cap_ff": round(inputs["dq_input_cap_ff"], 2),
        "dqs_input_cap_ff": round(inputs["dqs_input_cap_ff"], 2),
        **{name: round(inputs[name], 2) for name in PD_LOADS},
        "rx_amp_delay_ps": round(strobe["rx_amp_delay_ps"], 2),
        "pd_amp_delay_ps": round(strobe["pd_amp_delay_ps"], 2),
        **{name: round(strobe[name], 2) for name in PD_PATH_KEYS},
        "dqs_gate_delay_ps": round(strobe["dqs_gate_delay_ps"], 2),
        "ctr_delay": strobe["ctr_delay"],
        "dsk_delay": strobe["dsk_delay"],
        "duty_error_ps": round(float(np.interp(code, duty["codes"], duty["clk_ps"])), 2),
        "duty_error_code": code,
        "duty_error_by_code": duty,
        "sampler_offset_mv": round(sampler["offset_code16_mv"], 3),
        "trim_step_mv": round(step, 3),
        "sampler_offset_code0_mv": round(sampler["offset_code0_mv"], 3),
        "sampler_offset_code31_mv": round(sampler["offset_code31_mv"], 3),
        **({} if samples is None else {"sampler_sigma_mv": round(float(np.std(samples, ddof=1)), 3),
                                       "sampler_sigma_samples": len(samples)}),
        "input_noise_mv_rms": round(noise_rms_mv(sampler["noise_density_nv"], sampler["aperture_ps"]), 3),
        "input_noise_density_nv": round(sampler["noise_density_nv"], 3),
        "sampler_aperture_ps": round(sampler["aperture_ps"], 2),
        **({"sampler_sample_delay_ps": round(sampler["sample_delay_ps"], 2),
            "sampler_clk_to_q_ps": round(max(sampler["clk_to_q_rise_ps"], sampler["clk_to_q_fall_ps"]), 2)}
           if "clk_to_q_rise_ps" in sampler else {}),
        "pd_gain_mv_per_ps": round(pd["pd_gain_mv_per_ps"], 4),
        **{name: round(pd[name], 2) for name in PD_ZERO_KEYS},
        "pd_zero_by_edge": {kind: round(pd["pd_zero_by_edge"][kind], 2) for kind in PD_EDGE_NAMES},
        "pd_carry": round(pd["pd_carry"], 4),
        "pd_fit_rms_mv": round(pd["pd_fit_rms_mv"], 2),
        "pd_pedestal_mv": round(pd["pd_pedestal_mv"], 3),
        "pd_residual_mv": round(trimmed_residual(comparator_threshold, fine["pd_trim_step_mv"]), 3),
        **{name: round(fine[name], 3) for name in FINE_FIGURES},
        "pd_trim_steps_mv": {kind: round(value, 3) for kind, value in fine["pd_trim_steps_mv"].items()},
        "pd_trim_offsets_mv": {copy[len("fine"):]: round(sampler[f"offset_{copy}_mv"], 3) for copy in FINE_COPIES},
        "pd_dec_delay_ps": None if pd["pd_dec_delay_ps"] is None else round(pd["pd_dec_delay_ps"], 2),
        **({"pd_stuck_decision": pd["pd_stuck_decision"]} if pd["pd_stuck_decision"] else {}),
        "pd_points": pd["pd_points"],
        "first_pulse": strobe["first_pulse"],
        "supply_ua": {
            "bit": round(strobe["strobe_supply_ua"]["bit"], 1),
            "stb": round(strobe["strobe_supply_ua"]["stb"], 1),
            "ctr": round(strobe["strobe_supply_ua"]["ctr"] + pd["pd_core_ua"] + pd["pd_comparator_ua"], 1),
            "ref": round(strobe["strobe_supply_ua"]["ref"], 1),
        },
        "supply_covers": {
            "bit": "dsk_delay, both samplers and the deserialiser's clock buffers; the deserialiser's flops are not simulated",
            "stb": "dqs_park, rx_amp, dqs_gate and ctr_delay",
            "ctr": "the detector's rx_amp, matching and phase-trim dsk_delay, pd_core and its comparator; pd_timer is not simulated",
            "ref": "rx_vref",
        },
    }
    check_parameters(values)
    placed = {}
    for key, value in values.items():
        placed[key] = value
        if key == "dsk_delay":
            placed["ctr_code_limit"] = ctr_code_limit(values)
    return placed


def require_keys(values, bench):
    """The parameter file, if it holds every key that the bench reads."""
    if bench not in BENCH_KEYS:
        raise CharacterisationError(f"no bench {bench!r}, only {', '.join(BENCH_KEYS)}")
    missing = [key for key in BENCH_KEYS[bench] if key not in values]
    if missing:
        raise CharacterisationError(f"the {bench} bench reads {', '.join(missing)}, which the parameter file lacks")
    return values


def characterise(env, folder, channel, bench="lane"):
    """The decks that the bench needs, run at the corner; returns (parameters, cpu seconds by deck)."""
    if bench not in BENCH_DECKS:
        raise CharacterisationError(f"no bench {bench!r}, only {', '.join(BENCH_DECKS)}")
    decks = BENCH_DECKS[bench]
    folder = Path(folder)
    cpu = {}
    inputs, cpu["char_input"] = characterise_input(env, folder / "char_input")
    strobe, cpu["char_strobe"] = characterise_strobe(env, folder / "char_strobe", channel, inputs)
    sampler, cpu["char_sampler"] = characterise_sampler(env, folder / "char_sampler",
                                                        "sampler_clk_to_q_ps" in BENCH_KEYS[bench])
    samples = None
    if "char_mismatch" in decks:
        samples, cpu["char_mismatch"] = characterise_mismatch(env, folder / "char_mismatch")
    pd, cpu["char_pd"] = characterise_pd(env, folder / "char_pd")
    return require_keys(parameters(env, strobe, sampler, samples, inputs, pd), bench), cpu


def count_lines(folder, cpu):
    """One note a deck run: its timepoints, iterations and the ngspice process's CPU seconds."""
    lines = []
    for name, seconds in cpu.items():
        counts = deck_counts(Path(folder) / name)
        lines.append(f"{name}: {counts['timepoints']} timepoints, {counts['iterations']} iterations, "
                     f"{seconds:.1f} CPU s")
    return lines


def write_parameters(path, values):
    Path(path).write_text(json.dumps(values, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description="characterise the blocks at the signoff corner")
    parser.add_argument("--out", type=Path, help="parameter file, default blocks.json in SIGNOFF_DIR")
    parser.add_argument("--check", type=Path, metavar="FILE", help="check the delay tables of a parameter file and run nothing")
    parser.add_argument("--bench", choices=sorted(BENCH_DECKS), default="lane",
                        help="run the decks that this bench reads, by default the lane's, which are all of them")
    args = parser.parse_args()
    if args.check:
        check_parameters(json.loads(args.check.read_text()))
        print(f"{args.check}: delay tables rise steadily")
        return
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    channel_dir = folder / "channel"
    subprocess.run([sys.executable, "-m", "model.channel", "--out", str(channel_dir)], cwd=ROOT, check=True)
    values, cpu = characterise(env, folder, channel_dir / "channel.spice", args.bench)
    write_parameters(args.out or folder / "blocks.json", values)
    for line in count_lines(folder, cpu):
        print(line)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (CharacterisationError, OSError, ValueError, KeyError, subprocess.CalledProcessError) as problem:
        print(f"characterisation failed: {problem}", file=sys.stderr)
        sys.exit(1)
