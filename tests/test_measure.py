import numpy as np
import pytest

from model.measure import (
    align_and_compare,
    charge,
    clock_edges,
    crossings,
    detector_phases,
    energy_pj,
    eye_margin,
    levels_at,
    read_wrdata,
)
from model.prbs import prbs7


# read_wrdata

WRDATA = """\
 time            v(dq)           v(vref)         i(vdd)          
 0.00000000e+00  4.00000000e-01  6.00000000e-01 -1.00000000e-03 
 1.00000000e-11  5.00000000e-01  6.00000000e-01 -2.00000000e-03 
 2.00000000e-11  8.00000000e-01  6.01000000e-01 -3.00000000e-03 
"""


def write(tmp_path, text):
    path = tmp_path / "lane.txt"
    path.write_text(text)
    return path


def test_read_wrdata_columns(tmp_path):
    data = read_wrdata(write(tmp_path, WRDATA), ["v(dq)", "I(VDD)"])
    assert set(data) == {"time", "v(dq)", "I(VDD)"}
    assert np.allclose(data["time"], [0.0, 1e-11, 2e-11], rtol=0, atol=1e-20)
    assert np.allclose(data["v(dq)"], [0.4, 0.5, 0.8])
    assert np.allclose(data["I(VDD)"], [-1e-3, -2e-3, -3e-3])


def test_read_wrdata_drops_repeated_times(tmp_path):
    text = WRDATA.replace("2.00000000e-11", "1.00000000e-11")
    data = read_wrdata(write(tmp_path, text), ["v(dq)"])
    assert np.allclose(data["time"], [0.0, 1e-11], rtol=0, atol=1e-20)
    assert np.allclose(data["v(dq)"], [0.4, 0.5])


@pytest.mark.parametrize("text", [
    WRDATA.replace("5.00000000e-01", "5.0000000xe-01"),
    WRDATA.replace("5.00000000e-01", "nan"),
    WRDATA.replace(" -2.00000000e-03 ", " "),
    WRDATA.replace(" -3.00000000e-03 ", " -3e-3 7 "),
    "\n".join(WRDATA.splitlines()[:2]) + "\n",
    WRDATA.replace("1.00000000e-11", "0.00000000e+00").replace("2.00000000e-11", "0.00000000e+00"),
    WRDATA.replace("2.00000000e-11", "5.00000000e-12"),
    WRDATA.replace(" time ", " v(a) "),
    WRDATA.replace("v(vref)", "time"),
    "",
])
def test_read_wrdata_rejects_garbled_file(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text), ["v(dq)"])


def test_read_wrdata_rejects_missing_file_and_name(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt", ["v(dq)"])
    with pytest.raises(KeyError):
        read_wrdata(write(tmp_path, WRDATA), ["v(dq)", "v(dqs)"])


# crossings, levels and clock edges

def test_crossings_known_times():
    t = np.array([0.0, 1.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, -1.0, 1.0, 1.0])
    assert np.allclose(crossings(t, v, 0.5, "rise"), [0.5, 3.75])
    assert np.allclose(crossings(t, v, 0.5, "fall"), [1.5])
    assert np.allclose(crossings(t, v, 0.5, "both"), [0.5, 1.5, 3.75])
    assert np.allclose(crossings(t, v, np.full(5, 0.5), "both"), [0.5, 1.5, 3.75])
    assert crossings(t, v, 2.0, "both").size == 0


def test_crossings_of_moving_level():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 1.0])
    level = np.array([1.0, 0.5, 0.0])
    # v - level goes -1, 0.5, 1
    assert np.allclose(crossings(t, v, level, "rise"), [2.0 / 3.0])


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        crossings([], [], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], [0.5, 0.5, 0.5], "rise")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")


def test_levels_at():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.2, 1.2, 0.0])
    levels = levels_at(t, v, [0.25, 0.75, 1.5, 2.9], 0.6)
    assert levels.dtype == np.uint8
    assert levels.tolist() == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        levels_at(t, v, [3.5], 0.6)
    with pytest.raises(ValueError):
        levels_at(t, v, [], 0.6)


def test_clock_edges_at_half_supply():
    t = np.array([0.0, 100.0, 150.0, 700.0, 750.0, 1350.0, 1400.0])
    v = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2])
    assert np.allclose(clock_edges(t, v, 1.2), [125.0, 1375.0])
    assert np.allclose(clock_edges(t, v * 1.26 / 1.2, 1.26), [125.0, 1375.0])


# bit alignment

def test_align_recovers_shift():
    reference = prbs7(200)
    assert align_and_compare(reference[37:177], reference, 100) == (37, 0, 140)
    assert align_and_compare(reference[:140], reference, 100) == (0, 0, 140)


def test_align_counts_injected_errors():
    reference = prbs7(200, 0x15)
    received = reference[12:152].copy()
    for index in (0, 9, 70, 71, 139):
        received[index] ^= 1
    assert align_and_compare(received, reference, 100) == (12, 5, 140)


def test_align_picks_first_of_repeated_periods():
    reference = prbs7(3 * 127)
    assert align_and_compare(reference[20:160], reference, 100) == (20, 0, 140)


def test_align_does_not_hide_inversion():
    reference = prbs7(200)
    inverted = 1 - reference
    with pytest.raises(ValueError):
        align_and_compare(inverted[37:177], reference, 100)
    assert align_and_compare(inverted[:140], reference[:140], 100) == (0, 140, 140)


def test_align_rejects_garbage_and_short_input():
    reference = prbs7(200)
    noise = np.random.default_rng(7).integers(0, 2, 140)
    with pytest.raises(ValueError):
        align_and_compare(noise, reference, 100)
    with pytest.raises(ValueError):
        align_and_compare(reference[:99], reference, 100)
    with pytest.raises(ValueError):
        align_and_compare(reference, reference[:150], 100)
    with pytest.raises(ValueError):
        align_and_compare(np.full(140, 2), reference, 100)


# eye margin

UI = 625.0


def test_eye_margin_centred():
    cross = UI * np.arange(11)
    sample = UI * (np.arange(10) + 0.5)
    assert eye_margin(cross, sample, UI) == (312.5, 312.5, 312.5)


def test_eye_margin_sign_of_shift():
    cross = UI * np.arange(11)
    sample = UI * (np.arange(10) + 0.5)
    assert eye_margin(cross, sample + 40.0, UI) == pytest.approx((352.5, 272.5, 272.5))
    assert eye_margin(cross, sample - 40.0, UI) == pytest.approx((272.5, 352.5, 272.5))


def test_eye_margin_worst_sides_in_both_orders():
    # edge at 1000 sees 200 left, 400 right; edge at 3000 sees 350 left, 250 right
    cross = [800.0, 1400.0, 2650.0, 3250.0]
    assert eye_margin(cross, [1000.0, 3000.0], UI) == (200.0, 250.0, 200.0)
    assert eye_margin(cross[::-1], [3000.0, 1000.0], UI) == (200.0, 250.0, 200.0)
    # mirrored, so the worst left now comes from the later edge
    cross = [650.0, 1250.0, 2800.0, 3400.0]
    assert eye_margin(cross, [1000.0, 3000.0], UI) == (200.0, 250.0, 200.0)
    # right side the worse one
    cross = [700.0, 1180.0, 2700.0, 3400.0]
    assert eye_margin(cross, [1000.0, 3000.0], UI) == (300.0, 180.0, 180.0)


def test_eye_margin_jitter():
    cross = UI * np.arange(5) + np.array([5.0, -8.0, 12.0, -3.0, 0.0])
    sample = UI * (np.arange(4) + 0.5)
    assert eye_margin(cross, sample, UI) == pytest.approx((300.5, 304.5, 300.5))


def test_eye_margin_runs_of_equal_bits():
    # no crossing within one UI on one side of each edge
    assert eye_margin([0.0, 1875.0], [312.5, 1500.0], UI) == (312.5, 375.0, 312.5)
    # a crossing exactly at the edge counts on the left
    assert eye_margin([1000.0, 1400.0], [1000.0], UI) == (0.0, 400.0, 0.0)


def test_eye_margin_rejects_missing_input():
    with pytest.raises(ValueError):
        eye_margin([0.0, 625.0], [], UI)
    with pytest.raises(ValueError):
        eye_margin([], [312.5], UI)
    with pytest.raises(ValueError):
        eye_margin([0.0], [2000.0, 3000.0], UI)
    with pytest.raises(ValueError):
        eye_margin([0.0, 1000.0], [312.5], UI)


# energy

def test_energy_constant_current():
    t = np.linspace(0.0, 10e-9, 1001)
    one_milliamp = np.full(t.size, 1e-3)
    supplies = {"vdd": (1.2, one_milliamp)}
    # 1.2 V * 1 mA * 5 ns = 6 pJ over 4 bits
    assert energy_pj(t, supplies, 2e-9, 7e-9, 4, {"vdd": 1.0}) == pytest.approx(1.5)
    assert energy_pj(t, {"vdd": (1.2, 2 * one_milliamp)}, 2e-9, 7e-9, 4, {"vdd": 1.0}) == pytest.approx(3.0)

    supplies["vdd_strobe"] = (1.2, 2 * one_milliamp)
    shares = {"vdd": 1.0, "vdd_strobe": 0.125}
    assert energy_pj(t, supplies, 2e-9, 7e-9, 4, shares) == pytest.approx(1.875)


def test_charge_ramp_with_window_between_samples():
    t = np.linspace(0.0, 10e-9, 11)
    current = t * 1e6
    # exact for a linear current: 0.5e6 * (t1^2 - t0^2)
    expected = 0.5e6 * ((7.3e-9) ** 2 - (2.25e-9) ** 2)
    assert charge(t, current, 2.25e-9, 7.3e-9) == pytest.approx(expected, rel=1e-12)


def test_energy_rejects_bad_input():
    t = np.linspace(0.0, 10e-9, 101)
    supplies = {"vdd": (1.2, np.full(t.size, 1e-3))}
    with pytest.raises(KeyError):
        energy_pj(t, supplies, 2e-9, 7e-9, 4, {"vdd": 1.0, "vdd_pd": 0.125})
    with pytest.raises(KeyError):
        energy_pj(t, supplies, 2e-9, 7e-9, 4, {"vddq": 1.0})
    with pytest.raises(ValueError):
        energy_pj(t, supplies, 2e-9, 12e-9, 4, {"vdd": 1.0})
    with pytest.raises(ValueError):
        energy_pj(t, supplies, 7e-9, 2e-9, 4, {"vdd": 1.0})
    with pytest.raises(ValueError):
        energy_pj(t, supplies, 2e-9, 7e-9, 0, {"vdd": 1.0})
    with pytest.raises(ValueError):
        energy_pj(t, {"vdd": (1.2, np.full(50, 1e-3))}, 2e-9, 7e-9, 4, {"vdd": 1.0})



def detector_waves(phases_ps, senses, ui=625e-12, vdd=1.2, clock_skew_ps=0.0):
    """CLK rising at odd UI, CLKB at even UI (later by the skew), one data crossing before every third UI."""
    t = np.linspace(0, 24 * ui, 24001)
    clock = vdd * ((t / ui - 1.0) % 2.0 < 1.0)
    clock_b = vdd * ((t / ui - 2.0 - clock_skew_ps * 1e-12 / ui) % 2.0 < 1.0)
    data = np.zeros_like(t)
    level = 0
    crossings_at = []
    for k, (phase, rising) in enumerate(zip(phases_ps, senses)):
        crossing = (3 + 3 * k) * ui - ui / 2 - phase * 1e-12
        assert rising != level
        level = rising
        data[t >= crossing] = vdd * level
        crossings_at.append(crossing)
    return t, data, clock, clock_b, crossings_at


def test_detector_phases_known_phases_senses_and_parities():
    ui = 625e-12
    t, data, clock, clock_b, _ = detector_waves([20.0, -35.0, 5.0, 60.0], [1, 0, 1, 0], clock_skew_ps=12.0)
    rows = detector_phases(t, data, clock, clock_b, 1.2, ui)
    assert rows.shape == (4, 4)
    assert np.allclose(rows[:, 1] * 1e12, [20.0, -23.0, 5.0, 72.0], atol=1.5)
    assert list(rows[:, 2]) == [1, 0, 1, 0]
    assert list(rows[:, 3]) == [0, 1, 0, 1]


def test_detector_phases_parity_follows_clock_names():
    ui = 625e-12
    t, data, clock, clock_b, _ = detector_waves([0.0, 0.0], [1, 0])
    rows = detector_phases(t, data, clock, clock_b, 1.2, ui)
    swapped = detector_phases(t, data, clock_b, clock, 1.2, ui)
    assert list(rows[:, 3]) == [0, 1]
    assert list(swapped[:, 3]) == [1, 0]


def test_detector_phases_window_and_refusals():
    ui = 625e-12
    t, data, clock, clock_b, at = detector_waves([10.0, 10.0, 10.0], [1, 0, 1])
    rows = detector_phases(t, data, clock, clock_b, 1.2, ui, begin=at[1] - 1e-12)
    assert rows.shape == (2, 4)
    assert np.allclose(rows[:, 0], at[1:], atol=2e-12)
    with pytest.raises(ValueError):
        detector_phases(t, data, np.zeros_like(t), np.zeros_like(t), 1.2, ui)
    with pytest.raises(ValueError):
        detector_phases(t, data[:-5], clock, clock_b, 1.2, ui)
    assert detector_phases(t, np.zeros_like(t), clock, clock_b, 1.2, ui).shape == (0, 4)
