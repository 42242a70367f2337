import numpy as np

from model import response

BER = 1e-12
JITTER_RMS = 2e-12
SWING = response.SWING_HIGH - response.SWING_LOW
GRID = 0.1e-3
PHASE_STEP = 10e-12
AGGRESSOR_PHASES = 16
PRE_CURSORS = 2
POST_CURSORS = 12

# random jitter at the error rate is 7.03 sigma each side of every deterministic edge
Q_BER = 7.034


def eye_centre(pulses):
    """Middle of the victim pulse's rising and falling half-height crossings."""
    pulse_t, p = pulses
    victim = p[:, 1]
    above = victim >= victim.max() / 2
    rise = int(np.argmax(above))
    fall = rise + int(np.argmax(~above[rise:]))
    if rise == 0 or fall == rise:
        raise ValueError("the victim pulse has no clean half-height crossings")
    return (pulse_t[rise] + pulse_t[fall]) / 2


def cursors(pulse_t, pulse, ui, at):
    """Pulse response values at at + n*ui for n = -PRE_CURSORS..POST_CURSORS."""
    n = np.arange(-PRE_CURSORS, POST_CURSORS + 1)
    return np.interp(at + n * ui, pulse_t, pulse, left=0.0, right=0.0)


def two_point_pdf(values, grid_size, room=0.0):
    """Distribution on the voltage grid of a sum of independent terms, each 0 or value with equal odds.

    Returns (pdf, origin) where bin i holds the value (i - origin) * GRID; `room` (V)
    is left free below the lowest sum for a noise tail.
    """
    values = np.asarray(values, float)
    low = np.sum(np.minimum(values, 0))
    origin = int(np.ceil((room - low) / GRID)) + 1
    pdf = np.zeros(grid_size)
    pdf[origin] = 1.0
    for value in values:
        shift = int(np.rint(value / GRID))
        moved = np.roll(pdf, shift)
        pdf = 0.5 * pdf + 0.5 * moved
    return pdf, origin


def gaussian(sigma):
    """Gaussian kernel on the voltage grid out to 8 sigma, centred."""
    half = int(np.ceil(8 * sigma / GRID))
    x = np.arange(-half, half + 1) * GRID
    kernel = np.exp(-0.5 * (x / sigma) ** 2)
    return kernel / kernel.sum()


def level_pdfs(pulses, ui, at, aggressor_shift, noise_sigma):
    """Distributions of the victim voltage (above the low level) given a sent 1 and a sent 0.

    pulses is (t, p) from response.pulse_responses, p in V per V of source, A1 DQ A2 columns.
    The main cursor of the victim sits at `at`, the aggressors' edges `aggressor_shift` later.
    """
    pulse_t, p = pulses
    victim = SWING * cursors(pulse_t, p[:, 1], ui, at)
    main = victim[PRE_CURSORS]
    others = np.delete(victim, PRE_CURSORS)
    crosstalk = np.concatenate([SWING * cursors(pulse_t, p[:, k], ui, at - aggressor_shift) for k in (0, 2)])
    terms = np.concatenate([others, crosstalk])
    room = 9 * noise_sigma + 1e-3
    span = np.sum(np.abs(terms)) + abs(main) + 2 * room
    size = int(span / GRID) + 16
    pdf, origin = two_point_pdf(terms, size, room)
    # a direct convolution, because the round-off of an FFT alone exceeds 1e-12 over the grid
    if noise_sigma > 0:
        pdf = np.convolve(pdf, gaussian(noise_sigma), mode="same")
    return pdf, origin, main


def inner_edges(ui, pulses, at, aggressor_shift, noise_sigma, ber=BER):
    """Lowest 1 and highest 0 at the error rate (V above the low level), without random jitter."""
    pdf_zero, origin, main = level_pdfs(pulses, ui, at, aggressor_shift, noise_sigma)
    pdf_one = np.roll(pdf_zero, int(np.rint(main / GRID)))
    values = (np.arange(pdf_one.size) - origin) * GRID
    below = np.cumsum(pdf_one)
    above = np.cumsum(pdf_zero[::-1])[::-1]
    lowest_one = values[np.argmax(below > ber)]
    highest_zero = values[len(values) - 1 - np.argmax(above[::-1] > ber)]
    return lowest_one, highest_zero


def statistical_eye(pulses, ui, duty_error, noise_sigma, vref_offset=0.0, phase_step=PHASE_STEP,
                    aggressor_phases=AGGRESSOR_PHASES):
    """Eye height (V) and width (s) at the error rate, worst over the aggressors' phase.

    Even and odd samplers sit duty_error apart beyond a UI, so the height is the
    best over the strobe phase of the worse of the two. The width is read at the
    reference level (vref_offset above the middle of the swing). Random jitter
    moves every phase by up to Q_BER sigma, so the height at a phase is the least
    within that distance, and the width loses that distance at both ends.
    """
    centre = eye_centre(pulses)
    phases = centre + np.arange(-ui / 2 - 2 * phase_step, ui / 2 + 2.5 * phase_step, phase_step)
    middle = SWING / 2 + vref_offset
    worst_height, worst_width, worst_shift = np.inf, np.inf, 0.0
    for shift in np.arange(aggressor_phases) * ui / aggressor_phases:
        edges = np.array([inner_edges(ui, pulses, at, shift, noise_sigma) for at in phases])
        reach = int(np.ceil(Q_BER * JITTER_RMS / phase_step))
        raw = edges[:, 0] - edges[:, 1]
        heights = np.array([raw[max(0, i - reach):i + reach + 1].min() for i in range(raw.size)])
        margin = np.minimum(edges[:, 0] - middle, middle - edges[:, 1])
        half = int(round(abs(duty_error) / 2 / phase_step))
        paired = np.minimum(np.roll(heights, half), np.roll(heights, -half))
        paired[:half] = paired[len(paired) - half:] = -np.inf
        height = float(paired.max())
        width = max(0.0, open_width(margin, phase_step) - 2 * Q_BER * JITTER_RMS)
        if height < worst_height:
            worst_height, worst_shift = height, shift
        worst_width = min(worst_width, width)
    return {"height": worst_height, "width": worst_width, "aggressor_shift": worst_shift}


def open_width(margin, step):
    """Width of the open region around the largest margin, its ends interpolated linearly."""
    margin = np.asarray(margin, float)
    best = int(np.argmax(margin))
    if margin[best] <= 0:
        return 0.0
    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < margin.size - 1 and margin[right + 1] > 0:
        right += 1
    width = (right - left) * step
    if left > 0:
        width += step * margin[left] / (margin[left] - margin[left - 1])
    if right < margin.size - 1:
        width += step * margin[right] / (margin[right] - margin[right + 1])
    return width


def bathtub(pulses, ui, noise_sigma, aggressor_shift, rates=(1e-3, 1e-6, 1e-9, 1e-12), phase_step=PHASE_STEP):
    """Voltage margin to the middle of the swing against phase, one curve a rate."""
    centre = eye_centre(pulses)
    phases = np.arange(centre - ui / 2, centre + ui / 2 + phase_step / 2, phase_step)
    curves = {}
    for rate in rates:
        edges = np.array([inner_edges(ui, pulses, at, aggressor_shift, noise_sigma, rate) for at in phases])
        curves[rate] = np.minimum(edges[:, 0] - SWING / 2, SWING / 2 - edges[:, 1])
    return phases - centre, curves
