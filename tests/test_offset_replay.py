import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import offset_replay  # noqa: E402
from tb.offset_search import TRIM_INVERT, search  # noqa: E402


def deck_log(trip, invert=TRIM_INVERT, garble=None):
    """The log that the deck writes for a noiseless sampler that reads high below code trip."""
    _, _, history = search(lambda code: 64 * int(code < trip), invert=invert)
    lines = ["Circuit: sampler_offset"]
    lines += [f'"offset search {code} {high // 64}"' for code, high in history]
    if garble:
        lines[garble[0]] = garble[1]
    code, _, _ = search(lambda code: 64 * int(code < trip), invert=invert)
    lines.append(f"trim_code = {code}")
    return "\n".join(lines)


def test_a_balance_inside_the_range_is_no_range_end():
    records, trim = offset_replay.read_log(deck_log(11))
    assert offset_replay.replay(records, trim) == (10, False)


@pytest.mark.parametrize("trip, end", [(0, 0), (32, 31)])
def test_a_comparator_beyond_the_range_ends_one_sided(trip, end):
    records, trim = offset_replay.read_log(deck_log(trip))
    assert offset_replay.replay(records, trim) == (end, True)


def test_records_of_the_other_sense_fail():
    records, trim = offset_replay.read_log(deck_log(11, invert=True))
    assert offset_replay.replay(records, trim, invert=True) == (31, True)
    with pytest.raises(offset_replay.ReplayError):
        offset_replay.replay(records, trim, invert=False)


def test_codes_print_as_ngspice_gives_them():
    records, trim = offset_replay.read_log('"offset search 1.600000e+01 1.000000e+00"\ntrim_code = 16')
    assert records == [(16, 1)] and trim == 16


@pytest.mark.parametrize("garble", [(1, '"offset search 16 x"'), (1, '"offset search 16.5 1"'),
                                    (1, '"offset search 16 2"'), (1, '"offset search 40 1"')])
def test_garbled_records_fail(garble):
    with pytest.raises(offset_replay.ReplayError):
        offset_replay.read_log(deck_log(11, garble=garble))


def test_missing_or_cut_records_fail():
    with pytest.raises(offset_replay.ReplayError):
        offset_replay.read_log("trim_code = 16")
    with pytest.raises(offset_replay.ReplayError):
        offset_replay.read_log('"offset search 16 1"')
    records, trim = offset_replay.read_log(deck_log(11))
    with pytest.raises(offset_replay.ReplayError):
        offset_replay.replay(records[:-1], trim)
    with pytest.raises(offset_replay.ReplayError):
        offset_replay.replay(records + records[-1:], trim)
    with pytest.raises(offset_replay.ReplayError):
        offset_replay.replay(records, trim + 1)
