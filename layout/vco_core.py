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

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
pcells = {}
cell = None  # the cell being drawn


def box(name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(kind, x, y, rotation=0, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(db.DCellInstArray(pcells[key].cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


class Mos:
    # one finger, placed by the lower left corner of its active
    def __init__(self, kind, w, l, x, y):
        place(kind, x, y, w=f"{w}u", l=f"{l}u", ng="1")
        self.x, self.y, self.w, self.l = x, y, w, l
        self.left = x + 0.15
        self.gate = x + 0.34 + l / 2
        self.right = x + l + 0.53
        self.bottom, self.top = y, y + w


def strip(x, y1, y2):
    box("m1", x - 0.08, y1, x + 0.08, y2)


def square(name, x1, y1, x2, y2, width):
    # square ends, so that a bend keeps its full width
    half = width / 2
    box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def m1(x1, y1, x2, y2, width=0.2):
    square("m1", x1, y1, x2, y2, width)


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
        box("poly", min(x, jog_to), y - 0.15, max(x, jog_to), y + 0.15)
    pad1(x, y)


def gate_to(device, y):
    # extend the gate poly from the active to y and land a contact there
    edge = device.top if y > device.top else device.bottom
    box("poly", device.gate - device.l / 2, edge, device.gate + device.l / 2, y)
    contact(device.gate, y)


def stack(x, y, low=1, high=2):
    # vias from metal low up to metal high; the top lands on a wire, the pads
    # between are big enough for the area rules
    for k in range(low, high + 1):
        half = 0.145 if k == high else 0.2
        if k == 1:
            pad1(x, y)
        else:
            box(f"m{k}", x - half, y - half, x + half, y + half)
        if k < high:
            box(f"via{k}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(name, net, x, y, half=0.1):
    box(name, x - half, y - half, x + half, y + half)
    box(name + "pin", x - half, y - half, x + half, y + half)
    cell.shapes(layer[name + "pin"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# one ring band
# Local y grows away from the input pair: VDD rail, pmos row, wiring gap, nmos
# row, VSS rail. The band is drawn once and placed twice, the N ring mirrored.
XL = -13.5                                        # left edge; the supply and RUN buses
BUS_VDD, BUS_VSS, BUS_RUN = XL + 0.4, XL + 1.2, XL + 2.0
Y_VDD, P_TOP, N_BOT, Y_VSS = 0.5, 9.6, 12.6, 15.7
Y_DP, Y_AUX, Y_SIG, Y_MP = 10.2, 10.8, 11.4, 12.0  # gap tracks: dp, run and tap, ring, mp
XR1 = XL + 3.0                                    # RUN buffer, loads, stages, tap
XLOAD = XR1 + 3.0
STAGES = [XLOAD + 5.8 + d for d in (0.0, 4.0, 7.3, 10.6, 13.9)]
TAPS = [STAGES[4] + 3.2, STAGES[4] + 5.1, STAGES[4] + 6.5]
XR = TAPS[2] + 1.8                                # right edge of the band
BAND = 6.8                                        # distance of a band from the axis


def pmos(w, l, x):
    return Mos("pmos", w, l, x, P_TOP - w)


def nmos(w, l, x):
    return Mos("nmos", w, l, x, N_BOT)


def to_vdd(device):
    strip(device.left, Y_VDD, device.bottom)


def to_vss(device):
    strip(device.left, device.top, Y_VSS)


def inverter(x, wp, wn, l, y_in):
    # pmos over nmos on one gate; the input lands left of it at y_in
    up, down = pmos(wp, l, x), nmos(wn, l, x)
    to_vdd(up)
    to_vss(down)
    box("poly", up.gate - l / 2, P_TOP, up.gate + l / 2, N_BOT)
    contact(x - 0.25, y_in, jog_to=up.gate + l / 2)
    strip(up.right, P_TOP - 0.1, N_BOT + 0.1)
    return x - 0.25, up.right


def ring_band():
    # rails and wells
    place("ntap1", XL, 0.0, w=f"{XR - XL:.2f}u", l="1u")
    place("ptap1", XL, Y_VSS - 0.5, w=f"{XR - XL:.2f}u", l="1u")
    box("nwell", XL - 0.31, -0.31, XR + 0.31, P_TOP + 0.31)
    box("psd", XR1 - 0.3, 1.3, TAPS[2] + 1.2, P_TOP + 0.3)
    stack(BUS_VDD, Y_VDD, 1, 3)
    stack(BUS_VSS, Y_VSS, 1, 3)

    # RUN buffer: RUN from its bus, the ring's own run signal out on Metal2
    pad, runb = inverter(XR1, 0.6, 0.4, 0.13, Y_AUX)
    stack(pad, Y_AUX)
    m2(BUS_RUN, Y_AUX, pad, Y_AUX)
    stack(BUS_RUN, Y_AUX, 2, 3)
    pad, run = inverter(XR1 + 1.5, 1.0, 0.5, 0.13, Y_SIG)
    m1(runb, Y_SIG, pad, Y_SIG)
    stack(run, Y_AUX)

    # diode load and its copy into the nmos diode
    load, copy = pmos(8, 0.5, XLOAD), pmos(8, 0.5, XLOAD + 1.5)
    diode = nmos(2, 1, XLOAD + 2.1)
    for device in (load, copy):
        to_vdd(device)
        gate_to(device, Y_DP)
        stack(device.gate, Y_DP)
    to_vss(diode)
    strip(load.right, P_TOP, Y_DP)
    m1(load.gate, Y_DP, load.right, Y_DP)
    strip(copy.right, P_TOP, Y_MP)
    gate_to(diode, Y_MP)
    strip(diode.right, Y_MP, N_BOT)
    m1(copy.right, Y_MP, diode.right, Y_MP)
    stack(diode.gate, Y_MP)

    # five starved stages; stage 1 a NAND with run
    outputs, inputs = [], []
    for k, x0 in enumerate(STAGES, start=1):
        starve, switch = pmos(8, 0.5, x0), pmos(0.6, 0.35, x0 + 1.5)
        pull = nmos(0.4, 0.35, x0 + 1.5)
        foot = nmos(2, 1, x0 - (1.71 if k == 1 else 0.45))
        to_vdd(starve)
        to_vss(foot)
        gate_to(starve, Y_DP)
        stack(starve.gate, Y_DP)
        gate_to(foot, Y_MP)
        stack(foot.gate, Y_MP)
        box("m1", starve.right - 0.08, P_TOP - 0.6, switch.left + 0.08, P_TOP)
        box("poly", switch.gate - 0.175, P_TOP, switch.gate + 0.175, N_BOT)
        contact(x0 + 1.55, Y_SIG, jog_to=switch.gate)
        strip(switch.right, P_TOP - 0.6, N_BOT + 0.4)
        if k == 1:
            stop = nmos(0.4, 0.35, x0 + 0.22)
            box("m1", foot.right - 0.08, N_BOT, stop.left + 0.08, N_BOT + 0.4)
            box("m1", stop.right - 0.08, N_BOT, pull.left + 0.08, N_BOT + 0.4)
            gate_to(stop, Y_AUX)
            stack(stop.gate, Y_AUX)
            reset = pmos(0.3, 0.13, x0 + 2.9)
            box("m1", switch.right - 0.08, P_TOP - 0.3, reset.left + 0.08, P_TOP)
            strip(reset.right, Y_VDD, reset.bottom)
            gate_to(reset, Y_AUX)
            stack(reset.gate, Y_AUX)
            m2(run, Y_AUX, reset.gate, Y_AUX)
        else:
            box("m1", foot.right - 0.08, N_BOT, pull.left + 0.08, N_BOT + 0.4)
        outputs.append(switch.right)
        inputs.append(x0 + 1.55)
    for k in range(4):
        m1(outputs[k], Y_SIG, inputs[k + 1], Y_SIG)
    m2(load.gate, Y_DP, STAGES[4] + 0.59, Y_DP)
    m2(copy.right, Y_MP, STAGES[4] - 0.45 + 0.84, Y_MP)
    # the loop closes on Metal3
    stack(outputs[4], Y_SIG, 1, 3)
    stack(inputs[0], Y_SIG, 1, 3)
    m3(inputs[0], Y_SIG, outputs[4], Y_SIG)

    # three inverters tap the fourth stage
    pad, tap_a = inverter(TAPS[0], 1.2, 0.8, 0.5, Y_AUX)
    stack(outputs[3], Y_AUX)
    stack(pad, Y_AUX)
    m2(outputs[3], Y_AUX, pad, Y_AUX)
    pad, tap = inverter(TAPS[1], 1.12, 0.74, 0.13, Y_SIG)
    m1(tap_a, Y_SIG, pad, Y_SIG)
    pad, complement = inverter(TAPS[2], 1.12, 0.74, 0.13, Y_SIG)
    m1(tap, Y_SIG, pad, Y_SIG)

    # decaps above the rows: dp to VDD, mp to VSS; each top plate comes down
    # through a Metal5 island onto its own track
    place("cmim", -3.0, 1.0, w="6u", l="6u")
    stack(-2.5, Y_VDD, 1, 5)
    box("tm1", -0.82, 6.0, 0.82, Y_DP + 0.82)
    place("cmim", 4.0, 9.9, w="6u", l="6u")
    stack(4.5, Y_VSS, 1, 5)
    box("tm1", 9.0, Y_MP - 0.82, 12.32, Y_MP + 0.82)
    for x, y in ((0.0, Y_DP), (11.5, Y_MP)):
        stack(x, y, 2, 5)
        box("m5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    return tap, complement


# the pair
# 16 fingers in one row on the axis, ABBABAAB twice: each B finger is an A
# finger turned by 180 degrees, so that the row turned about the centre swaps
# INP with INN and dp with dn. A fingers take INP below dp above the row.
G, D, T = 3.3, 3.9, 4.5
PITCH = 1.45
PATTERN = "ABBABAAB" * 2
SLOT = [(k - 7.5) * PITCH for k in range(16)]
EDGE = SLOT[15] + 0.75


def finger():
    place("nmos", -0.59, -2.5, w="5u", l="0.5u", ng="1")
    box("poly", -0.25, 2.5, 0.25, G)
    contact(0.0, G)
    stack(0.0, G)
    strip(0.44, 2.5, D)
    stack(0.44, D)
    strip(-0.44, -T, T)
    stack(-0.44, T)
    stack(-0.44, -T)


top = layout.create_cell("vco_core")
band = layout.create_cell("vco_ring")
unit = layout.create_cell("vco_pair_finger")
cell = band
PT_X, PTB_X = ring_band()
cell = unit
finger()
cell = top

top.insert(db.DCellInstArray(band.cell_index(), db.DCplxTrans(1, 0, False, 0, BAND)))
top.insert(db.DCellInstArray(band.cell_index(), db.DCplxTrans(1, 0, True, 0, -BAND)))
for x, kind in zip(SLOT, PATTERN):
    top.insert(db.DCellInstArray(unit.cell_index(), db.DCplxTrans(1, 0 if kind == "A" else 180, False, x, 0)))
for y in (G, D, -G, -D):
    m2(-EDGE, y, EDGE, y)

# dp and dn rise on Metal3 at the centre into their bands
for sign in (1, -1):
    stack(0.0, sign * D, 2, 3)
    m3(0.0, sign * D, 0.0, sign * (BAND + Y_DP))

# tail (four in parallel) and reference diode right of the pair, on the axis
TAILS = [12.4 + 2.1 * k for k in range(4)]
XREF = 12.4 + 2.1 * 4
Y_RAIL, Y_NBIAS = 5.4, 1.3
for y in (Y_RAIL, -Y_RAIL):
    place("ptap1", XL, y - 0.5, w=f"{XREF + 2.2 - XL:.2f}u", l="1u")
    stack(BUS_VSS, y, 1, 3)
for x in TAILS + [XREF]:
    device = Mos("nmos", 1, 1, x, -0.5)
    strip(device.left, -Y_RAIL, Y_RAIL)
    gate_to(device, Y_NBIAS)
    if x == XREF:
        strip(device.right, device.top, Y_NBIAS)
        m1(device.gate, Y_NBIAS, device.right, Y_NBIAS)
        stack(device.right, Y_NBIAS)
    else:
        stack(device.gate, Y_NBIAS)
        strip(device.right, -T, T)
        stack(device.right, T)
        stack(device.right, -T)
for y in (T, -T):
    m2(-EDGE, y, TAILS[3] + 1.53, y)

# rhigh along the right edge: VREFP at the top, nbias at the bottom
XRES = 24.0
place("rhigh", XRES, -19.0, w="0.5u", l="38u", b="0")
m2(TAILS[0] + 0.84, Y_NBIAS, 23.2, Y_NBIAS)
m2(23.2, Y_NBIAS, 23.2, -19.28)
m2(23.2, -19.28, XRES + 0.25, -19.28)
stack(XRES + 0.25, -19.28)
label("m1", "VREFP", XRES + 0.25, 19.28, 0.08)

# buses and ports; each band's rails meet the others only on the buses
m3(BUS_VDD, BAND + Y_VDD, BUS_VDD, -BAND - Y_VDD, 0.4)
m3(BUS_VSS, BAND + Y_VSS, BUS_VSS, -BAND - Y_VSS, 0.4)
m3(BUS_RUN, BAND + Y_AUX, BUS_RUN, -BAND - Y_AUX, 0.4)
label("m3", "VDD", BUS_VDD, 0.0)
label("m3", "VSS", BUS_VSS, 0.0)
label("m3", "RUN", BUS_RUN, 0.0)
label("m2", "INP", 0.0, G)
label("m2", "INN", 0.0, -G)
y_out = (P_TOP + N_BOT) / 2
for sign, names in ((1, ("PT", "PTB")), (-1, ("NT", "NTB"))):
    for x, net in zip((PT_X, PTB_X), names):
        label("m1", net, x, sign * (BAND + y_out), 0.08)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
