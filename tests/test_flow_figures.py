import shutil
from pathlib import Path

import pytest

from flow import figures

CASE = Path(__file__).resolve().parent / "cases" / "flow"

TIMING = """setup slow {setup_slow}
hold slow {hold_slow}
setup fast {setup_fast}
hold fast {hold_fast}
cells 5321
area_um2 81234.5
"""


def copy_case(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(CASE, work)
    return work


def write_timing(path, setup_slow=0.5, hold_slow=0.2, setup_fast=1.5, hold_fast=0.05):
    path.write_text(TIMING.format(setup_slow=setup_slow, hold_slow=hold_slow,
                                  setup_fast=setup_fast, hold_fast=hold_fast))
    return path


def parsed(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_run():
    found = parsed(figures.figures(CASE))
    assert found["setup_slack_ns"] == pytest.approx(0.3125)
    assert found["hold_slack_ns"] == pytest.approx(0.0410)
    assert found["setup_slack_fast_ns"] == pytest.approx(2.75)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.0875)
    assert found["route_violations"] == 0
    assert found["cells"] == 5321
    assert found["area_um2"] == pytest.approx(81234.5)
    assert found["cpu_s"] == pytest.approx(812.4)
    assert found["wall_s"] == pytest.approx(402.0)


def test_printed_names():
    names = [line.split(" = ")[0] for line in figures.figures(CASE)]
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "cells", "area_um2", "cpu_s"):
        assert names.count(name) == 1


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.75), (0.75, -0.25)])
def test_worst_setup_either_corner(tmp_path, slow, fast):
    slack, _, _ = figures.read_timing(write_timing(tmp_path / "t.rpt", setup_slow=slow, setup_fast=fast))
    assert figures.worst(slack, "setup") == pytest.approx(-0.25)


@pytest.mark.parametrize("slow, fast", [(0.02, 0.3), (0.3, 0.02)])
def test_worst_hold_either_corner(tmp_path, slow, fast):
    slack, _, _ = figures.read_timing(write_timing(tmp_path / "t.rpt", hold_slow=slow, hold_fast=fast))
    assert figures.worst(slack, "hold") == pytest.approx(0.02)


def test_setup_and_hold_kept_apart(tmp_path):
    slack, _, _ = figures.read_timing(write_timing(tmp_path / "t.rpt", setup_slow=-1.0, hold_fast=0.4,
                                                   hold_slow=0.6, setup_fast=2.0))
    assert figures.worst(slack, "setup") == pytest.approx(-1.0)
    assert figures.worst(slack, "hold") == pytest.approx(0.4)


def test_last_violation_count(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 7.\n"
                   "[INFO DRT-0199]   Number of violations = 2.\n"
                   "[INFO DRT-0198] Complete detail routing.\n")
    assert figures.read_violations(log) == 2


def test_missing_timing_report(tmp_path):
    work = copy_case(tmp_path)
    (work / "timing.rpt").unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_missing_route_log(tmp_path):
    work = copy_case(tmp_path)
    (work / figures.ROUTE_LOG).unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_missing_run_time(tmp_path):
    work = copy_case(tmp_path)
    (work / "run_time.rpt").unlink()
    with pytest.raises(figures.ReportError):
        figures.figures(work)


def test_route_log_without_count(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(figures.ReportError):
        figures.read_violations(log)


def test_route_log_cut_short(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n"
                   "[INFO DRT-0195] Start 4th optimization iteration.\n")
    with pytest.raises(figures.ReportError):
        figures.read_violations(log)


@pytest.mark.parametrize("text", [
    "setup slow 0.5\nhold slow 0.2\nsetup fast 1.5\ncells 10\narea_um2 100.0\n",
    "setup slow 0.5\nhold slow 0.2\nsetup fast 1.5\nhold fast 0.1\narea_um2 100.0\n",
    "setup slow 0.5\nhold slow abc\nsetup fast 1.5\nhold fast 0.1\ncells 10\narea_um2 100.0\n",
    "setup slow 0.5\nhold slow 0.2\nsetup fast 1.5\nhold fast 0.1\nhold fast 0.3\ncells 10\narea_um2 100.0\n",
    "setup slow 0.5\nhold slow 0.2\nsetup typ 1.5\nhold fast 0.1\ncells 10\narea_um2 100.0\n",
    "setup slow 0.5\nhold slow 0.2\nsetup fast 1e+30\nhold fast 0.1\ncells 10\narea_um2 100.0\n",
    "setup slow 0.5\nhold slow 0.2\nsetup fast nan\nhold fast 0.1\ncells 10\narea_um2 100.0\n",
    "setup slow 0.5\nhold slow 0.2\nsetup fast 1.5\nhold fast 0.1\ncells 0\narea_um2 0.0\n",
    "worst slack -0.5\n",
])
def test_garbled_timing_report(tmp_path, text):
    path = tmp_path / "t.rpt"
    path.write_text(text)
    with pytest.raises(figures.ReportError):
        figures.read_timing(path)


def test_garbled_run_time(tmp_path):
    path = tmp_path / "run_time.rpt"
    path.write_text("cpu_s twelve\nwall_s 3.0\n")
    with pytest.raises(figures.ReportError):
        figures.read_run_time(path)


def test_main_fails_on_missing_report(tmp_path, capsys):
    assert figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


STAGE_LINE = "Elapsed time: {elapsed}[h:]min:sec. CPU time: user {user} sys {system} (156%). Peak memory: 269640KB.\n"


def write_stage(log_dir, name, *times):
    log_dir.mkdir(parents=True, exist_ok=True)
    text = "[INFO ORD-0030] Using 3 thread(s).\n"
    for elapsed, user, system in times:
        text += STAGE_LINE.format(elapsed=elapsed, user=user, system=system)
    (log_dir / name).write_text(text)


def test_stage_times(tmp_path):
    write_stage(tmp_path, "4_1_cts.log", ("1:29.61", "121.31", "19.14"))
    write_stage(tmp_path, "1_2_yosys.log", ("0:15.04", "15.11", "0.61"))
    write_stage(tmp_path, "5_2_route.log", ("1:02:03.50", "7000.00", "20.00"))
    stages = figures.read_stages(tmp_path)
    assert [name for name, _, _ in stages] == ["1_2_yosys", "4_1_cts", "5_2_route"]
    assert stages[1][1] == pytest.approx(89.61)
    assert stages[1][2] == pytest.approx(140.45)
    assert stages[2][1] == pytest.approx(3723.5)
    assert stages[2][2] == pytest.approx(7020.0)


def test_stage_with_two_steps_summed(tmp_path):
    write_stage(tmp_path, "1_2_yosys.log", ("0:10.00", "8.00", "1.00"), ("0:05.00", "4.00", "0.50"))
    (_, wall, cpu), = figures.read_stages(tmp_path)
    assert wall == pytest.approx(15.0)
    assert cpu == pytest.approx(13.5)


def test_stage_table(tmp_path):
    write_stage(tmp_path, "3_3_place_gp.log", ("0:40.00", "70.00", "10.00"))
    write_stage(tmp_path, "5_1_grt.log", ("2:00.00", "100.00", "20.00"))
    lines = figures.stage_lines(figures.read_stages(tmp_path))
    assert lines[1].split() == ["3_3_place_gp", "40.0", "80.0", "2.00"]
    assert lines[2].split() == ["5_1_grt", "120.0", "120.0", "1.00"]
    assert lines[-1].split() == ["total", "160.0", "200.0"]


def test_stage_unfinished(tmp_path):
    write_stage(tmp_path, "1_2_yosys.log", ("0:15.04", "15.11", "0.61"))
    write_stage(tmp_path, "5_2_route.tmp.log")
    with pytest.raises(figures.ReportError):
        figures.read_stages(tmp_path)


@pytest.mark.parametrize("text", ["", "Elapsed time: 0:15.04 CPU time: user 15.11\n",
                                  "Elapsed time: 0:1x.04[h:]min:sec. CPU time: user 15.11 sys 0.61 (99%).\n"])
def test_stage_without_time(tmp_path, text):
    (tmp_path / "2_1_floorplan.log").write_text(text)
    with pytest.raises(figures.ReportError):
        figures.read_stages(tmp_path)


def test_no_stage_logs(tmp_path):
    with pytest.raises(figures.ReportError):
        figures.read_stages(tmp_path / "missing")
    assert figures.main([str(tmp_path), "--stages"]) == 1
