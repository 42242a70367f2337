import json

import pytest

from tb.logic import tally
from tb.reset import unknown_bits

XML = """<testsuites><testsuite name="all">
<testcase name="a_training_typ" classname="tb.cases"/>
<testcase name="b_seamless" classname="tb.cases"><failure message="x"/></testcase>
<testcase name="c_range_end" classname="tb.cases"><failure message="crash"/></testcase>
</testsuite></testsuites>"""


def write(tmp_path, records):
    results = tmp_path / "results.xml"
    results.write_text(XML)
    checks = tmp_path / "checks.jsonl"
    checks.write_text("".join(json.dumps(record) + "\n" for record in records))
    return results, checks


def test_tally_counts_failed_checks_and_crashes(tmp_path):
    results, checks = write(tmp_path, [
        {"case": "a_training_typ", "checks": 5, "failures": 0, "failed": []},
        {"case": "b_seamless", "checks": 9, "failures": 2, "failed": ["one", "two"]},
    ])
    failures, rows = tally(results, checks, ["a_training_typ", "b_seamless", "c_range_end"])
    assert failures == 3
    assert [row[2] for row in rows] == [0, 2, 1]


def test_tally_case_that_did_not_run(tmp_path):
    results, checks = write(tmp_path, [])
    with pytest.raises(RuntimeError, match="d_pending_step"):
        tally(results, checks, ["a_training_typ", "d_pending_step"])


def test_tally_without_results(tmp_path):
    with pytest.raises(RuntimeError):
        tally(tmp_path / "none.xml", tmp_path / "none.jsonl", ["a_training_typ"])


def test_tally_failed_case_with_clean_record(tmp_path):
    results, checks = write(tmp_path, [{"case": "b_seamless", "checks": 3, "failures": 0, "failed": []}])
    failures, _ = tally(results, checks, ["b_seamless"])
    assert failures == 1


def test_unknown_bits_parse():
    assert unknown_bits("unknown in reset 0, after release 3\ntotal unknown 3\n") == 3
    with pytest.raises(ValueError):
        unknown_bits("total unknown\n")
    with pytest.raises(ValueError):
        unknown_bits("")
