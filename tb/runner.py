import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / line.strip() for line in (ROOT / "rtl" / "rdphy.f").read_text().splitlines() if line.strip()]
WRAPPER = ROOT / "tb" / "rdphy_bench.sv"


def run(test_module, testcases, build_dir, env):
    """Build rdphy_ctrl in its bench wrapper in Icarus and run cocotb tests; returns the results file."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    runner = get_runner("icarus")
    build_dir.mkdir(parents=True, exist_ok=True)
    runner.build(sources=SOURCES + [WRAPPER], hdl_toplevel="rdphy_bench", build_args=["-g2012"],
                 build_dir=build_dir, timescale=("1ps", "1ps"), always=True,
                 log_file=build_dir / "build.log")
    extra = dict(env)
    extra["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH", "")]))
    results = build_dir / f"{test_module.rsplit('.', 1)[-1]}_results.xml"
    if results.exists():
        results.unlink()

    # whole names only, because cocotb's own testcase filter takes "train" to mean any name ending in it
    exact = r"\.(" + "|".join(re.escape(name) for name in testcases) + ")$"

    # the simulation's own log goes to a file, so the bench's figures are the only lines it prints
    runner.test(hdl_toplevel="rdphy_bench", test_module=test_module, test_filter=exact,
                build_dir=build_dir, extra_env=extra, results_xml=results, test_dir=build_dir,
                log_file=build_dir / "sim.log")
    if not results.exists():
        sys.exit(f"cocotb wrote no results to {results}")
    return results
