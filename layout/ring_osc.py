"""ring_osc layout: the band source legs over VRING, the five ring stages under it, band and enable logic on the left."""

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "ring_osc.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "lvtn": (125, 44),
}
LABEL_LAYERS = {"met1": (68, 5), "met2": (69, 5)}
PIN_LAYERS = {"met1": (68, 16)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring_osc")


def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABEL_LAYERS[layer])).insert(db.Text(text, nm(x), nm(y)))


def snap(value):
    """Down to the 5 nm manufacturing grid."""
    return int(nm(value) // 5) * 5 / 1000


def spread(start, stop, size, space):
    """Starts of cuts of the given size spread evenly from start to stop, on the grid."""
    count = max(1, int((stop - start - size) // (size + space)) + 1)
    if count == 1:
        return [snap(0.5 * (start + stop - size))]
    pitch = snap((stop - start - size) / (count - 1))
    first = -(-nm(start) // 5) * 5 / 1000
    return [first + index * pitch for index in range(count)]


def column(layer, x, y1, y2, size, space):
    """Square cuts centred on x, spread evenly over y1 to y2."""
    for y in spread(y1, y2, size, space):
        rect(layer, x - size / 2, y, x + size / 2, y + size)


def row(layer, y, x1, x2, size, space):
    for x in spread(x1, x2, size, space):
        rect(layer, x, y - size / 2, x + size, y + size / 2)


# contacted strips

def diff_strip(x, y1, y2):
    """Contacts and li1 down a source or drain column of a device whose diffusion spans y1 to y2."""
    column("licon", x, y1 + 0.06, y2 - 0.06, 0.17, 0.17)
    rect("li", x - 0.085, y1 - 0.02, x + 0.085, y2 + 0.02)


def strap(x, y1, y2):
    """mcon and met1 over a li1 strip, for y1 to y2 inside it."""
    column("mcon", x, y1 + 0.06, y2 - 0.06, 0.17, 0.19)
    rect("met1", x - 0.13, y1, x + 0.13, y2)


def via1(x, y):
    rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def poly_contact(x, y, pad_x1, pad_x2):
    """A poly contact at (x, y), its poly pad from pad_x1 to pad_x2, npc and a li1 pad."""
    rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("poly", pad_x1, y - 0.135, pad_x2, y + 0.135)
    rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect("li", x - 0.095, y - 0.165, x + 0.095, y + 0.165)


def contact_stack(x, y):
    """mcon, met1 pad and via1 at (x, y), on a li1 shape already there."""
    rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect("met1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
    via1(x, y)


# floorplan (um)

WIDTH = 37.5
N_BOTTOM, N_TOP = 1.0, 5.0             # ring NMOS row, fingers of 4 um
P_BOTTOM, P_TOP = 7.0, 15.0            # ring PMOS row, fingers of 8 um
BUS_BOTTOM, BUS_TOP = 15.12, 15.93     # VRING
SWITCH_BOTTOM, SWITCH_TOP = 16.05, 40.05   # band switches, two fingers of 24 um
WELL_BOTTOM = 6.0

VDD_STRAP = (0.1, 0.6)
TAP_LEFT, TAP_RIGHT = 0.2, 37.2

RING_X0 = 11.2                         # centre of the ring's first source strip
PITCH = 0.43                           # contacted pitch at L = 0.15
STAGES, FINGERS = 5, 12

ISLAND_X0, ISLAND_PITCH, ISLANDS = 3.6, 1.6, 21
JUMPER_Y = SWITCH_TOP + 0.305          # li1 between the switch's two mid columns
SWITCH_CONTACT_Y = SWITCH_TOP + 0.75
SEL_TRACK_Y = [SWITCH_CONTACT_Y + 0.565 + 0.4 * k for k in range(5)]     # sel0 sel1 sel2 sel3 vcas
GAP_TAP_BOTTOM = SEL_TRACK_Y[-1] + 0.3
SOURCE_BOTTOM = GAP_TAP_BOTTOM + 0.75
SOURCE_TOP = SOURCE_BOTTOM + 16.0
VGP_Y = SOURCE_TOP + 0.335
TOP_TAP_BOTTOM = VGP_Y + 0.565
HEIGHT = TOP_TAP_BOTTOM + 0.8
VCAS_Y = 2.5                           # vcas line under the band inverters

# Source legs in common centroid about island 10, dummies at both ends
LEG_GROUPS = {1: 3, 2: "base", 3: 2, 4: 3, 5: 1, 6: 3, 7: "base", 8: 2, 9: 3}
TRACK_OF = {0: 0, 1: 1, 2: 2, 3: 3, "base": 4}


def leg_group(island):
    if island in (0, ISLANDS - 1):
        return None
    distance = abs(island - ISLANDS // 2)
    return 0 if distance == 0 else LEG_GROUPS[distance]


# wells, implants and substrate ties

rect("nwell", 0.0, WELL_BOTTOM, WIDTH, HEIGHT)
rect("nsdm", 3.5, N_BOTTOM - 0.125, 37.25, N_TOP + 0.125)
rect("psdm", 3.5, P_BOTTOM - 0.125, 37.25, P_TOP + 0.125)
rect("psdm", 3.4, SWITCH_BOTTOM - 0.125, 37.25, SWITCH_TOP + 0.125)
rect("psdm", 3.4, SOURCE_BOTTOM - 0.125, 37.25, SOURCE_TOP + 0.125)


def tap_row(kind, y1, y2, x1, x2):
    rect("tap", x1, y1, x2, y2)
    rect("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    y = 0.5 * (y1 + y2)
    row("licon", y, x1 + 0.1, x2 - 0.1, 0.17, 0.17)
    rect("li", x1, y - 0.165, x2, y + 0.165)


# one substrate tie under the vss rail
tap_row("p", 0.28, 0.73, 0.9, TAP_RIGHT)
row("mcon", 0.505, 1.0, TAP_RIGHT - 0.1, 0.17, 0.19)
rect("met1", 0.8, 0.2, 37.3, 0.85)
label("met1", "vss", 20.0, 0.5)

# Well ties above the ring PMOS, between the two leg rows and at the top, so every PMOS is within 15 um of one
for y1 in (15.3, GAP_TAP_BOTTOM, TOP_TAP_BOTTOM):
    tap_row("n", y1, y1 + 0.45, TAP_LEFT, TAP_RIGHT)
for y in (15.525, GAP_TAP_BOTTOM + 0.225):
    rect("mcon", 0.265, y - 0.085, 0.435, y + 0.085)
row("mcon", TOP_TAP_BOTTOM + 0.225, 0.3, TAP_RIGHT - 0.1, 0.17, 0.19)
rect("met1", 0.0, TOP_TAP_BOTTOM - 0.1, WIDTH, HEIGHT - 0.05)
rect("met1", VDD_STRAP[0], 15.2, VDD_STRAP[1], HEIGHT - 0.05)
label("met1", "vdd", 20.0, TOP_TAP_BOTTOM + 0.3)

# VRING
rect("met1", ISLAND_X0 - 0.05, BUS_BOTTOM, TAP_RIGHT, BUS_TOP)


# ring stages

def strip_x(k):
    return RING_X0 + PITCH * k


def gate_x(k):
    return strip_x(k) + 0.215


TRACK_A, TRACK_B, TRACK_C = 5.8, 6.2, 6.6
BAR_Y = N_TOP + 0.305                  # poly bar and gate strap of each stage

rect("diff", strip_x(-1) - 0.125, N_BOTTOM, strip_x(STAGES * FINGERS) + 0.125, N_TOP)
rect("diff", strip_x(0) - 0.125, P_BOTTOM, strip_x(STAGES * FINGERS) + 0.125, P_TOP)
rect("npc", strip_x(0) + 0.1, BAR_Y - 0.185, strip_x(STAGES * FINGERS) - 0.1, BAR_Y + 0.185)

for k in range(STAGES * FINGERS + 1):
    x = strip_x(k)
    diff_strip(x, N_BOTTOM, N_TOP)
    diff_strip(x, P_BOTTOM, P_TOP)
    if k % 2:
        # drain: one met1 strip from the NMOS through the gap to the PMOS
        column("mcon", x, N_BOTTOM + 0.1, N_TOP - 0.1, 0.17, 0.19)
        column("mcon", x, P_BOTTOM + 0.1, P_TOP - 0.1, 0.17, 0.19)
        rect("met1", x - 0.13, N_BOTTOM + 0.04, x + 0.13, P_TOP - 0.04)
    else:
        # Sources stay on li1 along the fingers, so no met1 runs beside the drain straps; the NMOS
        # sources drop straight into the substrate tie and the PMOS sources reach VRING over a short stub.
        rect("li", x - 0.085, 0.4, x + 0.085, N_BOTTOM)
        strap(x, P_TOP - 0.76, P_TOP - 0.04)
        rect("met1", x - 0.13, P_TOP - 0.1, x + 0.13, BUS_TOP)

for g in range(STAGES * FINGERS):
    rect("poly", gate_x(g) - 0.075, N_BOTTOM - 0.13, gate_x(g) + 0.075, P_TOP + 0.13)

# Each stage's output runs on its own met2 track to the next stage's gate pad; A and B alternate
# so neighbouring outputs never share a track, and the last stage returns to the first on C.
tracks = [TRACK_A, TRACK_B, TRACK_A, TRACK_B, TRACK_C]
for stage in range(STAGES):
    first = stage * FINGERS
    rect("poly", gate_x(first) - 0.075, BAR_Y - 0.165, gate_x(first + FINGERS - 1) + 0.075, BAR_Y + 0.165)
    for k in range(first + 2, first + FINGERS, 2):
        rect("licon", strip_x(k) - 0.085, BAR_Y - 0.085, strip_x(k) + 0.085, BAR_Y + 0.085)
    rect("li", strip_x(first + 2) - 0.165, BAR_Y - 0.095, strip_x(first + FINGERS - 2) + 0.165, BAR_Y + 0.095)

    # gate pad, fed by the stage before
    pad = strip_x(first + 2)
    feed = tracks[stage - 1]
    rect("mcon", pad - 0.085, BAR_Y - 0.085, pad + 0.085, BAR_Y + 0.085)
    rect("met1", pad - 0.13, BAR_Y - 0.15, pad + 0.13, feed + 0.16)
    via1(pad, feed)

    track = tracks[stage]
    drains = [strip_x(k) for k in range(first + 1, first + FINGERS, 2)]
    for x in drains:
        via1(x, track)
    start = drains[0] if stage else strip_x(-1)
    end = strip_x((stage + 1) % STAGES * FINGERS + 2)
    rect("met2", min(start, end) - 0.16, track - 0.13, max(end, drains[-1]) + 0.16, track + 0.13)

label("met2", "tap", strip_x(STAGES * FINGERS - 1), TRACK_C)

# start hold: one NMOS finger at the left end of the NMOS row, drain on ring1
hold_drain, hold_gate = strip_x(-1), gate_x(-1)
diff_strip(hold_drain, N_BOTTOM, N_TOP)
column("mcon", hold_drain, N_BOTTOM + 0.1, N_TOP - 0.1, 0.17, 0.19)
rect("met1", hold_drain - 0.13, N_BOTTOM + 0.04, hold_drain + 0.13, TRACK_A + 0.16)
via1(hold_drain, TRACK_A)
rect("poly", hold_gate - 0.075, N_BOTTOM - 0.13, hold_gate + 0.075, 6.12)
hold_contact = RING_X0 - 1.35
poly_contact(hold_contact, 5.985, hold_contact - 0.165, hold_gate + 0.075)


# band and enable inverters

def inverter(x, n_width, p_width, name, output_y, low="vss"):
    """Inverter with its source column at x, its NMOS source on vss or on the vcas line. Returns the output column's x."""
    out = x + 0.43
    rect("diff", x - 0.125, N_TOP - n_width, x + 0.555, N_TOP)
    rect("diff", x - 0.125, P_BOTTOM, x + 0.555, P_BOTTOM + p_width)
    rect("poly", x + 0.14, N_TOP - n_width - 0.13, x + 0.29, P_BOTTOM + p_width + 0.13)
    diff_strip(x, N_TOP - n_width, N_TOP)
    diff_strip(x, P_BOTTOM, P_BOTTOM + p_width)
    if low == "vss":
        rect("li", x - 0.085, 0.4, x + 0.085, N_TOP - n_width)
    else:
        rect("li", x - 0.085, VCAS_Y - 0.165, x + 0.085, N_TOP - n_width)
        rect("mcon", x - 0.085, VCAS_Y - 0.085, x + 0.085, VCAS_Y + 0.085)
    rect("li", x - 0.085, P_BOTTOM + p_width, x + 0.085, 15.4)
    column("licon", out, N_TOP - n_width + 0.06, N_TOP - 0.06, 0.17, 0.17)
    column("licon", out, P_BOTTOM + 0.06, P_BOTTOM + p_width - 0.06, 0.17, 0.17)
    rect("li", out - 0.085, N_TOP - n_width - 0.02, out + 0.085, P_BOTTOM + p_width + 0.02)

    # input pad, labelled with the port
    poly_contact(x + 0.035, 5.985, x - 0.13, x + 0.29)
    rect("mcon", x - 0.05, 5.9, x + 0.12, 6.07)
    rect("met1", x - 0.08, 5.75, x + 0.15, 6.22)
    label("met1", name, x + 0.035, 5.985)
    if output_y is not None:
        contact_stack(out, output_y)
    return out


SEL_LINE_X = [3.0, 2.5, 2.0, 1.5, 1.0]     # sel0 sel1 sel2 sel3 vcas
SEL_OUT_Y = [6.6, 6.15, 5.7, 5.25]
for bit, x in ((3, 3.8), (2, 5.1), (1, 6.4), (0, 7.7)):
    out = inverter(x, 1.0 if bit == 3 else 0.5, 2.0 if bit == 3 else 1.0, f"b{bit}", SEL_OUT_Y[bit], "vcas")
    line = SEL_LINE_X[bit]
    rect("met2", line - 0.13, SEL_OUT_Y[bit] - 0.13, out + 0.16, SEL_OUT_Y[bit] + 0.13)
    rect("met2", line - 0.13, SEL_OUT_Y[bit] - 0.13, line + 0.13, SEL_TRACK_Y[bit] + 0.13)

enable_out = inverter(9.0, 0.5, 1.0, "en", None)
rect("li", enable_out - 0.085, 5.82, hold_contact + 0.095, 6.15)

# vcas: the band inverters' NMOS sources and the base legs' switch gates
line = SEL_LINE_X[4]
rect("met1", line - 0.16, VCAS_Y - 0.16, 7.7 + 0.13, VCAS_Y + 0.16)
rect("met2", line - 0.16, VCAS_Y - 0.16, line + 0.16, VCAS_Y + 0.16)
via1(line, VCAS_Y)
rect("met2", line - 0.13, VCAS_Y - 0.13, line + 0.13, SEL_TRACK_Y[4] + 0.13)
label("met2", "vcas", line, VCAS_Y + 1.0)

for track, line in zip(SEL_TRACK_Y, SEL_LINE_X):
    rect("met2", line - 0.13, track - 0.13, ISLAND_X0 + ISLAND_PITCH * (ISLANDS - 1) + 0.6, track + 0.13)


# source legs

def island(index):
    """One leg: a 16/0.8 low-Vt source over a 48/0.15 switch in two fingers.

    The source has vdd on its left column and mid on its right. The switch has VRING on its middle
    column and mid on both outer ones, which are joined over the top on li1.
    """
    x = ISLAND_X0 + ISLAND_PITCH * index
    group = leg_group(index)
    left, middle, right = x + 0.085, x + 0.625, x + 1.165

    rect("diff", x - 0.04, SOURCE_BOTTOM, x + 1.29, SOURCE_TOP)
    rect("poly", x + 0.225, SOURCE_BOTTOM - 0.13, x + 1.025, VGP_Y + 0.165)
    rect("licon", x + 0.54, VGP_Y - 0.085, x + 0.71, VGP_Y + 0.085)
    diff_strip(left, SOURCE_BOTTOM, SOURCE_TOP)
    diff_strip(right, SOURCE_BOTTOM, SOURCE_TOP)

    # The gates sit next to the VRING column, so its drain is as narrow as the contacts allow
    rect("diff", x - 0.04, SWITCH_BOTTOM, x + 1.29, SWITCH_TOP)
    for gate in (x + 0.33, x + 0.77):
        rect("poly", gate, SWITCH_BOTTOM - 0.13, gate + 0.15, SWITCH_CONTACT_Y)
    poly_contact(middle, SWITCH_CONTACT_Y, x + 0.33, x + 0.92)
    for column_x in (left, middle, right):
        diff_strip(column_x, SWITCH_BOTTOM, SWITCH_TOP)
    for column_x in (left, right):
        rect("li", column_x - 0.085, SWITCH_TOP, column_x + 0.085, JUMPER_Y + 0.085)
    rect("li", left - 0.085, JUMPER_Y - 0.085, right + 0.085, JUMPER_Y + 0.085)

    if group is None:
        # dummy: every node on vdd under one met1 plate, so LVS drops both devices
        rect("li", x + 0.46, VGP_Y - 0.115, x + 0.79, VGP_Y + 0.115)
        rect("mcon", x + 0.54, VGP_Y - 0.085, x + 0.71, VGP_Y + 0.085)
        rect("mcon", middle - 0.085, SWITCH_CONTACT_Y - 0.085, middle + 0.085, SWITCH_CONTACT_Y + 0.085)
        for column_x in (left, right):
            column("mcon", column_x, SOURCE_BOTTOM + 0.1, SOURCE_TOP - 0.1, 0.17, 0.19)
        for column_x in (left, middle, right):
            column("mcon", column_x, SWITCH_BOTTOM + 0.1, SWITCH_TOP - 0.1, 0.17, 0.19)
        rect("met1", x - 0.045, SWITCH_BOTTOM + 0.04, x + 1.295, TOP_TAP_BOTTOM)
        return

    # vdd up to the rail, mid through the gap, VRING down to the bus
    strap(left, SOURCE_BOTTOM + 0.04, SOURCE_TOP - 0.04)
    rect("met1", left - 0.13, SOURCE_TOP - 0.1, left + 0.13, TOP_TAP_BOTTOM)
    column("mcon", right, SOURCE_BOTTOM + 0.1, SOURCE_TOP - 0.1, 0.17, 0.19)
    column("mcon", right, SWITCH_BOTTOM + 0.1, SWITCH_TOP - 0.1, 0.17, 0.19)
    rect("met1", right - 0.13, SWITCH_BOTTOM + 0.04, right + 0.13, SOURCE_TOP - 0.04)
    strap(left, SWITCH_BOTTOM + 0.04, SWITCH_TOP - 0.04)
    column("mcon", middle, SWITCH_BOTTOM + 0.1, SWITCH_TOP - 0.1, 0.17, 0.19)
    rect("met1", middle - 0.13, BUS_BOTTOM + 0.2, middle + 0.13, SWITCH_TOP - 0.04)

    # switch gate to its band's track
    track = SEL_TRACK_Y[TRACK_OF[group]]
    rect("mcon", middle - 0.085, SWITCH_CONTACT_Y - 0.085, middle + 0.085, SWITCH_CONTACT_Y + 0.085)
    rect("met1", middle - 0.13, SWITCH_CONTACT_Y - 0.145, middle + 0.13, track + 0.16)
    via1(middle, track)

    # gate line
    rect("mcon", x + 0.54, VGP_Y - 0.085, x + 0.71, VGP_Y + 0.085)
    rect("met1", x + 0.495, VGP_Y - 0.175, x + 0.755, VGP_Y + 0.175)
    via1(x + 0.625, VGP_Y)


for index in range(ISLANDS):
    island(index)

first_leg = ISLAND_X0 + ISLAND_PITCH
last_leg = ISLAND_X0 + ISLAND_PITCH * (ISLANDS - 2)
rect("npc", ISLAND_X0 + 0.44, VGP_Y - 0.185, last_leg + ISLAND_PITCH + 0.81, VGP_Y + 0.185)
rect("li", first_leg + 0.46, VGP_Y - 0.115, last_leg + 0.79, VGP_Y + 0.115)
rect("met2", first_leg + 0.465, VGP_Y - 0.13, last_leg + 0.785, VGP_Y + 0.13)
label("met2", "vgp", ISLAND_X0 + ISLAND_PITCH * (ISLANDS // 2) + 0.625, VGP_Y)

# vring pin: the VRING bus carried on to the right edge, for vreg's sense line and capacitor
rect("met1", TAP_RIGHT - 0.1, BUS_BOTTOM, WIDTH, BUS_TOP)
top.shapes(layout.layer(*PIN_LAYERS["met1"])).insert(db.Box(nm(WIDTH - 0.5), nm(BUS_BOTTOM), nm(WIDTH), nm(BUS_TOP)))
label("met1", "vring", WIDTH - 0.25, 0.5 * (BUS_BOTTOM + BUS_TOP))

# Low-Vt implant over the whole source row, dummies included, so every source sees the same edge
rect("lvtn", ISLAND_X0 - 0.3, SOURCE_BOTTOM - 0.25, last_leg + ISLAND_PITCH + 1.55, SOURCE_TOP + 0.25)


# merge each layer so the GDS holds plain polygons
for name, (number, datatype) in LAYERS.items():
    index = layout.layer(number, datatype)
    if name in ("licon", "mcon", "via1"):
        continue
    region = db.Region(top.shapes(index))
    region.merge()
    top.shapes(index).clear()
    top.shapes(index).insert(region)

if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else OUTPUT
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")
