import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_core.gds"

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("vco_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "psd": (14, 0), "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(kind, x, y, rotation=0, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


class Mos:
    # one finger, placed by the lower left corner of its active
    def __init__(self, kind, w, l, x, y):
        place(kind, x, y, w=f"{w}u", l=f"{l}u", ng="1")
        self.x, self.y, self.w, self.l = x, y, w, l
        self.left = x + 0.15
        self.gate = x + 0.34 + l / 2
        self.right = x + l + 0.53
        self.bottom, self.top = y, y + w


def nmos(w, l, x, top_edge):
    return Mos("nmos", w, l, x, top_edge - w)


def pmos(w, l, x, bottom_edge):
    return Mos("pmos", w, l, x, bottom_edge)


def strip(x, y1, y2):
    box("m1", x - 0.08, y1, x + 0.08, y2)


def wire(name, x1, y1, x2, y2, width):
    half = width / 2
    if abs(x1 - x2) < 1e-6:
        box(name, x1 - half, y1, x2 + half, y2)
    else:
        box(name, x1, y1 - half, x2, y2 + half)


def m1(x1, y1, x2, y2, width=0.2):
    wire("m1", x1, y1, x2, y2, width)


def square(name, x1, y1, x2, y2, width):
    # square ends, so that a bend keeps its full width
    half = width / 2
    box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def m2(x1, y1, x2, y2, width=0.24):
    square("m2", x1, y1, x2, y2, width)


def m3(x1, y1, x2, y2, width=0.3):
    square("m3", x1, y1, x2, y2, width)


def pad1(x, y):
    box("m1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)


def contact(x, y, jog_to=None):
    # a landing beside its gate is joined to it by poly up to jog_to
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if jog_to is not None:
        box("poly", min(x, jog_to), y - 0.15, max(x, jog_to) + 0.065, y + 0.15)
    pad1(x, y)


def gate_to(device, y, pad_x=None):
    # extend the gate poly from the active to y and land a contact there
    edge = device.top + 0.18 if y > device.top else device.bottom - 0.18
    box("poly", device.gate - device.l / 2, edge, device.gate + device.l / 2, y)
    if pad_x is None:
        contact(device.gate, y)
    else:
        box("poly", pad_x - 0.15, y - 0.15, device.gate + device.l / 2, y + 0.15)
        contact(pad_x, y)


def via1(x, y):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad1(x, y)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box("m3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def stack(x, y):
    via1(x, y)
    via2(x, y)
    box("m2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(name, net, x, y, half=0.1):
    pin = name + "pin"
    box(pin, x - half, y - half, x + half, y + half)
    top.shapes(layer[pin]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# Metal3 buses at the left edge, ring bands above the bias band
LEFT = -5.0
BUS_VDD, BUS_VSS, BUS_NBIAS, BUS_EN, BUS_ENB, BUS_RUN = -4.0, -3.2, -2.4, -1.6, -0.8, -0.1
LINE_DP, LINE_DN = 2.9, 4.6
RESISTOR_X = 1.0
STAGES = [5.5, 9.4, 12.09, 15.99, 18.68]
BUFFERS = [22.6, 24.01]
RING_WIDTH = 25.5
YB = 4.2
BAND_N = YB + 3.1
BAND_P = BAND_N + 7.3

# rows of a ring band, from the bottom of its pmos row
ROW = 3.9
GAP = 1.5
Y_GATE, Y_RUN, Y_WRAP, Y_TAP, Y_BIAS = -0.55, -1.1, -0.36, 0.7, 1.35
Y_NBIAS = -GAP - 0.85
RAIL_VSS, RAIL_VDD = -GAP - 1.8, 2.2


def ring_band(oy, out, outb, stub_x):
    yp = oy + ROW
    ntop = yp - GAP
    y_gate, y_run, y_wrap, y_tap, y_bias = yp + Y_GATE, yp + Y_RUN, yp + Y_WRAP, yp + Y_TAP, yp + Y_BIAS
    rail_vss, rail_vdd = yp + RAIL_VSS, yp + RAIL_VDD

    # substrate and well taps, the well and one implant over the pmos row
    place("ptap1", LEFT + 0.4, rail_vss - 0.5, w=f"{RING_WIDTH - LEFT - 0.4:.2f}u", l="1u")
    place("ntap1", LEFT + 0.4, rail_vdd - 0.5, w=f"{RING_WIDTH - LEFT - 0.4:.2f}u", l="1u")
    box("nwell", LEFT + 0.16, yp - 0.31, RING_WIDTH + 0.24, rail_vdd + 0.74)
    box("psd", -0.18, yp - 0.3, BUFFERS[-1] + 0.99, yp + 1.42)
    stack(BUS_VSS, rail_vss)
    stack(BUS_VDD, rail_vdd)

    # diode load, park switch and bleed
    load = pmos(1, 1, 0.0, yp)
    park = pmos(0.3, 0.13, 2.1, yp)
    bleed = nmos(0.5, 4, 0.0, ntop)
    strip(load.left, load.top, rail_vdd)
    strip(park.right, park.top, rail_vdd)
    strip(bleed.left, rail_vss, bleed.bottom)
    gate_to(load, y_bias)
    strip(load.right, load.top, y_bias + 0.17)
    strip(park.left, park.top, y_bias + 0.17)
    m1(load.gate, y_bias, park.left + 0.08, y_bias, 0.34)
    via1(park.left, y_bias)
    gate_to(park, y_gate)
    via1(park.gate, y_gate)
    m2(BUS_EN, y_gate, park.gate, y_gate)
    via2(BUS_EN, y_gate)
    y_nbias = yp + Y_NBIAS
    gate_to(bleed, y_nbias)
    via1(bleed.gate, y_nbias)
    m2(BUS_NBIAS, y_nbias, bleed.gate, y_nbias)
    via2(BUS_NBIAS, y_nbias)
    strip(bleed.right, bleed.top, y_bias)
    via1(bleed.right, y_bias)
    m2(park.left, y_bias, STAGES[-1] + 0.84, y_bias)
    via2(stub_x, y_bias)

    # five current-starved stages, the loop closed on Metal3
    outputs = []
    for k, x0 in enumerate(STAGES, start=1):
        starve = pmos(1, 1, x0, yp)
        switch = pmos(1, 0.13, x0 + 1.38, yp)
        pull = nmos(0.3, 0.13, x0 + 1.38, ntop)
        strip(starve.left, starve.top, rail_vdd)
        gate_to(starve, y_bias)
        via1(starve.gate, y_bias)
        box("poly", switch.gate - 0.065, ntop, switch.gate + 0.065, yp)
        contact(x0 + 1.45, y_gate, jog_to=switch.gate)
        strip(switch.right, ntop - 0.3, yp)
        if k == 1:
            stop = nmos(0.3, 0.13, x0, ntop)
            strip(stop.left, rail_vss, stop.bottom)
            m1(stop.right - 0.08, ntop - 0.15, pull.left + 0.08, ntop - 0.15, 0.3)
            gate_to(stop, y_run)
            via1(stop.gate, y_run)
        else:
            strip(pull.left, rail_vss, pull.bottom)
        if k in (1, 3, 5):
            reset = pmos(0.3, 0.13, x0 + 2.59, yp)
            m1(switch.right - 0.08, yp + 0.15, reset.left + 0.08, yp + 0.15, 0.3)
            strip(reset.right, reset.top, rail_vdd)
            gate_to(reset, y_run)
            via1(reset.gate, y_run)
        outputs.append((switch.right, x0 + 1.45))
    for (source, _), (_, target) in zip(outputs[:-1], outputs[1:]):
        m1(source - 0.08, y_gate, target, y_gate)
    # RUN comes in from the left in each band, so that both rings see the same
    # wiring; a line between the bands loaded one ring's tap node more, which
    # flipped a forced decision at 0.39 mV
    m2(BUS_RUN, y_run, STAGES[4] + 2.995, y_run)
    via2(BUS_RUN, y_run)
    last, first = outputs[4][0], outputs[0][1]
    box("m1", last - 0.145, y_wrap - 0.17, last + 0.145, y_wrap + 0.17)
    stack(last, y_wrap)
    stack(first, y_gate)
    m3(first, y_gate, first, y_wrap)
    m3(first, y_wrap, last, y_wrap)

    # tap buffers: two inverters on the fourth stage, fed over the pmos row
    tap = outputs[3][0]
    box("m1", tap - 0.145, y_tap - 0.17, tap + 0.145, y_tap + 0.17)
    stack(tap, y_tap)
    previous = None
    for x, net in zip(BUFFERS, (outb, out)):
        up = pmos(1.12, 0.13, x, yp)
        down = nmos(0.74, 0.13, x, ntop)
        strip(up.left, up.top, rail_vdd)
        strip(down.left, rail_vss, down.bottom)
        box("poly", up.gate - 0.065, ntop, up.gate + 0.065, yp)
        contact(x + 0.07, y_gate, jog_to=up.gate)
        strip(up.right, ntop, yp)
        if previous is None:
            stack(x + 0.07, y_gate)
            m3(tap, y_tap, x + 0.07, y_tap)
            m3(x + 0.07, y_tap, x + 0.07, y_gate)
        else:
            m1(previous - 0.08, y_gate, x + 0.07, y_gate)
        label("m1", net, up.right, yp - 0.15, 0.08)
        previous = up.right


ring_band(BAND_P, "PT", "PTB", LINE_DP)
ring_band(BAND_N, "NT", "NTB", LINE_DN)

# bias band with the mirror, the tail and the input pair
y1, y2, y3, y4, y5 = YB + 0.35, YB + 0.85, YB + 1.35, YB + 1.85, YB + 2.35
rail = YB - 2.4
place("ptap1", LEFT + 0.4, YB - 2.9, w="22.6u", l="1u")
stack(BUS_VSS, rail)

reference = nmos(1, 1, 0.0, YB)
off = nmos(0.3, 0.13, 2.1, YB)
tail_left = nmos(1, 1, 3.4, YB)
tail_right = nmos(1, 1, 15.2, YB)
for device in (reference, off, tail_left, tail_right):
    strip(device.left, rail, device.bottom)
gate_to(reference, y1)
strip(reference.right, reference.top, y5)
m1(reference.gate, y1, reference.right + 0.08, y1, 0.34)
via1(reference.right, y5)
gate_to(off, y1, pad_x=off.x + 0.07)
via1(off.x + 0.07, y1)
m2(BUS_ENB, y1, off.x + 0.07, y1)
via2(BUS_ENB, y1)
strip(off.right, off.top, y5)
via1(off.right, y5)
for device in (tail_left, tail_right):
    gate_to(device, y1)
    strip(device.gate, y1, y5)
    via1(device.gate, y5)
    strip(device.right, YB - 1.67, device.bottom)
    via1(device.right, YB - 1.5)
m2(tail_left.right, YB - 1.5, tail_right.right, YB - 1.5)
m2(BUS_NBIAS, y5, RESISTOR_X + 38.3, y5)
via2(BUS_NBIAS, y5)

# input pair A B B A between shorted dummies, the sources on one bar
pair = [nmos(1, 0.5, x, YB) for x in (5.6, 7.18, 8.76, 10.34, 11.92, 13.5)]
for dummy in (pair[0], pair[5]):
    box("m1", dummy.x + 0.07, rail, dummy.x + 1.11, dummy.bottom - 0.2)
    strip(dummy.left, rail, dummy.bottom)
    strip(dummy.right, rail, dummy.bottom)
    gate_to(dummy, YB - 1.35)
for device, gate_y, drain_y in zip(pair[1:5], (y1, y2, y2, y1), (y3, y4, y4, y3)):
    strip(device.left, YB - 1.6, device.bottom)
    gate_to(device, gate_y)
    via1(device.gate, gate_y)
    strip(device.right, device.top, drain_y + 0.17)
    via1(device.right, drain_y)
m1(pair[1].left - 0.08, YB - 1.5, pair[4].left + 0.08, YB - 1.5)
via1(9.7, YB - 1.5)
m2(pair[1].gate, y1, pair[4].gate, y1)
m2(pair[2].gate, y2, pair[3].gate, y2)
m2(LINE_DP, y3, pair[4].right, y3)
m2(LINE_DN, y4, pair[3].right, y4)
via2(LINE_DP, y3)
via2(LINE_DN, y4)
label("m2", "INP", 10.0, y1)
label("m2", "INN", 9.5, y2)

# reference switch in its own well, and the rhigh resistor along the bottom
switch = pmos(1, 0.13, -3.2, -0.5)
place("ntap1", -5.0, -0.5, w="1u", l="1u")
box("nwell", -5.24, -0.85, -2.0, 0.85)
via1(-4.5, 0.0)
m2(-4.5, 0.0, BUS_VDD, 0.0)
via2(BUS_VDD, 0.0)
gate_to(switch, -0.9)
via1(switch.gate, -0.9)
m2(switch.gate, -0.9, BUS_ENB, -0.9)
via2(BUS_ENB, -0.9)
label("m1", "VREFP", switch.left, 0.0, 0.08)
place("rhigh", RESISTOR_X, 0.5, rotation=270, w="0.5u", l="38u", b="0")
m1(switch.right - 0.08, 0.25, RESISTOR_X - 0.15, 0.25, 0.3)
via1(RESISTOR_X + 38.3, 0.25)
m2(RESISTOR_X + 38.3, 0.25, RESISTOR_X + 38.3, y5)

# buses and ports
top_n, top_p = BAND_N + ROW, BAND_P + ROW
m3(BUS_VDD, 0.0, BUS_VDD, top_p + RAIL_VDD)
m3(BUS_VSS, rail, BUS_VSS, top_p + RAIL_VSS)
m3(BUS_NBIAS, y5, BUS_NBIAS, top_p + Y_NBIAS)
m3(BUS_EN, top_n + Y_GATE, BUS_EN, top_p + Y_GATE)
m3(BUS_ENB, -0.9, BUS_ENB, y1)
# dp and dn rise at the left, clear of the Metal3 loop wires
m3(LINE_DP, y3, LINE_DP, top_p + Y_BIAS)
m3(LINE_DN, y4, LINE_DN, top_n + Y_BIAS)
m3(BUS_RUN, top_n + Y_RUN, BUS_RUN, top_p + Y_RUN)
label("m3", "VDD", BUS_VDD, top_n + 1.0)
label("m3", "VSS", BUS_VSS, top_n - 1.0)
label("m3", "EN", BUS_EN, top_n + 1.0)
label("m3", "ENB", BUS_ENB, 2.0)
label("m3", "RUN", BUS_RUN, top_n + 1.0)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
