import numpy as np
import pytest

from model import characterise as c

UI = 625e-12
VDD = 1.2


def square(t, first_rise, high, period, count, delay=0.0, invert=False, edge=20e-12):
    """A clock of `count` periods, high for `high`, starting at first_rise + delay, idle low."""
    v = np.zeros_like(t)
    for k in range(count):
        rise = first_rise + delay + k * period
        v += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - rise - high) / edge + 0.5, 0, 1)
    v = v * VDD
    return VDD - v if invert else v


def windows_of(starts, stop):
    edges = list(starts) + [stop]
    return list(zip(edges[:-1], edges[1:]))


@pytest.fixture
def time():
    return np.arange(0, 40e-9, 1e-12)


def test_paired_delays_known_rise_and_fall(time):
    starts = [0.0, 20e-9]
    period = 2 * UI
    v_in = sum(square(time, s + 1e-9, UI, period, c.BURST_PERIODS) for s in starts)
    v_out = sum(square(time, s + 1e-9, UI + 10e-12, period, c.BURST_PERIODS, delay=300e-12) for s in starts)
    rise, fall = c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, windows_of(starts, time[-1]))
    assert rise == pytest.approx([300e-12, 300e-12], abs=0.5e-12)
    assert fall == pytest.approx([310e-12, 310e-12], abs=0.5e-12)


def test_paired_delays_inverting_output(time):
    period = 2 * UI
    v_in = square(time, 1e-9, UI, period, c.BURST_PERIODS)
    v_out = square(time, 1e-9, UI, period, c.BURST_PERIODS, delay=200e-12, invert=True)
    rise, fall = c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, time[-1])])
    assert rise[0] == pytest.approx(200e-12, abs=0.5e-12)
    assert fall[0] == pytest.approx(200e-12, abs=0.5e-12)


def test_paired_delays_missing_edge_fails(time):
    period = 2 * UI
    v_in = square(time, 1e-9, UI, period, c.BURST_PERIODS)
    v_out = square(time, 1e-9, UI, period, 1, delay=200e-12)
    with pytest.raises(c.CharacterisationError):
        c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, time[-1])])


def test_between_reads_duty_error_with_sign(time):
    period = 2 * UI
    short = square(time, 1e-9, UI - 25e-12, period, c.BURST_PERIODS)
    long = square(time, 1e-9, UI + 15e-12, period, c.BURST_PERIODS)
    window = [(0.0, time[-1])]
    assert c.between(time, short, short, VDD / 2, window)[0] - UI == pytest.approx(-25e-12, abs=0.5e-12)
    assert c.between(time, long, long, VDD / 2, window)[0] - UI == pytest.approx(15e-12, abs=0.5e-12)


def test_every_edge_delay_separates_rise_and_fall(time):
    v_in = square(time, 1e-9, 3 * UI, 8 * UI, 3)
    v_out = square(time, 1e-9, 3 * UI - 20e-12, 8 * UI, 3, delay=100e-12)
    rise, fall = c.every_edge_delay(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, time[-1])])
    assert rise == pytest.approx(100e-12, abs=0.5e-12)
    assert fall == pytest.approx(80e-12, abs=0.5e-12)


def test_burst_current_adds_dynamic_charge():
    t = np.linspace(0, 20e-9, 20001)
    drawn = np.full_like(t, 100e-6)
    drawn[(t > 2e-9) & (t < 4e-9)] += 1e-3
    value = c.burst_current(t, drawn, [(0.0, 10e-9), (10e-9, 20e-9)], toggle_time=4e-9)
    assert value == pytest.approx(100e-6 + 2e-12 / 4e-9, rel=1e-3)


def test_line_fit_slope_and_zero():
    slope, zero = c.line_fit([-50, 0, 50], [-30, -5, 20])
    assert slope == pytest.approx(0.5)
    assert zero == pytest.approx(10.0)
    with pytest.raises(c.CharacterisationError):
        c.line_fit([1, 1], [2, 3])


def test_noise_over_aperture_bandwidth():
    # 20 nV/rtHz over 1/(2 * 250 ps) = 2 GHz is 0.894 mV
    assert c.noise_rms_mv(20.0, 250.0) == pytest.approx(0.8944, rel=1e-3)
    with pytest.raises(c.CharacterisationError):
        c.noise_rms_mv(-1.0, 250.0)


def test_trimmed_residual_both_signs():
    assert c.trimmed_residual(5.2, 2.0) == pytest.approx(-0.8)
    assert c.trimmed_residual(-5.2, 2.0) == pytest.approx(0.8)
    assert c.trimmed_residual(5.2, -2.0) == pytest.approx(-0.8)
    with pytest.raises(c.CharacterisationError):
        c.trimmed_residual(1.0, 0.0)


def test_centre_code_least_latency():
    table = {"codes": [0, 255], "delay_ps": [2000.0, 4550.0]}
    # 10 ps a code; latency 4 puts mid-bit at 2812.5 ps, less 500 fixed is 2312.5, code 31
    assert c.centre_code(table, 500.0) == 31
    with pytest.raises(c.CharacterisationError):
        c.centre_code({"codes": [0, 255], "delay_ps": [9000.0, 9100.0]}, 500.0)


def test_mismatch_header_swaps_one_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow\n.lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerMOShv.lib mos_ss\n.temp 105\n")
    path = c.mismatch_header({"SIGNOFF_HEADER": str(header)}, tmp_path / "run")
    text = path.read_text()
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss\n" in text
    header.write_text("* nokit\n.lib /k/nokit.lib mos_ss\n")
    with pytest.raises(c.CharacterisationError):
        c.mismatch_header({"SIGNOFF_HEADER": str(header)}, tmp_path / "run")


def test_figures_and_require():
    found = c.figures_of("noise\naperture_ps = 253.1\nbad line = x\noffset_mv = -1.5e0\n")
    assert found == {"aperture_ps": 253.1, "offset_mv": -1.5}
    with pytest.raises(c.CharacterisationError):
        c.require(found, ["aperture_ps", "gain"], "deck")
    with pytest.raises(c.CharacterisationError):
        c.require({"gain": float("nan")}, ["gain"], "deck")


def test_strobe_schedule_gaps_hold_every_code():
    steps, slots = c.strobe_schedule()
    assert len(steps) == len(c.CTR_CODES)
    firsts = [first for _, first in steps]
    assert all(b - a == firsts[1] - firsts[0] for a, b in zip(firsts, firsts[1:]))
    with pytest.raises(ValueError):
        c.strobe_schedule((0, 255), (0,))


def test_pd_figures_known_gain_and_zero():
    starts, stop = c.pd_schedule()
    t = np.arange(0, stop, 1e-12)
    half = VDD / 2
    gain, zero = 0.5e-3 / 1e-12, 8e-12

    # clocks mid-UI, data edges placed for the nominal phases
    clock = np.zeros_like(t)
    for n in range(int(stop / UI)):
        if n % 2 == 0:
            clock += square(t, (n + 0.5) * UI, UI, 1.0, 1)
    clock_b = np.where(t > 0.5 * UI, VDD - clock, 0.0)
    data_level = 0.0
    data = np.zeros_like(t)
    vint = np.zeros_like(t)
    compare = np.zeros_like(t)
    for start, phase in zip(starts, c.PD_PHASES_PS):
        if phase is not None:
            t_edge = start + UI - phase * 1e-12
            new = VDD - data_level
            data = np.where(t >= t_edge, new, data)
            data_level = new
            vint = np.where(t >= start + 4 * UI, gain * (phase * 1e-12 - zero), vint)
        else:
            vint = np.where(t >= start + 4 * UI, 0.0, vint)
        compare += square(t, start + 6.5 * UI, 0.5 * UI, 1.0, 1)
    decision = np.where(vint > 0, VDD, 0.0)
    decision = np.concatenate((np.zeros(300), decision[:-300]))
    wave = {"time": t, "v(d)": data, "v(clk)": clock, "v(clkb)": clock_b, "v(cmp)": compare,
            "v(vint)": vint + 0.6, "v(vrefpd)": np.full_like(t, 0.6), "v(dec)": decision,
            "i(vddpd)": np.full_like(t, -1e-3), "i(vddcmp)": np.full_like(t, -2e-5)}
    found = c.pd_figures(wave, starts, VDD)
    assert found["pd_gain_mv_per_ps"] == pytest.approx(0.5, rel=0.02)
    assert found["pd_zero_ps"] == pytest.approx(8.0, abs=0.5)
    assert found["pd_core_ua"] == pytest.approx(1000.0, rel=1e-3)

    # a missing compare strobe fails
    wave["v(cmp)"] = np.zeros_like(t)
    with pytest.raises(c.CharacterisationError):
        c.pd_figures(wave, starts, VDD)


def test_paired_delays_counts_a_lost_last_edge(time):
    period = 2 * UI
    v_in = square(time, 1e-9, UI, period, c.BURST_PERIODS)
    v_out = square(time, 1e-9, UI, period, c.BURST_PERIODS - 1, delay=200e-12)
    lost = []
    rise, _ = c.paired_delays(time, v_in, VDD / 2, v_out, VDD / 2, [(0.0, time[-1])], lost)
    assert rise[0] == pytest.approx(200e-12, abs=0.5e-12)
    assert lost == [2]
