import os

import numpy as np


def read_wrdata(path, names):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns name -> array for every requested name, plus 'time', strictly
    increasing. Names match without regard to case, because ngspice writes them
    in lower case.
    """
    if isinstance(names, str):
        names = [names]
    if not os.path.isfile(path):
        raise FileNotFoundError(f"no wrdata file {path}")
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column names (wr_singlescale not set?)")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise KeyError(f"{path}: no vector {name!r}")
        columns[name] = header.index(name.lower())

    # numbers
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 rows of data")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}: line {number} has {len(row)} columns, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric data ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards")

    # ngspice takes steps of about 1e-20 s after a breakpoint, which print as
    # repeated times even at numdgt=12, so only the first row of each time is kept
    data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than 2 distinct times")

    result = {"time": data[:, 0]}
    for name, column in columns.items():
        result[name] = data[:, column]
    return result


def crossings(t, v, level, direction):
    """Times where v crosses level, by linear interpolation between samples.

    A sample exactly at level counts as above it. level may be a scalar or an
    array the length of v (v - level is what crosses zero).
    """
    t, v = _checked_pair(t, v)
    difference = v - np.asarray(level, dtype=float)
    if difference.shape != v.shape:
        raise ValueError("level must be a scalar or match v")
    above = difference >= 0
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == "rise":
        select = rising
    elif direction == "fall":
        select = falling
    elif direction == "both":
        select = rising | falling
    else:
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")

    index = np.nonzero(select)[0]
    start, end = difference[index], difference[index + 1]
    return t[index] + (t[index + 1] - t[index]) * start / (start - end)


def levels_at(t, v, times, threshold):
    """Logic level of v at each of times, 1 where v > threshold, as uint8."""
    t, v = _checked_pair(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0:
        raise ValueError("no times to sample")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sampling times outside the waveform")
    return (np.interp(times, t, v) > threshold).astype(np.uint8)


def clock_edges(t, v, vdd):
    """Rising edges of a rail-to-rail clock, at vdd/2."""
    return crossings(t, v, vdd / 2, "rise")


def detector_phases(t, data, clock, clock_b, vdd, ui, begin=None, end=None):
    """Phase of every data transition at pd_core's pins, the one definition that every bench uses.

    A transition's phase is the next CLK or CLKB rise less its crossing at D less half a UI, so
    it is positive when the clock is late of the eye centre. Returns one row a transition inside
    [begin, end): crossing time (s), phase (s), rising (1 or 0) and parity (0 for a CLK rise,
    1 for a CLKB rise). A transition without a clock rise within one UI is refused.
    """
    t, data = _checked_pair(t, data)
    half = vdd / 2
    found = crossings(t, data, half, "both")
    begin = t[0] if begin is None else begin
    end = t[-1] if end is None else end
    found = found[(found >= begin) & (found < end)]
    even, odd = crossings(t, clock, half, "rise"), crossings(t, clock_b, half, "rise")
    edges = np.concatenate([even, odd])
    parity = np.concatenate([np.zeros(even.size), np.ones(odd.size)])
    order = np.argsort(edges, kind="stable")
    edges, parity = edges[order], parity[order]
    rows = []
    for crossing in found:
        index = np.searchsorted(edges, crossing, side="right")
        if index == len(edges) or edges[index] - crossing >= ui:
            raise ValueError(f"no detector clock rise within a UI of the data crossing at {crossing * 1e9:.3f} ns")
        after = crossing + min(ui / 4, (t[-1] - crossing) / 2)
        rising = 1.0 if np.interp(after, t, data) > half else 0.0
        rows.append((crossing, edges[index] - crossing - ui / 2, rising, parity[index]))
    return np.array(rows, dtype=float).reshape(-1, 4)


def align_and_compare(received, reference, min_bits, clear_fraction=0.25):
    """Best alignment of received within reference: (offset, errors, bits_compared).

    received[i] is compared with reference[offset + i] for every offset that
    keeps received inside reference, and the offset with fewest errors wins
    (the smallest one among offsets that see the same reference bits). Every
    other offset must have at least clear_fraction * bits_compared more errors,
    otherwise the alignment is ambiguous and the data are treated as garbage.
    """
    received = _checked_bits(received, "received")
    reference = _checked_bits(reference, "reference")
    count = received.size
    if count < min_bits:
        raise ValueError(f"only {count} bits received, {min_bits} needed")
    if count > reference.size:
        raise ValueError(f"{count} bits received, reference holds only {reference.size}")

    windows = np.lib.stride_tricks.sliding_window_view(reference, count)
    errors = np.count_nonzero(windows != received, axis=1)
    best = int(np.argmin(errors))

    # offsets that see other reference bits
    other = np.any(windows != windows[best], axis=1)
    if np.any(other):
        runner_up = int(errors[other].min())
        if runner_up - errors[best] < clear_fraction * count:
            raise ValueError(
                f"no clear alignment: {errors[best]} errors at offset {best}, "
                f"{runner_up} at the next best of {count} bits"
            )
    return best, int(errors[best]), count


def eye_margin(t_data_cross, t_sample, ui):
    """Worst timing margin of sampling edges against data crossings.

    For an edge at ts the left distance is ts minus the latest crossing in
    (ts - ui, ts], the right distance is the earliest crossing in (ts, ts + ui)
    minus ts. A side with no crossing sets no limit for that edge. Returns
    (left_min, right_min, min of both) in the unit of the inputs.
    """
    crossing = np.sort(np.asarray(t_data_cross, dtype=float).ravel())
    sample = np.asarray(t_sample, dtype=float).ravel()
    if sample.size == 0:
        raise ValueError("no sampling edges")
    if crossing.size == 0:
        raise ValueError("no data crossings")
    if ui <= 0:
        raise ValueError("ui must be positive")

    # nearest crossing at or before, and after, each edge
    after = np.searchsorted(crossing, sample, side="right")
    before = after - 1
    has_left = before >= 0
    has_right = after < crossing.size
    left = sample[has_left] - crossing[before[has_left]]
    right = crossing[after[has_right]] - sample[has_right]
    left = left[left < ui]
    right = right[right < ui]
    if left.size == 0 or right.size == 0:
        raise ValueError("no data crossing within one UI on one side of every sampling edge")

    left_min, right_min = float(left.min()), float(right.min())
    return left_min, right_min, min(left_min, right_min)


def charge(t, current, t0, t1):
    """Integral of current over [t0, t1] by the trapezoid rule, ends interpolated."""
    t, current = _checked_pair(t, current)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] not inside [{t[0]:g}, {t[-1]:g}]")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, current)], current[inside], [np.interp(t1, t, current)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def energy_pj(t, supplies, t0, t1, bits, shares):
    """Energy per bit in pJ: sum of shares[name] * V * charge over [t0, t1], over bits.

    supplies maps name -> (volts, current array in A drawn from the supply),
    t is in seconds. Supplies and shares must name the same set.
    """
    if set(supplies) != set(shares):
        raise KeyError(f"supplies {sorted(supplies)} and shares {sorted(shares)} differ")
    if not supplies:
        raise ValueError("no supplies")
    if bits <= 0:
        raise ValueError("bits must be positive")

    total = 0.0
    for name, (voltage, current) in supplies.items():
        total += shares[name] * voltage * charge(t, current, t0, t1)
    return total / bits * 1e12


def _checked_pair(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("waveform needs at least 2 samples")
    if v.shape != t.shape:
        raise ValueError(f"time has {t.size} samples, values {v.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    return t, v


def _checked_bits(bits, label):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{label} must be a nonempty 1-d bit sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{label} holds values other than 0 and 1")
    return bits.astype(np.uint8)
