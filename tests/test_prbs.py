import numpy as np
import pytest

from model.prbs import prbs7, pwl, pwl_text, write_pwl
from model.measure import crossings


def bits_of(text):
    return np.array([int(c) for c in text], dtype=np.uint8)


def pack(history):
    state = 0
    for bit in history:
        state = (state << 1) | int(bit)
    return state


# prbs7

def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    # 127 is prime, so any shorter period would be 1
    assert not np.array_equal(bits[:126], bits[1:127])
    assert np.count_nonzero(bits[:127]) == 64


def test_prbs7_first_bits_by_hand():
    # x[n] = x[n-7] ^ x[n-6], with the state as x[-7] (bit 6) to x[-1] (bit 0)
    assert np.array_equal(prbs7(21, 0x7F), bits_of("000000100000110000101"))
    assert np.array_equal(prbs7(14, 0x01), bits_of("00000110000101"))


def test_prbs7_states_give_shifted_sequences():
    reference = prbs7(400, 0x7F)
    for shift in (7, 20, 93):
        state = pack(reference[shift - 7:shift])
        assert np.array_equal(prbs7(200, state), reference[shift:shift + 200])
    assert not np.array_equal(prbs7(127, 0x7F), prbs7(127, 0x2A))


def test_prbs7_rejects_bad_state():
    for state in (0, 0x80, -1):
        with pytest.raises(ValueError):
            prbs7(10, state)
    with pytest.raises(ValueError):
        prbs7(-1)


# pwl

UI = 625e-12
EDGE = 48e-12
RAMP = 60e-12


def test_pwl_points_exact():
    points = pwl([0, 1, 1, 0, 1], UI, 1e-9, 0.4, 0.8, EDGE)
    expected = [
        (0.0, 0.4),
        (1.625e-9 - 30e-12, 0.4), (1.625e-9 + 30e-12, 0.8),
        (2.875e-9 - 30e-12, 0.8), (2.875e-9 + 30e-12, 0.4),
        (3.5e-9 - 30e-12, 0.4), (3.5e-9 + 30e-12, 0.8),
    ]
    assert np.allclose(points, expected, rtol=0, atol=1e-18)


def test_pwl_edges_centred_on_boundaries():
    start = 1e-9
    points = pwl([0, 1, 1, 0, 1], UI, start, 0.4, 0.8, EDGE)
    t, v = points[:, 0], points[:, 1]
    assert np.allclose(crossings(t, v, 0.6, "rise"), [start + UI, start + 4 * UI], atol=1e-18)
    assert np.allclose(crossings(t, v, 0.6, "fall"), [start + 3 * UI], atol=1e-18)

    low, high = 0.4 + 0.04, 0.8 - 0.04
    rise_10 = crossings(t, v, low, "rise")
    rise_90 = crossings(t, v, high, "rise")
    assert np.allclose(rise_90 - rise_10, EDGE, atol=1e-18)
    fall_90 = crossings(t, v, high, "fall")
    fall_10 = crossings(t, v, low, "fall")
    assert np.allclose(fall_10 - fall_90, EDGE, atol=1e-18)


def test_pwl_idle_and_end():
    start = 1e-9
    points = pwl([1, 1, 0], UI, start, 0.4, 0.8, EDGE, v_idle=0.6, t_end=5e-9)
    assert points[0].tolist() == [0.0, 0.6]
    assert np.allclose(points[1], (start - RAMP / 2, 0.6), atol=1e-18)
    assert np.allclose(points[2], (start + RAMP / 2, 0.8), atol=1e-18)
    assert np.allclose(points[-3], (start + 3 * UI - RAMP / 2, 0.4), atol=1e-18)
    assert np.allclose(points[-2], (start + 3 * UI + RAMP / 2, 0.6), atol=1e-18)
    assert points[-1].tolist() == [5e-9, 0.6]


def test_pwl_first_ramp_from_zero():
    points = pwl([1], UI, RAMP / 2, 0.0, 1.2, EDGE, v_idle=0.0)
    assert points[0].tolist() == [0.0, 0.0]
    assert np.allclose(points[1], (RAMP, 1.2), atol=1e-18)
    assert np.all(np.diff(points[:, 0]) > 0)


def test_pwl_rejects_bad_input():
    with pytest.raises(ValueError):
        pwl([], UI, 1e-9, 0.4, 0.8, EDGE)
    with pytest.raises(ValueError):
        pwl([0, 2, 1], UI, 1e-9, 0.4, 0.8, EDGE)
    with pytest.raises(ValueError):
        pwl([0, 1], UI, 1e-9, 0.4, 0.8, 0.8 * UI)
    with pytest.raises(ValueError):
        pwl([0, 1], UI, 10e-12, 0.4, 0.8, EDGE, v_idle=0.6)
    with pytest.raises(ValueError):
        pwl([0, 1], UI, 1e-9, 0.4, 0.8, EDGE, t_end=1.5e-9)


def test_pwl_text_and_file(tmp_path):
    points = pwl([0, 1, 0], UI, 1e-9, 0.4, 0.8, EDGE, v_idle=0.6, t_end=4e-9)
    text = pwl_text(points)
    assert text.startswith("pwl(") and text.endswith(")")
    lines = text.splitlines()
    assert len(lines) == len(points)
    assert all(line.startswith("+ ") for line in lines[1:])
    numbers = text[4:-1].replace("+", " ").split()
    assert np.allclose(np.array(numbers, dtype=float).reshape(-1, 2), points, rtol=1e-11, atol=0)

    path = tmp_path / "dq.pwl"
    write_pwl(path, points)
    assert np.allclose(np.loadtxt(path), points, rtol=1e-11, atol=0)

    with pytest.raises(ValueError):
        pwl_text([(0.0, 0.0), (0.0, 1.0)])
    with pytest.raises(ValueError):
        write_pwl(tmp_path / "bad.pwl", [1.0, 2.0])
