#!/usr/bin/env python3
"""Draws way 1's cell array (array_main) into build/gds/array_main.gds and doc/img/array_main.png."""

import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

# cells from left to right: name, code line, emitters a side, tail source width (um)
CELLS = [
    ("dummy_left", None, 1, 64),
    ("u6", "g9", 2, 512),
    ("u4", "g7", 2, 512),
    ("u2", "g5", 2, 512),
    ("u0", "g3", 2, 512),
    ("b2", "g2", 1, 256),
    ("b0", "g0", 1, 64),
    ("b1", "g1", 1, 128),
    ("u1", "g4", 2, 512),
    ("u3", "g6", 2, 512),
    ("u5", "g8", 2, 512),
    ("dummy_right", None, 1, 64),
]
GATE_L = 0.13
MIM_SIDE = 1.14
DUMMY_RATIO = 0.9

# cap_cmim per um2 and per um of edge, typical, in fF
MIM_AREA_FF = 1.5
MIM_EDGE_FF = 0.04

# taken off each unary cell's neutralising MIM, the binary cells' being at the minimum side already.
# 0.3 fF is the drawn wiring's base-to-opposite-collector coupling less its same-side coupling, and
# 0.3 fF more nulls way 1's zero-code feedthrough at tt, which still read over-neutralised without it
NEUTRAL_TRIM_FF = 0.6

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
PCELLS = OUT / "pcells"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NPN_LIBRARY = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"

ACTIV, GATPOLY, CONT, PSD = 1, 5, 6, 14
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}
LABEL = 25

# finger pitch of the kit's nmos pcell, and width taken by one npn13G2 or one pair of caps
PITCH = 0.51
SLOT = 7.1

# dummy switch halves stand this far off the tail switch, clear of its mid risers
DUMMY_GAP = 1.2

# rows, y of the npn emitters at 0
CP_BUS = (5.6, 7.8)
CN_BUS = (12.2, 14.4)
STACK = (3.9, 4.7)
BP_BUS = (-5.2, -4.6)
BN_BUS = (-7.6, -7.0)
SWITCH_Y = -16.5
SOURCE_Y = -25.7
TAP = (-27.7, -26.9)
BOTTOM = -28.5

PCELL_SCRIPT = """import pya
layout = pya.Layout()
layout.technology_name = 'sg13g2'
params = dict(pair.split('=', 1) for pair in spec.split(';'))
device = layout.create_cell(kind, 'SG13_dev', params)
top = layout.create_cell(name)
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
top.write(out)
"""


def fingers(width):
    return 2 * max(1, math.floor(width / 16 + 0.5))


MADE = {}


def pcell(kind, name, spec):
    """One kit PCell, made by KLayout alone since the kit's generators run only there."""
    if name in MADE:
        return MADE[name]
    path = PCELLS / f"{name}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        script = PCELLS / "make_pcell.py"
        script.write_text(PCELL_SCRIPT)
        env = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
        subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"kind={kind}", "-rd", f"name={name}",
                        "-rd", f"spec={spec}", "-rd", f"out={path}"], check=True, env=env)
    library = gdstk.read_gds(str(path))
    MADE[name] = next(cell for cell in library.cells if cell.name == name)
    return MADE[name]


def nmos(width, count):
    name = f"nmos_w{width:g}_ng{count}".replace(".", "p")
    return pcell("nmos", name, f"w={width:g}u;l={GATE_L:g}u;ng={count}")


def mim(side):
    # the side that gives the schematic's capacitance less NEUTRAL_TRIM_FF, solved from area and edge terms
    wanted = MIM_AREA_FF * side ** 2 + 4 * MIM_EDGE_FF * side - NEUTRAL_TRIM_FF
    side = (math.sqrt((2 * MIM_EDGE_FF) ** 2 + MIM_AREA_FF * wanted) - 2 * MIM_EDGE_FF) / MIM_AREA_FF

    # 1.14 um square is 1.2996 um2, under the 1.30 um2 of rule MIM.f, so the smallest drawn side is 1.145 um
    side = max(round(side / 0.005) * 0.005, 1.145)
    return pcell("cmim", f"cmim_{round(side * 1000)}n", f"w={side:.3f}u;l={side:.3f}u"), side


class Drawing:
    def __init__(self):
        self.top = gdstk.Cell("array_main")

    def box(self, layer, x0, y0, x1, y1, datatype=0):
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer, datatype=datatype))

    def place(self, cell, x, y, mirror=False):
        self.top.add(gdstk.Reference(cell, (x, y), rotation=math.pi if mirror else 0, x_reflection=mirror))

    def label(self, text, layer, x, y):
        self.top.add(gdstk.Label(text, (x, y), layer=layer, texttype=LABEL))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """An array of cuts centred in a box."""
        columns = max(1, int((x1 - x0 + space) // (size + space)))
        rows = max(1, int((y1 - y0 + space) // (size + space)))
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        """Metal from level low to level high over one box, with vias between."""
        for level in range(low, high + 1):
            self.box(METAL[level], x0, y0, x1, y1)
        for level in range(low, min(high, 5)):
            self.cuts(VIA[level], x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.19, 0.22)
        if high == 6:
            self.cuts(VIA[5], x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.42, 0.42)


def draw_npn(drawing, npn, x, side, dummy=False):
    """One npn13G2: collector up to M5, base out on its side to M4, emitter down on M2."""
    drawing.place(npn, x, 0, mirror=side > 0)
    if dummy:
        drawing.box(METAL[1], x - 0.925, -1.26, x + 0.925, 1.25)
        return
    drawing.box(METAL[1], x - 0.925, 1.01, x + 0.925, STACK[1])
    drawing.stack(1, 5, x - 0.925, STACK[0], x + 0.925, STACK[1])
    pad = x + side * 1.5
    drawing.box(METAL[1], x + side * 0.9, -1.26, pad + side * 0.195, -1.02)
    drawing.stack(1, 4, pad - 0.195, -1.335, pad + 0.195, -0.945)


def collector(drawing, x, bus, bottom):
    drawing.box(METAL[5], x - 0.45, bottom, x + 0.45, bus[1])
    drawing.stack(5, 6, x - 0.45, bus[0], x + 0.45, bus[1])


def base_riser(drawing, x, top, bus):
    drawing.box(METAL[4], x - 0.195, bus[0], x + 0.195, top)
    drawing.cuts(VIA[3], x - 0.195, bus[0] + 0.1, x + 0.195, bus[1] - 0.1, 0.19, 0.22)


def mos_row(drawing, device, count, x0, y0, lines, gate_line):
    """The kit's nmos with its strips joined to M2 lines across the row and its gates to an M1 strip below.

    lines holds (strips, y0, y1), strips being "even", "odd" or "all".
    """
    drawing.place(device, x0, y0)
    for strips, low, high in lines:
        first, step = {"even": (0, 2), "odd": (1, 2), "all": (0, 1)}[strips]
        for strip in range(first, count + 1, step):
            centre = x0 + 0.15 + PITCH * strip
            drawing.box(METAL[1], centre - 0.145, y0 + low, centre + 0.145, y0 + high)
            drawing.cuts(VIA[1], centre - 0.145, y0 + low + 0.05, centre + 0.145, y0 + high - 0.05, 0.19, 0.22)
    gate_x0, gate_x1 = x0 + 0.34, x0 + 0.47 + PITCH * (count - 1)
    drawing.box(GATPOLY, gate_x0 - 0.15, y0 - 0.62, gate_x1 + 0.15, y0 - 0.18)
    for gate in range(count):
        centre = x0 + 0.405 + PITCH * gate
        drawing.box(CONT, centre - 0.08, y0 - 0.48, centre + 0.08, y0 - 0.32)
    drawing.box(METAL[1], gate_line[0], y0 - 0.55, gate_line[1], y0 - 0.25)


def draw_cell(drawing, npn, name, gate, nx, wtail, left, width):
    centre = left + width / 2
    dummy = gate is None
    wswitch = wtail / 2
    count_switch, count_source = fingers(wswitch), fingers(wtail)
    switch, source = nmos(wswitch, count_switch), nmos(wtail, count_source)
    span_switch, span_source = count_switch * PITCH + 0.3, count_source * PITCH + 0.3
    sx0, cx0 = centre - span_switch / 2, centre - span_source / 2

    # npn row: the cp side outside, mirrored about the caps in the middle
    if dummy:
        places = [(centre - SLOT / 2, 1, "d"), (centre + SLOT / 2, 1, "d")]
    else:
        offsets = [-(nx - k) * SLOT for k in range(nx)]
        places = [(centre + offset, 1 if k == 0 else 2, "l") for k, offset in enumerate(offsets)]
        places += [(centre - offset, 1 if k == 0 else 2, "r") for k, offset in enumerate(offsets)]
    emitters = []
    for x, order, half in places:
        side = -1 if x < centre else 1
        draw_npn(drawing, npn, x, side, dummy)
        emitters.append(x)
        if dummy:
            continue
        # q1 (cp, bp) sits at the ends of a unary cell and on the left of a binary one
        is_q1 = order == 1 if nx == 2 else half == "l"
        collector(drawing, x, CP_BUS if is_q1 else CN_BUS, STACK[0])
        base_riser(drawing, x + side * 1.5, -0.945, BP_BUS if is_q1 else BN_BUS)

    # neutralisation caps, the bp one on the left to cn, the bn one on the right to cp
    if not dummy:
        cap, side = mim(MIM_SIDE * math.sqrt(nx))
        for offset, bus, base in ((-1.75, CN_BUS, BP_BUS), (1.75, CP_BUS, BN_BUS)):
            x = centre + offset
            drawing.place(cap, round((x - side / 2) / 0.005) * 0.005, 0.8)
            collector(drawing, x, bus, 0.8 + side)
            # the pcell's top plate is 1.26 um wide, under the 1.64 um of rule TM1.a, so the stub covers it
            plate = math.ceil((0.8 + side / 2 + 0.63) / 0.005) * 0.005
            drawing.box(METAL[6], x - 0.82, -2.6, x + 0.82, plate)
            drawing.box(METAL[6], x - 0.82, -2.6, x + 0.82, -0.96)
            drawing.box(METAL[5], x - 0.5, -2.8, x + 0.5, -1.26)
            drawing.cuts(VIA[5], x - 0.21, -1.99, x + 0.21, -1.57, 0.42, 0.42)
            drawing.box(METAL[4], x - 0.3, -2.8, x + 0.3, -2.2)
            drawing.cuts(VIA[4], x - 0.2, -2.7, x + 0.2, -2.3, 0.19, 0.22)
            base_riser(drawing, x, -2.2, base)

    # dummy switch in two halves either side of the tail switch, every strip on the tail
    halves = []
    if not dummy:
        count_half = fingers(DUMMY_RATIO * wswitch) // 2
        dummy_switch = nmos(round(DUMMY_RATIO * wswitch / 2, 3), count_half)
        span_half = count_half * PITCH + 0.3
        halves = [sx0 - DUMMY_GAP - span_half, sx0 + span_switch + DUMMY_GAP]

    # emitters down to the switch drains
    tail = (SWITCH_Y + 5.6, SWITCH_Y + 6.8)
    for x in emitters:
        drawing.box(METAL[2], x - 0.925, tail[0], x + 0.925, -0.785)
    tail_x0 = min([min(emitters) - 0.925] + halves)
    tail_x1 = max([max(emitters) + 0.925] + [x + span_half for x in halves])
    drawing.box(METAL[2], tail_x0, tail[0], tail_x1, tail[1])

    # tail switch: odd strips to the emitters, even ones to mid; source: odd to mid, even to vss
    mid_switch = (1.2, 2.4)
    vss_line = (SOURCE_Y + 1.2, SOURCE_Y + 2.4)
    if dummy:
        mos_row(drawing, switch, count_switch, sx0, SWITCH_Y, [("odd", 5.6, 6.8), ("all", 1.2, 2.4)], (sx0 + 0.2, sx0 + span_switch - 0.2))
        mos_row(drawing, source, count_source, cx0, SOURCE_Y, [("all", 1.2, 2.4)], (cx0 + 0.2, cx0 + span_source - 0.2))
        drawing.box(METAL[2], sx0 - 0.2, SWITCH_Y + 1.2, sx0 + span_switch + 0.2, SWITCH_Y + 2.4)
        drawing.box(METAL[2], centre - 0.3, vss_line[0], centre + 0.3, SWITCH_Y + 2.4)
        drawing.cuts(VIA[1], centre - 0.2, SWITCH_Y - 0.55, centre + 0.2, SWITCH_Y - 0.25, 0.19, 0.22)
        drawing.box(METAL[1], cx0 + 0.2, TAP[0] + 0.1, cx0 + 0.8, SOURCE_Y - 0.25)
        return
    mos_row(drawing, switch, count_switch, sx0, SWITCH_Y, [("odd", 5.6, 6.8), ("even", *mid_switch)], (sx0 + 0.2, sx0 + span_switch - 0.2))
    mos_row(drawing, source, count_source, cx0, SOURCE_Y, [("odd", 5.6, 6.8), ("even", 1.2, 2.4)], (left + 0.3, left + width - 0.3))
    drawing.box(METAL[2], sx0 - 1.0, SWITCH_Y + mid_switch[0], sx0 + span_switch + 1.0, SWITCH_Y + mid_switch[1])
    drawing.box(METAL[2], cx0, SOURCE_Y + 5.6, cx0 + span_source, SOURCE_Y + 6.8)
    for x in (sx0 - 1.0, sx0 + span_switch + 0.4):
        drawing.box(METAL[2], x, SOURCE_Y + 5.6, x + 0.6, SWITCH_Y + mid_switch[1])

    # code line down to the bottom edge on M3
    drawing.stack(1, 3, centre - 0.195, SWITCH_Y - 0.595, centre + 0.195, SWITCH_Y - 0.205)
    drawing.box(METAL[3], centre - 0.3, BOTTOM, centre + 0.3, SWITCH_Y - 0.205)
    drawing.label(gate, METAL[3], centre, BOTTOM + 0.3)

    # dummy gates joined on M4 over the code line, complement line down from the right half
    gates = []
    for x0 in halves:
        mos_row(drawing, dummy_switch, count_half, x0, SWITCH_Y, [("all", 5.6, 6.8)], (x0 + 0.2, x0 + span_half - 0.2))
        gates.append(x0 + span_half / 2)
        drawing.stack(1, 4, gates[-1] - 0.195, SWITCH_Y - 0.595, gates[-1] + 0.195, SWITCH_Y - 0.205)
    drawing.box(METAL[4], gates[0] - 0.195, SWITCH_Y - 0.595, gates[1] + 0.195, SWITCH_Y - 0.205)
    drawing.box(METAL[3], gates[1] - 0.3, BOTTOM, gates[1] + 0.3, SWITCH_Y - 0.205)
    drawing.label("gb" + gate[1:], METAL[3], gates[1], BOTTOM + 0.3)


def cell_edges():
    """Left edge of every cell and the right edge of the last, in um."""
    widths = []
    for name, gate, nx, wtail in CELLS:
        rows = (2 * nx + 1) * SLOT if gate else 2 * SLOT
        widths.append(max(rows, fingers(wtail) * PITCH + 0.3) + 2.0)
    return [sum(widths[:k]) for k in range(len(widths) + 1)]


def collector_buses():
    """The cp and cn strips (ends, feed, width and centre spacing in um), each cell's centre and its tail width."""
    edges = cell_edges()
    centres = {name: (left + right) / 2 for (name, gate, *_), left, right in zip(CELLS, edges, edges[1:]) if gate}
    weights = {name: wtail for name, gate, nx, wtail in CELLS if gate}
    return {"start": edges[1], "end": edges[-2], "feed": (edges[1] + edges[-2]) / 2,
            "width": CP_BUS[1] - CP_BUS[0], "spacing": sum(CN_BUS) / 2 - sum(CP_BUS) / 2, "cells": centres,
            "weights": weights}


def draw():
    library = gdstk.read_gds(str(NPN_LIBRARY))
    npn = next(cell for cell in library.cells if cell.name == "npn13G2")
    drawing = Drawing()

    edges = cell_edges()
    for (name, gate, nx, wtail), left, right in zip(CELLS, edges, edges[1:]):
        draw_cell(drawing, npn, name, gate, nx, wtail, left, right - left)

    # buses across the array, the collector buses fed at their centre
    first, last = edges[1], edges[-2]
    for net, layer, (low, high) in (("cp", 6, CP_BUS), ("cn", 6, CN_BUS), ("bp", 3, BP_BUS), ("bn", 3, BN_BUS)):
        drawing.box(METAL[layer], first, low, last, high)
        where = (first + last) / 2 if layer == 6 else first + 1.0
        drawing.label(net, METAL[layer], where, (low + high) / 2)
    vss_line = (SOURCE_Y + 1.2, SOURCE_Y + 2.4)
    drawing.box(METAL[2], edges[0], vss_line[0], edges[-1], vss_line[1])
    drawing.label("vss", METAL[2], edges[0] + 1.0, sum(vss_line) / 2)
    drawing.box(METAL[1], first + 0.3, SOURCE_Y - 0.55, last - 0.3, SOURCE_Y - 0.25)
    drawing.label("vtail", METAL[1], first + 0.5, SOURCE_Y - 0.4)

    # substrate taps along the bottom, joined to vss at every cell edge
    drawing.box(ACTIV, edges[0], TAP[0], edges[-1], TAP[1])
    drawing.box(PSD, edges[0] - 0.03, TAP[0] - 0.03, edges[-1] + 0.03, TAP[1] + 0.03)
    drawing.box(METAL[1], edges[0], TAP[0] + 0.1, edges[-1], TAP[1] - 0.1)
    drawing.cuts(CONT, edges[0] + 0.1, TAP[0] + 0.1, edges[-1] - 0.1, TAP[1] - 0.1, 0.16, 0.2)
    for x in edges:
        x = min(max(x, edges[0] + 0.3), edges[-1] - 0.3)
        drawing.box(METAL[2], x - 0.3, TAP[0] + 0.1, x + 0.3, vss_line[1])
        drawing.cuts(VIA[1], x - 0.2, TAP[0] + 0.15, x + 0.2, TAP[1] - 0.15, 0.19, 0.22)

    OUT.mkdir(parents=True, exist_ok=True)
    output = gdstk.Library("array_main", unit=1e-6, precision=1e-9)
    output.add(drawing.top, *drawing.top.dependencies(True))
    output.write_gds(str(OUT / "array_main.gds"))
    return drawing.top


def picture(top, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [(ACTIV, 0, "#2ca02c"), (GATPOLY, 0, "#d62728"), (METAL[1], 0, "#1f77b4"), (METAL[2], 0, "#9467bd"),
             (METAL[3], 0, "#17becf"), (METAL[4], 0, "#bcbd22"), (METAL[5], 0, "#8c564b"), (36, 0, "#e377c2"), (METAL[6], 0, "#7f7f7f")]
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    figure, axes = plt.subplots(figsize=(12, 12 * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for layer, datatype, colour in shown:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour, edgecolors="none", alpha=0.35))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "tools/layout_array_main.py"})
    plt.close(figure)


if __name__ == "__main__":
    top = draw()
    if "--no-picture" not in sys.argv:
        (ROOT / "doc" / "img").mkdir(parents=True, exist_ok=True)
        picture(top, ROOT / "doc" / "img" / "array_main.png")
