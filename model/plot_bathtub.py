import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model import eye, response

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description="plot the model's voltage bathtub at the sampler input")
    parser.add_argument("--params", default=ROOT / "tests/cases/blocks_typ.json", type=Path)
    parser.add_argument("--out", default=ROOT / "doc/bathtub.png", type=Path)
    args = parser.parse_args()

    values = json.loads(args.params.read_text())
    ui = values["ui_ps"] * 1e-12
    pulses = response.pulse_responses(response.edge_responses(values["dq_input_cap_ff"] * 1e-15), ui)
    noise = values["input_noise_mv_rms"] * 1e-3
    worst = eye.statistical_eye(pulses, ui, values["duty_error_ps"] * 1e-12, noise)
    phases, curves = eye.bathtub(pulses, ui, noise, worst["aggressor_shift"])

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for rate, margin in curves.items():
        axes.plot(phases * 1e12, margin * 1e3, label=f"{rate:.0e}")
    axes.axhline(0, color="k", linewidth=0.8)
    axes.set_xlabel("phase from eye centre (ps)")
    axes.set_ylabel("margin to the middle of the swing (mV)")
    axes.set_title(f"Model, sampler input, {values['corner']}, worst aggressor phase", fontsize=10)
    axes.legend(title="error rate", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
