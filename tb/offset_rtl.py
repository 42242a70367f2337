"""rdphy_offset alone in Icarus, each comparator's high decisions a fixed count at each code, read
from RDPHY_OFFSET_PROFILES; the codes evaluated and the results go to RDPHY_OFFSET_RESULTS."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

SAMPLERS = 16
SLOTS = 8


def byte_of(bits):
    """One lane's eight samples with both samplers' four slots set to bits."""
    value = 0
    for k, bit in enumerate(bits):
        if bit:
            value |= 0b11 << (2 * k)
    return value


@cocotb.test()
async def offset_search(dut):
    setup = json.loads(os.environ["RDPHY_OFFSET_PROFILES"])
    profiles, invert = setup["profiles"], setup["invert"]
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    for name in ("start", "abort", "newer_valid", "older_valid", "pd_valid", "pd_late", "write"):
        getattr(dut, name).value = 0
    dut.newer.value = 0
    dut.older.value = 0
    dut.write_index.value = 0
    dut.write_code.value = 0
    dut.invert.value = invert
    dut.rst_n.value = 0
    await Timer(35, unit="ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0

    evaluated = [[] for _ in profiles]
    for _ in range(20000):
        await ReadOnly()
        if int(dut.done.value):
            break
        comparator = int(getattr(dut, "pass").value)
        codes = int(dut.codes.value)
        code = int(dut.pd_code.value) if comparator == SAMPLERS else (codes >> (5 * comparator)) & 31
        if int(dut.evaluating.value):
            evaluated[comparator].append(code)
        high = profiles[comparator][code]
        count = int(dut.count.value)
        await Timer(1, unit="ns")

        # slots count.. of this evaluation, high while below the profile's count
        if comparator == SAMPLERS:
            dut.newer_valid.value = 0
            dut.older_valid.value = 0
            dut.pd_valid.value = 1
            dut.pd_late.value = int(count < high)
        else:
            slots = [int(count + slot < high) for slot in range(SLOTS)]
            dut.pd_valid.value = 0
            dut.newer_valid.value = 1
            dut.older_valid.value = 1
            dut.newer.value = int.from_bytes(bytes([byte_of(slots[:4])] * 8), "little")
            dut.older.value = int.from_bytes(bytes([byte_of(slots[4:])] * 8), "little")
        await RisingEdge(dut.clk)

    codes = int(dut.codes.value)
    results = {
        "done": int(dut.done.value),
        "range_fail": int(dut.range_fail.value),
        "codes": [(codes >> (5 * n)) & 31 for n in range(SAMPLERS)] + [int(dut.pd_code.value)],
        "evaluated": evaluated,
    }
    with open(os.environ["RDPHY_OFFSET_RESULTS"], "w") as stream:
        json.dump(results, stream)
