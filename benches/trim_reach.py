#!/usr/bin/env python3
"""Trim reach of the data sampler against its untrimmed offset spread, at the corner that signoff gives.

Two ngspice runs:
- reach: three rx_bit instances as the lane places them (DQ through the 40 ohm driver and the 150 fF pad,
  VREF from rx_vref, CLK from the bit's dsk_delay at code 16, the deserialiser as its load), their even
  samplers at trim codes 0, 16 and 31; each trip point is bisected on the static DQ level;
- spread: COPIES samplers with the kit's mismatch models, each on a clock stand-in that carries what one
  sampler's clock carries in the lane; each trip point at code 16 is bisected, then the logic's offset
  search runs on each copy under CAL, one read standing for a code's decisions.

The cover margin is the trim's reach either side of code 16, less the samples' mean and three times the
upper bound of their sigma; the run's own search counts the copies that end one-sided at a range end.
A transient whose time step falls too small is run once more with a 10 ps largest step, and the bench
prints how many were (retried_transients); one that stops again fails the bench.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import stats

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import characterise, spice  # noqa: E402
from tb import offset_search  # noqa: E402

COPIES = 30
CODES = (0, 16, 31)
MID_CODE = 16
LAST_CODE = 31
# one-sided confidence of the sigma's upper bound
CONFIDENCE = 0.95
# bisection: the reach copies over +-REACH_WINDOW, the spread copies over +-SPREAD_WINDOW
REACH_WINDOW = 0.256
REACH_TRIES = 10
SPREAD_WINDOW = 0.064
SPREAD_TRIES = 8
# the second evaluation is read just before the third clock edge, so a slow decision at a cold,
# low-supply corner has a whole period to reach Q
PERIOD = 1250e-12

RECORD = re.compile(r"^trim search (\S+) (\S+) (\S+)\s*$")
TRIP = re.compile(r"^trip (\S+) (\S+)\s*$")
FINAL = re.compile(r"^trim code (\S+) (\S+)\s*$")
UNDECIDED = re.compile(r"^undecided (\S+)\s*$")
LAST_EDGE = re.compile(r"^last edge (\S+)\s*$")
ITERATIONS = re.compile(r"^Total iterations\s*=\s*(\d+)", re.MULTILINE)
RETRIED = re.compile(r"^transient retried at (\S+)\s*$")
# a transient that stops short with its time step too small is run once more with this largest step
RETRY_STEP = 10e-12


class BenchError(RuntimeError):
    pass


# figures

def whole(text):
    """A count or code that ngspice printed, which must be a whole number."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"'{text}' is not a number") from None
    if not math.isfinite(value) or value != int(value):
        raise BenchError(f"'{text}' is not a whole number")
    return int(value)


def sigma_upper(sigma, samples, confidence=CONFIDENCE):
    """One-sided upper confidence bound of a normal population's sigma from a sample's sigma."""
    if samples < 3 or not sigma >= 0 or not 0 < confidence < 1:
        raise BenchError(f"sigma {sigma} of {samples} samples at confidence {confidence}")
    dof = samples - 1
    return sigma * math.sqrt(dof / stats.chi2.ppf(1 - confidence, dof))


def reach(trips, resolution):
    """Reach below and above code 16 from the trip points at codes 0, 16 and 31, each known to
    +-resolution/2; returns (low, high, resolution of each)."""
    if set(trips) != set(CODES) or not all(np.isfinite(list(trips.values()))):
        raise BenchError(f"trip points at codes {sorted(trips)}, {CODES} expected")
    low = trips[MID_CODE] - trips[0]
    high = trips[LAST_CODE] - trips[MID_CODE]
    if low <= 0 or high <= 0:
        raise BenchError(f"the trip point does not rise with code: {low:.1f} mV below and {high:.1f} mV above code 16")
    return low, high, resolution


def cover_margin(low, high, mean, sigma_up, resolution):
    """The least of the two sides' reach beyond the samples' mean and three upper sigmas, with the
    reach's and the mean's resolution taken off. A sample at code 16 with trip x is trimmed where
    -high <= x <= low."""
    if not all(np.isfinite([low, high, mean, sigma_up, resolution])) or sigma_up < 0 or resolution < 0:
        raise BenchError("cover margin of non-finite or negative figures")
    below = low - (mean + 3 * sigma_up)
    above = high - (3 * sigma_up - mean)
    return min(below, above) - resolution


def replay(records, codes_found):
    """Each copy's search through the logic's emulation; the deck's codes must agree. Returns the
    count of copies that end one-sided at a range end."""
    if not records:
        raise BenchError("no search records")
    by_copy = {}
    for copy, code, high in records:
        by_copy.setdefault(copy, []).append((code, high))
    if sorted(by_copy) != sorted(codes_found) or len(by_copy) != COPIES:
        raise BenchError(f"search records for {len(by_copy)} copies and codes for {len(codes_found)}, {COPIES} expected")
    ends = 0
    for copy, history in by_copy.items():
        steps = iter(history)
        state = offset_search.Search(invert=offset_search.TRIM_INVERT, decisions=1)
        while not state.done:
            try:
                code, high = next(steps)
            except StopIteration:
                raise BenchError(f"copy {copy}: the deck's search stopped before the logic's") from None
            if code != state.code:
                raise BenchError(f"copy {copy}: the deck read code {code} where the logic reads {state.code}")
            state.record(high)
        if next(steps, None) is not None:
            raise BenchError(f"copy {copy}: the deck's search ran past the logic's")
        if state.code != codes_found[copy]:
            raise BenchError(f"copy {copy}: the deck ends at code {codes_found[copy]}, the logic at {state.code}")
        ends += int(state.fail)
    return ends


def parse_trips(log, count):
    """Trip points (mV) by copy and the count of undecided reads from a run's log."""
    lines = log.splitlines()
    trips = {whole(m.group(1)): float(m.group(2)) for m in map(TRIP.match, lines) if m}
    undecided = [whole(m.group(1)) for m in map(UNDECIDED.match, lines) if m]
    if sorted(trips) != list(range(count)) or len(undecided) != 1:
        raise BenchError(f"{len(trips)} trip points and {len(undecided)} undecided counts, {count} and 1 expected")
    if not all(math.isfinite(value) for value in trips.values()):
        raise BenchError("a trip point is not finite")
    return trips, undecided[0]


def parse_search(log):
    lines = log.splitlines()
    records = [tuple(whole(v) for v in m.groups()) for m in map(RECORD.match, lines) if m]
    final = {whole(m.group(1)): whole(m.group(2)) for m in map(FINAL.match, lines) if m}
    return records, final


# decks

def tran_lines(stop):
    """A transient to stop, run again once with a largest step of RETRY_STEP where the first stops
    short (time step too small), which it prints; the log check counts the two."""
    stop_ps = stop * 1e12
    return [f"tran 50p {stop_ps:.0f}p", "let tend = time[length(time) - 1]",
            f"if tend lt {stop_ps - 10:.0f}p", 'echo "transient retried at $&tend"', "setplot const", "destroy all",
            f"tran 50p {stop_ps:.0f}p 0 {RETRY_STEP * 1e12:.0f}p", "end"]


def bisection_control(sources, window, tries, nodes, stop, tag, read_span=100e-12, edge=None):
    """Control lines that bisect each source's offset from vmid at once; a high read moves the
    offset down. Each read is Q's mean over read_span before the run's stop, or with edge before that
    node's last rising edge, which is printed. Prints 'tag k offset_mv' for each source."""
    n = len(sources)
    lines = [f"let lo = vector({n}) * 0 - {window}", f"let hi = vector({n}) * 0 + {window}",
             "let tries = 0", f"while tries lt {tries}", "let mid = (lo + hi) / 2"]
    for k, source in enumerate(sources):
        lines += [f"let level = vmid + mid[{k}]", f"alter {source} dc = $&level"]
    lines += tran_lines(stop)
    if edge:
        lines += [f"meas tran tlast when v({edge})=half rise=last", 'echo "last edge $&tlast"',
                  f"let tfrom = tlast - {read_span * 1e12:.0f}p", "let tto = tlast"]
    else:
        lines += [f"let tfrom = {(stop - read_span) * 1e12:.0f}p", f"let tto = {stop * 1e12:.0f}p"]
    for k, node in enumerate(nodes):
        lines += [f"meas tran r{k} avg v({node}) from=$&tfrom to=$&tto", f'set d{k} = "$&r{k}"']
    lines += ["setplot const", "destroy all", f"let reads = vector({n})"]
    lines += [f"let reads[{k}] = $d{k}" for k in range(n)]
    lines += ["let undecided = undecided + mean((reads gt 0.2 * supply) & (reads lt 0.8 * supply)) * length(reads)",
              "let high_read = reads gt vmid", "let hi = high_read * mid + (1 - high_read) * hi",
              "let lo = high_read * lo + (1 - high_read) * mid", "let tries = tries + 1", "end",
              "let found = (lo + hi) / 2 * 1000", "let k = 0", f"while k lt {n}", "let v = found[k]",
              f'echo "{tag} $&k $&v"', "let k = k + 1", "end"]
    return lines


def header_lines(env, header):
    return [f".include {header}", f".include {env['SIGNOFF_NETLIST']}", f".include {characterise.kit_cells()}"]


def reach_deck(env):
    lines = ["* trim_reach: trip points of the even sampler in rx_bit at codes 0, 16 and 31",
             *header_lines(env, env["SIGNOFF_HEADER"]), f".include {ROOT / 'lane' / 'rx_bit.spice'}",
             "vdd vdd 0 {vdd}", "vlow low 0 0", "vhigh high 0 {vdd}",
             "xref vdd 0 vref vrefpd rx_vref",
             "* strobe from a stand-in for the centring delay's output, 100 ohm and 40 ps edges into an inv_4",
             f"vstb stbsrc 0 pulse({{vdd}} 0 10p 40p 40p {PERIOD / 2 * 1e12 - 40:.0f}p {PERIOD * 1e12:.0f}p)",
             "rstb stbsrc stbin 100", "xstb stb stbin vdd 0 sg13g2_inv_4"]
    for code in CODES:
        bits = " ".join("high" if (code >> b) & 1 else "low" for b in range(5))
        lines += [f"* even sampler at code {code}, the odd one at 16; deskew at 16, deserialiser released",
                  f"vdq{code} dqsrc{code} 0 0.6", f"rdq{code} dqsrc{code} dq{code} 40", f"cdq{code} dq{code} 0 150f",
                  f"xbit{code} vdd 0 dq{code} vref stb low low low low high low {bits} low low low low high"
                  f" high q0_{code} q1_{code} q2_{code} q3_{code} q4_{code} q5_{code} q6_{code} q7_{code} rclk{code} clk{code} rx_bit"]
    # the third clock edge comes within three periods, and the read ends at the last one
    lines += [".control", "set num_threads=1", "option noopiter", "op", "let vref_op = v(vref)",
              'set vref_text = "$&vref_op"', "setplot const", "destroy all", "let supply = @vdd[dc]",
              "let half = supply / 2", "let vmid = $vref_text", "let undecided = 0"]
    lines += bisection_control([f"vdq{c}" for c in CODES], REACH_WINDOW, REACH_TRIES,
                               [f"xbit{c}.even" for c in CODES], 3 * PERIOD + 50e-12, "trip", edge="clk16")
    lines += ['echo "undecided $&undecided"', "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spread_deck(env, header):
    lines = ["* trim_reach: untrimmed offsets of mismatched samplers and the logic's search under CAL",
             *header_lines(env, header), ".param vref={vdd/2}", "vdd vdd 0 {vdd}", "vlow low 0 0",
             "* VREF stand-in with the ladder's impedance and decoupling",
             "vinn refsrc 0 {vref}", "rref refsrc inn 1k", "cref inn 0 20p", "vcal cal 0 0",
             f"vclk clksrc 0 pulse({{vdd}} 0 10p 40p 40p {PERIOD / 2 * 1e12 - 40:.0f}p {PERIOD * 1e12:.0f}p)"]
    for k in range(COPIES):
        bits = " ".join(f"t{k}_{b}" for b in range(5))
        lines += [f"* copy {k}: its own clock driver with the deserialiser's clock buffer and 10 fF of wire",
                  f"rclk{k} clksrc clkin{k} 100", f"xdrv{k} clk{k} clkin{k} vdd 0 sg13g2_inv_4",
                  f"xld{k} ld{k} clk{k} vdd 0 sg13g2_buf_2", f"cw{k} clk{k} 0 10f",
                  f"vp{k} src{k} 0 {{vref}}", f"rp{k} src{k} p{k} 40", f"cp{k} p{k} 0 150f",
                  *[f"vt{k}_{b} t{k}_{b} 0 {{vdd * {1 if b == 4 else 0}}}" for b in range(5)],
                  f"xs{k} vdd 0 p{k} inn clk{k} cal vdd vdd {bits} q{k} qb{k} sampler",
                  f"cq{k} q{k} 0 8f", f"cqb{k} qb{k} 0 8f"]
    # the stand-in's third clock edge comes at two periods, just after the read
    read_to = 2 * PERIOD
    lines += [".control", "set num_threads=1", "option noopiter", "let supply = @vdd[dc]", "let vmid = supply / 2",
              "let undecided = 0"]
    lines += bisection_control([f"vp{k}" for k in range(COPIES)], SPREAD_WINDOW, SPREAD_TRIES,
                               [f"q{k}" for k in range(COPIES)], read_to, "trip")
    # the logic's search under CAL, every copy in step: successive approximation from 16, then the
    # centre and its neighbour; a low decision asks for a lower code (TRIM_INVERT clear)
    lines += ["alter vcal dc = $&supply", f"let code = vector({COPIES}) * 0 + {MID_CODE}", "let step = 0",
              "let bit = 16", "let moved = 0 * code", "let downward = 0 * code", "while step lt 7"]
    for k in range(COPIES):
        for b in range(5):
            lines += [f"let level = supply * (floor(code[{k}] / {1 << b}) % 2)", f"alter vt{k}_{b} dc = $&level"]
    lines += tran_lines(read_to)
    for k in range(COPIES):
        lines += [f"meas tran r{k} avg v(q{k}) from={(read_to - 100e-12) * 1e12:.0f}p to={read_to * 1e12:.0f}p",
                  f'set d{k} = "$&r{k}"']
    lines += ["setplot const", "destroy all", f"let reads = vector({COPIES})"]
    lines += [f"let reads[{k}] = $d{k}" for k in range(COPIES)]
    lines += ["let undecided = undecided + mean((reads gt 0.2 * supply) & (reads lt 0.8 * supply)) * length(reads)",
              "let high = reads gt vmid", "let k = 0", f"while k lt {COPIES}", "let c = code[k]", "let h = high[k]",
              'echo "trim search $&k $&c $&h"', "let k = k + 1", "end",
              "let lower = 1 - high",
              "if step lt 5",
              "  let code = code - bit * lower",
              "  if bit gt 1",
              "    let code = code + bit / 2",
              "  end",
              "  let bit = bit / 2",
              "end",
              "if step eq 5",
              f"  let moved = lower * (code gt 0) + (1 - lower) * (code lt {LAST_CODE})",
              "  let downward = lower",
              "  let code = code + moved * (1 - 2 * lower)",
              "end",
              "* a single read lies no nearer balance at the neighbour than at the centre, so the centre is kept",
              "if step eq 6",
              "  let code = code - moved * (1 - 2 * downward)",
              "end",
              "let step = step + 1", "end",
              "let k = 0", f"while k lt {COPIES}", "let c = code[k]", 'echo "trim code $&k $&c"', "let k = k + 1", "end",
              'echo "undecided $&undecided"', "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(log, code, folder):
    """ngspice's failures, less one stopped transient and its abort for each that was run again.

    Returns the count of transients run again; any other failure, a retry without its stopped
    transient, or a retried one that stopped again raises."""
    retried = sum(1 for line in log.splitlines() if RETRIED.match(line))
    if not retried:
        spice.check(log, code, folder, BenchError)
        return 0
    found = spice.failures(log)
    stopped = [line for line in found if "timestep too small" in line.lower()]
    aborted = [line for line in found if "simulation(s) aborted" in line and line not in stopped]
    other = [line for line in found if line not in stopped and line not in aborted]
    if code != 0 or other or len(stopped) != retried or len(aborted) != retried:
        raise BenchError(f"ngspice failed in {folder} (exit {code}) with {retried} transients run again: "
                         + "; ".join(found[:5]))
    return retried


def run(folder, text, name):
    log, code, spent = spice.run(folder, text, name)
    retried = check_log(log, code, folder)
    return log, spent, retried


def iterations_of(log):
    found = ITERATIONS.findall(log)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of total iterations in a run's log, one expected")
    return int(found[0])


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + " ".join(missing))
    env = {name: os.environ[name] for name in names}
    folder = Path(env["SIGNOFF_DIR"])

    text = reach_deck(env)
    log, cpu_reach, retried_reach = run(folder / "reach", text, "reach")
    found, undecided_reach = parse_trips(log, len(CODES))
    trips = {CODES[k]: value for k, value in found.items()}
    edges = [float(m.group(1)) for m in map(LAST_EDGE.match, log.splitlines()) if m]
    if len(edges) != REACH_TRIES or min(edges) < 2 * PERIOD:
        raise BenchError(f"the reach run's last clock edges {edges}: each read needs a second evaluation before it")
    resolution = 2 * REACH_WINDOW * 1e3 / 2 ** REACH_TRIES
    low, high, reach_res = reach(trips, resolution)
    for code in CODES:
        if abs(trips[code]) > REACH_WINDOW * 1e3 - resolution:
            raise BenchError(f"trip point at code {code} at the edge of the +-{REACH_WINDOW * 1e3:g} mV search")
        print(f"trip_code{code}_mv = {trips[code]:.2f}")
    print(f"reach_low_mv = {low:.2f}")
    print(f"reach_high_mv = {high:.2f}")
    print(f"reach_resolution_mv = {reach_res:.2f}")
    iterations = iterations_of(log)

    header = characterise.mismatch_header(env, folder / "spread")
    text = spread_deck(env, header)
    log, cpu_spread, retried_spread = run(folder / "spread", text, "spread")
    offsets, undecided = parse_trips(log, COPIES)
    records, final = parse_search(log)
    values = np.array([offsets[k] for k in range(COPIES)])
    spread_res = 2 * SPREAD_WINDOW * 1e3 / 2 ** SPREAD_TRIES
    if np.any(np.abs(values) > SPREAD_WINDOW * 1e3 - spread_res):
        raise BenchError(f"an untrimmed offset at the edge of the +-{SPREAD_WINDOW * 1e3:g} mV search")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    upper = sigma_upper(sigma, COPIES)
    ends = replay(records, final)
    # the reach's ends are each known to half a bracket, and so is the mean
    margin = cover_margin(low, high, mean, upper, reach_res + spread_res / 2)
    print(f"samples = {COPIES}")
    print(f"offset_mean_mv = {mean:.2f}")
    print(f"offset_sigma_mv = {sigma:.2f}")
    print(f"offset_sigma_upper_mv = {upper:.2f}")
    print(f"reach_sigmas = {min(low - mean, high + mean) / upper:.2f}")
    print(f"cover_margin_mv = {margin:.2f}")
    print(f"range_end = {ends}")
    print(f"codes found: {' '.join(str(final[k]) for k in range(COPIES))}")
    print(f"undecided_reads = {undecided + undecided_reach}")
    print(f"retried_transients = {retried_reach + retried_spread}")
    print(f"iterations = {iterations + iterations_of(log)}")
    print(f"cpu_s = {cpu_reach + cpu_spread:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, characterise.CharacterisationError) as problem:
        print(f"trim_reach failed: {problem}", file=sys.stderr)
        sys.exit(1)
