"""Drytwin's drawn core, placed and wired by coordinates with klayout.db and IHP's PCells."""

import os
import sys

PDK_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
PIN_DATATYPE = 2

# cut and wire sizes, um
VIA = 0.19
CONTACT = 0.16
WIRE = 0.22         # vertical M1 and M3 wires, so a via in them has 0.015 either side
STRAP = 0.30        # horizontal M2 straps and tracks
PAD = 0.29          # via with 0.05 on every side
TRACK_PITCH = 0.55
DEVICE_GAP = 0.6    # active to active along a row

layout = db.Layout()
layout.dbu = 0.001


def layer(name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def centred(cell, name, x, y, width, height):
    box(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# helpers

def via_stack(cell, x, y, bottom, top, width=PAD, height=PAD, wide=False):
    """Vias from metal `bottom` up to metal `top` at one point, with a pad on every metal between.

    A pad between two vias alone must still meet the minimum area, so it is stretched to 0.5 um,
    across (wide) where a stack has neighbours above and below.
    """
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        between = low < index < high
        stretched = (max(width, 0.5), height) if wide else (width, max(height, 0.5))
        centred(cell, METALS[index], x, y, *(stretched if between else (width, height)))
    for index in range(low, high):
        centred(cell, "via%d" % (index + 1), x, y, VIA, VIA)


def wire(cell, metal, points, width, vias=(), wide=False):
    """Manhattan path on one metal, and a via stack from that metal to each (x, y, other metal)."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 == x1:
            box(cell, metal, x0 - width / 2, min(y0, y1) - width / 2, x0 + width / 2, max(y0, y1) + width / 2)
        else:
            box(cell, metal, min(x0, x1) - width / 2, y0 - width / 2, max(x0, x1) + width / 2, y0 + width / 2)
    for x, y, other in vias:
        ends = sorted([metal, other], key=METALS.index)
        via_stack(cell, x, y, ends[0], ends[1], width=max(PAD, width), height=max(PAD, width), wide=wide)


def label(cell, metal, net, x, y, width=PAD, height=PAD):
    number, _ = LAYERS[metal]
    centred(cell, metal, x, y, width, height)
    pin = layout.layer(number, PIN_DATATYPE)
    cell.shapes(pin).insert(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
    cell.shapes(pin).insert(db.DText(net, db.DTrans(x, y)))


def pcell(cell, name, x, y, mirror=False, flip=False, **params):
    """One PCell of the kit, its local origin at (x, y), mirrored in x and/or flipped in y."""
    variant = layout.create_cell(name, "SG13_dev", params)
    if variant is None:
        raise RuntimeError("the kit has no PCell %s" % name)
    rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirror, flip)]
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(rotation, db.DVector(x, y))))
    return variant


class Mos:
    """A MOS PCell and where its columns, gates and edges landed."""

    def __init__(self, cell, kind, w, l, ng, x, y, mirror=False, flip=False):
        self.cell, self.l = cell, l
        variant = pcell(cell, kind, x, y, mirror, flip, w="%gu" % w, l="%gu" % l, ng=ng)
        pitch = l + 0.38
        # the columns below follow the kit's PCell; stop if a new kit moves them
        active = variant.dbbox_per_layer(layer("activ"))
        if abs(active.width() - (0.3 + ng * pitch)) > 1e-3 or abs(active.height() - w / ng) > 1e-3:
            raise RuntimeError("%s w=%g l=%g ng=%g is not drawn as expected: %s" % (kind, w, l, ng, active))
        side = -1 if mirror else 1
        self.columns = [x + side * (0.15 + index * pitch) for index in range(ng + 1)]
        self.gates = [x + side * (0.34 + l / 2 + index * pitch) for index in range(ng)]
        height = w / ng
        # rail edge is the source side, gate edge the side of the gate strap
        self.rail_edge, self.gate_edge = (y, y - height) if flip else (y, y + height)
        self.out = 1 if self.gate_edge > self.rail_edge else -1
        self.height = height

    def level(self, distance):
        return self.rail_edge + self.out * distance

    def to_rail(self, columns, rail_y):
        for index in columns:
            x = self.columns[index]
            box(self.cell, "metal1", x - 0.08, self.rail_edge, x + 0.08, rail_y)

    def strap(self, columns, distance=None):
        """M2 strap over some columns, a via on each; returns its y."""
        y = self.level(self.height / 2 if distance is None else distance)
        xs = [self.columns[index] for index in columns]
        for x in xs:
            centred(self.cell, "metal1", x, y, 0.21, PAD)
            centred(self.cell, "via1", x, y, VIA, VIA)
        if len(xs) == 1:
            centred(self.cell, "metal2", xs[0], y, PAD, 0.5)
        else:
            box(self.cell, "metal2", min(xs) - PAD / 2, y - STRAP / 2, max(xs) + PAD / 2, y + STRAP / 2)
        return y

    def gate_strap(self):
        """Poly bar and M1 strap beyond the gate edge, a contact on each gate; returns its y."""
        # 0.22 um out, the strap clears the drain and source metal (M1.b) and its
        # contacts stay 0.29 um from active (Cnt.e)
        near, far = self.gate_edge + self.out * 0.22, self.gate_edge + self.out * 0.52
        half = max(self.l / 2, 0.15)
        for x in self.gates:
            box(self.cell, "gatpoly", x - self.l / 2, self.gate_edge, x + self.l / 2, far)
            centred(self.cell, "cont", x, (near + far) / 2, CONTACT, CONTACT)
        left, right = min(self.gates), max(self.gates)
        box(self.cell, "gatpoly", left - half, near, right + half, far)
        extra = max(0.0, 0.4 - (right - left + 0.3)) / 2
        box(self.cell, "metal1", left - 0.15 - extra, near, right + 0.15 + extra, far)
        return (near + far) / 2


class Router:
    """Horizontal M2 tracks, one a net, reached by M3 drops from straps and M1 legs from gate straps.

    A twisted pair swaps tracks at the axis (one net over on M4, the other on M5), so that each
    net of the pair sees the same neighbours as its mirror image.
    """

    TWIST = 0.6

    def __init__(self, cell, tracks, twisted=()):
        self.cell, self.tracks, self.twisted = cell, dict(tracks), list(twisted)
        for first, second in self.twisted:
            self.tracks[first], self.tracks[second] = (tracks[first], tracks[second]), (tracks[second], tracks[first])
        self.spans = {}
        self.runs = []

    def track(self, net, x):
        y = self.tracks[net]
        return y if not isinstance(y, tuple) else y[0] if x < 0 else y[1]

    def part(self, net, x):
        return (net, -1 if x < 0 else 1) if isinstance(self.tracks[net], tuple) else (net, 0)

    def touch(self, net, x):
        key = self.part(net, x)
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))

    def drop(self, net, x, y, metal="metal3"):
        """Vertical wire from (x, y) to the net's track: M3 from a strap, M1 from a gate strap."""
        track = self.track(net, x)
        vias = [(x, track, "metal2")] + ([(x, y, "metal2")] if metal == "metal3" else [])
        wire(self.cell, metal, [(x, y), (x, track)], WIRE, vias=vias)
        self.touch(net, x)
        self.runs.append((metal, net, x, min(y, track), max(y, track)))

    def finish(self):
        for pair in self.twisted:
            for net, metal in zip(pair, ("metal4", "metal5")):
                left, right = self.tracks[net]
                self.touch(net, -self.TWIST)
                self.touch(net, self.TWIST)
                points = [(-self.TWIST, left), (0, left), (0, right), (self.TWIST, right)]
                wire(self.cell, metal, points, WIRE, vias=[(-self.TWIST, left, "metal2"), (self.TWIST, right, "metal2")],
                     wide=True)
                self.runs += [("metal3", net, -self.TWIST, left, left), ("metal3", net, self.TWIST, right, right)]
        segments = []
        for (net, side), (low, high) in self.spans.items():
            y = self.track(net, side)
            reach = max(0.2, 0.3 - (high - low) / 2)  # minimum area on a track of one drop
            box(self.cell, "metal2", low - reach, y - STRAP / 2, high + reach, y + STRAP / 2)
            segments.append((y, low - reach, high + reach, net))
        clashes = []
        for index, (metal, net, x, low, high) in enumerate(self.runs):
            for other in self.runs[index + 1:]:
                if other[0] == metal and other[1] != net and abs(other[2] - x) < WIRE + 0.25 \
                        and other[3] < high + 0.5 and low < other[4] + 0.5:
                    clashes.append(((metal, net, x), other[:3]))
        for net, side in self.spans:
            xs = sorted({round(run[2], 3) for run in self.runs if run[1] == net and run[0] == "metal3"
                         and self.track(net, run[2]) == self.track(net, side)})
            clashes += [(net, a, b) for a, b in zip(xs, xs[1:]) if b - a < PAD + 0.22]
        segments.sort()
        for index, first in enumerate(segments):
            for second in segments[index + 1:]:
                if abs(first[0] - second[0]) < STRAP + 0.21 and first[3] != second[3] \
                        and second[1] < first[2] + 0.21 and first[1] < second[2] + 0.21:
                    clashes.append((first[3], second[3]))
        if clashes:
            raise RuntimeError("wires too close: %s" % clashes)


# comparator

SWAP = {"p": "n", "n": "p"}


def side_net(net, side):
    """Net names of the right half (N side); the left half swaps p and n."""
    if side > 0 or net[-1] not in SWAP:
        return net
    return net[:-1] + SWAP[net[-1]]


def draw_comparator():
    cell = layout.create_cell("drytwin_cmp")

    # rows, y in um
    nmos_top = -0.75          # flipped latch row hangs below the vss rail
    input_bottom = 0.75       # input pair and tail stand above it
    track_top = -3.8
    nets = ["ckb", "latp", "latn", "dp", "dn", "setp", "setn", "outp", "outn", "srp", "srn", "clk", "ck"]
    rows = ["ckb", "clk", "outp", ("srp", "srn"), "outn", ("dp", "dn"), "latp", ("setp", "setn"), "latn", "ck"]
    tracks = {}
    for index, row in enumerate(rows):
        for net in (row if isinstance(row, tuple) else (row,)):
            tracks[net] = track_top - index * TRACK_PITCH
    assert set(tracks) == set(nets)
    pmos_gate_top = tracks["ck"] - 0.5
    pmos_bottom = pmos_gate_top - 0.52 - 2.0
    router = Router(cell, tracks, twisted=[("latp", "latn"), ("outp", "outn")])

    # input pair and tail
    tail = Mos(cell, "nmos", 2, 0.13, 1, -0.405, input_bottom)
    tail.to_rail([0], 0.3)
    tail_y = tail.strap([1], 0.35)
    gate_y = tail.gate_strap()
    via_stack(cell, 0, gate_y, "metal1", "metal3")

    inputs = {}
    for side in (-1, 1):
        pair = Mos(cell, "nmos", 10, 0.5, 4, side * 1.0, input_bottom, mirror=side < 0)
        pair.strap([0, 2, 4], 0.35)
        drain_y = pair.strap([1, 3], pair.height - 0.45)
        inputs[side] = (pair, drain_y, pair.gate_strap())
    box(cell, "metal2", -4.67 - PAD / 2, tail_y - STRAP / 2, 4.67 + PAD / 2, tail_y + STRAP / 2)

    # latch row, flipped under the vss rail; x of each device's inner edge
    right_edge = {}
    ck_n = Mos(cell, "nmos", 4, 0.13, 2, -0.66, nmos_top, flip=True)
    ck_n.to_rail([0, 2], -0.3)
    ck_drain_y = ck_n.strap([1])
    router.drop("ckb", ck_n.gates[0], ck_n.gate_strap(), "metal1")

    for side in (-1, 1):
        def net(name):
            return side_net(name, side)

        x = 0.66 + DEVICE_GAP
        latch = Mos(cell, "nmos", 3, 0.3, 2, side * x, nmos_top, mirror=side < 0, flip=True)
        tail_side_y = latch.strap([0, 2], 0.3)
        router.drop(net("latn"), latch.columns[1], latch.strap([1], latch.height - 0.35))
        router.drop(net("latp"), latch.gates[1], latch.gate_strap(), "metal1")

        # drain of the input device, through the latch's source strap to the dn track
        pair, drain_y, _ = inputs[side]
        x_dn = latch.columns[2]
        wire(cell, "metal3", [(x_dn, drain_y), (x_dn, tail_side_y)], WIRE,
             vias=[(x_dn, drain_y, "metal2"), (x_dn, tail_side_y, "metal2")])
        router.runs.append(("metal3", net("dn"), x_dn, tail_side_y, drain_y))
        router.drop(net("dn"), x_dn, tail_side_y)

        # clear of the PMOS latch's drops above
        x += 1.66 + 2.03
        buffer = Mos(cell, "nmos", 0.5, 0.13, 1, side * x, nmos_top, mirror=side < 0, flip=True)
        buffer.to_rail([0], -0.3)
        router.drop(net("setn"), buffer.columns[1], buffer.strap([1]))
        router.drop(net("latn"), buffer.gates[0], buffer.gate_strap(), "metal1")

        for gate_net in ("setn", "outn"):
            x += 0.81 + DEVICE_GAP
            nor = Mos(cell, "nmos", 1, 0.13, 1, side * x, nmos_top, mirror=side < 0, flip=True)
            nor.to_rail([0], -0.3)
            router.drop(net("outp"), nor.columns[1], nor.strap([1]))
            router.drop(net(gate_net), nor.gates[0], nor.gate_strap(), "metal1")
        right_edge[("n", side)] = x + 0.81

    # clock inverter at the left end of the latch row
    x = right_edge[("n", -1)] + DEVICE_GAP
    ckb_n = Mos(cell, "nmos", 1, 0.13, 1, -x, nmos_top, mirror=True, flip=True)
    ckb_n.to_rail([0], -0.3)
    router.drop("ckb", ckb_n.columns[1], ckb_n.strap([1]))
    router.drop("clk", ckb_n.gates[0], ckb_n.gate_strap(), "metal1")
    nmos_left = -(x + 0.81)

    # PMOS row, sources down to the vdda rail
    vdda_y = pmos_bottom - 1.05
    ck_p = Mos(cell, "pmos", 8, 0.13, 4, -1.17, pmos_bottom)
    ck_p.to_rail([0, 2, 4], vdda_y)
    ck_p_y = ck_p.strap([1, 3])
    router.drop("ckb", ck_p.gates[1], ck_p.gate_strap(), "metal1")

    for side in (-1, 1):
        def net(name):
            return side_net(name, side)

        # the reset device's drain right under the input pair's drain wire
        x = 2.11
        for kind, drain, gate in (("reset", "dn", "ck"), ("latch", "latn", "latp"), ("reset", "latn", "ck"),
                                  ("buffer", "setn", "latn"), ("stack", "srn", "setn")):
            w, l, ng = {"reset": (1, 0.13, 1), "latch": (3, 0.3, 2), "buffer": (1, 0.13, 1), "stack": (2, 0.13, 1)}[kind]
            device = Mos(cell, "pmos", w, l, ng, side * x, pmos_bottom, mirror=side < 0)
            device.to_rail([0, 2] if ng == 2 else [0], vdda_y)
            router.drop(net(drain), device.columns[1], device.strap([1]))
            router.drop(net(gate), device.gates[-1], device.gate_strap(), "metal1")
            x += (0.81 if ng == 1 else 1.66) + DEVICE_GAP
        upper = Mos(cell, "pmos", 2, 0.13, 1, side * x, pmos_bottom, mirror=side < 0)
        router.drop(net("srn"), upper.columns[0], upper.strap([0], 0.5))
        router.drop(net("outp"), upper.columns[1], upper.strap([1], 1.3))
        router.drop(net("outn"), upper.gates[0], upper.gate_strap(), "metal1")
        right_edge[("p", side)] = x + 0.81

    x = right_edge[("p", -1)] + DEVICE_GAP
    ckb_p = Mos(cell, "pmos", 2, 0.13, 1, -x, pmos_bottom, mirror=True)
    ckb_p.to_rail([0], vdda_y)
    router.drop("ckb", ckb_p.columns[1], ckb_p.strap([1]))
    router.drop("clk", ckb_p.gates[0], ckb_p.gate_strap(), "metal1")
    left = min(nmos_left, -(x + 0.81)) - 0.5
    right = max(right_edge[("n", 1)], right_edge[("p", 1)]) + 0.5

    # ck runs down the axis: tail gate, NMOS driver, track, PMOS driver
    wire(cell, "metal3", [(0, gate_y), (0, ck_p_y)], WIRE,
         vias=[(0, ck_drain_y, "metal2"), (0, ck_p_y, "metal2")])
    router.touch("ck", 0)
    router.runs.append(("metal3", "ck", 0, ck_p_y, gate_y))
    router.finish()
    via_stack(cell, 0, tracks["ck"], "metal2", "metal3")

    # vss rail and substrate taps
    pcell(cell, "ptap1", left + 0.2, -0.2, w="%gu" % round(right - left - 0.4, 2), l="0.4u")
    box(cell, "metal1", left, -0.3, right, 0.3)

    # vdda rail, well taps, one well and one pSD over the PMOS row
    # The PCells' own pSD would leave 0.24 um gaps between neighbours (pSD.b wants
    # 0.31), so one rectangle covers the row, gate straps included.
    pcell(cell, "ntap1", left + 0.3, vdda_y - 0.3, w="%gu" % round(right - left - 0.6, 2), l="0.6u")
    box(cell, "metal1", left, vdda_y - 0.35, right, vdda_y + 0.35)
    box(cell, "nwell", left - 0.2, vdda_y - 0.6, right + 0.2, pmos_gate_top + 0.4)
    box(cell, "psd", left + 0.1, pmos_bottom - 0.3, right - 0.1, pmos_gate_top + 0.1)

    # ports
    for side, name in ((-1, "inp"), (1, "inn")):
        pair, _, y = inputs[side]
        label(cell, "metal1", name, pair.gates[1], y, PAD, STRAP)
    label(cell, "metal2", "clk", ckb_n.gates[0], tracks["clk"], PAD, STRAP)
    for side, name in ((1, "outp"), (-1, "outn")):
        x = side * (right_edge[("n", 1)] - 0.4)
        label(cell, "metal2", name, x, router.track(name, x), PAD, STRAP)
    label(cell, "metal1", "vss", 0, 0, 1.0, 0.6)
    label(cell, "metal1", "vdda", 0, vdda_y, 1.0, 0.7)
    return cell


def draw_core(comparator):
    """Both comparators, mirrored about the axis of the core; boot and phase come next."""
    cell = layout.create_cell("drytwin_core")
    bbox = comparator.dbbox()
    offset = 2.0 - bbox.left
    cell.insert(db.DCellInstArray(comparator.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(-offset, 0))))
    cell.insert(db.DCellInstArray(comparator.cell_index(), db.DTrans(db.DVector(offset, 0))))
    return cell


def main():
    os.makedirs(OUT, exist_ok=True)
    comparator = draw_comparator()
    core = draw_core(comparator)
    options = db.SaveLayoutOptions()
    options.select_all_layers()
    options.clear_cells()
    options.add_cell(comparator.cell_index())
    layout.write(os.path.join(OUT, "drytwin_cmp.gds"), options)
    options = db.SaveLayoutOptions()
    options.select_all_layers()
    options.add_cell(core.cell_index())
    layout.write(os.path.join(OUT, "drytwin_core.gds"), options)
    area = comparator.dbbox().width() * comparator.dbbox().height()
    print("drytwin_cmp %.2f x %.2f um, %.0f um2" % (comparator.dbbox().width(), comparator.dbbox().height(), area))


if __name__ == "__main__":
    main()
