import argparse
import json
import sys
from pathlib import Path

from tb.model import load_params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tb.train",
                                     description="train the logic in Icarus on the model of one corner")
    parser.add_argument("--params", required=True, help="block parameter file (JSON)")
    parser.add_argument("--out", required=True, help="codes file to write (JSON)")
    parser.add_argument("--build", help="build folder, by default beside the codes file, so runs at "
                                          "several corners at once keep apart")
    args = parser.parse_args(argv)

    load_params(args.params)
    out = Path(args.out).resolve()
    if out.exists():
        out.unlink()

    build = Path(args.build) if args.build else out.parent / f"{out.stem}_build"

    from tb.runner import run
    run("tb.cases", ["train"], build,
        {"RDPHY_PARAMS": str(Path(args.params).resolve()), "RDPHY_CODES": str(out)})

    if not out.exists():
        sys.exit("training wrote no codes")
    codes = json.loads(out.read_text())
    print(json.dumps(codes))
    if codes.get("status_name") != "DONE":
        sys.exit(f"training ended in {codes.get('status_name')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
