import re
import resource
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
DECKS = ["delays", "sampler_offset", "dqs_gate", "deser", "pd_timer"]
LINE = re.compile(r"^echo cpu_s = `(python3 -c \"(.*)\")`$", re.M)


def cpu_line(name):
    found = LINE.findall((BENCHES / f"{name}.sp").read_text())
    assert len(found) == 1, f"{name}.sp: {len(found)} cpu_s lines"
    return found[0]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(tmp_path, control):
    deck = tmp_path / "busy.sp"
    deck.write_text("busy\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"
                    f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
    before = children_cpu()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done, children_cpu() - before


def test_every_deck_prints_the_same_cpu_line():
    lines = {cpu_line(name) for name in DECKS}
    assert len(lines) == 1


def test_cpu_figure_is_the_simulators_own(tmp_path):
    command, _ = cpu_line("delays")
    done, spent = run_deck(tmp_path, f"tran 10p 2u\necho cpu_s = `{command}`")
    values = re.findall(r"^cpu_s = ([0-9.]+)$", done.stdout, re.M)
    assert len(values) == 1, done.stdout[-500:]
    cpu = float(values[0])

    # the figure leaves out the shell and python that read it, and little else
    assert spent > 0.5
    assert 0.8 * spent < cpu <= spent + 0.05


def test_cpu_figure_grows_with_the_run(tmp_path):
    command, _ = cpu_line("delays")
    short, _ = run_deck(tmp_path, f"tran 10p 0.4u\necho cpu_s = `{command}`")
    long, _ = run_deck(tmp_path, f"tran 10p 1.6u\necho cpu_s = `{command}`")
    first = float(re.search(r"^cpu_s = ([0-9.]+)$", short.stdout, re.M)[1])
    second = float(re.search(r"^cpu_s = ([0-9.]+)$", long.stdout, re.M)[1])
    assert second > 2.5 * first


def test_missing_process_prints_no_figure():
    _, code = cpu_line("delays")
    done = subprocess.run([sys.executable, "-c", f"import os\nos.getppid = lambda: 2 ** 30\n{code}"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not re.search(r"[0-9]", done.stdout)


@pytest.mark.parametrize("stat", ["", "123 (ngspice) R"])
def test_garbled_stat_fails(tmp_path, stat):
    _, code = cpu_line("delays")
    fake = tmp_path / "stat"
    fake.write_text(stat)
    patched = code.replace("'/proc/%d/stat'%p", repr(str(fake)))
    assert patched != code
    done = subprocess.run([sys.executable, "-c", patched], capture_output=True, text=True)
    assert done.returncode != 0
    assert not re.search(r"[0-9]", done.stdout)
