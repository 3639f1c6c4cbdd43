import math

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
TRACK_PITCH = 0.7
WIRE = 0.3
PAD = 0.4


class Drawing:
    """One block drawn from the kit's PCells with straight wires (klayout -zz -r layout/draw.py
    -rd block=bbamp -rd gds=build/layout/bbamp.gds). Devices sit in rows on both sides of one channel
    of Metal2 tracks, one track a net; each terminal leaves its device through a stack of vias and
    drops to its net's track on Metal3."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.wires = []  # (layer, box, net) of the routing, for the short check
        self.drops = []  # (x, y, net): a Metal3 drop to the net's track
        self.risers = []  # (x, y, net): a Metal1 wire straight to the net's track
        self.labels = []

    def layer(self, name):
        number, purpose = LAYERS[name]
        return self.layout.layer(number, purpose)

    def box(self, x0, y0, x1, y1):
        return pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def rect(self, name, x0, y0, x1, y1, net=None):
        box = self.box(x0, y0, x1, y1)
        self.top.shapes(self.layer(name)).insert(box)
        if net:
            self.wires.append((name, box, net))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        return self.cells[key]

    def place(self, cell, x, y, mirror_y=False):
        rotation = pya.DTrans.M0 if mirror_y else pya.DTrans.R0
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, x, y)))

    def via(self, x, y, bottom, top, net):
        """A stack of square vias and pads from one metal to another at (x, y)."""
        names = METALS + ["TopMetal1"]
        low, high = names.index(bottom), names.index(top)
        for index in range(low, high + 1):
            self.rect(names[index], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)
        for index in range(low, min(high, 4)):
            self.rect(VIAS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def exit(self, x, y, net, bottom="Metal1"):
        """Leaves a device at (x, y): vias up to Metal3, then a drop to the channel."""
        self.via(x, y, bottom, "Metal3", net)
        self.drops.append((x, y, net))

    def exit_down(self, x, y, net, top):
        """Leaves a capacitor's wiring at (x, y): vias down to Metal3, then a drop to the channel."""
        self.via(x, y, "Metal3", top, net)
        self.drops.append((x, y, net))

    def label(self, net, layer, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(net, x, y))

    # CHANNEL
    def channel(self, order, y_top):
        """Metal2 tracks from y_top downwards, in the given net order; each drop ends on its track."""
        track = {net: y_top - index * TRACK_PITCH for index, net in enumerate(order)}
        missing = {net for _, _, net in self.drops + self.risers} - set(track)
        if missing:
            raise SystemExit(f"no track for {sorted(missing)}")
        span = {}
        for x, y, net in self.drops:
            ty = track[net]
            self.rect("Metal3", x - WIRE / 2, y, x + WIRE / 2, ty + (WIRE / 2 if ty > y else -WIRE / 2), net)
            self.rect("Via2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))
        for x, y, net in self.risers:
            ty = track[net]
            self.rect("Metal1", x - 0.1, y, x + 0.1, ty + (0.18 if ty > y else -0.18))
            self.rect("Metal1", x - 0.13, ty - 0.15, x + 0.13, ty + 0.15)
            self.rect("Via1", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
            low, high = span.get(net, (x, x))
            span[net] = (min(low, x), max(high, x))
        for net, (low, high) in span.items():
            high = max(high, low + 0.6)  # Metal2 area
            self.rect("Metal2", low - WIRE / 2, track[net] - WIRE / 2, high + WIRE / 2, track[net] + WIRE / 2, net)
        return track, span

    def check_shorts(self):
        """Different nets' routing shapes closer than the metal spacing, on Metal2 to Metal5."""
        found = []
        for name in ["Metal2", "Metal3", "Metal4", "Metal5"]:
            shapes = [(box, net) for layer, box, net in self.wires if layer == name]
            shapes.sort(key=lambda item: item[0].left)
            for i, (a, net_a) in enumerate(shapes):
                for b, net_b in shapes[i + 1:]:
                    if b.left > a.right + 0.25:
                        break
                    if net_a != net_b and a.enlarged(0.22, 0.22).overlaps(b):
                        found.append(f"{name} {net_a} {a} near {net_b} {b}")
        return found

    def check_ties(self, reach=20.0):
        """Parts of N+Activ outside the NWell farther than reach from a substrate tie (pSD Activ
        outside the NWell): the kit's latch-up rule LU.b, taken for every part of a device. Reach is
        measured to a 64-gon inside the circle, so a part found near enough is."""
        def region(name):
            return pya.Region(self.top.begin_shapes_rec(self.layer(name))).merged()
        activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
        n_activ = (activ - psd) - nwell
        ties = (activ & psd) - nwell
        r = reach / self.layout.dbu
        circle = pya.Polygon([pya.Point(round(r * math.cos(2 * math.pi * k / 64)),
                                        round(r * math.sin(2 * math.pi * k / 64))) for k in range(64)])
        far = n_activ - ties.minkowski_sum(circle)
        return [f"N+Activ {p.bbox().to_dtype(self.layout.dbu)} over {reach} um from a substrate tie"
                for p in far.each()]


# DEVICES
class Mos:
    """A MOS PCell with a poly head and a contact on each finger, facing the channel (side +1 up, -1 down).
    The Activ edge toward the channel lies at y = edge."""

    def __init__(self, drawing, kind, w, l, x, edge, side, ng=1, jog=None, gate_shift=0.0):
        self.d, self.kind, self.w, self.l, self.ng, self.side = drawing, kind, w, l, ng, side
        cell = drawing.pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        self.x = x
        self.y = edge - w / ng if side > 0 else edge
        drawing.place(cell, x, self.y)
        self.edge = edge
        region = pya.Region(cell.begin_shapes_rec(drawing.layer("Metal1")))
        self.strips = sorted(((p.bbox().left + p.bbox().right) / 2000 + x for p in region.merged().each()))
        poly = pya.Region(cell.begin_shapes_rec(drawing.layer("GatPoly")))
        self.gates = sorted(((p.bbox().left + p.bbox().right) / 2000 + x for p in poly.merged().each()))
        self.width = cell.dbbox().right
        self.jog = (0.6 if l < 1.0 else 0.0) if jog is None else jog
        self.gates = [gx + gate_shift for gx in self.gates]
        self.heads()

    def heads(self):
        d, s = self.d, self.side
        end = self.edge + s * 0.18
        pad = self.edge + s * 0.85
        for gx in self.gates:
            neck = min(self.l, 0.36) / 2
            d.rect("GatPoly", gx - neck, end, gx + neck, pad)
            d.rect("GatPoly", gx - 0.18, pad - 0.18, gx + 0.18, pad + 0.18)
            d.rect("Cont", gx - 0.08, pad - 0.08, gx + 0.08, pad + 0.08)

    def terminal(self, which, net):
        """which: 'g' (all gates), an index into the strips, or 's'/'d' for the first/last strip."""
        d, s = self.d, self.side
        if which == "g":
            for gx in self.gates:
                d.exit(gx, self.edge + s * 0.85, net)
            return
        index = which
        sx = self.strips[index]
        jog = 0.0
        if self.jog and index == 0:
            jog = -self.jog
        elif self.jog and index == len(self.strips) - 1:
            jog = self.jog
        y = self.edge + s * 0.2
        d.rect("Metal1", min(sx - 0.08, sx + jog - 0.2), self.edge - s * 0.1, max(sx + 0.08, sx + jog + 0.2), y + s * 0.2)
        d.exit(sx + jog, y, net)

    def connect(self, s, g, d):
        """Strips alternate source and drain from the left."""
        self.terminal("g", g)
        for index in range(len(self.strips)):
            self.terminal(index, d if index % 2 else s)


def diode_stack(d, kind, w, l, count, x, edge, side, source, gate, ties=(), rail=None):
    """count equal fingers stacked away from the channel, each a PCell, sources and drains on two Metal1
    bars, each gate contacted at its drain end and joined to the drain bar (a diode).
    ties: finger indices below which a substrate tie runs the fingers' length (NMOS below the channel
    only), on Metal2 over the source bar to the VSS rail at x = rail; returns the lowest tie's y."""
    cell = d.pcell(kind, w=f"{w}u", l=f"{l}u", ng=1)
    pitch = w + 1.3
    right = l + 0.68
    gap = 3.0  # room for a 1 um tie, 1 um clear of the gate head above it and 1.5 um of the finger below
    if ties and side < 0:
        raise SystemExit("diode_stack: substrate ties only in an NMOS stack below the channel")
    tops = []
    shift = 0.0
    lowest = None
    for index in range(count):
        if side > 0:
            y = edge - w - index * pitch - shift
        else:
            y = edge + index * pitch
        d.place(cell, x, y)
        if index in ties:
            # a ptap1 from 0.6 um inside the source bar to 0.6 um inside the drain bar
            length = round(right - 1.2, 1)
            top = y - 1.8
            d.place(d.pcell("ptap1", w=f"{length}u", l="1u"), x + 0.6, top - 1.0)
            ty = top - 0.5
            d.rect("Metal2", rail - 0.2, ty - 0.2, x + 1.2, ty + 0.2)
            for vx in [rail, x + 1.0]:
                d.rect("Via1", vx - 0.095, ty - 0.095, vx + 0.095, ty + 0.095)
            lowest = ty if lowest is None else min(lowest, ty)
            shift += gap
        # head on the side away from the channel, where the next finger's endcap is far enough
        far = y - 0.18 if side > 0 else y + w + 0.18
        pad = far - side * 0.45
        gx = x + l + 0.34 - 0.3
        d.rect("GatPoly", gx - 0.25, far, gx + 0.25, pad)
        d.rect("GatPoly", gx - 0.25, pad - 0.18, gx + 0.25, pad + 0.18)
        d.rect("Cont", gx - 0.08, pad - 0.08, gx + 0.08, pad + 0.08)
        d.rect("Metal1", gx - 0.16, pad - 0.16, x + right - 0.07, pad + 0.16)
        tops.append(pad)
    far = min(tops + [edge]) if side > 0 else max(tops + [edge])
    low, high = (far - 0.2, edge) if side > 0 else (edge, far + 0.2)
    d.rect("Metal1", x + 0.07, low, x + 0.23, high + (0.4 if side > 0 else 0))
    d.rect("Metal1", x + right - 0.23, low, x + right - 0.07, high + (0.4 if side > 0 else 0))
    if side < 0:
        d.rect("Metal1", x + 0.07, edge - 0.4, x + 0.23, edge)
        d.rect("Metal1", x + right - 0.23, edge - 0.4, x + right - 0.07, edge)
    y = edge + side * 0.4
    d.exit(x + 0.15 - 0.4, y, source)
    d.rect("Metal1", x + 0.15 - 0.6, y - 0.2, x + 0.23, y + 0.2)
    d.exit(x + right - 0.15 + 0.4, y, gate)
    d.rect("Metal1", x + right - 0.23, y - 0.2, x + right - 0.15 + 0.6, y + 0.2)
    return lowest


def tap(d, kind, x, edge, side, net, length=2.0):
    """A well or substrate tie, 1 um across (NBL.a), its long side along the row."""
    cell = d.pcell(kind, w=f"{length}u", l="1u")
    y = edge - 1.0 if side > 0 else edge
    d.place(cell, x, y)
    cx = x + length / 2
    d.rect("Metal1", cx - 0.2, edge - side * 0.3, cx + 0.2, edge + side * 0.4)
    d.exit(cx, edge + side * 0.2, net)
    return length


def well(d, x0, x1, edge, side, depth):
    """An NWell over PMOS devices, from 0.5 um past the channel-side edge to depth away from it."""
    if side > 0:
        d.rect("NWell", x0, edge + 1.3, x1, edge - depth)
    else:
        d.rect("NWell", x0, edge - 1.3, x1, edge + depth)


def resistor(d, l, b, x, edge, side, ends):
    """A rhigh PCell mirrored so that its contacts face the channel; returns the two contact centres."""
    cell = d.pcell("rhigh", w="0.5u", l=f"{l}u", b=b)
    region = pya.Region(cell.begin_shapes_rec(d.layer("Metal1")))
    heads = sorted((p.bbox().center().x / 1000, p.bbox().center().y / 1000) for p in region.merged().each())
    # the PCell has its contacts at the bottom: mirror it for a channel above
    if side > 0:
        d.place(cell, x, edge, mirror_y=True)
        points = [(x + hx, edge - hy) for hx, hy in heads]
    else:
        d.place(cell, x, edge)
        points = [(x + hx, edge + hy) for hx, hy in heads]
    for (px, py), net in zip(points, ends):
        if net:
            d.exit(px, py, net)
    return points, cell.dbbox().width()


# CAPACITORS
def mim_unit(d, size, x, y):
    cell = d.pcell("cmim", w=f"{size}u", l=f"{size}u")
    d.place(cell, x, y)


def bottom_tab(d, x_plate, y, x_to, net, width=0.6):
    """Metal5 from the bottom plate's edge to x_to, down to Metal4 there."""
    d.rect("Metal5", x_plate, y - width / 2, x_to + PAD / 2, y + width / 2, net)
    d.via(x_to, y, "Metal4", "Metal5", net)


def top_tab(d, x_plate, y, x_to, net):
    """TopMetal1 from the top plate's edge past the bottom plate, TopVia1 onto a Metal5 strip to x_to,
    down to Metal4 there."""
    tv = x_plate + 0.6 + 0.3 + 0.31
    d.rect("TopMetal1", x_plate - 0.5, y - 0.82, tv + 0.21 + 0.42, y + 0.82, net)
    d.rect("TopVia1", tv - 0.21, y - 0.21, tv + 0.21, y + 0.21)
    d.rect("Metal5", tv - 0.31, y - 0.31, max(x_to + PAD / 2, tv + 0.31), y + 0.31, net)
    d.via(x_to, y, "Metal4", "Metal5", net)
    return tv + 0.63


# BBAMP
def bbamp(d):
    P, N = -1, +1  # PMOS row above the channel (heads down), NMOS row below (heads up)
    # nets of the PMOS row near its side, nets of the NMOS row near theirs
    order = ["VDD", "TAIL", "XN", "PB", "RT", "GN", "INN", "INP", "VDET", "VREP", "VREF", "VAMP", "O1",
             "D1", "GP", "MIDN", "MIDP", "PD", "PDB", "SETTLE", "SETTLEB", "PBN", "IB", "VSS"]
    yp = 2.0
    yn = -(len(order) - 1) * TRACK_PITCH - 2.0

    # PMOS ROW: VDD well
    tap(d, "ntap1", 0.0, yp, P, "VDD")
    Mos(d, "pmos", 0.3, 1, 3.0, yp, P).connect("VDD", "PD", "PDB")            # M1
    Mos(d, "pmos", 0.3, 1, 5.9, yp, P).connect("VDD", "SETTLE", "SETTLEB")    # M3
    Mos(d, "pmos", 0.3, 0.13, 9.4, yp, P).connect("VDD", "PDB", "PB")         # M9
    Mos(d, "pmos", 2, 4, 11.7, yp, P).connect("VDD", "PB", "PB")              # M8
    Mos(d, "pmos", 1, 0.5, 18.0, yp, P).connect("VDD", "PD", "RT")            # M10
    Mos(d, "pmos", 9, 4, 20.7, yp, P).connect("VDD", "PB", "TAIL")            # M21
    Mos(d, "pmos", 12, 4, 26.4, yp, P).connect("VDD", "PB", "VAMP")           # M27
    tap(d, "ntap1", 32.1, yp, P, "VDD")
    Mos(d, "pmos", 0.5, 20, 35.1, yp, P).connect("VDD", "PB", "GN")           # M15
    tap(d, "ntap1", 56.8, yp, P, "VDD")
    well(d, -0.5, 59.3, yp, P, 13.0)

    # input pair, halves interleaved A B B A in the TAIL well
    tap(d, "ntap1", 62.0, yp, P, "TAIL")
    for x, (gate, drain) in zip([65.0, 68.7, 72.4, 76.1], [("INN", "D1"), ("INP", "O1"), ("INP", "O1"), ("INN", "D1")]):
        Mos(d, "pmos", 5, 2, x, yp, P).connect("TAIL", gate, drain)           # M22, M23
    tap(d, "ntap1", 79.8, yp, P, "TAIL")
    well(d, 61.5, 82.3, yp, P, 5.5)

    # settle switch on INN, its own well at XN
    tap(d, "ntap1", 85.0, yp, P, "XN")
    Mos(d, "pmos", 8, 0.13, 88.6, yp, P).connect("XN", "SETTLEB", "INN")      # M19
    well(d, 84.5, 91.0, yp, P, 8.5)

    # VREF well: settle switch on INP, DC feedback elements, gate replica
    tap(d, "ntap1", 93.7, yp, P, "VREF")
    Mos(d, "pmos", 8, 0.13, 97.3, yp, P).connect("VREF", "SETTLEB", "INP")    # M20
    Mos(d, "pmos", 1, 20, 100.2, yp, P).connect("INN", "GP", "MIDN")          # M11
    Mos(d, "pmos", 1, 20, 100.2, yp + 3.0, P, jog=1.0, gate_shift=3.0).connect("INP", "GP", "MIDP")  # M13
    tap(d, "ntap1", 122.8, yp, P, "VREF")
    for x in [126.0, 139.6]:
        diode_stack(d, "pmos", 1, 8.5, 19, x, yp, P, "VREF", "GP")             # M17, 38 fingers
        for height in [14.0, 30.0]:
            cell = d.pcell("ntap1", w="1u", l="2u")
            d.place(cell, x - 1.6, yp + height)
            d.rect("Metal1", x - 1.3, yp + height + 0.8, x + 0.23, yp + height + 1.2)
    tap(d, "ntap1", 151.4, yp, P, "VREF")
    well(d, 93.2, 153.9, yp, P, 45.5)

    # NMOS ROW
    tap(d, "ptap1", 0.5, yn, N, "VSS")
    Mos(d, "nmos", 0.15, 0.13, 4.8, yn, N).connect("VSS", "PD", "PDB")        # M2
    Mos(d, "nmos", 0.15, 0.13, 7.6, yn, N).connect("VSS", "SETTLE", "SETTLEB")  # M4
    Mos(d, "nmos", 0.3, 0.13, 10.6, yn, N).connect("VSS", "PD", "IB")         # M6
    Mos(d, "nmos", 0.3, 0.13, 13.6, yn, N).connect("PBN", "PDB", "PB")        # M30
    Mos(d, "nmos", 0.3, 0.13, 16.6, yn, N).connect("VSS", "PD", "O1")         # M28
    Mos(d, "nmos", 0.3, 0.13, 19.6, yn, N).connect("VSS", "PD", "VAMP")       # M29
    tap(d, "ptap1", 22.0, yn, N, "VSS")
    Mos(d, "nmos", 2, 4, 25.0, yn, N).connect("VSS", "IB", "IB")              # M5
    Mos(d, "nmos", 2, 4, 30.9, yn, N).connect("VSS", "IB", "PBN")             # M7
    Mos(d, "nmos", 0.5, 20, 36.1, yn, N).connect("VSS", "IB", "GP")           # M18
    tap(d, "ptap1", 58.0, yn, N, "VSS")
    # load mirror, halves interleaved A B B A; placed where no deeper drop of the PMOS row comes down
    for x, (gate, drain) in zip([61.85, 71.55, 81.25, 90.95], [("D1", "D1"), ("D1", "O1"), ("D1", "O1"), ("D1", "D1")]):
        Mos(d, "nmos", 2, 8, x, yn, N).connect("VSS", gate, drain)            # M24, M25
    # a substrate tie along the mirror's far side, joined to the tie at its left on Metal1: the mirror's
    # middle is over 20 um from the row's ties (LU.b)
    d.place(d.pcell("ptap1", w="41.6u", l="1u"), 58.0, yn - 4.0)
    d.rect("Metal1", 58.8, yn - 3.5, 59.2, yn - 0.5)
    tap(d, "ptap1", 100.9, yn, N, "VSS")
    Mos(d, "nmos", 10.7, 8, 103.6, yn, N, ng=2).connect("VSS", "O1", "VAMP")  # M26
    tap(d, "ptap1", 121.3, yn, N, "VSS")
    Mos(d, "nmos", 0.3, 100, 124.6, yn, N).connect("MIDN", "GN", "VAMP")      # M12
    Mos(d, "nmos", 0.3, 100, 124.6, yn - 2.3, N, jog=1.0, gate_shift=5.0).connect("MIDP", "GN", "VREF")  # M14
    tap(d, "ptap1", 227.2, yn, N, "VSS")
    # the fingers' middles are 22 um from the ties at their ends: a substrate tie under every tenth finger
    # (LU.b, 20 um), on Metal2 to the VSS rail at the left
    lowest = diode_stack(d, "nmos", 0.3, 42.5, 38, 231.0, yn, N, "VREF", "GN",
                         ties=(9, 19, 29), rail=229.9)                           # M16, 38 fingers
    for height in [15.0, 30.0, 45.0]:
        for x in [229.4, 282.5]:
            cell = d.pcell("ptap1", w="1u", l="2u")
            d.place(cell, x, yn - height - 2.0)
    d.rect("Metal1", 229.7, min(yn - 47.0, lowest - 0.3), 230.1, yn + 0.4)
    d.rect("Metal1", 282.8, yn - 47.0, 283.2, yn + 0.4)
    d.exit(229.9, yn + 0.2, "VSS")
    d.exit(283.0, yn + 0.2, "VSS")

    # under M12 and M14: a substrate tie along them (their middles are over 20 um from the row's ties,
    # LU.b), then the settle resistor and the divider, eight rhigh bars in series at their contacts
    tap(d, "ptap1", 126.0, yn - 3.6, N, "VSS", length=74.0)
    low = yn - 6.5
    resistor(d, 49.66, 67, 127.0, low, N, ["XN", "VAMP"])                    # R9
    ends = []
    for index in range(8):
        points, _ = resistor(d, 29, 1, 176.0 + index * 2.6, low, N, [None, None])
        ends.append(points)
    for left, right in zip(ends, ends[1:]):
        (ax, ay), (bx, by) = left[1], right[0]
        d.rect("Metal1", ax, ay - 0.13, bx, by + 0.13)
    d.exit(*ends[0][0], "RT")
    d.exit(ends[4][1][0] + 1.3, ends[4][1][1] + 0.6, "VREF")
    d.rect("Metal1", ends[4][1][0], ends[4][1][1] - 0.13, ends[4][1][0] + 1.5, ends[4][1][1] + 0.8)
    d.exit(*ends[7][1], "VSS")
    tap(d, "ptap1", 200.5, low, N, "VSS")

    # CAPACITOR ARRAY: C2-C13 common-centroid in a ring of dummies; both plates of a dummy on VSS
    grid = ["d A B A B", "B a d b A", "A B A B d"]
    nets = {"A": ("INN", "VDET"), "a": ("INN", "VAMP"), "B": ("INP", "VREP"), "b": ("INP", "VREF"),
            "d": ("VSS", "VSS"), "D": ("VSS", "VSS")}
    rows = ["D" * 7] + ["D" + "".join(row.split()) + "D" for row in reversed(grid)] + ["D" * 7]
    unit, px, py, ax, ay = 16.3, 23.0, 18.3, 156.0, yp + 3.5
    columns = [[row[c] for row in rows] for c in range(7)]
    for c, column in enumerate(columns):
        right = ax + c * px + unit
        wanted = ["VSS"] + sorted({net for kind in column for net in nets[kind]} - {"VSS"})
        trunk = {net: right + 1.7 + k * 0.7 for k, net in enumerate(wanted)}
        top_y = ay
        for r, kind in enumerate(column):
            y = ay + r * py
            mim_unit(d, unit, ax + c * px, y)
            top, bottom = nets[kind]
            bottom_tab(d, right + 0.5, y + 4.0, trunk[bottom], bottom)
            top_tab(d, right, y + 12.0, trunk[top], top)
            top_y = y + 12.0
        for net, x in trunk.items():
            d.rect("Metal4", x - WIRE / 2, ay - 2.0, x + WIRE / 2, top_y + 0.2, net)
            d.exit_down(x, ay - 2.0, net, "Metal4")

    # VREF DECOUPLING C1, MILLER C16, over the VDD well; their plates leave between the PMOS row's exits
    cap_down(d, 4.0, yp + 16.0, 25.8, "VREF", 13.0, "VSS", 21.9)              # C1
    cap_down(d, 34.0, yp + 16.0, 25.8, "O1", 40.0, "VAMP", 50.0)             # C16

    track, span = d.channel(order, 0.0)
    # the ports, and the inner nets that benches probe (inputs of the OTA, its first stage)
    for net in ["VDD", "VSS", "PD", "SETTLE", "VDET", "VREP", "VAMP", "VREF", "IB", "INN", "INP", "O1", "D1"]:
        d.label(net, "Metal2", span[net][0], track[net])


def cap_down(d, x, y, size, top_net, top_x, bottom_net=None, bottom_x=None):
    """A cap_cmim whose plates leave downwards: the top plate through a TopMetal1 tab, TopVia1 and a
    Metal5 island below the bottom plate, the bottom plate through a Metal5 tab."""
    mim_unit(d, size, x, y)
    tv = y - 1.2
    d.rect("TopMetal1", top_x - 0.82, y + min(2.0, size / 2), top_x + 0.82, tv - 0.63, top_net)
    d.rect("TopVia1", top_x - 0.21, tv - 0.21, top_x + 0.21, tv + 0.21)
    d.rect("Metal5", top_x - 0.31, tv + 0.31, top_x + 0.31, y - 2.4, top_net)
    d.exit_down(top_x, y - 2.2, top_net, "Metal5")
    if bottom_net:
        d.rect("Metal5", bottom_x - 0.3, y - 0.3, bottom_x + 0.3, y - 2.4, bottom_net)
        d.exit_down(bottom_x, y - 2.2, bottom_net, "Metal5")


def side_tab(d, edge, y, x_to, net, direction):
    """TopMetal1 from a row of top plates past the bottom plates' edge (direction +1 right, -1 left),
    TopVia1 onto a Metal5 strip to x_to, down to Metal4 there."""
    tv = edge + direction * 1.21
    d.rect("TopMetal1", edge - direction * 0.5, y - 0.82, tv + direction * 0.63, y + 0.82, net)
    d.rect("TopVia1", tv - 0.21, y - 0.21, tv + 0.21, y + 0.21)
    d.rect("Metal5", tv - direction * 0.31, y - 0.31, x_to + direction * PAD / 2, y + 0.31, net)
    d.via(x_to, y, "Metal4", "Metal5", net)


# ENVDET
def envdet(d):
    P, N = -1, +1
    order = ["VDD", "PD", "CM", "VDDS", "CLAMP", "CZ", "VDET", "VREP", "D", "DR", "RFIN", "IB", "CS", "VSS"]
    yp = 2.0
    yn = -(len(order) - 1) * TRACK_PITCH - 2.0

    # PMOS ROW: the load switch in a VDD well at the left; the clamp mirror, the clamp and its dummy in
    # a second VDD well straight above the clamp amplifier's pair, where the pole capacitors leave room:
    # the mirror's diode CM starves while the clamp conducts, so its wire is kept short
    tap(d, "ntap1", 0.0, yp, P, "VDD")
    Mos(d, "pmos", 4, 0.5, 3.6, yp, P).connect("VDD", "PD", "VDDS")          # Msw
    tap(d, "ntap1", 6.6, yp, P, "VDD")
    well(d, -0.5, 9.1, yp, P, 5.0)
    tap(d, "ntap1", 65.0, yp, P, "VDD")
    # the mirror gates drop onto Mca's drain drops at the CM track, via on via
    # the mirror's gate exits sit exactly over Mca's drain exits, so that their Via2s coincide on CM
    Mos(d, "pmos", 0.5, 1, 67.95, yp, P).connect("VDDS", "CM", "CM")         # Mcm
    Mos(d, "pmos", 0.5, 1, 70.71, yp, P).connect("VDDS", "CM", "CLAMP")      # Mco
    for x in [84.0, 86.5, 89.0, 91.5]:
        Mos(d, "pmos", 2, 0.2, x, yp, P).connect("VDDS", "CLAMP", "D")       # Mcl, four fingers
    for x in [94.0, 96.5, 99.0, 101.5]:
        Mos(d, "pmos", 2, 0.2, x, yp, P).connect("VDDS", "VDDS", "DR")       # Mclr
    tap(d, "ntap1", 103.9, yp, P, "VDD")
    well(d, 64.5, 106.4, yp, P, 5.0)
    # lead capacitor Cz, top plate on CLAMP, beside Cvg
    cap_down(d, 55.0, yp + 8.0, 6.0, "CLAMP", 56.5, "CZ", 59.5)               # Cz

    # POLE CAPACITORS: 20 um units, bottom plates on VDD; rows of top plates D DR DR D above a row
    # VDET VREP VREP VDET whose plates leave downwards
    unit, px, py, ax = 20.0, 21.8, 21.8, 70.5
    dr_x = 63.5  # the DR trunk, clear of the clamp amplifier's fingers
    y0 = yp + 3.0
    for c, net in zip(range(2, 6), ["VDET", "VREP", "VREP", "VDET"]):
        cap_down(d, ax + c * px, y0, unit, net, ax + c * px + unit / 2)
    d.rect("Metal5", ax + 2 * px - 0.6, y0 - 0.6, ax + 5 * px + unit + 0.6, y0 + unit + 0.6, "VDD")
    left, right = ax, ax + 7 * px + unit
    for r, net in zip(range(1, 5), ["D", "DR", "DR", "D"]):
        y = y0 + r * py
        for c in range(8):
            mim_unit(d, unit, ax + c * px, y)
        d.rect("Metal5", left - 0.6, y - 0.6, right + 0.6, y + unit + 0.6, "VDD")
        d.rect("TopMetal1", left - 0.04, y - 0.04, right + 0.04, y + unit + 0.04, net)
        if net == "D":
            side_tab(d, right, y + unit / 2, right + 2.0, net, +1)
        else:
            side_tab(d, left, y + unit / 2, dr_x, net, -1)
    middle = ax + 4 * px - (px - unit) / 2
    d.rect("Metal5", middle - 0.5, y0, middle + 0.5, y0 + 4 * py + unit, "VDD")
    d.rect("Metal5", middle - 0.3, y0 - 0.3, middle + 0.3, y0 - 2.4, "VDD")
    d.exit_down(middle, y0 - 2.2, "VDD", "Metal5")
    for x, net, rows in [(right + 2.0, "D", [1, 4]), (dr_x, "DR", [2, 3])]:
        top = y0 + max(rows) * py + unit / 2
        d.rect("Metal4", x - WIRE / 2, y0 - 2.0, x + WIRE / 2, top + 0.2, net)
        d.exit_down(x, y0 - 2.0, net, "Metal4")

    # gate decoupling over the PMOS corner
    cap_down(d, 0.0, yp + 8.0, 52.0, "IB", 20.0, "VSS", 40.0)                 # Cvg

    # NMOS ROW: detector and replica, one finger each, A B B A seven times between two dummies a side.
    # The RF gate node GD stays out of the channel: a short Metal2 bus over the fingers joins the
    # detector gates, the coupling capacitor Cc and the gate resistor beside them.
    pattern = "dd" + "ABBA" * 7 + "dd"
    nets = {"A": ("GD", "D"), "B": ("IB", "DR"), "d": ("VSS", "VSS")}
    x0, pitch = 4.0, 1.3
    top = yn - 2.5  # Activ top of the fingers
    gd = top + 1.6  # the gate bus
    cell = d.pcell("nmos", w="0.5u", l="0.25u", ng=1)
    bus = {"D": top - 1.3, "DR": top - 2.0}
    strap = top - 3.4
    for k, kind in enumerate(pattern):
        x = x0 + k * pitch
        d.place(cell, x, top - 0.5)
        gate, drain = nets[kind]
        gx = x + 0.465
        d.rect("GatPoly", gx - 0.125, top + 0.18, gx + 0.125, top + 0.85)
        d.rect("GatPoly", gx - 0.18, top + 0.67, gx + 0.18, top + 1.03)
        d.rect("Cont", gx - 0.08, top + 0.77, gx + 0.08, top + 0.93)
        d.rect("Metal1", gx - 0.16, top + 0.69, gx + 0.16, top + 1.01)
        if gate == "GD":
            d.rect("Metal1", gx - 0.13, top + 0.85, gx + 0.13, gd + 0.15)
            d.rect("Via1", gx - 0.095, gd - 0.095, gx + 0.095, gd + 0.095)
        else:
            d.risers.append((gx, top + 0.85, gate))
        d.rect("Metal1", x + 0.07, top - 0.4, x + 0.23, strap)                        # source to the tie
        if drain == "VSS":
            d.rect("Metal1", x + 0.70, top - 0.4, x + 0.86, strap)
        else:
            d.rect("Metal1", x + 0.70, top - 0.4, x + 0.86, bus[drain] - 0.18)
            d.rect("Metal1", x + 0.65, bus[drain] - 0.18, x + 0.91, bus[drain] + 0.18)
            d.rect("Via1", x + 0.685, bus[drain] - 0.095, x + 0.875, bus[drain] + 0.095)
    end = x0 + len(pattern) * pitch
    length = round(end - x0 + 0.5, 1)
    d.place(d.pcell("ptap1", w=f"{length}u", l="1u"), x0 - 0.5, strap - 0.5)
    d.rect("Metal1", end - 0.5, strap - 0.2, end + 2.6, strap + 0.2)
    d.exit(end + 2.4, strap, "VSS")
    for offset, net in [(1.0, "D"), (1.7, "DR")]:
        d.rect("Metal2", x0 + 0.5, bus[net] - 0.15, end + offset + 0.2, bus[net] + 0.15, net)
        d.exit(end + offset, bus[net], net, bottom="Metal2")
    last_a = x0 + pattern.rindex("A") * pitch + 0.465

    # RF coupling Cc, its bottom plate straight onto the gate bus, RFIN up to its track
    cc = gd - 10.4
    mim_unit(d, 8.0, -10.0, cc)
    tv = cc + 8.0 + 1.2
    d.rect("TopMetal1", -8.0 - 0.82, cc + 4.0, -8.0 + 0.82, tv + 0.63, "RFIN")
    d.rect("TopVia1", -8.0 - 0.21, tv - 0.21, -8.0 + 0.21, tv + 0.21)
    d.rect("Metal5", -8.0 - 0.31, tv - 0.31, -8.0 + 0.31, gd + 0.2, "RFIN")
    d.exit_down(-8.0, gd, "RFIN", "Metal5")
    d.rect("Metal5", -3.5 - 0.3, cc + 7.7, -3.5 + 0.3, gd + 0.2, "GD")
    d.via(-3.5, gd, "Metal2", "Metal5", "GD")
    d.rect("Metal2", -3.7, gd - 0.15, last_a + 0.2, gd + 0.15, "GD")
    # gate resistor: its near end on the bus, its far end (IB) beside it up to the channel
    points, _ = resistor(d, 17, 0, 1.0, gd - 0.9, N, [None, None])
    (nx, ny), (fx, fy) = points
    d.rect("Metal1", nx - 0.13, ny, nx + 0.13, gd + 0.15)
    d.rect("Via1", nx - 0.095, gd - 0.095, nx + 0.095, gd + 0.095)
    d.rect("Metal1", fx - 0.23, fy - 0.13, fx + 1.2, fy + 0.13)
    d.exit(fx + 1.0, fy, "IB")

    Mos(d, "nmos", 0.5, 0.25, 49.6, yn, N).connect("VSS", "IB", "IB")        # Mb
    Mos(d, "nmos", 0.3, 0.13, 52.6, yn, N).connect("VSS", "PD", "IB")        # Mpd
    Mos(d, "nmos", 0.5, 0.25, 55.6, yn, N).connect("VSS", "IB", "CS")        # Mct
    tap(d, "ptap1", 58.0, yn, N, "VSS")
    Mos(d, "nmos", 0.5, 1, 61.2, yn, N).connect("CS", "DR", "CLAMP")         # Mcb
    Mos(d, "nmos", 6, 1, 64.5, yn, N, ng=12).connect("CS", "D", "CM")        # Mca
    tap(d, "ptap1", 93.5, yn, N, "VSS")
    resistor(d, 17, 13, 104.6, yn, N, ["CZ", "D"])                             # Rz, 14 bars in one PCell
    tap(d, "ptap1", 117.6, yn, N, "VSS")

    # LOADS: 17 um rhigh bars in series, RL A and RLr B as A B B A twice, R2 C and R2r D as C D D C
    # four times; neighbours join on Metal1, others on Metal2 over the bars between them
    bars = "ABBA" * 2 + "CDDC" * 4
    ends = {"A": ("VDDS", "D"), "B": ("VDDS", "DR"), "C": ("D", "VDET"), "D": ("DR", "VREP")}
    contacts = []
    for k in range(len(bars)):
        points, _ = resistor(d, 17, 0, 121.0 + k * 1.4, yn, N, [None, None])
        contacts.append(points)
    for kind, (first, last) in ends.items():
        chain = [k for k, one in enumerate(bars) if one == kind]
        for n, (i, j) in enumerate(zip(chain, chain[1:])):
            side = 1 if n % 2 == 0 else 0
            (ax_, ay_), (bx_, by_) = contacts[i][side], contacts[j][side]
            if j - i == 1:
                d.rect("Metal1", ax_ - 0.23, ay_ - 0.13, bx_ + 0.23, by_ + 0.13)
            else:
                d.rect("Metal2", ax_ - 0.2, ay_ - 0.15, bx_ + 0.2, by_ + 0.15, kind + "jumper")
                for px_, py_ in [(ax_, ay_), (bx_, by_)]:
                    d.rect("Via1", px_ - 0.095, py_ - 0.095, px_ + 0.095, py_ + 0.095)
        d.exit(*contacts[chain[0]][0], first)
        d.exit(*contacts[chain[-1]][0], last)
    tap(d, "ptap1", 159.0, yn, N, "VSS")

    track, span = d.channel(order, 0.0)
    for net in ["VDD", "VSS", "PD", "RFIN", "VDET", "VREP", "IB"]:
        d.label(net, "Metal2", span[net][0], track[net])


BLOCKS = {"bbamp": bbamp, "envdet": envdet}

# block and gds come from klayout's -rd options
drawing = Drawing(block)
BLOCKS[block](drawing)
problems = drawing.check_shorts()
for line in problems[:40]:
    print("short:", line)
far = drawing.check_ties()
for line in far[:40]:
    print("latch-up:", line)
drawing.layout.write(gds)
print(f"{block}: {len(problems)} routing conflicts, {len(far)} parts of N+Activ beyond the tie reach;"
      f" written to {gds}")
if problems or far:
    raise SystemExit(1)
