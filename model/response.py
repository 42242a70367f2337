import numpy as np
import skrf

from model import channel

DRIVER_OHMS = 40.0
EDGE = 60e-12
SWING_LOW = 0.4
SWING_HIGH = 0.8
LINES = ("A1", "DQ", "A2")
FIT_POINTS = np.linspace(0, 30e9, 301)
F_LIMIT = 40e9

# edge responses are read from one long trapezoid, so they must settle well inside it
STEP_SPAN = 8e-9
PERIOD = 32e-9
DT = 1e-12


def transfer(f, input_cap, rlgc=None, fitted=True):
    """Near-end DQ voltage per volt of each far-end source (A1, DQ, A2), shape (len(f), 3).

    Every far end has a 40 ohm driver and every near end the receiver's input
    capacitance besides the channel's pads. With fitted, the S-parameters come from
    the vector fit with the line delay taken out and put back.
    """
    rlgc = rlgc or channel.load()
    if input_cap < 0:
        raise ValueError("input capacitance must not be negative")
    f = np.asarray(f, dtype=float)
    if fitted:
        net = channel.network(rlgc, "dq", FIT_POINTS, z0=50.0)
        delay = channel.delay(rlgc, "dq")
        fit = channel.vector_fit(net, delay)
        s = channel.fitted_s(fit, delay, f)
    else:
        s = channel.network(rlgc, "dq", f, z0=50.0).s
    y = skrf.network.s2y(s, z0=np.full(6, 50.0))

    loads = np.array([1 / DRIVER_OHMS] * 3 + [0.0] * 3, dtype=complex)
    total = y + np.eye(6)[None] * (loads[None, :, None] + 2j * np.pi * f[:, None, None] * input_cap * np.r_[0, 0, 0, 1, 1, 1][None, :, None])
    near = 3 + LINES.index("DQ")
    result = np.empty((f.size, 3), dtype=complex)
    for k in range(3):
        current = np.zeros(6, dtype=complex)
        current[k] = 1 / DRIVER_OHMS
        result[:, k] = np.linalg.solve(total, np.broadcast_to(current, (f.size, 6))[..., None])[:, near, 0]
    return result


def edge_responses(input_cap, rlgc=None, fitted=True, edge=EDGE):
    """Near-end DQ response to a 1 V ramp step of each source, starting at t = 0.

    Returns (t, r) with r of shape (len(t), 3), over STEP_SPAN.
    """
    points = int(round(PERIOD / DT))
    f = np.arange(points // 2 + 1) / (points * DT)
    h = np.zeros((f.size, 3), dtype=complex)
    inside = f <= F_LIMIT
    h[inside] = transfer(f[inside], input_cap, rlgc, fitted)

    ramp = edge / 0.8
    width = PERIOD / 2
    spectrum = width * np.sinc(f * width) * np.sinc(f * ramp) * np.exp(-1j * np.pi * f * (width + ramp))
    pulse = np.fft.irfft(h * spectrum[:, None], points, axis=0) / DT
    keep = int(round(STEP_SPAN / DT))
    return np.arange(keep) * DT, pulse[:keep]


def driver_edges(levels, ui, t_first, edge=EDGE):
    """(start time of each ramp, step in V) of a far-end driver for per-UI levels."""
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0 or not np.all((levels == 0) | (levels == 1)):
        raise ValueError("levels must be a nonempty sequence of 0 and 1")
    volts = np.where(levels == 1, SWING_HIGH, SWING_LOW)
    change = np.nonzero(np.diff(volts))[0] + 1
    ramp = edge / 0.8
    return t_first + change * ui - ramp / 2, np.diff(volts)[change - 1], volts[0]


def waveform(t, line_levels, ui, t_first, responses):
    """Noiseless near-end DQ voltage on t for the per-UI levels of each source line.

    line_levels maps A1, DQ and A2 to level arrays; each line holds its first level
    before t_first. responses is the (t, r) pair of edge_responses.
    """
    t = np.asarray(t, dtype=float)
    t_step, steps = responses
    settled = steps[-1]
    if np.any(np.abs(steps[-50:] - settled) > 1e-4):
        raise ValueError("edge responses have not settled within their span")
    total = np.zeros_like(t)
    for k, line in enumerate(LINES):
        starts, sizes, first = driver_edges(line_levels[line], ui, t_first)
        total += first * settled[k]
        for start, size in zip(starts, sizes):
            total += size * np.interp(t - start, t_step, steps[:, k], left=0.0, right=settled[k])
    return total


def pulse_responses(responses, ui, step=1e-12):
    """Single-UI pulse responses of each line, sampled every `step`, from a start at t = 0."""
    t_step, steps = responses
    t = np.arange(0, t_step[-1] - ui, step)
    return t, np.column_stack([np.interp(t, t_step, steps[:, k]) - np.interp(t - ui, t_step, steps[:, k], left=0.0)
                               for k in range(steps.shape[1])])

