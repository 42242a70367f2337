import functools
import json
from pathlib import Path

import numpy as np

from model import channel, response

RLGC_NAME = "channel_rlgc.toml"
STEP = 1e-12


class AgreementError(ValueError):
    pass


@functools.lru_cache(maxsize=4)
def _responses(rlgc_path, input_cap):
    return response.edge_responses(input_cap, channel.load(rlgc_path))


def edge_delay(responses):
    """Time from the start of a DQ ramp to half its final value at the receiver, less half the ramp."""
    t, steps = responses
    dq = steps[:, response.LINES.index("DQ")]
    index = int(np.argmax(dq >= dq[-1] / 2))
    if index == 0:
        raise AgreementError("the DQ edge response never reaches half its final value")
    return t[index] - response.EDGE / 0.8 / 2


def eye(t, v, vref, centres, labels, ui, step=STEP):
    """Eye height (V) and width (s) of v - vref, folded on the given UI centres.

    Height is the largest gap between the lowest one and the highest zero at any
    offset from the centres. Width is the longest run of offsets at which every one
    lies above vref and every zero below it.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    vref = np.broadcast_to(np.asarray(vref, float), t.shape)
    centres = np.asarray(centres, float)
    labels = np.asarray(labels)
    if t.ndim != 1 or t.size < 2 or v.shape != t.shape or np.any(np.diff(t) <= 0):
        raise AgreementError("waveform and time must be equal 1-d arrays, time increasing")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(vref))):
        raise AgreementError("waveform holds values that are not finite")
    if centres.shape != labels.shape or centres.size == 0:
        raise AgreementError("one label a centre, and at least one centre")
    ones, zeros = labels == 1, labels == 0
    if not np.all(ones | zeros) or not ones.any() or not zeros.any():
        raise AgreementError("the bits must hold both ones and zeros and nothing else")
    offsets = np.arange(-ui / 2, ui / 2 + step / 2, step)
    times = centres[:, None] + offsets[None, :]
    if times.min() < t[0] or times.max() > t[-1]:
        raise AgreementError("the bits' UIs reach outside the waveform")

    difference = np.interp(times, t, v) - np.interp(times, t, vref)
    lowest_one = difference[ones].min(axis=0)
    highest_zero = difference[zeros].max(axis=0)
    height = float((lowest_one - highest_zero).max())

    open_ = (lowest_one > 0) & (highest_zero < 0)
    longest = run = 0
    for flag in open_:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return height, longest * step


def _load_params(params):
    if isinstance(params, (str, Path)):
        params = json.loads(Path(params).read_text())
    try:
        cap = float(params["dq_input_cap_ff"]) * 1e-15
        vdd = float(params["vdd"])
    except (KeyError, TypeError, ValueError) as error:
        raise AgreementError(f"parameter file lacks a usable dq_input_cap_ff or vdd ({error})") from None
    if not (0 <= cap < 1e-12 and 0.5 < vdd < 2):
        raise AgreementError("dq_input_cap_ff or vdd out of range")
    return cap, vdd


def compare(time_s, v_sampler_in, v_ref, dq_levels, aggressor_levels, ui_s, t_first_s, params, channel_dir,
            sample_times_s):
    """Eye of the model's noiseless channel response against the lane's, over the same bits."""
    cap, vdd = _load_params(params)
    rlgc_path = Path(channel_dir) / RLGC_NAME
    if not rlgc_path.is_file():
        raise AgreementError(f"no {RLGC_NAME} in {channel_dir}")
    if len(aggressor_levels) != 2:
        raise AgreementError("two aggressor patterns are needed")
    dq_levels = np.asarray(dq_levels)
    levels = {"DQ": dq_levels, "A1": np.asarray(aggressor_levels[0]), "A2": np.asarray(aggressor_levels[1])}
    if any(pattern.shape != dq_levels.shape for pattern in levels.values()):
        raise AgreementError("the aggressor patterns must be as long as the DQ pattern")
    if ui_s <= 0:
        raise AgreementError("ui_s must be positive")

    responses = _responses(str(rlgc_path), cap)
    delay = edge_delay(responses)

    # the slot whose eye centre at the receiver lies nearest each sampling instant
    sample_times = np.atleast_1d(np.asarray(sample_times_s, float))
    slots = np.rint((sample_times - t_first_s - delay) / ui_s - 0.5).astype(int)
    if sample_times.size == 0 or slots.min() < 0 or slots.max() >= dq_levels.size:
        raise AgreementError("sampling instants outside the DQ pattern")
    slots = np.unique(slots)
    centres = t_first_s + (slots + 0.5) * ui_s + delay
    labels = dq_levels[slots]

    time_s = np.asarray(time_s, float)
    lane_height, lane_width = eye(time_s, v_sampler_in, v_ref, centres, labels, ui_s)

    offsets = np.arange(-ui_s / 2, ui_s / 2 + STEP / 2, STEP)
    model_t = np.unique((centres[:, None] + offsets[None, :]).ravel())
    model_v = response.waveform(model_t, levels, ui_s, t_first_s, responses)
    model_height, model_width = eye(model_t, model_v, vdd / 2, centres, labels, ui_s)

    if lane_height <= 0 or lane_width <= 0:
        raise AgreementError(f"the lane's eye is closed ({lane_height * 1e3:.1f} mV, {lane_width * 1e12:.1f} ps)")
    height_error = abs(model_height - lane_height) / lane_height
    width_error = abs(model_width - lane_width) / lane_width
    return {
        "model_height_mv": model_height * 1e3,
        "model_width_ps": model_width * 1e12,
        "lane_height_mv": lane_height * 1e3,
        "lane_width_ps": lane_width * 1e12,
        "error_pct": 100 * max(height_error, width_error),
        "bits": int(slots.size),
    }
