#!/usr/bin/env python3
"""Replays the sampler_offset deck's search records through the logic's offset search."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tb.offset_search import DECISIONS, TRIM_INVERT, Search  # noqa: E402

RECORD = re.compile(r"^offset search (\S+) (\S+)\s*$")
TRIM_CODE = re.compile(r"^trim_code\s*=\s*(\S+)\s*$")


class ReplayError(ValueError):
    pass


def integer(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ReplayError(f"garbled line: {line!r}") from None
    if value != int(value):
        raise ReplayError(f"garbled line: {line!r}")
    return int(value)


def read_log(text):
    """(code, decision) of each search record in order, and the deck's trim code."""
    records, trim = [], None
    for line in text.splitlines():
        line = line.strip().strip('"')
        match = RECORD.match(line)
        if match:
            code, decision = integer(match[1], line), integer(match[2], line)
            if not 0 <= code <= 31 or decision not in (0, 1):
                raise ReplayError(f"garbled line: {line!r}")
            records.append((code, decision))
            continue
        match = TRIM_CODE.match(line)
        if match:
            trim = integer(match[1], line)
    if not records:
        raise ReplayError("the deck echoed no search records")
    if trim is None:
        raise ReplayError("the deck echoed no trim code")
    return records, trim


def replay(records, trim, invert=TRIM_INVERT):
    """The logic's code and whether it ends one-sided at a range end, after checking that the deck
    evaluated the codes that the logic asks for and ended on the logic's code."""
    search = Search(invert=invert)
    for number, (code, decision) in enumerate(records, start=1):
        if search.done:
            raise ReplayError(f"{len(records) - number + 1} search records after the logic's search ends")
        if code != search.code:
            raise ReplayError(f"record {number} ran at code {code} where the logic asks {search.code}")
        search.record(DECISIONS * decision)
    if not search.done:
        raise ReplayError("the search records end before the logic's search does")
    if search.code != trim:
        raise ReplayError(f"the deck's trim code {trim} differs from the logic's {search.code}")
    return search.code, search.fail


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    _, fail = replay(*read_log(log.read_text()))
    print(f"range_end = {int(fail)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReplayError, OSError) as problem:
        print(f"offset replay failed: {problem}", file=sys.stderr)
        sys.exit(1)
