# ============================================================================
# dco_core.py   layout of the DCO core from the kit's PCells
# ============================================================================

import pya

# ----------------------------------------------------------------------------
# Device sizes (um), as in the DCO core schematic
# ----------------------------------------------------------------------------
# Transistors are given as (w, fingers). The fingers may differ from the
# schematic's ng, since LVS compares the total width of parallel fingers; the
# finger width w / fingers must stay on the 5 nm grid. Legs and tail switches
# are drawn as two mirrored halves, so their finger counts are even.

#                   w                                        fingers
PAIR           = (60.0,                                      15)
LIMITER        = (160.0,                                     40)
DIODE          = (15.0,                                      6)
LEG            = ([12.0, 24.0, 48.0, 96.0, 192.0, 384.0],    [2, 4, 8, 16, 32, 64])
TAIL_SWITCH    = ([3.0, 6.0, 12.0, 24.0, 48.0, 96.0],        [2, 4, 8, 16, 32, 64])
COARSE_SWITCH  = ([13.5, 27.0, 54.0, 108.0, 216.0],          [2, 4, 8, 16, 32])
PULLDOWN       = ([1.5, 3.0, 6.0, 12.0, 24.0],               [1, 2, 4, 8, 16])
INVERTER_N     = ([1.0, 2.0, 4.0, 8.0, 16.0],                [1, 2, 4, 8, 16])
INVERTER_P     = ([2.0, 4.0, 8.0, 16.0, 32.0],               [1, 2, 4, 8, 16])
FINE           = (4.8,                                       16)
SUB            = ([0.3, 0.6, 1.2, 2.4],                      [1, 2, 4, 8])
PROP           = (0.42,                                      1)

COARSE_MIM = [4.34, 6.14, 8.685, 12.03, 17.02]
PAD_MIM    = 16.0
BANK_MIM   = 44.0
LIMG_MIM   = 22.0
LIM_MIM    = 10.0
FILT_MIM   = 18.385                                                   # two in parallel, 26 x 26 in all
VBANK_MIM  = 10.0
FINE_MIM   = 8.16
SUB_MIM    = [2.04, 2.89, 4.08, 5.77]
PROP_MIM   = 2.415

#             w     l
R_LIM_HI  = (0.5,  15.4)
R_LIM_LO  = (0.5,  42.2)
R_LIMG    = (0.5,  9.6)
R_FLAT    = (1.0,  20.4)
R_FILT    = (0.5,  0.6)
R_DIV_HI  = (2.0,  3.84)
R_DIV_LO  = (2.0,  5.76)
R_BANK    = (0.5,  2.4)
R_CDIV    = (0.5,  76.8)                                              # cdh and cdl as two in series
R_CBIAS   = (0.5,  76.8)

L_MIN, L_TAIL = 0.13, 0.26

# ----------------------------------------------------------------------------
# Layers and drawing primitives
# ----------------------------------------------------------------------------

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
          "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
          "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
#            size  space below above
CUT_RULE = [(0.19, 0.29, 0.05, 0.05)] * 4 + [(0.42, 0.42, 0.10, 0.42), (0.90, 1.06, 0.50, 0.50)]
PAD_MIN = {"Metal1": 0.31, "Metal5": 0.62, "TopMetal1": 1.64, "TopMetal2": 2.0}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("dco_core")
half = layout.create_cell("dco_core_half")


def snap(value):
    return round(value * 200) / 200


def rect(cell, layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(LAYERS[layer], 0)).insert(box)


def wire(cell, layer, x1, y1, x2, y2, width=0.3):
    """A straight run of width centred on the line between two points."""
    if abs(y2 - y1) < abs(x2 - x1):
        rect(cell, layer, x1, y1 - width / 2, x2, y1 + width / 2)
    else:
        rect(cell, layer, x1 - width / 2, y1, x1 + width / 2, y2)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer], 25)).insert(pya.DText(text, snap(x), snap(y)))


def via(cell, x, y, bottom, upper, columns=1, rows=1):
    x, y = snap(x), snap(y)
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in range(first, last):
        size, space, below, above = CUT_RULE[level]
        width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
        for column in range(columns):
            for row in range(rows):
                x0, y0 = x - width / 2 + column * (size + space), y - height / 2 + row * (size + space)
                rect(cell, CUTS[level], x0, y0, x0 + size, y0 + size)
        for metal, enclosure in ((METALS[level], below), (METALS[level + 1], above)):
            side = PAD_MIN.get(metal, 0.40)
            half_x, half_y = max(width / 2 + enclosure, side / 2), max(height / 2 + enclosure, side / 2)
            rect(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)


def place(cell, child, x, y, transform=pya.DTrans.R0):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(transform, pya.DVector(snap(x), snap(y)))))


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


def um(value):
    return "%gu" % round(value, 4)


# ----------------------------------------------------------------------------
# Transistor with gate strap and source and drain bars
# ----------------------------------------------------------------------------
# The kit's PCell draws no gate contact, so a poly strap over the finger ends
# carries one contact a finger and a Metal1 bar. Odd strips (drains) reach a
# Metal2 bar along the top of the active area. Even strips (sources) reach a
# Metal2 bar along its bottom ("bar"), run down in Metal1 to a tap ("tap"), or,
# for a varactor, join every strip in a Metal1 bar below ("tied").

class Transistor:
    made = {}

    def __init__(self, ws, ng, length, kind="nmos", source="bar"):
        self.ws, self.ng, self.length = ws, ng, length
        pitch = length + 0.38
        self.width = ng * pitch + 0.30
        self.strips = [0.15 + i * pitch for i in range(ng + 1)]
        self.fingers = [0.34 + length / 2 + i * pitch for i in range(ng)]
        self.gate_y = ws + 0.35
        height = 0.29 if ws < 2 else min(1.0, ws / 2 - 0.4)
        self.top = (ws - 0.1 - height, ws - 0.1)
        self.bottom = (0.1, 0.1 + height)
        key = (ws, ng, length, kind, source)
        if key not in Transistor.made:
            Transistor.made[key] = self.draw(kind, source, height)
        self.cell = Transistor.made[key]

    def draw(self, kind, source, height):
        ws, length = self.ws, self.length
        cell = layout.create_cell("%s_%g_%d_%g_%s" % (kind, ws, self.ng, length, source))
        place(cell, pcell(kind, w=um(ws * self.ng), l=um(length), ng=self.ng), 0, 0)

        # gate strap
        left, right = self.fingers[0] - 0.15, self.fingers[-1] + 0.15
        rect(cell, "GatPoly", left, ws + 0.14, right, ws + 0.56)
        for x in self.fingers:
            rect(cell, "Cont", x - 0.08, ws + 0.27, x + 0.08, ws + 0.43)
        rect(cell, "Metal1", self.fingers[0] - 0.13, ws + 0.25, self.fingers[-1] + 0.13, ws + 0.45)

        # source and drain
        bars = [(self.strips[1::2], self.top)]
        if source == "bar":
            bars.append((self.strips[0::2], self.bottom))
        if source == "tap":
            for x in self.strips[0::2]:
                rect(cell, "Metal1", x - 0.08, -1.5, x + 0.08, 0)
        if source == "tied":
            bars = []
            for x in self.strips:
                rect(cell, "Metal1", x - 0.08, -0.5, x + 0.08, 0)
            rect(cell, "Metal1", self.strips[0] - 0.08, -0.5, self.strips[-1] + 0.08, -0.2)
        cuts = max(1, int((height + 0.19) / 0.48))
        for strips, (low, high) in bars:
            for x in strips:
                rect(cell, "Metal1", x - 0.125, low, x + 0.125, high)
                for n in range(cuts):
                    y = (low + high) / 2 + (n - (cuts - 1) / 2) * 0.48
                    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            rect(cell, "Metal2", strips[0] - 0.15, low, strips[-1] + 0.15, high)
        return cell


def span(fingers, length):
    """Width of the active area of a transistor."""
    return fingers * (length + 0.38) + 0.30


def transistor(cell, x, y, w, fingers, length, kind="nmos", source="bar", flip=False):
    """Place a transistor with the lower left of its active area at (x, y)."""
    ws = snap(w / fingers)
    device = Transistor(ws, fingers, length, kind, source)
    if flip:
        place(cell, device.cell, x, y + ws, pya.DTrans.M0)
    else:
        place(cell, device.cell, x, y)
    device.x, device.y = x, y
    return device


def ptap(cell, x1, y1, x2, y2):
    place(cell, pcell("ptap1", w=um(x2 - x1), l=um(y2 - y1)), x1, y1)
    rect(cell, "Metal1", x1, y1, x2, y2)


def ntap(cell, x1, y1, x2, y2):
    place(cell, pcell("ntap1", w=um(x2 - x1), l=um(y2 - y1)), x1, y1)
    rect(cell, "Metal1", x1, y1, x2, y2)


def resistor(cell, x, y, size, across=False):
    """An rppd with its body's lower left at (x, y); returns the centres of its two heads."""
    w, length = size
    device = pcell("rppd", w=um(w), l=um(length), b=0)
    if across:
        place(cell, device, x + length, y, pya.DTrans.R90)
        return (x - 0.28, y + w / 2), (x + length + 0.28, y + w / 2)
    place(cell, device, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + length + 0.28)


def mim(cell, x, y, side):
    place(cell, pcell("cmim", w=um(side), l=um(side)), x, y)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Everything mirrored about the tank axis (x = 0) is drawn once for the outp
# side (x < 0) in dco_core_half and placed twice. Crossings, the devices on the
# axis and the labels are drawn in the top cell.

RAIL_X, RAIL_W = -80.0, 5.0           # outp rail, TopMetal1
MIM_RIGHT = -51.5                     # right edge of the tank MIM column
TAB_X = -49.3                         # bottom plate via stacks of that column
LEG_WS = LEG[0][0] / LEG[1][0]
LEG_Y, SWITCH_Y = 2.5, LEG_WS + 4.0
FILT_X, FILT_Y = RAIL_X + 0.6, -4.5       # tail filter MIM halves
BUNDLE_Y = 13.0                       # tail and leg lines, 0.6 um apart
PAIR_Y = 20.0
CROSS_Y, LIMG_Y = 25.2, 27.5
LIMG_R_Y = 29.0                       # limiter gate resistors
VLIM_Y = LIMG_R_Y + R_LIMG[1] + 0.28
COARSE_Y = 45.0
RES_Y = COARSE_Y + 9.5                # bodies of the coarse bias resistors
RES_X = [-44.0 + 1.6 * i for i in range(15)]
COARSE_WS = [w / n for w, n in zip(*COARSE_SWITCH)]
ROW_H = [snap(max(side + 2.0, ws + 1.5) / 2) * 2 for side, ws in zip(COARSE_MIM, COARSE_WS)]
ROW_Y = [COARSE_Y + 9.0 + sum(ROW_H[:k]) for k in range(5)]
INV_Y = ROW_Y[-1] + ROW_H[-1] + 2.0
SLOT_Y = RES_Y + 83.5                 # decoupling MIM slots, 10 um rows of 4 code lines
CODE_Y = [SLOT_Y + 1.25 + 2.5 * k for k in range(40)]
VARACTOR_LEFT = -37.5
VSS_X = -20.0                         # vss strap, Metal5, into the decoupling plate
SPINE_X = VARACTOR_LEFT - 1.2
BANK_R_Y = CODE_Y[-1] + 2.5           # bank node resistors, vbank line on their top heads
VBANK_Y = BANK_R_Y + R_BANK[1] + 0.28
BANK_MID = (CODE_Y[0] + CODE_Y[-1]) / 2 + 0.6


def tab(cell, x_mim_right, y, bottom_layer):
    """Metal5 tab from a MIM's bottom plate to a via stack."""
    rect(cell, "Metal5", x_mim_right, y - 0.6, TAB_X + 0.4, y + 0.6)
    via(cell, TAB_X, y, bottom_layer, "Metal5", 2, 2)


def tank_mim(cell, side, y_centre):
    """MIM of the outp column with its top plate strapped to the rail."""
    x0 = MIM_RIGHT - side
    mim(cell, x0, y_centre - side / 2, side)
    rect(cell, "TopMetal1", RAIL_X + RAIL_W - 0.5, y_centre - side / 2 + 0.6, x0 + side - 0.6, y_centre + side / 2 - 0.6)


# ----------------------------------------------------------------------------
# Half cell: tail DAC halves
# ----------------------------------------------------------------------------

x = -span(DIODE[1], L_TAIL) / 2 - 1.5
switches = []
for k in range(6):
    fingers = LEG[1][k] // 2
    leg = transistor(half, x - span(fingers, L_TAIL), LEG_Y, LEG[0][k] / 2, fingers, L_TAIL, source="tap")
    centre = leg.x + leg.width / 2
    fingers = TAIL_SWITCH[1][k] // 2
    switch = transistor(half, centre - span(fingers, L_MIN) / 2, SWITCH_Y, TAIL_SWITCH[0][k] / 2, fingers, L_MIN)
    switches.append(switch)
    riser = leg.x + leg.width + 0.75

    # drain to switch and to the leg line
    wire(half, "Metal2", leg.x + leg.strips[1] - 0.15, LEG_Y + sum(leg.top) / 2, riser + 0.2, LEG_Y + sum(leg.top) / 2, leg.top[1] - leg.top[0])
    rect(half, "Metal2", switch.x + switch.strips[0] - 0.15, SWITCH_Y + switch.bottom[0], riser + 0.2, SWITCH_Y + switch.bottom[1])
    via(half, riser, LEG_Y + sum(leg.top) / 2, "Metal2", "Metal3")
    via(half, riser, SWITCH_Y + sum(switch.bottom) / 2, "Metal2", "Metal3")
    wire(half, "Metal3", riser, LEG_Y + sum(leg.top) / 2, riser, BUNDLE_Y + 0.6 * k, 0.3)
    via(half, riser, BUNDLE_Y + 0.6 * k, "Metal3", "Metal4")
    wire(half, "Metal4", riser, BUNDLE_Y + 0.6 * k, 0, BUNDLE_Y + 0.6 * k)

    # code gate to the tail line
    gate_x = switch.x + switch.fingers[len(switch.fingers) // 2]
    via(half, gate_x, SWITCH_Y + switch.gate_y, "Metal1", "Metal3")
    wire(half, "Metal3", gate_x, SWITCH_Y + switch.gate_y, gate_x, BUNDLE_Y + 0.6 * k)
    via(half, gate_x, BUNDLE_Y + 0.6 * k, "Metal2", "Metal3")
    wire(half, "Metal2", gate_x, BUNDLE_Y + 0.6 * k, 0, BUNDLE_Y + 0.6 * k)

    # mirror gates
    for n in range(0, leg.ng, 4):
        via(half, leg.x + leg.fingers[n], LEG_Y + leg.gate_y, "Metal1", "Metal2")
    x = leg.x - 1.5

# mirror gate line and tail line
wire(half, "Metal2", -59.0, LEG_Y + LEG_WS + 0.35, 0, LEG_Y + LEG_WS + 0.35, 0.29)
wire(half, "Metal2", switches[-1].x, SWITCH_Y + sum(switches[0].top) / 2, 0, SWITCH_Y + sum(switches[0].top) / 2, 0.29)

# filter MIM half
mim(half, FILT_X, FILT_Y, FILT_MIM)
rect(half, "TopMetal1", FILT_X + FILT_MIM - 1.0, LEG_Y + LEG_WS - 0.47, -57.68, LEG_Y + LEG_WS + 1.17)
via(half, -58.5, LEG_Y + LEG_WS + 0.35, "Metal2", "TopMetal1")
rect(half, "Metal5", FILT_X + FILT_MIM, FILT_Y + 0.6, -57.5, FILT_Y + 1.8)
via(half, -58.0, FILT_Y + 1.2, "Metal1", "Metal5")
ptap(half, -59.0, FILT_Y + 0.6, -57.0, FILT_Y + 1.8)

# ----------------------------------------------------------------------------
# Half cell: pair, limiter and guard ring
# ----------------------------------------------------------------------------

pair = transistor(half, -2.0 - span(PAIR[1], L_MIN), PAIR_Y, *PAIR, L_MIN)
limiter = transistor(half, -14.5 - span(LIMITER[1], L_MIN), PAIR_Y, *LIMITER, L_MIN)

# tail plate under the pair
rect(half, "Metal2", pair.x + pair.strips[0] - 0.15, PAIR_Y - 1.1, 0, PAIR_Y + pair.bottom[1])

# outp from the pair and limiter drains to the rail
rect(half, "Metal2", RAIL_X + 2.0, PAIR_Y + pair.top[0], pair.x + pair.strips[-1] + 0.15, PAIR_Y + pair.top[1])
via(half, RAIL_X + 2.5, PAIR_Y + sum(pair.top) / 2, "Metal2", "TopMetal1")

# limiter supply
for n in range(0, limiter.ng + 1, 8):
    via(half, limiter.x + limiter.strips[n], PAIR_Y + sum(limiter.bottom) / 2, "Metal2", "Metal4")
wire(half, "Metal4", limiter.x, PAIR_Y + sum(limiter.bottom) / 2, 0, PAIR_Y + sum(limiter.bottom) / 2, 1.0)

# guard ring
RING = (-12.1, PAIR_Y - 2.1, 0, PAIR_Y + 6.1)
for x1, y1, x2, y2 in ((RING[0], RING[1], RING[2], RING[1] + 0.6), (RING[0], RING[3] - 0.6, RING[2], RING[3]),
                       (RING[0], RING[1], RING[0] + 0.6, RING[3])):
    rect(half, "Activ", x1, y1, x2, y2)
    rect(half, "Metal1", x1, y1, x2, y2)
    rect(half, "pSD", x1 - 0.03, y1 - 0.03, min(x2 + 0.03, 0), y2 + 0.03)
x = RING[0] + 0.22
while x + 0.16 <= RING[2] - 0.1:
    for y in (RING[1] + 0.22, RING[3] - 0.38):
        rect(half, "Cont", x, y, x + 0.16, y + 0.16)
    x += 0.38
y = RING[1] + 0.98
while y + 0.16 <= RING[3] - 0.76:
    rect(half, "Cont", RING[0] + 0.22, y, RING[0] + 0.38, y + 0.16)
    y += 0.38

# substrate strip under the limiter, on the vss strap
# The limiter's outer end reaches 22.7 um from the ring and the bottom row, over LU.b's 20 um.
ptap(half, limiter.x - 0.3, RING[1], RING[0] - 1.4, RING[1] + 0.6)
via(half, VSS_X, RING[1] + 0.3, "Metal1", "Metal5")

# limiter gate: coupling MIM, resistor from vlim
tank_mim(half, LIMG_MIM, LIMG_Y)
tab(half, MIM_RIGHT, LIMG_Y, "Metal3")
resistor(half, -38.5, LIMG_R_Y, R_LIMG)
via(half, -38.25, VLIM_Y, "Metal1", "Metal2")
wire(half, "Metal2", -38.25, VLIM_Y, 0, VLIM_Y)

# ----------------------------------------------------------------------------
# Half cell: coarse bank
# ----------------------------------------------------------------------------
# Per bit: MIM on the rail, pulldown beside the switch on the axis, and a
# column each of cbp, cdh and cdl (the last two are the halves of 153.6 um in
# series, joined across the axis). Bottom heads: cp, cdh middle, cdl middle.

for i, x in enumerate(RES_X):
    resistor(half, x, RES_Y, R_CBIAS if i % 3 == 0 else R_CDIV)

for k in range(5):
    y_centre = ROW_Y[k] + ROW_H[k] / 2
    ws = COARSE_WS[k]
    y_switch = snap(y_centre - ws / 2)
    x_stub = -(span(COARSE_SWITCH[1][k], L_MIN) / 2 + 0.8)
    tank_mim(half, COARSE_MIM[k], y_centre)
    tab(half, MIM_RIGHT, y_centre, "Metal3")

    # plate line and its stub to the pulldown drain
    wire(half, "Metal3", TAB_X, y_centre, x_stub, y_centre, 0.4)
    wire(half, "Metal3", x_stub, y_centre - 0.2, x_stub, y_switch + ws - 0.3)
    via(half, x_stub, y_switch + ws - 0.3, "Metal2", "Metal3")
    w, fingers = PULLDOWN[0][k], PULLDOWN[1][k]
    pulldown = transistor(half, x_stub - 1.2 - span(fingers, L_MIN), y_switch + ws - w / fingers, w, fingers, L_MIN, source="tap")
    rect(half, "Metal2", pulldown.x + pulldown.strips[1] - 0.15, y_switch + ws - 0.39, x_stub + 0.2, y_switch + ws - 0.1)
    ptap(half, VSS_X - 0.3, pulldown.y - 1.8, pulldown.x + pulldown.width + 0.3, pulldown.y - 1.2)
    rect(half, "Metal1", VSS_X - 0.3, y_centre - 1.4, VSS_X + 0.3, pulldown.y - 1.2)
    via(half, VSS_X, y_centre - 1.2, "Metal1", "Metal5")

    # switch gate line
    wire(half, "Metal2", pulldown.x, y_switch + ws + 0.35, 0, y_switch + ws + 0.35, 0.4)
    for n in range(0, pulldown.ng, 2):
        via(half, pulldown.x + pulldown.fingers[n], y_switch + ws + 0.35, "Metal1", "Metal2")

    # cp to the bottom head of cbp
    x = RES_X[3 * k] + 0.25
    via(half, x, RES_Y - 0.28, "Metal1", "Metal4")
    wire(half, "Metal4", x, RES_Y - 0.28, x, y_centre)
    via(half, x, y_centre, "Metal3", "Metal4")

    # cdh and cdl middles across the axis
    for j in (1, 2):
        x, y = RES_X[3 * k + j] + 0.25, COARSE_Y + 0.6 + 0.8 * (2 * k + j - 1)
        via(half, x, RES_Y - 0.28, "Metal1", "Metal3")
        wire(half, "Metal3", x, RES_Y - 0.28, x, y)
        via(half, x, y, "Metal2", "Metal3")
        wire(half, "Metal2", x, y, 0, y)

# ----------------------------------------------------------------------------
# Half cell: fine, sub and prop varactors
# ----------------------------------------------------------------------------
# One row a code line. The gates go left to the bank node spine (Metal3), the
# tied drains and sources right to the code line (Metal2), which crosses the
# axis to the mirrored varactor over the decoupling MIMs.

VARACTORS = [FINE] * 32 + list(zip(*SUB)) + [PROP] * 4
for k, (w, fingers) in enumerate(VARACTORS):
    varactor = transistor(half, VARACTOR_LEFT, CODE_Y[k] + 0.35, w, fingers, L_MIN, source="tied")
    x = VARACTOR_LEFT + varactor.strips[-1]
    via(half, x, CODE_Y[k], "Metal1", "Metal2")
    wire(half, "Metal2", x - 0.15, CODE_Y[k], 0, CODE_Y[k])
    y = varactor.y + varactor.gate_y
    rect(half, "Metal1", SPINE_X, y - 0.1, varactor.x + varactor.fingers[0], y + 0.1)
    via(half, SPINE_X, y, "Metal1", "Metal3")
rect(half, "Metal3", SPINE_X - 0.5, CODE_Y[0], SPINE_X + 0.5, BANK_R_Y - 0.28)

# substrate strip, tied to the decoupling MIMs' bottom plate
ptap(half, -27.8, CODE_Y[0] - 1.0, -27.2, CODE_Y[-1] + 1.5)
for r in range(10):
    y = SLOT_Y + 10 * r + 5.0
    via(half, -27.5, y, "Metal1", "Metal5")
    rect(half, "Metal5", -27.9, y - 0.6, -25.0, y + 0.6)

# bank node MIM, resistor to vbank, pad MIM
tank_mim(half, BANK_MIM, BANK_MID)
tab(half, MIM_RIGHT, BANK_MID, "Metal3")
wire(half, "Metal3", TAB_X, BANK_MID, SPINE_X, BANK_MID, 1.0)
resistor(half, SPINE_X - 0.25, BANK_R_Y, R_BANK)
via(half, SPINE_X, BANK_R_Y - 0.28, "Metal1", "Metal3")
via(half, SPINE_X, VBANK_Y, "Metal1", "Metal2")
wire(half, "Metal2", SPINE_X, VBANK_Y, 0, VBANK_Y)

PAD_Y = BANK_MID + BANK_MIM / 2 + 3.0 + PAD_MIM / 2
tank_mim(half, PAD_MIM, PAD_Y)
# the tab runs to vss between two of the decoupling plate's straps
PAD_TAB_Y = SLOT_Y + 10 * round((PAD_Y - SLOT_Y) / 10)
tab(half, MIM_RIGHT, PAD_TAB_Y, "Metal1")
ptap(half, TAB_X - 0.7, PAD_TAB_Y - 0.7, TAB_X + 0.7, PAD_TAB_Y + 0.7)
rect(half, "Metal5", TAB_X, PAD_TAB_Y - 0.6, -25.0, PAD_TAB_Y + 0.6)

# outp rail
rect(half, "TopMetal1", RAIL_X, LIMG_Y - LIMG_MIM / 2 + 0.6, RAIL_X + RAIL_W, PAD_Y + PAD_MIM / 2 - 0.6)

# vss: strap from the bottom tap row into the decoupling plate, taps beside
rect(half, "Metal5", VSS_X - 0.5, LEG_Y - 2.1, VSS_X + 0.5, SLOT_Y + 1.0)
via(half, VSS_X, LEG_Y - 1.5, "Metal1", "Metal5")
ptap(half, -44.3, RES_Y + R_CDIV[1] + 0.98, VSS_X + 0.3, RES_Y + R_CDIV[1] + 1.58)
via(half, VSS_X, RES_Y + R_CDIV[1] + 1.28, "Metal1", "Metal5")
rect(half, "Metal1", -59.0, FILT_Y + 0.6, -57.0, LEG_Y - 1.2)
rect(half, "Metal1", -59.0, LEG_Y - 1.8, -54.0, LEG_Y - 1.2)

place(top, half, 0, 0)
place(top, half, 0, 0, pya.DTrans.M90)

# ----------------------------------------------------------------------------
# Axis: tail reference, filter and supply trunk
# ----------------------------------------------------------------------------

ptap(top, -54.0, LEG_Y - 1.8, 54.0, LEG_Y - 1.2)
diode = transistor(top, -span(DIODE[1], L_TAIL) / 2, LEG_Y, *DIODE, L_TAIL, source="tap")
for x in diode.strips[1::2]:
    rect(top, "Metal1", diode.x + x - 0.08, LEG_Y + diode.ws, diode.x + x + 0.08, LEG_Y + diode.gate_y)

# filter resistor from the diode to the mirror gate line
low, high = resistor(top, -0.25, LEG_Y + 4.5, R_FILT)
rect(top, "Metal1", -0.2, LEG_Y + diode.gate_y, 0.2, low[1])
via(top, 0, high[1], "Metal1", "Metal2")
wire(top, "Metal2", 0, high[1], 0, LEG_Y + LEG_WS + 0.35)

# reference resistor from vdd, and ibias
low, high = resistor(top, 0.8, -2.4, R_FLAT, across=True)
via(top, low[0], LEG_Y + sum(diode.top) / 2, "Metal2", "Metal3")
wire(top, "Metal3", low[0], low[1], low[0], LEG_Y + sum(diode.top) / 2)
via(top, low[0], low[1], "Metal1", "Metal3")
label("Metal3", "ibias", low[0], 0.0)
via(top, high[0], high[1], "Metal1", "Metal4")
wire(top, "Metal4", 0, high[1], high[0], high[1])

# supply trunk on TopMetal2 down the axis
rect(top, "TopMetal2", -1.5, -3.0, 1.5, VBANK_Y + 6.0)
via(top, 0, high[1], "Metal4", "TopMetal2")
via(top, 0, PAIR_Y + sum(limiter.bottom) / 2, "Metal4", "TopMetal2")

# tail from the switches up to the pair
via(top, 0, SWITCH_Y + sum(switches[0].top) / 2, "Metal2", "Metal3", 2, 1)
wire(top, "Metal3", 0, SWITCH_Y + sum(switches[0].top) / 2, 0, PAIR_Y - 0.6, 1.0)
via(top, 0, PAIR_Y - 0.6, "Metal2", "Metal3", 2, 1)

# ----------------------------------------------------------------------------
# Axis: cross-coupling and limiter gate crossings
# ----------------------------------------------------------------------------

drain_y, gate_y = PAIR_Y + sum(pair.top) / 2, PAIR_Y + pair.gate_y
via(top, 4.0, drain_y, "Metal2", "Metal3")
for points in (((4.0, drain_y), (4.0, CROSS_Y)), ((-4.0, CROSS_Y), (4.0, CROSS_Y)), ((-4.0, gate_y), (-4.0, CROSS_Y))):
    wire(top, "Metal3", *points[0], *points[1])
via(top, -4.0, gate_y, "Metal1", "Metal3")
via(top, -6.0, drain_y, "Metal2", "Metal4")
for points in (((-6.0, drain_y), (-6.0, CROSS_Y)), ((-6.0, CROSS_Y), (6.0, CROSS_Y)), ((6.0, gate_y), (6.0, CROSS_Y))):
    wire(top, "Metal4", *points[0], *points[1])
via(top, 6.0, gate_y, "Metal1", "Metal4")

# limg_n on Metal3 from the outp column, limg_p on Metal4 from the outn column
for sign, metal in ((1, "Metal3"), (-1, "Metal4")):
    wire(top, metal, sign * TAB_X, LIMG_Y, sign * 38.25, LIMG_Y)
    wire(top, metal, sign * 22.0, gate_y, sign * 22.0, LIMG_Y)
    via(top, sign * 22.0, gate_y, "Metal1", metal)
    wire(top, metal, sign * 38.25, LIMG_Y, sign * 38.25, LIMG_R_Y - 0.28)
    via(top, sign * 38.25, LIMG_R_Y - 0.28, "Metal1", metal)

# ----------------------------------------------------------------------------
# Axis: limiter bias
# ----------------------------------------------------------------------------

low, high = resistor(top, -R_LIM_LO[1] / 2, 30.0, R_LIM_LO, across=True)
via(top, low[0], low[1], "Metal1", "Metal2")
wire(top, "Metal2", low[0], low[1], low[0], VLIM_Y)
ptap(top, high[0] + 0.8, low[1] - 0.3, high[0] + 2.0, low[1] + 0.3)
rect(top, "Metal1", high[0], low[1] - 0.2, high[0] + 0.9, low[1] + 0.2)
via(top, high[0] + 1.4, low[1], "Metal1", "Metal5")
rect(top, "Metal5", -VSS_X - 0.5, low[1] - 0.5, high[0] + 1.7, low[1] + 0.5)

low, high = resistor(top, 0.28, 31.6, R_LIM_HI, across=True)
via(top, low[0], low[1], "Metal1", "TopMetal2")
via(top, high[0], high[1], "Metal1", "Metal2")
wire(top, "Metal2", high[0], high[1], high[0], VLIM_Y)

mim(top, -14.0, 32.8, LIM_MIM)
rect(top, "TopMetal1", -4.6, VLIM_Y - 0.82, -1.68, VLIM_Y + 0.82)
via(top, -2.5, VLIM_Y, "Metal2", "TopMetal1")
rect(top, "Metal5", VSS_X - 0.5, 37.2, -14.0, 38.4)
via(top, -15.5, 37.8, "Metal1", "Metal5")
ptap(top, -16.1, 37.2, -14.9, 38.4)

# ----------------------------------------------------------------------------
# Axis: coarse switches and their inverters
# ----------------------------------------------------------------------------
# The switch straddles the axis: odd strips (top bar) take cp from the left,
# even strips (bottom bar) cn from the right. Inverter 0 sits on the axis and
# the others alternate to either side of it.

inverter_x = {0: -span(INVERTER_N[1][0], L_MIN) / 2}
left, right = inverter_x[0], -inverter_x[0]
for k in range(1, 5):
    width = span(INVERTER_N[1][k], L_MIN)
    if k % 2:
        inverter_x[k], right = right + 3.0, right + 3.0 + width
    else:
        left -= 3.0 + width
        inverter_x[k] = left

ptap(top, VSS_X - 0.5, INV_Y - 1.8, -VSS_X + 0.5, INV_Y - 1.2)
for x in (VSS_X, -VSS_X):
    via(top, x, INV_Y - 1.5, "Metal1", "Metal5")
rect(top, "NWell", left - 1.0, INV_Y + 2.29, right + 1.0, INV_Y + 7.2)
ntap(top, left - 0.5, INV_Y + 5.8, right + 0.5, INV_Y + 6.8)
via(top, 0, INV_Y + 6.3, "Metal1", "TopMetal2")

for k in range(5):
    ws = COARSE_WS[k]
    y_switch = snap(ROW_Y[k] + ROW_H[k] / 2 - ws / 2)
    width = span(COARSE_SWITCH[1][k], L_MIN)
    switch = transistor(top, -width / 2, y_switch, COARSE_SWITCH[0][k], COARSE_SWITCH[1][k], L_MIN)
    rect(top, "Metal2", -width / 2 - 0.6, y_switch + ws - 0.39, -width / 2 + switch.strips[1] - 0.15, y_switch + ws - 0.1)
    x_stub = width / 2 + 0.8
    wire(top, "Metal3", x_stub, y_switch + sum(switch.bottom) / 2, x_stub, y_switch + ws / 2 + 0.2)
    via(top, x_stub, y_switch + sum(switch.bottom) / 2, "Metal2", "Metal3")
    rect(top, "Metal2", width / 2 - 0.3, y_switch + switch.bottom[0], x_stub + 0.2, y_switch + switch.bottom[1])
    for n in range(0, switch.ng, 2):
        via(top, switch.x + switch.fingers[n], y_switch + switch.gate_y, "Metal1", "Metal2")

    # inverter: nmos below, pmos flipped above, gates facing
    x = inverter_x[k]
    nmos = transistor(top, x, INV_Y, INVERTER_N[0][k], INVERTER_N[1][k], L_MIN, source="tap")
    pmos = transistor(top, x, INV_Y + 2.6, INVERTER_P[0][k], INVERTER_P[1][k], L_MIN, kind="pmos", source="tap", flip=True)
    rect(top, "Metal1", x - 0.7, INV_Y + 1.25, x + nmos.fingers[0], INV_Y + 1.45)
    rect(top, "Metal1", x - 0.7, INV_Y + 2.15, x + pmos.fingers[0], INV_Y + 2.35)
    rect(top, "Metal1", x - 0.6, INV_Y + 1.25, x - 0.4, INV_Y + 2.35)
    drain_x = x + nmos.strips[1]
    via(top, drain_x, INV_Y + sum(nmos.top) / 2, "Metal2", "Metal4")
    via(top, drain_x, INV_Y + 4.6 - sum(pmos.top) / 2, "Metal2", "Metal3")
    wire(top, "Metal3", drain_x, INV_Y + sum(nmos.top) / 2, drain_x, INV_Y + 4.6 - sum(pmos.top) / 2)

    # cgate down to the switch row
    wire(top, "Metal4", drain_x, y_switch + ws + 0.35, drain_x, INV_Y + sum(nmos.top) / 2)
    via(top, drain_x, y_switch + ws + 0.35, "Metal2", "Metal4")

# ----------------------------------------------------------------------------
# Axis: coarse bias heads
# ----------------------------------------------------------------------------
# Top heads: cbp, cbn and the cbias ends of cdh and cdl join on a line across
# the axis; cdh's other end takes the code bit, cdl's goes to a tap.

head = RES_Y + R_CDIV[1] + 0.28
for k in range(5):
    y = head + 1.8 + 0.8 * k
    ends = [RES_X[3 * k] + 0.25] + [-(RES_X[3 * k + j] + 0.25) for j in range(3)]
    wire(top, "Metal2", min(ends), y, max(ends), y)
    for x in ends:
        via(top, x, head, "Metal1", "Metal3")
        wire(top, "Metal3", x, head, x, y)
        via(top, x, y, "Metal2", "Metal3")

    # code bit to the inverter gates
    x, y = RES_X[3 * k + 1] + 0.25, max(head, INV_Y + 7.2) + 1.6 + 0.8 * (4 - k)
    gate_x = inverter_x[k] - 0.5
    via(top, x, head, "Metal1", "Metal4")
    wire(top, "Metal4", x, head, x, y)
    wire(top, "Metal4", x, y, gate_x, y)
    via(top, gate_x, y, "Metal3", "Metal4")
    wire(top, "Metal3", gate_x, y, gate_x, INV_Y + 1.8)
    via(top, gate_x, INV_Y + 1.8, "Metal1", "Metal3")
    label("Metal4", "coarse%d" % k, x, y)

    # cdl to the tap strip above the heads
    x = RES_X[3 * k + 2]
    rect(top, "Metal1", x + 0.05, head, x + 0.45, head + 0.8)

# ----------------------------------------------------------------------------
# Axis: code line decoupling MIMs
# ----------------------------------------------------------------------------
# Slots of 12.5 x 10 um, four to a row of four code lines. Bottom plates sit on
# one vss plate of Metal5, with a hole around each top plate's via stack.

DECAP = [FINE_MIM] * 32 + SUB_MIM + [PROP_MIM] * 4
plate = pya.Region(pya.DBox(-25.5, snap(SLOT_Y), 25.5, snap(SLOT_Y + 100.0)).to_itype(layout.dbu))
for k, side in enumerate(DECAP):
    x0, y0 = -25.0 + 12.5 * (k % 4), SLOT_Y + 10.0 * (k // 4)
    x_via, y_via = x0 + 1.0 + side + 1.8, y0 + 5.0
    mim(top, x0 + 1.0, y_via - side / 2, side)
    rect(top, "TopMetal1", x0 + 1.2, y_via - 0.82, x_via, y_via + 0.82)
    via(top, x_via, y_via, "Metal3", "TopMetal1")
    wire(top, "Metal3", x_via, y_via, x_via, CODE_Y[k])
    via(top, x_via, CODE_Y[k], "Metal2", "Metal3")
    plate -= pya.Region(pya.DBox(snap(x_via - 0.91), snap(y_via - 0.91), snap(x_via + 0.91), snap(y_via + 0.91)).to_itype(layout.dbu))
top.shapes(layout.layer(LAYERS["Metal5"], 0)).insert(plate)

# ----------------------------------------------------------------------------
# Axis: bank bias
# ----------------------------------------------------------------------------

low, high = resistor(top, -R_DIV_HI[0] / 2, VBANK_Y + 0.28, R_DIV_HI)
via(top, low[0], low[1], "Metal1", "Metal2")
via(top, high[0], high[1], "Metal1", "TopMetal2")
low, high = resistor(top, 3.0, VBANK_Y + 0.28, R_DIV_LO)
via(top, low[0], low[1], "Metal1", "Metal2")
ptap(top, 3.0, high[1] + 0.8, 5.0, high[1] + 1.4)
rect(top, "Metal1", 3.2, high[1], 4.8, high[1] + 1.0)
via(top, 4.0, high[1] + 1.1, "Metal1", "Metal5")
rect(top, "Metal5", -6.0, high[1] + 0.6, 4.5, high[1] + 1.6)

mim(top, -16.0, VBANK_Y + 1.5, VBANK_MIM)
rect(top, "Metal5", -16.0, SLOT_Y + 99.0, -14.0, VBANK_Y + 2.0)
rect(top, "TopMetal1", -12.0, VBANK_Y - 0.82, -3.28, VBANK_Y + 4.0)
via(top, -4.1, VBANK_Y, "Metal2", "TopMetal1")
rect(top, "Metal5", -18.0, VBANK_Y + 2.4, -16.0, VBANK_Y + 3.6)
via(top, -17.5, VBANK_Y + 3.0, "Metal1", "Metal5")
ptap(top, -18.1, VBANK_Y + 2.4, -16.9, VBANK_Y + 3.6)

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------

label("TopMetal1", "outp", RAIL_X + RAIL_W / 2, 100.0)
label("TopMetal1", "outn", -RAIL_X - RAIL_W / 2, 100.0)
label("TopMetal2", "vdd", 0, 100.0)
label("Metal1", "vss", -30.0, LEG_Y - 1.5)
for k in range(6):
    label("Metal2", "tail%d" % k, 0, BUNDLE_Y + 0.6 * k)
names = ["fine%d" % k for k in range(32)] + ["sub%d" % k for k in range(4)] + ["prop%d" % k for k in range(4)]
for name, y in zip(names, CODE_Y):
    label("Metal2", name, 0, y)

layout.write(globals().get("output", "build/gds/dco_core.gds"))
