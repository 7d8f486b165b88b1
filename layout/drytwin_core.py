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
    "topvia1": (125, 0), "topmetal1": (126, 0),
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
            # a column shorter than 0.5 um leaves too little Metal1 (M1.d) under a narrow pad
            centred(self.cell, "metal1", x, y, *((0.21, PAD) if self.height >= 0.5 else (0.3, 0.31)))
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


class Tracks:
    """Horizontal M2 tracks, one a net, reached by M3 drops from straps and M1 legs from gate straps.

    A twisted pair swaps tracks at the axis (one net over on M4, the other on M5), so that each
    net of the pair sees the same neighbours as its mirror image. A split net's track is broken
    at the axis, each half fed on its own.
    """

    TWIST = 0.6

    def __init__(self, cell, tracks, twisted=(), split=()):
        self.cell, self.tracks, self.twisted, self.split = cell, dict(tracks), list(twisted), set(split)
        for first, second in self.twisted:
            self.tracks[first], self.tracks[second] = (tracks[first], tracks[second]), (tracks[second], tracks[first])
        self.spans = {}
        self.runs = []

    def track(self, net, x):
        y = self.tracks[net]
        return y if not isinstance(y, tuple) else y[0] if x < 0 else y[1]

    def part(self, net, x):
        split = isinstance(self.tracks[net], tuple) or net in self.split
        return (net, -1 if x < 0 else 1) if split else (net, 0)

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
    channel = Tracks(cell, tracks, twisted=[("latp", "latn"), ("outp", "outn")])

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
    channel.drop("ckb", ck_n.gates[0], ck_n.gate_strap(), "metal1")

    for side in (-1, 1):
        def net(name):
            return side_net(name, side)

        x = 0.66 + DEVICE_GAP
        latch = Mos(cell, "nmos", 3, 0.3, 2, side * x, nmos_top, mirror=side < 0, flip=True)
        tail_side_y = latch.strap([0, 2], 0.3)
        channel.drop(net("latn"), latch.columns[1], latch.strap([1], latch.height - 0.35))
        channel.drop(net("latp"), latch.gates[1], latch.gate_strap(), "metal1")

        # drain of the input device, through the latch's source strap to the dn track
        pair, drain_y, _ = inputs[side]
        x_dn = latch.columns[2]
        wire(cell, "metal3", [(x_dn, drain_y), (x_dn, tail_side_y)], WIRE,
             vias=[(x_dn, drain_y, "metal2"), (x_dn, tail_side_y, "metal2")])
        channel.runs.append(("metal3", net("dn"), x_dn, tail_side_y, drain_y))
        channel.drop(net("dn"), x_dn, tail_side_y)

        # clear of the PMOS latch's drops above
        x += 1.66 + 2.03
        buffer = Mos(cell, "nmos", 0.5, 0.13, 1, side * x, nmos_top, mirror=side < 0, flip=True)
        buffer.to_rail([0], -0.3)
        channel.drop(net("setn"), buffer.columns[1], buffer.strap([1]))
        channel.drop(net("latn"), buffer.gates[0], buffer.gate_strap(), "metal1")

        for gate_net in ("setn", "outn"):
            x += 0.81 + DEVICE_GAP
            nor = Mos(cell, "nmos", 1, 0.13, 1, side * x, nmos_top, mirror=side < 0, flip=True)
            nor.to_rail([0], -0.3)
            channel.drop(net("outp"), nor.columns[1], nor.strap([1]))
            channel.drop(net(gate_net), nor.gates[0], nor.gate_strap(), "metal1")
        right_edge[("n", side)] = x + 0.81

    # clock inverter at the left end of the latch row
    x = right_edge[("n", -1)] + DEVICE_GAP
    ckb_n = Mos(cell, "nmos", 1, 0.13, 1, -x, nmos_top, mirror=True, flip=True)
    ckb_n.to_rail([0], -0.3)
    channel.drop("ckb", ckb_n.columns[1], ckb_n.strap([1]))
    channel.drop("clk", ckb_n.gates[0], ckb_n.gate_strap(), "metal1")
    nmos_left = -(x + 0.81)

    # PMOS row, sources down to the vdda rail
    vdda_y = pmos_bottom - 1.05
    ck_p = Mos(cell, "pmos", 8, 0.13, 4, -1.17, pmos_bottom)
    ck_p.to_rail([0, 2, 4], vdda_y)
    ck_p_y = ck_p.strap([1, 3])
    channel.drop("ckb", ck_p.gates[1], ck_p.gate_strap(), "metal1")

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
            channel.drop(net(drain), device.columns[1], device.strap([1]))
            channel.drop(net(gate), device.gates[-1], device.gate_strap(), "metal1")
            x += (0.81 if ng == 1 else 1.66) + DEVICE_GAP
        upper = Mos(cell, "pmos", 2, 0.13, 1, side * x, pmos_bottom, mirror=side < 0)
        channel.drop(net("srn"), upper.columns[0], upper.strap([0], 0.5))
        channel.drop(net("outp"), upper.columns[1], upper.strap([1], 1.3))
        channel.drop(net("outn"), upper.gates[0], upper.gate_strap(), "metal1")
        right_edge[("p", side)] = x + 0.81

    x = right_edge[("p", -1)] + DEVICE_GAP
    ckb_p = Mos(cell, "pmos", 2, 0.13, 1, -x, pmos_bottom, mirror=True)
    ckb_p.to_rail([0], vdda_y)
    channel.drop("ckb", ckb_p.columns[1], ckb_p.strap([1]))
    channel.drop("clk", ckb_p.gates[0], ckb_p.gate_strap(), "metal1")
    left = min(nmos_left, -(x + 0.81)) - 0.5
    right = max(right_edge[("n", 1)], right_edge[("p", 1)]) + 0.5

    # ck runs down the axis: tail gate, NMOS driver, track, PMOS driver
    wire(cell, "metal3", [(0, gate_y), (0, ck_p_y)], WIRE,
         vias=[(0, ck_drain_y, "metal2"), (0, ck_p_y, "metal2")])
    channel.touch("ck", 0)
    channel.runs.append(("metal3", "ck", 0, ck_p_y, gate_y))
    channel.finish()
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
        label(cell, "metal2", name, x, channel.track(name, x), PAD, STRAP)
    label(cell, "metal1", "vss", 0, 0, 1.0, 0.6)
    label(cell, "metal1", "vdda", 0, vdda_y, 1.0, 0.7)
    points = {"left": left, "right": right, "vdda": vdda_y, "clk": (ckb_n.gates[0], tracks["clk"]),
              "outp": (right_edge[("n", 1)] - 0.4, channel.track("outp", right_edge[("n", 1)] - 0.4))}
    for side, name in ((-1, "inp"), (1, "inn")):
        pair, _, y = inputs[side]
        points[name] = (sorted(pair.gates), y)
    return cell, points


# blocks drawn in rows

TIE = 1.0           # slot at the start of each well for the rail's own drop
# wells of different nets with their buried layers (NBL.c, NBL.d)
WELL_GAP = 3.2


def table(text):
    """Device rows: name, type, w, l, ng, drain, gate, source, place (well net, or sub)."""
    devices = []
    for line in text.strip().splitlines():
        name, kind, w, l, ng, drain, gate, source, place = line.split()
        devices.append(dict(name=name, kind=kind, w=float(w), l=float(l), ng=int(ng),
                            drain=drain, gate=gate, source=source, place=place))
    return devices


def renamed(devices, prefix, nets):
    """Copies with the block's net names: nets maps ports, the rest get the prefix."""
    def name(net):
        return nets.get(net, net if net in ("vss", "vdda") else prefix + net)
    return [dict(device, name=prefix + device["name"], drain=name(device["drain"]), gate=name(device["gate"]),
                 source=name(device["source"]), place=name(device["place"]) if device["place"] != "sub" else "sub")
            for device in devices]


def snap(x):
    """x on the kit's 5 nm drawing grid."""
    return round(round(x / 0.005) * 0.005, 3)


def device_width(device):
    return 0.3 + device["ng"] * (device["l"] + 0.38)


class Rows:
    """A block in two rows: NMOS hanging from the vss rail, PMOS standing on the rails of their
    wells, each row with a channel of M2 tracks (Tracks) below it. The two halves are mirror
    images about x = 0, with shared devices on the axis and a tail beyond the right half. A net
    in both channels, a port or a capacitor plate gets a straight M4 link through the channels.
    """

    def __init__(self, cell, left, right, tail=(), centre=()):
        self.cell = cell
        self.groups = [(list(centre), "centre"), (list(left), "left"), (list(right), "right"), (list(tail), "tail")]

    def devices(self, kind, where=None):
        return [d for group, place in self.groups for d in group if d["kind"] == kind and where in (None, place)]

    def nets(self, kind, where=None):
        """Nets with a track in one channel, in order of first use."""
        found = []
        for device in self.devices(kind, where):
            rail = "vss" if kind == "n" else device["place"]
            found += [device["gate"]] + [device[t] for t in ("drain", "source") if device[t] != rail]
            found += [rail] if kind == "p" else []
        return [net for net in dict.fromkeys(found) if net not in self.lifts]

    def row(self, kind, devices, cursor, side, ties=True):
        """Places devices outward from cursor; a PMOS starting a new well gets a tie slot first."""
        placed, place = [], None
        for device in devices:
            if kind == "p" and device["place"] != place and ties:
                cursor += (WELL_GAP - DEVICE_GAP if place is not None else 0.0) + TIE
                device = dict(device, tie=True)
                place = device["place"]
            if device.get("mirror"):
                placed.append((device, side * (cursor + device_width(device)), side > 0))
            else:
                placed.append((device, side * cursor, side < 0))
            cursor += device_width(device) + DEVICE_GAP + device.get("space", 0.0)
            cursor += TIE if device.get("end_tie") else 0.0
        return placed, cursor - DEVICE_GAP

    def leg_axis(self, placed):
        """|x| of the leg's axis: the centre of the device marked "centre", or the middle of the
        gap after the one marked "after"."""
        for device, x, mirror in placed:
            if device.get("axis"):
                low, high = sorted(abs(edge) for edge in (x, x + (-1 if mirror else 1) * device_width(device)))
                if device["axis"] == "centre":
                    return (low + high) / 2
                return high + (DEVICE_GAP + device.get("space", 0.0)) / 2
        raise RuntimeError("a leg has no axis")

    def build(self, ports, up=(), down=None, axis=(), lifts=(), joins=None, caps=(), pairs=(), quiet=(),
              legs=False, leg_nets=(), leg_axis=(), shared_rows=None, even=(), blocks=(), join_below=False):
        """Places, straps and wires the block.

        up, down: ports whose link runs on to the top or bottom edge; axis: nets linked at x = 0;
        lifts: drain nets taken straight up on M4 instead of to a track; joins: alias -> trunk,
        the alias fed from the trunk at the midpoint of its two gate drops; caps: (top, bottom)
        of each boost capacitor; pairs: name patterns of the left and right halves;
        quiet: nets kept one empty track away from their neighbours.
        legs: each half is a leg of two stages (nets ending _s and _x) mirrored about its own axis,
        the two stages sharing tracks and the rows aligned on that axis; leg_nets: nets without a
        half's prefix linked on either side of each leg's axis; leg_axis: nets linked on the legs'
        axes, their tracks split at x = 0; shared_rows: net -> row name, for nets of the two halves
        on one track; even: groups of nets whose tracks are drawn to a common length; blocks: nets
        given neighbouring tracks in this order; join_below: the trunks of joins run in the PMOS
        channel, reached on M4.
        """
        cell = self.cell
        self.lifts = set(lifts)
        down = [net for net in ports if net not in up and net != "vss"] if down is None else list(down)
        joins = joins or {}
        self.channel_nets = {kind: self.nets(kind) for kind in "np"}
        for alias, trunk in ({} if join_below else joins).items():
            nets = [net for net in self.channel_nets["n"] if net != trunk]
            nets.insert(nets.index(alias) + 1, trunk)
            self.channel_nets["n"] = nets
        firsts, lasts = set(), set()
        for block in blocks:
            for kind in "np":
                nets = self.channel_nets[kind]
                present = [net for net in block if net in nets]
                if present:
                    index = min(nets.index(net) for net in present)
                    nets = [net for net in nets if net not in present]
                    self.channel_nets[kind] = nets[:index] + present + nets[index:]
                    firsts.add((kind, present[0]))
                    lasts.add((kind, present[-1]))

        # placement along x
        positions, leg_rows = {}, {}
        halves = 0.0
        for kind in "np":
            centre = self.devices(kind, "centre")
            # the axis devices share the wells of the halves and their ties
            width = self.row(kind, centre, 0.0, 1, ties=False)[1] if centre else 0.0
            positions[kind] = self.row(kind, centre, -width / 2, 1, ties=False)[0] if centre else []
            start = width / 2 + 0.5
            for side, where in ((-1, "left"), (1, "right")):
                leg_rows[(kind, side)] = self.row(kind, self.devices(kind, where), start, side)

        # both rows of a leg moved out until their axes meet
        self.axes = {}
        for side in ((-1, 1) if legs else ()):
            axes = {kind: self.leg_axis(leg_rows[(kind, side)][0]) for kind in "np"}
            target = max(axes.values())
            for kind in "np":
                shift = snap(target - axes[kind])
                devices, end = leg_rows[(kind, side)]
                leg_rows[(kind, side)] = ([(d, snap(x + side * shift), m) for d, x, m in devices], end + shift)
            self.axes[side] = side * target
        for (kind, side), (devices, end) in leg_rows.items():
            positions[kind] += devices
            halves = max(halves, end)

        both = [net for net in self.channel_nets["n"] if net in self.channel_nets["p"]]
        plates = [top for top, _ in caps] + [bottom for _, bottom in caps]
        self.linked = list(dict.fromkeys(plates + [net for net in ports + both
                                                   if net not in self.lifts and net != "vss"]))
        tail = {kind: self.row(kind, self.devices(kind, "tail"), halves + WELL_GAP, 1)[0] for kind in "np"}
        if legs and any(device.get("axis") for device, _, _ in tail["n"]):
            # the tail's two rows aligned on their own axis too
            axes = {kind: self.leg_axis(tail[kind]) for kind in "np"}
            target = max(axes.values())
            tail = {kind: [(d, snap(x + target - axes[kind]), m) for d, x, m in tail[kind]] for kind in "np"}
        for kind in "np":
            positions[kind] += tail[kind]

        # vertical plan
        top = -0.75
        n_height = max(d["w"] / d["ng"] for d, _, _ in positions["n"])
        p_height = max(d["w"] / d["ng"] for d, _, _ in positions["p"])

        def role(net):
            if net in (shared_rows or {}):
                return shared_rows[net]
            if legs and "." in net and net[-2:] in ("_s", "_x"):
                return net.split(".", 1)[-1][:-2] + "_sx"
            net = net.split(".", 1)[-1]
            return net[:-2] if net[-2:] in ("_a", "_b") else net

        # a quiet net, and a block of nets, gets an empty track on either side
        tracks = {}
        y = top - n_height - 0.52 - 0.55
        for kind in "np":
            previous = False
            for net in self.channel_nets[kind]:
                if (kind, role(net)) not in tracks:
                    spaced = role(net) in quiet
                    y -= TRACK_PITCH if (spaced or (kind, net) in firsts) and not previous and tracks else 0.0
                    tracks[(kind, role(net))] = y
                    y -= TRACK_PITCH * (2 if spaced or (kind, net) in lasts else 1)
                    previous = spaced or (kind, net) in lasts
            if kind == "n":
                y -= 1.0 - TRACK_PITCH
        p_gate_top = y + TRACK_PITCH - 0.55
        p_bottom = p_gate_top - 0.52 - p_height
        vdda_y = p_bottom - 1.05
        self.bottom = vdda_y - 0.9
        channels = {kind: Tracks(cell, {net: tracks[(kind, role(net))] for net in self.channel_nets[kind]},
                                 split=leg_axis) for kind in "np"}

        # devices
        wells, self.lift_points, gate_drops = [], {}, {}
        for kind in ("n", "p"):
            for device, x, mirror in positions[kind]:
                if kind == "n":
                    rail, rail_y, edge = "vss", -0.3, top
                else:
                    rail, rail_y, edge = device["place"], vdda_y + 0.3, p_bottom
                mos = Mos(cell, "nmos" if kind == "n" else "pmos", device["w"], device["l"], device["ng"], x, edge,
                          mirror=mirror, flip=kind == "n")
                channel = channels[kind]
                columns = {"source": list(range(0, device["ng"] + 1, 2)), "drain": list(range(1, device["ng"] + 1, 2))}
                straps = [terminal for terminal in ("source", "drain") if device[terminal] != rail]
                for terminal in ("source", "drain"):
                    if device[terminal] == rail:
                        mos.to_rail(columns[terminal], rail_y)
                for terminal in straps:
                    if device["ng"] == 1 or len(straps) == 1:
                        level = None
                    else:
                        level = 0.35 if terminal == "source" else mos.height - 0.35
                    y_strap = mos.strap(columns[terminal], level)
                    if device[terminal] in self.lifts:
                        # straight up to the top edge, from the middle column
                        x_lift = mos.columns[columns[terminal][len(columns[terminal]) // 2]]
                        wire(cell, "metal4", [(x_lift, y_strap), (x_lift, 0.9)], WIRE,
                             vias=[(x_lift, y_strap, "metal2")])
                        self.lift_points.setdefault(device[terminal], []).append(x_lift)
                    elif device.get("middle") == terminal:
                        xs = [mos.columns[index] for index in columns[terminal]]
                        channel.drop(device[terminal], snap((min(xs) + max(xs)) / 2), y_strap)
                    else:
                        channel.drop(device[terminal], mos.columns[columns[terminal][0]], y_strap)
                channel.drop(device["gate"], mos.gates[0], mos.gate_strap(), "metal1")
                gate_drops.setdefault(device["gate"], []).append(mos.gates[0])
                if kind == "p":
                    sign = -1 if mirror else 1
                    left, right = sorted([x, x + sign * device_width(device)])
                    inner = left - TIE / 2 if left >= 0 else right + TIE / 2
                    outer = right + TIE / 2 if left >= 0 else left - TIE / 2
                    ties = ([inner] if device.get("tie") else []) + ([outer] if device.get("end_tie") else [])
                    wells.append([device["place"], left, right, ties])

        # a net fed at the midpoint of its two drops, so both see equal routes
        join_links = []
        for alias, trunk in joins.items():
            first, second = gate_drops[alias]
            x = snap((first + second) / 2)
            if join_below:
                low, high = channels["p"].tracks[trunk], channels["n"].tracks[alias]
                wire(cell, "metal4", [(x, low), (x, high)], WIRE, vias=[(x, low, "metal2"), (x, high, "metal2")])
                channels["n"].touch(alias, x)
                channels["p"].touch(trunk, x)
                channels["n"].runs.append(("metal3", alias, x, high, high))
                channels["p"].runs.append(("metal3", trunk, x, low, low))
                join_links.append((trunk, x, low, high))
                continue
            low, high = sorted([channels["n"].tracks[alias], channels["n"].tracks[trunk]])
            wire(cell, "metal3", [(x, low), (x, high)], WIRE, vias=[(x, low, "metal2"), (x, high, "metal2")])
            for net in (alias, trunk):
                channels["n"].touch(net, x)
            channels["n"].runs.append(("metal3", trunk, x, low, high))

        # wells of the PMOS row, each with its rail, taps and one pSD
        wells.sort(key=lambda well: well[1])
        merged = []
        for net, left, right, ties in wells:
            if merged and merged[-1][0] == net:
                merged[-1][2] = right
                merged[-1][3] += ties
            else:
                merged.append([net, left, right, list(ties)])
        for well in merged:
            net, left, right, ties = well
            left = min([left] + [t - TIE / 2 for t in ties]) - 0.3
            right = max([right] + [t + TIE / 2 for t in ties]) + 0.3
            well[1:3] = left, right
            pcell(cell, "ntap1", left + 0.3, vdda_y - 0.3, w="%gu" % round(right - left - 0.6, 2), l="0.6u")
            box(cell, "metal1", left, vdda_y - 0.35, right, vdda_y + 0.35)
            box(cell, "nwell", left - 0.2, vdda_y - 0.6, right + 0.2, p_gate_top + 0.4)
            box(cell, "psd", left + 0.1, p_bottom - 0.3, right - 0.1, p_gate_top + 0.1)
            for x in ties:
                channels["p"].drop(net, x, vdda_y)
                via_stack(cell, x, vdda_y, "metal1", "metal2")
                centred(cell, "metal2", x, vdda_y, PAD, 0.5)

        # Links. Each net's M4 link stands at the first free x out from the middle of its own
        # drops, and its mirror image's at -x; a net of both halves gets a link on each side.
        y_of = {net: [channels[kind].tracks[net] for kind in "np" if net in channels[kind].tracks]
                for net in self.linked + list(axis)}
        reach = {}
        windows = {}
        for top_net, bottom_net in caps:
            xs = [x for d, x, m in positions["n"] if d["drain"] == bottom_net or d["source"] == bottom_net]
            windows[top_net] = windows[bottom_net] = snap(sum(xs) / len(xs))
            if legs:
                windows[top_net] = windows[bottom_net] = snap(self.axes[1 if xs[0] > 0 else -1])
            reach[bottom_net], reach[top_net] = -2.0, 0.35
        self.m4 = [(net, x, top - n_height - 0.52, 0.9) for net, xs in self.lift_points.items() for x in xs]
        self.m4 += join_links

        def span(net):
            ys = list(y_of[net]) + ([reach[net]] if net in reach else [])
            high = 0.9 if net in up else max(ys)
            low = self.bottom if net in down else min(ys)
            return low, high

        def free(net, x):
            low, high = span(net)
            for other, x4, low4, high4 in self.m4:
                if other != net and abs(x4 - x) < 0.6 and low4 - 0.5 < high and low < high4 + 0.5:
                    return False
            for kind in "np":
                if net not in channels[kind].tracks:
                    continue
                y = channels[kind].tracks[net]
                for metal, other, x3, low3, high3 in channels[kind].runs:
                    if metal != "metal3" or not low3 - 0.65 < y < high3 + 0.65:
                        continue
                    if other != net and abs(x3 - x) < 0.5 or other == net and 0.005 < abs(x3 - x) < 0.52:
                        return False
            return True

        def mirrored(net):
            for left, right in pairs:
                for a, b in ((left, right), (right, left)):
                    if net.startswith(a) and a.endswith("."):
                        return b + net[len(a):]
                    if net.endswith(a) and not a.endswith("."):
                        return net[:-len(a)] + b
            return net

        def stage_twin(net):
            for first, second in (("_s", "_x"), ("_sb", "_xb"), ("_x", "_s"), ("_xb", "_sb")):
                if net.endswith(first) and ("." in net or net in leg_nets):
                    return net[:-len(first)] + second
            return net

        def own_xs(net):
            return [run[2] for kind in "np" for run in channels[kind].runs if run[1] == net]

        self.links = {net: [0.0] for net in axis}
        self.links.update({net: [snap(self.axes[-1]), snap(self.axes[1])] for net in leg_axis})
        for net, xs in self.links.items():
            self.m4 += [(net, x) + span(net) for x in xs]
        for net in self.linked:
            if net in self.links:
                continue
            partner, xs = mirrored(net), own_xs(net)
            if partner != net:
                if min(xs) < 0:
                    net, partner = partner, net
                    xs = own_xs(net)
                twin = partner
            elif min(xs) < 0 < max(xs):
                xs, twin = [x for x in xs if x > 0], net
            else:
                twin = None
            # In a leg, a stage net's link has its other stage's at the mirror image about the
            # leg's axis, and a net of the whole leg gets a link on either side of that axis.
            stage = None
            if legs and twin is not None and ("." in net or net in leg_nets):
                if net[-2:] == "_x" or net[-3:] == "_xb":
                    net, twin = stage_twin(net), stage_twin(twin)
                    xs = own_xs(net)
                stage, centre = (stage_twin(net), stage_twin(twin)), self.axes[1]
            middle = snap(windows.get(net, (min(xs) + max(xs)) / 2))
            for step in range(1200):
                x = snap(middle + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
                if twin is not None and x < 0.3 or stage and not 0.3 <= x - centre <= centre - 0.3:
                    continue
                image = snap(2 * centre - x) if stage else None
                if free(net, x) and (twin is None or free(twin, -x)) \
                        and (stage is None or free(stage[0], image) and free(stage[1], -image)):
                    break
            else:
                raise RuntimeError("no room for the link of %s" % net)
            placed = [(net, x)] + ([(twin, -x)] if twin is not None else [])
            if stage:
                placed += [(stage[0], image), (stage[1], -image)]
            for name, where in placed:
                self.links.setdefault(name, []).append(where)
                self.m4.append((name, where) + span(name))
                for kind in "np":
                    if name in channels[kind].tracks:
                        y = channels[kind].tracks[name]
                        channels[kind].runs.append(("metal3", name, where, y, y))

        # boost capacitors over the block, plates reached from their links
        for top_net, bottom_net in caps:
            x_top = self.links[top_net][0]
            if abs(x_top - self.links[bottom_net][0]) > 20:
                raise RuntimeError("the plates' links of %s lie too far apart" % top_net)
            pcell(cell, "cmim", windows[top_net] - 12.5, -26.0, w="25u", l="25u")
            centred(cell, "metal5", x_top, 0.35, 0.8, 0.8)
            centred(cell, "topvia1", x_top, 0.35, 0.42, 0.42)
            box(cell, "topmetal1", x_top - 0.82, -2.0, x_top + 0.82, 0.35 + 0.21 + 0.42)
            for net in (top_net, bottom_net):
                if abs(self.links[net][0] - windows[top_net]) > 12.5 - 1.6:
                    raise RuntimeError("the link of %s misses its capacitor" % net)

        # links, and port leads to the top or bottom edge
        self.ends = {}
        for net, xs in self.links.items():
            for x in xs:
                low, high = span(net)
                # a top plate's second link stops short of Metal5, which its first one reaches
                if net in reach and (reach[net] < 0 or x == xs[0]):
                    via_stack(cell, x, reach[net], "metal4", "metal5")
                if net in up:
                    self.ends.setdefault(net, []).append((x, high))
                if net in down:
                    self.ends.setdefault(net, []).append((x, low))
                for kind in "np":
                    if net in channels[kind].tracks:
                        channels[kind].touch(net, x)
                        via_stack(cell, x, channels[kind].tracks[net], "metal2", "metal4")
                if high > low:
                    wire(cell, "metal4", [(x, high), (x, low)], WIRE)
        for group in even:
            for channel in channels.values():
                keys = [key for key in channel.spans if key[0] in group]
                low = min([channel.spans[key][0] for key in keys], default=0.0)
                high = max([channel.spans[key][1] for key in keys], default=0.0)
                for key in keys:
                    channel.spans[key] = (low, high)
        for channel in channels.values():
            channel.finish()

        # a split net's halves joined at the bottom edge, clear of the channels
        for net in leg_axis:
            xs = sorted(self.links[net])
            y = self.bottom + 0.3
            for x in xs:
                via_stack(cell, x, y, "metal3", "metal4")
            box(cell, "metal3", xs[0] - PAD / 2, y - STRAP / 2, xs[-1] + PAD / 2, y + STRAP / 2)

        # vss rail and substrate taps
        xs = [x for kind in "np" for d, x0, m in positions[kind] for x in (x0, x0 + (-1 if m else 1) * device_width(d))]
        xs += [x for values in self.links.values() for x in values]
        extent = [min(xs) - 0.8, max(xs) + 0.8]
        self.extent = extent
        box(cell, "metal1", extent[0], -0.3, extent[1], 0.3)
        pcell(cell, "ptap1", extent[0] + 0.2, -0.2, w="%gu" % round(extent[1] - extent[0] - 0.4, 2), l="0.4u")

        for net in ports:
            if net == "vss":
                label(cell, "metal1", "vss", extent[0] + 1, 0, 1.0, 0.6)
            elif net in self.ends:
                x, y = self.ends[net][0]
                label(cell, "metal4", net, x, y, WIRE, 0.5)
        return self


# sampler

# One leg, outward from the axis. place is the well of a PMOS (top: the boosted plate).
# The crossed stage (x) is the mirror image of the straight one (s) about the leg's own axis,
# which lies between the switches and through pass0.
BOOT_LEG = table("""
zhold_x     n 0.5 0.13 1  z_x     gate_x      bottom sub
zkick_x     n 2   0.13 1  z_x     kick_x      bottom sub
off_x       n 2   0.13 1  mid_x   en_xb       vss    sub
protect_x   n 8   0.13 4  gate_x  vdda        mid_x  sub
strike_x    n 8   0.13 4  mid_x   strike_leg  vss    sub
switch_x    n 20  0.13 10 other   gate_x      in     sub
switch_s    n 20  0.13 10 same    gate_s      in     sub
strike_s    n 8   0.13 4  mid_s   strike_leg  vss    sub
protect_s   n 8   0.13 4  gate_s  vdda        mid_s  sub
off_s       n 2   0.13 1  mid_s   en_sb       vss    sub
zkick_s     n 2   0.13 1  z_s     kick_s      bottom sub
zhold_s     n 0.5 0.13 1  z_s     gate_s      bottom sub
input       n 6   0.13 3  bottom  g0          in     sub
ground      n 4   0.13 2  bottom  ground      vss    sub
zkick0      n 1   0.13 1  z0      sample_late bottom sub
zhold0      n 0.5 0.13 1  z0      g0          bottom sub
protect0    n 3   0.13 2  g0      vdda        mid0   sub
off0        n 3   0.13 2  mid0    hold_late   vss    sub
midup_en_x  p 2   0.13 1  up_x    en_xb       vdda   vdda
midup_x     p 1   0.13 1  mid_x   strike      up_x   vdda
zoff_x      p 2   0.13 1  z_x     gate_x      top    top
pass_x      p 4   0.13 2  gate_x  z_x         top    top
charge      p 2   0.13 1  vdda    g0          top    top
pass0       p 2   0.13 1  g0      z0          top    top
zoff0       p 1   0.13 1  z0      g0          top    top
pass_s      p 4   0.13 2  gate_s  z_s         top    top
zoff_s      p 2   0.13 1  z_s     gate_s      top    top
midup_s     p 1   0.13 1  mid_s   strike      up_s   vdda
midup_en_s  p 2   0.13 1  up_s    en_sb       vdda   vdda
midup0      p 1   0.13 1  mid0    hold_late   vdda   vdda
""")

# input inverters, enables and the delay line, shared by both legs
BOOT_CONTROL = table("""
sample1_n   n 1   0.13 1  sample_n     sample       vss          sub
sample2_n   n 2   0.13 1  sample_int   sample_n     vss          sub
pn1_n       n 0.5 0.13 1  pn_n         pn           vss          sub
pn2_n       n 0.5 0.13 1  pn_int       pn_n         vss          sub
arm1_n      n 0.5 0.13 1  arm_n        arm          vss          sub
arm2_n      n 0.5 0.13 1  arm_int      arm_n        vss          sub
kick_x_b    n 1   0.13 1  kick_x       arm_int      vss          sub
kick_x_a    n 1   0.13 1  kick_x       en_xb        vss          sub
nand_x_b    n 3   0.13 2  nand_x       pn_int       vss          sub
nand_x_a    n 3   0.13 2  en_xb        sample_int   nand_x       sub
nand_s_a    n 3   0.13 2  en_sb        sample_int   nand_s       sub
nand_s_b    n 3   0.13 2  nand_s       pn_n         vss          sub
kick_s_a    n 1   0.13 1  kick_s       en_sb        vss          sub
kick_s_b    n 1   0.13 1  kick_s       arm_int      vss          sub
delay1_n    n 1   0.13 1  hold         sample_int   vss          sub
delay2_n    n 1   0.13 1  sample_late  hold         vss          sub
delay3_n    n 2   0.13 1  hold_late    sample_late  vss          sub
delay4_n    n 0.5 0.13 1  sample_later hold_late    vss          sub
ground_a    n 2   0.13 1  ground       sample_int   vss          sub
ground_b    n 2   0.13 1  ground       sample_later vss          sub
sample1_p   p 2   0.13 1  sample_n     sample       vdda         vdda
sample2_p   p 4   0.13 2  sample_int   sample_n     vdda         vdda
pn1_p       p 1   0.13 1  pn_n         pn           vdda         vdda
pn2_p       p 1   0.13 1  pn_int       pn_n         vdda         vdda
arm1_p      p 1   0.13 1  arm_n        arm          vdda         vdda
arm2_p      p 1   0.13 1  arm_int      arm_n        vdda         vdda
kick_x_pb   p 3   0.13 2  kick_x_mid   arm_int      vdda         vdda
kick_x_pa   p 3   0.13 2  kick_x       en_xb        kick_x_mid   vdda
nand_x_pb   p 3   0.13 2  en_xb        pn_int       vdda         vdda
nand_x_pa   p 3   0.13 2  en_xb        sample_int   vdda         vdda
nand_s_pa   p 3   0.13 2  en_sb        sample_int   vdda         vdda
nand_s_pb   p 3   0.13 2  en_sb        pn_n         vdda         vdda
kick_s_pa   p 3   0.13 2  kick_s       en_sb        kick_s_mid   vdda
kick_s_pb   p 3   0.13 2  kick_s_mid   arm_int      vdda         vdda
delay1_p    p 2   0.13 1  hold         sample_int   vdda         vdda
delay2_p    p 2   0.13 1  sample_late  hold         vdda         vdda
delay3_p    p 4   0.13 2  hold_late    sample_late  vdda         vdda
delay4_p    p 1   0.13 1  sample_later hold_late    vdda         vdda
ground_pa   p 4   0.13 2  ground       sample_int   ground_mid   vdda
ground_pb   p 4   0.13 2  ground_mid   sample_later vdda         vdda
""")

BOOT_PORTS = ["inp", "inn", "topp", "topn", "sample", "strike", "arm", "pn", "vdda", "vss"]


def draw_boot():
    cell = layout.create_cell("drytwin_boot")
    shared = {net: net for net in ("sample_late", "hold_late", "ground", "kick_s", "en_sb", "kick_x", "en_xb",
                                   "strike")}
    left = renamed(BOOT_LEG, "p.", dict(shared, **{"in": "inp", "same": "topp", "other": "topn"}))
    right = renamed(BOOT_LEG, "n.", dict(shared, **{"in": "inn", "same": "topn", "other": "topp"}))
    # The top-plate leads stand over the comparator's inputs, 3.6 um either side of the leg's
    # axis, which sets the room between the switches.
    for half in (left, right):
        for device in half:
            device["mirror"] = device["name"].endswith("_x")
            device["axis"] = {"switch_x": "after", "pass0": "centre"}.get(device["name"][2:])
            device["space"] = 1.2 if device["name"].endswith("switch_x") else 0.0
            # each well of a leg tied at both ends, so the two stages see the same tie drops
            device["end_tie"] = device["name"][2:] in ("midup_x", "zoff_s", "midup_en_s")
    # the crossed enable and kick gates mirror the straight ones
    control = renamed(BOOT_CONTROL, "", {})
    for device in control:
        device["mirror"] = "_x_" in device["name"]
        device["axis"] = "after" if device["name"] in ("nand_x_a", "nand_x_pa") else None
    rows = Rows(cell, left, right, control)
    # Strike enters each leg on its axis, in the PMOS channel, and feeds the leg's pair of
    # discharge devices at their midpoint, so both stages see the same strike route.
    rows.build(BOOT_PORTS, up=("vdda",), down=("inp", "inn", "sample", "strike", "arm", "pn", "vdda"),
               leg_axis=("strike",), lifts=("topp", "topn"), joins={"p.strike_leg": "strike", "n.strike_leg": "strike"},
               caps=[("p.top", "p.bottom"), ("n.top", "n.bottom")], pairs=[("p.", "n."), ("inp", "inn")],
               quiet=("strike",), legs=True, leg_nets=("inp", "inn", "vdda", "en_sb", "en_xb", "kick_s", "kick_x"),
               shared_rows={"inp": "in", "inn": "in"},
               even=(("en_sb", "en_xb"), ("kick_s", "kick_x")),
               blocks=(("kick_x", "en_xb", "en_sb", "kick_s"), ("nand_x", "nand_s"), ("kick_x_mid", "kick_s_mid")),
               join_below=True)

    # top-plate bars above the vss rail; each plate's lead leaves from the middle of its bar, so
    # all four switches see the same route length to the lead's end
    rows.leads = {}
    for net, y in (("topn", 1.5), ("topp", 2.7)):
        xs = sorted(rows.lift_points[net])
        for x in xs:
            wire(cell, "metal4", [(x, 0.9), (x, y)], WIRE, vias=[(x, y, "metal3")])
        box(cell, "metal3", xs[0] - PAD / 2, y - STRAP / 2, xs[-1] + PAD / 2, y + STRAP / 2)
        middle = snap(sum(xs) / 2)
        via_stack(cell, middle, y, "metal3", "metal4")
        wire(cell, "metal4", [(middle, y), (middle, 3.1)], WIRE)
        label(cell, "metal4", net, middle, 3.1, WIRE, 0.5)
        rows.leads[net] = (middle, y)
    return cell, rows


# phase drivers

# Clock buffer on the axis, drawn symmetric so that clk_int leaves from x = 0: the buffer is
# centred there and the gate is split into two mirrored halves (LVS merges the halves).
PHASE_BUFFER = table("""
gate_b1     n 4   0.13 2  gate_mid run     vss      sub
gate_a1     n 4   0.13 2  clk_n    clk     gate_mid sub
buffer_n    n 4   0.13 2  clk_int  clk_n   vss      sub
gate_a2     n 4   0.13 2  clk_n    clk     gate_mid sub
gate_b2     n 4   0.13 2  gate_mid run     vss      sub
gate_pb1    p 3   0.13 2  clk_n    run     vdda     vdda
gate_pa1    p 3   0.13 2  clk_n    clk     vdda     vdda
buffer_p    p 8   0.13 4  clk_int  clk_n   vdda     vdda
gate_pa2    p 3   0.13 2  clk_n    clk     vdda     vdda
gate_pb2    p 3   0.13 2  clk_n    run     vdda     vdda
""")

# one channel's path, outward from the axis
PHASE_CHANNEL = table("""
strike_na   n 8   0.13 4  strike_n clk_int strike_mid sub
strike_nb   n 8   0.13 4  strike_mid armed vss     sub
strike_in   n 3   0.13 2  strike  strike_n vss     sub
reset_a     n 1   0.13 1  reset_n clk_int reset_mid sub
reset_b     n 1   0.13 1  reset_mid arm_int vss   sub
clock_a     n 1   0.13 1  ckc_n   clk_int clock_mid sub
clock_b     n 1   0.13 1  clock_mid cen_int vss   sub
clock_dn    n 1.5 0.13 1  ckc     ckc_n   vss     sub
latch_qa    n 1   0.13 1  q       set_n   q_mid   sub
latch_qb    n 1   0.13 1  q_mid   q_n     vss     sub
latch_na    n 1   0.13 1  q_n     reset_n qn_mid  sub
latch_nb    n 1   0.13 1  qn_mid  q       qn_low  sub
latch_nc    n 1   0.13 1  qn_low  run     vss     sub
drive1_n    n 0.6 0.13 1  q_buf   q       vss     sub
drive2_n    n 1.5 0.13 1  sample  q_buf   vss     sub
win_n       n 0.5 0.13 1  set_n   win     vss     sub
arm1_n      n 0.5 0.13 1  arm_n   arm     vss     sub
arm2_n      n 0.5 0.13 1  arm_int arm_n   vss     sub
arm3_n      n 0.3 0.5  1  arm_slow arm_int vss    sub
arm4_n      n 0.3 0.5  1  armed   arm_slow vss    sub
cen1_n      n 0.5 0.13 1  cen_n   cen     vss     sub
cen2_n      n 0.5 0.13 1  cen_int cen_n   vss     sub
strike_pa   p 2   0.13 1  strike_n clk_int vdda   vdda
strike_pb   p 2   0.13 1  strike_n armed  vdda    vdda
strike_ip   p 16  0.13 8  strike  strike_n vdda   vdda
reset_pa    p 1   0.13 1  reset_n clk_int vdda    vdda
reset_pb    p 1   0.13 1  reset_n arm_int vdda    vdda
clock_pa    p 1   0.13 1  ckc_n   clk_int vdda    vdda
clock_pb    p 1   0.13 1  ckc_n   cen_int vdda    vdda
clock_dp    p 3   0.13 2  ckc     ckc_n   vdda    vdda
latch_qpa   p 1   0.13 1  q       set_n   vdda    vdda
latch_qpb   p 1   0.13 1  q       q_n     vdda    vdda
latch_npa   p 1   0.13 1  q_n     reset_n vdda    vdda
latch_npb   p 1   0.13 1  q_n     q       vdda    vdda
latch_npc   p 1   0.13 1  q_n     run     vdda    vdda
drive1_p    p 1.2 0.13 1  q_buf   q       vdda    vdda
drive2_p    p 3   0.13 2  sample  q_buf   vdda    vdda
win_p       p 1   0.13 1  set_n   win     vdda    vdda
arm1_p      p 1   0.13 1  arm_n   arm     vdda    vdda
arm2_p      p 1   0.13 1  arm_int arm_n   vdda    vdda
arm3_p      p 0.6 0.5  1  arm_slow arm_int vdda   vdda
arm4_p      p 0.6 0.5  1  armed   arm_slow vdda   vdda
cen1_p      p 1   0.13 1  cen_n   cen     vdda    vdda
cen2_p      p 1   0.13 1  cen_int cen_n   vdda    vdda
""")

PHASE_PORTS = ["clk", "run", "win_a", "arm_a", "win_b", "arm_b", "cen_a", "cen_b", "sample_a", "sample_b",
               "strike_a", "strike_b", "ckc_a", "ckc_b", "vdda", "vss"]


def draw_phase():
    cell = layout.create_cell("drytwin_phase")
    channels = {}
    for suffix in ("a", "b"):
        ports = {net: net + "_" + suffix for net in ("win", "arm", "cen", "sample", "strike", "ckc")}
        channels[suffix] = renamed(PHASE_CHANNEL, suffix + ".", dict(ports, clk_int="clk_int", run="run"))
    centre = renamed(PHASE_BUFFER, "", {})
    for device in centre:
        device["mirror"] = device["name"].endswith("1")
        device["middle"] = "drain" if device["name"].startswith("buffer") else None
    rows = Rows(cell, channels["a"], channels["b"], centre=centre)
    rows.build(PHASE_PORTS, up=("ckc_a", "ckc_b"), pairs=[("a.", "b."), ("_a", "_b")],
               quiet=("clk_int", "strike"))
    return cell, rows


def draw_core(comparator, comparator_points, boot, boot_rows, phase, phase_rows):
    """Phase drivers on the axis, channel B's sampler and comparator to the right, channel A's
    mirrored to the left, so every route of A is the mirror image of B's."""
    cell = layout.create_cell("drytwin_core")
    gap = 2.0
    centre = phase_rows.extent[1] + gap - boot_rows.extent[0]
    cell.insert(db.DCellInstArray(phase.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(boot.cell_index(), db.DTrans(db.DVector(centre, 0))))
    cell.insert(db.DCellInstArray(boot.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(-centre, 0))))

    # comparator flipped over the sampler, its input straps just above the top-plate bars
    _, input_y = comparator_points["inp"]
    lift = 4.4 + input_y
    cell.insert(db.DCellInstArray(comparator.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(centre, lift))))
    cell.insert(db.DCellInstArray(comparator.cell_index(), db.DTrans(db.DTrans.R180, db.DVector(-centre, lift))))
    top = lift - comparator_points["vdda"] + 1.2

    def flipped(x, y):
        return centre + x, lift - y

    for side, suffix in ((-1, "_a"), (1, "_b")):
        def at(x):
            return side * x

        # top plates: from the middle of each bar over the comparator's input to the top edge,
        # where the DAC connects (a detour beside the comparator extracted 0.3 fF more)
        for net, pin in (("topp", "inp"), ("topn", "inn")):
            x, _ = boot_rows.leads[net]
            gates, _ = comparator_points[pin]
            reach = sorted(abs(gate) for gate in gates)
            if not reach[0] - 0.15 + PAD / 2 <= abs(x) <= reach[-1] + 0.15 - PAD / 2:
                raise RuntimeError("the %s lead misses the comparator's input strap" % net)
            via_stack(cell, at(centre + x), 4.4, "metal1", "metal4")
            wire(cell, "metal4", [(at(centre + x), 3.1), (at(centre + x), top)], WIRE)
            label(cell, "metal4", net + suffix, at(centre + x), top - 0.25, WIRE, 0.5)

        # comparator clock: phase lead up to the height of the comparator's clk track, which is
        # stretched outward past the comparator's edge to meet it
        clock_x, clock_y = flipped(*comparator_points["clk"])
        entry = centre + comparator_points["left"] - 0.8
        low, high = sorted([at(entry), at(clock_x)])
        box(cell, "metal2", low - PAD / 2, clock_y - STRAP / 2, high + PAD / 2, clock_y + STRAP / 2)
        via_stack(cell, at(entry), clock_y, "metal2", "metal3")
        (phase_x, phase_y), = [end for end in phase_rows.ends["ckc" + suffix]]
        wire(cell, "metal4", [(phase_x, phase_y), (phase_x, clock_y)], WIRE, vias=[(phase_x, clock_y, "metal3")])
        wire(cell, "metal3", [(phase_x, clock_y), (at(entry), clock_y)], STRAP)

        # comparator supplies: vss down to the sampler's rail, vdda from the sampler's up lead
        rail_x = centre + comparator_points["left"] + 0.4
        via_stack(cell, at(rail_x), lift, "metal1", "metal4")
        via_stack(cell, at(rail_x), 0.0, "metal1", "metal4")
        wire(cell, "metal4", [(at(rail_x), 0.0), (at(rail_x), lift)], WIRE)
        vdda_x = min(x for x, y in boot_rows.ends["vdda"] if y > 0)
        vdda_y = lift - comparator_points["vdda"]
        wire(cell, "metal4", [(at(centre + vdda_x), 0.9), (at(centre + vdda_x), vdda_y)], WIRE,
             vias=[(at(centre + vdda_x), vdda_y, "metal3")])
        wire(cell, "metal3", [(at(centre + vdda_x), vdda_y), (at(rail_x), vdda_y)], STRAP)
        via_stack(cell, at(rail_x), vdda_y, "metal1", "metal3")

        # decision
        x, y = flipped(*comparator_points["outp"])
        label(cell, "metal2", "dec" + suffix, at(x), y, PAD, STRAP)

        # vss rails joined across the gap
        box(cell, "metal1", at(phase_rows.extent[1]), -0.3, at(phase_rows.extent[1] + gap), 0.3)

    # bottom channel: one M3 track a net, channel A's and B's nets on shared tracks
    ends = {}
    for net, points in phase_rows.ends.items():
        if not net.startswith("ckc"):
            ends.setdefault(net, []).extend(points)
    for side, suffix in ((-1, "_a"), (1, "_b")):
        for net, points in boot_rows.ends.items():
            name = net + suffix if net in ("sample", "strike", "arm", "pn") else net
            ends.setdefault(name, []).extend((side * (centre + x), y) for x, y in points if y < 0)
    bottom = min(y for points in ends.values() for _, y in points) - 0.8
    roles = ["strike", "vdda", "sample", "arm", "inp", "inn"]
    for net, points in ends.items():
        role = net[:-2] if net[-2:] in ("_a", "_b") else net
        if role not in roles:
            x, y = points[0]
            label(cell, "metal4", net, x, y, WIRE, 0.5)
            continue
        y = bottom - roles.index(role) * 1.2
        xs = sorted(x for x, _ in points)
        for x, y_end in points:
            wire(cell, "metal4", [(x, y_end), (x, y)], WIRE, vias=[(x, y, "metal3")])
        box(cell, "metal3", xs[0] - PAD / 2, y - STRAP / 2, xs[-1] + PAD / 2, y + STRAP / 2)
        if role in ("arm", "inp", "inn", "vdda"):
            where = snap(sum(xs) / len(xs)) if role != "arm" else xs[0]
            label(cell, "metal3", net, where, y, PAD, STRAP)
    label(cell, "metal1", "vss", 0, 0, 1.0, 0.6)
    return cell


def main():
    os.makedirs(OUT, exist_ok=True)
    comparator, comparator_points = draw_comparator()
    boot, boot_rows = draw_boot()
    phase, phase_rows = draw_phase()
    core = draw_core(comparator, comparator_points, boot, boot_rows, phase, phase_rows)
    for cell in (comparator, boot, phase, core):
        options = db.SaveLayoutOptions()
        options.select_all_layers()
        options.clear_cells()
        options.add_cell(cell.cell_index())
        layout.write(os.path.join(OUT, cell.name + ".gds"), options)
        size = cell.dbbox()
        print("%s %.2f x %.2f um, %.0f um2" % (cell.name, size.width(), size.height(), size.width() * size.height()))


if __name__ == "__main__":
    main()
