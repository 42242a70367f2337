import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lef  # noqa: E402

output = globals().get("output", "build/layout/pd_core.gds")
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")

# layers
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
         "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["v1", "v2", "v3", "v4", "tv1"]
TRACK_PITCH = 0.48
POWER = ("VDD", "VSS")

# rows, top to bottom
# std cells: (name, cell, "PIN=net ..."); devices: (name, part, "pin=net ...")
DIGITAL_TOP = [
    ("gap", 12.0, ""),
    ("x23", "dlhq_1", "Q=admit3_a D=admit2 GATE=latch_gate_a"),
    ("x25", "mux2_1", "X=admit3 A0=admit3_b A1=admit3_a S=select"),
    ("x24", "dlhq_1", "Q=admit3_b D=admit2 GATE=latch_gate_b"),
    ("x20", "dlhq_1", "Q=admit2_a D=admit1 GATE=latch_gate_a"),
    ("x22", "mux2_1", "X=admit2 A0=admit2_b A1=admit2_a S=select"),
    ("x21", "dlhq_1", "Q=admit2_b D=admit1 GATE=latch_gate_b"),
    ("x17", "dlhq_1", "Q=admit1_a D=enable_fast GATE=latch_gate_a"),
    ("x19", "mux2_1", "X=admit1 A0=admit1_b A1=admit1_a S=select"),
    ("x18", "dlhq_1", "Q=admit1_b D=enable_fast GATE=latch_gate_b"),
    ("x1", "inv_2", "Y=latch_gate_a A=CLK"),
    ("x2", "inv_2", "Y=latch_gate_b A=CLKB"),
    ("x4", "inv_2", "Y=clk_balance A=CLK"),
    ("x3", "inv_2", "Y=select A=CLKB"),
    ("x5", "dlhq_1", "Q=q1_a D=D GATE=latch_gate_a"),
    ("x7", "mux2_1", "X=q1 A0=q1_b A1=q1_a S=select"),
    ("x6", "dlhq_1", "Q=q1_b D=D GATE=latch_gate_b"),
    ("x8", "dlhq_1", "Q=q2_a D=q1 GATE=latch_gate_a"),
    ("x10", "mux2_1", "X=q2 A0=q2_b A1=q2_a S=select"),
    ("x9", "dlhq_1", "Q=q2_b D=q1 GATE=latch_gate_b"),
    ("x11", "dlhq_1", "Q=q3_a D=q2 GATE=latch_gate_a"),
    ("x13", "mux2_1", "X=q3 A0=q3_b A1=q3_a S=select"),
    ("x12", "dlhq_1", "Q=q3_b D=q2 GATE=latch_gate_b"),
    ("x14", "dlhq_1", "Q=q4_a D=q3 GATE=latch_gate_a"),
    ("x16", "mux2_1", "X=q4 A0=q4_b A1=q4_a S=select"),
    ("x15", "dlhq_1", "Q=q4_b D=q3 GATE=latch_gate_b"),
]

DIGITAL_BOTTOM = [
    ("gap", 44.4, ""),
    ("x40", "nand2_1", "Y=enable_n A=EN B=VDD"),
    ("x65", "inv_1", "Y=enable_fast A=enable_n"),
    ("x41", "mux2_1", "X=enable_mux A0=VDD A1=VSS S=enable_n"),
    ("x42", "xor2_1", "X=enable_late A=VSS B=enable_mux"),
    ("x26", "inv_2", "Y=data_n A=D"),
    ("x27", "inv_2", "Y=data_p A=data_n"),
    ("x28", "mux2_1", "X=replica_a A0=VSS A1=VDD S=data_p"),
    ("x29", "mux2_1", "X=replica_b A0=VDD A1=VSS S=data_n"),
    ("x48", "xor2_1", "X=pulse1a A=replica_a B=q1"),
    ("x49", "nand2_2", "Y=steer1a_n A=pulse1a B=enable_late"),
    ("x50", "inv_2", "Y=steer1a A=steer1a_n"),
    ("x51", "xor2_1", "X=pulse1b A=replica_b B=q1"),
    ("x52", "nand2_2", "Y=steer1b_n A=pulse1b B=enable_late"),
    ("x53", "inv_2", "Y=steer1b A=steer1b_n"),
    ("x45", "xor2_1", "X=admit1_late A=admit1 B=VSS"),
    ("x46", "xor2_1", "X=admit2_late A=admit2 B=VSS"),
    ("x47", "xor2_1", "X=admit3_late A=admit3 B=VSS"),
    ("x54", "xor2_1", "X=pulse2 A=q1 B=q2"),
    ("x55", "nand2_1", "Y=steer2_n A=pulse2 B=admit1_late"),
    ("x56", "inv_2", "Y=steer2 A=steer2_n"),
    ("x57", "inv_2", "Y=steer2_b A=steer2"),
    ("x62", "xor2_1", "X=pulse4 A=q3 B=q4"),
    ("x63", "nand2_2", "Y=steer4_n A=pulse4 B=admit3_late"),
    ("x64", "inv_2", "Y=steer4 A=steer4_n"),
    ("x58", "xor2_1", "X=pulse3 A=q2 B=q3"),
    ("x59", "nand2_1", "Y=steer3_n A=pulse3 B=admit2_late"),
    ("x60", "inv_2", "Y=steer3 A=steer3_n"),
    ("x61", "inv_2", "Y=steer3_b A=steer3"),
    ("x30", "dlhq_1", "Q=dummy1 D=q4 GATE=VSS"),
    ("x31", "dlhq_1", "Q=dummy2 D=q4 GATE=VSS"),
    ("x38", "xor2_1", "X=dummy9 A=q2 B=q3"),
    ("x39", "xor2_1", "X=dummy10 A=q4 B=q4"),
]

# steering pairs: VINT device, tail, dump device, each in one row about the capacitor's axis
STEERING = [
    # x43 goes last, because its supply pins would sit 0.32 um from an inv_16's
    ("x44", "inv_16", "Y=reset_p A=reset_a"),
    ("x66", "inv_16", "Y=reset_n A=reset_p"),
    ("x43", "inv_2", "Y=reset_a A=RST"),
    ("x32", "dlhq_1", "Q=dummy3 D=replica_a GATE=VSS"),
    ("x33", "dlhq_1", "Q=dummy4 D=replica_a GATE=VSS"),
    ("x36", "xor2_1", "X=dummy7 A=replica_a B=replica_b"),
    ("x37", "xor2_1", "X=dummy8 A=replica_b B=replica_a"),
    ("x34", "dlhq_1", "Q=dummy5 D=replica_b GATE=VSS"),
    ("x35", "dlhq_1", "Q=dummy6 D=replica_b GATE=VSS"),
    ("gap", 2.0, ""),
    ("tap_s1", ("ptap", 1.0), "t=VSS"),
    ("gap", 1.0, ""),
    ("pair2", ("pair", "nmos", 10.0, 0.13), "gv=steer2 gd=steer2_b v=VINT t=tail2 d=VDD"),
    ("gap", 1.1, ""),
    ("pair1a", ("pair", "pmos", 11.0, 0.13), "gv=steer1a_n gd=steer1a v=VINT t=tail1a d=VSS"),
    ("gap", 1.1, ""),
    ("pair4", ("pair", "pmos", 11.0, 0.13), "gv=steer4_n gd=steer4 v=VINT t=tail4 d=VSS"),
    ("axis", 0, ""),
    ("gap", 1.1, ""),
    ("pair1b", ("pair", "pmos", 11.0, 0.13), "gv=steer1b_n gd=steer1b v=VINT t=tail1b d=VSS"),
    ("gap", 1.1, ""),
    ("pair3", ("pair", "nmos", 10.0, 0.13), "gv=steer3 gd=steer3_b v=VINT t=tail3 d=VDD"),
    ("gap", 1.0, ""),
    ("tap_s2", ("ptap", 1.0), "t=VSS"),
]

# current sources, reset switch halves and the integrator, mirrored about the capacitor
SOURCES = [
    ("tap_t1", ("ptap", 1.0), "t=VSS"),
    ("dummy_n1", ("mos", "nmos", 8.0, 2.0, 1), "g=VSS d=VSS s=VSS"),
    ("xm18", ("mos", "nmos", 80.0, 2.0, 10, 2), "g=bias_n d=tail2 s=VSS"),
    ("tap_t2", ("ptap", 1.0), "t=VSS"),
    ("well", 2.5, "VDD"),
    ("tap_t3", ("ntap", 1.0), "t=VDD"),
    ("dummy_p1", ("mos", "pmos", 6.0, 1.0, 1), "g=VDD d=VDD s=VDD"),
    ("xm12", ("mos", "pmos", 120.0, 1.0, 20, 2), "g=bias_p d=tail1a s=VDD"),
    ("tap_t13", ("ntap", 1.0), "t=VDD"),
    ("xm24a", ("mos", "pmos", 60.0, 1.0, 10, 2), "g=bias_p d=tail4 s=VDD"),
    ("tap_t4", ("ntap", 1.0), "t=VDD"),
    ("endwell", 1.2, ""),
    ("well", 1.6, "VREFPD"),
    ("tap_t15", ("ntap", 1.0), "t=VREFPD"),
    ("xm28", ("mos", "pmos", 64.0, 0.13, 8), "g=reset_n d=VINT s=VREFPD"),
    ("tap_t5", ("ntap", 1.0), "t=VREFPD"),
    ("endwell", 2.0, ""),
    ("xm27", ("mos", "nmos", 64.0, 0.13, 8), "g=reset_p d=VINT s=VREFPD"),
    ("tap_t6", ("ptap", 1.0), "t=VSS"),
    ("gap", 1.2, ""),
    ("cint", ("cap", 18.0, 18.0, False), "top=VINT bottom=VSS"),
    ("axis", 0, ""),
    ("gap", 1.2, ""),
    ("tap_t7", ("ptap", 1.0), "t=VSS"),
    ("blank", ("mos", "nmos", 64.0, 0.13, 8), ""),
    ("well", 2.0, "VDD"),
    ("tap_t8", ("ntap", 1.0), "t=VDD"),
    ("blank", ("mos", "pmos", 64.0, 0.13, 8), ""),
    # mirror of the reset PMOS's own well and tap
    ("gap", 3.8, ""),
    ("tap_t9", ("ntap", 1.0), "t=VDD"),
    ("xm24b", ("mos", "pmos", 60.0, 1.0, 10, 2), "g=bias_p d=tail4 s=VDD"),
    ("tap_t14", ("ntap", 1.0), "t=VDD"),
    ("xm15", ("mos", "pmos", 120.0, 1.0, 20, 2), "g=bias_p d=tail1b s=VDD"),
    ("dummy_p2", ("mos", "pmos", 6.0, 1.0, 1), "g=VDD d=VDD s=VDD"),
    ("tap_t10", ("ntap", 1.0), "t=VDD"),
    ("endwell", 2.5, ""),
    ("tap_t11", ("ptap", 1.0), "t=VSS"),
    ("xm21", ("mos", "nmos", 80.0, 2.0, 10, 2), "g=bias_n d=tail3 s=VSS"),
    ("dummy_n2", ("mos", "nmos", 8.0, 2.0, 1), "g=VSS d=VSS s=VSS"),
    ("tap_t12", ("ptap", 1.0), "t=VSS"),
]

BIAS = [
    ("cbias_p", ("cap", 8.0, 8.0), "top=bias_p bottom=VDD"),
    ("gap", 2.0, ""),
    ("well", 1.5, "VDD"),
    ("tap_b1", ("ntap", 1.0), "t=VDD"),
    ("xm1", ("mos", "pmos", 16.0, 1.0, 1), "g=bias_core_p d=bias_core_p s=VDD"),
    ("xm2", ("mos", "pmos", 16.0, 1.0, 1), "g=bias_core_p d=bias_core_n s=VDD"),
    ("xm8", ("mos", "pmos", 16.0, 1.0, 1), "g=bias_core_p d=bias_n s=VDD"),
    ("xm11", ("mos", "pmos", 12.0, 1.0, 1), "g=bias_p d=bias_p s=VDD"),
    ("tap_b5", ("ntap", 1.0), "t=VDD"),
    ("xm5", ("mos", "pmos", 0.5, 20.0, 1), "g=VSS d=bias_start s=VDD"),
    ("tap_b2", ("ntap", 1.0), "t=VDD"),
    ("endwell", 2.0, ""),
    ("tap_b3", ("ptap", 1.0), "t=VSS"),
    ("xm3", ("mos", "nmos", 10.0, 2.0, 1), "g=bias_core_n d=bias_core_n s=VSS"),
    ("xm4", ("mos", "nmos", 40.0, 2.0, 4), "g=bias_core_n d=bias_core_p s=bias_source"),
    ("xm6", ("mos", "nmos", 0.5, 0.5, 1), "g=bias_start d=bias_core_p s=VSS"),
    ("xm7", ("mos", "nmos", 2.0, 0.5, 1), "g=bias_n d=bias_start s=VSS"),
    ("xm9", ("mos", "nmos", 8.0, 2.0, 1), "g=bias_n d=bias_n s=VSS"),
    ("xm10", ("mos", "nmos", 8.0, 2.0, 1), "g=bias_n d=bias_p s=VSS"),
    ("tap_b4", ("ptap", 1.0), "t=VSS"),
    ("gap", 1.0, ""),
    ("xr1", ("res", 1.0, 19.0), "a=bias_source b=VSS"),
    ("gap", 2.0, ""),
    ("cbias_n", ("cap", 8.0, 8.0), "top=bias_n bottom=VSS"),
]

ROWS = [("digital_top", DIGITAL_TOP, True), ("digital_bottom", DIGITAL_BOTTOM, False),
        ("steering", STEERING, False), ("sources", SOURCES, False), ("bias", BIAS, False)]
PORTS_LEFT = ["RST", "VREFPD"]
PORTS_TOP = ["D", "CLK", "CLKB", "EN"]
MATCHED = [("CLK", "CLKB"), ("latch_gate_a", "latch_gate_b", "select"), ("replica_a", "replica_b"),
           ("pulse1a", "pulse1b"), ("steer1a", "steer1b"), ("steer1a_n", "steer1b_n"), ("data_n", "data_p")]
MATCHED += [("%s_a" % net, "%s_b" % net) for net in ("q1", "q2", "q3", "q4", "admit1", "admit2", "admit3")]
SPACED = ("CLK", "CLKB", "latch_gate_a", "latch_gate_b", "select", "enable_late", "reset_n", "tail1a", "tail1b", "tail2", "tail3", "tail4")

# the roomiest rectangle of this pin would put its via under the A pin's wire
PIN_POINT = {("sg13g2_nand2_2", "Y"): (1.44, 2.055)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("pd_core")

# shapes go to the current row's list and are moved into place once the channels are sized
canvas = []


def nm(value):
    return int(round(value * 200)) * 5


def grid(value):
    return nm(value) / 1000


def box(layer, x1, y1, x2, y2):
    canvas.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def insert(cell, x, y, mirror=False, flip=False):
    canvas.append((cell, x, y, mirror, flip))


def emit(items, dy):
    for item in items:
        if isinstance(item[0], str):
            layer, x1, y1, x2, y2 = item
            top.shapes(layout.layer(*LAYER[layer])).insert(pya.Box(nm(x1), nm(y1 + dy), nm(x2), nm(y2 + dy)))
        else:
            cell, x, y, mirror, flip = item
            rotation = pya.Trans.M90 if mirror else pya.Trans.M0 if flip else pya.Trans.R0
            top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, nm(x), nm(y + dy))))


def label(layer, x, y, text):
    top.shapes(layout.layer(LAYER[layer][0], 25)).insert(pya.Text(text, nm(x), nm(y)))


def via(name, x, y):
    half = 0.21 if name == "tv1" else 0.095
    box(name, x - half, y - half, x + half, y + half)


def pad(metal, x, y):
    if metal == "m1":
        box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    elif metal == "m5":
        box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    elif metal == "tm1":
        box("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    else:
        box(metal, x - 0.1, y - 0.36, x + 0.1, y + 0.36)


def stack(x, y, low, high):
    low, high = sorted((METALS.index(low), METALS.index(high)))
    for level in range(low, high + 1):
        pad(METALS[level], x, y)
    for level in range(low, high):
        via(VIAS[level], x, y)


# parts: draw(x, flip) at the row's baseline returns {pin: (x, y, metal)}
class Part:
    def __init__(self, width, height, draw):
        self.width, self.height, self.draw = width, height, draw


def stdcell(name):
    width, height, pins = lef.macro(lef_text, "sg13g2_" + name, PIN_POINT)
    cell = layout.cell("sg13g2_" + name)
    if cell is None:
        cell = layout.create_cell("sg13g2_" + name)
        cell.copy_tree(stdcells.cell("sg13g2_" + name))

    def draw(x, flip):
        insert(cell, x, height if flip else 0.0, flip=flip)
        return {pin: (x + px, height - py if flip else py, "m1") for pin, (px, py) in pins.items()}
    return Part(width, height, draw)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})


def strips(cell):
    """Source and drain strip centres and gate fingers of a kit transistor, in um."""
    m1 = sorted({(s.bbox().left, s.bbox().right) for s in cell.shapes(layout.layer(8, 0)).each()})
    poly = sorted({(s.bbox().left, s.bbox().right) for s in cell.shapes(layout.layer(5, 0)).each()})
    return [(a + b) / 2000 for a, b in m1], [(a / 1000, b / 1000) for a, b in poly]


def gate_bar(x1, x2, top_y, pad_x):
    """Poly bar over the finger ends with one contact beside the device."""
    box("poly", x1, top_y + 0.1, x2, top_y + 0.3)
    box("poly", min(x1, pad_x - 0.15), top_y + 0.12, max(x2, pad_x + 0.15), top_y + 0.56)
    box("cont", pad_x - 0.08, top_y + 0.26, pad_x + 0.08, top_y + 0.42)
    box("m1", pad_x - 0.145, top_y + 0.18, pad_x + 0.145, top_y + 0.5)
    return (pad_x, top_y + 0.34, "m1")


def mos(kind, w, l, ng, levels=1):
    """Gate contact beside the first strip, sources strapped at the bottom and drains at the top on Metal2.
    A long device is folded into levels, joined on Metal3 at its far side and by its gate contacts."""
    cell = pcell(kind, w="%gu" % (w / levels), l="%gu" % l, ng=ng // levels)
    xs, fingers = strips(cell)
    h = w / ng
    pitch = h + 1.4
    width = xs[-1] + 1.65 + (1.0 if levels > 1 else 0.0)
    joins = (0.75 + xs[-1] + 0.45, 0.75 + xs[-1] + 0.95)

    def draw(x, flip):
        def at(local):
            return x + (width - local if flip else local)

        strip = [at(0.75 + s) for s in xs]
        sources, drains = strip[0::2], strip[1::2]
        for level in range(levels):
            y = level * pitch
            insert(cell, at(0.75), y, mirror=flip)
            ends = sorted(at(0.75 + edge) for a, b in fingers for edge in (a, b))
            gate = gate_bar(ends[0], ends[-1], y + h, at(0.75 + xs[0] - 0.45))
            for s in sources:
                pad("m1", s, y + 0.3)
                via("v1", s, y + 0.3)
            for d in drains:
                pad("m1", d, y + h - 0.3)
                via("v1", d, y + h - 0.3)
            far_s, far_d = (at(joins[0]), at(joins[1])) if levels > 1 else (sources[-1], drains[-1])
            box("m2", min(sources[0], far_s) - 0.1, y + 0.15, max(sources[0], far_s) + 0.1, y + 0.45)
            box("m2", min(drains[0], far_d) - 0.1, y + h - 0.45, max(drains[0], far_d) + 0.1, y + h - 0.15)
            if levels > 1:
                stack(far_s, y + 0.3, "m2", "m3")
                stack(far_d, y + h - 0.3, "m2", "m3")
        if levels > 1:
            top = (levels - 1) * pitch
            box("m3", at(joins[0]) - 0.1, 0.3, at(joins[0]) + 0.1, top + 0.3)
            box("m3", at(joins[1]) - 0.1, h - 0.3, at(joins[1]) + 0.1, top + h - 0.3)
            box("m1", gate[0] - 0.08, h + 0.34, gate[0] + 0.08, top + h + 0.34)
        return {"g": (gate[0], h + 0.34, "m1"), "s": (sources[0], 0.3, "m2"),
                "d": (drains[0], (levels - 1) * pitch + h - 0.3, "m2")}
    return Part(width, (levels - 1) * pitch + h + 0.6, draw)


TAP_UNDER = 1.6
VINT_TAP = 4.0


def pair(kind, w, l):
    """Two single-finger transistors on one diffusion: VINT strip, tail strip, dump strip."""
    cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=1)
    xs, fingers = strips(cell)
    step = xs[1] - xs[0]
    y = TAP_UNDER

    def draw(x, flip):
        ox = x + 0.75
        insert(cell, ox, y)
        insert(cell, ox + step, y)
        left, mid, right = ox + xs[0], ox + xs[1], ox + xs[1] + step
        a, b = ox + fingers[0][0], ox + fingers[0][0] + step
        gate_left = gate_bar(a, a + l, y + w, left - 0.45)
        gate_right = gate_bar(b, b + l, y + w, right + 0.45)
        if flip:
            left, right, gate_left, gate_right = right, left, gate_right, gate_left
        pad("m1", left, y + w - VINT_TAP)
        pad("m1", mid, y + 0.3)
        pad("m1", right, y + w - 0.3)
        if kind == "pmos":
            # the well is the tail, tapped under the pair
            box("activ", mid - 0.5, y - 1.3, mid + 0.5, y - 0.5)
            for cx in (mid - 0.3, mid + 0.3):
                box("cont", cx - 0.08, y - 0.98, cx + 0.08, y - 0.82)
            box("m1", mid - 0.45, y - 1.05, mid + 0.45, y - 0.75)
            box("m1", mid - 0.08, y - 0.8, mid + 0.08, y)
            box("nwell", min(left, right) - 0.46, y - 1.54, max(left, right) + 0.46, y + w + 0.31)
        return {"gv": gate_left, "gd": gate_right, "v": (left, y + w - VINT_TAP, "m1"),
                "t": (mid, y + 0.3, "m1"), "d": (right, y + w - 0.3, "m1")}
    return Part(2 * step + 0.3 + 1.5, y + w + 0.6, draw)


def tap(kind, w):
    def draw(x, flip):
        box("activ", x, 0.0, x + w, 0.8)
        count = int((w - 0.3) / 0.34) + 1
        start = x + (w - 0.16 - (count - 1) * 0.34) / 2
        for i in range(count):
            box("cont", start + i * 0.34, 0.32, start + i * 0.34 + 0.16, 0.48)
        box("m1", x + 0.05, 0.25, x + w - 0.05, 0.55)
        if kind == "ptap":
            box("psd", x - 0.03, -0.03, x + w + 0.03, 0.83)
        return {"t": (x + w / 2, 0.4, "m1")}
    return Part(w, 0.8, draw)


CAP_LIFT = 2.0


def cap(w, l, tab=True):
    cell = pcell("cmim", w="%gu" % w, l="%gu" % l)

    def draw(x, flip):
        insert(cell, x + 0.6, CAP_LIFT)
        plate = (x + 0.82, CAP_LIFT + 0.22, x + 0.38 + w, CAP_LIFT + l - 0.22)
        # bottom plate tab below, top plate tab above
        box("m5", x + 1.0, 0.2, x + 2.0, CAP_LIFT)
        if tab:
            box("tm1", x + w - 1.64, plate[3] - 1.0, x + w, CAP_LIFT + l + 2.6)
        pins = {"bottom": (x + 1.5, 0.6, "m5"), "plate": plate}
        if tab:
            pins["top"] = (x + w - 0.82, CAP_LIFT + l + 1.78, "tm1")
        return pins
    return Part(w + 1.2, CAP_LIFT + l + 2.6, draw)


def res(w, l):
    cell = pcell("rppd", w="%gu" % w, l="%gu" % l, b=0)

    def draw(x, flip):
        insert(cell, x + 0.2, 0.61)
        return {"a": (x + 0.45, l + 0.89, "m1"), "b": (x + w - 0.05, 0.33, "m1")}
    return Part(w + 0.4, l + 1.22, draw)


def make(part):
    if isinstance(part, str):
        return stdcell(part)
    kind, *args = part
    if kind in ("ptap", "ntap"):
        return tap(kind, *args)
    return {"mos": mos, "pair": pair, "cap": cap, "res": res}[kind](*args)


# placement along each row, at its own baseline
stdcells = pya.Layout()
stdcells.read(os.path.join(kit, "gds", "sg13g2_stdcell.gds"))
lef_text = open(os.path.join(kit, "lef", "sg13g2_stdcell.lef")).read()

rows = []
for row_name, items, flip in ROWS:
    x, mirror, placed, wells = 0.0, False, {}, []
    for name, part, nets in items:
        if name in ("gap", "well", "endwell"):
            if name == "endwell":
                wells[-1][2] = x + 0.4
            x += part
            if name == "well":
                wells.append([nets, x - 0.4, None])
            continue
        if name == "axis":
            mirror = True
            continue
        made = make(part)
        if name != "blank":
            placed[name] = (made, dict(item.split("=") for item in nets.split()), x, mirror or flip)
        x += made.width
    rows.append({"name": row_name, "placed": placed, "wells": wells, "width": x,
                 "height": max(made.height for made, *_ in placed.values()), "rails": row_name.startswith("digital")})

# rows share the capacitor's axis, which sits under the steering drivers
digital = rows[1]["placed"]
axis = (digital["x48"][2] + digital["x61"][2] + digital["x61"][0].width) / 2
steering, sources = rows[2]["placed"], rows[3]["placed"]
centres = {"steering": (steering["pair2"][2] + steering["pair3"][2] + steering["pair3"][0].width) / 2,
           "sources": sources["cint"][2] + sources["cint"][0].width / 2}
for row in rows:
    shift = axis - centres.get(row["name"], row["width"] / 2 if row["name"] == "bias" else axis)
    row["x"] = grid(shift) if row["name"] in centres or row["name"] == "bias" else 0.0

left = min(row["x"] for row in rows) - 6.0
right = max(row["x"] + row["width"] for row in rows) + 6.0

# draw every row at its baseline and collect its pins
pins = []
for index, row in enumerate(rows):
    canvas = row["canvas"] = []
    for name, (part, nets, x, flip) in row["placed"].items():
        # analog parts hang from the top of their row, next to the channel that most of their pins use
        start, lift = len(canvas), 0.0 if row["rails"] else grid(row["height"] - part.height)
        places = part.draw(row["x"] + x, flip)
        canvas[start:] = [(item[0], item[1], item[2] + lift, *item[3:]) if not isinstance(item[0], str)
                          else (item[0], item[1], item[2] + lift, item[3], item[4] + lift) for item in canvas[start:]]
        for pin, place in places.items():
            if pin == "plate":
                row["plate"] = (place[0], place[1] + lift, place[2], place[3] + lift)
            elif pin in nets or pin in POWER:
                px, py, metal = place
                pins.append({"net": nets.get(pin, pin), "x": grid(px), "y": grid(py + lift), "metal": metal,
                             "row": index, "low": py < part.height / 2, "name": name + "." + pin,
                             "rail": pin in POWER and row["rails"]})
    for net, x1, x2 in row["wells"]:
        box("nwell", row["x"] + x1, -0.4, row["x"] + x2, row["height"] + 0.4)
    if row["rails"]:
        row["canvas"] = canvas

# top ports drop on Metal4 through the top row, clear of its pins
PORT_Y = 4.8
for net in PORTS_TOP:
    loads = [pin["x"] for pin in pins if pin["net"] == net]
    taken = [pin["x"] for pin in pins if pin["row"] == 0]
    target = sum(loads) / len(loads)
    x = min((grid(target + 0.05 * k) for k in range(-200, 201)),
            key=lambda x: (min(abs(x - t) for t in taken) < 0.55, abs(x - target)))
    pins.append({"net": net, "x": x, "y": PORT_Y, "metal": "m4", "row": 0, "low": False, "name": net, "rail": False})

# channels: the net's rows decide them, a pin in a middle row feeds both
channels = [dict() for _ in rows[:-1]]
stubs = []
for net in sorted({pin["net"] for pin in pins}):
    mine = [pin for pin in pins if pin["net"] == net]
    if net == "VINT":
        continue
    if net in POWER:
        for pin in mine:
            if pin["rail"]:
                continue
            down = (pin["low"] or pin["row"] == 0) and pin["row"] < len(rows) - 1
            stubs.append((pin, pin["row"] if down else pin["row"] - 1))
        continue
    used = sorted({pin["row"] for pin in mine})
    first, last = used[0], used[-1]
    if first == last:
        first, last = (first - 1, first) if first > 0 else (first, first + 1)
    for pin in mine:
        if pin["row"] > first:
            stubs.append((pin, pin["row"] - 1))
        if pin["row"] < last:
            stubs.append((pin, pin["row"]))

for pin, channel in stubs:
    span = channels[channel].setdefault(pin["net"], [pin["x"], pin["x"]])
    span[0], span[1] = min(span[0], pin["x"]), max(span[1], pin["x"])
for spans in channels:
    for net in spans:
        if net in POWER:
            spans[net] = [left + 1.25, right - 1.25] if net == "VSS" else [left + 3.55, right - 3.55]
        elif net in PORTS_LEFT:
            spans[net][0] = left + 0.15
    for group in MATCHED:
        present = [net for net in group if net in spans]
        if present:
            union = [min(spans[n][0] for n in present), max(spans[n][1] for n in present)]
            for net in present:
                spans[net] = list(union)

# tracks by left edge, one channel at a time
tracks = []
for channel, spans in enumerate(channels):
    ends, assigned = [], {}
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        if net in SPACED:
            continue
        free = next((t for t, end in enumerate(ends) if end + 0.8 < x1), None)
        if free is None:
            ends.append(x2)
            free = len(ends) - 1
        ends[free] = x2
        assigned[net] = free

    # the clock nets and the tails get an empty track on either side, coupling is most of their load,
    # and they go to the side of the channel where their pins are
    below = {pin["net"] for pin, used in stubs if used == channel and pin["row"] == channel + 1}
    spaced = [net for net in SPACED if net in spans]
    low = [net for net in spaced if net in below]
    high = [net for net in spaced if net not in below]
    shift = 2 * len(low) + 1 if low else 0
    assigned = {net: track + shift for net, track in assigned.items()}
    for k, net in enumerate(low):
        assigned[net] = 2 * k + 1
    for k, net in enumerate(high):
        assigned[net] = shift + len(ends) + 2 * k + 1
    tracks.append((assigned, shift + len(ends) + (2 * len(high) + 1 if high else 0)))

# rows and channels stacked from the bottom up
y = 0.6
for index in range(len(rows) - 1, -1, -1):
    rows[index]["y"] = y
    y += rows[index]["height"]
    if index > 0:
        assigned, count = tracks[index - 1]
        rows[index]["channel"] = y + 0.8
        y += 1.6 + max(count - 1, 0) * TRACK_PITCH
height = y + PORT_Y + 0.4 - rows[0]["height"]

for row in rows:
    emit(row["canvas"], row["y"])
canvas = []


def track_y(channel, net):
    return rows[channel + 1]["channel"] + tracks[channel][0][net] * TRACK_PITCH


# the clock pair and the spine own their tracks, so the shorter nets are drawn on to equal length
for channel, spans in enumerate(channels):
    for group in MATCHED[:2]:
        present = [net for net in group if net in spans]
        length = {net: spans[net][1] - spans[net][0] + sum(abs(track_y(channel, net) - pin["y"] - rows[pin["row"]]["y"])
                                                           for pin, used in stubs if used == channel and pin["net"] == net)
                  for net in present}
        for net in present:
            spans[net][1] += max(length.values()) - length[net]


# stubs from pins to their tracks: Metal2 upwards, Metal4 downwards
for pin, channel in stubs:
    x, y = pin["x"], pin["y"] + rows[pin["row"]]["y"]
    target = track_y(channel, pin["net"])
    metal = "m2" if target > y else "m4"
    stack(x, y, pin["metal"], metal)
    box(metal, x - 0.1, min(y, target) - 0.145, x + 0.1, max(y, target) + 0.145)
    via("v2" if metal == "m2" else "v3", x, target)

for channel, spans in enumerate(channels):
    for net, (x1, x2) in spans.items():
        y = track_y(channel, net)
        grow = max(0.0, 0.45 - (x2 - x1)) / 2
        box("m3", x1 - 0.145 - grow, y - 0.1, x2 + 0.145 + grow, y + 0.1)
        if net == "VDD":
            via("v2", x1, y)
            via("v2", x2, y)
        elif net == "VSS":
            via("v3", x1, y)
            via("v3", x2, y)
        elif net in PORTS_LEFT and x1 == left + 0.15:
            label("m3", left + 0.1, y, net)
for pin in pins:
    if pin["net"] in PORTS_TOP and pin["name"] == pin["net"]:
        label("m4", pin["x"], pin["y"] + rows[0]["y"], pin["net"])

# VINT on TopMetal1: one straight finger to each steering drain, a side tab to the reset switch
plate_x1, plate_y1, plate_x2, plate_y2 = rows[3]["plate"]
offset = rows[3]["y"]
plate_y1, plate_y2 = plate_y1 + offset, plate_y2 + offset
for pin in pins:
    if pin["net"] != "VINT":
        continue
    x, y = pin["x"], pin["y"] + rows[pin["row"]]["y"]
    stack(x, y, pin["metal"], "tm1")
    if pin["row"] == 2:
        box("tm1", x - 0.82, plate_y2 - 1.0, x + 0.82, y + 0.82)
    else:
        edge = plate_x1 + 1.0 if x < plate_x1 else plate_x2 - 1.0
        box("tm1", x, y - 0.82, edge, y + 0.82)
centre = (plate_x1 + plate_x2) / 2
box("tm1", centre - 0.82, 0.0, centre + 0.82, plate_y1 + 1.0)
label("tm1", centre, 0.5, "VINT")

# supply straps on both sides: VSS on Metal4 outside, VDD on Metal2 inside
for x1 in (left + 0.5, right - 2.0):
    box("m4", x1, 0.0, x1 + 1.5, height)
for x1 in (left + 2.8, right - 4.3):
    box("m2", x1, 0.0, x1 + 1.5, height)
for row in rows:
    if not row["rails"]:
        continue
    flip = row["name"] == "digital_top"
    for net, y in (("VDD", 3.78), ("VSS", 0.0)):
        y = row["y"] + (3.78 - y if flip else y)
        box("m1", left + 0.5, y - 0.22, right - 0.5, y + 0.22)
        for x in ((left + 3.55, right - 3.55) if net == "VDD" else (left + 1.25, right - 1.25)):
            stack(x, y, "m1", "m2" if net == "VDD" else "m4")
label("m4", left + 1.25, height / 2, "VSS")
label("m2", left + 3.55, height / 2, "VDD")
emit(canvas, 0.0)

# outline, and no stray top cells from the blanks
for cell in layout.top_cells():
    if cell.cell_index() != top.cell_index():
        cell.delete()
top.shapes(layout.layer(189, 4)).insert(pya.Box(nm(left), 0, nm(right), nm(height)))
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print("pd_core %.2f x %.2f um" % (right - left, height))
