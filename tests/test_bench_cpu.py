import re
import resource
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import deck_cpu  # noqa: E402

DECKS = ["delays", "sampler_offset", "dqs_gate", "deser", "pd_timer", "pd_match"]
LINE = "echo cpu_s = `python3 $ROOT/benches/deck_cpu.py`"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(tmp_path, stop):
    deck = tmp_path / "busy.sp"
    line = LINE.replace("$ROOT/benches", str(BENCHES))
    deck.write_text("busy\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"
                    f".control\nset num_threads=1\ntran 10p {stop}\n{line}\n.endc\n.end\n")
    before = children_cpu()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    values = re.findall(r"^cpu_s = ([0-9.]+)$", done.stdout, re.M)
    assert len(values) == 1, done.stdout[-500:]
    return float(values[0]), children_cpu() - before


@pytest.mark.parametrize("name", DECKS)
def test_every_deck_prints_its_cpu(name):
    assert (BENCHES / f"{name}.sp").read_text().count(LINE) == 1


def test_cpu_figure_is_the_simulators_own(tmp_path):
    cpu, spent = run_deck(tmp_path, "2u")

    # the figure leaves out the shell and python that read it, and little else
    assert spent > 0.5
    assert 0.8 * spent < cpu <= spent + 0.05


def test_cpu_figure_grows_with_the_run(tmp_path):
    # eight times the simulated time against ngspice's fixed start-up, which a loaded machine inflates
    first, _ = run_deck(tmp_path, "0.4u")
    second, _ = run_deck(tmp_path, "3.2u")
    assert second > 2 * first


def test_missing_process_fails(tmp_path):
    with pytest.raises(OSError):
        deck_cpu.simulator_cpu(shell_pid=2 ** 30)
    done = subprocess.run([sys.executable, str(BENCHES / "deck_cpu.py")], capture_output=True, text=True,
                          cwd=tmp_path, env={"PATH": "/usr/bin:/bin"})
    # run from a plain shell the parent's parent is no simulator, but the figure is still a number or a failure
    assert done.returncode != 0 or re.fullmatch(r"[0-9.]+\n", done.stdout)


@pytest.mark.parametrize("stat", ["", "123 (ngspice) R", "123 (ngspice) R 1 2"])
def test_garbled_stat_fails(tmp_path, stat):
    (tmp_path / "5").mkdir()
    (tmp_path / "5" / "stat").write_text(stat)
    with pytest.raises(ValueError):
        deck_cpu.simulator_cpu(shell_pid=5, proc=tmp_path)


def test_fields_are_read_after_the_name(tmp_path):
    # a command name with spaces and brackets must not shift the fields
    for pid, text in ((7, "7 (sh) S 9 " + " ".join(["0"] * 40)),
                      (9, "9 (ng spice (x)) R 1 0 0 0 0 0 0 0 0 0 250 150 " + " ".join(["0"] * 30))):
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "stat").write_text(text)
    ticks = deck_cpu.os.sysconf("SC_CLK_TCK")
    assert deck_cpu.simulator_cpu(shell_pid=7, proc=tmp_path) == pytest.approx(400 / ticks)
