"""Detector lock from the integrator's readings before each compare."""

import numpy as np

TERMS = ("pedestal", "rise_count", "fall_count", "rise_phase", "fall_phase", "carry")
MIN_SPARE_WORDS = 3


class LockFitError(ValueError):
    pass


def word_table(words):
    """Regressors of each word: its rising and falling counts, their summed phases (s), and the
    previous word's reading less the balance (V).

    Each word is a dict with reading (V, less the balance), previous (V, less the balance),
    phases (s) and rising (bool) of its admitted transitions.
    """
    rows, readings = [], []
    for index, word in enumerate(words):
        try:
            reading = float(word["reading"])
            previous = float(word["previous"])
            phases = np.asarray(word["phases"], dtype=float).ravel()
            rising = np.asarray(word["rising"], dtype=bool).ravel()
        except (KeyError, TypeError, ValueError) as problem:
            raise LockFitError(f"word {index}: garbled record ({problem})") from None
        if phases.shape != rising.shape:
            raise LockFitError(f"word {index}: {phases.size} phases for {rising.size} senses")
        if not (np.isfinite(reading) and np.isfinite(previous) and np.all(np.isfinite(phases))):
            raise LockFitError(f"word {index}: reading, previous reading and phases must be finite")
        rows.append([1.0, np.sum(rising), np.sum(~rising), np.sum(phases[rising]), np.sum(phases[~rising]), previous])
        readings.append(reading)
    return np.array(rows, dtype=float).reshape(-1, len(TERMS)), np.array(readings, dtype=float)


def fit(words, residual_limit=None):
    """Least-squares fit of every word's reading on TERMS, refused where it cannot hold or, with
    residual_limit (V), where its rms residual exceeds that.

    Returns the coefficients, their covariance (scaled by the residual), the rms residual (V) and
    the residual of each word.
    """
    design, readings = word_table(words)
    count = len(readings)
    if count < len(TERMS) + MIN_SPARE_WORDS:
        raise LockFitError(f"{count} words, at least {len(TERMS) + MIN_SPARE_WORDS} needed for the fit")
    if np.sum(design[:, 1]) == 0 or np.sum(design[:, 2]) == 0:
        raise LockFitError("the words hold transitions of one sense only")

    # columns scaled to unit size, so that volts and seconds do not ruin the rank test
    scale = np.max(np.abs(design), axis=0)
    scale[scale == 0] = 1.0
    scaled = design / scale
    if np.linalg.matrix_rank(scaled, tol=1e-6 * np.sqrt(count)) < len(TERMS):
        raise LockFitError("the words do not separate the fit's terms (counts, phases, carry and pedestal)")
    solution, _, _, _ = np.linalg.lstsq(scaled, readings, rcond=None)
    residuals = readings - scaled @ solution
    spare = count - len(TERMS)
    variance = float(np.sum(residuals ** 2) / spare)
    rms = float(np.sqrt(np.mean(residuals ** 2)))
    if residual_limit is not None and rms > residual_limit:
        raise LockFitError(f"fit residual {rms * 1e3:.2f} mV rms above the bound of {residual_limit * 1e3:.2f} mV")
    inverse = np.linalg.inv(scaled.T @ scaled)
    coefficients = solution / scale
    covariance = variance * inverse / np.outer(scale, scale)
    return coefficients, covariance, rms, residuals


def zeros(coefficients, covariance, balance_step=0.0):
    """Rising, falling and mixed locks (s) with their uncertainties (s).

    The rising lock is the phase at which a word of one rising transition reads the balance with
    the previous word at balance, the falling one likewise, and the mixed lock is that of a word
    of one rising and one falling transition at the same phase. Each uncertainty is the standard
    error of that zero from the covariance, with the balance's own half interval (V) added in
    quadrature. A slope that is not positive places no lock.
    """
    names = {name: index for index, name in enumerate(TERMS)}
    result = {}
    for sense, counts, slopes in (("rise", ["rise_count"], ["rise_phase"]),
                                  ("fall", ["fall_count"], ["fall_phase"]),
                                  ("mixed", ["rise_count", "fall_count"], ["rise_phase", "fall_phase"])):
        level = np.zeros(len(TERMS))
        level[names["pedestal"]] = 1.0
        for name in counts:
            level[names[name]] = 1.0
        slope = np.zeros(len(TERMS))
        for name in slopes:
            slope[names[name]] = 1.0
        gain = float(slope @ coefficients)
        if not np.isfinite(gain) or gain <= 0:
            raise LockFitError(f"{sense} words read no rising slope against phase ({gain * 1e-12 * 1e3:.3f} mV/ps)")
        zero = -float(level @ coefficients) / gain
        gradient = -(level + zero * slope) / gain
        spread = float(gradient @ covariance @ gradient)
        uncertainty = float(np.sqrt(max(spread, 0.0) + (balance_step / gain) ** 2))
        result[sense] = (zero, uncertainty, gain)
    return result


def far_end(locks):
    """The end of the intervals [lock - u, lock + u] farthest from 0, with its sign."""
    ends = []
    for lock, uncertainty in locks:
        if not (np.isfinite(lock) and np.isfinite(uncertainty)) or uncertainty < 0:
            raise LockFitError("locks and uncertainties must be finite, uncertainties not negative")
        ends += [lock - uncertainty, lock + uncertainty]
    if not ends:
        raise LockFitError("no lock to judge")
    return max(ends, key=abs)


def decisions_agree(readings, decisions, tolerance):
    """Words whose decision (1 late) disagrees with the sign of their reading less the balance,
    other than those within tolerance (V) of it."""
    readings = np.asarray(readings, dtype=float)
    decisions = np.asarray(decisions)
    if readings.shape != decisions.shape or not np.all(np.isin(decisions, (0, 1))):
        raise LockFitError("one decision of 0 or 1 is needed for every reading")
    wrong = (readings > 0) != (decisions == 1)
    return [int(index) for index in np.nonzero(wrong & (np.abs(readings) > tolerance))[0]]


def coarse_zero(words):
    """Mixed zero (s) from three words at a fixed code: two with transitions at different phases,
    then one without any.

    The pedestal is taken as 0, the empty word gives the carry as its reading over the one before,
    and the second word's reading is cleared of the first's carry before the two are
    interpolated. Good to a few ps, which is all that placing the lock words needs.
    """
    if len(words) != 3:
        raise LockFitError(f"{len(words)} coarse words, 3 needed")
    first, second, empty = words
    if empty["phases"]:
        raise LockFitError("the third coarse word holds transitions")
    counts = [len(first["phases"]), len(second["phases"])]
    if min(counts) == 0 or counts[0] != counts[1]:
        raise LockFitError("the coarse words need equal, non-zero numbers of transitions")
    phase = [float(np.mean(first["phases"])), float(np.mean(second["phases"]))]
    if abs(phase[1] - phase[0]) < 5e-12:
        raise LockFitError("the coarse words sit at the same phase")
    if abs(second["reading"]) < 1e-4:
        raise LockFitError("the second coarse word reads no charge to take the carry from")
    carry = empty["reading"] / second["reading"]
    level = [first["reading"], second["reading"] - carry * first["reading"]]
    slope = (level[1] - level[0]) / (phase[1] - phase[0])
    if slope <= 0:
        raise LockFitError("the coarse readings do not rise with phase")
    return phase[0] - level[0] / slope
