import pytest

from tb.bench import PLAN_EVENTS, pack_plan


def unpack(packed, count):
    entries = [(packed >> (96 * index)) & ((1 << 96) - 1) for index in range(count)]
    return [(entry >> 94, (entry >> 64) & ((1 << 30) - 1), entry & ((1 << 64) - 1)) for entry in entries]


def test_plan_delays_count_from_the_event_before():
    plan = [(1005, "load", 0xDEADBEEF00000001), (3500, "fall", None), (3501, "dec", 1)]
    assert unpack(pack_plan(plan, 1001), 3) == [(1, 4, 0xDEADBEEF00000001), (2, 2495, 0), (3, 1, 1)]


def test_plan_rejects_garbled_events():
    with pytest.raises(ValueError):
        pack_plan([(900, "fall", None)], 1001)
    with pytest.raises(ValueError):
        pack_plan([(2000, "load", 1 << 64)], 1001)
    with pytest.raises(KeyError):
        pack_plan([(2000, "rise", None)], 1001)
    with pytest.raises(RuntimeError):
        pack_plan([(2000 + index, "fall", None) for index in range(PLAN_EVENTS + 1)], 1001)
