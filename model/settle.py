import re
from pathlib import Path

import numpy as np

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "rdphy_pkg.sv"
NAMES = ("THRESH_RESET", "MIN_TRANS_RESET", "WORD_UI", "ADMIT_FIRST", "ADMIT_LAST")
START_UI = 0.4
DENSITY = 0.1
WORD_LIMIT = 20000
SEEDS = 20


def logic_parameters(path=PACKAGE):
    """The filter and word settings from the logic package, one `localparam int NAME = VALUE;` each."""
    text = Path(path).read_text()
    found = {}
    for name in NAMES:
        matches = re.findall(rf"^\s*localparam\s+int\s+{name}\s*=\s*(-?\d+)\s*;", text, re.MULTILINE)
        if len(matches) != 1:
            raise ValueError(f"{path}: expected one localparam int {name}, found {len(matches)}")
        found[name] = int(matches[0])
    if not 0 <= found["ADMIT_FIRST"] <= found["ADMIT_LAST"] < found["WORD_UI"]:
        raise ValueError(f"{path}: admit window {found['ADMIT_FIRST']}..{found['ADMIT_LAST']} outside the word")
    if found["THRESH_RESET"] < 1 or found["MIN_TRANS_RESET"] < 0:
        raise ValueError(f"{path}: THRESH_RESET must be at least 1 and MIN_TRANS_RESET not negative")
    return found


def step_at(table, code):
    """Centring step in ps between code and code + 1, from the coarse table."""
    codes, delays = np.asarray(table["codes"], float), np.asarray(table["delay_ps"], float)
    if codes[0] != 0 or codes[-1] != 255 or np.any(np.diff(codes) <= 0) or codes.size != delays.size:
        raise ValueError("ctr_delay table must run from code 0 to 255 in ascending codes")
    step = float(np.interp(code + 1, codes, delays) - np.interp(code, codes, delays))
    if step <= 0:
        raise ValueError(f"centring delay is not monotonic at code {code}")
    return step


def settle(params, logic, density=DENSITY, start_ui=START_UI, seed=1, noise_mv=None, start_code=128,
           word_limit=WORD_LIMIT):
    """Words until the centring phase first lies within one step of the lock point.

    Each word draws its admitted transitions from the data, the comparator decides
    sign(n*G*phase + residual + noise), the filter counts decisions of words with at
    least MIN_TRANS transitions and steps the code by one at +-THRESH, then clears.
    A positive phase is a late strobe, and a late decision lowers the code.
    Returns the word count, or None when the loop has not settled within word_limit.
    """
    rng = np.random.default_rng(seed)
    gain = float(params["pd_gain_mv_per_ps"])
    residual = float(params["pd_residual_mv"])
    sigma = float(params["input_noise_mv_rms"]) if noise_mv is None else noise_mv
    if gain <= 0:
        raise ValueError("detector gain must be positive")
    admitted = logic["ADMIT_LAST"] - logic["ADMIT_FIRST"] + 1
    threshold, min_trans = logic["THRESH_RESET"], logic["MIN_TRANS_RESET"]
    ui_ps = float(params["ui_ps"])
    table = params["ctr_delay"]

    # the loop balances where a one-transition word's decision is even
    lock = -residual / gain
    code = start_code
    phase = start_ui * ui_ps + lock
    count = 0
    for word in range(1, word_limit + 1):
        n = rng.binomial(admitted, density)
        if n >= max(min_trans, 1):
            late = n * gain * phase + residual + rng.normal(0.0, sigma) > 0
            count += 1 if late else -1
            if abs(count) >= threshold:
                if count > 0:
                    code -= 1
                    phase -= step_at(table, code)
                else:
                    phase += step_at(table, code)
                    code += 1
                count = 0
                if not 0 <= code <= 255:
                    raise ValueError("the centring code ran off its range")
        if abs(phase - lock) <= step_at(table, min(code, 254)):
            return word
    return None


def worst_settle(params, logic, seeds=SEEDS, **options):
    """Largest settling count over fixed seeds; None if any run did not settle."""
    results = [settle(params, logic, seed=seed, **options) for seed in range(1, seeds + 1)]
    return None if any(r is None for r in results) else max(results)
