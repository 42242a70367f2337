import json
import os

import pytest

from benches import ci_time


def make_run(spec, bench, point, start, end, cpu_text, log="run.log"):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    command = folder / f"{log}.cmd"
    command.write_text("cd . && ngspice -b run.sp\n")
    text = f"other = 1\ncpu_s = {cpu_text}\n" if cpu_text is not None else "other = 1\n"
    (folder / log).write_text(text)
    os.utime(command, (start, start))
    os.utime(folder / log, (end, end))
    return folder


def test_run_reads_cpu_and_wall(tmp_path):
    folder = make_run(tmp_path / "spec", "delays", "slow", 1000.0, 1240.0, "183.5")
    run = ci_time.read_run(folder)
    assert run.cpu == 183.5
    assert run.wall == 240.0
    assert run.corner == "slow"
    assert run.bench == "delays"


def test_command_log_is_read(tmp_path):
    folder = make_run(tmp_path / "spec", "lane", "fast", 0.0, 600.0, "512", log="command.log")
    assert ci_time.read_run(folder).cpu == 512


@pytest.mark.parametrize("cpu_text", [None, "fast", "nan", "-3"])
def test_missing_or_garbled_cpu_fails(tmp_path, cpu_text):
    folder = make_run(tmp_path / "spec", "delays", "typ", 0.0, 10.0, cpu_text)
    with pytest.raises(ci_time.RunTimeError):
        ci_time.read_run(folder)


def test_two_values_fail(tmp_path):
    folder = make_run(tmp_path / "spec", "delays", "typ", 0.0, 10.0, "5")
    (folder / "run.log").write_text("cpu_s = 5\ncpu_s = 6\n")
    with pytest.raises(ci_time.RunTimeError):
        ci_time.read_run(folder)


def test_missing_start_fails(tmp_path):
    folder = make_run(tmp_path / "spec", "delays", "typ", 0.0, 10.0, "5")
    (folder / "run.log.cmd").unlink()
    with pytest.raises(ci_time.RunTimeError):
        ci_time.read_run(folder)


def test_unreadable_folder_is_listed(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "delays", "typ", 0.0, 10.0, "5")
    make_run(spec, "deser", "typ", 0.0, 10.0, None)
    runs, problems = ci_time.read_runs(spec)
    assert [run.bench for run in runs] == ["delays"]
    assert len(problems) == 1 and "deser" in problems[0]


def test_bench_sums_by_corner(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "sampler_offset", "typ_sample_1", 0.0, 10.0, "7")
    make_run(spec, "sampler_offset", "typ_sample_2", 0.0, 10.0, "9")
    make_run(spec, "sampler_offset", "slow_sample_3", 0.0, 10.0, "11")
    runs, _ = ci_time.read_runs(spec)
    table = ci_time.by_bench(runs)
    assert table["sampler_offset"]["typ"] == (2, 16.0)
    assert table["sampler_offset"]["slow"] == (1, 11.0)


@pytest.mark.parametrize("ends", [(300.0, 900.0), (900.0, 300.0)])
def test_longest_path_takes_the_last_end(tmp_path, ends):
    spec = tmp_path / "spec"
    make_run(spec, "flow", "typ", 120.0, 120.0 + ends[0], "1400", log="command.log")
    make_run(spec, "lane", "typ", 0.0, ends[1], "700", log="command.log")
    runs, _ = ci_time.read_runs(spec)
    bench, _, start, end = ci_time.longest_path(runs, 1)[0]
    if ends[0] + 120.0 > ends[1]:
        assert (bench, start, end) == ("flow", 2.0, (120.0 + ends[0]) / 60)
    else:
        assert (bench, start, end) == ("lane", 0.0, ends[1] / 60)


def test_steps(tmp_path):
    path = tmp_path / "times.txt"
    path.write_text("make_test 95 80.5\nsignoff_rdphy 1500 9000\n")
    assert ci_time.read_steps(path) == [("make_test", 95.0, 80.5), ("signoff_rdphy", 1500.0, 9000.0)]
    path.write_text("make_test 95\n")
    with pytest.raises(ci_time.RunTimeError):
        ci_time.read_steps(path)
    with pytest.raises(ci_time.RunTimeError):
        ci_time.read_steps(tmp_path / "none.txt")


def test_checks(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"spec": {"status": "open", "seconds": 1234.5}}}))
    assert ci_time.read_checks(path) == {"spec": ("open", 1234.5)}
    path.write_text("{not json")
    with pytest.raises(ci_time.RunTimeError):
        ci_time.read_checks(path)
    with pytest.raises(ci_time.RunTimeError):
        ci_time.read_checks(tmp_path / "none.json")


def test_report_and_main(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "ci").mkdir(parents=True)
    (build / "ci" / "times.txt").write_text("make_test 60 120\n")
    out = build / "signoff" / "rdphy"
    out.mkdir(parents=True)
    (out / "report.json").write_text(json.dumps({"checks": {"spec": {"status": "pass", "seconds": 600}}}))
    make_run(out / "spec", "delays", "typ", 0.0, 200.0, "190")
    make_run(out / "spec", "delays", "fast", 0.0, 100.0, "95")
    make_run(out / "faults" / "sampler_trim_leg" / "run" / "spec", "sampler_offset", "typ_sample_1", 0.0, 8.0, "7.5")
    assert ci_time.main(["--build", str(build), "rdphy"]) == 0
    text = capsys.readouterr().out
    assert "| delays | typ 190, fast 95 | 285 |" in text
    assert "| sampler_trim_leg: sampler_offset | typ 8 | 8 |" in text
    assert "| make_test | 1.0 | 2.0 |" in text
    assert ci_time.main(["--build", str(build), "rdphy", "pd_core"]) == 1
