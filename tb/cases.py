import json
import os
import time
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge

from tb.bench import Harness
from tb.model import SKEWS_PS, UI, load_params, package_value

PARAMS_DIR = Path(os.environ.get("RDPHY_PARAMS_DIR", "tests/cases"))
PHASES_PS = (700, 1900, 3100, 4300)

# register addresses
CTRL, STATUS, FILTER, TIMEOUT_OFFSET, STEPS, ERRORS = 0x00, 0x01, 0x03, 0x06, 0x0A, 0x0B
CENTRE, OFFSET, PHASE, TRIM_PD, DESKEW, TRIM_EVEN, TRIM_ODD = 0x10, 0x11, 0x12, 0x13, 0x18, 0x20, 0x28
START, TRACK, MANUAL = 0x1, 0x2, 0x4
GUARD = package_value("GUARD")


def params_for(corner):
    return load_params(PARAMS_DIR / f"blocks_{corner}.json")


class Checks:
    """Named checks of one case, written to the results file the bench reads."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.total = 0
        self.failed = []
        self.cpu_start = time.process_time()

    def check(self, condition, what):
        self.total += 1
        if not condition:
            self.failed.append(what)
            self.dut._log.error("%s: %s", self.name, what)

    def close(self, harness=None):
        if harness is not None:
            moves = harness.byte.code_moves_open
            self.check(moves == 0, f"codes moved {moves} times while gate_en was high")
        path = os.environ.get("RDPHY_RESULTS")
        if path:
            with open(path, "a") as stream:
                stream.write(json.dumps({"case": self.name, "checks": self.total,
                                         "failures": len(self.failed), "failed": self.failed,
                                         "cpu_s": round(time.process_time() - self.cpu_start, 2)}) + "\n")
        assert not self.failed, f"{self.name}: " + "; ".join(self.failed)


async def setup(dut, params, phase_ps=1900, **options):
    harness = Harness(dut, params, phase_ps=phase_ps, **options)
    await harness.start()
    cocotb.start_soon(harness.byte.run())
    await harness.reset()
    await harness.set_gate()
    return harness


def mission_plan():
    """Controller reads: long gaps, seamless runs, both burst lengths and both command phases."""
    plan = [(1, 0, 8), (0, 0, 8), (1, 1, 8), (0, 1, 8)]
    plan += [(1, 0, 2)] * 3 + [(1, 0, 8)]
    plan += [(0, 0, 1)] * 3 + [(0, 0, 8)]
    plan += [(1, 0, 2), (0, 0, 1), (1, 0, 8)]
    return plan


def eye_error_ps(harness, centre, deskew, lane=0):
    """A lane's mean sampling phase against the centre of its bit, from the model's delays."""
    analog = harness.analog
    latency = analog.strobe_ps(centre) + analog.dsk(deskew) + analog.duty / 2 - SKEWS_PS[lane]
    return latency % UI - UI / 2


async def sweep_record(harness):
    """DQ0's window edges from the last sweep, the UI in codes and the top code, for the log."""
    sweep = harness.dut.ctrl.deskew
    return {"dq0_rise": int(sweep.rise[0].value), "dq0_fall": int(sweep.fall[0].value),
            "next_rise": int(sweep.second_rise.value), "ui_codes": await harness.read(0x09),
            "top": await harness.read(0x05), "limit": await harness.read(0x04)}


async def trained(harness, checks, corner):
    await harness.train()
    codes = await harness.codes()
    harness.dut._log.info("%s sweep %s", corner, await sweep_record(harness))
    harness.trained_at = len(harness.byte.centre_changes)
    harness.dut._log.info("%s codes %s", corner, codes)
    checks.check(codes["status_name"] == "DONE", f"training ended in {codes['status_name']}")
    return codes


def check_limit(checks, harness, codes, label):
    """The code left by training and every code that tracking reached since, against LIMIT from the
    parameter file: at or below it less the range guard, and no one-UI move above it."""
    limit = harness.limit
    highest = limit - GUARD
    checks.check(codes["centre"] <= highest,
                 f"{label}: centre code {codes['centre']} after training, above {highest} (limit {limit} less the guard)")
    reached = [codes["centre"]] + [value for _, _, value in harness.byte.centre_changes[harness.trained_at:]]
    top = max(reached)
    checks.check(top <= highest, f"{label}: tracking reached centre code {top}, above {highest}")
    moves = [after for before, after in zip(reached, reached[1:]) if abs(after - before) > 1]
    above = [code for code in moves if code > limit]
    checks.check(not above, f"{label}: one-UI moves to {above}, above the limit {limit}")
    harness.dut._log.info("%s: limit %d, trained %d, tracked %d to %d, moves to %s", label, limit,
                          codes["centre"], min(reached), top, moves)


async def read_and_compare(harness, checks, plan, label):
    harness.byte.sent.clear()
    harness.byte.received.clear()
    await harness.reads(plan)
    await harness.drain()
    errors, sent, received = harness.word_errors()
    harness.dut._log.info("%s: %d words sent, %d delivered, %d bit errors", label, sent, received, errors)
    checks.check(sent == received, f"{label}: {received} words delivered of {sent}")
    checks.check(errors == 0, f"{label}: {errors} bit errors")
    return errors


async def case_training(dut, corner):
    checks = Checks(dut, f"a_training_{corner}")
    harness = await setup(dut, params_for(corner))
    codes = await trained(harness, checks, corner)
    errors = [eye_error_ps(harness, codes["centre"], codes["deskew"][lane], lane) for lane in range(8)]
    dut._log.info("lanes sample %s ps from their bit centres", [round(value, 1) for value in errors])
    error = max(errors, key=abs)

    # every comparator left within one trim step of zero offset
    analog = harness.analog
    step = abs(analog.step)
    trims = codes["trim_even"] + codes["trim_odd"]
    residuals = [analog.trip_mv(index, trims[index]) for index in range(16)]
    worst = max(residuals, key=abs)
    dut._log.info("worst sampler offset after trim %.2f mV", worst)
    checks.check(abs(worst) <= step, f"a sampler keeps {worst:.1f} mV after trim")
    detector = analog.trip_mv(16, codes["trim_pd"])
    limit = abs(analog.p["pd_residual_mv"]) + abs(analog.pd_step)
    checks.check(abs(detector) <= limit, f"the detector's comparator keeps {detector:.1f} mV after trim")
    checks.check(abs(error) < 0.06 * UI, f"a lane samples {error:.0f} ps from its bit centre")
    await harness.write(ERRORS, 0)
    await read_and_compare(harness, checks, mission_plan(), "BL16 and BL32 reads")
    checks.check(await harness.read(ERRORS) == 0, "the logic's checkers count errors")
    check_limit(checks, harness, codes, corner)
    checks.close(harness)


@cocotb.test()
async def train(dut):
    """Training alone, for the lane, with LIMIT at its reset value as the datasheet asks: writes the
    codes file named by RDPHY_CODES."""
    harness = await setup(dut, load_params(os.environ["RDPHY_PARAMS"]))
    harness.written_limit = None
    await harness.train()
    codes = await harness.codes()
    dut._log.info("codes %s", codes)
    dut._log.info("sweep: %s", await sweep_record(harness))
    with open(os.environ["RDPHY_CODES"], "w") as stream:
        json.dump(codes, stream, indent=1)


@cocotb.test()
async def a_training_typ(dut):
    await case_training(dut, "typ")


@cocotb.test()
async def a_training_slow(dut):
    await case_training(dut, "slow")


@cocotb.test()
async def a_training_fast(dut):
    await case_training(dut, "fast")


async def write_codes(harness, codes):
    await harness.write(CTRL, MANUAL)
    await harness.write(CENTRE, codes["centre"])
    await harness.write(OFFSET, codes["offset"])
    await harness.write(PHASE, codes["phase"])
    await harness.write(TRIM_PD, codes["trim_pd"])
    for lane in range(8):
        await harness.write(DESKEW + lane, codes["deskew"][lane])
        await harness.write(TRIM_EVEN + lane, codes["trim_even"][lane])
        await harness.write(TRIM_ODD + lane, codes["trim_odd"][lane])


@cocotb.test()
async def b_seamless(dut):
    """256 seamless words at four clk-to-strobe phases, codes written with the loops off."""
    checks = Checks(dut, "b_seamless")
    params = params_for("typ")
    harness = await setup(dut, params)
    codes = await trained(harness, checks, "typ")
    codes["offset"] = await harness.read(OFFSET)
    for phase_ps in PHASES_PS:
        harness.rebase(phase_ps)
        await harness.cycles(2)
        await harness.set_gate()
        await write_codes(harness, codes)
        readback = await harness.read(CENTRE)
        checks.check(readback == codes["centre"], f"centre reads back {readback}")
        readback = await harness.read(TRIM_PD)
        checks.check(readback == codes["trim_pd"], f"trim_pd reads back {readback} against {codes['trim_pd']}")
        for base, name in ((DESKEW, "deskew"), (TRIM_EVEN, "trim_even"), (TRIM_ODD, "trim_odd")):
            values = [await harness.read(base + lane) for lane in range(8)]
            checks.check(values == codes[name], f"{name} reads back {values} against {codes[name]}")
        await harness.cycles(4)
        await read_and_compare(harness, checks, [(1, 0, 2)] * 128 + [(1, 0, 8)], f"phase {phase_ps} ps")
        checks.check(harness.byte.code_moves_open == 0, f"phase {phase_ps} ps: codes moved with the gate open")
    checks.close(harness)


@cocotb.test()
async def c_range_end(dut):
    """The strobe drifts late until the code reaches the lower guard: one move, one slip."""
    checks = Checks(dut, "c_range_end")
    harness = await setup(dut, params_for("typ"))
    codes = await trained(harness, checks, "typ")
    offset = await harness.read(OFFSET)
    gap_read = [(1, 0, 7)]
    steps = await harness.read(STEPS) & 0xFF

    harness.byte.ctr_drift_ps_per_clk = 0.12
    moves = 0
    for _ in range(300):
        await harness.reads(gap_read * 10)
        moves = (await harness.read(STEPS)) >> 8
        if moves:
            break
    harness.byte.ctr_drift_ps_per_clk = 0.0
    tracked = ((await harness.read(STEPS)) & 0xFF) - steps
    checks.check(tracked > moves, f"the centring loop took {tracked} steps while the strobe drifted")
    await harness.reads(gap_read * 60)
    centre = await harness.read(CENTRE)
    checks.check(moves == 1, f"{moves} one-UI moves before the drift stopped")
    checks.check(await harness.read(OFFSET) == offset - 1, "word offset not slipped by one bit")
    checks.check(centre > 8 and centre > codes["centre"], f"centre code {centre} after the move")
    await read_and_compare(harness, checks, gap_read * 20 + [(1, 0, 2)] * 8 + [(1, 0, 8)], "after relock")
    checks.check((await harness.read(STEPS)) >> 8 == 1, "more than one move")
    check_limit(checks, harness, codes, "typ")
    checks.close(harness)


@cocotb.test()
async def d_pending_step(dut):
    """A step decided early in a seamless read is applied once, in the gap after it."""
    checks = Checks(dut, "d_pending_step")
    harness = await setup(dut, params_for("typ"))
    await trained(harness, checks, "typ")
    await harness.reads([(1, 0, 7)] * 20)

    # the last read's close word decides after its gate shuts, so wait for it before the baseline
    await harness.drain()
    before = await harness.read(CENTRE)
    steps = await harness.read(STEPS) & 0xFF

    harness.analog.ctr_shift_ps = 40.0
    await harness.reads([(1, 0, 2)] * 64 + [(1, 0, 8)])
    await harness.cycles(20)
    after = int(dut.centre_code.value)
    taken = (await harness.read(STEPS) & 0xFF) - steps
    checks.check(taken == 1, f"{taken} steps from one seamless read")
    checks.check(after == before - 1, f"centre moved from {before} to {after}")
    checks.close(harness)


@cocotb.test()
async def e_codes_static(dut):
    """Code writes during an open gate reach the outputs only once it shuts."""
    checks = Checks(dut, "e_codes_static")
    harness = await setup(dut, params_for("typ"))
    await harness.write(CTRL, MANUAL)
    await harness.write(CENTRE, 40)
    await harness.cycles(4)
    dut.rd_cmd.value = 1
    dut.rd_bl32.value = 1
    dut.rd_phase.value = 0
    seen_open = False
    for cycle in range(40):
        await RisingEdge(dut.clk)
        dut.rd_cmd.value = 1 if cycle < 16 and cycle % 2 else 0
        if cycle == 10:
            dut.addr.value = CENTRE
            dut.wdata.value = 90
            dut.write.value = 1
        elif cycle == 11:
            dut.write.value = 0
        await ReadOnly()
        if int(dut.gate_en.value):
            seen_open = True
            checks.check(int(dut.centre_code.value) == 40, f"centre output moved at cycle {cycle} with the gate open")
    await RisingEdge(dut.clk)
    await harness.cycles(20)
    checks.check(seen_open, "the gate never opened")
    checks.check(int(dut.centre_code.value) == 90, "the written code never reached the output")
    checks.close(harness)


@cocotb.test()
async def f_offset_range(dut):
    """One sampler beyond the trim range: OFFSET_RANGE within the offset time-out."""
    checks = Checks(dut, "f_offset_range")
    params = params_for("typ")
    reach = abs(params["trim_step_mv"]) * 16
    harness = await setup(dut, params, trips_mv={3: reach + 30.0})
    status = await harness.train()
    words = await harness.read(0x0D)
    timeout = await harness.read(TIMEOUT_OFFSET)
    checks.check(status == 3, f"status {status}, OFFSET_RANGE expected")
    checks.check(words < timeout, f"{words} words against a time-out of {timeout}")
    checks.close(harness)


@cocotb.test()
async def g_reset_retrain(dut):
    """Reset in the middle of the sweep, every state cleared, then a clean retrain."""
    checks = Checks(dut, "g_reset_retrain")
    params = params_for("typ")
    harness = await setup(dut, params)
    await harness.set_limit()
    await harness.write(CTRL, START | TRACK)
    await harness.cycles(2500)
    checks.check(int(dut.status.value) == 1, "training not running when reset")
    await harness.reset()
    status = await harness.read(STATUS)
    checks.check(status & 0xF == 0, f"status {status & 0xF} after reset")
    checks.check(not status & 0x20, "UI distance still valid after reset")
    checks.check(int(dut.gate_en.value) == 0 and int(dut.cal.value) == 0, "gate or CAL on after reset")
    checks.check(await harness.read(CENTRE) == 0, "centre code kept through reset")
    await harness.cycles(40)
    await trained(harness, checks, "typ")
    await read_and_compare(harness, checks, mission_plan(), "after retraining")
    checks.close(harness)


@cocotb.test()
async def h_no_strobe(dut):
    """No strobe edge after the gate opens: a time-out status, and the logic idles."""
    checks = Checks(dut, "h_no_strobe")
    harness = await setup(dut, params_for("typ"), strobe=False)
    await harness.write(TIMEOUT_OFFSET, 600)
    status = await harness.train(limit_cycles=2000)
    checks.check(status == 4, f"status {status}, OFFSET_TIMEOUT expected")
    checks.check(int(dut.busy.value) == 0, "still busy")
    await harness.cycles(50)
    checks.check(int(dut.gate_en.value) == 0, "gate left open")
    checks.close(harness)


def check_gaps(checks, harness, label):
    """Every gap of 49 UI or more edge to edge shuts the gate for a clk or more, 13 UI or more after
    the last edge and before the next first edge; every shorter gap keeps it open."""
    long_gaps = 0
    for distance, edges in harness.byte.gaps():
        values = [value for value, _ in edges]
        if distance < 49:
            checks.check(0 not in values, f"{label}: the gate shut in a gap of {distance} UI")
            continue
        long_gaps += 1
        fall = next((ui for value, ui in edges if value == 0), None)
        rise = next((ui for value, ui in edges if value == 1 and fall is not None and ui > fall), None)
        if fall is None or rise is None:
            checks.check(False, f"{label}: the gate stayed open through a gap of {distance} UI")
            continue
        checks.check(fall >= 13, f"{label}: the gate fell {fall:.1f} UI after the last strobe edge")
        checks.check(rise - fall >= 15.9, f"{label}: the gate was shut for {rise - fall:.1f} UI")
    checks.check(long_gaps > 0, f"{label}: no gap of 49 UI or more")


@cocotb.test()
async def i_gaps(dut):
    """Gaps of 24 and 48 UI at four phases: framing kept, codes moved only in long gaps."""
    checks = Checks(dut, "i_gaps")
    params = params_for("typ")
    harness = await setup(dut, params)
    codes = await trained(harness, checks, "typ")
    # edge to edge, 25 UI: a BL32 four clk and a half after a BL32 or three and a half after a BL16;
    # 49 UI: six clk after a BL32 or five after a BL16
    mixed = [(1, 0, 4), (1, 1, 5), (1, 0, 6), (1, 0, 6), (0, 0, 3), (0, 1, 4), (0, 0, 5)] * 6 + [(1, 0, 8)]
    # seamless BL32 pairs eight clk apart, 49 UI edge to edge
    pairs = [(1, 0, 2), (1, 0, 6)] * 12 + [(1, 0, 8)]
    harness.byte.idle_decision = 1
    for index, phase_ps in enumerate(PHASES_PS):
        harness.rebase(phase_ps)
        await harness.cycles(2)
        await harness.set_gate()
        label = f"phase {phase_ps} ps"

        # decisions of word 0 and across idle time read late, so taking any of them would walk the code
        before = await harness.read(CENTRE)
        await read_and_compare(harness, checks, mixed, label)
        after = await harness.read(CENTRE)
        checks.check(abs(after - before) <= 2, f"{label}: centre moved {before} to {after}")

        # a step pending through the pairs' traffic is applied in a 48 UI gap
        harness.analog.ctr_shift_ps = 0.0 if index % 2 else 60.0
        applied = len(harness.byte.centre_changes)
        await read_and_compare(harness, checks, pairs, f"{label}, pairs")
        moved = len(harness.byte.centre_changes) - applied
        checks.check(moved > 0, f"{label}: no centring code reached the output in 48 UI gaps")
        check_gaps(checks, harness, label)
        checks.check(all(not gate for _, gate, _ in harness.byte.centre_changes),
                     f"{label}: the centring code moved with the gate open")
    checks.check(codes["status_name"] == "DONE", "training")
    checks.close(harness)


@cocotb.test()
async def j_detector_trim(dut):
    """The detector's comparator trimmed to a balance in each half of its seven-bit range, then written by hand."""
    checks = Checks(dut, "j_detector_trim")
    harness = await setup(dut, params_for("typ"))
    analog = harness.analog
    limit = abs(analog.p["pd_residual_mv"]) + abs(analog.pd_step)
    for index, balance in enumerate((100, 28)):
        # reset before training again, because a second START after DONE is still open (design review L20)
        if index:
            await harness.reset()
            await harness.set_gate()
        analog.pd_best = balance
        codes = await trained(harness, checks, "typ")
        code = codes["trim_pd"]
        detector = analog.trip_mv(16, code)
        dut._log.info("detector code %d against a balance at %d, %.2f mV after trim", code, balance, detector)
        checks.check((code > 63) == (balance > 63), f"detector code {code} against a balance at {balance}")
        checks.check(abs(detector) <= limit, f"the detector's comparator keeps {detector:.1f} mV after trim")
        readback = await harness.read(TRIM_PD)
        checks.check(readback == code, f"trim_pd reads back {readback} against {code}")

    # both ends of the range by hand, and a sampler code that keeps five bits
    await harness.write(CTRL, MANUAL)
    for value in (127, 0):
        await harness.write(TRIM_PD, value)
        await harness.cycles(4)
        readback = await harness.read(TRIM_PD)
        output = int(dut.trim_pd.value)
        checks.check(readback == value, f"trim_pd reads back {readback} after a write of {value}")
        checks.check(output == value, f"trim_pd output {output} after a write of {value}")
    await harness.write(TRIM_EVEN, 63)
    readback = await harness.read(TRIM_EVEN)
    checks.check(readback == 31, f"trim_even 0 reads back {readback} after a write of 63")
    checks.close(harness)


async def case_reset_limit(dut, corner):
    """Training with LIMIT left at its reset value, which a user can do without knowing the chip's
    corner: DONE, and the logic's own TOP, the trained code and every tracked code inside the corner's
    centring code limit."""
    checks = Checks(dut, f"k_reset_limit_{corner}")
    harness = await setup(dut, params_for(corner))
    harness.written_limit = None
    limit = await harness.read(0x04)
    checks.check(limit == 255, f"LIMIT reads {limit} after reset, not 255")
    codes = await trained(harness, checks, corner)
    top = await harness.read(0x05)
    checks.check(top <= harness.limit, f"{corner}: TOP {top} above the corner's centring code limit {harness.limit}")
    await read_and_compare(harness, checks, mission_plan(), "BL16 and BL32 reads")
    check_limit(checks, harness, codes, corner)
    checks.close(harness)


@cocotb.test()
async def k_reset_limit_typ(dut):
    await case_reset_limit(dut, "typ")


@cocotb.test()
async def k_reset_limit_slow(dut):
    await case_reset_limit(dut, "slow")


@cocotb.test()
async def k_reset_limit_fast(dut):
    await case_reset_limit(dut, "fast")
