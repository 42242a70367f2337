import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from model import characterise

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/rdphy.toml"
CORNERS = ("typ", "slow", "fast")


def run_corner(corner, out=None):
    """The model bench at one corner through signoff, with every deck that training reads.

    out, if given, is a folder of runs, one for each corner, in place of signoff's own under
    build/. Returns the parameter file that it wrote.
    """
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner]
    run_dir = ROOT / "build/signoff/rdphy.sim.model"
    if out is not None:
        run_dir = Path(out).resolve() / corner
        command += ["--out", str(run_dir)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, RDPHY_DECKS="lane"))
    sys.stdout.write(result.stdout)
    path = run_dir / "spec/model" / corner / "blocks.json"
    if not path.is_file():
        sys.stderr.write(result.stderr)
        raise RuntimeError(f"{corner}: the model bench wrote no parameter file")
    values = characterise.require_keys(characterise.check_parameters(json.loads(path.read_text())), "lane")
    if values["corner"] != corner:
        raise RuntimeError(f"{corner}: the parameter file names corner {values['corner']}")
    return path


def main():
    parser = argparse.ArgumentParser(description="characterise every corner and copy the parameter files to tests/cases")
    parser.add_argument("corners", nargs="*", default=CORNERS)
    parser.add_argument("--out", type=Path, help="folder for the runs, a subfolder for each corner")
    args = parser.parse_args()
    # one corner at a time, because signoff sim empties its run folder
    for corner in args.corners:
        shutil.copy(run_corner(corner, args.out), ROOT / "tests/cases" / f"blocks_{corner}.json")


if __name__ == "__main__":
    main()
