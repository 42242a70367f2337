import json
import os
import subprocess
import sys
from pathlib import Path

from model import characterise, eye, response, settle, spice

FIGURES = ("dq_input_cap_ff", "dqs_input_cap_ff", "rx_amp_delay_ps", "pd_amp_delay_ps", "dqs_gate_delay_ps",
           "duty_error_ps", "sampler_offset_mv", "trim_step_mv", "sampler_sigma_mv", "input_noise_mv_rms",
           "sampler_aperture_ps", "sampler_clk_to_q_ps", "pd_gain_mv_per_ps", "pd_zero_ps", "pd_zero_rise_ps",
           "pd_zero_fall_ps", "pd_zero_even_ps", "pd_zero_odd_ps", "pd_carry", "pd_fit_rms_mv", "pd_pedestal_mv", "pd_residual_mv",
           "pd_dec_delay_ps", "pd_data_delay_rise_ps", "pd_data_delay_fall_ps", "pd_trim_even_ps", "pd_trim_odd_ps",
           "pd_trim_step_mv", "pd_trim_step_resolution_mv", "pd_trim_step_max_mv", "pd_trim_step_max_resolution_mv")


def decks_for(environ):
    """The decks to run: the model's own, or the lane's when RDPHY_DECKS asks for them.

    python3 -m model.make_blocks sets RDPHY_DECKS=lane, because the committed parameter
    files feed training, which reads every deck.
    """
    bench = environ.get("RDPHY_DECKS", "model")
    if bench not in characterise.BENCH_DECKS:
        raise characterise.CharacterisationError(f"RDPHY_DECKS is {bench!r}, not one of "
                                                 f"{', '.join(characterise.BENCH_DECKS)}")
    return bench


def settle_lines(loop, gain, stuck=None):
    """The settle figures, and a line that says how the worst loop ended."""
    note = f"centring loop: {loop.describe()}"
    if stuck:
        note += f"; the detector's comparator decided {stuck} on every word of its characterisation"
    elif gain < 0:
        note += f"; the detector gain is {gain:.4g} mV/ps, so each step moves the code away from the lock"
    return [note, f"settle_words = {loop.figure()}", f"settled = {int(loop.settled)}"]


def figure_lines(values):
    """The block figures of the parameter file in FIGURES' order, then the detector comparator's single steps."""
    lines = []
    for name in FIGURES:
        if name not in values:
            continue
        if values[name] is None:
            lines.append(f"{name} not measured")
            continue
        lines.append(f"{name} = {values[name]:.4g}")
    if "pd_trim_steps_mv" in values:
        steps = values["pd_trim_steps_mv"]
        if sorted(steps) != sorted(characterise.FINE_STEPS):
            raise characterise.CharacterisationError(f"pd_trim_steps_mv names {', '.join(steps)}, not "
                                                     f"{', '.join(characterise.FINE_STEPS)}")
        lines += [f"pd_trim_step_{kind}_mv = {float(steps[kind]):.4g}" for kind in characterise.FINE_STEPS]
    return lines


def main():
    env = characterise.environment()
    folder = Path(env["SIGNOFF_DIR"])
    channel_dir = folder / "channel"
    subprocess.run([sys.executable, "-m", "model.channel", "--out", str(channel_dir)],
                   cwd=characterise.ROOT, check=True)
    values, cpu = characterise.characterise(env, folder, channel_dir / "channel.spice", decks_for(os.environ))
    characterise.write_parameters(folder / "blocks.json", values)
    characterise.require_keys(values, "model")

    logic = settle.logic_parameters()
    loop = settle.worst_run(values, logic)

    ui = values["ui_ps"] * 1e-12
    steps = response.edge_responses(values["dq_input_cap_ff"] * 1e-15)
    found = eye.statistical_eye(response.pulse_responses(steps, ui), ui, values["duty_error_ps"] * 1e-12,
                                values["input_noise_mv_rms"] * 1e-3, vref_offset=values["vdd"] / 2 - 0.6)

    print(f"eye_height_mv = {found['height'] * 1e3:.1f}")
    print(f"eye_width_ps = {found['width'] * 1e12:.1f}")
    print(f"eye_aggressor_shift_ps = {found['aggressor_shift'] * 1e12:.1f}")
    for line in settle_lines(loop, values["pd_gain_mv_per_ps"], values.get("pd_stuck_decision")):
        print(line)
    print(f"ctr_code_limit = {values['ctr_code_limit']}")
    for line in figure_lines(values):
        print(line)
    for line in characterise.count_lines(folder, cpu):
        print(line)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_characterisation_s = {sum(cpu.values()):.1f}")
    print(f"cpu_s = {spice.process_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (characterise.CharacterisationError, OSError, ValueError, subprocess.CalledProcessError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
