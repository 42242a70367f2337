import json
import os
from pathlib import Path

import pytest

from tb.offset_search import DECISIONS, RangeError, Search, search

ROOT = Path(__file__).resolve().parents[1]


def trip_at(trip, top=32):
    """A noiseless comparator at input 0 whose trip point crosses 0 between codes trip-1 and trip:
    high below it, as where a higher code raises the trip point."""
    return [DECISIONS if code < trip else 0 for code in range(top)]


def graded(centre, slope, top=32):
    return [min(DECISIONS, max(0, round(DECISIONS / 2 + slope * (centre - code)))) for code in range(top)]


def test_known_codes():
    code, fail, history = search(lambda code: trip_at(11)[code], invert=False)
    assert (code, fail) == (10, False)
    assert [c for c, _ in history] == [16, 8, 12, 10, 11, 10, 11]


def test_sense_follows_invert():
    # the same comparator drives the other sense to a range end
    code, fail, _ = search(lambda code: trip_at(11)[code], invert=True)
    assert (code, fail) == (31, True)
    code, fail, _ = search(lambda code: trip_at(20)[code], invert=True)
    assert (code, fail) == (0, True)
    code, fail, _ = search(lambda code: DECISIONS - trip_at(20)[code], invert=True)
    assert (code, fail) == (19, False)


def test_range_ends():
    assert search(lambda code: 0, invert=False)[:2] == (0, True)
    assert search(lambda code: DECISIONS, invert=False)[:2] == (31, True)
    assert search(lambda code: 0, invert=False, detector=True)[:2] == (0, True)
    assert search(lambda code: DECISIONS, invert=False, detector=True)[:2] == (127, True)

    # a balance at the end code itself is not one-sided
    code, fail, _ = search(lambda code: 32 if code == 0 else 0, invert=False)
    assert (code, fail) == (0, False)


def test_neighbour_nearer_balance():
    # centre 11 reads 40 high of 64 and its neighbour 12 reads 30, nearer balance, so 12 is kept
    profile = [DECISIONS] * 11 + [40, 30] + [0] * 19
    code, fail, history = search(lambda code: profile[code], invert=False)
    assert history[-2:] == [(11, 40), (12, 30)]
    assert (code, fail) == (12, False)
    # with the distances the other way round the centre is kept
    profile = [DECISIONS] * 11 + [34, 20] + [0] * 19
    code, fail, history = search(lambda code: profile[code], invert=False)
    assert history[-2:] == [(11, 34), (12, 20)]
    assert (code, fail) == (11, False)


def test_detector_starts_at_64():
    code, fail, history = search(lambda code: trip_at(100, 128)[code], detector=True, invert=False)
    assert history[0][0] == 64 and (code, fail) == (99, False)
    assert len(history) == 9


def test_garbled_counts_fail():
    state = Search()
    with pytest.raises(RangeError):
        state.record(DECISIONS + 1)
    with pytest.raises(RangeError):
        state.record(-1)
    with pytest.raises(RangeError):
        state.record(2.5)
    done = Search()
    for _ in range(7):
        done.record(0)
    with pytest.raises(RangeError):
        done.record(0)


PROFILES = [
    trip_at(11), trip_at(0), trip_at(32), trip_at(1), trip_at(31), graded(17.3, 9), graded(5.6, 4),
    [DECISIONS - value for value in trip_at(20)], graded(24.5, -7), [DECISIONS] * 11 + [40, 30] + [0] * 19,
    [DECISIONS] * 11 + [34, 20] + [0] * 19, graded(0.2, 30), graded(30.8, 30), trip_at(16), trip_at(17),
    graded(15.5, 64),
    graded(83.4, 6, 128),
]


@pytest.mark.parametrize("invert", [0, 1])
def test_matches_rtl(tmp_path, invert):
    pytest.importorskip("cocotb_tools")
    from cocotb_tools.runner import get_runner

    sources = [ROOT / "rtl" / name for name in
               ("rdphy_pkg.sv", "rdphy_clock_gate.sv", "rdphy_mux4.sv", "rdphy_offset.sv")]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="rdphy_offset", build_args=["-g2012"], build_dir=tmp_path,
                 timescale=("1ps", "1ps"), always=True, log_file=tmp_path / "build.log")
    results = tmp_path / "offset.json"
    env = {"RDPHY_OFFSET_PROFILES": json.dumps({"profiles": PROFILES, "invert": invert}),
           "RDPHY_OFFSET_RESULTS": str(results),
           "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH", "")]))}
    runner.test(hdl_toplevel="rdphy_offset", test_module="tb.offset_rtl", build_dir=tmp_path, test_dir=tmp_path,
                extra_env=env, results_xml=tmp_path / "results.xml", log_file=tmp_path / "sim.log")
    rtl = json.loads(results.read_text())
    assert rtl["done"] == 1

    fails = []
    for index, profile in enumerate(PROFILES):
        code, fail, history = search(lambda code: profile[code], detector=index == 16, invert=invert)
        assert rtl["codes"][index] == code, f"comparator {index}"
        assert rtl["evaluated"][index] == [c for c, _ in history], f"comparator {index}"
        fails.append(fail)
    assert any(fails) and not all(fails)
    assert rtl["range_fail"] == int(any(fails))
