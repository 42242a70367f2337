import re
import subprocess
import sys
from pathlib import Path

from model.spice import process_cpu
from tb.runner import SOURCES

ROOT = Path(__file__).resolve().parent.parent


def unknown_bits(log):
    """The testbench's count of unknown output bits; a log without it is a failed run."""
    found = re.findall(r"^total unknown (\d+)$", log, re.M)
    if len(found) != 1:
        raise ValueError("reset testbench printed no unknown_bits line")
    return int(found[0])


def main():
    build = ROOT / "build" / "reset"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset_tb.vvp"
    sources = [str(path) for path in SOURCES] + [str(ROOT / "tb" / "reset_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *sources], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    print(f"unknown_bits = {unknown_bits(run.stdout)}")
    print(f"cpu_s = {process_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
