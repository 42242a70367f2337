import argparse
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls
from skrf.vectorFitting import VectorFitting

RLGC_FILE = Path(__file__).with_name("channel_rlgc.toml")
GROUP_LINES = {"dq": ("A1", "DQ", "A2"), "strobe": ("ST", "SC")}
MATRICES = ("r_dc", "r_skin", "inductance", "capacitance")

SECTIONS = 20
FIT_BAND = np.geomspace(10e6, 10e9, 61)
SKIN_CORNERS = np.geomspace(5e6, 20e9, 6)
DIELECTRIC_CORNERS = np.geomspace(3e6, 30e9, 5)


class ChannelFileError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    lines: tuple
    r_dc: np.ndarray
    r_skin: np.ndarray
    inductance: np.ndarray
    capacitance: np.ndarray
    loss_tangent: float

    def line(self, name):
        """The one line `name` with its neighbours left out."""
        k = self.lines.index(name)
        pick = np.ix_([k], [k])
        return Group((name,), *(getattr(self, m)[pick] for m in MATRICES), self.loss_tangent)


@dataclass(frozen=True)
class Channel:
    length: float
    pad_capacitance: float
    groups: dict


def load(path=RLGC_FILE):
    """Read the per-metre RLGC file into a Channel."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ChannelFileError(f"{path}: RLGC file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ChannelFileError(f"{path}: not valid TOML ({error})") from None

    def number(table, key, where):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise ChannelFileError(f"{path}: {where}{key} must be a number >= 0, got {value!r}")
        return float(value)

    def matrix(table, key, where, size):
        try:
            value = np.array(table[key], dtype=float)
        except KeyError:
            raise ChannelFileError(f"{path}: {where}{key} is missing") from None
        except (TypeError, ValueError):
            raise ChannelFileError(f"{path}: {where}{key} is not a matrix of numbers") from None
        if value.shape != (size, size) or not np.all(np.isfinite(value)):
            raise ChannelFileError(f"{path}: {where}{key} must be a finite {size}x{size} matrix")
        if not np.allclose(value, value.T, rtol=0, atol=1e-9 * np.abs(value).max()):
            raise ChannelFileError(f"{path}: {where}{key} is not symmetric")
        return value

    length = number(data, "length", "")
    pad = number(data, "pad_capacitance", "")
    if length == 0:
        raise ChannelFileError(f"{path}: length must be above zero")

    groups = {}
    for name, lines in GROUP_LINES.items():
        table = data.get(name)
        if not isinstance(table, dict):
            raise ChannelFileError(f"{path}: table [{name}] is missing")
        where = f"[{name}] "
        if tuple(table.get("lines", ())) != lines:
            raise ChannelFileError(f"{path}: {where}lines must be {list(lines)}")
        r_dc, r_skin, inductance, capacitance = (matrix(table, m, where, len(lines)) for m in MATRICES)
        for key, value in (("r_dc", r_dc), ("r_skin", r_skin)):
            if np.any(value != np.diag(np.diag(value))) or np.any(np.diag(value) < 0):
                raise ChannelFileError(f"{path}: {where}{key} must be diagonal and >= 0 (ideal return)")
        for key, value in (("inductance", inductance), ("capacitance", capacitance)):
            if np.linalg.eigvalsh(value).min() <= 0:
                raise ChannelFileError(f"{path}: {where}{key} is not positive definite")
        if np.any(capacitance - np.diag(np.diag(capacitance)) > 0):
            raise ChannelFileError(f"{path}: {where}capacitance mutual terms must be <= 0 (maxwell matrix)")
        tan_d = number(table, "loss_tangent", where)
        groups[name] = Group(lines, r_dc, r_skin, inductance, capacitance, tan_d)

    return Channel(length, pad, groups)


def series_impedance(group, f):
    """Z(f) per metre, shape (len(f), n, n)."""
    f = np.asarray(f, dtype=float)[:, None, None]
    return group.r_dc + group.r_skin * np.sqrt(f) * (1 + 1j) + 2j * np.pi * f * group.inductance


def shunt_admittance(group, f):
    """Y(f) per metre, shape (len(f), n, n)."""
    f = np.asarray(f, dtype=float)[:, None, None]
    return 2 * np.pi * f * group.capacitance * (group.loss_tangent + 1j)


def admittance_matrix(group, length, f):
    """Port Y matrix of the line, far ports first, shape (len(f), 2n, 2n).

    The chain matrix expm(length*[[0, Z], [Y, 0]]) is [[A, B], [C, D]] with
    A = cosh(length*sqrt(ZY)), B = length*Z*S(YZ), C = length*Y*S(ZY), D = A^T
    and S(x) = sinh(length*sqrt(x))/(length*sqrt(x)), taken on the modes of ZY.
    """
    z = series_impedance(group, f)
    y = shunt_admittance(group, f)
    squared, modes = np.linalg.eig(z @ y)
    x = length * np.sqrt(squared)
    sinhc = np.sinh(x) / np.where(x == 0, 1, x)
    sinhc[x == 0] = 1

    def of_zy(values):
        return modes * values[:, None, :] @ np.linalg.inv(modes)

    a = of_zy(np.cosh(x))
    b = length * z @ of_zy(sinhc).transpose(0, 2, 1)
    c = length * y @ of_zy(sinhc)
    d = a.transpose(0, 2, 1)

    b_inv = np.linalg.inv(b)
    return np.block([[d @ b_inv, c - d @ b_inv @ a], [-b_inv, b_inv @ a]])


def network(channel, group, f, z0=50.0, pads=True):
    """Exact S-parameters of a group (a Group or its name) as a skrf Network.

    Ports are the far ends (driver side) then the near ends, named like DQF and
    DQN. z0 is one impedance or one per port.
    """
    if isinstance(group, str):
        group = channel.groups[group]
    f = np.asarray(f, dtype=float)
    ports = 2 * len(group.lines)
    y = admittance_matrix(group, channel.length, f)
    if pads:
        y = y + 2j * np.pi * f[:, None, None] * channel.pad_capacitance * np.eye(ports)
    z0 = np.broadcast_to(np.asarray(z0, dtype=float), (ports,))
    result = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=skrf.network.y2s(y, z0), z0=z0)
    result.port_names = [line + end for end in "FN" for line in group.lines]
    return result


def fft_frequencies(dt, duration):
    """Frequency grid of a real FFT with time step dt over duration."""
    points = int(round(duration / dt))
    return np.arange(points // 2 + 1) / (points * dt)


def pulse_response(net, source, load, ui, edge_10_90):
    """Voltage at port `load` for a 1 V pulse behind port `source`, by FFT.

    The source's open-circuit voltage is a trapezoid that starts to rise at
    t = 0, is ui wide at half height and has linear edges of edge_10_90/0.8.
    Both ports see their own z0, so the transfer is S*sqrt(z_load/z_source)/2.
    The network must be sampled on fft_frequencies.
    """
    f = net.f
    df = f[1] - f[0]
    if f[0] != 0 or not np.allclose(np.diff(f), df, rtol=1e-9, atol=0):
        raise ValueError("pulse_response needs a uniform frequency grid from 0 Hz")
    i, j = net.port_names.index(load), net.port_names.index(source)
    z0 = net.z0.real
    transfer = net.s[:, i, j] * np.sqrt(z0[:, i] / z0[:, j]) / 2

    ramp = edge_10_90 / 0.8
    spectrum = ui * np.sinc(f * ui) * np.sinc(f * ramp) * np.exp(-1j * np.pi * f * (ui + ramp))
    points = 2 * (len(f) - 1)
    dt = 1 / (points * df)
    return np.arange(points) * dt, np.fft.irfft(transfer * spectrum, points) / dt


def delay(channel, group):
    """Delay of the fastest mode, which every far-to-near response follows."""
    if isinstance(group, str):
        group = channel.groups[group]
    modes = np.linalg.eigvals(group.inductance @ group.capacitance).real
    return channel.length * np.sqrt(modes.min())


def vector_fit(net, line_delay, poles_real=2, poles_complex=4):
    """VectorFitting of net with line_delay taken out of every far-to-near response.

    Put the delay back with fitted_s.
    """
    # a 0 Hz sample derails skrf's pole relocation, so it is left out (enforce_dc covers dc)
    used = net.f > 0
    f = net.f[used]
    shift = np.where(_crossing(net.nports), np.exp(2j * np.pi * f * line_delay)[:, None, None], 1)
    frequency = skrf.Frequency.from_f(f, unit="hz")
    fit = VectorFitting(skrf.Network(frequency=frequency, s=net.s[used] * shift, z0=net.z0[used]))
    fit.vector_fit(n_poles_real=poles_real, n_poles_cmplx=poles_complex, init_pole_spacing="log")
    return fit


def fitted_s(fit, line_delay, f):
    """S-parameters of a vector fit at f, with the delay put back."""
    ports = fit.network.nports
    f = np.asarray(f, dtype=float)
    s = np.array([[fit.get_model_response(i, j, f) for j in range(ports)] for i in range(ports)])
    s = np.moveaxis(s, -1, 0)
    return np.where(_crossing(ports), s * np.exp(-2j * np.pi * f * line_delay)[:, None, None], s)


def fit_subcircuit(fit, line_delay, name="channel_fit", port_names=None):
    """ngspice subcircuit of a vector fit, the delay put back by T lines on the crossing terms.

    Each port's incident wave is a node voltage, and a matched T line (rel=10) delays
    a copy of it for the terms from the other side. Every term is a pole-residue
    state network of 1 F nodes, so a state's voltage is its part of the response.
    """
    ports = fit.network.nports
    if np.any(fit.proportional_coeff):
        raise ValueError("the fit has proportional terms, which the subcircuit leaves out")
    z0 = np.real(fit.network.z0[0])
    names = port_names or [f"p{i + 1}" for i in range(ports)]
    if len(names) != ports:
        raise ValueError(f"{len(names)} port names for {ports} ports")
    crossing = _crossing(ports)
    text = [f".subckt {name} {' '.join(names)}"]

    # incident waves and their delayed copies
    for j in range(ports):
        text.append(f"Vsense{j} {names[j]} s{j} 0")
        text.append(f"Rport{j} s{j} 0 {z0[j]:.6g}")
        text.append(f"Bwave{j} a{j} 0 V = {0.5 / np.sqrt(z0[j]):.9g} * V({names[j]}) "
                    f"+ {0.5 * np.sqrt(z0[j]):.9g} * I(Vsense{j})")
        text.append(f"Tdelay{j} a{j} 0 d{j} 0 Z0=50 TD={line_delay:.6g} rel=10")
        text.append(f"Rdelay{j} d{j} 0 50")

    # state networks, one set per input, each state scaled by its pole's magnitude
    # so that node voltages stay near the wave's own size for the solver's tolerances
    cap = 1e-12
    for source in [f"a{j}" for j in range(ports)] + [f"d{j}" for j in range(ports)]:
        for k, pole in enumerate(fit.poles):
            state = f"x{k}{source}"
            scale = abs(pole)
            drive = f"{cap * scale:.9g}"
            leak = f"{-1 / (pole.real * cap):.9g}"
            if pole.imag == 0:
                text += [f"C{state} {state} 0 {cap}", f"G{state} 0 {state} {source} 0 {drive}",
                         f"R{state} {state} 0 {leak}"]
            else:
                # z' = p z + u with z = re + j im
                text += [f"C{state}r {state}r 0 {cap}", f"C{state}i {state}i 0 {cap}",
                         f"G{state}r 0 {state}r {source} 0 {drive}",
                         f"R{state}r {state}r 0 {leak}", f"R{state}i {state}i 0 {leak}",
                         f"G{state}ri 0 {state}r {state}i 0 {-pole.imag * cap:.9g}",
                         f"G{state}ir 0 {state}i {state}r 0 {pole.imag * cap:.9g}"]

    # reflected waves as Norton currents into each port resistor
    for i in range(ports):
        gain = 2 / np.sqrt(z0[i])
        for j in range(ports):
            source = f"d{j}" if crossing[i, j] else f"a{j}"
            index = i * ports + j
            terms = [(source, fit.constant_coeff[index])]
            for k, pole in enumerate(fit.poles):
                residue = fit.residues[index, k] / abs(pole)
                if pole.imag == 0:
                    terms.append((f"x{k}{source}", residue.real))
                else:
                    terms += [(f"x{k}{source}r", 2 * residue.real), (f"x{k}{source}i", -2 * residue.imag)]
            for t, (node, value) in enumerate(terms):
                if value != 0:
                    text.append(f"Gb{i}_{j}_{t} 0 s{i} {node} 0 {gain * value:.9g}")
    text.append(f".ends {name}")
    return "\n".join(text) + "\n"


def _crossing(ports):
    far = np.arange(ports) < ports // 2
    return far[:, None] != far[None, :]


def skin_branches(r_dc, r_skin, inductance, f=FIT_BAND, corners=SKIN_CORNERS):
    """Series L and parallel R-L branches, per metre, behind r_dc.

    Returns (l0, r, l) such that r_dc + j*w*l0 + sum(r || j*w*l) follows
    r_dc + r_skin*sqrt(f)*(1 + j) + j*w*inductance over f.
    """
    w = 2 * np.pi * f
    tau = 1 / (2 * np.pi * corners)
    wt = w[:, None] * tau
    real = np.column_stack([np.zeros_like(w), wt**2 / (1 + wt**2)])
    imag = np.column_stack([w, wt / (1 + wt**2)])
    target = r_skin * np.sqrt(f) * (1 + 1j) + 1j * w * inductance
    scale = np.abs(r_dc + target)
    x, _ = nnls(
        np.vstack([real, imag]) / np.concatenate([scale, scale])[:, None],
        np.concatenate([target.real, target.imag]) / np.concatenate([scale, scale]),
    )
    keep = x[1:] > 0
    r = x[1:][keep]
    return x[0], r, r * tau[keep]


def dielectric_branches(loss_tangent, f=FIT_BAND, corners=DIELECTRIC_CORNERS):
    """Main capacitor and series R-C branches, per farad of line capacitance.

    Returns (c0, c, tau) such that j*w*c0 + sum(j*w*c/(1 + j*w*tau)) follows
    j*w*(1 - j*loss_tangent) over f.
    """
    if loss_tangent == 0:
        return 1.0, np.zeros(0), np.zeros(0)

    # constant C with G proportional to f is not causal, so no R-C network
    # follows both. The fit holds |Y| within 1 percent and lets G drift (0.3 to
    # 1.6 of target), which changes the loss of 2 mm by 0.01 dB or less up to 5 GHz.
    w = 2 * np.pi * f
    tau = 1 / (2 * np.pi * corners)
    wt = w[:, None] * tau
    real = np.column_stack([np.zeros_like(w), wt / (1 + wt**2)])
    imag = np.column_stack([np.ones_like(w), 1 / (1 + wt**2)])
    x, _ = nnls(np.vstack([real, imag]), np.concatenate([np.full_like(w, loss_tangent), np.ones_like(w)]))
    keep = x[1:] > 0
    return x[0], x[1:][keep], tau[keep]


def ladder(channel, sections=SECTIONS):
    """The ngspice subcircuit `channel` as text."""
    if sections < 1:
        raise ValueError("the ladder needs at least one section")
    lines = [line for group in channel.groups.values() for line in group.lines]
    ports = [line + end for end in "FN" for line in lines]
    text = [
        f"* interposer channel, {channel.length * 1e3:g} mm as an RLGC ladder of {sections} sections",
        f".subckt channel {' '.join(ports)} VSS",
    ]
    for group in channel.groups.values():
        text += _group_ladder(group, channel.length / sections, sections)

    text.append("* pads")
    for port in ports:
        text.append(f"Cpad{port} {port} VSS {channel.pad_capacitance:.6g}")
    text.append(".ends channel")
    return "\n".join(text) + "\n"


def _group_ladder(group, step, sections):
    names = [line.lower() for line in group.lines]
    n = len(names)

    def node(k, i):
        if i == 0:
            return group.lines[k] + "F"
        if i == sections:
            return group.lines[k] + "N"
        return f"{names[k]}_{i}"

    text = [f"* lines {' '.join(group.lines)}"]

    # series r, l and skin branches
    main_inductance = []
    for k, name in enumerate(names):
        l0, r_branch, l_branch = skin_branches(group.r_dc[k, k], group.r_skin[k, k], group.inductance[k, k])
        main_inductance.append(l0)
        for i in range(1, sections + 1):
            here = f"{name}_{i}"
            text.append(f"R{here} {node(k, i - 1)} {here}r {group.r_dc[k, k] * step:.6g}")
            inner = [f"{here}s{b}" for b in range(len(r_branch))] + [node(k, i)]
            text.append(f"L{here} {here}r {inner[0]} {l0 * step:.6g}")
            for b, (r, l) in enumerate(zip(r_branch, l_branch)):
                text.append(f"R{here}s{b} {inner[b]} {inner[b + 1]} {r * step:.6g}")
                text.append(f"L{here}s{b} {inner[b]} {inner[b + 1]} {l * step:.6g}")

    # inductive coupling
    for i in range(1, sections + 1):
        for k in range(n):
            for m in range(k + 1, n):
                coupling = group.inductance[k, m] / np.sqrt(main_inductance[k] * main_inductance[m])
                if coupling != 0:
                    text.append(f"K{names[k]}{names[m]}_{i} L{names[k]}_{i} L{names[m]}_{i} {coupling:.6g}")

    # shunt c and dielectric branches, half sections at the ends
    c0, c_branch, tau_branch = dielectric_branches(group.loss_tangent)
    to_ground = group.capacitance.sum(axis=1)
    for i in range(sections + 1):
        weight = 0.5 if i in (0, sections) else 1.0
        shunts = [(f"{names[k]}_{i}g", node(k, i), "VSS", to_ground[k]) for k in range(n)]
        shunts += [
            (f"{names[k]}{names[m]}_{i}", node(k, i), node(m, i), -group.capacitance[k, m])
            for k in range(n)
            for m in range(k + 1, n)
            if group.capacitance[k, m] != 0
        ]
        for label, plus, minus, capacitance in shunts:
            c = capacitance * step * weight
            text.append(f"C{label} {plus} {minus} {c0 * c:.6g}")
            for b, (cb, tau) in enumerate(zip(c_branch, tau_branch)):
                text.append(f"R{label}d{b} {plus} {label}d{b} {tau / (cb * c):.6g}")
                text.append(f"C{label}d{b} {label}d{b} {minus} {cb * c:.6g}")
    return text


def main():
    parser = argparse.ArgumentParser(description="write the channel's ngspice ladder")
    parser.add_argument("--out", required=True, type=Path, help="output folder")
    parser.add_argument("--rlgc", default=RLGC_FILE, type=Path, help="per-metre RLGC file")
    parser.add_argument("--sections", default=SECTIONS, type=int)
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "channel.spice").write_text(ladder(load(args.rlgc), args.sections))
    # the model's comparison with the lane reads the very file that made the ladder
    shutil.copy(args.rlgc, args.out / "channel_rlgc.toml")


if __name__ == "__main__":
    main()
