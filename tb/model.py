import json
import math
import re
from pathlib import Path

import numpy as np

UI = 625.0
CLK_PS = 10000
LANES = 8

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "rdphy_pkg.sv"


def package_value(name, path=PACKAGE):
    """One `localparam int NAME = VALUE;` line of the logic's package."""
    found = re.findall(rf"^\s*localparam int {name} = (-?\d+);", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path} has {len(found)} lines for {name}")
    return int(found[0])


ADMIT = range(package_value("ADMIT_FIRST"), package_value("ADMIT_LAST") + 1)

# far-end DQ-to-DQS skews, DQ0 first
SKEWS_PS = (20.0, -35.0, 50.0, -15.0, 65.0, -50.0, 5.0, -25.0)
SKEWS = np.asarray(SKEWS_PS)

# training pattern seeds, DQ0 first
SEEDS = (0x7F, 0x3A, 0x55, 0x1C, 0x66, 0x2B, 0x71, 0x0E)

REQUIRED = (
    "generator", "corner", "process", "vdd", "temp", "ui_ps",
    "dq_input_cap_ff", "dqs_input_cap_ff", "rx_amp_delay_ps", "pd_amp_delay_ps",
    "dqs_gate_delay_ps", "ctr_delay", "dsk_delay", "duty_error_ps",
    "sampler_offset_mv", "trim_step_mv", "pd_trim_step_mv", "sampler_sigma_mv", "input_noise_mv_rms",
    "sampler_aperture_ps", "sampler_clk_to_q_ps", "pd_gain_mv_per_ps", "pd_zero_ps",
    "pd_residual_mv", "pd_dec_delay_ps", "supply_ua", "ctr_code_limit",
    "pd_zero_by_edge", "pd_data_delay_rise_ps", "pd_data_delay_fall_ps", "pd_trim_even_ps", "pd_trim_odd_ps",
)

# the detector's zero for each data sense and clock edge
EDGE_KINDS = ("rise_even", "rise_odd", "fall_even", "fall_odd")

# received data: levels about VREF, edge width as a fraction of UI, neighbour coupling
LEVEL_MV = 200.0
EDGE_FRACTION = 0.28
CROSSTALK_MV = 15.0

# comparators drawn without mismatch: DQ0's two samplers and the detector's, as in the transistor lane
NOMINAL = (0, 8, 16)

# the detector's comparator takes a quarter and a half-weight trim bit (TQ, TH) below bit 0, which
# every sampler ties high, so a sampler at code 16 is the detector's comparator at code 67
PD_TRIM_LAST = 127
PD_SAMPLER_CODE = 67

# deserialiser output delay after its loading edge
DESER_PS = 150.0

# largest ratio of one delay table segment's slope to the table's median slope, either way
SLOPE_SPREAD = 2.0


def load_params(path):
    with open(path) as stream:
        params = json.load(stream)
    check_params(params)
    return params


def check_params(params):
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise ValueError(f"parameter file lacks {', '.join(missing)}")
    if params["pd_dec_delay_ps"] is None:
        raise ValueError("the detector's comparator never changed its decision, so it has no decision delay")
    if float(params["ui_ps"]) != UI:
        raise ValueError(f"ui_ps is {params['ui_ps']}, the logic runs at {UI}")
    for name, last in (("ctr_delay", 255), ("dsk_delay", 31)):
        table = params[name]
        codes, delays = table.get("codes"), table.get("delay_ps")
        if not codes or not delays or len(codes) != len(delays):
            raise ValueError(f"{name} needs codes and delay_ps of equal length")
        if codes[0] != 0 or codes[-1] != last or any(b <= a for a, b in zip(codes, codes[1:])):
            raise ValueError(f"{name} codes must ascend from 0 to {last}")
        if any(b <= a for a, b in zip(delays, delays[1:])):
            raise ValueError(f"{name} delays do not rise with code: {delays}")

        # a segment far off the table's own slope holds an edge lost or doubled in the characterisation
        slopes = np.diff(np.asarray(delays, float)) / np.diff(np.asarray(codes, float))
        median = float(np.median(slopes))
        for index, slope in enumerate(slopes):
            if not median / SLOPE_SPREAD <= slope <= median * SLOPE_SPREAD:
                raise ValueError(f"{name} rises {slope:.1f} ps a code from code {codes[index]} to "
                                 f"{codes[index + 1]}, against {median:.1f} ps a code over the table")
    zeros = params["pd_zero_by_edge"]
    if not isinstance(zeros, dict) or sorted(zeros) != sorted(EDGE_KINDS):
        raise ValueError(f"pd_zero_by_edge must name exactly {', '.join(EDGE_KINDS)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in zeros.values()):
        raise ValueError(f"pd_zero_by_edge holds a value that is not a finite number: {zeros}")
    limit = params["ctr_code_limit"]
    if isinstance(limit, bool) or not isinstance(limit, int) or not 0 <= limit <= 255:
        raise ValueError(f"ctr_code_limit is {limit!r}, a centring code from 0 to 255 is needed")
    steps = {name: params[name] for name in ("trim_step_mv", "pd_trim_step_mv")}
    for name, step in steps.items():
        if isinstance(step, bool) or not isinstance(step, (int, float)) or not math.isfinite(step) or step == 0:
            raise ValueError(f"{name} is {step!r}, a finite step other than zero is needed")

    # one TRIM_INVERT bit serves every comparator
    if (steps["trim_step_mv"] > 0) != (steps["pd_trim_step_mv"] > 0):
        raise ValueError(f"trim_step_mv {steps['trim_step_mv']} and pd_trim_step_mv {steps['pd_trim_step_mv']} "
                         "differ in sign")
    return params


def prbs7_steps(count, state):
    bits = np.zeros(count, dtype=np.int8)
    for k in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[k] = bit
    return bits, state


# the sequence's 127 states from state 1 on, the bit that each one makes, and where each stands
STATES = [1]
for _ in range(126):
    STATES.append(prbs7_steps(1, STATES[-1])[1])
CYCLE = np.array([prbs7_steps(1, state)[0][0] for state in STATES], dtype=np.int8)
PLACE = {state: index for index, state in enumerate(STATES)}


def prbs7(count, state):
    """count bits from state and the state after them, read from the stored cycle; a state outside
    the cycle (0 or above 127) goes bit by bit."""
    if state not in PLACE:
        return prbs7_steps(count, state)
    start = PLACE[state]
    bits = CYCLE[(start + np.arange(count)) % 127]
    return bits, STATES[(start + count) % 127]


class Analog:
    """Delays, comparators and the detector of the byte, from one block parameter file."""

    def __init__(self, params, seed=1, trips_mv=None, ctr_shift_ps=0.0):
        self.p = check_params(params)
        self.rng = np.random.default_rng(seed)
        self.ctr_codes = np.asarray(params["ctr_delay"]["codes"], float)
        self.ctr_ps = np.asarray(params["ctr_delay"]["delay_ps"], float)
        self.dsk_codes = np.asarray(params["dsk_delay"]["codes"], float)
        self.dsk_ps = np.asarray(params["dsk_delay"]["delay_ps"], float)
        self.step = float(params["trim_step_mv"])
        self.pd_step = float(params["pd_trim_step_mv"])
        self.noise = float(params["input_noise_mv_rms"])
        self.gain = float(params["pd_gain_mv_per_ps"])
        self.zero = float(params["pd_zero_ps"])
        self.zero_by_edge = {kind: float(value) for kind, value in params["pd_zero_by_edge"].items()}
        self.duty = float(params["duty_error_ps"])
        self.ctr_shift_ps = ctr_shift_ps

        # untrimmed trip points at code 16 (characterised as the input at which Q goes high): 8 even
        # samplers, 8 odd, then the detector's comparator
        sigma = float(params["sampler_sigma_mv"])
        mean = float(params["sampler_offset_mv"])
        raw = mean + sigma * np.random.default_rng(seed + 1000).standard_normal(17)
        raw[list(NOMINAL)] = mean
        if trips_mv is not None:
            for index, value in trips_mv.items():
                raw[index] = value
        self.raw_mv = raw
        # in place, the detector's comparator is left with the characterised residual at its best code
        best = PD_SAMPLER_CODE - round(raw[16] / self.pd_step)
        self.pd_best = int(min(PD_TRIM_LAST, max(0, best)))

    def pd_clock_offset(self, odd):
        """The phase trim's own delay to its CLK (even) or CLKB (odd) rise, less the table's at code 16."""
        measured = self.p["pd_trim_odd_ps"] if odd else self.p["pd_trim_even_ps"]
        return float(measured) - self.dsk(16)

    def pd_data_delay(self, rising=None):
        """DQ0 at the pad to D at pd_core's pins, for rising or falling data, or their mean."""
        rise, fall = float(self.p["pd_data_delay_rise_ps"]), float(self.p["pd_data_delay_fall_ps"])
        if rising is None:
            return 0.5 * (rise + fall)
        return rise if rising else fall

    def pd_zero(self, rising, odd):
        return self.zero_by_edge[f"{'rise' if rising else 'fall'}_{'odd' if odd else 'even'}"]

    def ctr(self, code):
        return float(np.interp(code, self.ctr_codes, self.ctr_ps)) + self.ctr_shift_ps

    def dsk(self, code):
        return float(np.interp(code, self.dsk_codes, self.dsk_ps))

    def strobe_ps(self, centre):
        return self.p["rx_amp_delay_ps"] + self.p["dqs_gate_delay_ps"] + self.ctr(centre)

    def trip_mv(self, index, code):
        """Input about VREF above which comparator index decides high (a sampler's Q, the detector's
        late); a positive trim step raises it with code, as on the transistors."""
        if index == 16:
            return self.p["pd_residual_mv"] + self.pd_step * (code - self.pd_best)
        return self.raw_mv[index] + self.step * (code - 16)

    def noise_mv(self, count=None):
        return self.rng.normal(0.0, self.noise, count)


def decide(input_mv, trip_mv, noise_mv=0.0):
    """A comparator's decision, high where its input about VREF lies above its trip point."""
    return (np.asarray(input_mv) + noise_mv - trip_mv > 0).astype(np.int64)


def neighbours(lanes, step):
    """Each lane's neighbour on one side, clipped into the byte, and whether it is there."""
    other = lanes + step
    valid = (other >= 0) & (other < LANES)
    return np.minimum(np.maximum(other, 0), LANES - 1), valid


# the whole byte's neighbours, for the common call
BYTE = np.arange(LANES)
BYTE_NEIGHBOURS = {step: neighbours(BYTE, step) for step in (-1, 1)}


class Lines:
    """Far-end levels of the eight DQ lines on one UI grid, held between bursts."""

    def __init__(self, t_ref):
        self.t_ref = t_ref
        # column 0 stands for every slot before the first, so a look-up is one clipped index
        self.held = np.zeros((LANES, 1 + (1 << 12)), dtype=np.int8)
        self.driven = -1

    def drive(self, slot, bits):
        end = slot + bits.shape[1]
        while end >= self.held.shape[1]:
            self.held = np.concatenate([self.held, np.zeros_like(self.held)], axis=1)
        if self.driven >= 0 and slot > self.driven + 1:
            self.held[:, 2 + self.driven:1 + slot] = self.held[:, 1 + self.driven:2 + self.driven]
        self.held[:, 1 + slot:1 + end] = bits
        self.driven = max(self.driven, end - 1)

    def level(self, lane, slot):
        return int(self.held[lane, min(max(slot, -1), self.driven) + 1])

    def levels(self, lanes, slots):
        # slots past the last driven one hold its level
        return self.held[lanes, np.minimum(np.maximum(slots, -1), self.driven) + 1]

    def voltages(self, lanes, t):
        """voltage() for arrays of lanes and far-end times."""
        lanes = np.asarray(lanes)
        t = np.asarray(t, float)
        x = (t - SKEWS[lanes] - self.t_ref) / UI
        slot = np.floor(x).astype(int)
        frac = x - slot
        here = self.levels(lanes, slot)
        before = self.levels(lanes, slot - 1)
        after = self.levels(lanes, slot + 1)
        value = np.where(here == 1, LEVEL_MV, -LEVEL_MV)
        half = EDGE_FRACTION / 2
        scale = np.ones_like(x)
        left = (frac < half) & (before != here)
        right = (frac > 1 - half) & (after != here)
        scale = np.where(left, 2 * (frac + half) / EDGE_FRACTION - 1, scale)
        scale = np.where(right, 1 - 2 * (frac - 1 + half) / EDGE_FRACTION, scale)
        value = value * scale

        for step in (-1, 1):
            other, valid = BYTE_NEIGHBOURS[step] if lanes is BYTE else neighbours(lanes, step)
            y = (t - SKEWS[other] - self.t_ref) / UI
            edge = np.round(y).astype(int)
            distance = np.abs(y - edge)
            change = self.levels(other, edge).astype(int) - self.levels(other, edge - 1).astype(int)
            near = valid & (distance < half)
            value = value + np.where(near, CROSSTALK_MV * change * (1 - distance / half), 0.0)
        return value

    def voltage(self, lane, t):
        """Level about VREF (mV) at the sampler input of a lane at far-end time t."""
        x = (t - SKEWS_PS[lane] - self.t_ref) / UI
        slot = math.floor(x)
        frac = x - slot
        here = self.level(lane, slot)
        value = LEVEL_MV if here else -LEVEL_MV
        half = EDGE_FRACTION / 2
        if frac < half:
            before = self.level(lane, slot - 1)
            if before != here:
                value *= 2 * (frac + half) / EDGE_FRACTION - 1
        elif frac > 1 - half:
            after = self.level(lane, slot + 1)
            if after != here:
                value *= 1 - 2 * (frac - 1 + half) / EDGE_FRACTION

        # a neighbour's edge couples in with its own sign
        for other in (lane - 1, lane + 1):
            if 0 <= other < LANES:
                y = (t - SKEWS_PS[other] - self.t_ref) / UI
                edge = round(y)
                distance = abs(y - edge)
                if distance < half:
                    change = self.level(other, edge) - self.level(other, edge - 1)
                    value += CROSSTALK_MV * change * (1 - distance / half)
        return value
