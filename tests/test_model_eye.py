import numpy as np
import pytest

from model import eye

UI = 625e-12


def ideal_pulses(height=1.0, crosstalk=0.0, edge=100e-12):
    """A trapezoid victim pulse with linear edges and a flat top, aggressors as a scaled copy."""
    t = np.arange(0, 8e-9, 1e-12)
    rise = np.clip((t - 1e-9) / edge, 0, 1)
    fall = np.clip((t - 1e-9 - UI) / edge, 0, 1)
    victim = height * (rise - fall)
    return t, np.column_stack([crosstalk * victim, victim, crosstalk * victim])


def test_two_point_pdf_counts_every_sum():
    pdf, origin = eye.two_point_pdf([0.001, -0.002], 128)
    nonzero = {round((i - origin) * eye.GRID * 1e3, 1): round(w, 3) for i, w in enumerate(pdf) if w > 0}
    assert nonzero == {0.0: 0.25, 1.0: 0.25, -2.0: 0.25, -1.0: 0.25}


def test_clean_pulse_gives_full_swing_and_width():
    found = eye.statistical_eye(ideal_pulses(), UI, 0.0, 0.0, aggressor_phases=2)
    assert found["height"] == pytest.approx(eye.SWING, abs=1e-3)
    # only 2 ps of random jitter at 7 sigma each side narrows the eye
    assert found["width"] == pytest.approx(UI - 2 * 7.034 * eye.JITTER_RMS, abs=2e-12)


def test_noise_closes_the_eye_by_fourteen_sigma():
    quiet = eye.statistical_eye(ideal_pulses(), UI, 0.0, 0.0, aggressor_phases=2)["height"]
    noisy = eye.statistical_eye(ideal_pulses(), UI, 0.0, 2e-3, aggressor_phases=2)["height"]
    assert quiet - noisy == pytest.approx(2 * 7.03 * 2e-3, abs=1e-3)


def test_crosstalk_takes_both_aggressors_at_worst_phase():
    found = eye.statistical_eye(ideal_pulses(crosstalk=0.05), UI, 0.0, 0.0, aggressor_phases=4)
    # a positive coupled pulse only lifts the zeros, once for each aggressor
    assert found["height"] == pytest.approx(eye.SWING * (1 - 2 * 0.05), abs=2e-3)


def test_duty_error_costs_height_only_off_the_flat_top():
    flat = eye.statistical_eye(ideal_pulses(), UI, 0.0, 0.0, aggressor_phases=1)["height"]
    skewed = eye.statistical_eye(ideal_pulses(), UI, 100e-12, 0.0, aggressor_phases=1)["height"]
    assert skewed == pytest.approx(flat, abs=1e-3)
    wide = eye.statistical_eye(ideal_pulses(edge=500e-12), UI, 0.0, 0.0, aggressor_phases=1)["height"]
    wide_skewed = eye.statistical_eye(ideal_pulses(edge=500e-12), UI, 300e-12, 0.0, aggressor_phases=1)["height"]
    assert wide_skewed < wide - 0.05


def test_open_width_interpolates_and_reads_closed():
    assert eye.open_width([-1, 1, 1, -1], 10.0) == pytest.approx(20.0)
    assert eye.open_width([-1, -1], 10.0) == 0.0


def test_bad_pulse_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        eye.statistical_eye((t, np.zeros((t.size, 3))), UI, 0.0, 0.0)
