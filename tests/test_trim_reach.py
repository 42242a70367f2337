"""The trim reach bench's figures: sigma bound, reach, cover margin, the search replay and its parsing."""

import re

import pytest

from benches import trim_reach as tr
from tb import offset_search


def test_sigma_upper_known_factor():
    # sqrt(29 / chi2.ppf(0.05, 29)) = sqrt(29 / 17.708) = 1.2797
    assert tr.sigma_upper(10.0, 30) == pytest.approx(12.797, abs=0.01)
    assert tr.sigma_upper(10.0, 30) > tr.sigma_upper(10.0, 100) > 10.0


@pytest.mark.parametrize("sigma, samples", [(-1.0, 30), (5.0, 2), (float("nan"), 30)])
def test_sigma_upper_refuses(sigma, samples):
    with pytest.raises(tr.BenchError):
        tr.sigma_upper(sigma, samples)


def test_reach_sides():
    assert tr.reach({0: -20.0, 16: 1.0, 31: 31.0}, 0.5) == (21.0, 30.0, 0.5)


@pytest.mark.parametrize("trips", [{0: -20.0, 16: 0.0}, {0: 5.0, 16: 0.0, 31: 30.0}, {0: -20.0, 16: 0.0, 31: -1.0},
                                   {0: -20.0, 16: float("nan"), 31: 30.0}])
def test_reach_refuses(trips):
    with pytest.raises(tr.BenchError):
        tr.reach(trips, 0.5)


def test_cover_margin_takes_the_worse_side_with_the_mean():
    # a sample at code 16 with trip x is trimmed where -high <= x <= low
    assert tr.cover_margin(40.0, 25.0, 5.0, 5.0, 0.0) == pytest.approx(15.0)
    assert tr.cover_margin(25.0, 40.0, -5.0, 5.0, 0.0) == pytest.approx(15.0)
    # a positive mean takes from the low side and gives to the high side
    assert tr.cover_margin(20.0, 20.0, 5.0, 0.0, 0.0) == pytest.approx(15.0)
    assert tr.cover_margin(20.0, 20.0, 5.0, 0.0, 0.75) == pytest.approx(14.25)
    # three sigmas, not one or six
    assert tr.cover_margin(40.0, 40.0, 0.0, 10.0, 0.0) == pytest.approx(10.0)


def test_cover_margin_refuses_garbage():
    with pytest.raises(tr.BenchError):
        tr.cover_margin(40.0, float("nan"), 0.0, 5.0, 0.0)
    with pytest.raises(tr.BenchError):
        tr.cover_margin(40.0, 40.0, 0.0, -5.0, 0.0)


def search_records(trips_mv, step_mv=2.0):
    """Each copy's records and final code from the logic's emulation, one read a code."""
    records, final = [], {}
    for copy, trip in enumerate(trips_mv):
        def high_at(code, trip=trip):
            # under CAL the input is 0; a higher code raises the trip point
            return int(trip + (code - 16) * step_mv < 0)
        code, _, history = offset_search.search(high_at, invert=offset_search.TRIM_INVERT, decisions=1)
        records += [(copy, c, h) for c, h in history]
        final[copy] = code
    return records, final


def test_replay_counts_range_ends():
    trips = [0.0] * tr.COPIES
    trips[3] = 80.0     # beyond the low end: the search ends at 0
    trips[7] = -80.0    # beyond the high end: the search ends at 31
    records, final = search_records(trips)
    assert final[3] == 0 and final[7] == 31
    assert tr.replay(records, final) == 2
    assert tr.replay(*search_records([0.0] * tr.COPIES)) == 0


def test_replay_refuses_a_deck_that_differs():
    records, final = search_records([5.0] * tr.COPIES)
    wrong = dict(final)
    wrong[0] += 1
    with pytest.raises(tr.BenchError):
        tr.replay(records, wrong)
    with pytest.raises(tr.BenchError):
        tr.replay(records[:-1], final)
    with pytest.raises(tr.BenchError):
        tr.replay([r for r in records if r[0] != 4], {k: v for k, v in final.items() if k != 4})
    swapped = [(c, code, 1 - high) if c == 2 else (c, code, high) for c, code, high in records]
    with pytest.raises(tr.BenchError):
        tr.replay(swapped, final)


def test_whole_numbers_as_ngspice_prints_them():
    assert tr.whole("1.600000e+01") == 16
    for text in ("16.5", "x", "nan"):
        with pytest.raises(tr.BenchError):
            tr.whole(text)


def test_parse_trips():
    log = "\n".join([f"trip {k} {k - 1.5}" for k in range(3)] + ["undecided 2"])
    trips, undecided = tr.parse_trips(log, 3)
    assert trips == {0: -1.5, 1: -0.5, 2: 0.5} and undecided == 2
    with pytest.raises(tr.BenchError):
        tr.parse_trips("\n".join(log.splitlines()[1:]), 3)
    with pytest.raises(tr.BenchError):
        tr.parse_trips(log.replace("undecided 2", ""), 3)


def test_spread_deck_gives_each_copy_its_own_clock(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cells = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("")
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    text = tr.spread_deck(env, "hm.spice")
    samplers = re.findall(r"^xs(\d+) vdd 0 p\d+ inn (\S+) cal ", text, re.MULTILINE)
    assert len(samplers) == tr.COPIES
    assert all(clock == f"clk{k}" for k, clock in samplers)
    assert len(re.findall(r"sg13g2_inv_4$", text, re.MULTILINE)) == tr.COPIES
    assert ".include hm.spice" in text and ".include h.spice" not in text
    deck = tr.reach_deck(env)
    assert len(re.findall(r"^xbit\d+ .* rx_bit$", deck, re.MULTILINE)) == len(tr.CODES)
    assert "rise=last" in deck


STOPPED = ('doAnalyses: TRAN:  Timestep too small; time = 3.92185e-10, timestep = 6.25e-23: trouble with node "vref"\n'
           "tran simulation(s) aborted\n")


def test_check_log_counts_a_transient_run_again():
    log = "last edge 3e-9\n" + STOPPED + "transient retried at 3.92185E-10\nlast edge 3e-9\n"
    assert tr.check_log(log, 0, "here") == 1
    assert tr.check_log(log + STOPPED + "transient retried at 1E-10\n", 0, "here") == 2
    assert tr.check_log("last edge 3e-9\n", 0, "here") == 0


@pytest.mark.parametrize("log, code", [
    (STOPPED, 0),                                                   # stopped, never run again
    (STOPPED + "transient retried at 4E-10\n" + STOPPED, 0),        # run again and stopped again
    ("transient retried at 4E-10\n", 0),                            # a retry without its stopped run
    (STOPPED + "transient retried at 4E-10\nError: no such vector tend\n", 0),
    ("transient retried at 4E-10\n" + STOPPED, 1),                   # ngspice's exit code
    ("last edge 3e-9\n", 1),
])
def test_check_log_refuses(log, code):
    with pytest.raises(tr.BenchError):
        tr.check_log(log, code, "here")


def test_decks_run_a_stopped_transient_again_with_a_shorter_step(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    cells = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cells.parent.mkdir(parents=True)
    cells.write_text("")
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    for deck in (tr.reach_deck(env), tr.spread_deck(env, "hm.spice")):
        first = re.findall(r"^tran 50p (\d+)p$", deck, re.MULTILINE)
        again = re.findall(r"^tran 50p (\d+)p 0 10p$", deck, re.MULTILINE)
        assert first and again == first
        assert deck.count('echo "transient retried at $&tend"') == len(first)
    assert re.findall(r"^if tend lt (\d+)p$", tr.reach_deck(env), re.MULTILINE) == ["3790"]
