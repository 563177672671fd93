import os
import sys

import klayout.db as db

STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_decide.gds"

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layout.read(os.path.join(STDCELL, "gds", "sg13g2_stdcell.gds"))
top = layout.create_cell("vco_decide")

LAYERS = {
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m2pin": (10, 2), "m3pin": (30, 2),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

# via spots on the kit's Metal1 pins, in cell coordinates
PINS = {
    "sg13g2_inv_1": {"A": (0.465, 1.685), "Y": (0.97, 1.685)},
    "sg13g2_nor2_1": {"A": (0.455, 1.685), "B": (1.475, 1.685), "Y": (0.975, 0.9)},
    "sg13g2_nand2_1": {"A": (1.435, 1.685), "B": (0.475, 1.685), "Y": (0.96, 1.685)},
    "sg13g2_and2_1": {"A": (0.44, 0.68), "B": (0.975, 1.65), "X": (2.155, 2.0)},
    "sg13g2_or3_1": {"A": (1.905, 1.7), "B": (1.325, 1.7), "C": (0.66, 1.7), "X": (2.875, 2.69)},
    "sg13g2_a21o_1": {"A1": (2.395, 1.76), "A2": (2.865, 0.685), "B1": (1.9, 1.76), "X": (0.385, 2.63)},
    "sg13g2_dlygate4sd1_1": {"A": (0.54, 1.685), "X": (3.56, 2.69)},
    "sg13g2_dfrbp_1": {"D": (0.43, 1.48), "D_TOP": (0.43, 1.78), "D_BOTTOM": (0.43, 1.18),
                       "RESET_B": (2.45, 1.74), "CLK": (6.72, 1.68), "Q": (13.35, 2.63)},
}
WIDTH = {"sg13g2_inv_1": 1.44, "sg13g2_nor2_1": 1.92, "sg13g2_nand2_1": 1.92, "sg13g2_and2_1": 2.4,
         "sg13g2_or3_1": 3.36, "sg13g2_a21o_1": 3.36, "sg13g2_dlygate4sd1_1": 3.84, "sg13g2_dfrbp_1": 13.92,
         "sg13g2_fill_1": 0.48, "sg13g2_fill_2": 0.96}
ROW = 3.78
# open Metal3 on wn and qn, for the loads that only their twins have (the
# arbiter's D on wp, the decision gate's B1 on qp), lengths from extraction
WN_DUMMY, QN_DUMMY = 7.3, 2.0
EDGE = 17.28                      # half width, 36 sites of 0.48 um on each side of the axis
side = 1                          # -1 draws the mirror image about x = 0
cells = {}


def place(name, kind, x, row, flip=False):
    # x is the left edge; odd rows are flipped about their centre line so that
    # neighbouring rows share rails; flip turns a cell about its vertical axis
    kind = "sg13g2_" + kind
    width = WIDTH[kind]
    y0 = row * ROW
    if side < 0:
        x, flip = -x - width, not flip
    if flip:
        trans = db.DCplxTrans(1, 180, row % 2 == 0, x + width, y0 + (ROW if row % 2 else 0))
    else:
        trans = db.DCplxTrans(1, 0, row % 2 == 1, x, y0 + (ROW if row % 2 else 0))
    top.insert(db.DCellInstArray(layout.cell(kind).cell_index(), trans))
    if name:
        cells[name] = (kind, x, y0, row % 2 == 1, flip)


def fill(x1, x2, row):
    x = x1
    while x2 - x > 0.9:
        place(None, "fill_2", x, row)
        x += 0.96
    if x2 - x > 0.4:
        place(None, "fill_1", x, row)


def pin(name, port):
    # position of a pin's via in the top cell, in the frame of the side drawn
    kind, x, y0, flipped_row, flip = cells[name]
    px, py = PINS[kind][port]
    gx = x + (WIDTH[kind] - px if flip else px)
    return round(side * gx, 3), round(y0 + (ROW - py if flipped_row else py), 3)


def box(name, x1, y1, x2, y2):
    x1, x2 = side * x1, side * x2
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(x, y, pad=0.0):
    box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if pad:
        box("m2", x - pad, y - pad, x + pad, y + pad)


def via2(x, y):
    box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def m2(x, y1, y2):
    box("m2", x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


def jumper(x1, x2, y):
    # Metal2 between neighbouring pins at pin height
    via1(x1, y)
    via1(x2, y)
    box("m2", min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def m3(y, x1, x2):
    box("m3", min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def drop(x, y, track, contact=True):
    # from a pin up or down on Metal2 to a Metal3 track
    if contact:
        via1(x, y)
    m2(x, y, track)
    via2(x, track)


def hop(x, y1, y2):
    via2(x, y1)
    m2(x, y1, y2)
    via2(x, y2)


def net(track, taps, ends=()):
    for x, y in taps:
        drop(x, y, track)
    xs = [x for x, _ in taps] + list(ends)
    m3(track, min(xs), max(xs))


def label(name, text, x, y, half=0.1):
    box(name, x - half, y - half, x + half, y + half)
    box(name + "pin", x - half, y - half, x + half, y + half)
    top.shapes(layer[name + "pin"]).insert(db.DText(text, db.DTrans(db.DVector(side * x, y))))


# rows, bottom up: gates and mutex, detectors, loop delay and late flags,
# flags, arming
# The P half is drawn at x < 0 and its image makes the N half.
for side in (1, -1):
    q = "p" if side > 0 else "n"
    fill(-EDGE, -16.32, 0)
    place(f"xarmclk{q}", "inv_1", -16.32, 0)
    for k in range(3):
        place(f"xdz{k + 1}{q}", "inv_1", -14.88 + 1.44 * k, 0)
    place(f"xdz4{q}", "dlygate4sd1_1", -10.56, 0)
    place(f"xgate{q}", "nor2_1", -6.72, 0)
    place(f"xgrant{q}", "inv_1", -4.8, 0)
    place(f"xmut{q}", "nand2_1", -3.36, 0)
    place(f"xdet{q}", "dfrbp_1", -EDGE, 1)
    fill(-EDGE, -15.36, 2)
    place(f"x{q}late", "nand2_1", -15.36, 2)
    fill(-13.44, -12.48, 2)
    fill(-EDGE, -13.92, 3)
    fill(-EDGE, -13.92, 4)
    place(f"xarm{q}", "dfrbp_1", -13.92, 4, flip=True)
side = 1
place(None, "fill_1", -1.44, 0)
place("xloop", "and2_1", -0.96, 0)
place("xdone", "or3_1", -3.36, 1)
place("xdec", "a21o_1", 0.0, 1)
for k in range(6):
    place(f"xrd{k + 1}", "inv_1", -5.28 - 1.44 * k, 2, flip=True)
fill(-3.84, 4.32, 2)
place("xenb", "inv_1", 4.32, 2)
place("xrun", "nor2_1", 5.76, 2)
fill(7.68, 12.48, 2)
place("xarb", "dfrbp_1", -13.92, 3, flip=True)
place("xforced", "dfrbp_1", 0.0, 3)

# supply straps outside the rows, both sides alike
for side in (1, -1):
    for k in range(6):
        y = k * ROW
        x = -18.4 if k % 2 == 0 else -17.8
        box("m1", -EDGE + 0.1, y - 0.22, x - 0.2, y + 0.22)
        via1(x, y)
    box("m2", -18.55, -0.3, -18.25, 4 * ROW + 0.3)
    box("m2", -17.95, ROW - 0.3, -17.65, 5 * ROW + 0.3)
side = 1
label("m2", "VSS", -18.4, 2 * ROW)
label("m2", "VDD", -17.8, 2 * ROW)

# ring twins
# The N twin of every P wire is its mirror image, except where a shared cell
# takes the two nets on different pins.
for side in (1, -1):
    q = "p" if side > 0 else "n"
    ring = "PT" if side > 0 else "NT"

    # ring tap into the arming clock, the dead zone, the mutex and the loop
    # gate; each side ends on its own pin of xloop, and the PT lead is the
    # shorter by what the larger A pin and fdec's longer drop beside the
    # late flag tap add, as extracted; the NT lead runs past the row edge
    loop_pin = pin("xloop", "A" if side > 0 else "B")
    port = -EDGE + 1.425 if side > 0 else -EDGE - 0.14
    net(1.165, [pin(f"xarmclk{q}", "A"), pin(f"xdz1{q}", "A"), pin(f"xmut{q}", "A"), loop_pin], ends=[port])
    label("m3", ring, port + 0.1, 1.165)

    # late flag from its own ring's tap and arming flop; the A drop steps
    # over to xdz1's input column on the arming clock's track to clear the
    # pz1 jumper below
    x, y = pin(f"x{q}late", "A")
    tap = pin(f"xdz1{q}", "A")[0]
    drop(x, y, 2.5)
    m3(2.5, x, tap)
    hop(tap, 2.5, 1.165)
    x, y = pin(f"x{q}late", "B")
    via1(x, y)
    box("m2", x - 0.145, y - 0.1, pin(f"xdet{q}", "RESET_B")[0] + 0.1, y + 0.1)

    # dead zone and detector clock
    jumper(pin(f"xdz1{q}", "Y")[0], pin(f"xdz2{q}", "A")[0], 1.685)
    jumper(pin(f"xdz2{q}", "Y")[0], pin(f"xdz3{q}", "A")[0], 1.685)
    jumper(pin(f"xdz3{q}", "Y")[0], pin(f"xdz4{q}", "A")[0], 1.685)
    x, y = pin(f"xdz4{q}", "X")
    gate = pin(f"xgate{q}", "A")
    via1(x, y)
    box("m2", x - 0.145, y - 0.1, gate[0] + 0.1, y + 0.1)
    m2(gate[0], gate[1], y)
    via1(*gate)
    net(3.0, [pin(f"xgate{q}", "Y"), pin(f"xdet{q}", "CLK")])

    # grant into the arbiter flop; the N grant ends open over xforced's D,
    # so that both grant buffers see the same wire
    x, y = pin(f"xgrant{q}", "Y")
    drop(x, y, 3.9)
    m3(3.9, x, -3.3)
    hop(-3.3, 3.9, 14.6)
    m3(14.6, -3.3, -0.43)
    if side > 0:
        x, y = pin("xarb", "D_BOTTOM")
        drop(x, y, 14.6)
    else:
        drop(-0.43, 13.94, 14.6, contact=False)
        m3(14.6, -3.3, -3.3 - WN_DUMMY)

    # arming clock up the outer edge, clear of the capture delay, to the top row
    x, y = pin(f"xarmclk{q}", "Y")
    drop(x, y, 2.5)
    m3(2.5, x, -16.0)
    x, y = pin(f"xarm{q}", "CLK")
    hop(-16.0, 2.5, y)
    via1(x, y, pad=0.2)
    net(y, [(x, y)], ends=[-16.0])

    # arming flop's output into the detector's reset
    x, y = pin(f"xarm{q}", "Q")
    via1(x, y, pad=0.2)
    net(y, [(x, y), pin(f"xdet{q}", "RESET_B")])
side = 1

# mutex: each grant net runs on the upper track on its own side and on the
# lower one across the axis; the stepping net goes over the other on a middle
# track, which keeps the two nets the same length
def grants(simple, stepping):
    for x, y in (pin(f"xmut{simple}", "Y"), pin(f"xgrant{simple}", "A")):
        drop(x, y, 3.3)
    drop(*pin(f"xmut{stepping}", "B"), 2.3)
    m3(3.3, pin(f"xgrant{simple}", "A")[0], 0.0)
    hop(0.0, 3.3, 2.3)
    m3(2.3, 0.0, pin(f"xmut{stepping}", "B")[0])
    for x, y in (pin(f"xmut{stepping}", "Y"), pin(f"xgrant{stepping}", "A")):
        drop(x, y, 3.3)
    drop(*pin(f"xmut{simple}", "B"), 2.3)
    m3(3.3, 0.55, pin(f"xgrant{stepping}", "A")[0])
    hop(0.55, 3.3, 2.8)
    m3(2.8, 0.55, -0.55)
    hop(-0.55, 2.8, 2.3)
    m3(2.3, -0.55, pin(f"xmut{simple}", "B")[0])


# drawn mirrored, so that gp steps: the other way round gp extracted 2.7 %
# under gn, because LOOP rises beside the stepping net
side = -1
grants("n", "p")
side = 1

# late flags across the axis into the other side's detector D: each runs on
# the upper track on its own side and on the lower one across, and nlate steps
# over plate on the middle track
# The swap sits right of the axis, between the grant hops and the EN drop,
# because forced runs under the lower track mostly on the N side; with the
# swap at the axis plate extracted 7.8 % over nlate.
LATE_OWN, LATE_STEP, LATE_CROSS, LATE_SWAP = 8.72, 8.28, 7.84, 4.8
drop(*pin("xplate", "Y"), LATE_OWN)
m3(LATE_OWN, pin("xplate", "Y")[0], LATE_SWAP)
hop(LATE_SWAP, LATE_OWN, LATE_CROSS)
net(LATE_CROSS, [pin("xdetn", "D")], ends=[LATE_SWAP])
drop(*pin("xnlate", "Y"), LATE_OWN)
m3(LATE_OWN, LATE_SWAP + 0.55, pin("xnlate", "Y")[0])
hop(LATE_SWAP + 0.55, LATE_OWN, LATE_STEP)
m3(LATE_STEP, LATE_SWAP + 0.55, LATE_SWAP - 0.55)
hop(LATE_SWAP - 0.55, LATE_STEP, LATE_CROSS)
net(LATE_CROSS, [pin("xdetp", "D")], ends=[LATE_SWAP - 0.55])

# detector outputs into the done and decision gates
net(4.45, [pin("xdetp", "Q"), pin("xdone", "A"), pin("xdec", "B1")])
net(6.4, [pin("xdetn", "Q"), pin("xdone", "B")], ends=[pin("xdone", "B")[0] - QN_DUMMY])

# done back to both detector clock gates and to the run gate
x, y = pin("xdone", "X")
drop(x, y, 10.6)
via2(x, 5.3)
net(5.3, [pin("xgatep", "B"), pin("xgaten", "B")], ends=[x])
net(10.6, [pin("xrun", "B")], ends=[x])
label("m3", "DONE", 6.2, 10.6)

# loop rate into the capture delay
x, y = pin("xloop", "X")
drop(x, y, 9.9)
net(9.9, [pin("xrd1", "A")], ends=[x])
label("m3", "LOOP", -2.0, 9.9)
for k in range(1, 6):
    jumper(pin(f"xrd{k}", "Y")[0], pin(f"xrd{k + 1}", "A")[0], pin(f"xrd{k}", "Y")[1])
net(11.0, [pin("xrd6", "Y"), pin("xarb", "CLK")])

# flags: forced and the arbiter's winner
net(6.9, [pin("xarb", "Q"), pin("xdec", "A1")])
net(7.4, [pin("xforced", "Q"), pin("xdone", "C"), pin("xdec", "A2")])
# xforced's D held at VDD
x, y = pin("xforced", "D_TOP")
via1(x, y)
m2(x, y, 3 * ROW)
via1(x, 3 * ROW)

# enable, its inverse and run
net(12.2, [pin("xarb", "RESET_B"), pin("xforced", "RESET_B"), pin("xenb", "A"),
           pin("xarmp", "RESET_B"), pin("xarmn", "RESET_B")])
net(17.4, [pin("xarmp", "D_TOP"), pin("xarmp", "RESET_B"), pin("xarmn", "D_TOP"), pin("xarmn", "RESET_B")])
label("m3", "EN", -1.5, 17.4)
jumper(pin("xenb", "Y")[0], pin("xrun", "A")[0], pin("xenb", "Y")[1])
label("m2", "ENB", 5.75, pin("xenb", "Y")[1])

# ports on single pins
for name, port, text in (("xrun", "Y", "RUN"), ("xdec", "X", "DEC"), ("xforced", "CLK", "FORCE")):
    x, y = pin(name, port)
    via1(x, y, pad=0.2)
    label("m2", text, x, y)

# keep only the kit cells in use
for cell in [layout.cell(index) for index in layout.each_top_cell()]:
    if cell.name != "vco_decide":
        cell.prune_cell()

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
