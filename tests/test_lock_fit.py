import numpy as np
import pytest

from model import lock_fit

PS = 1e-12


def detector(counts, pedestal=-5e-3, gain=(0.55e-3 / PS, 0.45e-3 / PS), zero=(20 * PS, -10 * PS), carry=0.4,
             noise=0.1e-3, seed=3):
    """Words of a synthetic detector: each transition adds its sense's gain times its phase less
    that sense's zero, the previous reading carries, and a little seeded noise is added."""
    rng = np.random.default_rng(seed)
    words, previous = [], 2e-3
    for index, count in enumerate(counts):
        rising = [bool((index + k) % 2) for k in range(count)]
        phases = [rng.uniform(-30, 30) * PS + (zero[0] if r else zero[1]) for r in rising]
        charge = sum(gain[0] * (p - zero[0]) if r else gain[1] * (p - zero[1]) for p, r in zip(phases, rising))
        reading = pedestal + charge + carry * previous + rng.normal(0, noise)
        words.append({"reading": reading, "previous": previous, "phases": phases, "rising": rising})
        previous = reading
    return words


COUNTS = (1, 1, 0, 1, 2, 1, 0, 3, 1, 2, 1, 1)


def expected(pedestal, gain, zero):
    rise = zero[0] - pedestal / gain[0]
    fall = zero[1] - pedestal / gain[1]
    mixed = (gain[0] * zero[0] + gain[1] * zero[1] - pedestal) / (gain[0] + gain[1])
    return rise, fall, mixed


def test_fit_recovers_zeros_carry_and_split():
    gain, zero, pedestal = (0.55e-3 / PS, 0.45e-3 / PS), (20 * PS, -10 * PS), -5e-3
    coefficients, covariance, rms, _ = lock_fit.fit(detector(COUNTS), 2e-3)
    locks = lock_fit.zeros(coefficients, covariance)
    for sense, value in zip(("rise", "fall", "mixed"), expected(pedestal, gain, zero)):
        assert locks[sense][0] == pytest.approx(value, abs=1 * PS)
        assert 0 < locks[sense][1] < 2 * PS
    assert coefficients[lock_fit.TERMS.index("carry")] == pytest.approx(0.4, abs=0.02)
    assert locks["rise"][2] == pytest.approx(gain[0], rel=0.05)
    assert locks["fall"][2] == pytest.approx(gain[1], rel=0.05)
    assert rms < 0.2e-3


def test_fit_with_the_senses_swapped_gives_the_swapped_answer():
    gain, zero, pedestal = (0.45e-3 / PS, 0.55e-3 / PS), (-10 * PS, 20 * PS), -5e-3
    coefficients, covariance, _, _ = lock_fit.fit(detector(COUNTS, pedestal, gain, zero), 2e-3)
    locks = lock_fit.zeros(coefficients, covariance)
    rise, fall, mixed = expected(pedestal, gain, zero)
    assert locks["rise"][0] == pytest.approx(rise, abs=1 * PS)
    assert locks["fall"][0] == pytest.approx(fall, abs=1 * PS)
    assert locks["mixed"][0] == pytest.approx(mixed, abs=1 * PS)
    assert locks["rise"][0] < locks["fall"][0]


def test_fit_refuses_too_few_words():
    with pytest.raises(lock_fit.LockFitError, match="at least"):
        lock_fit.fit(detector(COUNTS[:8]), 2e-3)


def test_fit_refuses_a_residual_above_its_bound():
    with pytest.raises(lock_fit.LockFitError, match="residual"):
        lock_fit.fit(detector(COUNTS, noise=3e-3), 2e-3)


def test_fit_refuses_one_sense_and_words_that_do_not_separate_the_terms():
    words = detector(COUNTS)
    for word in words:
        word["rising"] = [True] * len(word["rising"])
    with pytest.raises(lock_fit.LockFitError, match="one sense"):
        lock_fit.fit(words, 2e-3)
    words = detector([1] * 12)
    with pytest.raises(lock_fit.LockFitError, match="separate"):
        lock_fit.fit(words, 2e-3)


def test_fit_refuses_garbled_words():
    words = detector(COUNTS)
    words[3]["reading"] = float("nan")
    with pytest.raises(lock_fit.LockFitError, match="finite"):
        lock_fit.fit(words, 2e-3)
    words = detector(COUNTS)
    del words[4]["previous"]
    with pytest.raises(lock_fit.LockFitError, match="garbled"):
        lock_fit.fit(words, 2e-3)
    words = detector(COUNTS)
    words[4]["rising"] = words[4]["rising"][:-1]
    with pytest.raises(lock_fit.LockFitError, match="senses"):
        lock_fit.fit(words, 2e-3)


def test_zeros_refuse_a_falling_slope():
    words = detector(COUNTS, gain=(-0.5e-3 / PS, 0.5e-3 / PS))
    coefficients, covariance, _, _ = lock_fit.fit(words, 2e-3)
    with pytest.raises(lock_fit.LockFitError, match="rise words"):
        lock_fit.zeros(coefficients, covariance)


def test_balance_step_widens_the_uncertainty_by_its_own_share():
    coefficients, covariance, _, _ = lock_fit.fit(detector(COUNTS), 2e-3)
    bare = lock_fit.zeros(coefficients, covariance)
    wide = lock_fit.zeros(coefficients, covariance, 0.25e-3)
    step = 0.25e-3 / bare["rise"][2]
    assert wide["rise"][1] == pytest.approx(np.hypot(bare["rise"][1], step))


@pytest.mark.parametrize("order", [1, -1])
def test_far_end_takes_the_end_farthest_from_zero_in_either_order(order):
    locks = [(10 * PS, 2 * PS), (-14 * PS, 1 * PS), (3 * PS, 4 * PS)][::order]
    assert lock_fit.far_end(locks) == pytest.approx(-15 * PS)
    locks = [(10 * PS, 6 * PS), (-14 * PS, 1 * PS)][::order]
    assert lock_fit.far_end(locks) == pytest.approx(16 * PS)


def test_far_end_refuses_nothing_or_garbage():
    with pytest.raises(lock_fit.LockFitError):
        lock_fit.far_end([])
    with pytest.raises(lock_fit.LockFitError):
        lock_fit.far_end([(float("nan"), 1 * PS)])
    with pytest.raises(lock_fit.LockFitError):
        lock_fit.far_end([(1 * PS, -1 * PS)])


def test_decisions_agree_flags_a_decision_against_its_reading():
    readings = [3e-3, -2e-3, 0.2e-3, -4e-3]
    assert lock_fit.decisions_agree(readings, [1, 0, 1, 0], 0.5e-3) == []
    assert lock_fit.decisions_agree(readings, [1, 1, 1, 0], 0.5e-3) == [1]
    assert lock_fit.decisions_agree(readings, [1, 0, 0, 0], 0.5e-3) == []
    assert lock_fit.decisions_agree(readings, [0, 0, 0, 1], 0.5e-3) == [0, 3]
    with pytest.raises(lock_fit.LockFitError):
        lock_fit.decisions_agree(readings, [1, 0, 2, 0], 0.5e-3)
    with pytest.raises(lock_fit.LockFitError):
        lock_fit.decisions_agree(readings, [1, 0], 0.5e-3)


def coarse_words(zero, gain=0.5e-3 / PS, carry=0.45, phases=(-30 * PS, 30 * PS), count=4):
    first = count * gain * (phases[0] - zero)
    second = count * gain * (phases[1] - zero) + carry * first
    return [{"reading": first, "phases": [phases[0]] * count},
            {"reading": second, "phases": [phases[1]] * count},
            {"reading": carry * second, "phases": []}]


@pytest.mark.parametrize("zero", [-40 * PS, 12 * PS, 70 * PS])
def test_coarse_zero_known_answer(zero):
    assert lock_fit.coarse_zero(coarse_words(zero)) == pytest.approx(zero, abs=0.1 * PS)


def test_coarse_zero_refuses_bad_words():
    words = coarse_words(0.0)
    with pytest.raises(lock_fit.LockFitError):
        lock_fit.coarse_zero(words[:2])
    flipped = coarse_words(0.0, gain=-0.5e-3 / PS)
    with pytest.raises(lock_fit.LockFitError, match="rise"):
        lock_fit.coarse_zero(flipped)
    words[2]["phases"] = [0.0]
    with pytest.raises(lock_fit.LockFitError, match="third"):
        lock_fit.coarse_zero(words)
