"""Layout of zq_lo_core for IHP SG13G2, drawn with gdstk from the kit's devices."""

import math
import os
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
CELL_FILES = ["zq_lo_core", "zq_ppf", "zq_ptrim", "zq_lobuf"]
GDS = os.path.join(ROOT, "build/layout/zq_lo_core.gds")
PNG = os.path.join(ROOT, "doc/zq_lo_core_layout.png")

# floorplan knobs; device sizes and counts come from the cell files
FILTER_ORDER = (0, 1, 2, 3)           # phases of the left half-row, mirrored on the right
FILTER_GAP = 1.0                      # between filter units
FILTER_CENTER = 6.5                   # between the half-rows, for the middle-node lines
TRIM_STRIP_GAP = 9.0                  # MIM to MIM between the I and Q banks
TRIM_LANE = 0.45                      # widens the gap between trim columns for output drops
TRIM_CAP_LANE = 2.49                  # cap to cap: both Metal5 plate margins and a drop's via pad
TRIM_RAIL_START = -0.75               # where a bank's rails and bit lines start, left of its first column
TRIM_CENTER = 8.5                     # between the trim half-arrays, for the middle-node lines
MIDDLE_PITCH = 2.0                    # middle-node lines, apart to keep the phases from coupling
SPINE_PITCH = 1.0
LINE_PITCH = 1.0                      # limiter base and collector lines
BUS_PITCH = (1.0, 2.0)                # filter channels: inputs, middle nodes
NPN_PITCH = 7.2
LIMITER_GAP = 1.5                     # limiter to its input risers
LINK_OFFSET = 10.4                     # first limiter link track from the stage axis
EMITTER_SHIELD = {"1": 4.5, "2": 1.4, "3": 3.1}   # Metal4 under each bypass cap, on the a emitter
STRAP_WIDTH = 1.0

GRID = 0.005
WIRE = 0.3
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
ACTIV, POLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)


def snap(value):
    return round(value / GRID) * GRID


def um(text):
    text = text.lower()
    scale = {"u": 1.0, "n": 1e-3}.get(text[-1])
    return float(text[:-1]) * scale if scale else float(text)


def read_cells():
    """Every x-line of the four cell files as name -> (nodes, model, parameters), by subcircuit."""
    cells = {}
    for name in CELL_FILES:
        current = None
        with open(os.path.join(ROOT, "cells", f"{name}.spice")) as handle:
            for line in handle:
                words = line.split()
                if not words or words[0].startswith("*"):
                    continue
                if words[0].lower() == ".subckt":
                    current = cells[words[1]] = {}
                elif words[0].lower() == ".ends":
                    current = None
                elif current is not None and words[0].lower().startswith("x"):
                    plain = [word for word in words[1:] if "=" not in word]
                    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                    current[words[0].lower()] = (plain[:-1], plain[-1], values)
    return cells


class Kit:
    """The kit's PCells, drawn one at a time by KLayout, and the fixed npn13G2 cell."""

    def __init__(self, library):
        python = os.path.join(KIT, "libs.tech/klayout/python")
        sys.path += [python, os.path.join(python, "pycell4klayout-api/source/python")]
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
        self.db, self.library, self.cells = klayout.db, library, {}
        fixed = gdstk.read_gds(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        self.npn = next(cell for cell in fixed.cells if cell.name == "npn13G2")
        for cell in [self.npn] + self.npn.dependencies(True):
            library.add(cell)

    def device(self, kind, **values):
        key = (kind,) + tuple(sorted(values.items()))
        if key not in self.cells:
            name = "_".join([kind] + [f"{k}{v}" for k, v in sorted(values.items())]).replace(".", "p")
            layout = self.db.Layout()
            layout.dbu = 0.001
            top = layout.create_cell(name)
            pcell = layout.create_cell(kind, "SG13_dev", values)
            top.insert(self.db.CellInstArray(pcell.cell_index(), self.db.Trans()))
            top.flatten(True)
            top.clear(layout.layer(63, 0))
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "device.gds")
                layout.write(path)
                cell = next(c for c in gdstk.read_gds(path).cells if c.name == name)
            self.library.add(cell)
            self.cells[key] = cell
        return self.cells[key]


def shapes(cell, layer):
    """Bounding boxes of a device's shapes on one layer, left to right."""
    boxes = {tuple(tuple(round(v, 4) for v in corner) for corner in polygon.bounding_box())
             for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])}
    return sorted(boxes, key=lambda box: (box[0][0], box[0][1]))


def extent(cell, layer):
    """Bounding box of all of a device's shapes on one layer."""
    boxes = shapes(cell, layer)
    return ((min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)),
            (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)))


class Pen:
    """Draws in the top cell; a turned pen draws everything rotated a half turn about a point."""

    def __init__(self, cell, turn=None):
        self.cell, self.turn = cell, turn

    def real(self, x, y):
        if self.turn is None:
            return x, y
        return 2 * self.turn[0] - x, 2 * self.turn[1] - y

    def box(self, layer, x0, y0, x1, y1):
        x0, y0 = self.real(x0, y0)
        x1, y1 = self.real(x1, y1)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hline(self, level, x0, x1, y, width=WIRE):
        x0, x1 = sorted((x0, x1))
        y = snap(y)
        self.box(METAL[level], x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)

    def vline(self, level, x, y0, y1, width=WIRE):
        y0, y1 = sorted((y0, y1))
        x = snap(x)
        self.box(METAL[level], x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)

    def via(self, x, y, low, high):
        low, high = sorted((low, high))
        for level in range(low, high):
            self.square(VIA[level], x, y, 0.19 if level < 5 else 0.42)
        for level in range(low, high + 1):
            pad = {5: 0.8, 6: 1.64}.get(level, 0.39)
            if level == 5 and low == 4 and high == 5:
                pad = 0.39
            self.square(METAL[level], x, y, pad)

    def tap(self, x, y, level):
        """A via from a line on one level up to a Metal3 spine, padded on the spine only."""
        self.square(VIA[level], x, y, 0.19)
        self.square(METAL[3], x, y, 0.39)

    def drop(self, x, y, level, to_y, to_level):
        """A vertical Metal3 run between two via stacks."""
        self.via(x, y, level, 3)
        self.vline(3, x, y, to_y)
        self.via(x, to_y, 3, to_level)

    def contact(self, x, y):
        self.square(CONT, x, y, 0.16)

    def ptap(self, x, y, width, height):
        self.square(ACTIV, x, y, width, height)
        self.square(PSD, x, y, width + 0.3, height + 0.3)
        self.square(METAL[1], x, y, width, max(0.26, height - 0.1))
        count = max(1, int((width - 0.14) / 0.5))
        for index in range(count):
            self.contact(x - (count - 1) * 0.25 + index * 0.5, y)

    def place(self, cell, x, y, mirror=False):
        x, y = self.real(snap(x), snap(y))
        turns = (1 if mirror else 0) + (0 if self.turn is None else 1)
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.pi * (turns % 2), x_reflection=mirror))

    def pin(self, net, level, x, y):
        x, y = self.real(snap(x), snap(y))
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level][0], texttype=0))


def mim_side(area):
    return snap(math.sqrt(area))


# filter: stage 1 in one row ABCD DCBA, stage 2 in two half-rows turned about the trim array

def draw_filter(pen, kit, cells, top_y):
    ppf, core = cells["zq_ppf"], cells["zq_lo_core"]
    inputs = dict(zip(["ip", "qp", "in", "qn"], core["xppf"][0][:4]))
    outputs = dict(zip(["oip", "oqp", "oin", "oqn"], core["xppf"][0][4:8]))
    rename = {**inputs, **outputs}
    # Every filter R and C is drawn as two parallel halves. Stage 1 keeps them in mirrored
    # half-rows. Stage 2 has one half-row above the trim array and the other turned a half
    # turn below it, so the four phases still share one centroid and every output runs the
    # same height of drops into the trim strips.
    stages = []
    for stage in (1, 2):
        units = []
        for phase, letter in enumerate("abcd"):
            resistor, capacitor = ppf[f"xr{stage}{letter}"], ppf[f"xc{stage}{letter}"]
            units.append(dict(
                r_top=rename.get(resistor[0][0], resistor[0][0]), r_bottom=rename.get(resistor[0][1], resistor[0][1]),
                c_top=rename.get(capacitor[0][0], capacitor[0][0]), c_bottom=rename.get(capacitor[0][1], capacitor[0][1]),
                w=um(resistor[2]["w"]) / 2, l=um(resistor[2]["l"]),
                side=mim_side(um(capacitor[2]["w"]) * um(capacitor[2]["l"]) / 2)))
        stages.append(units)
    width_r = max(unit["w"] for units in stages for unit in units)
    side = max(unit["side"] for units in stages for unit in units)
    pitch = snap(width_r + 1.6 + side + 0.6 + FILTER_GAP)
    left = [(phase, -(4 - index) * pitch - FILTER_CENTER / 2, False) for index, phase in enumerate(FILTER_ORDER)]
    right = [(phase, (4 - index) * pitch + FILTER_CENTER / 2, True) for index, phase in enumerate(FILTER_ORDER)]

    # channel nets, top to bottom
    chan_a = [inputs["ip"], inputs["in"], inputs["qp"]]
    chan_b = sorted({unit["r_bottom"] for unit in stages[0]})
    buses = {}
    y = top_y
    for net in chan_a:
        buses[net] = (2, y)
        y -= BUS_PITCH[0]
    rows = []
    for stage, units in enumerate(stages):
        row_top = max(max(unit["l"] + 0.61, unit["side"] + 2.2) for unit in units)
        row_y = y - 1.2 - row_top
        rows.append(row_y)
        y = row_y - 2.0
        if stage == 0:
            for net in chan_b:
                buses[net] = (2, y)
                y -= BUS_PITCH[1]
    plan = dict(buses=buses, width_r=width_r, slots=left, units=stages[1], row_y=rows[1], chan_b=chan_b,
                ends={0: (top_y, buses[chan_a[-1]][1]), 1: (buses[chan_b[0]][1], buses[chan_b[-1]][1])})
    spans = {}
    for phase, x0, mirror in left + right:
        draw_filter_unit(pen, kit, plan, stages[0][phase], x0, mirror, rows[0], 0, spans)
    return plan, spans, pitch


def to_bus(pen, plan, spans, x, y0, level, net, channel):
    """A Metal3 tap from a device up or down through its whole channel, so every tap looks alike."""
    bus_level, bus_y = plan["buses"][net]
    first, last = plan["ends"][channel]
    far = last if bus_y < y0 else first
    pen.via(x, y0, level, 3)
    pen.vline(3, x, y0, far)
    pen.via(x, bus_y, 3, bus_level)
    spans.setdefault(net, []).append(x)


def draw_filter_unit(pen, kit, plan, unit, x0, mirror, row_y, stage, spans):
    """One half R and half C; taps the top side into the channel above and returns the lower taps."""
    def at(local):
        return x0 - local if mirror else x0 + local

    width_r = plan["width_r"]
    resistor = kit.device("rppd", w=f"{unit['w']}u", l=f"{unit['l']}u", b="0")
    capacitor = kit.device("cmim", w=f"{unit['side']}u", l=f"{unit['side']}u")
    r_left = 0.5 + (width_r - unit["w"]) / 2
    c_left = 0.5 + width_r + 1.6
    side = unit["side"]
    pen.place(resistor, at(r_left + (unit["w"] if mirror else 0)), row_y)
    pen.place(capacitor, at(c_left + (side if mirror else 0)), row_y)
    xr = snap(at(r_left + unit["w"] / 2))
    to_bus(pen, plan, spans, xr, row_y + unit["l"] + 0.28, 1, unit["r_top"], stage)

    # top plate leaves on TopMetal1 above the MIM
    xt = snap(at(c_left + side / 2))
    landing = row_y + side + 1.3
    pen.box(METAL[6], xt - 0.82, row_y + side - 0.6, xt + 0.82, landing)
    to_bus(pen, plan, spans, xt, landing, 6, unit["c_top"], stage)
    xb = snap(at(c_left + 0.2))
    pen.box(METAL[5], xb - 0.195, row_y - 1.0, xb + 0.195, row_y - 0.6)
    if stage == 0:
        to_bus(pen, plan, spans, xr, row_y - 0.28, 1, unit["r_bottom"], 1)
        to_bus(pen, plan, spans, xb, row_y - 1.0, 5, unit["c_bottom"], 1)
    return xr, xb


def draw_output_half(pen, kit, plan, spans, lanes, strips):
    """Stage 2 half-row; each unit's R and C meet under the row and drop in a trim lane to the strip."""
    row_y = plan["row_y"]
    y_join = row_y - 1.8
    free = sorted(lanes)
    for phase, x0, mirror in plan["slots"]:
        unit = plan["units"][phase]
        xr, xb = draw_filter_unit(pen, kit, plan, unit, x0, mirror, row_y, 1, spans)
        net = unit["r_bottom"]
        x_lane = min(free, key=lambda lane: abs(lane - (xr + xb) / 2))
        free.remove(x_lane)
        pen.via(xr, row_y - 0.28, 1, 3)
        pen.vline(3, xr, row_y - 0.28, y_join)
        pen.via(xb, row_y - 1.0, 5, 3)
        pen.vline(3, xb, row_y - 1.0, y_join)
        pen.hline(3, min(xr, xb, x_lane), max(xr, xb, x_lane), y_join)
        pen.via(x_lane, y_join, 3, 4)
        y_strip = pen.real(0, strips[net])[1]
        pen.vline(4, x_lane, y_join, y_strip)
        pen.via(x_lane, y_strip, 4, 6)


# phase trim: a half holds one bank, columns of cap / keepers and switch / cap

def trim_units(bank):
    units = []
    for name, (nodes, model, values) in bank.items():
        if name.startswith("xcp"):
            tag = name[3:]
            units.append(dict(tag=tag, bit=tag.split("_")[0], cap=um(values["w"]),
                              switch=bank[f"xs{tag}"], keeper=bank[f"xkp{tag}"]))
    return units


def draw_trim_half(kit, units, bits):
    cell = gdstk.Cell("zq_lo_core_trim_bank")
    pen = Pen(cell)
    switch, keeper = units[0]["switch"][2], units[0]["keeper"][2]
    sw = kit.device("nmos", w=switch["w"], l=switch["l"], ng="1")
    kp = kit.device("nmos", w=keeper["w"], l=keeper["l"], ng="1")
    cap_side = units[0]["cap"]
    cap = kit.device("cmim", w=f"{cap_side}u", l=f"{cap_side}u")
    k_active = extent(kp, ACTIV)
    k_width, k_height = k_active[1][0], k_active[1][1]
    k_gate = shapes(kp, POLY)[0]
    s_active = extent(sw, ACTIV)
    s_width, s_height = s_active[1][0], s_active[1][1]
    pitch = snap(max(2 * k_width + 0.86 + TRIM_LANE, cap_side + TRIM_CAP_LANE))
    columns = [snap(index * pitch + (TRIM_CENTER if index >= len(units) // 2 else 0)) for index in range(len(units))]
    middle = 0.2 + k_width + 0.26
    x_line, y_line = 0.2 + k_width - 0.15, 0.2 + k_width + 0.52 + 0.15
    yk = -1.8 - k_height
    yv = yk + k_height + 0.35
    ysw = yk - 0.6 - s_height
    first = min(-5.2, snap(ysw - 1.1))
    lines = {bit: first - 0.6 * index for index, bit in enumerate(bits)}
    last = min(lines.values())
    t2_top = snap(min(last - 0.15 - 0.21 - 0.195 - 0.1, -8.3) - 0.9)
    t2_stack = t2_top + 0.9
    nodes = {}
    for column, unit in enumerate(units):
        x = columns[column]
        nodes["x" + unit["tag"]] = (x + x_line, -1.3)
        nodes["y" + unit["tag"]] = (x + y_line, t2_stack + 0.4)
        pen.place(cap, x + middle - cap_side / 2, 0)
        pen.place(cap, x + middle - cap_side / 2, t2_top - cap_side)
        pen.place(kp, x + 0.2, yk)
        pen.place(kp, x + 0.2 + k_width + 0.52, yk)
        pen.place(sw, x + middle - s_width / 2, ysw)
        # x node: upper cap, kp drain, switch
        pen.box(METAL[5], x + x_line - 0.195, -0.9, x + x_line + 0.195, -0.6)
        pen.via(x + x_line, -0.9, 1, 5)
        pen.box(METAL[1], x + x_line - 0.08, -0.9, x + x_line + 0.08, ysw + s_height)
        pen.box(METAL[1], x + x_line - 0.08, ysw, x + middle - s_width / 2 + 0.23, ysw + s_height)
        # y node: kn drain, switch, lower cap
        pen.box(METAL[5], x + y_line - 0.195, t2_stack, x + y_line + 0.195, t2_top + 0.6)
        pen.via(x + y_line, t2_stack, 1, 5)
        pen.box(METAL[1], x + y_line - 0.08, t2_stack, x + y_line + 0.08, yk + k_height)
        pen.box(METAL[1], x + middle + s_width / 2 - 0.23, ysw, x + y_line + 0.08, ysw + s_height)
        # keeper gates to the vddl line, each pad pushed off its plate line
        for left, limit in ((x + 0.2, lambda g: min(g, x + x_line - 0.44)),
                            (x + 0.2 + k_width + 0.52, lambda g: max(g, x + y_line + 0.44))):
            gate = (left + k_gate[0][0] + left + k_gate[1][0]) / 2
            pad = limit(gate)
            pen.box(POLY, min(gate, pad) - 0.15, yk + k_gate[1][1] - 0.01, max(gate, pad) + 0.15, yv + 0.15)
            pen.contact(pad, yv)
            pen.box(METAL[1], pad - 0.18, yv - 0.13, pad + 0.18, yv + 0.13)
            pen.square(VIA[1], pad, yv, 0.19)
        # keeper sources and substrate ties to the gnd line
        for strip in (x + 0.2 + 0.15, x + 0.2 + 2 * k_width + 0.52 - 0.15):
            pen.box(METAL[1], strip - 0.145, yk + 0.15 - 0.165, strip + 0.145, yk + 0.15 + 0.165)
            pen.square(VIA[1], strip, yk + 0.15, 0.19)
        x_tap = min(0.45, middle - s_width / 2 - 0.5)
        pen.ptap(x + x_tap, ysw + 0.7, 0.3, 0.45)
        pen.box(METAL[1], x + x_tap - 0.08, ysw + 0.7, x + x_tap + 0.08, yk + 0.1)
        # switch gate down to its bit line
        pen.box(POLY, x + middle - 0.15, ysw - 0.6, x + middle + 0.15, ysw - 0.18)
        pen.contact(x + middle, ysw - 0.44)
        pen.box(METAL[1], x + middle - 0.145, ysw - 0.6, x + middle + 0.145, ysw - 0.25)
        pen.square(VIA[1], x + middle, ysw - 0.425, 0.19)
        pen.square(METAL[2], x + middle, ysw - 0.425, 0.39)
        pen.drop(x + middle, ysw - 0.425, 2, lines[unit["bit"]], 2)
    # Keeper sources of neighbouring columns share one strip, and each column's substrate tie
    # sits beside its switch, which keeps the column pitch, and so the output strips, short.
    kn_end = 0.2 + 2 * k_width + 0.52
    for x, x_next in zip(columns[:-1], columns[1:]):
        pen.box(METAL[1], x + kn_end - 0.23, yk + 0.02, x_next + 0.2 + 0.23, yk + 0.28)
    for x_tap, x_strip in ((-0.4, 0.43), (columns[-1] + kn_end + 0.6, columns[-1] + kn_end - 0.23)):
        pen.ptap(x_tap, yk + 0.15, 0.3, 0.45)
        pen.box(METAL[1], min(x_tap - 0.15, x_strip), yk + 0.02, max(x_tap + 0.15, x_strip), yk + 0.28)
    x0, x1 = TRIM_RAIL_START, columns[-1] + pitch - 0.05
    pen.hline(2, x0, x1, yk + 0.15, 0.24)
    pen.hline(2, x0, x1, yv, 0.26)
    for y in lines.values():
        pen.hline(2, x0, x1, y)
    strips = {"top": cap_side / 2, "bottom": t2_top - cap_side / 2}
    rails = {"gnd": yk + 0.15, "vddl": yv, **lines}
    return cell, [x + middle for x in columns], strips, rails, nodes, t2_top - cap_side


# limiter: three stages, tails at the bottom of each, stage 1 on top

def draw_tail(pen, kit, tail, x_tail, y, spine, gate_right=False):
    """One half tail turned along its stage, drains on a Metal3 bar; returns its length, top, bar and gate strap."""
    hv = kit.device("nmosHV", w=tail[2]["w"], l=tail[2]["l"], ng=tail[2]["ng"])
    active = extent(hv, ACTIV)
    depth, length = active[1][0], active[1][1]
    strips = [(strip[0][0] + strip[1][0]) / 2 for strip in shapes(hv, METAL[1])]
    gates = [(gate[0][0], gate[1][0]) for gate in shapes(hv, POLY)]
    y_tail = y + 1.25

    # tail turned a quarter turn, fingers along the stage
    pen.cell.add(gdstk.Reference(hv, (snap(x_tail), snap(y_tail + depth)), rotation=-math.pi / 2))
    strips = sorted(y_tail + depth - centre for centre in strips)
    gates = sorted((y_tail + depth - high, y_tail + depth - low) for low, high in gates)
    y_top = y_tail + depth + 0.36
    pen.ptap(x_tail + length / 2, y + 0.2, length, 0.4)
    pen.box(METAL[1], spine["gnd"], y, x_tail + length, y + 0.4)
    pen.via(spine["gnd"], y + 0.2, 1, 3)
    near, far = (0.52, 0.86) if gate_right else (0.86, 0.52)
    pen.box(TGO, x_tail - near, y_tail - 0.27, x_tail + length + far, y_tail + depth + 0.27)

    # sources and drains on alternate Metal2 straps
    y_bar = y_tail + depth / 2
    sources, drains = strips[::2], strips[1::2]
    straps = 2 * max(1, round(length / 7.0))
    for index in range(straps):
        x = x_tail + (index + 0.5) * length / straps
        taps = sources if index % 2 == 0 else drains
        for strip in taps:
            pen.box(METAL[1], x - 0.195, strip - 0.145, x + 0.195, strip + 0.145)
            pen.square(VIA[1], x, strip, 0.19)
        if index % 2 == 0:
            pen.square(VIA[1], x, y + 0.2, 0.19)
            pen.vline(2, x, y + 0.2, max(taps))
        else:
            pen.vline(2, x, min(taps), max(taps))
            pen.square(VIA[2], x, y_bar, 0.19)
    pen.hline(3, x_tail + 0.15, x_tail + length - 0.15, y_bar, 0.39)

    # gates joined at one end
    contacts = [(low + high) / 2 for low, high in gates]
    if gate_right:
        x_gate = x_tail + length + 0.36
        pen.box(POLY, x_tail + length + 0.17, gates[0][0], x_tail + length + 0.54, gates[-1][1])
    else:
        x_gate = x_tail - 0.36
        pen.box(POLY, x_tail - 0.54, gates[0][0], x_tail - 0.17, gates[-1][1])
    for y_gate in contacts:
        pen.contact(x_gate, y_gate)
    pen.box(METAL[1], x_gate - 0.12, contacts[0] - 0.2, x_gate + 0.12, contacts[-1] + 0.2)
    return length, y_top, y_bar, (x_gate, contacts[0])


def draw_limiter(kit, buffer, upper_input):
    cell = gdstk.Cell("zq_lo_core_limiter")
    pen = Pen(cell)
    stages = sorted({name[2] for name in buffer if name.startswith("xq")})
    spine = {"vcc": 0.5, "gnd": 1.5, "vbn": 2.5}
    npn_half = NPN_PITCH / 2
    cap = max(um(buffer[f"xc{stage}{kind}"][2]["w"]) for stage in stages for kind in "et")
    links = [LINK_OFFSET + index * LINE_PITCH for index in range(len(stages) - 1)]
    gap = links[-1] + 1.5
    tail_room = max(extent(kit.device("nmosHV", w=buffer[f"xm{stage}a"][2]["w"], l=buffer[f"xm{stage}a"][2]["l"],
                                      ng=buffer[f"xm{stage}a"][2]["ng"]), ACTIV)[1][1] for stage in stages)
    axis = snap(max(spine["vbn"] + 1.0 + tail_room + gap, spine["vbn"] + 0.8 + cap + 1.2 + links[0] + 0.6))
    y = 0.0
    blocks = []
    for order, stage in enumerate(reversed(stages)):
        # Stages alternate which side holds their a device, so every stage-to-stage link stays
        # on its own side of the axis and no signal line crosses a pair. Stage 1 puts the input
        # bound for the upper strip on the right, where its line needs no step down.
        first = 1 if buffer[f"xq{stages[0]}a"][0][1] == upper_input else -1
        flip = first if stages.index(stage) % 2 == 0 else -first
        device = {side: buffer[f"xq{stage}{kind}"] for side, kind in ((flip, "a"), (-flip, "b"))}
        half = {side: buffer[f"xm{stage}{kind}"] for side, kind in ((flip, "a"), (-flip, "b"))}
        rc, rp, rn, re = (buffer[f"xr{stage}{k}"] for k in "cpne")
        ce, ct = buffer[f"xc{stage}e"], buffer[f"xc{stage}t"]
        assert all(float(d[2].get("Nx", "1")) == 1 for d in device.values())

        # split tail, gates facing the axis
        bars, gates = {}, {}
        for side in (-1, 1):
            hv = kit.device("nmosHV", w=half[side][2]["w"], l=half[side][2]["l"], ng=half[side][2]["ng"])
            length = extent(hv, ACTIV)[1][1]
            x_tail = axis + gap if side > 0 else axis - gap - length
            _, y_top, y_bar, gates[side] = draw_tail(pen, kit, half[side], x_tail, y, spine, gate_right=side < 0)
            bars[side] = x_tail if side > 0 else x_tail + length
        y_vbn = gates[-1][1]
        pen.box(METAL[1], gates[-1][0], y_vbn - 0.12, gates[1][0], y_vbn + 0.12)
        pen.via(axis, y_vbn, 1, 2)
        pen.vline(2, axis, y_vbn, y - 0.6)
        pen.hline(2, spine["vbn"], axis, y - 0.6)
        pen.via(spine["vbn"], y - 0.6, 2, 3)

        # emitter resistor across the axis, level with the drain bars
        width, length = um(re[2]["w"]), um(re[2]["l"])
        resistor = kit.device("rppd", w=re[2]["w"], l=re[2]["l"], b="0")
        pen.cell.add(gdstk.Reference(resistor, (snap(axis + length / 2), snap(y_bar - width / 2)), rotation=math.pi / 2))
        heads = {side: axis + side * (length / 2 + 0.28) for side in (-1, 1)}

        # bypass cap over the axis, plates tapped under each emitter
        y_cap = y + 0.6
        side_e = um(ce[2]["w"])
        pen.place(kit.device("cmim", w=ce[2]["w"], l=ce[2]["l"]), axis - side_e / 2, y_cap)
        y_cap_top = y_cap + um(ce[2]["l"])
        y_land = y_cap_top + 1.3
        y_npn = snap(y_land + 3.4)
        for side in (-1, 1):
            cx = axis + side * npn_half
            pen.via(heads[side], y_bar, 1, 3)
            pen.hline(3, bars[side], heads[side], y_bar, 0.39)
            if device[side] is device[flip]:
                pen.box(METAL[6], cx - 0.82, y_cap_top - 0.6, cx + 0.82, y_land)
                pen.via(cx, y_land, 6, 3)
            else:
                pen.box(METAL[5], cx - 0.195, y_cap_top + 0.6, cx + 0.195, y_land)
                pen.via(cx, y_land, 5, 3)

        # The bypass cap's bottom plate faces the ground row and the vbn strap, so the b emitter
        # would carry about 3 fF more than the a emitter. A Metal4 plate on the a emitter under
        # the lower part of the cap takes over that share, and its height sets the balance.
        pen.box(METAL[4], axis - side_e / 2 - 0.6, y, axis + side_e / 2 + 0.6, y + EMITTER_SHIELD[stage])
        y_shield = y + EMITTER_SHIELD[stage] / 2
        pen.vline(3, axis + flip * npn_half, y_bar, y_shield)
        pen.via(axis + flip * npn_half, y_shield, 3, 4)

        # pair, taps on the npn's own leads
        base, coll = {}, {}
        for side in (-1, 1):
            cx = axis + side * npn_half
            pen.place(kit.npn, cx, y_npn, mirror=side > 0)
            xb, xc = cx + 0.6 * side, cx - 0.6 * side
            for x, y_tap in ((xb, y_npn - 1.14), (xc, y_npn + 1.13)):
                pen.square(VIA[1], x, y_tap, 0.19)
                pen.square(METAL[2], x, y_tap, 0.72, 0.2)
            pen.drop(cx, y_npn, 2, y_bar, 3)
            base[side], coll[side] = (xb, y_npn - 1.2), (xc, y_npn + 1.2)

        # loads, each above its own device
        y_r = y_npn + 4.3
        load = {side: rp if rp[0][1] == device[side][0][0] else rn for side in (-1, 1)}
        for side in (-1, 1):
            resistor = load[side]
            width = um(resistor[2]["w"])
            pen.place(kit.device("rppd", w=resistor[2]["w"], l=resistor[2]["l"], b="0"), axis + side * 1.5 - width / 2, y_r)
            pen.drop(axis + side * 1.5, y_r - 0.28, 1, coll[side][1], 2)
            pen.hline(2, axis + side * 1.5, coll[side][0], coll[side][1], 0.26)
        y_t = y_r + max(um(rp[2]["l"]), um(rn[2]["l"])) + 1.2

        # common-mode cap beside the pair, clear of the tail and the links
        side_t = um(ct[2]["w"])
        x_ct = axis - links[-1] - 0.75 - 0.6 - side_t
        y_ct = max(y_top + 0.9, y_cap_top + 0.6 - side_t)
        y_t = max(y_t, y_ct + side_t + 1.3)
        pen.place(kit.device("cmim", w=ct[2]["w"], l=ct[2]["l"]), x_ct, y_ct)
        x_tm = x_ct + side_t - 1.2
        pen.box(METAL[6], x_tm - 0.82, y_ct + side_t - 0.6, x_tm + 0.82, y_t + 0.82)
        pen.box(METAL[6], x_tm - 0.82, y_t - 0.82, axis - 3.5 + 0.82, y_t + 0.82)
        pen.via(axis - 3.5, y_t, 6, 2)
        pen.box(METAL[5], spine["gnd"] - 0.4, y_ct - 0.6, x_ct, y_ct - 0.2)
        pen.via(spine["gnd"], y_ct - 0.4, 5, 3)

        for side in (-1, 1):
            resistor = load[side]
            pen.drop(axis + side * 1.5, y_r + um(resistor[2]["l"]) + 0.28, 1, y_t, 2)
        pen.hline(2, axis - 3.5, axis + 1.5, y_t)
        y_rc = y_t + 1.2
        width, length = um(rc[2]["w"]), um(rc[2]["l"])
        pen.place(kit.device("rppd", w=rc[2]["w"], l=rc[2]["l"], b="0"), axis - width / 2, y_rc)
        pen.drop(axis, y_rc - 0.28, 1, y_t, 2)
        y_vcc = y_rc + length + 1.2
        pen.drop(axis, y_rc + length + 0.28, 1, y_vcc, 2)
        pen.hline(2, spine["vcc"], axis + 0.5, y_vcc)
        pen.via(spine["vcc"], y_vcc, 2, 3)
        blocks.append(dict(device=device, base=base, coll=coll))
        y = y_vcc + 1.5
    height = y

    # stage to stage links on Metal4, one pair of tracks either side of the axis
    for index, (lower, upper) in enumerate(zip(blocks[:-1], blocks[1:])):
        offset = links[len(links) - 1 - index]
        for side in (-1, 1):
            net = upper["device"][side][0][0]
            assert lower["device"][side][0][1] == net
            x = axis + side * offset
            (xc, yc), (xb, yb) = upper["coll"][side], lower["base"][side]
            pen.hline(2, xc, x, yc, 0.26)
            pen.hline(2, xb, x, yb, 0.26)
            pen.via(x, yc, 2, 4)
            pen.vline(4, x, yc, yb)
            pen.via(x, yb, 4, 2)

    # outputs end just past their taps, inputs leave towards the core
    outputs = {}
    for side in (-1, 1):
        net = blocks[0]["device"][side][0][0]
        xc, yc = blocks[0]["coll"][side]
        outputs[net] = (xc + side * 1.0, yc)
        pen.hline(2, xc, xc + side * 1.0, yc, 0.26)
    inputs = {}
    top = blocks[-1]
    for side in (-1, 1):
        xb, yb = top["base"][side]
        if side < 0:
            pen.via(xb, yb, 2, 3)
            pen.vline(3, xb, yb, yb - 1.0)
            pen.via(xb, yb - 1.0, 3, 2)
            yb -= 1.0
        inputs[top["device"][side][0][1]] = (xb, yb)
    for name, x in spine.items():
        pen.vline(3, x, -0.6, height)
    return cell, inputs, outputs, spine, height


def draw_inverters(pen, kit, core, x0, y0):
    """Trim word inverters in a row; returns gate and output places by net, and the rail taps."""
    names = sorted(name for name in core if name.startswith("xin"))
    places = {}
    n_height = p_height = 0.0
    for index, name in enumerate(names):
        nmos, pmos = core[name], core["xip" + name[3:]]
        output, gate = nmos[0][0], nmos[0][1]
        n = kit.device("nmos", w=nmos[2]["w"], l=nmos[2]["l"], ng="1")
        p = kit.device("pmos", w=pmos[2]["w"], l=pmos[2]["l"], ng="1")
        n_height, p_height = extent(n, ACTIV)[1][1], extent(p, ACTIV)[1][1]
        x = x0 + index * 3.0
        y_p = y0 + n_height + 1.7
        pen.place(n, x, y0)
        pen.place(p, x, y_p)
        poly = shapes(n, POLY)[0]
        pen.box(POLY, x + poly[0][0], y0 + n_height, x + poly[1][0], y_p)
        pen.box(POLY, x - 0.1, y0 + n_height + 0.42, x + poly[1][0], y0 + n_height + 0.78)
        pen.contact(x + 0.13, y0 + n_height + 0.6)
        pen.via(x + 0.13, y0 + n_height + 0.6, 1, 3)
        strip = shapes(n, METAL[1])[-1]
        dx = x + (strip[0][0] + strip[1][0]) / 2
        pen.box(METAL[1], dx - 0.08, y0, dx + 0.08, y_p + p_height)
        pen.box(METAL[1], dx, y0 + n_height + 1.0, x + 1.3, y0 + n_height + 1.26)
        pen.via(x + 1.2, y0 + n_height + 1.13, 1, 3)
        pen.box(METAL[1], x + 0.07, y0 - 0.9, x + 0.23, y0 + 0.2)
        pen.box(METAL[1], x + 0.07, y_p + 0.5, x + 0.23, y_p + p_height + 0.9)
        places[gate] = (x + 0.13, y0 + n_height + 0.6)
        places[output] = (x + 1.2, y0 + n_height + 1.13)
    width = len(names) * 3.0
    y_p = y0 + n_height + 1.7
    y_tap = y_p + p_height + 0.9
    pen.ptap(x0 - 1.0 + width / 2, y0 - 0.9, width, 0.36)
    pen.square(ACTIV, x0 - 1.0 + width / 2, y_tap, width, 0.36)
    pen.square(METAL[1], x0 - 1.0 + width / 2, y_tap, width, 0.26)
    for index in range(int(width / 0.5)):
        pen.contact(x0 - 0.75 + index * 0.5, y_tap)
    pen.box(NWELL, x0 - 1.3, y_p - 0.31, x0 - 0.7 + width, y_tap + 0.45)
    return places, (x0 - 0.9, y0 - 0.9), (x0 + width - 1.1, y_tap)


def column_order(units):
    """Columns from the outside in by pairs, largest bit first, so every bit's centroid sits mid-array."""
    slots = []
    for index in range((len(units) + 1) // 2):
        slots += [index, len(units) - 1 - index][: 2 if index != len(units) - 1 - index else 1]
    ranked = sorted(units, key=lambda unit: (unit["bit"] == "f", -sum(u["bit"] == unit["bit"] for u in units), unit["bit"]))
    placed = [None] * len(units)
    for slot, unit in zip(slots, ranked):
        placed[slot] = unit
    return placed


def build():
    cells = read_cells()
    core, bank = cells["zq_lo_core"], cells["zq_ptrim"]
    library = gdstk.Library("zq_lo_core", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    top = gdstk.Cell("zq_lo_core")
    library.add(top)
    pen = Pen(top)

    # input coupling and bias
    cin_p, cin_n, rb_p, rb_n = core["xcinp"], core["xcinn"], core["xrbp"], core["xrbn"]
    cin_side = um(cin_p[2]["w"])
    cin = kit.device("cmim", w=cin_p[2]["w"], l=cin_p[2]["l"])
    rb = kit.device("rppd", w=rb_p[2]["w"], l=rb_p[2]["l"], b="0")
    rb_w, rb_l = um(rb_p[2]["w"]), um(rb_p[2]["l"])
    x_cin = 1.0 + rb_w + 2.5
    y_r = 0.5
    pen.place(cin, -x_cin - cin_side, 0.0)
    pen.place(cin, x_cin, 0.0)
    pen.pin(cin_p[0][0], 6, -x_cin - cin_side / 2, cin_side / 2)
    pen.pin(cin_n[0][0], 6, x_cin + cin_side / 2, cin_side / 2)
    pen.place(rb, -1.0 - rb_w, y_r)
    pen.place(rb, 1.0, y_r)

    plan, spans, filter_pitch = draw_filter(pen, kit, cells, -2.2)
    buses = plan["buses"]
    vlo = rb_p[0][0]
    for sign, capacitor, resistor in ((-1, cin_p, rb_p), (1, cin_n, rb_n)):
        net = capacitor[0][1]
        x_tab = sign * (x_cin + 0.6 * filter_pitch)
        pen.box(METAL[5], x_tab - 0.195, -1.0, x_tab + 0.195, -0.6)
        pen.drop(x_tab, -1.0, 5, buses[net][1], 2)
        x_body = -1.0 - rb_w if sign < 0 else 1.0
        x_bottom = x_body + (0.8 if sign < 0 else 0.2) * rb_w
        x_top = x_body + (0.2 if sign < 0 else 0.8) * rb_w
        pen.drop(x_bottom, y_r - 0.28, 1, buses[resistor[0][1]][1], 2)
        pen.drop(x_top, y_r + rb_l + 0.28, 1, buses[vlo][1], 2)
        spans.setdefault(net, []).extend([x_tab, x_bottom])
        spans.setdefault(vlo, []).append(x_top)
    pen.pin(vlo, 2, max(spans[vlo]), buses[vlo][1])

    # phase trim banks, I on top and Q mirrored below, unit above unit
    units = column_order(trim_units(bank))
    bits = sorted({unit["bit"] for unit in units}, key=lambda bit: (bit == "f", bit))
    half, centres, strips, rails, nodes, half_bottom = draw_trim_half(kit, units, bits)
    count = len(units)
    x_trim = -(centres[0] + centres[-1]) / 2
    centres = [x_trim + x for x in centres]
    y_trim = plan["row_y"] - 1.8 - 2.5 - strips["top"] - 1.75
    axis = snap(y_trim + half_bottom - TRIM_STRIP_GAP / 2)
    library.add(half)
    pen.place(half, x_trim, y_trim)
    top.add(gdstk.Reference(half, (snap(x_trim), snap(2 * axis - y_trim)), x_reflection=True))
    ports = ["ap", "an", "b0", "b1", "b2", "b3", "bf", "vddl", "gnd"]
    fi, fq = dict(zip(ports, core["xtrimi"][0])), dict(zip(ports, core["xtrimq"][0]))
    y_trim_bottom = 2 * axis - y_trim - strips["top"] - 1.2
    turned = Pen(top, turn=(0.0, axis))
    for name, (x, y) in nodes.items():
        pen.pin(f"xtrimi_{name}", 1, x_trim + x, y_trim + y)
        pen.pin(f"xtrimq_{name}", 1, x_trim + x, 2 * axis - y_trim - y)

    def mirror_y(y):
        return 2 * axis - y

    # output strips on TopMetal1 over each cap row, I nets on the I bank and Q nets on the Q bank
    rows = {fi["ap"]: y_trim + strips["top"], fi["an"]: y_trim + strips["bottom"],
            fq["an"]: mirror_y(y_trim + strips["bottom"]), fq["ap"]: mirror_y(y_trim + strips["top"])}
    lanes = [(a + b) / 2 for a, b in zip(centres[:-1], centres[1:]) if (a + b) / 2 < -1.0]
    lanes.append(centres[0] - (centres[1] - centres[0]) / 2)

    # stage 2 above the array and turned below it, middle nodes through the array's centre
    draw_output_half(pen, kit, plan, spans, lanes, rows)
    lower = {}
    draw_output_half(turned, kit, plan, lower, lanes, rows)
    for index, net in enumerate(plan["chan_b"]):
        x = (index - (len(plan["chan_b"]) - 1) / 2) * MIDDLE_PITCH
        y = buses[net][1]
        spans[net].append(x)
        lower[net].append(-x)
        pen.via(x, y, 2, 3)
        pen.vline(3, x, y, mirror_y(y))
        pen.via(x, mirror_y(y), 3, 2)
    for net, (level, y) in buses.items():
        pen.hline(2, min(spans[net]), max(spans[net]), y)
    for net in plan["chan_b"]:
        turned.hline(2, min(lower[net]), max(lower[net]), buses[net][1])

    # spines beside the trim array, inner to outer: supplies, trim bits
    edge = x_trim - 1.2
    names = ["gnd", "vddl"] + [f"b{bit}" for bit in bits if bit != "f"]
    inner = {name: edge - index * SPINE_PITCH for index, name in enumerate(names)}
    x_riser = min(inner.values()) - 1.0
    reach = centres[-1] + 2.2
    for net, y in rows.items():
        if net in (fi["ap"], fi["an"]):
            pen.box(METAL[6], x_riser - 0.82, y - 0.82, reach, y + 0.82)
        else:
            turned.box(METAL[6], x_riser - 0.82, mirror_y(y) - 0.82, reach, mirror_y(y) + 0.82)

    # trim lines out to the spines; spine tops collected for the runs below
    spine_top = {}
    right_end = centres[-1] + 2.15
    for sign, terms, place in ((-1, fi, lambda y: y_trim + y), (1, fq, lambda y: mirror_y(y_trim + y))):
        for rail, y in rails.items():
            net = terms["bf"] if rail == "f" else rail if rail in ("gnd", "vddl") else terms[f"b{rail}"]
            name = "gnd" if net == terms["gnd"] else "vddl" if net == terms["vddl"] else f"b{rail}"
            x = sign * -inner[name]
            x_edge = x_trim + TRIM_RAIL_START if sign < 0 else right_end
            pen.hline(2, x_edge, x + sign * 0.15, place(y), 0.26)
            pen.tap(x, place(y), 2)
            spine_top[x] = max(spine_top.get(x, -1e9), place(y))

    # limiters at the strip ends, I on the left and Q turned on the right
    upper = max(zip(core["xbufi"][0][2:4], ["inp", "inn"]), key=lambda pair: rows[pair[0]])[1]
    limiter, lim_in, lim_out, lim_spine, lim_height = draw_limiter(kit, cells["zq_lobuf"], upper)
    library.add(limiter)
    lim_right = limiter.bounding_box()[1][0]
    x_lim = x_riser - LIMITER_GAP - lim_right
    y_lim = snap((rows[fi["ap"]] + rows[fi["an"]]) / 2 - sum(y for x, y in lim_in.values()) / 2)
    buffer_ports = ["vcc", "gnd", "inp", "inn", "outp", "outn", "vbn"]
    for side, nodes_of in ((pen, core["xbufi"][0]), (turned, core["xbufq"][0])):
        terms = dict(zip(buffer_ports, nodes_of))
        side.place(limiter, x_lim, y_lim)
        for net, (x, y) in lim_in.items():
            y_strip = side.real(0, rows[terms[net]])[1]
            side.hline(2, x_lim + x, x_riser, y_lim + y)
            side.via(x_riser, y_lim + y, 2, 3)
            side.vline(3, x_riser, y_lim + y, y_strip)
            side.via(x_riser, y_strip, 3, 6)
        for net, (x, y) in lim_out.items():
            side.pin(terms[net], 2, x_lim + x, y_lim + y)

    # trim word inverters under the I half of the array
    inverters, gnd_tap, vddl_tap = draw_inverters(pen, kit, core, -30.0, y_trim_bottom - 6.0)
    ptrims = {fi[f"b{bit}"]: f"b{bit}" for bit in bits if bit != "f"}
    pbars = {fq[f"b{bit}"]: f"b{bit}" for bit in bits if bit != "f"}

    # bottom lines and straps
    y_lower = mirror_y(plan["ends"][1][0]) - 1.0
    y = min(y_lim, mirror_y(y_lim + lim_height), y_trim_bottom - 10.0, y_lower) - 2.0
    line_y = {}
    for net in list(ptrims) + list(pbars):
        line_y[net] = y
        y -= 0.7
    straps = {}
    for net in ("vbn", "vcc", "vddl", "gnd"):
        straps[net] = y - 0.3 - STRAP_WIDTH / 2
        y -= STRAP_WIDTH + 0.6
    x_left, x_right = x_lim - 0.5, -x_lim + 0.5
    for net, y_strap in straps.items():
        pen.hline(4, x_left, x_right, y_strap, STRAP_WIDTH)
        pen.pin(net, 4, x_left + 1.0, y_strap)
    for sign, lines in ((-1, ptrims), (1, pbars)):
        for net, name in lines.items():
            x = sign * -inner[name]
            pen.hline(4, x, inverters[net][0], line_y[net])
            pen.vline(3, x, spine_top[x], line_y[net])
            pen.via(x, line_y[net], 3, 4)
            pen.drop(inverters[net][0], inverters[net][1], 3, line_y[net], 4)
            pen.pin(net, 4, x, line_y[net])
        for name in ("gnd", "vddl"):
            x = sign * -inner[name]
            pen.vline(3, x, spine_top[x], straps[name])
            pen.via(x, straps[name], 3, 4)
    for side in (pen, turned):
        for name, x_local in lim_spine.items():
            x, y_top = side.real(x_lim + x_local, y_lim)
            y_far = side.real(x_lim + x_local, y_lim + lim_height)[1]
            pen.vline(3, x, max(y_top, y_far), straps[name])
            pen.via(x, straps[name], 3, 4)
    for name, (x, y) in (("gnd", gnd_tap), ("vddl", vddl_tap)):
        pen.drop(x, y, 1, straps[name], 4)

    # trim word entry resistors under the straps, each below its inverter's gate drop
    entry = {core[name][0][1]: core[name] for name in core if name.startswith("xrt")}
    y_top = min(straps.values()) - STRAP_WIDTH / 2 - 1.2
    for net in ptrims:
        resistor = entry[net]
        length = um(resistor[2]["l"])
        body = kit.device("rppd", w=resistor[2]["w"], l=resistor[2]["l"], b="0")
        x = inverters[net][0]
        y_body = y_top - length - 0.28
        pen.place(body, x - um(resistor[2]["w"]) / 2, y_body)
        pen.drop(x, y_top, 1, line_y[net], 4)
        pen.drop(x, y_body - 0.28, 1, y_body - 1.5, 4)
        pen.pin(resistor[0][0], 4, x, y_body - 1.5)
    return library, top


def render(gds, png):
    import klayout.lay
    view = klayout.lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier_levels = 99
    view.zoom_fit()
    view.save_image(png, 1000, 760)


def main():
    library, top = build()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{GDS}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if "--no-png" not in sys.argv:
        render(GDS, PNG)


if __name__ == "__main__":
    main()
