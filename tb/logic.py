import argparse
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from model.spice import process_cpu
from tb.model import load_params

CASES = ["a_training_typ", "a_training_slow", "a_training_fast", "b_seamless", "c_range_end",
         "d_pending_step", "e_codes_static", "f_offset_range", "g_reset_retrain", "h_no_strobe", "i_gaps",
         "j_detector_trim", "k_reset_limit_typ", "k_reset_limit_slow", "k_reset_limit_fast"]


def tally(results_xml, checks_file, cases):
    """Failed checks and cases run, from cocotb's results and the cases' own check records."""
    if not Path(results_xml).exists():
        raise RuntimeError(f"no cocotb results in {results_xml}")
    outcome = {}
    for testcase in ElementTree.parse(results_xml).getroot().iter("testcase"):
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        outcome[testcase.get("name")] = failed
    records = {}
    if Path(checks_file).exists():
        for line in Path(checks_file).read_text().splitlines():
            record = json.loads(line)
            records[record["case"]] = record

    failures = 0
    rows = []
    for case in cases:
        if case not in outcome:
            raise RuntimeError(f"case {case} did not run")
        record = records.get(case)
        if record is None:
            # a case that stopped before recording its checks counts as one failure
            rows.append((case, "stopped before its checks", 1))
            failures += 1
            continue
        count = record["failures"] or (1 if outcome[case] else 0)
        rows.append((case, "; ".join(record["failed"]) or ("failed" if count else "pass"), count))
        failures += count
    return failures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tb.logic", description="logic bench, cases a to k")
    parser.add_argument("--build", default="build/tb_logic")
    parser.add_argument("--params-dir", default="tests/cases")
    parser.add_argument("cases", nargs="*", default=CASES)
    args = parser.parse_args(argv)

    for corner in ("typ", "slow", "fast"):
        path = Path(args.params_dir) / f"blocks_{corner}.json"
        if not path.exists():
            sys.exit(f"missing parameter file {path}")
        # a refused file fails its cases, and the reason goes to stderr
        try:
            load_params(path)
        except ValueError as error:
            print(f"{path}: {error}", file=sys.stderr)

    from tb.runner import run
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    checks_file = build / "checks.jsonl"
    if checks_file.exists():
        checks_file.unlink()
    results = run("tb.cases", args.cases, build,
                  {"RDPHY_PARAMS_DIR": str(Path(args.params_dir).resolve()), "RDPHY_RESULTS": str(checks_file)})
    failures, rows = tally(results, checks_file, args.cases)
    for case, result, count in rows:
        print(f"{case}: {result}")
    print(f"failures = {failures}")
    print(f"cases = {len(rows)}")
    print(f"cpu_s = {process_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
