import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

from model import characterise

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/rdphy.toml"
CORNERS = ("typ", "slow", "fast")
REQUIRED = ("generator", "corner", "process", "vdd", "temp", "ui_ps", "dq_input_cap_ff", "dqs_input_cap_ff",
            "rx_amp_delay_ps", "pd_amp_delay_ps", "dqs_gate_delay_ps", "ctr_delay", "dsk_delay", "duty_error_ps",
            "sampler_offset_mv", "trim_step_mv", "sampler_sigma_mv", "input_noise_mv_rms", "sampler_aperture_ps",
            "sampler_clk_to_q_ps", "pd_gain_mv_per_ps", "pd_zero_ps", "pd_residual_mv", "pd_dec_delay_ps",
            "supply_ua", "ctr_code_limit")


def run_corner(corner):
    """The model bench at one corner through signoff; returns the parameter file it wrote."""
    result = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner], cwd=ROOT,
                            capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    path = ROOT / "build/signoff/rdphy.sim.model/spec/model" / corner / "blocks.json"
    if not path.is_file():
        sys.stderr.write(result.stderr)
        raise RuntimeError(f"{corner}: the model bench wrote no parameter file")
    values = characterise.check_parameters(json.loads(path.read_text()))
    missing = [key for key in REQUIRED if key not in values]
    if missing or values["corner"] != corner:
        raise RuntimeError(f"{corner}: parameter file lacks {missing} or names corner {values.get('corner')}")
    return path


def main():
    parser = argparse.ArgumentParser(description="characterise every corner and copy the parameter files to tests/cases")
    parser.add_argument("corners", nargs="*", default=CORNERS)
    args = parser.parse_args()
    # one corner at a time, because signoff sim empties its run folder
    for corner in args.corners:
        shutil.copy(run_corner(corner), ROOT / "tests/cases" / f"blocks_{corner}.json")


if __name__ == "__main__":
    main()
