#!/usr/bin/env python3
"""cw_core layout: the kit's device and standard cells placed and wired with gdstk."""

import argparse
import datetime
import math
import os
from pathlib import Path

import gdstk

GRID = 0.005
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"li": ("mcon", 0.17), "met1": ("via1", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
# landing pad on each metal of a via stack; met3 and met4 pads are sized for minimum area
PAD = {"li": 0.33, "met1": 0.32, "met2": 0.37, "met3": 0.5, "met4": 0.5}

PORTS = ("VDD VSS IBIAS PULSE LADEN STROBE RESET_REQ RESET_HOLD TAP_LO TAP_HI LADBOT VCAP WIN_LO WIN_HI "
         "RESET_N").split()
KIT = "sky130_fd_sc_hd__"

# mirror array, bottom row first: D dummy, U unit, R reference unit
ROWS = ["DDUUUUUUUUUUUUUDD", "DUUUUUUURUUUUUUUD", "DDUUUUUUUUUUUUUDD"]
PITCH = 2.0
ROW_PITCH = 2.0
CENTRE = 8


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Transform:
    """Translation after an optional mirror about the y axis and a rotation by a multiple of 90 degrees."""

    def __init__(self, x=0.0, y=0.0, rotation=0, mirror=False):
        self.x, self.y, self.rotation, self.mirror = x, y, rotation % 360, mirror

    def point(self, x, y):
        if self.mirror:
            x = -x
        for _ in range(self.rotation // 90):
            x, y = -y, x
        return x + self.x, y + self.y

    def box(self, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        return min(a, c), min(b, d), max(a, c), max(b, d)

    def reference(self, cell):
        if self.mirror:
            return gdstk.Reference(cell, (self.x, self.y), rotation=math.radians(self.rotation + 180), x_reflection=True)
        return gdstk.Reference(cell, (self.x, self.y), rotation=math.radians(self.rotation))


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def hwire(self, layer, x0, x1, y, width):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def stack(self, x, y, low, high):
        """Cuts from metal low up to metal high at one point, with a landing pad on each metal."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            metal = METALS[level]
            side = PAD["met1"] if metal == "met2" and level == last else PAD[metal]
            self.square(metal, x, y, side)
            if level < last:
                cut, size = CUTS[metal]
                self.square(cut, x, y, size)

    def place(self, cell, transform):
        self.cell.add(transform.reference(cell))

    def label(self, metal, text, x, y):
        layer, texttype = TEXT[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def tap_ring(d, x0, y0, x1, y1, width=0.5):
    """p-tap ring on VSS: tap, implant, li and met1, contacted all round."""
    for layer, grow in (("tap", 0), ("li", 0), ("met1", 0), ("psdm", 0.125)):
        d.rect(layer, x0 - grow, y0 - grow, x1 + grow, y0 + width + grow)
        d.rect(layer, x0 - grow, y1 - width - grow, x1 + grow, y1 + grow)
        d.rect(layer, x0 - grow, y0 - grow, x0 + width + grow, y1 + grow)
        d.rect(layer, x1 - width - grow, y0 - grow, x1 + grow, y1 + grow)
    half = width / 2
    for cut, size in (("licon", 0.17), ("mcon", 0.17)):
        for start, stop, fixed, horizontal in ((x0, x1, y0 + half, True), (x0, x1, y1 - half, True),
                                               (y0 + width, y1 - width, x0 + half, False),
                                               (y0 + width, y1 - width, x1 - half, False)):
            count = int((stop - start - 2 * half) / 0.5)
            offset = (stop - start - 0.5 * count) / 2
            for k in range(count + 1):
                at = start + offset + 0.5 * k
                if horizontal:
                    d.square(cut, at, fixed, size)
                elif at - size / 2 >= start + 0.2 and at + size / 2 <= stop - 0.2:
                    d.square(cut, fixed, at, size)


def mim(d, x0, y0, side):
    """MIM top plate over a met3 plate drawn apart: capm, a via3 field and its met4."""
    d.rect("capm", x0, y0, x0 + side, y0 + side)
    d.rect("met4", x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + side - 0.2)
    count = int((side - 0.8) / 0.4) + 1
    start = (side - 0.4 * (count - 1)) / 2
    for i in range(count):
        for j in range(count):
            d.square("via3", x0 + start + 0.4 * i, y0 + start + 0.4 * j, 0.2)


def read_cells(path, rename):
    """The cells of a GDS, renamed by rename(name); kit standard cells keep their names."""
    library = gdstk.read_gds(str(path))
    for cell in library.cells:
        if not cell.name.startswith(KIT):
            cell.name = rename(cell.name)
    return {cell.name: cell for cell in library.cells}


# Pad and contact places inside a device are those of the cells that devices.tcl generates.

# mirror array, the right half mirrored
def unit_transform(row, position):
    y = ROW_PITCH * row
    if position > CENTRE:
        return Transform(PITCH * position + 1.58, y, mirror=True)
    return Transform(PITCH * position, y)


def mirror_array(d, cells):
    unit, dummy = cells["unit_n"], cells["dummy_n"]
    left = -1.5
    right = PITCH * (len(ROWS[0]) - 1) + 1.58 + 1.5
    for row, pattern in enumerate(ROWS):
        y = ROW_PITCH * row
        d.rect("met1", left, y - 0.6, right, y - 0.3)
        gates = []

        # sources down to the row's VSS rail, drains up to met2; dummies wholly on VSS
        for position, kind in enumerate(pattern):
            t = unit_transform(row, position)
            if kind == "D":
                d.place(dummy, Transform(t.x, t.y - 0.31, mirror=t.mirror))
                d.rect("met1", *t.box(0.03, -0.6, 1.55, 0.63))
                continue
            d.place(unit, t)
            d.rect("met1", *t.box(0.03, -0.6, 0.26, 0.63))
            d.rect("met1", *t.box(1.275, 0.13, 1.595, 0.63))
            gates.append(t.box(0.31, 0.79, 1.27, 1.02))
            x, _ = t.point(1.435, 0)
            if kind == "R":
                d.stack(x, y + 0.38, "met1", "met3")
                continue
            d.stack(x, y + 0.38, "met1", "met2")

        # gate rail, one implant along the row, and a drain rail broken round XRU
        d.rect("met1", gates[0][0], y + 0.79, gates[-1][2], y + 1.02)
        d.rect("nsdm", -0.125, y + 0.005, PITCH * (len(pattern) - 1) + 1.705, y + 0.755)
        pieces = [[]]
        for position, kind in enumerate(pattern):
            if kind == "R":
                pieces.append([])
            elif kind == "U":
                pieces[-1].append(unit_transform(row, position).point(1.435, 0)[0])
        for piece in pieces:
            d.rect("met2", min(piece) - 0.16, y + 0.31, max(piece) + 0.16, y + 0.45)

    # drain and bias risers on met3, symmetric about the centre unit; the drain bar feeds the switches
    drain_x = [unit_transform(0, 4).point(1.435, 0)[0], unit_transform(0, 12).point(1.435, 0)[0]]
    bias_x = [unit_transform(0, 6).point(0.79, 0)[0], unit_transform(0, 10).point(0.79, 0)[0]]
    for row in range(len(ROWS)):
        y = ROW_PITCH * row
        for x in drain_x:
            d.stack(x, y + 0.38, "met2", "met3")
        for x in bias_x:
            d.stack(x, y + 0.905, "met1", "met3")
    top = ROW_PITCH * (len(ROWS) - 1)
    for x in drain_x:
        d.vwire("met3", x, 0.38, 5.75, 0.5)
    d.hwire("met3", drain_x[0], drain_x[1], 5.75, 0.5)
    d.vwire("met3", bias_x[0], 0.905, top + 0.905, 0.5)
    d.vwire("met3", bias_x[1], 0.905, top + 0.905, 0.5)
    reference_x = unit_transform(1, CENTRE).point(1.435, 0)[0]
    return bias_x, reference_x, (left, right)


def reference_cascode(d, cells, reference_x, bias_x):
    """XRT under the array: source up to XRU's drain, gate and drain on IBIAS."""
    origin = Transform(reference_x - 0.145, -2.3)
    d.place(cells["reference_lvt"], origin)
    source_x = reference_x - 0.045
    d.rect("met1", *origin.box(-0.09, 0.44, 0.26, 0.86))
    d.stack(source_x, -1.65, "met1", "met3")
    d.rect("met3", source_x - 0.25, -1.9, reference_x + 0.25, ROW_PITCH + 0.63)
    d.rect("met1", *origin.box(4.01, 0.44, 4.55, 1.25))
    d.stack(bias_x, -1.165, "met1", "met3")
    d.vwire("met3", bias_x, -4.0, 0.905, 0.5)


# steering: switch and cascode, one column per path
def steering_column(cells, name):
    """XSC under XKC, both turned a quarter; the column for XSL and XKL is its mirror image."""
    column = gdstk.Cell(name)
    d = Drawing(column)
    d.place(cells["switch_n"], Transform(0, 0, rotation=90))
    d.place(cells["cascode_lvt"], Transform(0, 1.1, rotation=90))

    # drain down to the array's drain bar, source straight up to the cascode
    d.rect("met1", -0.86, -1.01, -0.44, 0.26)
    d.stack(-0.65, -0.85, "met1", "met3")
    d.rect("met1", -0.86, 0.47, -0.44, 1.36)

    # one implant over both devices; the inner gate contact grown to the minimum met1 area
    d.rect("nsdm", -0.985, 0.8, -0.315, 1.0)
    d.rect("met1", -0.28, 0.22, -0.05, 0.62)

    # switch gate, outer side
    d.rect("met1", -1.57, 0.205, -1.02, 0.525)
    d.stack(-1.41, 0.365, "met1", "met2")

    # cascode gate, inner side to the axis
    d.rect("met1", -0.28, 1.41, 0.5, 2.37)

    # cascode drain up to met4
    d.rect("met1", -4.44, 2.42, -0.44, 2.74)
    for x in (-3.64, -2.44, -1.24):
        d.stack(x, 2.58, "met1", "met4")
    d.rect("met4", -4.44, 2.33, -0.44, 2.83)
    return column


def steering(d, cells, axis):
    column = steering_column(cells, "cw_core_steering")
    base = 6.6
    d.place(column, Transform(axis - 0.5, base))
    d.place(column, Transform(axis + 0.5, base, mirror=True))
    return base


def capacitor_bank(d, x0, y0, columns, rows, side, spacing):
    """Top plates in a grid, joined on met4; returns the grid origin of each unit."""
    places = []
    pitch = side + spacing
    for j in range(rows):
        for i in range(columns):
            x, y = x0 + pitch * i, y0 + pitch * j
            mim(d, x, y, side)
            places.append((x, y))
            if i + 1 < columns:
                d.rect("met4", x + side - 0.2, y + side / 2 - 1.0, x + pitch + 0.2, y + side / 2 + 1.0)
            if j + 1 < rows:
                d.rect("met4", x + side / 2 - 1.0, y + side - 0.2, x + side / 2 + 1.0, y + pitch + 0.2)
    d.rect("met3", x0 - 0.3, y0 - 0.3, x0 + pitch * columns - spacing + 0.3, y0 + pitch * rows - spacing + 0.3)
    return places


def bias_filter(d, cells, ibias_x, cascode_x):
    """XRF1 to XRF10 in a row with both free ends on top, XCB beside IBIAS and XCF beside the cascode node."""
    resistor = cells["filter_r"]
    first = 23.0
    top = -6.9
    xs = [first + 1.1 * k for k in range(10)]
    for x in xs:
        d.place(resistor, Transform(x, top - 12.86))
    for k in range(0, 10, 2):
        d.rect("met1", xs[k] + 0.05, top - 12.86 + 0.03, xs[k + 1] + 0.3, top - 12.86 + 0.45)
    for k in range(1, 9, 2):
        d.rect("met1", xs[k] + 0.05, top - 0.45, xs[k + 1] + 0.3, top - 0.03)

    # IBIAS to XRF1 and XCB
    d.stack(ibias_x, -4.0, "met2", "met4")
    end = xs[0] + 0.175
    d.hwire("met2", ibias_x, end, -4.0, 0.3)
    d.vwire("met2", end, -4.0, top - 0.2, 0.3)
    d.square("met1", end, top - 0.2, 0.32)
    d.stack(end, top - 0.2, "met1", "met2")
    bank = capacitor_bank(d, -1.2, -28.3, 1, 1, 22.1, 0)
    d.rect("met4", ibias_x - 0.25, bank[0][1] + 22.1 - 0.4, ibias_x + 0.25, -4.0)
    d.rect("met4", ibias_x - 1.5, bank[0][1] + 22.1 - 0.4, ibias_x + 0.25, bank[0][1] + 22.1 + 0.1)

    # cascode node to XRF10 and XCF
    d.stack(cascode_x, -4.0, "met2", "met4")
    end = xs[-1] + 0.175
    d.hwire("met2", cascode_x, end, -4.0, 0.3)
    d.vwire("met2", end, -4.0, top - 0.2, 0.3)
    d.square("met1", end, top - 0.2, 0.32)
    d.stack(end, top - 0.2, "met1", "met2")
    capacitor_bank(d, 35.5, -17.23, 1, 1, 11.03, 0)
    d.hwire("met4", cascode_x, 36.5, -4.0, 0.5)
    d.vwire("met4", 36.5, -4.0, -6.6, 0.5)
    return xs[0] + 0.175


def tail_switch(d, cells, ibias_x, x0, y0):
    """XTB under the ring beside the filter's IBIAS feed: IBIAS on its right, tailbias on its left, gate below.

    Returns the tailbias and gate contacts.
    """
    origin = Transform(x0, y0)
    d.place(cells["switch_n"], origin)
    drain = origin.point(0.585, 0.65)
    d.stack(*drain, "met1", "met2")
    d.vwire("met2", drain[0], -4.0, drain[1], 0.3)
    d.hwire("met2", ibias_x, drain[0], -4.0, 0.3)

    # the upper gate contact grown to the minimum met1 area
    d.rect("met1", *origin.box(0.22, 1.02, 0.51, 1.32))
    return origin.point(0.145, 0.65), origin.point(0.365, 0.165)


def logic_row(d, kit, x0, y0):
    """Tap, nor3b_1 (XLG), a31oi_1 (XRG), tap: pin centres, each where an mcon fits the cell's li.

    XLG's A sits high and B and C_N low in their pins, so that A's via stack clears both.
    """
    tap = kit[KIT + "tapvpwrvgnd_1"]
    d.place(tap, Transform(x0, y0))
    d.place(kit[KIT + "nor3b_1"], Transform(x0 + 0.46, y0))
    d.place(kit[KIT + "a31oi_1"], Transform(x0 + 3.22, y0))
    d.place(tap, Transform(x0 + 5.52, y0))
    local = {"ladder_on": (0.775, 2.16), "B": (1.645, 1.1), "A": (2.105, 1.52), "C_N": (2.62, 1.1),
             "A3": (3.445, 1.16), "A2": (4.05, 0.75), "A1": (4.4825, 1.555), "B1": (5.31, 1.16), "Y": (5.26, 2.0)}
    pins = {}
    for name, (x, y) in local.items():
        pins[name] = (x0 + x, y0 + y)
        d.square("mcon", x0 + x, y0 + y, 0.17)
        d.square("met1", x0 + x, y0 + y, 0.32)
    return pins


def tracking_row(d, kit, x0, y0):
    """Tap, o21bai_1 (XTK), clkdlybuf4s50_1 (XDL), tap, flipped under the logic row onto its VSS rail."""
    cells = ((KIT + "tapvpwrvgnd_1", 0.0), (KIT + "o21bai_1", 0.46), (KIT + "clkdlybuf4s50_1", 3.22),
             (KIT + "tapvpwrvgnd_1", 6.9))
    for name, x in cells:
        d.place(kit[name], Transform(x0 + x, y0, rotation=180, mirror=True))
    local = {"B1_N": (0.68, 2.1), "Y": (2.095, 2.1), "A2": (2.235, 1.18), "A1": (2.895, 1.18),
             "A": (3.53, 1.1825), "X": (6.625, 1.87)}
    pins = {}
    for name, (x, y) in local.items():
        pins[name] = (x0 + x, y0 - y)
        d.square("mcon", x0 + x, y0 - y, 0.17)
        d.square("met1", x0 + x, y0 - y, 0.32)
    return pins


def buffer_row(d, kit, x0, y0):
    """Tap, clkdlybuf4s50_1 (XPB) mirrored, tap, over the VSS rail at y0: A faces XCD and X the ring."""
    tap, buffer = kit[KIT + "tapvpwrvgnd_1"], kit[KIT + "clkdlybuf4s50_1"]
    right = x0 + 0.46 + 3.68
    d.place(tap, Transform(x0, y0))
    d.place(buffer, Transform(right, y0, mirror=True))
    d.place(tap, Transform(right, y0))
    pins = {"A": (right - 0.31, y0 + 1.18), "X": (right - 3.47, y0 + 1.18)}
    for x, y in pins.values():
        d.square("mcon", x, y, 0.17)
        d.square("met1", x, y, 0.32)
    return pins


def delay_resistors(d, cells, x0, y0):
    """XRD1 to XRD5 in a row in the style of the bias filter: PULSE at XRD1's foot, pulse_rc at XRD5's head."""
    resistor = cells["filter_r"]
    xs = [x0 + 1.1 * k for k in range(5)]
    for x in xs:
        d.place(resistor, Transform(x, y0))
    for k in (0, 2):
        d.rect("met1", xs[k] + 0.05, y0 + 12.41, xs[k + 1] + 0.3, y0 + 12.83)
    for k in (1, 3):
        d.rect("met1", xs[k] + 0.05, y0 + 0.03, xs[k + 1] + 0.3, y0 + 0.45)
    foot, head = (xs[0] + 0.175, y0 + 0.2), (xs[-1] + 0.175, y0 + 12.66)
    for x, y in (foot, head):
        d.square("met1", x, y, 0.32)
    return foot, head


def reset_switch(d, cells, x0, y0):
    """XRS in its n-well ring; source and ring on VDD through li, drain up to met4."""
    origin = Transform(x0, y0)
    d.place(cells["reset_p"], origin)
    d.rect("li", *origin.box(0.0, 0.95, 0.56, 1.25))
    d.rect("met1", *origin.box(1.2, 0.83, 1.52, 1.38))
    drain = origin.point(1.36, 1.105)
    d.stack(*drain, "met1", "met4")
    gate = origin.point(0.965, 1.7)
    d.rect("met1", *origin.box(0.735, 1.54, 1.195, 1.86))
    d.stack(*gate, "met1", "met2")
    ring = origin.point(0.55, 0.0)
    d.square("li", *ring, 0.33)
    d.square("mcon", *ring, 0.17)
    return drain, gate, ring


def comparator_ports(cell):
    """Port labels of the comparator cell: {name: (metal, x, y, stub width)}."""
    metal_of = {LAYERS[metal][0]: metal for metal in ("met1", "met2", "met3", "met4")}
    polygons = cell.get_polygons()
    ports = {}
    for label in cell.get_labels(depth=0):
        if label.layer not in metal_of:
            continue
        metal = metal_of[label.layer]
        x, y = label.origin
        heights = [p.bounding_box()[1][1] - p.bounding_box()[0][1] for p in polygons
                   if (p.layer, p.datatype) == LAYERS[metal] and p.contain(label.origin)]
        ports[label.text] = (metal, x, y, min([0.3, *heights]))
    return ports


def comparators(d, cell, axis, y0):
    """XLO and XHI mirrored about the axis, shared ports on the inner edges facing a channel of verticals.

    Returns where each instance's READY, INP and OUT leave the ring and the channel's verticals.
    """
    (left, bottom), (right, top) = cell.bounding_box()
    ports = comparator_ports(cell)
    centre = (left + right) / 2
    inner = {name for name, (_, x, _, _) in ports.items() if x > centre and name not in ("VDD", "VSS")}
    if inner != {"BIAS", "EN", "INN", "CLK"}:
        raise SystemExit(f"cw_window_comparator: expected BIAS EN INN CLK on the edge facing the channel, found {sorted(inner)}")
    x0 = axis - 2.5 - right
    placements = {"LO": Transform(x0, y0 - bottom), "HI": Transform(2 * axis - x0, y0 - bottom, mirror=True)}
    verticals = {"BIAS": (axis - 1.5, "met2"), "INN": (axis - 0.5, "met4"), "EN": (axis + 0.5, "met2"),
                 "CLK": (axis + 1.5, "met2")}
    outer_edge = x0 + left
    ring = (outer_edge - 2.5, y0 - 1.7, 2 * axis - outer_edge + 2.5, y0 + top - bottom + 1.7)
    found = {"VDD": []}
    for side, t in placements.items():
        d.place(cell, t)
        for name, (metal, x, y, width) in ports.items():
            px, py = t.point(x, y)
            if name in verticals:
                vx, vmetal = verticals[name]
                d.hwire(metal, px, vx, py, width)
                low, high = sorted((metal, vmetal), key=METALS.index)
                if low != high:
                    d.stack(vx, py, low, high)
                found[name] = max(found.get(name, py), py)
            elif name == "VSS":
                d.rect("met1", px - 0.5, ring[1] + 0.25, px + 0.5, py)
            elif name == "VDD":
                d.vwire("met1", px, py, y0 + top - bottom + 0.5, 0.32)
                d.stack(px, y0 + top - bottom + 0.5, "met1", "met4")
                found["VDD"].append((px, y0 + top - bottom + 0.5))
            else:
                stack_x = t.point(left - 0.6, 0)[0]
                d.hwire(metal, px, stack_x, py, width)
                found[side, name] = (stack_x, py, metal)
    return found, verticals, ring


def draw(cells, kit, comparator, out):
    top = gdstk.Cell("cw_core")
    d = Drawing(top)
    ports = {}

    # floor plan: filter under the mirror ring and XCT under the filter, C1 over the ring,
    # the comparators over C1, the logic rows, XPB's row and XRS beside the ring, the
    # packet delay's resistors beside XCF under XCD; edge is where the side ports end
    ring_bottom, ring_top = -3.4, 10.4
    bank_x, bank_y = -1.2, 11.5
    logic_x, logic_y = 37.9, 3.22
    buffer_x, buffer_y = logic_x + 2.76, logic_y - 2 * 2.72
    edge = 52.8
    # ready_lo takes the upper band because it runs beside the BIAS band on the left
    band = {"BIAS": 34.0, "EN": 34.7, "LO": 36.3, "HI": 35.5}
    comparator_y = 38.7

    # mirror, reference cascode and steering, inside one substrate ring
    bias_x, reference_x, (left, right) = mirror_array(d, cells)
    axis = unit_transform(0, CENTRE).point(0.79, 0)[0]
    reference_cascode(d, cells, reference_x, bias_x[1])
    base = steering(d, cells, axis)
    tap_ring(d, left, ring_bottom, right, ring_top)
    ports["VSS"] = ("met1", left + 0.25, 0.0)

    # the cascode gate leaves by XKL's outer contact and runs down past the ring to the filter
    cascode_x = axis + 9.71
    d.rect("met1", axis + 0.5 + 4.6, base + 1.73, cascode_x + 0.16, base + 2.05)
    d.stack(cascode_x, base + 1.89, "met1", "met3")
    d.vwire("met3", cascode_x, -4.0, base + 1.89, 0.5)
    feed = bias_filter(d, cells, bias_x[1], cascode_x)
    ports["IBIAS"] = ("met3", bias_x[1], -2.5)

    # XTB beside the filter's feed, XCT under XCF with its plate on XCF's
    tail, track = tail_switch(d, cells, feed, 24.2, -5.6)
    capacitor_bank(d, 35.5, -33.9, 1, 1, 15.6, 0)
    d.rect("met3", 35.2, -18.2, 51.4, -17.4)

    # VSS to the filter capacitors' plates
    d.rect("met3", 2.0, -5.9, 6.0, ring_bottom + 0.5)
    for x in (2.5, 3.5, 4.5, 5.5):
        d.stack(x, ring_bottom + 0.25, "met1", "met3")
    d.rect("met3", right - 0.5, -5.9, 36.2, ring_bottom + 0.5)
    d.stack(right - 0.25, ring_bottom + 0.25, "met1", "met3")

    # C1 over the ring, VCAP straight up from XKC's drain
    capacitor_bank(d, bank_x, bank_y, 5, 2, 9.85, 1.0)
    d.rect("met4", axis - 0.5 - 3.94, base + 2.33, axis - 0.5 - 0.94, bank_y + 0.3)
    ports["VCAP"] = ("met4", bank_x + 15.7, bank_y + 4.9)
    ports["VDD"] = ("met3", bank_x + 52.2, bank_y + 19.5)

    # logic rows, XPB's row and reset switch beside the ring
    pins = logic_row(d, kit, logic_x, logic_y)
    tracking = tracking_row(d, kit, logic_x, logic_y)
    buffer = buffer_row(d, kit, buffer_x, buffer_y)
    drain, gate, well = reset_switch(d, cells, 46.0, 4.5)
    d.rect("met1", right, logic_y - 0.24, logic_x, logic_y + 0.24)
    d.rect("met1", right, buffer_y - 0.24, buffer_x, buffer_y + 0.24)

    # packet delay: resistors right of XCF, XCD over them with its plate joined to XCF's.
    # The via stacks at XRD5's head and XPB's A keep their met3 pads 1.34 um from XCD's
    # top plate (capm.2b).
    foot, head = delay_resistors(d, cells, 47.6, -18.86)
    capacitor_bank(d, 46.45, -4.4, 1, 1, 7.0, 0)
    d.rect("met3", 46.15, -5.9, 46.83, -4.7)

    # pulse_rc from XRD5 up into XCD and across to XPB
    d.stack(*head, "met1", "met4")
    d.vwire("met4", head[0], head[1], -4.0, 0.5)
    x, y = buffer["A"]
    d.stack(x, y, "met1", "met4")
    d.hwire("met4", x, 47.0, y, 0.5)

    # pulse_d from XPB up the gap beside the ring on met4, to XLG's B and over to XSC
    switch_gate = (axis - 0.5 - 1.41, base + 0.365)
    riser = logic_x - 1.0
    x, y = buffer["X"]
    d.hwire("met1", riser, x, y, 0.3)
    d.stack(riser, y, "met1", "met4")
    d.vwire("met4", riser, y, switch_gate[1], 0.5)
    d.hwire("met4", switch_gate[0], riser, switch_gate[1], 0.5)
    d.stack(*switch_gate, "met2", "met4")
    x, y = pins["B"]
    d.hwire("met1", riser, x, y, 0.3)
    d.stack(riser, y, "met1", "met4")

    # PULSE from XLG's A down on met3 between the pulse_d riser and the rows, then on
    # met2 under XCF to XRD1's foot
    x, y = pins["A"]
    d.stack(x, y, "met1", "met3")
    pulse_lane = logic_x - 0.25
    d.hwire("met3", pulse_lane, x, y, 0.3)
    ports["PULSE"] = ("met3", pulse_lane, y)
    d.vwire("met3", pulse_lane, -4.3, y, 0.3)
    d.stack(pulse_lane, -4.3, "met2", "met3")
    d.vwire("met2", pulse_lane, -6.6, -4.3, 0.3)
    d.hwire("met2", pulse_lane, foot[0], -6.6, 0.3)
    d.vwire("met2", foot[0], foot[1], -6.6, 0.3)
    d.stack(*foot, "met1", "met2")

    # ladder_on back on met2 to XSL
    x, y = pins["ladder_on"]
    d.hwire("met2", axis + 0.5 + 1.41, x, switch_gate[1], 0.3)
    d.vwire("met2", x, y, switch_gate[1], 0.3)
    d.stack(x, y, "met1", "met2")

    # LADBOT on met3 along the top of the ring
    d.rect("met3", axis + 0.5 + 1.24 - 0.25, base + 2.6, edge, base + 3.3)
    ports["LADBOT"] = ("met3", edge, base + 2.95)

    # XRG's inputs and RESET_N to the edge
    x, y = pins["A1"]
    d.stack(x, y, "met1", "met3")
    d.vwire("met3", x, y, 8.3, 0.3)
    d.hwire("met3", x, edge, 8.3, 0.3)
    ports["RESET_REQ"] = ("met3", edge, 8.3)
    x, y = pins["B1"]
    d.stack(x, y, "met1", "met3")
    d.hwire("met3", x, edge, y, 0.3)
    ports["RESET_HOLD"] = ("met3", edge, y)
    hold_x, hold_y = tracking["B1_N"]
    d.stack(hold_x, hold_y, "met1", "met3")
    d.hwire("met3", hold_x, x, hold_y, 0.3)
    d.vwire("met3", x, hold_y, y, 0.3)
    x, y = pins["Y"]
    d.stack(x, y, "met1", "met2")
    d.vwire("met2", x, y, gate[1], 0.3)
    d.hwire("met2", x, edge, gate[1], 0.3)
    ports["RESET_N"] = ("met2", edge, gate[1])

    # VCAP from XRS to C1
    d.vwire("met4", drain[0], drain[1], bank_y + 0.3, 0.5)

    # VDD up a met1 spine from the rail that the tracking row and XPB's row share to the
    # logic row's and out to XRS's well ring, on to C1's plate on met4. The spine climbs
    # to met4 above RESET_HOLD, because a met3 pad lower down would come within 1.34 um
    # of XCD's top plate.
    spine = logic_x + 7.7
    d.rect("met1", logic_x + 5.98, logic_y + 2.48, spine, logic_y + 2.96)
    d.rect("met1", logic_x + 7.36, logic_y - 2.96, spine, logic_y - 2.48)
    d.rect("met1", spine - 0.16, logic_y - 2.96, spine + 0.16, logic_y + 2.96)
    d.hwire("met1", spine, well[0], well[1], 0.32)
    d.stack(spine, logic_y + 2.28, "met1", "met4")
    d.vwire("met4", spine, logic_y + 2.28, bank_y - 0.6, 0.5)
    d.stack(spine, bank_y - 0.6, "met3", "met4")
    d.rect("met3", spine - 0.3, bank_y - 0.9, spine + 0.3, bank_y - 0.3)

    # LADEN to XLG, XDL and XTK; laden_d from XDL to XTK
    x, y = pins["C_N"]
    lane = logic_y - 0.7
    d.stack(x, y, "met1", "met2")
    d.vwire("met2", x, lane, y, 0.3)
    d.hwire("met2", x, edge, lane, 0.3)
    ports["LADEN"] = ("met2", edge, lane)
    d.stack(logic_x + 3.27, lane, "met1", "met2")
    d.vwire("met1", logic_x + 3.27, lane, logic_y - 1.26, 0.3)
    d.rect("met1", tracking["A1"][0] - 0.16, logic_y - 1.495, tracking["A"][0] + 0.16, logic_y - 1.02)
    delayed = tracking["X"]
    for x, y in (tracking["A2"], delayed):
        d.stack(x, y, "met1", "met2")
    d.hwire("met2", tracking["A2"][0], delayed[0], tracking["A2"][1], 0.3)
    d.vwire("met2", delayed[0], delayed[1], tracking["A2"][1], 0.3)

    # track past XPB's row and under the ring to XTB's gate, clear of both bias lines
    x, y = tracking["Y"]
    d.stack(x, y, "met1", "met2")
    d.vwire("met2", x, track[1], y, 0.3)
    d.stack(x, track[1], "met1", "met2")
    d.hwire("met1", track[0], x, track[1], 0.23)

    # window comparators over C1, inside their own substrate ring
    channel = bank_x + (5 * 10.85 - 1.0) / 2
    found, verticals, ring = comparators(d, comparator, channel, comparator_y)
    tap_ring(d, *ring)
    for name in ("BIAS", "EN"):
        x, metal = verticals[name]
        d.vwire(metal, x, band[name], found[name], 0.3)
        d.stack(x, band[name], "met2", "met3")
    d.vwire("met4", verticals["INN"][0], bank_y + 20.4, found["INN"], 0.5)
    x, strobe = verticals["CLK"][0], ring[3] + 0.6
    d.vwire("met2", x, found["CLK"], strobe, 0.3)
    ports["STROBE"] = ("met2", x, strobe)

    # tailbias from XTB under the ring to the left side, up to the BIAS band and
    # down round XCB to XCT; laden_d up the right side
    riser = min(left, ring[0]) - 1.5
    d.rect("met1", riser - 0.15, tail[1] - 0.15, tail[0] + 0.115, tail[1] + 0.15)
    d.stack(riser, tail[1], "met1", "met4")
    d.hwire("met4", riser, 36.0, -29.25, 0.5)
    d.vwire("met4", riser, -29.25, band["BIAS"], 0.5)
    d.stack(riser, band["BIAS"], "met3", "met4")
    d.hwire("met3", riser, verticals["BIAS"][0], band["BIAS"], 0.3)
    x, y = delayed
    riser = max(edge, ring[2]) + 0.7
    d.hwire("met2", x, riser, y, 0.3)
    d.vwire("met2", riser, y, band["EN"], 0.3)
    d.stack(riser, band["EN"], "met2", "met3")
    d.hwire("met3", riser, verticals["EN"][0], band["EN"], 0.3)

    # READY lines from XRG, under C1 and round the outside of each comparator
    for side, pin in (("LO", "A2"), ("HI", "A3")):
        x, y = pins[pin]
        d.stack(x, y, "met1", "met2")
        if side == "LO":
            # round XRG's A1 pad, clear of the other READY line
            d.hwire("met2", x - 0.14, x, y, 0.3)
            d.vwire("met2", x - 0.14, y, logic_y + 2.5, 0.3)
            d.hwire("met2", x - 0.14, x + 0.71, logic_y + 2.5, 0.3)
            x, y = x + 0.71, logic_y + 2.5
        d.vwire("met2", x, y, band[side], 0.3)
        d.stack(x, band[side], "met2", "met3")
        stack_x, ready_y, metal = found[side, "READY"]
        outside = stack_x - 0.7 if side == "LO" else stack_x + 0.7
        d.hwire(metal, stack_x, outside, ready_y, 0.3)
        d.hwire("met3", x, outside, band[side], 0.3)
        d.vwire("met3", outside, band[side], ready_y, 0.3)
        d.stack(outside, ready_y, metal, "met3")

    # comparator inputs and outputs leave the ring on met2
    for side in ("LO", "HI"):
        for name, port in (("INP", "TAP_"), ("OUT", "WIN_")):
            stack_x, y, metal = found[side, name]
            d.stack(stack_x, y, metal, "met2")
            outside = stack_x - 2.4 if side == "LO" else stack_x + 2.4
            d.hwire("met2", stack_x, outside, y, 0.3)
            ports[port + side] = ("met2", outside, y)

    # comparator supplies: VSS from the mirror ring, VDD from C1's plate
    x = min(left, ring[0]) - 1.0
    d.rect("met1", x, 4.84, left, 5.16)
    d.stack(x, 5.0, "met1", "met2")
    d.vwire("met2", x, 5.0, ring[1] + 0.25, 0.3)
    d.stack(x, ring[1] + 0.25, "met1", "met2")
    d.hwire("met1", x, ring[0], ring[1] + 0.25, 0.5)
    supply = ring[2] + 1.5
    (x, rail), _ = sorted(found["VDD"])
    d.hwire("met4", x, supply, rail, 0.5)
    d.vwire("met4", supply, bank_y + 21.25, rail, 0.5)
    d.stack(supply, bank_y + 21.25, "met3", "met4")
    d.rect("met3", min(supply, bank_x + 53.25) - 0.3, bank_y + 20.8, supply + 0.3, bank_y + 21.5)

    # ports, labelled in the schematic's order
    for name in PORTS:
        d.label(ports[name][0], name, *ports[name][1:])

    library = gdstk.Library("cw_core")
    library.add(top, *top.dependencies(True))
    # a fixed date, so that an unchanged layout gives the same file
    library.write_gds(str(out), timestamp=datetime.datetime(2000, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"cw_core: {x1 - x0:.2f} x {y1 - y0:.2f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--devices", default="build/layout/cw_core_devices.gds", help="devices.tcl's GDS")
    parser.add_argument("--comparator", default="build/layout/cw_window_comparator.gds")
    parser.add_argument("--kit", default=Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    parser.add_argument("--out", default="build/layout/cw_core.gds")
    args = parser.parse_args()
    cells = {name.removeprefix("cw_core_"): cell
             for name, cell in read_cells(args.devices, lambda name: "cw_core_" + name).items()}
    kit = read_cells(args.kit, lambda name: name)

    # the comparator's copies of kit cells give way to the kit's own
    found = read_cells(args.comparator, lambda name: name if name == "cw_window_comparator" else "cw_window_comparator_" + name)
    for cell in found.values():
        for reference in cell.references:
            if reference.cell.name.startswith(KIT):
                reference.cell = kit[reference.cell.name]
    draw(cells, kit, found["cw_window_comparator"], args.out)


if __name__ == "__main__":
    main()
