import re
import subprocess
import sys
from pathlib import Path

# the model package limits BLAS threads, which works only before numpy loads
from model import channel

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
UI = 625e-12
EDGE = 60e-12
PORTS = ["A1F", "DQF", "A2F", "STF", "SCF", "A1N", "DQN", "A2N", "STN", "SCN"]

# the bench's own case (40 ohm driver, unterminated receiver) and a matched one
CASES = {"open": (40.0, 1e6), "matched": (50.0, 50.0)}
PROBES = [("dq", "DQF", "DQN"), ("dq", "DQF", "A1N"), ("dq", "DQF", "A2N"), ("dq", "DQF", "A1F"),
          ("strobe", "STF", "STN"), ("strobe", "STF", "SCN"), ("strobe", "STF", "SCF")]

# ladder against exact, as shares of the victim's pulse peak. The skin and
# dielectric branches hold |Z| and |Y| within 0.6 and 0.8 percent over 10 MHz
# to 10 GHz, and 20 sections put the ladder's cutoff far above the 60 ps edges.
# A 10 percent error in R moves the victim by 1.3 to 2.5 percent, and 20 percent
# more mutual inductance moves the crosstalk by 0.1 to 0.25 percent.
VICTIM_TOLERANCE = 0.01
CROSSTALK_TOLERANCE = 5e-4


@pytest.fixture(scope="module")
def rlgc():
    return channel.load()


@pytest.fixture(scope="module")
def ladder_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    subprocess.run([sys.executable, "-m", "model.channel", "--out", str(folder)], cwd=ROOT, check=True)

    ramp = EDGE / 0.8
    deck = ["channel pulse against exact", ".include channel.spice"]
    for case, (far, near) in CASES.items():
        deck.append(f"X{case} {' '.join(case + '_' + port for port in PORTS)} 0 channel")
        for port in PORTS:
            if port in ("DQF", "STF"):
                deck.append(f"V{case}{port} {case}_{port}s 0 PULSE(0 1 0 {ramp} {ramp} {UI - ramp} 1)")
                deck.append(f"R{case}{port} {case}_{port}s {case}_{port} {far}")
            else:
                deck.append(f"R{case}{port} {case}_{port} 0 {far if port.endswith('F') else near}")
    probes = " ".join(f"v({case}_{load})" for case in CASES for _, _, load in PROBES)
    deck += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "tran 1p 4n 0 1p",
        f"wrdata pulses.txt {probes}",
        ".endc",
        ".end",
    ]
    (folder / "pulses.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "pulses.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    data = np.loadtxt(folder / "pulses.txt")
    keys = [(case, load) for case in CASES for _, _, load in PROBES]
    return folder, {key: (data[:, 0], data[:, 1 + k]) for k, key in enumerate(keys)}


def test_dq_alone_loses_2_db_at_800_mhz(rlgc):
    dq = rlgc.groups["dq"].line("DQ")
    net = channel.network(rlgc, dq, [0.8e9], z0=50.0, pads=False)
    assert 20 * np.log10(abs(net.s[0, 1, 0])) == pytest.approx(-2.0, abs=0.1)


@pytest.mark.parametrize("case", CASES)
def test_ladder_pulse_matches_exact(rlgc, ladder_run, case):
    far, near = CASES[case]
    f = channel.fft_frequencies(1e-12, 20e-9)
    nets = {name: channel.network(rlgc, name, f, z0=[far] * len(g.lines) + [near] * len(g.lines))
            for name, g in rlgc.groups.items()}

    victim_peak = None
    for group, source, load in PROBES:
        t, exact = channel.pulse_response(nets[group], source, load, UI, EDGE)
        window = t <= 4e-9
        t_ladder, v_ladder = ladder_run[1][(case, load)]
        error = np.abs(np.interp(t[window], t_ladder, v_ladder) - exact[window]).max()
        peak = np.abs(exact).max()
        if load in ("DQN", "STN"):
            victim_peak = peak
            assert error < VICTIM_TOLERANCE * peak, (case, load, error, peak)
        else:
            assert error < CROSSTALK_TOLERANCE * victim_peak, (case, load, error, victim_peak)
    assert victim_peak > 0.4


def test_ladder_coupling_is_symmetric(ladder_run):
    waves = ladder_run[1]
    for case in CASES:
        _, left = waves[(case, "A1N")]
        _, right = waves[(case, "A2N")]
        assert np.abs(left).max() > 5e-4
        assert np.abs(left - right).max() < 1e-3 * np.abs(left).max()


def test_exact_coupling_is_symmetric_and_reciprocal(rlgc):
    f = np.linspace(0, 10e9, 101)
    net = channel.network(rlgc, "dq", f, z0=[40, 40, 40, 1e6, 1e6, 1e6])
    s = net.s
    a1f, dqf, a2f, a1n, dqn, a2n = range(6)
    assert np.allclose(s, s.transpose(0, 2, 1), rtol=0, atol=1e-12)
    assert np.allclose(s[:, dqn, a1f], s[:, dqn, a2f], rtol=1e-9, atol=1e-15)
    assert np.allclose(s[:, dqf, a1f], s[:, dqf, a2f], rtol=1e-9, atol=1e-15)
    assert 0 < np.abs(s[:, dqn, a1f]).max() < 0.1 * np.abs(s[:, dqn, dqf]).max()


def test_ladder_text(rlgc, ladder_run):
    text = (ladder_run[0] / "channel.spice").read_text()
    assert f".subckt channel {' '.join(PORTS)} VSS" in text.splitlines()
    sections = {int(m) for m in re.findall(r"^Rdq_(\d+) ", text, re.MULTILINE)}
    assert sections == set(range(1, 21))
    assert text == channel.ladder(rlgc)
    assert len(re.findall(r"^Cpad\w+ \w+ VSS 1\.5e-13$", text, re.MULTILINE)) == 10
    assert not re.search(r"\beq\b", text, re.IGNORECASE)


def test_vector_fit_follows_exact(rlgc):
    f = np.linspace(0, 20e9, 201)
    net = channel.network(rlgc, "dq", f)
    delay = channel.delay(rlgc, "dq")
    assert 12e-12 < delay < 15e-12
    fit = channel.vector_fit(net, delay)
    s = channel.fitted_s(fit, delay, f)
    assert np.abs(s - net.s)[1:].max() < 2e-3
    assert np.abs(s - net.s)[0].max() < 2e-2


def test_pulse_response_of_a_series_resistor():
    f = channel.fft_frequencies(1e-12, 4e-9)
    conductance = 1 / 60.0
    y = np.broadcast_to([[conductance, -conductance], [-conductance, conductance]], (len(f), 2, 2))
    z0 = [40.0, 1e6]
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=skrf.network.y2s(y, z0), z0=z0)
    net.port_names = ["IN", "OUT"]

    t, v = channel.pulse_response(net, "IN", "OUT", UI, EDGE)
    level = 1e6 / (1e6 + 100)
    assert v.max() == pytest.approx(level, rel=1e-3)
    above = t[v > level / 2]
    ramp = EDGE / 0.8
    assert above[0] == pytest.approx(ramp / 2, abs=2e-12)
    assert above[-1] == pytest.approx(ramp / 2 + UI, abs=2e-12)

    _, back = channel.pulse_response(net, "OUT", "IN", UI, EDGE)
    assert back.max() == pytest.approx(40 / (1e6 + 100), rel=1e-3)


def test_pulse_response_needs_fft_grid(rlgc):
    net = channel.network(rlgc, "dq", np.geomspace(1e6, 1e9, 11))
    with pytest.raises(ValueError, match="uniform"):
        channel.pulse_response(net, "DQF", "DQN", UI, EDGE)


GOOD = (ROOT / "model" / "channel_rlgc.toml").read_text()


@pytest.mark.parametrize(
    "text, message",
    [
        (GOOD.replace("[strobe]", "[strobe"), "not valid TOML"),
        (GOOD.replace("length = 2.0e-3", "length = -2.0e-3"), "length"),
        (GOOD.replace('lines = ["ST", "SC"]', 'lines = ["SC", "ST"]'), "lines"),
        (GOOD.replace("[63e-9, 350e-9, 63e-9],", "[63e-9, 350e-9],"), "inductance"),
        (GOOD.replace("[-15e-12, 150e-12, -15e-12],", "[-15e-12, 150e-12, 15e-12],"), "symmetric"),
        (GOOD.replace("[9.0e3, 0.0, 0.0],", "[-9.0e3, 0.0, 0.0],", 1), "r_dc must be diagonal"),
        (GOOD.replace("loss_tangent = 0.01\n", 'loss_tangent = "low"\n', 1), "loss_tangent"),
        (GOOD.replace("[dq]", "[data]"), r"\[dq\] is missing"),
    ],
)
def test_garbled_rlgc_file_fails(tmp_path, text, message):
    assert text != GOOD
    path = tmp_path / "rlgc.toml"
    path.write_text(text)
    with pytest.raises(channel.ChannelFileError, match=message):
        channel.load(path)


def test_missing_rlgc_file_fails(tmp_path):
    with pytest.raises(channel.ChannelFileError, match="not found"):
        channel.load(tmp_path / "none.toml")


# fit against ladder, as shares of the victim's pulse peak. The fit holds S within
# 2e-3 of exact, so the victim may move by 0.5 percent and the crosstalk by 5e-4,
# while leaving out the 13.6 ps line delay moves the victim by about 15 percent.
FIT_VICTIM_TOLERANCE = 5e-3
FIT_CROSSTALK_TOLERANCE = 5e-4
FIT_PORTS = ["A1F", "DQF", "A2F", "A1N", "DQN", "A2N"]
RECEIVER_CAP = 90e-15


@pytest.fixture(scope="module")
def fit_run(rlgc, tmp_path_factory):
    from model import response

    ladder_file = ROOT / "build/channel/channel.spice"
    assert ladder_file.read_text() == channel.ladder(rlgc), "build/channel is stale, run make channel"
    net = channel.network(rlgc, "dq", response.FIT_POINTS, z0=50.0)
    delay = channel.delay(rlgc, "dq")
    fit = channel.vector_fit(net, delay)
    folder = tmp_path_factory.mktemp("fit")
    (folder / "fit.spice").write_text(channel.fit_subcircuit(fit, delay, port_names=FIT_PORTS)
                                      + channel.fit_subcircuit(fit, 0.0, "undelayed", FIT_PORTS))

    ramp = EDGE / 0.8
    deck = ["vector fit against the ladder", f".include {ladder_file}", ".include fit.spice"]
    instances = {"ladder": (PORTS, " 0 channel"), "fit": (FIT_PORTS, " channel_fit"),
                 "undelayed": (FIT_PORTS, " undelayed")}
    for drive in ("DQF", "A1F"):
        for kind, (ports, tail) in instances.items():
            tag = f"{kind}{drive}"
            deck.append(f"X{tag} {' '.join(tag + '_' + port for port in ports)}{tail}")
            for port in ports:
                if port == drive:
                    deck.append(f"V{tag}{port} {tag}_{port}s 0 PULSE(0 1 0 {ramp} {ramp} {UI - ramp} 1)")
                    deck.append(f"R{tag}{port} {tag}_{port}s {tag}_{port} 40")
                elif port.endswith("F"):
                    deck.append(f"R{tag}{port} {tag}_{port} 0 40")
                else:
                    deck.append(f"C{tag}{port} {tag}_{port} 0 {RECEIVER_CAP}")
    keys = [(kind, drive) for drive in ("DQF", "A1F") for kind in instances]
    deck += [".control", "set num_threads=1", "set wr_singlescale", "tran 1p 4n 0 1p",
             "wrdata pulses.txt " + " ".join(f"v({kind}{drive}_DQN)" for kind, drive in keys),
             ".endc", ".end"]
    (folder / "pulses.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "pulses.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    data = np.loadtxt(folder / "pulses.txt")
    assert data.shape[1] == 1 + len(keys)
    return {key: (data[:, 0], data[:, 1 + k]) for k, key in enumerate(keys)}


def test_fit_with_t_lines_matches_ladder(fit_run):
    t, ladder = fit_run[("ladder", "DQF")]
    peak = ladder.max()
    assert 0.9 < peak < 1.2
    assert np.abs(fit_run[("fit", "DQF")][1] - ladder).max() < FIT_VICTIM_TOLERANCE * peak

    _, crosstalk = fit_run[("ladder", "A1F")]
    assert np.abs(crosstalk).max() > 10 * FIT_CROSSTALK_TOLERANCE * peak
    assert np.abs(fit_run[("fit", "A1F")][1] - crosstalk).max() < FIT_CROSSTALK_TOLERANCE * peak


def test_fit_without_delay_misses_ladder(fit_run):
    _, ladder = fit_run[("ladder", "DQF")]
    error = np.abs(fit_run[("undelayed", "DQF")][1] - ladder).max()
    assert error > 10 * FIT_VICTIM_TOLERANCE * ladder.max()


def test_model_pulse_matches_ladder(fit_run):
    from model import response

    t, ladder = fit_run[("ladder", "DQF")]
    _, crosstalk = fit_run[("ladder", "A1F")]
    t_pulse, pulses = response.pulse_responses(response.edge_responses(RECEIVER_CAP), UI)
    peak = ladder.max()
    assert np.abs(np.interp(t, t_pulse, pulses[:, 1]) - ladder).max() < FIT_VICTIM_TOLERANCE * peak
    assert np.abs(np.interp(t, t_pulse, pulses[:, 0]) - crosstalk).max() < FIT_CROSSTALK_TOLERANCE * peak


def test_fit_subcircuit_needs_matching_ports(rlgc):
    from model import response

    net = channel.network(rlgc, "dq", response.FIT_POINTS, z0=50.0)
    fit = channel.vector_fit(net, channel.delay(rlgc, "dq"))
    text = channel.fit_subcircuit(fit, 13e-12)
    assert text.splitlines()[0] == ".subckt channel_fit p1 p2 p3 p4 p5 p6"
    assert len(re.findall(r"^Tdelay\d .* TD=1\.3e-11 rel=10$", text, re.MULTILINE)) == 6
    with pytest.raises(ValueError):
        channel.fit_subcircuit(fit, 13e-12, port_names=["A", "B"])
