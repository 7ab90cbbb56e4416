"""Layout of cw_window_comparator, drawn from layers with gdstk."""

import math
import os
import sys

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
NSDM, PSDM, NPC, HVTP = (93, 44), (94, 20), (95, 20), (78, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5)}
KIT_LAYERS = {NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, NSDM, PSDM, NPC, HVTP, (81, 4)}

WIDTH = 18.32
CENTRE = WIDTH / 2
ROW = 18.4  # ground rail of the kit row
top = gdstk.Cell("cw_window_comparator")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    """Rectangle, clipped to the cell's sides so that the mirrored copy can abut"""
    (x0, x1), (y0, y1) = sorted((snap(x0), snap(x1))), sorted((snap(y0), snap(y1)))
    x0, x1 = max(x0, 0), min(x1, WIDTH)
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(layer, x, y, along):
    a, b = (0.17, 0.13) if along == "h" else (0.13, 0.17)
    rect(layer, x - a, y - b, x + a, y + b)


def mcon(x, y, along="v"):
    square(MCON, x, y, 0.17)
    pad(MET1, x, y, along)


def via(x, y, m1="v", m2="v"):
    square(VIA1, x, y, 0.15)
    pad(MET1, x, y, m1)
    a, b = (0.17, 0.13) if m2 == "h" else (0.13, 0.16)
    rect(MET2, x - a, y - b, x + a, y + b)


def stack(x, y):
    """li up to met2"""
    mcon(x, y)
    via(x, y)


def poly_contact(x, y, along="h"):
    square(LICON, x, y, 0.17)
    square(POLY, x, y, 0.33)
    square(NPC, x, y, 0.37)
    a, b = (0.165, 0.085) if along == "h" else (0.085, 0.165)
    rect(LI, x - a, y - b, x + a, y + b)


def wire(layer, points, width):
    """Manhattan path, each segment carried half a width past its ends"""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def vertical(layer, x, y0, y1, width=0.17):
    rect(layer, x - width / 2, y0, x + width / 2, y1)


def contacts(x, y0, y1):
    """licon column down a source or drain between the diffusion edges y0 and y1, under li; returns the li span"""
    count = int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    first = (y0 + y1) / 2 - (count - 1) * 0.17
    for n in range(count):
        square(LICON, x, first + 0.34 * n, 0.17)
    low, high = first - 0.165, first + (count - 1) * 0.34 + 0.165
    rect(LI, x - 0.085, low, x + 0.085, high)
    return low, high


def mcons(x, y0, y1):
    """mcon column on li from y0 to y1, under a met1 stripe"""
    count = int((y1 - y0 - 0.17) / 0.36 + 1e-6) + 1
    first = (y0 + y1) / 2 - (count - 1) * 0.18
    for n in range(count):
        square(MCON, x, first + 0.36 * n, 0.17)
    rect(MET1, x - 0.13, first - 0.145, x + 0.13, first + (count - 1) * 0.36 + 0.145)


def strip(x0, y0, width, lengths, regions=None):
    """Gates across one diffusion: (centres of the sources and drains, gate spans, li span of a contact column)"""
    regions = regions or [0.45] * (len(lengths) + 1)
    centres, gates, x = [], [], x0
    for region, length in zip(regions, lengths + [0]):
        centres.append(x + region / 2)
        x += region
        if length:
            gates.append((x, x + length))
            x += length
    rect(DIFF, x0, y0, x, y0 + width)
    for a, b in gates:
        rect(POLY, a, y0 - 0.13, b, y0 + width + 0.13)
    for centre in centres:
        span = contacts(centre, y0, y0 + width)
    return centres, gates, span


def high_threshold(x0, y0, x1, y1):
    """HVTP over a PMOS diffusion from (x0, y0) to (x1, y1), 0.18 beyond it"""
    rect(HVTP, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def tie(x0, x1, y, implant):
    """Tap 0.28 high along x, contacted to li and met1"""
    rect(TAP, x0, y - 0.14, x1, y + 0.14)
    rect(implant, x0 - 0.125, y - 0.265, x1 + 0.125, y + 0.265)
    count = int((x1 - x0 - 0.24 - 0.17) / 0.34) + 1
    for n in range(count):
        square(LICON, (x0 + x1) / 2 + (n - (count - 1) / 2) * 0.34, y, 0.17)
    rect(LI, x0, y - 0.085, x1, y + 0.085)
    count = int((x1 - x0 - 0.29) / 0.36) + 1
    for n in range(count):
        square(MCON, (x0 + x1) / 2 + (n - (count - 1) / 2) * 0.36, y, 0.17)


def label(layer, text, x, y):
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# VSS strap and substrate tie along the bottom, trunks up both edges to the kit row
# The right side is drawn to abut the mirrored copy, which joins BIAS, EN, INN,
# CLK and the supplies. INP, OUT and READY end on the left side, which must not.
rect(MET1, 0, 0, WIDTH, 0.6)
tie(0.3, WIDTH - 0.3, 0.34, PSDM)
rect(PSDM, 0, 0.075, WIDTH, 0.605)
for x in (0.2, WIDTH - 0.2):
    rect(MET2, x - 0.2, 0, x + 0.2, ROW + 0.24)
    for y in (0.3, 9.0, ROW):
        via(x, y)
label(MET1, "VSS", CENTRE, 0.3)

# tail: ten mirror units on BIAS, with the drain switch (EN) in two fingers at the centre
units = [1.0] * 5
tail, tail_gates, _ = strip(1.085, 1.42, 0.5, units + [0.15, 0.15] + units)
rect(NSDM, 0.96, 1.295, 17.36, 2.045)
rect(POLY, tail_gates[0][0], 0.76, 17.915, 1.06)
for a, b in tail_gates[:5] + tail_gates[7:]:
    rect(POLY, a, 0.76, b, 1.92)
for a, b in tail_gates[5:7]:
    rect(POLY, a, 1.29, b, 2.61)
rect(POLY, tail_gates[5][0], 2.28, 10.415, 2.61)
for n, x in enumerate(tail):
    if n == 6:
        continue
    if n % 2:
        rect(LI, x - 0.085, 1.505, x + 0.085, 2.175)
    else:
        rect(LI, x - 0.085, 0.255, x + 0.085, 1.835)
rect(LI, tail[1] - 0.085, 2.005, tail[11] + 0.085, 2.175)

poly_contact(17.75, 0.91)
mcon(17.75, 0.91, "h")
rect(MET1, 17.58, 0.78, WIDTH, 1.04)
label(MET1, "BIAS", WIDTH - 0.1, 0.91)

poly_contact(10.25, 2.445)
mcon(10.25, 2.445, "h")
via(10.25, 2.445, "h", "h")
rect(MET2, 10.25, 2.315, 17.5, 2.575)
via(17.5, 2.445, "h", "h")
rect(MET1, 17.5, 2.315, WIDTH, 2.575)
label(MET1, "EN", WIDTH - 0.1, 2.445)

mcon(tail[6], 1.67)
rect(MET1, tail[6] - 0.13, 1.5, tail[6] + 0.13, 3.5)

# input pair, AABBBBAA between dummies tied to the tail
pair, pair_gates, (low, high) = strip(1.685, 3.15, 4.0, [1.0] * 10)
rect(NSDM, 1.56, 3.025, 16.76, 7.275)
for n in [1, 2, 7, 8, 9]:
    a, b = pair_gates[n]
    rect(POLY, a, 2.655, b, 3.15)
    poly_contact((a + b) / 2, 2.82)
for n in [0, 3, 4, 5, 6]:
    a, b = pair_gates[n]
    rect(POLY, a, 7.15, b, 7.645)
    poly_contact((a + b) / 2, 7.48)
rect(LI, 1.215, 2.735, sum(pair_gates[8]) / 2 + 0.165, 2.905)
mcon(1.3, 2.82, "h")
rect(MET1, 0, 2.69, 1.47, 2.95)
label(MET1, "INP", 0.1, 2.82)
rect(LI, sum(pair_gates[3]) / 2 - 0.165, 7.395, 16.985, 7.565)
mcon(16.9, 7.48, "h")
rect(MET1, 16.73, 7.35, WIDTH, 7.61)
label(MET1, "INN", WIDTH - 0.1, 7.48)
rect(LI, sum(pair_gates[9]) / 2 - 0.165, 2.735, pair[10] + 0.085, 2.905)
rect(LI, pair[10] - 0.085, 2.735, pair[10] + 0.085, high)
rect(LI, sum(pair_gates[0]) / 2 - 0.165, 7.395, pair[1] + 0.085, 7.565)
rect(LI, pair[1] - 0.085, low, pair[1] + 0.085, 7.565)

nets = ["tail", "tail", "p", "tail", "q", "tail", "q", "tail", "p", "tail", "tail"]
for x, net in zip(pair, nets):
    mcons(x, low, high)
    if net == "tail":
        via(x, 5.15, "v", "h")
    else:
        bus = 8.4 if net == "p" else 7.95
        rect(MET1, x - 0.13, high - 0.3, x + 0.13, bus + 0.17)
        via(x, bus, "v", "h")
rect(MET2, pair[0] - 0.17, 5.02, pair[10] + 0.17, 5.28)
for bus in (7.95, 8.4):
    rect(MET2, pair[2] - 0.17, bus - 0.13, pair[8] + 0.17, bus + 0.13)

# latch: pull pair below, the two halves on their detach switches above, PMOS pair in the well
pull, _, _ = strip(7.16, 8.95, 1.0, [0.5, 0.5], [0.45, 2.1, 0.45])
half_p, _, _ = strip(7.16, 10.55, 1.0, [0.5, 0.15], [0.45, 0.3, 0.45])
half_q, _, _ = strip(9.31, 10.55, 1.0, [0.15, 0.5], [0.45, 0.3, 0.45])
rect(NSDM, 7.035, 8.825, 11.285, 11.675)
load, _, _ = strip(7.16, 12.55, 1.0, [0.5, 0.5], [0.45, 2.1, 0.45])
for a in (7.61, 10.21):
    rect(POLY, a, 8.82, a + 0.5, 13.68)
rect(POLY, 8.41, 10.085, 9.91, 10.415)
for a in (8.41, 9.76):
    rect(POLY, a, 10.085, a + 0.15, 10.55)
poly_contact(CENTRE, 10.25)
mcon(CENTRE, 10.25)

# precharge, its gates on a comb that also carries evaluate to the detector
charge_p, _, _ = strip(7.16, 14.05, 0.42, [0.15, 0.15], [0.45, 0.65, 0.45])
charge_q, _, _ = strip(9.31, 14.05, 0.42, [0.15, 0.15], [0.45, 0.65, 0.45])
rect(PSDM, 7.035, 12.425, 11.285, 14.595)
for a in (7.61, 8.41, 9.76, 10.56):
    rect(POLY, a, 13.92, a + 0.15, 14.98)
rect(POLY, 1.15, 14.68, 17.6, 14.98)
poly_contact(17.44, 14.83)
stack(17.44, 14.83)

# cross-coupling in li
xp, xq = pull[0], pull[2]
for x in (xp, xq):
    vertical(LI, x, 8.995, 14.425)
poly_contact(7.86, 11.85)
rect(LI, 7.695, 11.765, xq + 0.085, 11.935)
poly_contact(10.46, 12.19)
rect(LI, xp - 0.085, 12.105, 10.625, 12.275)

# p and q from the pair's buses through the detach switches to the precharge
p, q = half_p[2], half_q[0]
rect(MET2, p - 0.1, 8.4, p + 0.1, 14.26)
# q passes under the p bus in met1
via(q, 7.95, "v", "h")
rect(MET1, q - 0.13, 7.95, q + 0.13, 8.9)
via(q, 8.9)
rect(MET2, q - 0.1, 8.9, q + 0.1, 14.26)
for x in (p, q):
    stack(x, 10.8)
    stack(x, 14.26)

# latch outputs up to the kit inverters
for node, pin in [(xp, 6.655), (xq, 11.665)]:
    mcon(node, 14.26, "h")
    wire(MET1, [(node, 14.26), (pin, 14.26)], 0.26)
    via(pin, 14.26, "h")
    rect(MET2, pin - 0.1, 14.26, pin + 0.1, ROW + 1.195)

# sources in the well up to the tie
for x, y in [(charge_p[1], 14.095), (load[1], 12.595), (charge_q[1], 14.095)]:
    vertical(LI, x, y, 15.425)

# detector and the pull switch to ground, on a VSS rail of their own
rect(MET1, 0.16, 8.8, 6.8, 9.2)
tie(0.7, 6.6, 9.0, PSDM)
rect(PSDM, 0, 8.735, 6.725, 9.265)
inverters, inverter_gates, _ = strip(0.7, 9.45, 0.42, [0.15, 0.15], [0.45, 0.45, 0.75])
reset, _, _ = strip(2.92, 9.45, 0.42, [0.15])
switch, _, _ = strip(4.24, 9.45, 1.0, [0.15, 0.15])
rect(NSDM, 0.575, 9.325, 6.015, 10.575)
inverters_p, _, _ = strip(0.7, 11.55, 0.42, [0.15, 0.15], [0.45, 0.45, 0.75])
sense_p, _, _ = strip(5.57, 11.55, 0.42, [0.15])
high_threshold(5.57, 11.55, 6.62, 11.97)
rect(PSDM, 0.575, 11.425, 2.775, 12.095)
rect(PSDM, 5.445, 11.425, 6.745, 12.095)
rect(NWELL, 0, 11.37, 6.8, 12.2)
for a, b in inverter_gates:
    rect(POLY, a, 9.32, b, 12.1)
for x in (inverters[1], reset[1], switch[0]):
    vertical(LI, x, 9.0, 9.6)
for x in (inverters[0], inverters[2]):
    vertical(LI, x, 9.495, 12.01)
for x in (inverters_p[1], sense_p[1]):
    vertical(LI, x, 11.595, 15.425)

# evaluate reaches the inverter and the switch through poly from the comb
rect(POLY, 1.15, 12.0, 1.3, 14.98)
rect(POLY, 5.29, 10.5, 5.44, 14.98)

# evaluate_b to the reset gate
rect(POLY, 3.37, 9.87, 3.52, 10.2)
poly_contact(3.6, 10.2)
wire(MET1, [(inverters[0], 10.2), (3.6, 10.2)], 0.26)
mcon(inverters[0], 10.2)
mcon(3.6, 10.2)

# fire, across the centre to the other sense device
rect(POLY, 4.69, 10.45, 4.84, 10.75)
poly_contact(1.825, 10.75)
poly_contact(4.765, 10.75)
vertical(LI, reset[0], 9.495, 10.835)
for x in (1.825, reset[0], 4.765):
    mcon(x, 10.75, "h")
wire(MET1, [(1.825, 10.75), (4.765, 10.75)], 0.26)
wire(MET1, [(1.825, 10.75), (1.825, 12.0), (12.525, 12.0)], 0.14)
mcon(sense_p[0], 11.76)

# detach to the switches' bar, pull to the pull pair
mcon(inverters[2], 11.3, "h")
wire(MET1, [(inverters[2], 11.3), (CENTRE, 11.3), (CENTRE, 10.25)], 0.14)
mcon(switch[2], 9.7, "h")
mcon(pull[1], 9.7, "h")
wire(MET1, [(switch[2], 9.7), (pull[1], 9.7)], 0.26)

# xp to its sense device
rect(POLY, 6.02, 11.2, 6.17, 11.55)
poly_contact(6.095, 11.2)
rect(LI, 5.93, 11.115, xp, 11.285)

# delay inverters and the other sense device, on a VSS rail of their own
rect(MET1, 11.6, 8.8, WIDTH, 9.2)
tie(11.7, 17.95, 9.0, PSDM)
delay, delay_gates, _ = strip(13.02, 9.45, 0.42, [2.0, 2.0], [0.3, 0.3, 0.3])
delay_p, _, _ = strip(13.02, 11.55, 0.42, [2.0, 2.0], [0.3, 0.3, 0.3])
sense_q, _, _ = strip(11.7, 11.55, 0.42, [0.15])
high_threshold(11.7, 11.55, 12.75, 11.97)
rect(NSDM, 12.895, 9.325, 18.045, 9.995)
rect(PSDM, 11.575, 11.425, 18.045, 12.095)
rect(NWELL, 11.52, 11.37, WIDTH, 12.2)
for a, b in delay_gates:
    rect(POLY, a, 9.32, b, 12.1)
for x in (delay[0], delay[2]):
    vertical(LI, x, 9.495, 12.01)
vertical(LI, delay[1], 9.0, 9.6)
for x in (delay_p[1], sense_q[0]):
    vertical(LI, x, 11.595, 15.425)
poly_contact(16.0, 10.4)
stack(16.0, 10.4)
poly_contact(14.3, 10.9)
rect(LI, 14.135, 10.815, delay[2] + 0.085, 10.985)
mcon(sense_q[1], 11.76)
poly_contact(12.225, 11.2)
rect(POLY, 12.15, 11.2, 12.3, 11.55)
rect(LI, xq, 11.115, 12.39, 11.285)
stack(delay[0], 11.76)

# well tie and VDD strap over the analog well
tie(0.6, 17.72, 15.34, NSDM)
rect(MET1, 0.6, 15.21, 17.72, 15.47)
rect(NWELL, 0, 12.15, WIDTH, 15.75)

# substrate tie up the left edge
rect(TAP, 0.15, 3.5, 0.43, 8.6)
rect(PSDM, 0, 3.375, 0.555, 8.8)
for n in range(14):
    square(LICON, 0.29, 3.74 + 0.34 * n, 0.17)
rect(LI, 0.205, 3.525, 0.375, 8.575)
mcons(0.29, 3.525, 8.575)
for y in (4.0, 6.0, 8.0):
    via(0.2, y)

# kit cells
kit = {cell.name.split("__")[1]: cell for cell in gdstk.read_gds(KIT).cells if cell.name.startswith("sky130_fd_sc_hd__")}
row = [("tapvpwrvgnd_1", False), ("a21o_1", False), ("buf_1", False), ("nor2_1", False), ("inv_1", False),
       ("a22o_1", False), ("inv_1", True), ("nor2_1", True), ("tapvpwrvgnd_1", False), ("buf_1", False),
       ("nor2b_1", False), ("tapvpwrvgnd_1", False)]
origins, x = [], 0.19
for name, flipped in row:
    cell = kit[name]
    width = cell.bounding_box()[1][0] - 0.19
    origins.append(x)
    placed = gdstk.Reference(cell, (x + width, ROW) if flipped else (x, ROW), rotation=math.pi if flipped else 0, x_reflection=flipped)
    for polygon in placed.get_polygons():
        if (polygon.layer, polygon.datatype) in KIT_LAYERS:
            top.add(polygon)
    x += width
for y in (ROW, ROW + 2.72):
    rect(MET1, 0, y - 0.24, 0.19, y + 0.24)
    rect(MET1, WIDTH - 0.19, y - 0.24, WIDTH, y + 0.24)
label(MET1, "VDD", CENTRE, ROW + 2.72)


def pin(slot, x, y):
    """A kit pin at (x, y) in the cell's own frame, checked to lie on its li; returns the point in the row"""
    name, flipped = row[slot]
    cell = kit[name]
    hole = gdstk.rectangle((x - 0.085, y - 0.085), (x + 0.085, y + 0.085))
    li = [polygon for polygon in cell.get_polygons() if (polygon.layer, polygon.datatype) == LI]
    assert not gdstk.boolean(hole, li, "not"), f"{name} has no li under ({x}, {y})"
    width = cell.bounding_box()[1][0] - 0.19
    return snap(origins[slot] + (width - x if flipped else x)), snap(ROW + y)


def drop(point, track):
    """kit pin down through the row to a channel track"""
    x, y = point
    stack(x, y)
    rect(MET2, x - 0.1, track, x + 0.1, y)
    via(x, track, "h")


# pins of the row
ready_out, done_late_in, ready_in, hold_in = pin(1, 0.225, 2.1), pin(1, 1.245, 1.17), pin(1, 2.07, 1.17), pin(1, 2.515, 1.16)
delay_in, hold_out = pin(2, 0.275, 1.17), pin(2, 1.16, 1.72)
out_n, held_out, setp_n = pin(3, 0.26, 1.2), pin(3, 0.68, 0.57), pin(3, 1.12, 1.2)
xp_pin, setp_out = pin(4, 0.485, 1.195), pin(4, 0.885, 2.0)
held_in, setq_in, setp_in, out_in, done_out = pin(5, 0.33, 1.175), pin(5, 1.13, 0.85), pin(5, 1.61, 1.19), pin(5, 2.19, 1.19), pin(5, 3.005, 2.1)
xq_pin, setq_out = pin(6, 0.485, 1.195), pin(6, 0.885, 0.57)
held_q, setq_q, out_out = pin(7, 0.26, 1.2), pin(7, 1.12, 1.2), pin(7, 0.68, 0.57)
clk_in, delay_out = pin(9, 0.275, 1.17), pin(9, 1.16, 2.0)
clk_b, ready_b, evaluate_out = pin(10, 0.215, 0.81), pin(10, 1.14, 1.195), pin(10, 2.07, 2.1)

# wiring inside the row
high, low = ROW + 2.1, ROW + 0.55
for point in (ready_in, hold_in, hold_out, setp_n, setp_out, setp_in, setq_in, setq_out, setq_q, clk_in, clk_b):
    mcon(*point)
wire(MET1, [(0, high), (ready_in[0], high), ready_in], 0.14)
wire(MET1, [hold_in, (hold_in[0], ROW + 1.72), hold_out], 0.14)
wire(MET1, [setp_n, (setp_n[0], high), (setp_in[0], high), setp_in], 0.14)
wire(MET1, [setp_out, (setp_out[0], high)], 0.14)
wire(MET1, [setq_in, (setq_in[0], low), (setq_q[0], low), setq_q], 0.26)
wire(MET1, [setq_out, (setq_out[0], low)], 0.26)
wire(MET1, [clk_in, (clk_in[0], ROW + 0.56), (WIDTH, ROW + 0.56)], 0.2)
wire(MET1, [clk_b, (clk_b[0], ROW + 0.56)], 0.2)
label(MET1, "READY", 0.1, high)
label(MET1, "CLK", WIDTH - 0.1, ROW + 0.56)
for point in (xp_pin, xq_pin, evaluate_out):
    stack(*point)
rect(MET2, evaluate_out[0] - 0.1, 14.83, evaluate_out[0] + 0.1, evaluate_out[1])

# channel under the row
tracks = {"held_n": 17.85, "clk_delay": 17.45, "OUT": 17.05, "READY": 16.65, "done": 16.25, "done_late": 15.85}
joins = {"held_n": [held_out, held_in, held_q], "clk_delay": [delay_in, delay_out], "OUT": [out_n, out_in, out_out],
         "READY": [ready_out, ready_b], "done": [done_out], "done_late": [done_late_in]}
ends = {"OUT": [0], "done": [16.0], "done_late": [delay[0]]}
for net, points in joins.items():
    track = tracks[net]
    for point in points:
        drop(point, track)
    xs = [x for x, _ in points] + ends.get(net, [])
    rect(MET1, min(xs) - 0.17, track - 0.13, max(xs) + 0.17, track + 0.13)
via(16.0, tracks["done"], "h")
rect(MET2, 15.9, 10.4, 16.1, tracks["done"])
via(delay[0], tracks["done_late"], "h")
rect(MET2, delay[0] - 0.1, 11.76, delay[0] + 0.1, tracks["done_late"])
label(MET1, "OUT", 0.1, tracks["OUT"])

# VDD from the row's rail down to the analog strap
for x in (2.8, CENTRE, 13.76):
    via(x, 15.34)
    via(x, ROW + 2.72)
    rect(MET2, x - 0.1, 15.34, x + 0.1, ROW + 2.72)

library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(top)
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
library.write_gds(sys.argv[1])
