import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import delay_figures  # noqa: E402

HEADER = " ".join(delay_figures.COLUMNS)


def write_table(path, dsk, ctr):
    """Table with rows padded at the shorter list's last code, as the bench writes it."""
    rows = max(len(dsk), len(ctr))
    lines = [HEADER]
    for step in range(rows):
        d = dsk[min(step, len(dsk) - 1)]
        c = ctr[min(step, len(ctr) - 1)]
        lines.append(" ".join(f"{value:.10e}" for value in (step, *d, *c)))
    path.write_text("\n".join(lines) + "\n")
    return path


def line(codes, first, step, fall_offset=-20.0):
    return [(code, first + step * code, first + step * code + fall_offset) for code in codes]


def test_known_line(tmp_path):
    dsk = line(range(32), 475.0, 10.0)
    ctr = line([*range(33), 63, 64], 2180.0, 8.0)
    found = delay_figures.figures(delay_figures.read_table(write_table(tmp_path / "t.txt", dsk, ctr)))
    assert found["dsk_step_ps"] == pytest.approx(10.0)
    assert found["dsk_min_step_ps"] == pytest.approx(10.0)
    assert found["dsk_range_ps"] == pytest.approx(310.0)
    assert found["ctr_range_ps"] == pytest.approx(64 * 8.0)
    assert found["ctr_step_ratio"] == pytest.approx(0.8)
    assert found["dsk_delay0_ps"] == pytest.approx(475.0)
    assert found["ctr_delay0_ps"] == pytest.approx(2180.0)


@pytest.mark.parametrize("where", [3, 28])
def test_worst_steps_found_anywhere(tmp_path, where):
    dsk = line(range(32), 475.0, 10.0)
    dsk = [(code, rise + (7.0 if code >= where else 0.0), fall) for code, rise, fall in dsk]
    ctr = line(range(33), 2180.0, 8.0)
    ctr = [(code, rise, fall - (9.0 if code >= 31 - where else 0.0)) for code, rise, fall in ctr]
    found = delay_figures.figures(delay_figures.read_table(write_table(tmp_path / "t.txt", dsk, ctr)))
    assert found["dsk_step_ps"] == pytest.approx(17.0)
    assert found["dsk_min_step_ps"] == pytest.approx(10.0)
    assert found["ctr_min_step_ps"] == pytest.approx(-1.0)
    assert found["ctr_step_ratio"] == pytest.approx(8.0 / 17.0)


def test_range_takes_the_smaller_edge(tmp_path):
    dsk = [(code, 475.0 + 10.0 * code, 455.0 + 12.0 * code) for code in range(32)]
    ctr = [(code, 2180.0 + 8.0 * code, 2182.0 + 7.0 * code) for code in range(33)]
    found = delay_figures.figures(delay_figures.read_table(write_table(tmp_path / "t.txt", dsk, ctr)))
    assert found["dsk_range_ps"] == pytest.approx(310.0)
    assert found["ctr_range_ps"] == pytest.approx(7.0 * 32)
    assert found["dsk_step_ps"] == pytest.approx(12.0)


def test_steps_skip_codes_that_are_not_adjacent(tmp_path):
    dsk = line(range(32), 475.0, 10.0)
    ctr = line([0, 1, 2, 40, 41], 2180.0, 8.0)
    ctr[3] = (40, 2180.0 + 8.0 * 40 + 50.0, 2160.0 + 8.0 * 40 + 50.0)
    ctr[4] = (41, 2180.0 + 8.0 * 41 + 50.0, 2160.0 + 8.0 * 41 + 50.0)
    found = delay_figures.figures(delay_figures.read_table(write_table(tmp_path / "t.txt", dsk, ctr)))
    assert found["ctr_step_ratio"] == pytest.approx(0.8)
    assert found["ctr_range_ps"] == pytest.approx(8.0 * 41 + 50.0)


def test_unmeasured_delay_fails(tmp_path):
    dsk = line(range(32), 475.0, 10.0)
    dsk[5] = (5, -1e6, -1e6)
    ctr = line(range(33), 2180.0, 8.0)
    with pytest.raises(delay_figures.TableError):
        delay_figures.read_table(write_table(tmp_path / "t.txt", dsk, ctr))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        delay_figures.read_table(tmp_path / "none.txt")
    good = write_table(tmp_path / "t.txt", line(range(32), 475.0, 10.0), line(range(33), 2180.0, 8.0))
    text = good.read_text().splitlines()
    cases = {
        "header": ["step dsk_code"] + text[1:],
        "short": text[:-1] + [" ".join(text[-1].split()[:5])],
        "word": text[:-1] + [text[-1].replace(text[-1].split()[3], "nan?")],
        "one row": text[:2],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(delay_figures.TableError):
            delay_figures.read_table(path)


def test_flat_deskew_fails(tmp_path):
    dsk = [(code, 475.0, 455.0) for code in range(32)]
    ctr = line(range(33), 2180.0, 8.0)
    with pytest.raises(delay_figures.TableError):
        delay_figures.figures(delay_figures.read_table(write_table(tmp_path / "t.txt", dsk, ctr)))


def test_script_prints_figures_and_fails_without_a_table(tmp_path):
    write_table(tmp_path / "delays_table.txt", line(range(32), 475.0, 10.0), line(range(33), 2180.0, 8.0))
    script = str(BENCHES / "delay_figures.py")
    result = subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["dsk_step_ps"]) == pytest.approx(10.0)
    assert float(printed["ctr_step_ratio"]) == pytest.approx(0.8)
    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(empty)},
                            capture_output=True, text=True)
    assert result.returncode != 0

