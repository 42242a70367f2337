import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402
from model import prbs  # noqa: E402

EDGES = lane.PREAMBLE + lane.BURST_BITS + lane.POSTAMBLE


def burst_samples(sent, latency, flips=()):
    """Samples of a burst whose strobe is latency UI late, with chosen bits inverted."""
    slots = np.concatenate([np.zeros(lane.PREAMBLE, np.uint8), sent,
                            np.zeros(lane.POSTAMBLE + lane.PREAMBLE, np.uint8)])
    samples = slots[latency:latency + EDGES].copy()
    for index in flips:
        samples[lane.PREAMBLE - latency + index] ^= 1
    return samples


def test_compare_finds_latency_and_counts_every_error():
    sent = prbs.prbs7(3 * lane.BURST_BITS)
    bursts = [burst_samples(sent[b * 32:(b + 1) * 32], 3, flips=[0, 31] if b == 1 else [])
              for b in range(3)]
    errors, bits, latency, framing = lane.compare(bursts, sent)
    assert (errors, bits, latency, framing) == (2, 96, 3, 0)


def test_compare_reports_a_framing_change():
    sent = prbs.prbs7(4 * lane.BURST_BITS)
    latencies = [2, 2, 4, 2]
    bursts = [burst_samples(sent[b * 32:(b + 1) * 32], latencies[b]) for b in range(4)]
    errors, bits, latency, framing = lane.compare(bursts, sent)
    assert latency == 2
    assert framing == 1
    assert errors > 8


def test_compare_refuses_garbage():
    sent = prbs.prbs7(lane.BURST_BITS)
    noise = np.random.default_rng(5).integers(0, 2, EDGES).astype(np.uint8)
    with pytest.raises(ValueError):
        lane.compare([noise], sent)


def test_compare_counts_a_lost_first_bit():
    sent = prbs.prbs7(lane.BURST_BITS, state=0x55)
    good = burst_samples(sent, 2)
    errors, _, _, _ = lane.compare([good], sent)
    assert errors == 0
    lost = good.copy()
    lost[lane.PREAMBLE - 2] = 1 - sent[0]
    errors, _, _, _ = lane.compare([lost], sent)
    assert errors == 1


def table(codes, first, step):
    codes = np.arange(codes)
    return codes, first + step * codes


def test_centring_puts_the_strobe_mid_bit():
    centre = table(256, 500.0, 6.0)
    code, latency = lane.centring(centre, fixed_ps=300.0)
    target = (latency + 0.5) * 625.0 - 300.0
    assert abs(centre[1][code] - target) <= 3.0
    assert latency == 1
    assert code == 23


def test_centring_takes_the_least_latency_clear_of_the_guards():
    centre = table(256, 100.0, 6.0)
    code, latency = lane.centring(centre, fixed_ps=100.0)
    assert latency == 0
    assert code == 19


def test_centring_fails_when_no_code_fits():
    centre = table(256, 100.0, 0.1)
    with pytest.raises(lane.BenchError):
        lane.centring(centre, fixed_ps=100.0)


TABLE_HEADER = "step dsk_code dsk_rise_ps dsk_fall_ps ctr_code ctr_rise_ps ctr_fall_ps\n"


def test_delay_tables_average_both_edges_and_drop_repeats(tmp_path):
    path = tmp_path / "delays_table.txt"
    path.write_text(TABLE_HEADER + "0 0 100 120 0 2000 2010\n1 31 400 420 32 2200 2210\n2 31 999 999 255 4000 4010\n")
    (dsk_codes, dsk_delays), (ctr_codes, ctr_delays) = lane.delay_tables(path)
    assert list(dsk_codes) == [0, 31]
    assert list(dsk_delays) == [110.0, 410.0]
    assert list(ctr_codes) == [0, 32, 255]
    assert list(ctr_delays) == [2005.0, 2205.0, 4005.0]


def test_delay_tables_refuse_a_failed_measure(tmp_path):
    path = tmp_path / "delays_table.txt"
    path.write_text(TABLE_HEADER + "0 0 100 120 0 2000 2010\n1 31 -1e6 -1e6 32 2200 2210\n")
    with pytest.raises(lane.BenchError):
        lane.delay_tables(path)


def test_delay_tables_refuse_a_short_file(tmp_path):
    path = tmp_path / "delays_table.txt"
    path.write_text(TABLE_HEADER + "0 0 100 120\n")
    with pytest.raises(lane.BenchError):
        lane.delay_tables(path)


def test_code_for_delay_interpolates_between_measured_codes():
    codes = np.array([0, 32, 64])
    delays = np.array([1000.0, 1224.0, 1448.0])
    assert lane.code_for_delay(codes, delays, 1112.0) == 16
    assert lane.code_for_delay(codes, delays, 1300.0) == 43


def decision_wave(decisions, starts):
    """CMP pulses at edge 14 of each word, with DEC settling 1 ns after each."""
    time = np.arange(0.0, 200e-9, 5e-12)
    compare = np.zeros_like(time)
    decision = np.zeros_like(time)
    words = []
    for start in starts:
        for word in range(3):
            words.append((start + 16 * word + 14.5) * lane.UI)
    for t_word, late in zip(words, decisions):
        compare[(time >= t_word) & (time < t_word + lane.UI)] = 1.2
        decision[time >= t_word + 1e-9] = 1.2 * late
    return {"time": time, "v(xlane.xcentre.pd_cmp)": compare, "v(dec)": decision}


def test_pd_decisions_skip_each_burst_first_word_and_count_both_ways():
    starts = [16, 120]
    wave = decision_wave([1, 1, 0, 0, 0, 1], starts)
    early, late = lane.pd_decisions(wave, 1.2, starts)
    assert (early, late) == (2, 2)


def test_pd_decisions_refuse_a_run_without_decisions():
    time = np.arange(0.0, 50e-9, 5e-12)
    wave = {"time": time, "v(xlane.xcentre.pd_cmp)": np.zeros_like(time), "v(dec)": np.zeros_like(time)}
    with pytest.raises(lane.BenchError):
        lane.pd_decisions(wave, 1.2, [16])
