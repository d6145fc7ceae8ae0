"""Drawn LO core of Zarquad (zq_lo_core) on IHP SG13G2, with its own supply current table."""

import math
import os
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
GDS = os.path.join(ROOT, "build/layout/zq_lo_core.gds")
PNG = os.path.join(ROOT, "doc/zq_lo_core_layout.png")
GRID = 0.005

LAYERS = {name: (number, 0) for name, number in zip(
    "activ poly cont psd nwell tgo m1 m2 m3 m4 m5 tm1 tm2 v1 v2 v3 v4 tv1 tv2".split(),
    (1, 5, 6, 14, 31, 44, 8, 10, 30, 50, 67, 126, 134, 19, 29, 49, 66, 125, 133))}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# cut above each metal: layer, size, space, space in arrays over 3 x 3, enclosure by both metals
CUTS = {"m1": ("v1", 0.19, 0.22, 0.29, 0.05), "m2": ("v2", 0.19, 0.22, 0.29, 0.05),
        "m3": ("v3", 0.19, 0.22, 0.29, 0.05), "m4": ("v4", 0.19, 0.22, 0.29, 0.05),
        "m5": ("tv1", 0.42, 0.42, 0.42, 0.42), "tm1": ("tv2", 0.9, 1.06, 1.06, 0.5)}

# SG13G2 process specification: typical sheet resistance, and per via its rule at 105 C and resistance
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018, "tm2": 0.011}
VIAS = {"v1": (0.4, 9.0), "v2": (0.4, 9.0), "v3": (0.4, 9.0), "v4": (0.4, 9.0), "tv1": (1.4, 2.2), "tv2": (10.0, 1.1)}
NAMES = dict(zip("m1 m2 m3 m4 m5 tm1 tm2 v1 v2 v3 v4 tv1 tv2".split(),
                 "Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2 Via1 Via2 Via3 Via4 TopVia1 TopVia2".split()))

# limiter stages of zq_lobuf: common load, collector loads, emitter resistor, half-tail width (um)
STAGES = [(7.96, 0.92, 2.0, 139.2), (5.575, 0.85, 2.0, 126.0), (2.975, 3.385, 6.7, 119.2)]
STAGE_MA = 1.2
AXES = (14.0, 36.0, 58.0)              # stage axes in the limiter
NPN_X, NPN_Y, LOAD_Y, COMMON_Y = 3.95, 35.4, 40.1, 42.9
TRACK_A, TRACK_B, TURNS = (37.3, 39.3), (31.3, 29.3), (11.0, 15.0)
INPUT_Y = (38.0, 23.615)               # p and n inputs arrive at the limiter's inner edge
LIMITER_X = 87.0

# trim bank: column order from the inner end (D dummy), lanes before columns 3 and 17
TRIM_ORDER = "D3231323" + "0f" + "3231323D"
TRIM_PITCH, BANK_X, BANK_Y = 3.8, 13.0, 36.85
# The lane before column 3 carries the n output's Metal5 landing, 1.46 um wide for two TopVia1: 1.65 um
# of lane leaves 0.245 um to the caps' Metal5 plates each side, over the 0.24 um beside lines wider than 0.39 um.
LANES = {3: 1.65, 17: 2.2}
COLUMNS = [(index * TRIM_PITCH + sum(width for before, width in LANES.items() if before <= index), bit)
           for index, bit in enumerate(TRIM_ORDER)]
BITS = {"0": -8.13, "1": -8.73, "2": -9.33, "3": -9.93, "f": -10.53}
CAP_N = -14.385
CAP_CENTRE = 1.27                      # a trim cap's centre from its column's edge (MIM 2.3 um square at 0.12)
YK, YV, YSW = -2.63, -1.68, -7.03

# filter: half-row slots from the centre out (D dummy), each half-row mirrored about the centre
# Stage 2 sets the partners a, c and b, d side by side, so only one pair of neighbouring outputs sits
# 90 degrees apart. With stage 1's order it gave 0.17 degree of quadrature error at tt, now 0.03.
ORDERS = {1: "DdcbaD", 2: "DacbdD"}
SLOTS = tuple(6.0 + 7.8 * index for index in range(6))
SIDES = {1: 4.205, 2: 3.505}           # half the area of 5.95 and 4.96 um squares, on the grid
# per phase: R top, C top, and the bottom node that R and C share
STAGE1 = {"a": ("ap", "vlo", "m0"), "b": ("vlo", "ap", "m1"), "c": ("an", "vlo", "m2"), "d": ("vlo", "an", "m3")}
STAGE2 = {"a": ("m0", "m3", "fip"), "b": ("m1", "m0", "fqp"), "c": ("m2", "m1", "fin"), "d": ("m3", "m2", "fqn")}
ROW1, ROW2, CIN_Y = 65.8, 54.0, 76.15
P_DROP = BANK_X + COLUMNS[4][0] + CAP_CENTRE  # centred on a trim cap: TopMetal1 keeps 0.6 um off a MIM's edge
BUS_Y = {"m3": 57.5, "m1": 59.2, "gnd": 60.9, "m2": 62.6, "m0": 64.3, "ap": 72.4, "vlo": 73.7, "an": 75.0}
# Outputs run on lanes between the bank's p strips and stage 2, under 1 ohm end to end, alternately on
# TopMetal1 (1.64 um) and TopMetal2 (2 um). Side by side on one metal their coupling cost 1.8 % of quad drive
# at ss_cold and 1.5 degrees of quadrature, so neighbours now sit on different metals and never overlap.
LANE_Y = {"fqp": 41.32, "fqn": 44.75, "fin": 47.82, "fip": 51.23}
LANE_METAL = {"fqp": "tm1", "fqn": "tm2", "fin": "tm1", "fip": "tm2"}
HALF = {"tm1": 0.82, "tm2": 1.0}
STUB_TOP, N_TURN = 42.14, 40.0
# Partners a, c and b, d swing in antiphase, so coupling between their buses loads each twice over. Halving it
# on the middle-node pairs raised the quad drive at ss_cold by 1.2 %, hence their 1.7 um pitch.
GROUPS = (("m0", "m1", "m2", "m3"), ("ap", "an"))
OUTPUTS = ("fip", "fin", "fqp", "fqn")
GND_BAND, VCC_BAND, EDGE = (-9.2, -1.2), (90.0, 98.0), 187.0


def snap(value):
    return round(value / GRID) * GRID


class Ledger:
    """Supply segments with their nominal current, rule and resistance, and the paths that sum to a drop."""

    def __init__(self):
        self.rows, self.paths = [], {}

    def wire(self, net, where, metal, width, length, current, spread=False):
        ohm = SHEET[metal] * length / width / (2 if spread else 1)
        rule = {"m1": max(0.36, width), "tm1": 15.0 * width, "tm2": 16.0 * width}.get(metal, max(0.6, 2.0 * width))
        self.rows.append((net, where, NAMES[metal], f"{width:.2f} um", current, rule, ohm))
        return len(self.rows) - 1

    def cuts(self, net, where, cut, count, current):
        rule, ohm = VIAS[cut]
        self.rows.append((net, where, NAMES[cut], f"{count} vias", current, rule * count, ohm / max(count, 1)))
        return len(self.rows) - 1

    def report(self):
        print(f"{'net':5} {'segment':34} {'layer':9} {'size':>10} {'mA':>6} {'rule mA':>8} {'ratio':>6}")
        worst = (0.0, "")
        for net, where, layer, size, current, rule, _ in self.rows:
            ratio = current / rule
            worst = max(worst, (ratio, f"{net} {where} {layer}"))
            note = "  no DC current" if current == 0 else ""
            print(f"{net:5} {where:34} {layer:9} {size:>10} {current:6.2f} {rule:8.2f} {ratio:6.3f}{note}")
        print(f"worst ratio {worst[0]:.3f} ({worst[1]}), bound 0.5")
        drops = {name: sum(self.rows[i][4] * self.rows[i][6] for i in path) for name, path in self.paths.items()}
        for name, drop in drops.items():
            print(f"static drop {name}: {drop:.2f} mV")
        failed = [name for name, drop in drops.items() if drop >= 5.0]
        if worst[0] > 0.5 or failed:
            sys.exit(f"supply check failed: worst ratio {worst[0]:.3f}, drops over 5 mV: {failed}")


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
        library.add(self.npn, *self.npn.dependencies(True))

    def device(self, kind, **values):
        key = (kind,) + tuple(sorted(values.items()))
        if key not in self.cells:
            name = "_".join([kind] + [f"{k}{v}" for k, v in sorted(values.items())]).replace(".", "p")
            layout = self.db.Layout()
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


class Pen:
    """Rectangles, cut arrays and stacks in one cell; sign = -1 mirrors x about the cell's origin."""

    def __init__(self, cell, sign=1):
        self.cell, self.sign = cell, sign

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((self.sign * x0, self.sign * x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYERS[layer]))

    def grid(self, layer, size, x0, y0, x1, y1, nx, ny, pitch_x, pitch_y):
        first_x = snap((x0 + x1) / 2 - (nx - 1) / 2 * pitch_x)
        first_y = snap((y0 + y1) / 2 - (ny - 1) / 2 * pitch_y)
        for i in range(nx):
            for j in range(ny):
                x, y = first_x + i * pitch_x, first_y + j * pitch_y
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return nx * ny

    def cuts(self, metal, x0, y0, x1, y1):
        layer, size, space, wide, margin = CUTS[metal]
        fit = lambda length, gap: max(0, math.floor((abs(length) - 2 * margin - size) / (size + gap) + 1e-6) + 1)
        nx, ny = fit(x1 - x0, space), fit(y1 - y0, space)
        if nx > 3 and ny > 3:
            ny = fit(y1 - y0, wide)
        pitch_y = size + (wide if nx > 3 and ny > 3 else space)
        return self.grid(layer, size, x0, y0, x1, y1, nx, ny, size + space, pitch_y)

    def stack(self, low, high, x0, y0, x1, y1):
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.box(metal, x0, y0, x1, y1)
        return {CUTS[metal][0]: self.cuts(metal, x0, y0, x1, y1) for metal in METALS[first:last]}

    def place(self, cell, x, y):
        mirror = self.sign < 0
        self.cell.add(gdstk.Reference(cell, (snap(self.sign * x), snap(y)), rotation=math.pi * mirror,
                                      x_reflection=mirror))

    def label(self, text, metal, x, y):
        self.cell.add(gdstk.Label(text, (snap(self.sign * x), snap(y)), layer=LAYERS[metal][0], texttype=0))

    def tap(self, x0, y0, x1, y1, implant="psd"):
        """Substrate tie, or with implant None an n tap inside an n well."""
        self.box("activ", x0, y0, x1, y1)
        self.box("m1", x0, y0 + 0.05, x1, y1 - 0.05)
        if implant:
            self.box(implant, x0 - 0.15, y0 - 0.15, x1 + 0.15, y1 + 0.15)
        nx, ny = max(1, int((x1 - x0 - 0.14) / 0.5)), max(1, int((y1 - y0 - 0.14) / 0.5))
        self.grid("cont", 0.16, x0, y0, x1, y1, nx, ny, 0.5, 0.5)


# limiter: three stages side by side, tails on the ground band, loads under the VCC straps

def draw_stage(pen, kit, axis, stage, ledger):
    rc, rl, re, tail = STAGES[stage]
    finger = tail / 5
    tag = f"stage {stage + 1}"

    # split tail, sources on the ground bar, drains under a Metal3 plate per emitter
    for side in (-1, 1):
        x0 = axis - 6.3 if side < 0 else axis + 1.6
        pen.place(kit.device("nmosHV", w=f"{tail}u", l="0.5u", ng="5"), x0, 0)
        pen.box("tgo", x0 - 0.27, -0.9, x0 + 4.97, finger + 0.52)
        pen.box("poly", x0 + 0.34, -0.62, x0 + 4.36, -0.18)
        pen.box("m1", x0 + 0.34, -0.55, x0 + 4.36, -0.25)
        strips = [x0 + 0.15 + 0.88 * index for index in range(6)]
        sources = strips[0::2] if side < 0 else strips[1::2]
        for x in strips:
            pen.box("m1", x - 0.105, 0, x + 0.105, finger)
            vias = pen.cuts("m1", x - 0.145, 0.2, x + 0.145, finger - 0.2)
            pen.box("m2", x - 0.25, -1.2 if x in sources else 0.2, x + 0.25, finger - 0.2)
            if x not in sources:
                pen.cuts("m2", x - 0.25, 0.2, x + 0.25, finger - 0.2)
                if x0 + 0.5 < x < x0 + 4.2:
                    pen.box("cont", x - 0.08, -0.48, x + 0.08, -0.32)
                    pen.stack("m1", "m3", x - 0.145, -0.8, x + 0.145, -0.255)
        pen.box("m3", x0, 0.2, x0 + 4.7, finger)
    bar = ledger.wire("gnd", f"{tag} source bar, each half", "m2", 2.0, 6.3, STAGE_MA / 2)
    comb = ledger.wire("gnd", f"{tag} source finger", "m2", 0.5, finger + 1.2, 0.24, spread=True)
    strip = ledger.cuts("gnd", f"{tag} source strip", "v1", vias, 0.24)
    counts = pen.stack("m2", "tm2", axis - 6.3, -3.2, axis + 6.3, -1.2)
    ground = [ledger.cuts("gnd", f"{tag} stack", cut, counts[cut], STAGE_MA) for cut in ("tv2", "tv1", "v4", "v3", "v2")]
    pen.box("m5", axis + 6.3, -3.2, axis + 10.5, -1.2)

    # emitter resistor between the tails, each head on its own plate
    y_low = finger - 1.0 - re
    pen.place(kit.device("rppd", w="2u", l=f"{re}u", b="0"), axis - 1.0, y_low)
    for y, x_plate in ((finger - 1.0 + 0.28, axis - 1.6), (y_low - 0.28, axis + 1.6)):
        pen.stack("m1", "m3", axis - 0.98, y - 0.15, axis + 0.98, y + 0.15)
        pen.box("m3", x_plate, y - 0.15, axis + (0.98 if x_plate < axis else -0.98), y + 0.15)

    # emitter bypass as two anti-parallel halves over the tails; a cmim's Metal5 plate reaches 0.6 um past
    # its MIM, and plates wider than 10 um keep more than 0.6 um apart, so each cap starts 12.725 + 1.805 um on
    for y_cap, top_side in ((0.8, -1), (15.33, 1)):
        pen.place(kit.device("cmim", w="12.725u", l="12.725u"), axis - 6.3625, y_cap)
        y0, y1 = y_cap + 3.2, y_cap + 9.5
        for metal, way, near, via in (("tm1", top_side, 6.1525, 7.25), ("m5", -top_side, 6.96, 7.0)):
            pen.box(metal, axis + way * near, y0, axis + way * 8.75, y1)
            pen.stack("m3", metal, axis + way * via, y0, axis + way * 8.75, y1)
            pen.box("m3", axis + way * 6.3, y0, axis + way * via, y1)

    # common-mode cap over the pair and loads, its plate 0.605 um above the upper bypass plate,
    # ground plate down the right side and into it
    pen.place(kit.device("cmim", w="18u", l="18u"), axis - 9.0, 29.86)
    pen.box("m5", axis + 9.0, -3.2, axis + 10.5, 29.4)
    pen.box("tm1", axis - 8.79, 43.0, axis - 11.2, 46.5)
    pen.stack("m2", "tm1", axis - 11.2, 43.0, axis - 9.85, 46.5)

    # substrate ties on the ground plate
    for y in (2.0, 14.5, 35.0):
        pen.tap(axis + 9.45, y - 0.75, axis + 10.05, y + 0.75)
        pen.stack("m1", "m5", axis + 9.3, y - 0.75, axis + 10.2, y + 0.75)

    # pair, each HBT over its own tail, a on the left
    for x in (axis - NPN_X, axis + NPN_X):
        pen.place(kit.npn, x, NPN_Y)
        # The collector line is short and narrow, and the emitter's vias keep to the base side:
        # every fF on a stage 3 collector costs about 3 % of quad drive at ss_cold.
        pen.grid("v1", 0.19, x - 0.545, NPN_Y + 1.035, x + 0.545, NPN_Y + 1.225, 3, 1, 0.45, 0.45)
        pen.box("m2", x - 0.7, NPN_Y + 1.03, x + 0.7, NPN_Y + 1.23)
        pen.box("m2", x - 0.3, NPN_Y + 1.03, x + 0.3, LOAD_Y - 0.13)
        pen.box("v1", x - 0.695, NPN_Y - 1.235, x - 0.505, NPN_Y - 1.045)
        pen.box("m2", x - 0.96, NPN_Y - 1.24, x - 0.24, NPN_Y - 1.04)
        pen.stack("m2", "m3", x - 0.925, NPN_Y - 0.785, x + 0.925, NPN_Y + 0.2)
        pen.box("m3", x - 0.6, finger - 0.5, x + 0.6, NPN_Y)

        # collector load, t bar at its top head
        pen.place(kit.device("rppd", w="2u", l=f"{rl}u", b="0"), x - 1.0, LOAD_Y)
        pen.stack("m1", "m2", x - 0.98, LOAD_Y - 0.43, x + 0.98, LOAD_Y - 0.13)
        pen.stack("m1", "m2", x - 0.98, LOAD_Y + rl + 0.13, x + 0.98, LOAD_Y + rl + 0.83)

    # common load: t node to VCC, which comes down from the strap through one stack
    y_t = COMMON_Y + rl
    pen.box("tm2", axis - 9.0, 49.5, axis + 9.0, VCC_BAND[0])
    pen.box("m2", axis - 4.93, LOAD_Y + rl - 0.27, axis + 4.93, LOAD_Y + rl + 0.83)
    pen.box("m2", axis - 0.98, LOAD_Y + rl, axis + 0.98, y_t + 0.43)
    pen.box("m2", axis - 11.2, 43.2, axis - 0.98, 43.9)
    pen.place(kit.device("rppd", w="2u", l=f"{rc}u", b="0"), axis - 1.0, y_t + 0.56)
    pen.stack("m1", "m2", axis - 0.98, y_t - 0.27, axis + 0.98, y_t + 0.43)
    y_top = y_t + 0.56 + rc
    head = pen.stack("m1", "m2", axis - 1.5, y_top + 0.13, axis + 1.5, y_top + 1.63)["v1"]
    counts = pen.stack("m2", "tm2", axis - 2.0, y_top + 0.13, axis + 2.0, y_top + 4.13)
    supply = [ledger.cuts("vcc", f"{tag} stack", cut, counts[cut], STAGE_MA) for cut in ("tv2", "tv1", "v4", "v3", "v2")]
    supply += [ledger.cuts("vcc", f"{tag} common load head", "v1", head, STAGE_MA),
               ledger.wire("vcc", f"{tag} common load head", "m1", 3.0, 1.5, STAGE_MA)]
    ledger.wire("t", f"{tag} bar to each collector load", "m2", 1.1, 3.95, STAGE_MA / 2)
    return supply, ground + [bar, comb, strip]


def link(pen, x_from, y_a, x_turn, y_b, x_to, half=0.15, collector=True):
    """Metal3 along channel A from a collector or an input strip, across the gap, Metal2 into a base in channel B."""
    if collector:
        pen.stack("m2", "m3", x_from - 0.3, y_a - 0.35, x_from + 0.3, y_a + 0.35)
    pen.box("m3", x_from, y_a - half, x_turn + 0.15, y_a + half)
    pen.box("m3", x_turn - 0.15, min(y_a + 0.15, y_b), x_turn + 0.15, max(y_a + 0.15, y_b))
    reach = 0.5 if y_a > y_b else -0.5
    pen.stack("m2", "m3", x_turn - 0.2, y_b - 0.15 + min(reach, 0), x_turn + 0.2, y_b + 0.15 + max(reach, 0))
    pen.box("m2", x_turn, y_b - 0.15, x_to, y_b + 0.15)
    pen.box("m2", x_to - 0.15, y_b - 0.15, x_to + 0.15, NPN_Y - 1.04)


def draw_limiter(kit, ledger):
    cell = gdstk.Cell("zq_lo_core_limiter")
    pen = Pen(cell)
    supply, ground = zip(*[draw_stage(pen, kit, axis, stage, ledger) for stage, axis in enumerate(AXES)])

    # stage to stage, then the inputs from the trim strips
    for axis, nxt in zip(AXES[:-1], AXES[1:]):
        link(pen, axis + NPN_X, TRACK_A[0], axis + TURNS[0], TRACK_B[0], nxt - NPN_X - 0.6)
        link(pen, axis - NPN_X, TRACK_A[1], axis + TURNS[1], TRACK_B[1], nxt + NPN_X - 0.6)
    for y, track, x_to in zip(INPUT_Y, TRACK_B, (AXES[0] - NPN_X - 0.6, AXES[0] + NPN_X - 0.6)):
        link(pen, 0, y, AXES[0] - 12.5, track, x_to, half=0.25, collector=False)

    # vbn along the gate bars, decoupled at the outer end
    x_cap = AXES[2] + 12.5
    pen.box("m3", 0, -0.55, x_cap + 28.5, -0.25)
    pen.place(kit.device("cmim", w="26u", l="26u"), x_cap, 0.8)
    pen.box("m5", AXES[2] + 10.5, -3.2, x_cap, -1.2)
    pen.box("m5", x_cap - 0.6, -3.2, x_cap + 1.0, 0.2)
    pen.box("tm1", x_cap + 24.0, 10.0, x_cap + 28.5, 16.0)
    pen.stack("m3", "tm1", x_cap + 26.85, 10.0, x_cap + 28.5, 16.0)
    pen.box("m3", x_cap + 26.85, -0.55, x_cap + 28.5, 10.0)
    ledger.wire("vbn", "gate line along each limiter", "m3", 0.3, x_cap + 28.5, 0.0)
    return cell, supply, ground


# phase trim bank: one column a unit, strips over the cap rows, rails under the switches

def draw_column(pen, kit, x, bit):
    """One unit: cap p on top, keepers and floating switch, cap n below; a dummy ties every node to gnd."""
    for y in (0, CAP_N):
        pen.place(kit.device("cmim", w="2.3u", l="2.3u"), x + 0.12, y)
    pen.place(kit.device("nmos", w="3.8u", l="0.13u", ng="1"), x + 0.865, YSW)
    dummy = bit == "D"

    # x node: cap p, keeper drain, switch; y node: switch, keeper drain, cap n
    pen.box("m5", x + 0.46, -1.3, x + 1.26, -0.6)
    pen.stack("m1", "m5", x + 0.46, -1.3, x + 1.26, -0.9)
    pen.box("m1", x + 0.78, YSW + 3.8, x + 0.94, -0.9)
    pen.box("m1", x + 0.78, YSW, x + 1.095, YSW + 3.8)
    pen.box("m5", x + 1.28, CAP_N + 2.9, x + 2.08, CAP_N + 3.4)
    pen.stack("m1", "m5", x + 1.28, CAP_N + 3.0, x + 2.08, CAP_N + 3.4)
    pen.box("m1", x + 1.6, CAP_N + 3.0, x + 1.76, YK + 0.6)
    pen.box("m1", x + 1.445, YSW, x + 1.76, YSW + 3.8)

    # keeper gates up to vddl, sources down to gnd
    for left, pad in ((x + 0.2, x + 0.42), (x + 1.53, x + 2.12)):
        pen.place(kit.device("nmos", w="0.6u", l="0.13u", ng="1"), left, YK)
        gate = left + 0.405
        pen.box("poly", min(gate, pad) - 0.15, YK + 0.77, max(gate, pad) + 0.15, YV + 0.15)
        pen.box("cont", pad - 0.08, YV - 0.08, pad + 0.08, YV + 0.08)
        pen.box("m1", pad - 0.18, YV - 0.13, pad + 0.18, YV + 0.13)
        if dummy:
            pen.box("m1", pad - 0.08, YK + 0.02, pad + 0.08, YV)
        else:
            pen.box("v1", pad - 0.095, YV - 0.095, pad + 0.095, YV + 0.095)
    for strip in (x + 0.35, x + 2.19):
        pen.box("m1", strip - 0.145, YK - 0.015, strip + 0.145, YK + 0.315)
        pen.box("v1", strip - 0.095, YK + 0.055, strip + 0.095, YK + 0.245)
    if dummy:
        pen.box("m1", x + 0.27, YK + 0.02, x + 2.27, YK + 0.28)
    pen.tap(x + 0.215, YSW + 0.475, x + 0.515, YSW + 0.925)
    pen.box("m1", x + 0.285, YSW + 0.475 if not dummy else YSW - 0.6, x + 0.445, YK + 0.1)

    # switch gate down to its bit line, or to the tie in a dummy
    pen.box("poly", x + 1.12, YSW - 0.6, x + 1.42, YSW - 0.18)
    pen.box("cont", x + 1.19, YSW - 0.52, x + 1.35, YSW - 0.36)
    pen.box("m1", x + 1.125, YSW - 0.6, x + 1.415, YSW - 0.25)
    if dummy:
        pen.box("m1", x + 0.285, YSW - 0.6, x + 1.415, YSW - 0.3)
        # top plate tied beside the cap, the p row's below it to keep clear of the output lanes
        for y, way in ((0.0, -1), (CAP_N, 1)):
            middle = y + 1.15
            pen.box("m5", x - 0.48, middle + way * 1.75, x + 3.02, middle + way * 2.85)
            pen.box("tm1", x + 0.45, middle - way * 0.65, x + 2.09, middle + way * 2.8)
            pen.box("tv1", x + 1.06, middle + way * 1.94, x + 1.48, middle + way * 2.36)
    else:
        line = BITS[bit]
        pen.stack("m1", "m2", x + 1.125, YSW - 0.62, x + 1.415, YSW - 0.23)
        pen.stack("m2", "m3", x + 1.075, YSW - 0.62, x + 1.465, YSW - 0.23)
        pen.box("m3", x + 1.12, line - 0.2, x + 1.42, YSW - 0.23)
        pen.stack("m2", "m3", x + 1.075, line - 0.2, x + 1.465, line + 0.2)


def draw_bank(kit):
    cell = gdstk.Cell("zq_lo_core_trim_bank")
    pen = Pen(cell)
    for x, bit in COLUMNS:
        draw_column(pen, kit, x, bit)
    for (x, _), (x_next, _) in zip(COLUMNS[:-1], COLUMNS[1:]):
        pen.box("m1", x + 2.11, YK + 0.02, x_next + 0.43, YK + 0.28)
    end = COLUMNS[-1][0] + TRIM_PITCH
    for x_tap, x_strip in ((-0.55, 0.43), (end + 0.1, end - 1.5)):
        pen.tap(x_tap - 0.15, YK - 0.075, x_tap + 0.15, YK + 0.375)
        pen.box("m1", min(x_tap, x_strip), YK + 0.02, max(x_tap, x_strip), YK + 0.28)

    # rails, and the strips over the active units
    for y, width in [(YK + 0.15, 0.24), (YV, 0.26)] + [(y, 0.3) for y in BITS.values()]:
        pen.box("m2", -1.0, y - width / 2, end, y + width / 2)
    first, exit_lane = COLUMNS[1][0], COLUMNS[-1][0] - 2.03
    for y in (1.15, CAP_N + 1.15):
        pen.box("tm1", first + 0.33, y - 0.82, exit_lane + 0.63, y + 0.82)
        pen.stack("m3", "tm1", exit_lane - 0.63, y - 0.82, exit_lane + 0.63, y + 0.82)
    # the n output lands midway between the caps of columns 2 and 3
    return cell, exit_lane, (COLUMNS[2][0] + COLUMNS[3][0]) / 2 + CAP_CENTRE


# polyphase filter: inputs above, middle-node buses between the stages, output lanes above the banks

def riser(pen, reach, net, x, y_from):
    """Metal3 from a terminal to its Metal2 bus."""
    y_bus = BUS_Y[net]
    pen.box("m3", x - 0.15, min(y_from, y_bus), x + 0.15, max(y_from, y_bus))
    pen.stack("m2", "m3", x - 0.45, y_bus - 0.15, x + 0.45, y_bus + 0.15)
    reach.setdefault(net, []).append(pen.sign * x)


def pad(pen, lanes, net, x0, drop=True):
    """TopMetal1 pad under a TopMetal2 lane with two TopVia2, and a TopVia1 row from a Metal5 drop."""
    y = LANE_Y[net]
    pen.stack("m5" if drop else "tm1", "tm2", x0, y - 0.95, x0 + 3.9, y + 0.95)
    lanes.setdefault(net, []).append(tuple(sorted((pen.sign * x0, pen.sign * (x0 + 3.9)))))


def landing(pen, lanes, net, x_pad, x0):
    """A Metal5 drop onto its output lane: a pad from x_pad under TopMetal2, else two TopVia1 from x0 up."""
    if LANE_METAL[net] == "tm2":
        return pad(pen, lanes, net, x_pad)
    pen.grid("tv1", 0.42, x0, LANE_Y[net] - 0.21, x0 + 1.26, LANE_Y[net] + 0.21, 2, 1, 0.84, 0.84)
    edges = sorted((pen.sign * x0, pen.sign * (x0 + 1.26)))
    lanes.setdefault(net, []).append((edges[0] - 0.42, edges[1] + 0.42))


def draw_unit(pen, kit, anchor, stage, nets, reach, lanes):
    """Half of one phase's R and C; a dummy (nets None) has every terminal on ground."""
    side, y_r = SIDES[stage], ROW1 if stage == 1 else ROW2
    pen.place(kit.device("rppd", w="2u", l="2.04u", b="0"), anchor - 2.6, y_r)
    pen.place(kit.device("cmim", w=f"{side}u", l=f"{side}u"), anchor + 0.6, y_r - 0.23)
    x_c, island = anchor + 0.6 + side / 2, y_r - 0.23 + side + 0.84
    pen.stack("m1", "m3", anchor - 2.58, y_r + 2.17, anchor - 0.62, y_r + 2.87)
    pen.box("tm1", x_c - 1.1, y_r - 0.23 + side - 0.6, x_c + 1.1, island + 1.3)
    pen.stack("m3", "tm1", x_c - 1.1, island, x_c + 1.1, island + 1.3)
    r_top, c_top, bottom = nets or ("gnd", "gnd", "gnd")
    if stage == 2:
        pen.stack("m1", "m5", anchor - 2.58, y_r - (1.7 if nets else 0.83), anchor - 0.62, y_r - 0.13)
        pen.box("m5", anchor - 0.62, y_r - 0.83, anchor, y_r - 0.13)
        if nets:
            pen.box("m5", anchor - 2.58, LANE_Y[bottom] - 0.82, anchor - 0.62, y_r - 1.7)
            landing(pen, lanes, bottom, anchor - 2.58, anchor - 2.48)
        else:
            riser(pen, reach, bottom, anchor - 1.6, y_r - 0.5)
    else:
        pen.stack("m1", "m3", anchor - 2.58, y_r - 0.83, anchor - 0.62, y_r - 0.13)
        pen.stack("m3", "m5", anchor + 0.6, y_r - 0.83, anchor + 0.6 + side, y_r - 0.23)
        pen.box("m3", anchor - 0.62, y_r - 0.83, anchor + 0.6, y_r - 0.23)
        riser(pen, reach, bottom, anchor, y_r - 0.5)
    if stage == 1 and nets is None:
        pen.box("m3", anchor - 1.85, y_r - 0.5, anchor - 1.35, y_r + 2.5)
        pen.box("m3", x_c - 0.25, y_r - 0.5, x_c + 0.25, island + 0.6)
        return
    riser(pen, reach, r_top, anchor - 1.6, y_r + 2.5)
    riser(pen, reach, c_top, x_c, island + 0.6)


def draw_filter(top, kit, n_drop):
    reach, lanes = {}, {}
    for sign, net, pin, (p, n) in ((-1, "ap", "lop", ("fip", "fin")), (1, "an", "lon", ("fqp", "fqn"))):
        pen = Pen(top, sign)
        for stage, units in ((1, STAGE1), (2, STAGE2)):
            for anchor, phase in zip(SLOTS, ORDERS[stage]):
                draw_unit(pen, kit, anchor, stage, units.get(phase), reach, lanes)

        # p output: TopMetal1 up from its strip, onto the lowest lane or to the pad of its TopMetal2 lane
        if LANE_METAL[p] == "tm2":
            pen.box("tm1", P_DROP - 0.82, BANK_Y + 0.33, P_DROP + 0.82, LANE_Y[p])
            pad(pen, lanes, p, P_DROP - 1.95, drop=False)
        else:
            pen.box("tm1", P_DROP - 0.82, BANK_Y + 0.33, P_DROP + 0.82, STUB_TOP)
            lanes.setdefault(p, []).append(tuple(sorted((pen.sign * (P_DROP - 0.82), pen.sign * (P_DROP + 0.82)))))

        # n output: Metal5 down to the bank, Metal4 down its lane under the p strip, onto the n strip
        # Inside the bank the drop stays on Metal4, because Metal5 there runs 0.245 um from the trim caps' plates.
        pen.box("m5", n_drop - 0.73, N_TURN, n_drop + 0.73, LANE_Y[n] + 0.82)
        pen.stack("m4", "m5", n_drop - 0.73, N_TURN, n_drop + 0.73, N_TURN + 1.2)
        pen.box("m4", n_drop - 0.6, BANK_Y + CAP_N + 0.35, n_drop + 0.6, N_TURN)
        pen.stack("m4", "m5", n_drop - 0.73, BANK_Y + CAP_N + 0.35, n_drop + 0.73, BANK_Y + CAP_N + 1.95)
        pen.grid("tv1", 0.42, n_drop - 0.63, BANK_Y + CAP_N + 0.94, n_drop + 0.63, BANK_Y + CAP_N + 1.36, 2, 1, 0.84, 0.84)
        landing(pen, lanes, n, n_drop - 2.45, n_drop - 0.63)

        # input coupling and bias
        pen.place(kit.device("cmim", w="20u", l="20u"), 4.6, CIN_Y)
        pen.stack("m3", "m5", 4.6, CIN_Y - 0.6, 24.6, CIN_Y)
        riser(pen, reach, net, 6.5, CIN_Y - 0.3)
        pen.place(kit.device("rppd", w="1u", l="7.47u", b="0"), 2.0, CIN_Y + 0.1)
        pen.stack("m1", "m3", 2.02, CIN_Y - 0.43, 2.98, CIN_Y - 0.03)
        riser(pen, reach, "vlo", 2.5, CIN_Y - 0.2)
        pen.stack("m1", "m5", 2.02, CIN_Y + 7.7, 4.4, CIN_Y + 8.2)
        pen.label(pin, "tm1", 14.6, CIN_Y + 10.0)

    # buses of a group equally long, middle-node pairs (m0, m2) and (m1, m3) either side of gnd
    spans = {net: (min(xs), max(xs)) for net, xs in reach.items()}
    for group in GROUPS:
        xs = [x for net in group for x in reach[net]]
        spans.update({net: (min(xs), max(xs)) for net in group})
    pen = Pen(top)
    for net, (x0, x1) in spans.items():
        pen.box("m2", x0 - 0.45, BUS_Y[net] - 0.15, x1 + 0.45, BUS_Y[net] + 0.15)
    pen.stack("m2", "m3", -0.45, BUS_Y["gnd"] - 0.15, 0.45, BUS_Y["gnd"] + 0.15)
    pen.label("vlo", "m2", 0.0, BUS_Y["vlo"])
    lengths = {net: x1 - x0 + 0.9 for net, (x0, x1) in spans.items()}

    # output lanes over every landing
    for net in OUTPUTS:
        x0, x1 = min(a for a, _ in lanes[net]), max(b for _, b in lanes[net])
        metal = LANE_METAL[net]
        pen.box(metal, x0, LANE_Y[net] - HALF[metal], x1, LANE_Y[net] + HALF[metal])
        lengths[net] = x1 - x0
    return lengths


# trim word entry: resistors under the inverters, bit lines down from the banks' inner ends

def draw_trim_word(pen, kit, x0, y0):
    for bit in range(4):
        x = x0 + 3.0 * bit
        pen.place(kit.device("nmos", w="0.5u", l="0.13u", ng="1"), x, y0)
        pen.place(kit.device("pmos", w="1u", l="0.13u", ng="1"), x, y0 + 2.2)
        pen.box("poly", x + 0.34, y0 + 0.5, x + 0.47, y0 + 2.2)
        pen.box("poly", x - 0.1, y0 + 0.92, x + 0.47, y0 + 1.28)
        pen.box("cont", x + 0.05, y0 + 1.02, x + 0.21, y0 + 1.18)
        pen.stack("m1", "m3", x - 0.065, y0 + 0.905, x + 0.325, y0 + 1.295)
        pen.box("m1", x + 0.58, y0, x + 0.74, y0 + 3.2)
        pen.box("m1", x + 0.66, y0 + 1.5, x + 1.3, y0 + 1.76)
        pen.stack("m1", "m3", x + 1.005, y0 + 1.435, x + 1.395, y0 + 1.825)
        pen.box("m1", x + 0.07, y0 - 0.9, x + 0.23, y0 + 0.2)
        pen.box("m1", x + 0.07, y0 + 2.7, x + 0.23, y0 + 4.1)

        # entry resistor under the gate, PTRIM pin at its lower head
        g = x + 0.13
        pen.place(kit.device("rppd", w="0.5u", l="6u", b="0"), g - 0.25, 2.5)
        pen.stack("m1", "m3", g - 0.23, 8.63, g + 0.23, 9.03)
        pen.box("m3", g - 0.15, 8.83, g + 0.15, y0 + 1.1)
        pen.stack("m1", "m2", g - 0.23, 1.97, g + 0.23, 2.37)
        pen.label(f"ptrim{bit}", "m2", g, 2.17)
    pen.tap(x0 - 1.0, y0 - 1.08, x0 + 11.0, y0 - 0.72)
    pen.tap(x0 - 1.0, y0 + 3.92, x0 + 11.0, y0 + 4.28, None)
    pen.box("nwell", x0 - 1.3, y0 + 1.89, x0 + 11.3, y0 + 4.55)
    return [x0 + 3.0 * bit + 0.13 for bit in range(4)], [x0 + 3.0 * bit + 1.2 for bit in range(4)]


def draw_centre(top, kit, ledger):
    pen = Pen(top)
    y0 = 12.0
    gates, outputs = draw_trim_word(pen, kit, -5.13, y0)
    rails = {bit: BANK_Y + y for bit, y in BITS.items()}

    # PTRIM lines from the I bank, complements from the Q bank, each on a track of its own
    for bit in range(4):
        rail, track_p, track_n = rails[str(bit)], 17.6 + 0.8 * bit, 20.8 + 0.8 * bit
        for sign, x_to, track, y_to in ((-1, gates[bit], track_p, y0 + 1.1), (1, outputs[bit], track_n, y0 + 1.63)):
            x_turn = sign * (8.2 + 0.8 * bit)
            pen.box("m2", sign * 12.0, rail - 0.15, x_turn, rail + 0.15)
            pen.box("m3", x_turn - 0.15, track, x_turn + 0.15, rail)
            pen.box("m2", x_turn, track - 0.15, x_to, track + 0.15)
            pen.box("m3", x_to - 0.15, y_to, x_to + 0.15, track)
            for x, y in ((x_turn, rail), (x_turn, track), (x_to, track)):
                pen.stack("m2", "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # gnd trunk on the left (I fixed unit off), vddl trunk on the right (Q fixed unit on)
    y_gnd, y_vddl = BANK_Y + YK + 0.15, BANK_Y + YV
    for sign, y_top, y_bottom, y_tie, x_tie in ((-1, y_gnd, -3.2, y0 - 0.9, -5.13), (1, y_vddl, 0.5, y0 + 4.1, 5.87)):
        x = sign * 11.6
        pen.box("m2", -12.0, y_top - 0.2, 12.0, y_top + 0.2)
        pen.box("m4", x - 0.5, y_bottom, x + 0.5, y_top + 0.2)
        pen.stack("m2", "m4", x - 0.5, y_top - 0.2, x + 0.5, y_top + 0.2)
        pen.box("m2", sign * 12.0, rails["f"] - 0.15, x, rails["f"] + 0.15)
        pen.stack("m2", "m4", x - 0.5, rails["f"] - 0.2, x + 0.5, rails["f"] + 0.2)
        pen.box("m1", x, y_tie - 0.13, x_tie, y_tie + 0.13)
        pen.stack("m1", "m4", x - 0.5, y_tie - 0.25, x + 0.5, y_tie + 0.25)
    counts = pen.stack("m4", "tm2", -13.0, -3.2, -10.2, -1.2)
    pen.label("vddl", "m4", 11.6, 1.0)
    pen.box("m3", -0.25, y_gnd - 0.2, 0.25, BUS_Y["gnd"])
    pen.stack("m2", "m3", -0.25, y_gnd - 0.2, 0.25, y_gnd + 0.2)

    # TopMetal1 ground between the banks and under each bank's n strip, fed from the band by a TopMetal2 finger
    pen.box("tm1", -BANK_X - 72.2, BANK_Y + CAP_N - 3.0, BANK_X + 72.2, BANK_Y + CAP_N - 1.315)
    pen.stack("m3", "tm1", -1.2, 37.0, 1.2, 38.5)
    pen.box("tm2", -3.0, GND_BAND[1], 3.0, BANK_Y + 1.9)
    finger = pen.stack("tm1", "tm2", -1.2, BANK_Y + CAP_N - 3.0, 1.2, BANK_Y + 1.9)["tv2"]
    ledger.wire("gnd", "trim banks' finger from the band", "tm2", 6.0, BANK_Y + 3.1, 0.0)
    ledger.cuts("gnd", "trim banks' finger to the strip", "tv2", finger, 0.0)
    ledger.wire("gnd", "trim banks' and inverters' trunk", "m4", 1.0, y_gnd + 3.2, 0.0)
    for cut in ("tv2", "tv1", "v4"):
        ledger.cuts("gnd", "trunk's stack at the band", cut, counts[cut], 0.0)
    ledger.wire("vddl", "trim banks' and inverters' trunk", "m4", 1.0, y_vddl, 0.0)


def build():
    library = gdstk.Library("zq_lo_core", unit=1e-6, precision=1e-9)
    kit = Kit(library)
    top = library.new_cell("zq_lo_core")
    ledger = Ledger()

    # limiters and trim banks, I mirrored on the left
    limiter, supply, ground = draw_limiter(kit, ledger)
    bank, exit_lane, lane = draw_bank(kit)
    library.add(limiter, bank)
    for sign, trim, outputs in ((-1, "xtrimi", ("loin", "loip")), (1, "xtrimq", ("loqn", "loqp"))):
        pen = Pen(top, sign)
        pen.place(limiter, LIMITER_X, 0)
        pen.place(bank, BANK_X, BANK_Y)
        for name, x in zip(outputs, (AXES[2] - NPN_X, AXES[2] + NPN_X)):
            pen.label(name, "m2", LIMITER_X + x, NPN_Y + 3.0)
        for index, (x, bit) in enumerate(COLUMNS):
            if bit != "D":
                tag = f"{bit}_{TRIM_ORDER[:index].count(bit)}"
                pen.label(f"{trim}_x{tag}", "m1", BANK_X + x + 0.86, BANK_Y - 2.0)
                pen.label(f"{trim}_y{tag}", "m1", BANK_X + x + 1.68, BANK_Y - 6.0)

        # strips out to the limiter inputs
        for y in INPUT_Y:
            pen.box("m3", BANK_X + exit_lane, y - 0.25, LIMITER_X, y + 0.25)

    lengths = draw_filter(top, kit, BANK_X + lane)
    draw_centre(top, kit, ledger)

    # supply bands: VCC over the top, gnd under the whole core
    pen = Pen(top)
    for net, (y0, y1) in (("gnd", GND_BAND), ("vcc", VCC_BAND)):
        pen.box("tm2", -EDGE, y0, EDGE, y1)
        pen.label(net, "tm2", 0.0, (y0 + y1) / 2)
    pen.label("vbn", "m3", 0.0, -0.4)
    pen.box("m3", -LIMITER_X, -0.55, LIMITER_X, -0.25)
    band = VCC_BAND[1] - VCC_BAND[0]
    for net in ("vcc", "gnd"):
        pin = ledger.wire(net, "band at the pin", "tm2", band, band, 2 * 3 * STAGE_MA)
        runs = [ledger.wire(net, "band, pin to stage 1, each side", "tm2", band, LIMITER_X + AXES[0], 3 * STAGE_MA),
                ledger.wire(net, "band, stage 1 to 2", "tm2", band, AXES[1] - AXES[0], 2 * STAGE_MA),
                ledger.wire(net, "band, stage 2 to 3", "tm2", band, AXES[2] - AXES[1], STAGE_MA)]
        for stage in range(3):
            path = [pin] + runs[:stage + 1]
            if net == "vcc":
                strap = ledger.wire(net, f"stage {stage + 1} strap", "tm2", 18.0, VCC_BAND[0] - 49.5, STAGE_MA)
                ledger.paths[f"pin to stage {stage + 1} common load (vcc)"] = path + [strap] + supply[stage]
            else:
                ledger.paths[f"pin to stage {stage + 1} tail sources (gnd)"] = path + ground[stage]
    for name, kind, group in (("middle-node", "bus", GROUPS[0]), ("output", "lane", OUTPUTS)):
        print(f"{name} {kind} lengths (um): " + ", ".join(f"{net} {lengths[net]:.1f}" for net in group))
    return library, top, ledger


def main():
    library, top, ledger = build()
    ledger.report()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{GDS}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if "--no-png" not in sys.argv:
        import klayout.lay
        view = klayout.lay.LayoutView()
        view.load_layout(GDS)
        view.load_layer_props(os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp"))
        view.max_hier_levels = 99
        view.zoom_fit()
        view.save_image(PNG, 1200, 420)


if __name__ == "__main__":
    main()
