import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import pd_match_figures as figures  # noqa: E402

UI = figures.UI
VDD = 1.2
STEP = 5e-12
EDGES_UI = (4, 10, 16, 22, 28, 34)
LEVELS = (-0.15, -0.15, 0.0, 0.0, 0.15, 0.15)


def waveform(up, down, delay=550e-12, levels=LEVELS, drop=None, p4_late=0.0, p4_width=UI):
    """Bench waveforms with known pulse currents; up and down are per edge (A)."""
    t = np.arange(0, 41 * UI, STEP)
    d = np.zeros_like(t)
    current = np.zeros_like(t)
    offset = np.zeros_like(t)
    level = 0.0
    for k, edge_ui in enumerate(EDGES_UI):
        edge = edge_ui * UI
        level = VDD - level
        d[t >= edge] = level
        offset[t >= edge - 2 * UI] = levels[k]
        if drop == k:
            continue
        start = edge + UI / 2 + delay
        current[(t >= start - UI / 2) & (t < start)] = 2 * up[k]
        current[(t >= start) & (t < start + 2 * UI)] = -down[k]
        p4_start = start + 2 * UI + p4_late
        current[(t >= p4_start) & (t < p4_start + p4_width)] = up[k]
    clock = np.where(np.floor(t / UI - 0.5) % 2 == 0, VDD, 0.0)
    return {"time": t, "v(d)": d, "v(clk)": clock, "v(vint)": 0.6 + offset,
            "v(vrefpd)": np.full_like(t, 0.6), "i(vhold)": current, "i(vddpd)": np.full_like(t, -1.5e-3)}


def write(path, wave):
    names = ["time", *figures.PROBES]
    rows = np.column_stack([wave[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def test_known_match():
    up = [202e-6] * 6
    down = [200e-6] * 6
    found = figures.figures(waveform(up, down))
    assert found["mismatch_pct"] == pytest.approx(1.0, abs=0.01)
    assert found["up_ua"] == pytest.approx(202.0, abs=0.05)
    assert found["down_ua"] == pytest.approx(200.0, abs=0.05)
    assert found["supply_ua"] == pytest.approx(1500.0, abs=0.5)


def test_sign_and_factor():
    found = figures.figures(waveform([190e-6] * 6, [200e-6] * 6))
    assert found["mismatch_pct"] == pytest.approx(-5.0, abs=0.01)
    found = figures.figures(waveform([400e-6] * 6, [200e-6] * 6, levels=LEVELS))
    assert found["mismatch_pct"] == pytest.approx(100.0, abs=0.1)


@pytest.mark.parametrize("order", [(1.03, 0.96), (0.96, 1.03)])
def test_worst_in_both_orders(order):
    low, high = order
    up = [200e-6 * low] * 2 + [200e-6] * 2 + [200e-6 * high] * 2
    found = figures.figures(waveform(up, [200e-6] * 6))
    assert found["mismatch_pct"] == pytest.approx(-4.0, abs=0.01)
    assert found["mismatch_low_pct"] == pytest.approx(100 * (low - 1), abs=0.01)
    assert found["mismatch_high_pct"] == pytest.approx(100 * (high - 1), abs=0.01)


def test_rising_and_falling_apart():
    up = [204e-6, 199e-6] * 3
    found = figures.figures(waveform(up, [200e-6] * 6))
    assert found["mismatch_rise_pct"] == pytest.approx(2.0, abs=0.01)
    assert found["mismatch_fall_pct"] == pytest.approx(-0.5, abs=0.01)


def test_slow_path_still_read():
    found = figures.figures(waveform([201e-6] * 6, [200e-6] * 6, delay=1.1e-9))
    assert found["mismatch_pct"] == pytest.approx(0.5, abs=0.01)


def test_missing_sequence_fails():
    with pytest.raises(figures.MatchError):
        figures.figures(waveform([200e-6] * 6, [200e-6] * 6, drop=3))


def test_missing_level_fails():
    with pytest.raises(figures.MatchError):
        figures.figures(waveform([200e-6] * 6, [200e-6] * 6, levels=(0.0,) * 6))


def test_garbled_pulse_fails():
    wave = waveform([200e-6] * 6, [200e-6] * 6)
    wave["i(vhold)"] = -np.abs(wave["i(vhold)"])
    with pytest.raises(figures.MatchError):
        figures.figures(wave)


def run_script(folder):
    return subprocess.run([sys.executable, str(BENCHES / "pd_match_figures.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def test_script_prints_figures(tmp_path):
    write(tmp_path / "pd_match.txt", waveform([202e-6] * 6, [200e-6] * 6))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "mismatch_pct = 1.0000" in result.stdout


def test_script_fails_without_waveform(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_garbled_file(tmp_path):
    (tmp_path / "pd_match.txt").write_text("time v(d)\n0 0\nx 1\n")
    assert run_script(tmp_path).returncode != 0


def test_narrow_early_p4_read_at_its_middle():
    # p4 50 ps early and 385 ps wide, as drawn: a window fixed 2.5 UI after p2 would sit on its falling edge
    up = [210e-6] * 6
    down = [200e-6] * 6
    found = figures.figures(waveform(up, down, p4_late=-50e-12, p4_width=385e-12))
    assert found["mismatch_pct"] == pytest.approx(5.0, abs=0.01)


def test_p4_too_short_fails():
    with pytest.raises(figures.MatchError):
        figures.figures(waveform([200e-6] * 6, [200e-6] * 6, p4_width=0.2 * UI))
