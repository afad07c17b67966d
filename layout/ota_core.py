import argparse
import os
import sys
import tempfile

sys.dont_write_bytecode = True
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import pya  # noqa: E402

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
PIN = {"Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

TRACK = 0.3
TRACK_PITCH = 0.52
VIA = 0.19


class Block:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.devices = {}
        self.risers = {}

    def layer(self, name, table=LAYERS):
        number, datatype = table[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layer(layer)).insert(pya.DBox(left, bottom, right, top))

    def device(self, kind, **params):
        """A static copy of one kit PCell, made once for each set of parameters."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.devices:
            proxy = self.layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
            if proxy is None:
                raise SystemExit(f"ota_core: the kit has no PCell {kind}")
            index = self.layout.convert_cell_to_static(proxy.cell_index())
            self.layout.delete_cell(proxy.cell_index())
            cell = self.layout.cell(index)
            # a pcell that fails prints its traceback and leaves an empty cell behind
            if cell.bbox().empty():
                raise SystemExit(f"ota_core: the kit's {kind} pcell drew nothing for {params}")
            cell.name = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
            self.devices[key] = cell
        return self.devices[key]

    def shapes_of(self, cell, layer):
        result = []
        iterator = cell.begin_shapes_rec(self.layer(layer))
        while not iterator.at_end():
            result.append(iterator.shape().dbox.transformed(iterator.dtrans()))
            iterator.next()
        return result

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def via1(self, x, y):
        """Via1 centred at x, y with the metal1 and metal2 enclosures it needs."""
        half = VIA / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)
        self.box("Metal2", x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)

    def head(self, x, y):
        """Via1 on a resistor head, its metal2 wide enough for the minimum area with a via2 above."""
        self.via1(x, y)
        self.box("Metal2", x - 0.3, y - 0.15, x + 0.3, y + 0.15)

    def via2(self, x, y):
        half = VIA / 2
        self.box("Via2", x - half, y - half, x + half, y + half)
        self.box("Metal2", x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)
        self.box("Metal3", x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)

    def metal2(self, y, left, right):
        self.box("Metal2", min(left, right) - 0.15, y - 0.15, max(left, right) + 0.15, y + 0.15)

    def metal3(self, x, bottom, top):
        self.box("Metal3", x - 0.15, min(bottom, top) - 0.15, x + 0.15, max(bottom, top) + 0.15)

    def riser(self, net, x, points):
        """A metal3 line of the net at x through metal2 points, with a via2 at each."""
        for point_x, point_y in points:
            if abs(point_x - x) > 1e-6:
                raise SystemExit(f"ota_core: point {point_x}, {point_y} is not on the riser at {x}")
            self.via2(x, point_y)
        ys = [point_y for _, point_y in points]
        self.metal3(x, min(ys), max(ys))
        self.risers.setdefault(net, (x, (min(ys) + max(ys)) / 2))

    def label(self, metal, net, x, y, size=0.3):
        half = size / 2
        self.top.shapes(self.layer(metal, PIN)).insert(pya.DBox(x - half, y - half, x + half, y + half))
        self.top.shapes(self.layer(metal, TEXT)).insert(pya.DText(net, pya.DTrans(x, y)))

    def text(self, metal, net, x, y):
        self.top.shapes(self.layer(metal, TEXT)).insert(pya.DText(net, pya.DTrans(x, y)))

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)


class Row:
    """Single-finger devices abutted so that neighbours share a source or drain strip.

    strips holds the net of each strip and gates the net of each finger's gate;
    a gate of None is a dummy, tied to the rail, the net of the bar below the row.
    """

    def __init__(self, block, kind, width, length, x, y, strips, gates, rail, order=None):
        if len(strips) != len(gates) + 1:
            raise SystemExit("ota_core: a row needs one strip more than it has gates")
        finger = block.device(kind, w=f"{width}u", l=f"{length}u", ng=1)
        metal = sorted(block.shapes_of(finger, "Metal1"), key=lambda shape: shape.left)
        poly = block.shapes_of(finger, "GatPoly")[0]
        pitch = metal[1].left - metal[0].left
        self.block, self.rail = block, rail
        self.top = y + width
        self.strip_x = [x + metal[0].center().x + k * pitch for k in range(len(strips))]
        self.gate_x = [(x + poly.left + k * pitch, x + poly.right + k * pitch) for k in range(len(gates))]
        for k in range(len(gates)):
            block.place(finger, x + k * pitch, y)
        self.left, self.right = self.strip_x[0] - 0.5, self.strip_x[-1] + 0.5
        self.tracks, self.gate_tracks = {}, {}

        if rail is None:
            self.below(strips, y)
        else:
            self.bar(strips, y)

        # strip nets on metal2 tracks across the fingers, spread so that a1 and a2 can sit apart
        nets = [] if rail is None else order or [net for net in dict.fromkeys(strips) if net != rail]
        if rail is not None and sorted(nets) != sorted(set(strips) - {rail}):
            raise SystemExit(f"ota_core: track order {nets} does not hold the strip nets {sorted(set(strips))}")
        spread = (width - 0.9) / max(len(nets) - 1, 1)
        if len(nets) > 1 and spread < TRACK_PITCH:
            raise SystemExit(f"ota_core: {len(nets)} strip tracks do not fit fingers {width} um wide")
        for order_index, net in enumerate(nets):
            track_y = round(y + 0.45 + order_index * spread, 2)
            where = [self.strip_x[k] for k, name in enumerate(strips) if name == net]
            for strip in where:
                block.via1(strip, track_y)
            self.track(net, min(where), max(where), track_y)

        # gates in groups of neighbours, contacted on a poly bar above the row
        groups = []
        for k, net in enumerate(gates):
            if groups and groups[-1][0] == net and groups[-1][2] == k - 1:
                groups[-1][2] = k
            else:
                groups.append([net, k, k])
        gate_nets = [net for net in dict.fromkeys(gates) if net is not None]
        for net, first, last in groups:
            left, right = self.gate_x[first][0], self.gate_x[last][1]
            if net is None:
                for k in range(first, last + 1):
                    self.dummy_gate(*self.gate_x[k], y)
                continue
            block.box("GatPoly", left, self.top + 0.12, right, self.top + 0.52)
            for k in range(first, last + 1):
                middle = sum(self.gate_x[k]) / 2
                block.box("Cont", middle - 0.08, self.top + 0.24, middle + 0.08, self.top + 0.40)
            block.box("Metal1", left, self.top + 0.22, right, self.top + 0.50)
            track_y = self.top + 1.0 + gate_nets.index(net) * TRACK_PITCH
            riser = (self.gate_x[first][0] + self.gate_x[last][1]) / 2
            block.box("Metal1", riser - 0.145, self.top + 0.22, riser + 0.145, track_y)
            block.via1(riser, track_y)
            self.track(net, riser, riser, track_y, self.gate_tracks)
        self.gate_top = self.top + 1.0 + len(gate_nets) * TRACK_PITCH

    def bar(self, strips, y):
        """The rail, a metal1 bar below the row strapped on metal2, takes every strip of its net."""
        block = self.block
        self.rail_y = y - 0.75
        block.box("Metal1", self.left, y - 0.95, self.right, y - 0.55)
        block.box("Metal2", self.left, y - 0.9, self.right, y - 0.6)
        for k, net in enumerate(strips):
            if net == self.rail:
                block.box("Metal1", self.strip_x[k] - 0.08, y - 0.6, self.strip_x[k] + 0.08, y)
                block.via1(self.strip_x[k], self.rail_y)
        self.tracks[self.rail] = [self.left, self.right, self.rail_y]
        self.bottom = y - 0.95

    def below(self, strips, y):
        """Narrow fingers take their strips down to metal2 tracks under the row, one a net."""
        nets = list(dict.fromkeys(strips))
        for order, net in enumerate(nets):
            track_y = y - 0.45 - order * TRACK_PITCH
            where = [self.strip_x[k] for k, name in enumerate(strips) if name == net]
            for strip in where:
                self.block.box("Metal1", strip - 0.08, track_y, strip + 0.08, y)
                self.block.via1(strip, track_y)
            self.track(net, min(where), max(where), track_y)
        self.bottom = y - 0.45 - (len(nets) - 1) * TRACK_PITCH - 0.2

    def dummy_gate(self, left, right, y):
        middle = (left + right) / 2
        self.block.box("GatPoly", left, y - 0.64, right, y - 0.1)
        self.block.box("Cont", middle - 0.08, y - 0.56, middle + 0.08, y - 0.40)
        self.block.box("Metal1", middle - 0.13, y - 0.6, middle + 0.13, y - 0.35)

    def track(self, net, left, right, y, tracks=None):
        tracks = self.tracks if tracks is None else tracks
        known = tracks.get(net)
        if known and abs(known[2] - y) > 1e-6:
            raise SystemExit(f"ota_core: net {net} has two tracks in one row")
        if known:
            left, right = min(left, known[0]), max(right, known[1])
        self.block.box("Metal2", left - 0.3, y - TRACK / 2, right + 0.3, y + TRACK / 2)
        tracks[net] = [left, right, y]

    def reach(self, net, x, gate=False):
        """The point of the net's metal2 track at x, with the track stretched to it."""
        tracks = self.gate_tracks if gate else self.tracks
        left, right, y = tracks[net]
        self.track(net, min(left, x), max(right, x), y, tracks)
        return x, y


def substrate_tie(block, left, right, y):
    """A ptap strip on vss from left to right, its metal1 centred at y, strapped on metal2."""
    tie = block.device("ptap1", w=f"{right - left:.2f}u", l="0.5u")
    block.place(tie, left, y - 0.25)
    block.box("Metal1", left + 0.16, y - 0.2, right - 0.16, y + 0.2)
    block.box("Metal2", left + 0.16, y - 0.15, right - 0.16, y + 0.15)
    for k in range(int((right - left - 0.6) / 2.0) + 1):
        block.via1(left + 0.45 + 2.0 * k, y)
    return (left + 0.16, right - 0.16, y)


def well_tie(block, left, right, y):
    """An ntap strip on vdd, its metal1 centred at y, strapped on metal2."""
    tie = block.device("ntap1", w=f"{right - left:.2f}u", l="1u")
    block.place(tie, left, y - 0.5)
    block.box("Metal2", left + 0.16, y - 0.15, right - 0.16, y + 0.15)
    for k in range(int((right - left - 0.6) / 2.0) + 1):
        block.via1(left + 0.45 + 2.0 * k, y)
    return (left + 0.16, right - 0.16, y)


def resistor(block, length, x, y):
    """An rppd bar 1 um wide with its body from y up; returns its two terminal centres."""
    bar = block.device("rppd", w="1u", l=f"{length}u", b=0, ps="0.18u")
    block.place(bar, x, y)
    return (x + 0.5, y - 0.28), (x + 0.5, y + length + 0.28)


def units(pattern, drains, gates, source):
    """Strips and finger gates for two-finger units around their drains, in pattern order, between dummies."""
    strips, fingers = [source, source], [None]
    for unit in pattern:
        strips += [drains[unit], source]
        fingers += [gates[unit], gates[unit]]
    return strips + [source], fingers + [None]


def draw(low, high, eight):
    """Rows of the core and its load resistors, bottom to top: tail and pair, the well, sinks."""
    block = Block("ota")
    rows = block.rows = {}
    block.ties = {"vdd": [], "vss": []}

    # tail, one bias unit cascoded, four units wide
    strips, gates = units("TT", {"T": "t1"}, {"T": "nbias"}, "vss")
    rows["tail"] = Row(block, "nmosHV", 4, 1.0, -10.0, 1.5, strips, gates, "vss")
    strips, gates = units("TT", {"T": "tail"}, {"T": "ncasc"}, "t1")
    rows["tail_cascode"] = Row(block, "nmosHV", 4, 0.5, 2.0, 1.5, strips, gates, "t1")

    # one substrate tie between the tail and the pair holds every n+ area below the well within 12 um
    y = rows["tail"].gate_top + 1.0
    block.ties["vss"].append(substrate_tie(block, -16.0, 16.0, y))

    # input pair, common centroid, and the start-up pull-down on a1 and a2
    y += 1.6
    strips, gates = units("ABBAABBA", {"A": "a1", "B": "a2"}, {"A": "inp", "B": "inn"}, "tail")
    rows["pair"] = Row(block, "nmosHV", 10, 1.0, -12.4, y, strips, gates, "tail", order=["a1", "a2"])
    rows["startup_pull"] = Row(block, "nmosHV", 0.5, 1.0, -17.6, y + 4.0, ["a1", "vss", "a2"], ["kick", "kick"], None)

    # loads and 3:1 output mirrors, common centroid
    y = rows["pair"].gate_top + 4.0
    block.ties["vdd"].append(well_tie(block, -17.0, 17.0, y - 2.0))
    well_bottom = y - 2.74
    strips, gates = units("5553666446663555", {"3": "a1", "4": "a2", "5": "p1", "6": "p2"},
                          {"3": "c", "4": "c", "5": "a1", "6": "a2"}, "vdd")
    rows["mirror"] = Row(block, "pmosHV", 3, 0.6, -16.6, y, strips, gates, "vdd", order=["a1", "p1", "p2", "a2"])
    block.box("Metal1", rows["mirror"].left, y - 1.6, rows["mirror"].right, y - 0.9)

    # output cascodes, and the start-up pull-up above them
    y = rows["mirror"].gate_top + 1.6
    for side, x, output, source in (("p", -16.0, "outp", "p1"), ("n", 9.0, "outn", "p2")):
        strips, gates = units("CCC", {"C": output}, {"C": "pcasc"}, source)
        rows["cascode_" + side] = Row(block, "pmosHV", 5, 0.5, x, y, strips, gates, source)
    y = rows["cascode_p"].gate_top + 2.2
    rows["startup_load"] = Row(block, "pmosHV", 0.3, 10.0, -10.5, y, ["vdd", "su1", "kick"], ["pcasc", "pcasc"], None)
    block.box("NWell", -17.5, well_bottom, 17.5, rows["startup_load"].top + 0.8)

    # output sinks with their cascodes, one tie between them, and the start-up detector on top
    y = rows["startup_load"].gate_top + 2.5
    for side, x, output, source in (("p", -16.0, "outp", "n1"), ("n", 9.0, "outn", "n2")):
        strips, gates = units("CCC", {"C": output}, {"C": "ncasc"}, source)
        rows["sink_cascode_" + side] = Row(block, "nmosHV", 4, 0.5, x, y, strips, gates, source)
    y = rows["sink_cascode_p"].gate_top + 1.0
    block.ties["vss"].append(substrate_tie(block, -16.0, 16.0, y))
    y += 1.6
    strips, gates = units("ABBA", {"A": "n1", "B": "n2"}, {"A": "cmc", "B": "cmc"}, "vss")
    rows["sink"] = Row(block, "nmosHV", 6, 1.0, -6.9, y, strips, gates, "vss", order=["n1", "n2"])
    y = rows["sink"].gate_top + 1.8
    rows["startup_detect"] = Row(block, "nmosHV", 0.3, 10.0, -10.5, y, ["vss", "kick", "vss"], ["outp", "outn"], None)

    # load resistors, each side a, then the folded gain-4 segment b and gain-8 segment c, so that c closes
    # in the middle of the column; the c bars hang from the top line of the b bars, so every head that joins
    # another at the top lies on one line whatever the segments' lengths
    bottom = rows["mirror"].rail_y - 0.3
    top = bottom + high / 2
    column = (("dummy_low", low, bottom), ("r1a", low, bottom), ("r1b1", high / 2, bottom), ("r1b2", high / 2, bottom),
              ("r1c1", eight / 2, top - eight / 2), ("r1c2", eight / 2, top - eight / 2),
              ("r2c2", eight / 2, top - eight / 2), ("r2c1", eight / 2, top - eight / 2),
              ("r2b2", high / 2, bottom), ("r2b1", high / 2, bottom), ("r2a", low, bottom), ("dummy_high", high / 2, bottom))
    block.heads = {name: resistor(block, length, 21.0 + 2.0 * k, start)
                   for k, (name, length, start) in enumerate(column)}
    return block


def route(block):
    rows, heads = block.rows, block.heads

    # start-up
    block.riser("kick", -19.2, [rows["startup_load"].reach("kick", -19.2), rows["startup_detect"].reach("kick", -19.2),
                                rows["startup_pull"].reach("kick", -19.2, gate=True)])

    # outputs
    block.riser("outp", -18.4, [rows["cascode_p"].reach("outp", -18.4), rows["sink_cascode_p"].reach("outp", -18.4),
                                rows["startup_detect"].reach("outp", -18.4, gate=True)])
    block.riser("outn", 18.6, [rows["cascode_n"].reach("outn", 18.6), rows["sink_cascode_n"].reach("outn", 18.6),
                               rows["startup_detect"].reach("outn", 18.6, gate=True)])

    # cascode gates
    rows["cascode_n"].reach("pcasc", rows["cascode_p"].gate_tracks["pcasc"][0], gate=True)
    block.riser("pcasc", -19.9, [rows["cascode_p"].reach("pcasc", -19.9, gate=True),
                                 rows["startup_load"].reach("pcasc", -19.9, gate=True)])
    rows["sink_cascode_n"].reach("ncasc", rows["sink_cascode_p"].gate_tracks["ncasc"][0], gate=True)
    block.riser("ncasc", 19.4, [rows["tail_cascode"].reach("ncasc", 19.4, gate=True),
                                rows["sink_cascode_n"].reach("ncasc", 19.4, gate=True)])

    # tail
    block.riser("tail", 4.8, [rows["tail_cascode"].reach("tail", 4.8), rows["pair"].reach("tail", 4.8)])
    block.riser("t1", 0.3, [rows["tail"].reach("t1", 0.3), rows["tail_cascode"].reach("t1", 0.3)])

    # mirror gates and drains
    block.riser("a1", -1.4, [rows["pair"].reach("a1", -1.4), rows["startup_pull"].reach("a1", -1.4),
                             rows["mirror"].reach("a1", -1.4), rows["mirror"].reach("a1", -1.4, gate=True)])
    block.riser("a2", 1.6, [rows["pair"].reach("a2", 1.6), rows["startup_pull"].reach("a2", 1.6),
                            rows["mirror"].reach("a2", 1.6), rows["mirror"].reach("a2", 1.6, gate=True)])
    block.riser("p1", -12.0, [rows["mirror"].reach("p1", -12.0), rows["cascode_p"].reach("p1", -12.0)])
    block.riser("p2", 12.0, [rows["mirror"].reach("p2", 12.0), rows["cascode_n"].reach("p2", 12.0)])

    # sinks
    block.riser("n1", -9.0, [rows["sink_cascode_p"].reach("n1", -9.0), rows["sink"].reach("n1", -9.0)])
    block.riser("n2", 9.0, [rows["sink_cascode_n"].reach("n2", 9.0), rows["sink"].reach("n2", 9.0)])

    # load resistors, joined head to head on metal1
    def join(first, second, end, net=None):
        (x1, y1), (x2, y2) = heads[first][end], heads[second][end]
        block.box("Metal1", x1, min(y1, y2) - 0.15, x2, max(y1, y2) + 0.15)
        if net:
            block.text("Metal1", net, x1, y1)

    join("r1a", "r1b1", 1)
    join("r1b1", "r1b2", 0, "r1mid")
    join("r1b2", "r1c1", 1)
    join("r1c1", "r1c2", 0, "r1g8mid")
    join("r1c2", "r2c2", 1)
    join("r2c2", "r2c1", 0, "r2g8mid")
    join("r2c1", "r2b2", 1)
    join("r2b2", "r2b1", 0, "r2mid")
    join("r2b1", "r2a", 1)
    for name, net in (("r1a", "a1"), ("r2a", "a2")):
        x, y = heads[name][0]
        block.head(x, y)
        block.riser(net, x, [rows["mirror"].reach(net, x, gate=True), (x, y)])

    # rl switches in a well of their own above the resistors: the gain-4 pair, and the gain-8 pair above it
    middle = (heads["r1c2"][1][0] + heads["r2c2"][1][0]) / 2
    top = max(head[1][1] for head in heads.values())
    strips, gates = units("12", {"1": "r1", "2": "r2"}, {"1": "rl4", "2": "rl4"}, "c")
    switch = rows["switch"] = Row(block, "pmosHV", 2, 0.4, middle - 2.5, top + 2.4, strips, gates, "c")
    strips, gates = units("12", {"1": "r1g8", "2": "r2g8"}, {"1": "rl8", "2": "rl8"}, "c")
    switch8 = rows["switch8"] = Row(block, "pmosHV", 2, 0.4, middle - 2.5, switch.gate_top + 1.6, strips, gates, "c")
    tie = well_tie(block, switch.left - 0.5, switch.right + 0.5, switch8.gate_top + 1.4)
    block.ties["vdd"].append(tie)
    block.box("NWell", switch.left - 1.0, switch.bottom - 0.4, switch.right + 1.0, tie[2] + 0.74)
    block.head(middle, heads["r1c2"][1][1])
    block.riser("c", middle, [rows["mirror"].reach("c", middle, gate=True), (middle, heads["r1c2"][1][1]),
                              switch.reach("c", middle), switch8.reach("c", middle)])
    for name, net, row in (("r1a", "r1", switch), ("r2a", "r2", switch)):
        x, y = heads[name][1]
        block.head(x, y)
        block.riser(net, x, [(x, y), row.reach(net, x)])
    for first, second, net in (("r1b2", "r1c1", "r1g8"), ("r2c1", "r2b2", "r2g8")):
        x = (heads[first][1][0] + heads[second][1][0]) / 2
        y = heads[first][1][1]
        block.head(x, y)
        block.riser(net, x, [(x, y), switch8.reach(net, x)])

    # supplies
    vss_points = [rows["tail"].reach("vss", -20.6), rows["startup_pull"].reach("vss", -20.6),
                  rows["sink"].reach("vss", -20.6), rows["startup_detect"].reach("vss", -20.6)]
    for net, x, points in (("vss", -20.6, vss_points), ("vdd", 47.0, [rows["startup_load"].reach("vdd", 47.0)])):
        for left, right, y in block.ties[net]:
            block.metal2(y, min(left, x), max(right, x))
            points.append((x, y))
        block.riser(net, x, points)

    # dummies on vss, from the tie below the pair
    left, right, tie_y = block.ties["vss"][0]
    block.metal2(tie_y, right, heads["dummy_high"][0][0])
    for name in ("dummy_low", "dummy_high"):
        (x, bottom_y), (_, top_y) = heads[name]
        block.box("Metal1", x - 0.48, bottom_y, x + 0.48, top_y)
        block.head(x, bottom_y)
        block.riser("vss", x, [(x, tie_y), (x, bottom_y)])

    # ports on metal with pins, and the inner nets that benches probe as text alone
    for net in ("vdd", "vss", "outp", "outn", "ncasc", "pcasc"):
        block.label("Metal3", net, *block.risers[net])
    for row, net in (("pair", "inp"), ("pair", "inn"), ("sink", "cmc"), ("tail", "nbias"), ("switch", "rl4"), ("switch8", "rl8")):
        left, right, y = rows[row].gate_tracks[net]
        block.label("Metal2", net, (left + right) / 2, y)
    for net in ("a1", "a2", "c", "kick", "n1", "n2", "p1", "p2", "r1", "r2", "r1g8", "r2g8", "t1", "tail"):
        block.text("Metal3", net, *block.risers[net])
    left, right, y = rows["startup_load"].tracks["su1"]
    block.text("Metal2", "su1", (left + right) / 2, y)
    return block


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ota_core.py")
    parser.add_argument("--out", default="build/gds/ota.gds")
    parser.add_argument("--rl-low-um", type=float, default=23.0, help="rl segment used in both ranges")
    parser.add_argument("--rl-high-um", type=float, default=45.0,
                        help="rl segment added in gain-4 and gain-8 amplify, drawn as two bars")
    parser.add_argument("--rl-g8-um", type=float, default=34.0, help="rl segment added in gain-8 amplify, drawn as two bars")
    args = parser.parse_args(argv)
    work = os.path.abspath(os.path.join(os.path.dirname(args.out), "pcell"))
    os.makedirs(work, exist_ok=True)
    tempfile.tempdir = work
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    block = route(draw(args.rl_low_um, args.rl_high_um, args.rl_g8_um))
    block.write(args.out)


if __name__ == "__main__":
    main()
