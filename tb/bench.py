import heapq
import math

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from tb.model import (
    ADMIT, BYTE, CLK_PS, DESER_PS, LANES, SEEDS, SKEWS_PS, UI, Analog, Lines, decide, prbs7,
)
from tb.offset_search import TRIM_INVERT

STATUS_NAMES = {
    0: "IDLE", 1: "BUSY", 2: "DONE", 3: "OFFSET_RANGE", 4: "OFFSET_TIMEOUT",
    5: "SWEEP_TIMEOUT", 6: "NO_WINDOW", 7: "DESKEW_RANGE", 8: "ALIGN",
    9: "PHASE_TIMEOUT", 10: "PHASE_RANGE",
}

BYTE_SHIFTS = 8 * np.arange(LANES)

# receiver events that tb/rdphy_bench.sv plays in one clk cycle, and their codes there
PLAN_EVENTS = 16
PLAN_KINDS = {"load": 1, "fall": 2, "dec": 3}

CODE_PORTS = ("centre_code", "deskew_code", "phase_code", "trim_even", "trim_odd", "trim_pd", "cal", "pd_hold")


def field(value, index, width=5):
    return (value >> (width * index)) & ((1 << width) - 1)


class Byte:
    """The memory, the channel's timing and the analog receiver around rdphy_ctrl."""

    plays = 0

    def __init__(self, dut, analog, phase_ps, gate_delay=4, strobe=True):
        self.dut = dut
        self.a = analog
        self.phase_ps = phase_ps
        self.gate_delay = gate_delay
        self.strobe = strobe
        self.lines = Lines(phase_ps)
        self.toggling = np.zeros(1 << 12, dtype=bool)
        self.last_slot = -1
        self.next_slot = 0
        self.events = []
        self.sequence = 0
        self.data_end = None
        self.states = list(SEEDS)
        self.sent = []
        self.received = []
        self.opening = None
        self.gate = 0
        self.code_moves_open = 0
        self.stopped = False
        self.ctr_drift_ps_per_clk = 0.0
        self.idle_decision = None
        self.gate_edges = []
        self.centre_changes = []
        self.centre = None
        self.codes_changed = False
        self.code_ports = [getattr(dut, name) for name in CODE_PORTS]

    # far-end slots, t_ref + slot * UI
    def slot_time(self, slot):
        return self.phase_ps + slot * UI

    def command(self, t_edge, bl32, phase):
        length = 32 if bl32 else 16
        t_first = t_edge + CLK_PS + (self.gate_delay - 1) * CLK_PS + phase * CLK_PS // 2 + self.phase_ps
        first = round((t_first - self.phase_ps) / UI)
        data = first + 8

        # the pattern runs on through seamless bursts and restarts after idle time
        if self.data_end != data:
            self.states = list(SEEDS)
        bits = np.zeros((LANES, length), dtype=np.int8)
        for lane in range(LANES):
            bits[lane], self.states[lane] = prbs7(length, self.states[lane])
        self.lines.drive(data, bits)
        self.data_end = data + length
        for word in range(length // 16):
            self.sent.append(bits[:, 16 * word:16 * word + 16].copy())

        end = first + 16 + length
        while end >= self.toggling.size:
            self.toggling = np.concatenate([self.toggling, np.zeros_like(self.toggling)])
        if self.strobe:
            self.toggling[first:end] = True
        self.last_slot = max(self.last_slot, end - 1)

    def bursts(self):
        """First and last far-end strobe edge of every burst, as slots."""
        toggling = np.flatnonzero(self.toggling)
        if toggling.size == 0:
            return []
        breaks = np.flatnonzero(np.diff(toggling) > 1)
        firsts = [int(toggling[0])] + [int(toggling[k + 1]) for k in breaks]
        lasts = [int(toggling[k]) for k in breaks] + [int(toggling[-1])]
        return list(zip(firsts, lasts))

    def gaps(self):
        """Each idle interval: UI from the last edge to the next first edge, gate edges in it (UI after the last edge)."""
        bursts = self.bursts()
        result = []
        for (_, last), (first, _) in zip(bursts, bursts[1:]):
            t_last, t_next = self.slot_time(last), self.slot_time(first)
            edges = [(value, (t - t_last) / UI) for t, value in self.gate_edges if t_last < t < t_next]
            result.append((first - last, edges))
        return result

    def codes(self):
        return {name: int(port.value) for name, port in zip(CODE_PORTS, self.code_ports)}

    async def watch_codes(self):
        """Flags any change of a code output, so an open gate compares the codes only after one."""
        changes = [ValueChange(port) for port in self.code_ports]
        while not self.stopped:
            await First(*changes)
            self.codes_changed = True

    def push(self, t, kind, value=None):
        self.sequence += 1
        heapq.heappush(self.events, (int(round(t)), self.sequence, kind, value))

    # one strobe edge through the gate, the samplers and the detector's clock
    def sample(self, slot, t_far):
        opening = self.opening
        late = 0.0 if slot % 2 == 0 else self.a.duty
        opening["t_far"].append(t_far)
        opening["odd"].append(slot % 2)
        opening["t_s0"].append(t_far + opening["strobe"] + late + opening["deskew"][0])
        opening["t_pd"].append(opening["t_s0"][-1] + opening["phase"] + self.a.pd_clock_offset(slot % 2))

    def decide(self, first):
        """Sampler decisions of samples first.. on every lane, then the events they make due."""
        opening = self.opening
        count = len(opening["t_far"]) - first
        if count <= 0:
            return

        # samples down, lanes across
        t_far = np.asarray(opening["t_far"][first:])[:, None]
        odd = np.asarray(opening["odd"][first:], dtype=bool)[:, None]
        t_sample = t_far + opening["strobe"] + np.where(odd, self.a.duty, 0.0) + opening["deskew"]
        value = np.zeros(t_sample.shape) if opening["codes"]["cal"] else self.lines.voltages(BYTE, t_sample)
        high = decide(value, np.where(odd, opening["trip_odd"], opening["trip_even"]),
                      self.a.noise_mv(value.size).reshape(count, LANES))
        packed = (high << BYTE_SHIFTS).sum(axis=1)
        opening["packed"].extend(packed.tolist())

        for k in range(first, first + count):
            # group g loads on edge 8g+9, RCLK falls on edge 8g+13
            if k >= 9 and (k - 9) % 8 == 0:
                group = (k - 9) // 8
                word = 0
                for j, value in enumerate(opening["packed"][8 * group:8 * group + 8]):
                    word |= value << j
                self.push(opening["t_s0"][k] + DESER_PS, "load", word)
            if k >= 13 and (k - 13) % 8 == 0:
                self.push(opening["t_s0"][k] + DESER_PS, "fall")

            # CMP at 14.5 UI of each detector word, DEC a comparator delay later
            if k % 16 == 14:
                decision = self.decision(k // 16)
                self.push(opening["t_pd"][k] + UI / 2 + self.a.p["pd_dec_delay_ps"], "dec", decision)

    def open_opening(self):
        codes = self.codes()
        self.codes_changed = False
        opening = {"codes": codes, "t_s0": [], "t_pd": [], "t_far": [], "odd": [], "packed": [],
                   "first_slot": None, "passing": False}
        opening["strobe"] = self.a.strobe_ps(codes["centre_code"])
        opening["deskew"] = np.array([self.a.dsk(field(codes["deskew_code"], lane)) for lane in range(LANES)])
        opening["phase"] = self.a.dsk(codes["phase_code"])
        opening["trip_even"] = np.array([self.a.trip_mv(lane, field(codes["trim_even"], lane))
                                         for lane in range(LANES)])
        opening["trip_odd"] = np.array([self.a.trip_mv(LANES + lane, field(codes["trim_odd"], lane))
                                        for lane in range(LANES)])
        return opening

    def decision(self, word):
        opening = self.opening
        codes = opening["codes"]
        trip = self.a.trip_mv(16, codes["trim_pd"])
        noise = float(self.a.noise_mv())
        if word == 0:
            if self.idle_decision is not None:
                return self.idle_decision
            return int(decide(0.0, trip, noise))
        times = opening["t_far"][16 * word - 1:16 * word + 16]
        if max(np.diff(times)) > 1.5 * UI:
            return self.idle_decision if self.idle_decision is not None else int(self.a.rng.integers(0, 2))
        if codes["pd_hold"]:
            return int(decide(0.0, trip, noise))

        # each admitted transition adds G times its phase error at pd_core's pins from the zero of
        # its data sense and clock edge
        origin = self.phase_ps + SKEWS_PS[0] + self.a.pd_data_delay()
        value = 0.0
        for boundary in ADMIT:
            k = 16 * word + boundary
            t_now, t_before = opening["t_pd"][k], opening["t_pd"][k - 1]
            slot = math.floor((t_now - origin) / UI)
            slot_before = math.floor((t_before - origin) / UI)
            level = self.lines.level(0, slot)
            if level != self.lines.level(0, slot_before):
                crossing = self.phase_ps + SKEWS_PS[0] + self.a.pd_data_delay(bool(level)) + slot * UI
                error = t_now - crossing - UI / 2
                value += self.a.gain * (error - self.a.pd_zero(bool(level), opening["odd"][k]))
        return int(decide(value, trip, noise))

    async def run(self):
        dut = self.dut
        rclk, group_q, dec = dut.rclk, dut.group_q, dut.dec
        word_valid, word_data = dut.word_valid, dut.word_data
        cmd_read, cmd_bl32, cmd_phase = dut.cmd_read, dut.cmd_bl32, dut.cmd_phase
        gate_en, centre_code = dut.gate_en, dut.centre_code
        rclk.value = 0
        group_q.value = 0
        dec.value = 0
        rx = self.a.p["rx_amp_delay_ps"]
        clk_edge = RisingEdge(dut.clk)
        settled = ReadOnly()
        cocotb.start_soon(self.watch_codes())
        while not self.stopped:
            await clk_edge
            await settled
            now = get_sim_time("ps")

            if int(word_valid.value):
                value = int(word_data.value)
                self.received.append(np.array([[(value >> (16 * lane + j)) & 1 for j in range(16)]
                                               for lane in range(LANES)], dtype=np.int8))

            # the memory takes the command on the next clk edge
            if int(cmd_read.value):
                self.command(now, int(cmd_bl32.value), int(cmd_phase.value))

            gate = int(gate_en.value)
            if gate != self.gate:
                self.gate_edges.append((now, gate))
            centre = int(centre_code.value)
            if self.centre is not None and centre != self.centre:
                self.centre_changes.append((now, gate, centre))
            self.centre = centre
            if gate and not self.gate:
                self.opening = self.open_opening()
            elif gate and self.opening is not None:
                if self.codes_changed and self.codes() != self.opening["codes"]:
                    self.code_moves_open += 1
            self.gate = gate
            if self.ctr_drift_ps_per_clk:
                self.a.ctr_shift_ps += self.ctr_drift_ps_per_clk

            # strobe edges reaching the gate in this clk cycle, rising edges pass only while it is open
            first = len(self.opening["t_far"]) if self.opening is not None else 0
            while self.next_slot <= self.last_slot and self.slot_time(self.next_slot) + rx < now + CLK_PS:
                slot = self.next_slot
                self.next_slot += 1
                opening = self.opening
                if not self.toggling[slot] or opening is None:
                    continue
                if slot % 2 == 0:
                    opening["passing"] = bool(gate)
                if not opening.get("passing"):
                    continue
                if opening["first_slot"] is None:
                    opening["first_slot"] = slot
                self.sample(slot, self.slot_time(slot))
            if self.opening is not None:
                self.decide(first)
            if not gate:
                if self.opening is not None:
                    self.events = [event for event in self.events if event[2] == "dec"]
                    heapq.heapify(self.events)
                    if int(rclk.value):
                        self.push(now + 1, "fall")
                self.opening = None

            # deserialiser and comparator outputs due before the next clk edge, each at least a step
            # after the one before, handed to the wrapper to play once the read-only phase is over
            plan = []
            at = int(now)
            while self.events and self.events[0][0] < now + CLK_PS:
                t, _, kind, value = heapq.heappop(self.events)
                at = max(at + 1, t)
                plan.append((at, kind, value))
            if plan:
                await Timer(1, unit="step")
                self.play(plan, int(now) + 1)

    def play(self, plan, start):
        dut = self.dut
        if int(dut.plan_busy.value):
            raise RuntimeError(f"the wrapper still plays the last clk cycle's events at {start} ps")
        dut.plan.value = pack_plan(plan, start)
        dut.plan_events.value = len(plan)
        # the count is the bench's own, because a rebased model's first plan must still flip the toggle
        Byte.plays += 1
        dut.plan_toggle.value = Byte.plays & 1


def pack_plan(plan, start):
    """One clk cycle's receiver events (time in ps, kind, value) as tb/rdphy_bench.sv reads them, each
    delay counted from the event before and the first from start."""
    if len(plan) > PLAN_EVENTS:
        raise RuntimeError(f"{len(plan)} receiver events in one clk cycle, the wrapper plays {PLAN_EVENTS}")
    packed = 0
    before = start
    for index, (at, kind, value) in enumerate(plan):
        delay = at - before
        value = value or 0
        if not 0 <= delay < 1 << 30 or not 0 <= value < 1 << 64:
            raise ValueError(f"event {kind} at {at} ps after {before} ps with value {value} does not fit")
        packed |= ((PLAN_KINDS[kind] << 94) | (delay << 64) | value) << (96 * index)
        before = at
    return packed


class Harness:
    def __init__(self, dut, params, phase_ps=1900, seed=1, trips_mv=None, strobe=True, gate_delay=4):
        self.gate_len = 3
        self.dut = dut
        self.analog = Analog(params, seed=seed, trips_mv=trips_mv)
        self.limit = int(params["ctr_code_limit"])
        # what training writes to LIMIT; None leaves the register at its reset value
        self.written_limit = self.limit
        self.trained_at = 0
        self.byte = Byte(dut, self.analog, phase_ps, gate_delay=gate_delay, strobe=strobe)

    def rebase(self, phase_ps):
        """A new memory and receiver model at another clk-to-strobe phase, same logic and clock."""
        self.byte.stopped = True
        old = self.byte
        self.byte = Byte(self.dut, self.analog, phase_ps, gate_delay=old.gate_delay, strobe=old.strobe)
        self.byte.idle_decision = old.idle_decision
        cocotb.start_soon(self.byte.run())

    async def start(self):
        dut = self.dut
        # the clock runs in the simulator interface, not as a Python task
        Clock(dut.clk, 10, unit="ns", impl="gpi").start(start_high=False)
        for name in ("addr", "wdata", "write", "read", "rd_cmd", "rd_bl32", "rd_phase"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        dut.rclk.value = 0
        dut.group_q.value = 0
        dut.dec.value = 0

    async def reset(self, cycles=3):
        dut = self.dut
        dut.rst_n.value = 0
        for _ in range(cycles):
            await RisingEdge(dut.clk)
        dut.rst_n.value = 1
        await RisingEdge(dut.clk)

    def gate_setting(self):
        """GATE_DELAY and GATE_HALF for the memory's read latency, so the gate rises 4 to 12 UI
        before the first preamble edge of a read in the first half of clk."""
        byte = self.byte
        latency_ui = (byte.gate_delay * CLK_PS + byte.phase_ps) / UI
        halves = math.floor((latency_ui - 4) / 8)
        return halves // 2, halves % 2

    async def set_gate(self):
        delay, half = self.gate_setting()
        await self.write(0x02, (half << 8) | (self.gate_len << 4) | delay)

    async def write(self, addr, data):
        dut = self.dut
        dut.addr.value = addr
        dut.wdata.value = data
        dut.write.value = 1
        await RisingEdge(dut.clk)
        dut.write.value = 0

    async def read(self, addr):
        dut = self.dut
        dut.addr.value = addr
        dut.read.value = 1
        await RisingEdge(dut.clk)
        dut.read.value = 0
        await RisingEdge(dut.clk)
        await ReadOnly()
        value = int(dut.rdata.value)
        await RisingEdge(dut.clk)
        return value

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    def ratio(self):
        """Centring step over deskew step, in sixteenths, as the FILTER register takes it.

        Each step is the median slope of its table's segments, so one bad point moves it little.
        """
        analog = self.analog
        ctr = np.median(np.diff(analog.ctr_ps) / np.diff(analog.ctr_codes))
        dsk = np.median(np.diff(analog.dsk_ps) / np.diff(analog.dsk_codes))
        if ctr <= 0 or dsk <= 0:
            raise ValueError("delay tables do not rise with code")
        return int(min(31, max(1, round(16 * ctr / dsk))))

    async def set_limit(self):
        if self.written_limit is not None:
            await self.write(0x04, self.written_limit)

    async def train(self, limit_cycles=60000):
        dut = self.dut
        await self.set_limit()
        await self.write(0x03, (self.ratio() << 8) | (1 << 4) | 4)
        await self.write(0x00, 0x1 | 0x2 | (int(TRIM_INVERT) << 3))
        await self.cycles(2)

        # status is a register on clk, so waking on its changes sees every clk edge at which it leaves
        # BUSY; the limit is the time of the last edge that the count allows
        status = dut.status
        await RisingEdge(dut.clk)
        await ReadOnly()
        last = get_sim_time("ps") + (limit_cycles - 1) * CLK_PS
        while int(status.value) == 1:
            now = get_sim_time("ps")
            if now >= last:
                break
            await First(ValueChange(status), Timer(last - now, unit="ps"))
            await ReadOnly()
        await RisingEdge(dut.clk)
        return int(status.value)

    async def codes(self):
        dut = self.dut
        deskew = int(dut.deskew_code.value)
        even = int(dut.trim_even.value)
        odd = int(dut.trim_odd.value)
        status = int(dut.status.value)
        return {
            "centre": int(dut.centre_code.value),
            "deskew": [field(deskew, lane) for lane in range(LANES)],
            "phase": int(dut.phase_code.value),
            "trim_even": [field(even, lane) for lane in range(LANES)],
            "trim_odd": [field(odd, lane) for lane in range(LANES)],
            "trim_pd": int(dut.trim_pd.value),
            "status": status,
            "status_name": STATUS_NAMES.get(status, "UNKNOWN"),
            "words": await self.read(0x0D),
        }

    # controller reads: (bl32, phase, gap in clk cycles before the next command)
    async def reads(self, plan):
        dut = self.dut
        for bl32, phase, wait in plan:
            dut.rd_cmd.value = 1
            dut.rd_bl32.value = bl32
            dut.rd_phase.value = phase
            await RisingEdge(dut.clk)
            dut.rd_cmd.value = 0
            for _ in range(wait - 1):
                await RisingEdge(dut.clk)

    async def drain(self, cycles=30):
        await self.cycles(cycles)

    def word_errors(self):
        """Bit errors between the words sent and the words delivered, in order."""
        sent, received = self.byte.sent, self.byte.received
        errors = sum(int(np.sum(a != b)) for a, b in zip(sent, received))
        return errors, len(sent), len(received)
