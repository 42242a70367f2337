"""Figures of a flow run in build/flow, printed as name = number for the bench."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# a worst slack this large means that no path was timed
UNTIMED_NS = 1.0e6

LOG_DIR = "logs/ihp-sg13g2/rdphy/base"
ROUTE_LOG = f"{LOG_DIR}/5_2_route.log"
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\d+)")
COMPLETE = re.compile(r"Complete detail routing")
STAGE_TIME = re.compile(r"Elapsed time: ([0-9:.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+)")


class ReportError(RuntimeError):
    pass


def _number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{source}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{source}: not finite: {text!r}")
    return value


def read_timing(path):
    """Slack by check and corner, cells and area from the timing script's report."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    slack = {}
    totals = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) == 3 and words[0] in CHECKS and words[1] in CORNERS:
            key = (words[0], words[1])
            if key in slack:
                raise ReportError(f"{where}: {words[0]} at {words[1]} given twice")
            value = _number(words[2], where)
            if abs(value) >= UNTIMED_NS:
                raise ReportError(f"{where}: no timed path ({words[2]})")
            slack[key] = value
        elif len(words) == 2 and words[0] in ("cells", "area_um2"):
            if words[0] in totals:
                raise ReportError(f"{where}: {words[0]} given twice")
            totals[words[0]] = _number(words[1], where)
        else:
            raise ReportError(f"{where}: unparsed line: {line!r}")
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slack]
    missing += [name for name in ("cells", "area_um2") if name not in totals]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")
    if totals["cells"] <= 0 or totals["area_um2"] <= 0:
        raise ReportError(f"{path}: no cells")
    return slack, int(totals["cells"]), totals["area_um2"]


def worst(slack, check):
    """Worst slack of one check over both corners."""
    return min(slack[(check, corner)] for corner in CORNERS)


def read_violations(path):
    """Violations left by the detailed router, from the last count in its log."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text()
    counts = list(VIOLATIONS.finditer(text))
    if not counts:
        raise ReportError(f"{path}: no violation count")
    if not COMPLETE.search(text, counts[-1].end()):
        raise ReportError(f"{path}: routing did not complete after its last count")
    return int(counts[-1].group(1))


def read_run_time(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in ("cpu_s", "wall_s", "num_cores"):
            raise ReportError(f"{path}:{number}: unparsed line: {line!r}")
        values[words[0]] = _number(words[1], f"{path}:{number}")
    if "cpu_s" not in values or "wall_s" not in values:
        raise ReportError(f"{path}: missing cpu_s or wall_s")
    return values


def _clock_s(text, source):
    seconds = 0.0
    for part in text.split(":"):
        seconds = seconds * 60.0 + _number(part, source)
    return seconds


def read_stages(log_dir):
    """Wall and CPU seconds of every stage log, in flow order."""
    log_dir = Path(log_dir)
    logs = sorted(log_dir.glob("[0-9]_*.log"))
    if not logs:
        raise ReportError(f"{log_dir}: no stage logs")
    stages = []
    for log in logs:
        if log.name.endswith(".tmp.log"):
            raise ReportError(f"{log}: stage did not finish")
        times = STAGE_TIME.findall(log.read_text())
        if not times:
            raise ReportError(f"{log}: no stage time")
        wall = sum(_clock_s(elapsed, str(log)) for elapsed, _, _ in times)
        cpu = sum(_number(user, str(log)) + _number(system, str(log)) for _, user, system in times)
        stages.append((log.stem, wall, cpu))
    return stages


def stage_lines(stages):
    lines = [f"{'stage':<28}{'wall_s':>10}{'cpu_s':>10}{'threads':>9}"]
    for name, wall, cpu in stages:
        threads = cpu / wall if wall > 0 else 0.0
        lines.append(f"{name:<28}{wall:>10.1f}{cpu:>10.1f}{threads:>9.2f}")
    lines.append(f"{'total':<28}{sum(s[1] for s in stages):>10.1f}{sum(s[2] for s in stages):>10.1f}")
    return lines


def figures(work):
    work = Path(work)
    slack, cells, area = read_timing(work / "timing.rpt")
    violations = read_violations(work / ROUTE_LOG)
    run_time = read_run_time(work / "run_time.rpt")
    lines = [
        f"setup_slack_ns = {worst(slack, 'setup'):.4f}",
        f"hold_slack_ns = {worst(slack, 'hold'):.4f}",
    ]
    for check in CHECKS:
        for corner in CORNERS:
            lines.append(f"{check}_slack_{corner}_ns = {slack[(check, corner)]:.4f}")
    lines += [
        f"route_violations = {violations}",
        f"cells = {cells}",
        f"area_um2 = {area:.1f}",
        f"cpu_s = {run_time['cpu_s']:.1f}",
        f"wall_s = {run_time['wall_s']:.1f}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default="build/flow")
    parser.add_argument("--stages", action="store_true", help="print wall and CPU time by stage instead")
    args = parser.parse_args(argv)
    try:
        if args.stages:
            lines = stage_lines(read_stages(Path(args.work) / LOG_DIR))
        else:
            lines = figures(args.work)
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
