#!/usr/bin/env python3
"""Up and down current match of pd_core from the pd_match bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402

UI = 625e-12
PROBES = ["v(d)", "v(clk)", "v(vint)", "v(vrefpd)", "i(vhold)", "i(vddpd)"]
LEVELS_MV = {"low": -150.0, "mid": 0.0, "high": 150.0}
LEVEL_TOLERANCE_MV = 20.0
SEQUENCE_UI = 6.0
PLATEAU_UI = 0.25


class MatchError(ValueError):
    pass


def plateau(t, current, centre):
    """Mean current over the middle of a pulse."""
    half = PLATEAU_UI * UI / 2
    if centre - half < t[0] or centre + half > t[-1]:
        raise MatchError(f"pulse at {centre:g} s runs past the waveform")
    return measure.charge(t, current, centre - half, centre + half) / (2 * half)


def lobe_centre(t, current, t_from, level, t_edge):
    """Middle of the first lobe above level after t_from.

    p4 is read at its own middle, because its width and place move with the steering
    chain's delays (a drawn core's p4 is 60 ps narrower than the schematic's).
    """
    if level <= 0:
        raise MatchError(f"no p4 level after the data edge at {t_edge:g} s")
    after = t >= t_from
    rises = measure.crossings(t[after], current[after] - level, 0.0, "rise")
    if rises.size == 0:
        raise MatchError(f"no p4 after the data edge at {t_edge:g} s")
    falls = measure.crossings(t[after], current[after] - level, 0.0, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0 or falls[0] - rises[0] < 0.3 * UI:
        raise MatchError(f"p4 after the data edge at {t_edge:g} s is shorter than 0.3 UI")
    if rises[0] > t_from + 1.5 * UI:
        raise MatchError(f"p4 starts more than 1.5 UI after p3 at the data edge at {t_edge:g} s")
    return (rises[0] + falls[0]) / 2


def sequence(t, current, t_edge):
    """Currents of p2, p3 and p4 after one data edge, in A, signed as delivered into VINT.

    p2 starts where the current first turns negative after the p1 peak, p2 and p3 are
    read one half and one and a half UI after that, and p4 at the middle of its lobe.
    """
    window = (t >= t_edge) & (t <= t_edge + 2.5 * UI)
    if not window.any():
        raise MatchError(f"no samples after the data edge at {t_edge:g} s")
    peak_index = np.flatnonzero(window)[np.argmax(current[window])]
    if current[peak_index] <= 0:
        raise MatchError(f"no p1 after the data edge at {t_edge:g} s")
    below = np.flatnonzero(current[peak_index:] < 0)
    if below.size == 0:
        raise MatchError(f"no p2 after the data edge at {t_edge:g} s")
    k = peak_index + below[0]
    t_start = t[k - 1] + (t[k] - t[k - 1]) * current[k - 1] / (current[k - 1] - current[k])
    if t_start > t_edge + 3 * UI:
        raise MatchError(f"p2 starts more than 3 UI after the data edge at {t_edge:g} s")
    p2, p3 = (plateau(t, current, t_start + (k + 0.5) * UI) for k in range(2))
    p4 = plateau(t, current, lobe_centre(t, current, t_start + 1.5 * UI, -0.5 * p3, t_edge))
    if not (p2 < 0 and p3 < 0 and p4 > 0):
        raise MatchError(f"pulse signs {p2:g}, {p3:g}, {p4:g} A after the data edge at {t_edge:g} s")
    if not 0.25 < p4 / -p2 < 4 or not 0.25 < p3 / p2 < 4:
        raise MatchError(f"pulse currents {p2:g}, {p3:g}, {p4:g} A are not one current")
    return p2, p3, p4, t_start


def level_name(offset_mv):
    for name, value in LEVELS_MV.items():
        if abs(offset_mv - value) <= LEVEL_TOLERANCE_MV:
            return name
    raise MatchError(f"VINT sits {offset_mv:.1f} mV from VREFPD, not at a bench level")


def worst(values):
    """The value of largest magnitude, signed."""
    values = list(values)
    if not values:
        raise MatchError("nothing to pick a worst from")
    return max(values, key=abs)


def figures(wave):
    t = wave["time"]
    vdd = float(np.max(wave["v(clk)"]))
    if vdd < 0.5:
        raise MatchError("the clock never rises")
    current = wave["i(vhold)"]
    edges = measure.crossings(t, wave["v(d)"], vdd / 2, "both")
    edges = edges[edges + SEQUENCE_UI * UI < t[-1]]
    if edges.size == 0:
        raise MatchError("no whole sequence in the waveform")

    rows = []
    for t_edge in edges:
        p2, p3, p4, t_start = sequence(t, current, t_edge)
        offset_mv = 1e3 * float(np.interp(t_start + 1.5 * UI, t, wave["v(vint)"] - wave["v(vrefpd)"]))
        rising = bool(np.interp(t_edge + UI / 4, t, wave["v(d)"]) > vdd / 2)
        for down in (-p2, -p3):
            rows.append((level_name(offset_mv), rising, 100 * (p4 - down) / down, p4, down))

    found = {(level, rising) for level, rising, *_ in rows}
    missing = [(level, rising) for level in LEVELS_MV for rising in (True, False) if (level, rising) not in found]
    if missing:
        raise MatchError(f"no sequence at {missing}")

    result = {
        "mismatch_pct": worst(row[2] for row in rows),
        "mismatch_rise_pct": worst(row[2] for row in rows if row[1]),
        "mismatch_fall_pct": worst(row[2] for row in rows if not row[1]),
    }
    for level in LEVELS_MV:
        result[f"mismatch_{level}_pct"] = worst(row[2] for row in rows if row[0] == level)
    middle = [row for row in rows if row[0] == "mid"]
    result["up_ua"] = 1e6 * float(np.mean([row[3] for row in middle]))
    result["down_ua"] = 1e6 * float(np.mean([row[4] for row in middle]))
    span = (edges[0], edges[-1] + SEQUENCE_UI * UI)
    result["supply_ua"] = -1e6 * measure.charge(t, wave["i(vddpd)"], *span) / (span[1] - span[0])
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = measure.read_wrdata(folder / "pd_match.txt", PROBES)
    for name, value in figures(wave).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
