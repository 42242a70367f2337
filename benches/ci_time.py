#!/usr/bin/env python3
"""Run-time table of a sign-off run, from its run folders, its report and the CI step times."""

import argparse
import json
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.M)
CORNERS = ("typ", "slow", "fast")


class RunTimeError(RuntimeError):
    pass


@dataclass
class Run:
    bench: str
    point: str
    start: float
    end: float
    cpu: float

    @property
    def corner(self):
        return self.point.split("_")[0]

    @property
    def wall(self):
        return self.end - self.start


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunTimeError(f"{where}: {text!r} is not a number") from None
    if value != value or value < 0 or value == float("inf"):
        raise RunTimeError(f"{where}: {text!r} is not a run time")
    return value


def read_run(folder):
    """One bench run: the command or deck log, its command file (written as the run starts) and its cpu_s line."""
    folder = Path(folder)
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if len(logs) != 1:
        raise RunTimeError(f"{folder}: expected one of command.log and run.log, found {len(logs)}")
    log = logs[0]
    started = log.with_name(log.name + ".cmd")
    if not started.is_file():
        raise RunTimeError(f"{folder}: {started.name} is missing, so the run's start is unknown")
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        raise RunTimeError(f"{log}: no cpu_s line")
    if len(set(found)) > 1:
        raise RunTimeError(f"{log}: cpu_s printed with {len(set(found))} values")
    start, end = started.stat().st_mtime, log.stat().st_mtime
    if end < start:
        raise RunTimeError(f"{folder}: log older than its command file")
    return Run(folder.parent.name, folder.name, start, end, _number(found[0], str(log)))


def read_runs(spec):
    """Every run under a spec folder (BENCH/POINT), and the folders that could not be read."""
    runs, problems = [], []
    for folder in sorted(Path(spec).glob("*/*")):
        if folder.is_dir():
            try:
                runs.append(read_run(folder))
            except RunTimeError as problem:
                problems.append(str(problem))
    return runs, problems


def read_steps(path):
    """CI step times written by .ci/run: 'step wall_s cpu_s' a line."""
    path = Path(path)
    if not path.is_file():
        raise RunTimeError(f"{path} is missing")
    steps = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise RunTimeError(f"{path}:{number}: unparsed line {line!r}")
        steps.append((words[0], _number(words[1], f"{path}:{number}"), _number(words[2], f"{path}:{number}")))
    if not steps:
        raise RunTimeError(f"{path} holds no step")
    return steps


def read_checks(report):
    """{check: (status, wall seconds)} from a report.json."""
    report = Path(report)
    try:
        data = json.loads(report.read_text())
        return {name: (check["status"], float(check["seconds"])) for name, check in data["checks"].items()}
    except FileNotFoundError:
        raise RunTimeError(f"{report} is missing") from None
    except (ValueError, KeyError, TypeError, AttributeError) as problem:
        raise RunTimeError(f"{report}: unreadable ({problem!r})") from None


def by_bench(runs):
    """{bench: {corner: (runs, CPU s)}}, benches in the order of their first start."""
    table = defaultdict(lambda: defaultdict(lambda: [0, 0.0]))
    for run in sorted(runs, key=lambda run: run.start):
        cell = table[run.bench][run.corner]
        cell[0] += 1
        cell[1] += run.cpu
    return {bench: {corner: tuple(cell) for corner, cell in corners.items()} for bench, corners in table.items()}


def longest_path(runs, count=3):
    """The runs that ended last, with start and end in minutes from the first start."""
    if not runs:
        raise RunTimeError("no runs to order")
    first = min(run.start for run in runs)
    last = sorted(runs, key=lambda run: run.end, reverse=True)[:count]
    return [(run.bench, run.point, (run.start - first) / 60, (run.end - first) / 60) for run in last]


def _corner_text(corners):
    parts = []
    for corner in [*CORNERS, *sorted(set(corners) - set(CORNERS))]:
        if corner in corners:
            count, cpu = corners[corner]
            parts.append(f"{corner} {cpu:,.0f}" + (f" ({count} runs)" if count > 1 else ""))
    return ", ".join(parts)


def table(runs, title):
    lines = [f"{title}", "", "| Bench | CPU s by corner | CPU s in all | longest run, wall s |", "|---|---|---|---|"]
    for bench, corners in by_bench(runs).items():
        total = sum(cpu for _, cpu in corners.values())
        longest = max(run.wall for run in runs if run.bench == bench)
        lines.append(f"| {bench} | {_corner_text(corners)} | {total:,.0f} | {longest:,.0f} |")
    lines.append(f"| all | | {sum(run.cpu for run in runs):,.0f} | |")
    return lines


def report(build, config_names):
    build = Path(build)
    lines, problems = [], []
    try:
        steps = read_steps(build / "ci" / "times.txt")
        lines += ["CI steps", "", "| Step | wall min | CPU min |", "|---|---|---|"]
        lines += [f"| {step} | {wall / 60:.1f} | {cpu / 60:.1f} |" for step, wall, cpu in steps]
        lines += [f"| all | {sum(s[1] for s in steps) / 60:.1f} | {sum(s[2] for s in steps) / 60:.1f} |", ""]
    except RunTimeError as problem:
        problems.append(str(problem))
    for name in config_names:
        out = build / "signoff" / name
        try:
            checks = read_checks(out / "report.json")
        except RunTimeError as problem:
            problems.append(str(problem))
            continue
        lines += [f"{name}: checks, wall s: " + ", ".join(f"{check} {seconds:,.0f} ({status})" for check, (status, seconds) in checks.items()), ""]
        runs, missed = read_runs(out / "spec")
        problems += missed
        if runs:
            lines += table(runs, f"{name}: spec runs") + [""]
            lines += ["Last runs to end (minutes from the first start):"]
            lines += [f"  {bench} {point}: {start:.1f} to {end:.1f}" for bench, point, start, end in longest_path(runs)]
            lines.append("")
        fault_runs = []
        # each fault reruns its row in a copy, under faults/NAME/run
        for spec in sorted((out / "faults").glob("*/run/spec")):
            found, missed = read_runs(spec)
            fault = spec.parent.parent.name
            fault_runs += [Run(f"{fault}: {run.bench}", run.point, run.start, run.end, run.cpu) for run in found]
            problems += missed
        if fault_runs:
            lines += table(fault_runs, f"{name}: fault runs") + [""]
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("configs", nargs="*", default=["rdphy", "pd_core"])
    args = parser.parse_args(argv)
    lines, problems = report(args.build, args.configs)
    print("\n".join(lines))
    if problems:
        print("not read:", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
