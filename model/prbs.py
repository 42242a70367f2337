import numpy as np


def prbs7(n, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as uint8 bits.

    The state holds the last seven bits, the oldest in bit 6. Every step
    emits state[6] ^ state[5] and shifts it in at bit 0.
    """
    state = int(state)
    if not 0 < state < 128:
        raise ValueError(f"prbs7 state must be 7 bits and nonzero, got {state:#x}")
    if n < 0:
        raise ValueError(f"prbs7 length must not be negative, got {n}")

    bits = np.zeros(n, dtype=np.uint8)
    for k in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[k] = bit
    return bits


def pwl(bits, ui, t_start, v_low, v_high, edge_10_90, v_idle=None, t_end=None):
    """Points (t, v) of an NRZ waveform, as an (N, 2) array.

    Bit k holds from t_start + k*ui to t_start + (k+1)*ui, measured at the
    middle of each edge. Every edge is a linear ramp of edge_10_90/0.8 centred
    on its bit boundary, whatever the size of the step. With v_idle the line
    sits at v_idle before the first bit and returns to it after the last one;
    without it the first and last bit levels are held. t_end adds a final
    point at that time.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("pwl needs a nonempty 1-d bit sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("pwl bits must be 0 or 1")
    if ui <= 0 or edge_10_90 <= 0:
        raise ValueError("ui and edge_10_90 must be positive")
    ramp = edge_10_90 / 0.8
    if ramp >= ui:
        raise ValueError(f"full ramp {ramp:g} does not fit in one UI {ui:g}")

    levels = np.where(bits == 1, v_high, v_low).astype(float)
    if v_idle is not None:
        levels = np.concatenate(([v_idle], levels, [v_idle]))
        boundaries = t_start + ui * np.arange(bits.size + 1)
    else:
        boundaries = t_start + ui * np.arange(1, bits.size)

    # one ramp at every change of level
    points = [(0.0, levels[0])]
    for boundary, before, after in zip(boundaries, levels[:-1], levels[1:]):
        if before != after:
            points.append((boundary - ramp / 2, before))
            points.append((boundary + ramp / 2, after))
    if t_end is not None:
        points.append((t_end, levels[-1]))

    # a first ramp starting at t = 0 replaces the starting point
    points = np.array(points, dtype=float)
    if len(points) > 1 and points[1, 0] == 0.0:
        points = points[1:]
    if np.any(np.diff(points[:, 0]) <= 0):
        raise ValueError("pwl times are not increasing (t_start too early or t_end too soon)")
    return points


def pwl_text(points):
    """The points as an inline ngspice source value, pwl(...) with + lines."""
    points = _checked_points(points)
    pairs = [f"{t:.12g} {v:.12g}" for t, v in points]
    return "pwl(" + "\n+ ".join(pairs) + ")"


def write_pwl(path, points):
    """The points as two plain columns, the format of the XSPICE filesource model.

    ngspice 45 has no `pwl file=` form and its filesource reads no SI suffixes,
    so the numbers are written in exponent form.
    """
    points = _checked_points(points)
    with open(path, "w") as stream:
        for t, v in points:
            stream.write(f"{t:.12e} {v:.12e}\n")


def _checked_points(points):
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] == 0:
        raise ValueError("points must be an (N, 2) array of (t, v)")
    if np.any(np.diff(points[:, 0]) <= 0):
        raise ValueError("pwl times are not increasing")
    return points
