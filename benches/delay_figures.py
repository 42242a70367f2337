#!/usr/bin/env python3
"""Deskew and centring figures from the delays bench's table."""

import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["step", "dsk_code", "dsk_rise_ps", "dsk_fall_ps", "ctr_code", "ctr_rise_ps", "ctr_fall_ps"]
NOT_MEASURED = -1e5


class TableError(ValueError):
    pass


def read_table(path):
    """Rows of the table as floats, refusing a short, garbled or unmeasured table."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != COLUMNS:
        raise TableError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if len(table) < 2:
        raise TableError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(table)) or np.any(table[:, [2, 3, 5, 6]] < NOT_MEASURED):
        raise TableError(f"{path}: a delay was not measured")
    return table


def steps(codes, rise, fall):
    """Largest and smallest change of either edge's delay between adjacent codes."""
    adjacent = np.diff(codes) == 1
    if not adjacent.any():
        raise TableError("no two adjacent codes")
    changes = np.concatenate([np.diff(rise)[adjacent], np.diff(fall)[adjacent]])
    return float(changes.max()), float(changes.min())


def span(rise, fall):
    """Delay range from the first row to the last, the smaller of the two edges."""
    return float(min(rise[-1] - rise[0], fall[-1] - fall[0]))


def figures(table):
    dsk_codes, dsk_rise, dsk_fall = table[:, 1], table[:, 2], table[:, 3]
    ctr_codes, ctr_rise, ctr_fall = table[:, 4], table[:, 5], table[:, 6]
    dsk_largest, dsk_smallest = steps(dsk_codes, dsk_rise, dsk_fall)
    ctr_largest, ctr_smallest = steps(ctr_codes, ctr_rise, ctr_fall)
    if dsk_largest <= 0:
        raise TableError("deskew delay does not grow with code")
    return {
        "dsk_step_ps": dsk_largest,
        "dsk_range_ps": span(dsk_rise, dsk_fall),
        "dsk_min_step_ps": dsk_smallest,
        "dsk_delay0_ps": float(dsk_rise[0]),
        "ctr_range_ps": span(ctr_rise, ctr_fall),
        "ctr_step_ratio": ctr_largest / dsk_largest,
        "ctr_min_step_ps": ctr_smallest,
        "ctr_delay0_ps": float(ctr_rise[0]),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(read_table(folder / "delays_table.txt")).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
