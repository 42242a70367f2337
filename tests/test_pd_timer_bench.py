import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pd_timer.sp"
UI = 625e-12
PS = 1e-12
VDD = 1.2
RAMP = 40 * PS

# the deck's bursts: first edge, words, gate open, gate shut, held
BURSTS = [(2e-9, 3, 1e-9, 33e-9, False), (37e-9, 2, 35e-9, 58e-9, True)]

NOMINAL = {
    "cmp_rise": 100, "cmp_fall": 90, "rst_rise": 330, "rst_fall": 200, "en_rise": 165, "en_fall": 170,
    "enable_rise": 300, "nmos": 430, "pmos": 450,
}


def edge(start, word, k):
    return start + (16 * word + k) * UI


def ramp(points, at, level, rising):
    """A 40 ps ramp that crosses level at time at."""
    share = level / VDD if rising else (VDD - level) / VDD
    begin = at - RAMP * share
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    points += [(begin, low), (begin + RAMP, high)]


def pwl(points, first):
    text = f"0 {first:g}"
    for time, value in sorted(points):
        text += f" {time:.6e} {value:g}"
    return f"pwl({text})"


def waves(delays=None, by_word=None, en_fall_edge=9, pmos_rises=True):
    """PWL sources of a timer and a core that place every edge at a known delay after its strobe edge.

    by_word maps (burst, word) to delays in ps that replace the nominal ones for that word.
    """
    base = dict(NOMINAL, **(delays or {}))
    en, cmp, rst, enable, nmos, pmos = [], [], [], [], [], []
    for b, (start, words, _, shut, held) in enumerate(BURSTS):
        for w in range(words):
            d = {name: value * PS for name, value in dict(base, **(by_word or {}).get((b, w), {})).items()}
            t14, t15 = edge(start, w, 14), edge(start, w, 15)
            ramp(cmp, t14 + d["cmp_rise"], VDD / 2, True)
            ramp(cmp, t15 + d["cmp_fall"], VDD / 2, False)
            if w > 0:
                ramp(rst, t14 + d["rst_rise"], VDD / 2, True)
                ramp(nmos, t14 + d["rst_rise"] + 100 * PS, VDD / 2, True)
                if pmos_rises:
                    ramp(pmos, t14 + d["rst_rise"] + 150 * PS, VDD / 2, False)
            ramp(rst, t15 + d["rst_fall"], VDD / 2, False)
            ramp(nmos, t15 + d["nmos"], 0.1 * VDD, False)
            if pmos_rises:
                ramp(pmos, t15 + d["pmos"], 0.9 * VDD, True)
            if not held:
                ramp(en, t15 + d["en_rise"], VDD / 2, True)
                ramp(enable, t15 + d["enable_rise"], VDD / 2, True)
                if w < words - 1:
                    fall = edge(start, w + 1, en_fall_edge) + d["en_fall"]
                else:
                    fall = shut + 300 * PS
                ramp(en, fall, VDD / 2, False)
                ramp(enable, fall + 200 * PS, VDD / 2, False)

        # the gate shutting resets the timer
        ramp(rst, shut + 300 * PS, VDD / 2, True)
        ramp(nmos, shut + 400 * PS, VDD / 2, True)
        if pmos_rises:
            ramp(pmos, shut + 450 * PS, VDD / 2, False)
    return {
        "en": pwl(en, 0), "cmp": pwl(cmp, 0), "rst": pwl(rst, VDD), "enable": pwl(enable, 0),
        "nmos": pwl(nmos, VDD), "pmos": pwl(pmos, 0),
    }


def stubs(source, core_nodes=("enable_late", "reset_p", "reset_n")):
    enable, nmos, pmos = core_nodes
    return f"""
.subckt pd_timer VDD VSS CLK CLKB RSTB HOLD EN CMP RST
ven EN VSS {source['en']}
vcmp CMP VSS {source['cmp']}
vrst RST VSS {source['rst']}
.ends
.subckt pd_core VDD VSS D CLK CLKB EN RST VREFPD VINT
venable {enable} VSS {source['enable']}
vnmos {nmos} VSS {source['nmos']}
vpmos {pmos} VSS {source['pmos']}
rint VINT VREFPD 1k
.ends
.subckt sampler VDD VSS INP INN CLK CAL TQ TH T0 T1 T2 T3 T4 Q QB
rq Q VSS 1k
rqb QB VSS 1k
.ends
.subckt sg13g2_buf_1 X A VDD VSS
ebuf X VSS A VSS 1
.ends
.subckt cparasitic a b C=1f
c1 a b {{C}}
.ends
"""


def run(tmp_path, **options):
    core_nodes = options.pop("core_nodes", ("enable_late", "reset_p", "reset_n"))
    body = DECK.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    deck = f"* pd_timer bench on placed edges\n.param vdd={VDD}\n{stubs(waves(**options), core_nodes)}{body}"
    (tmp_path / "bench.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", done.stdout, re.M)}
    assert "position_errors" in figures, done.stdout[-2000:]
    return figures


def test_placed_edges_read_back(tmp_path):
    figures = run(tmp_path)
    assert figures["position_errors"] == 0 and figures["reset_errors"] == 0
    assert figures["words"] == 5 and figures["held_words"] == 2

    # the deck's clock reaches the pins about 0.4 ps late through its 50 ohm and 8 fF
    expected = {
        "en_rise_ps": 165, "en_fall_ps": 170, "enable_rise_ps": 300,
        "rst_fall_ps": 200, "release_nmos_ps": 430, "release_pmos_ps": 450, "release_ps": 450,
        "release_word0_lag_ps": 0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1.5), name
    assert figures["rst_delay_ps"] == pytest.approx(230, abs=3)

    # a cubic across the corners of the placed ramps reads a few ps off the straight line
    assert 0 < figures["delay_resolution_ps"] < 5
    assert figures["release_lag_resolution_ps"] == pytest.approx(2 * figures["delay_resolution_ps"], rel=1e-3)


@pytest.mark.parametrize("late", [1, 2])
def test_latest_word_is_taken_in_either_order(tmp_path, late):
    later = {"en_rise": 215, "en_fall": 240, "enable_rise": 380, "rst_fall": 260, "nmos": 470, "pmos": 490}

    # en falls in the next word, so the last word of the burst has no fall of its own
    by_word = {(0, late): {name: value for name, value in later.items() if name != "en_fall"}}
    by_word.setdefault((0, late - 1), {})["en_fall"] = later["en_fall"]
    figures = run(tmp_path, by_word=by_word)
    assert figures["position_errors"] == 0
    for name, value in later.items():
        key = {"nmos": "release_nmos", "pmos": "release_pmos"}.get(name, name) + "_ps"
        assert figures[key] == pytest.approx(value, abs=1.5), key
    assert figures["release_word0_lag_ps"] == pytest.approx(450 - 490, abs=1.5)


@pytest.mark.parametrize("nmos, pmos", [(500, 450), (430, 520)])
def test_release_is_the_later_gate(tmp_path, nmos, pmos):
    figures = run(tmp_path, delays={"nmos": nmos, "pmos": pmos})
    assert figures["release_ps"] == pytest.approx(max(nmos, pmos), abs=1.5)


@pytest.mark.parametrize("lag", [36, -12])
def test_word0_lag_keeps_its_sign(tmp_path, lag):
    first = {"pmos": 450 + lag}
    figures = run(tmp_path, by_word={(0, 0): first, (1, 0): first})
    assert figures["release_word0_lag_ps"] == pytest.approx(lag, abs=1.5)
    assert figures["release_ps"] == pytest.approx(max(450, 450 + lag), abs=1.5)


def test_en_falling_on_edge_10_is_a_position_error(tmp_path):
    figures = run(tmp_path, en_fall_edge=10)
    assert figures["position_errors"] >= 2


def test_a_gate_that_never_releases_fails(tmp_path):
    figures = run(tmp_path, pmos_rises=False)
    assert figures["position_errors"] >= 5
    assert "release_ps" not in figures and "release_word0_lag_ps" not in figures


def test_a_core_without_the_internal_nodes_fails(tmp_path):
    figures = run(tmp_path, core_nodes=("enable_other", "reset_p", "reset_n"))
    assert figures["position_errors"] >= 3
    assert "enable_rise_ps" not in figures and "en_rise_ps" not in figures
