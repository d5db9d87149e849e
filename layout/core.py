import argparse
import math
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN_PURPOSE = 25
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# RULES
GRID = 0.005
CONTACT = 0.16
CONTACT_PITCH = 0.36
ACTIVE_OVER_CONTACT = 0.07
CONTACT_TO_GATE = 0.11
GATE_EXTENSION = 0.18
VIA = 0.19
VIA_PITCH = 0.45
STRIP = 0.26             # metal1 over a contact column
TRACK = 0.4              # metal2 track
TRACK_PITCH = 0.8
BUS = 0.5                # metal1 bus column of a block's side channel
BUS_PITCH = 1.0
PSD_OVER_ACTIVE = 0.18
WELL_OVER_ACTIVE = 0.62
TAP = 0.5                # tap strip height
PAD = 1.0                # port pad and the landings of the plate stacks


def snap(value):
    return round(value / GRID) * GRID


# SHAPES

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=PIN_PURPOSE))


def contacts(cell, x0, y0, x1, y1):
    """Contacts filling a rectangle that already holds the enclosures."""
    columns = max(1, int((x1 - x0 - CONTACT) / CONTACT_PITCH) + 1)
    rows = max(1, int((y1 - y0 - CONTACT) / CONTACT_PITCH) + 1)
    left = (x0 + x1) / 2 - ((columns - 1) * CONTACT_PITCH + CONTACT) / 2
    bottom = (y0 + y1) / 2 - ((rows - 1) * CONTACT_PITCH + CONTACT) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * CONTACT_PITCH, bottom + row * CONTACT_PITCH
            rect(cell, CONT, x, y, x + CONTACT, y + CONTACT)


def via(cell, x, y, lower, upper, size=None):
    """Via stack from metal level lower to upper (1 to 5) centred on (x, y), with landing pads."""
    pad = size or 0.3
    for level in range(lower, upper):
        rect(cell, VIAS[level - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for level in range(lower, upper + 1):
        rect(cell, METALS[level - 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


# DEVICES

class Row:
    """A row of gate fingers on one active strip, with shared diffusion between neighbours.

    diffusion holds len(gates) + 1 net names, gates one net name a finger. Every diffusion column is
    contacted over the whole finger width, and every gate is contacted below the active."""

    def __init__(self, cell, x, y, kind, width, length, diffusion, gates):
        assert len(diffusion) == len(gates) + 1
        self.cell, self.x, self.y, self.kind = cell, x, y, kind
        self.width, self.length = width, length
        self.diffusion, self.gates = diffusion, gates
        end = ACTIVE_OVER_CONTACT + CONTACT + CONTACT_TO_GATE
        inner = CONTACT + 2 * CONTACT_TO_GATE
        self.columns = []
        self.gate_centres = []
        position = x + ACTIVE_OVER_CONTACT + CONTACT / 2
        for index in range(len(gates) + 1):
            self.columns.append(position)
            if index < len(gates):
                self.gate_centres.append(position + CONTACT / 2 + CONTACT_TO_GATE + length / 2)
                position += length + inner
        self.right = x + 2 * end + len(gates) * length + (len(gates) - 1) * inner
        self.gate_bottom = y - 0.6
        self.draw()

    def draw(self):
        cell, x, y, w = self.cell, self.x, self.y, self.width
        rect(cell, ACTIV, x, y, self.right, y + w)
        for centre in self.columns:
            contacts(cell, centre - CONTACT / 2, y + ACTIVE_OVER_CONTACT, centre + CONTACT / 2, y + w - ACTIVE_OVER_CONTACT)
            rect(cell, METAL1, centre - STRIP / 2, y + 0.02, centre + STRIP / 2, y + w - 0.02)
        for centre in self.gate_centres:
            half = self.length / 2
            rect(cell, GATPOLY, centre - half, self.gate_bottom, centre + half, y + w + GATE_EXTENSION)
            rect(cell, CONT, centre - CONTACT / 2, y - 0.53, centre + CONTACT / 2, y - 0.37)
        if self.kind == "pmos":
            rect(cell, PSD, x - PSD_OVER_ACTIVE, self.gate_bottom - 0.1, self.right + PSD_OVER_ACTIVE, y + w + 0.4)

    def bbox(self):
        return self.x, self.gate_bottom, self.right, self.y + self.width + GATE_EXTENSION

    def diffusion_tracks(self, nets):
        """Metal2 tracks over the active, one for each net in order, bottom up; returns their centres."""
        pitch = self.width / len(nets)
        assert pitch >= TRACK + 0.21, "too many diffusion nets for the finger width"
        return {net: self.y + pitch * (index + 0.5) for index, net in enumerate(nets)}

    def strap_diffusion(self, tracks, x0, x1):
        """Joins every diffusion column to the metal2 track of its net; tracks run from x0 to x1."""
        for net, centre in tracks.items():
            rect(self.cell, METAL2, x0, centre - TRACK / 2, x1, centre + TRACK / 2)
        for column, net in zip(self.columns, self.diffusion):
            if net in tracks:
                via(self.cell, column, tracks[net], 1, 2, size=STRIP)

    def gate_tracks(self, nets):
        """Metal2 tracks below the gate contacts, one for each net, top down; returns their centres."""
        return {net: self.gate_bottom - 0.6 - index * TRACK_PITCH for index, net in enumerate(nets)}

    def strap_gates(self, tracks, x0, x1):
        """Drops a metal1 stub from each gate contact to the metal2 track of its net."""
        for net, centre in tracks.items():
            rect(self.cell, METAL2, x0, centre - TRACK / 2, x1, centre + TRACK / 2)
        for gate, net in zip(self.gate_centres, self.gates):
            if net in tracks:
                rect(self.cell, METAL1, gate - STRIP / 2, tracks[net] - 0.2, gate + STRIP / 2, self.y - 0.32)
                via(self.cell, gate, tracks[net], 1, 2, size=STRIP)

    def strap(self, diffusion_nets, gate_nets):
        """Diffusion tracks over the active and gate tracks under it, each as long as the row."""
        tracks = self.diffusion_tracks(diffusion_nets)
        self.strap_diffusion(tracks, self.x, self.right)
        gates = self.gate_tracks(gate_nets)
        self.strap_gates(gates, self.x, self.right)
        return tracks, gates

    def strap_columns(self, net, y0, y1):
        """Runs the metal1 strips of the columns of net from y0 to y1, into a tie strip or onto a track."""
        for column, name in zip(self.columns, self.diffusion):
            if name == net:
                column_strap(self.cell, column, y0, y1)

    def join_gates(self):
        """A poly bar under the row, for a row whose fingers share one gate net."""
        rect(self.cell, GATPOLY, self.gate_centres[0] - self.length / 2, self.gate_bottom,
             self.gate_centres[-1] + self.length / 2, self.y - 0.3)


def row_length(fingers, length):
    end = ACTIVE_OVER_CONTACT + CONTACT + CONTACT_TO_GATE
    return 2 * end + fingers * length + (fingers - 1) * (CONTACT + 2 * CONTACT_TO_GATE)


def column_strap(cell, x, y0, y1):
    rect(cell, METAL1, x - STRIP / 2, y0, x + STRIP / 2, y1)


def tap_strip(cell, x0, x1, y, kind):
    """A horizontal well or substrate tie, TAP high from y, with metal1 over it.
    An ntap must lie in an n-well that the caller draws; a ptap gets its own pSD."""
    rect(cell, ACTIV, x0, y, x1, y + TAP)
    contacts(cell, x0 + ACTIVE_OVER_CONTACT, y + ACTIVE_OVER_CONTACT, x1 - ACTIVE_OVER_CONTACT, y + TAP - ACTIVE_OVER_CONTACT)
    rect(cell, METAL1, x0 + 0.02, y + 0.02, x1 - 0.02, y + TAP - 0.02)
    if kind == "ptap":
        rect(cell, PSD, x0 - 0.03, y - 0.03, x1 + 0.03, y + TAP + 0.03)


def tap_ring(cell, x0, y0, x1, y1, kind="ptap"):
    """A closed ring of tie strips whose outer edge is the rectangle given."""
    tap_strip(cell, x0, x1, y0, kind)
    tap_strip(cell, x0, x1, y1 - TAP, kind)
    for x in (x0, x1 - TAP):
        rect(cell, ACTIV, x, y0, x + TAP, y1)
        contacts(cell, x + ACTIVE_OVER_CONTACT, y0 + TAP, x + TAP - ACTIVE_OVER_CONTACT, y1 - TAP)
        rect(cell, METAL1, x + 0.02, y0 + 0.02, x + TAP - 0.02, y1 - 0.02)
        if kind == "ptap":
            rect(cell, PSD, x - 0.03, y0 - 0.03, x + TAP + 0.03, y1 + 0.03)


def well(cell, x0, y0, x1, y1):
    rect(cell, NWELL, x0 - WELL_OVER_ACTIVE, y0 - WELL_OVER_ACTIVE, x1 + WELL_OVER_ACTIVE, y1 + WELL_OVER_ACTIVE)


def bus(cell, x, y0, y1):
    rect(cell, METAL1, x - BUS / 2, y0, x + BUS / 2, y1)


def thick_oxide(cell, margin=1.0):
    (x0, y0), (x1, y1) = cell.bounding_box()
    rect(cell, THICKGATEOX, x0 - margin, y0 - margin, x1 + margin, y1 + margin)


# WIRING

class Channel:
    """Vertical metal1 buses, one a net, which metal2 tracks reach sideways with a via1 on the bus."""

    def __init__(self, cell, buses):
        self.cell, self.x, self.levels = cell, dict(buses), {}
        self.right = max(self.x.values()) + BUS / 2

    def land(self, net, y):
        via(self.cell, self.x[net], y, 1, 2)
        self.levels.setdefault(net, []).append(y)
        return self.x[net]

    def reach(self, net, y, x_from):
        """A metal2 track at y from x_from to the bus of net."""
        rect(self.cell, METAL2, x_from, y - TRACK / 2, self.x[net], y + TRACK / 2)
        return self.land(net, y)

    def draw(self, spans=None):
        """Each bus from its lowest track to its highest, or over the levels that spans gives its net."""
        for net in self.levels:
            levels = (spans or self.levels)[net]
            bus(self.cell, self.x[net], min(levels) - BUS / 2, max(levels) + BUS / 2)


def bus_row(x, nets, pitch=BUS_PITCH):
    """Bus positions from x on, one pitch apart; a negative pitch runs leftwards."""
    return {net: x + index * pitch for index, net in enumerate(nets)}


def riser(cell, x, y0, y1):
    """A metal1 column from a metal2 track at y0 up to y1."""
    via(cell, x, y0, 1, 2)
    bus(cell, x, y0 - 0.25, y1)


def pad(cell, net, x, y, lower=1):
    via(cell, x, y, lower, 3, size=PAD)
    label(cell, METAL3, net, x, y)


# SCHEMATIC PORTS AND PARAMETERS

def spice_ports(block):
    text = (ROOT / "circuits" / f"{block}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{block}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SystemExit(f"circuits/{block}.spice has no subcircuit {block}")
    return [word for word in match[1].split() if "=" not in word]


def spice_parameter(block, name):
    text = (ROOT / "circuits" / f"{block}.spice").read_text()
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise SystemExit(f"circuits/{block}.spice has no parameter {name}")
    return float(match[1])


# INPUT TRANSCONDUCTOR PLAN
PAIR_WIDTH = 10.0
PAIR_LENGTH = 0.8
PAIR_ROWS = 6
PAIR_UNITS = 40          # two-finger units a row, half of them each device's
REPLICA_UNITS = 30
REPLICA_TRACKS = (2.5, 5.0)   # kept low, under the pad feeds beside the top replica row
TAIL_WIDTH = 7.5
TAIL_LENGTH = 10.0
TAIL_ROWS = 2
TAIL_DRAINS = ["SOURCE", "SOURCE", "RSOURCE", "SOURCE", "SOURCE"]   # one drain column a finger pair

# SPACINGS
TAP_GAP = 0.45           # active top to the ntap above it, just past the pSD
GATE_DROP = 0.85         # active bottom to the first gate track
GATE_PITCH = 0.65
STUB_CLEARANCE = 0.2     # ntap metal1 to the gate stubs of the row above
WELL_SPAN = 3.04         # ntap top to the active in the next n-well: 0.62 + 1.8 + 0.62
RING_TO_ROW = 1.9
RING_TO_WELL = 0.62
CLEARANCE = 0.3          # metal gap beside the ring, the buses and the pads
CHANNEL_BUSES = 5
CHANNEL_TO_ROW = 0.55    # innermost bus centre to the widest row
PAD_PITCH = 3.0
PAD_DROP = 2.0           # pad centres below the ring's outer top edge

LEFT_BUSES = ["VTAIL", "REP", "FN", "INP", "SOURCE"]     # outer to inner
RIGHT_BUSES = ["VDD", "RSOURCE", "FP", "INN", "SOURCE"]
LEFT_PADS = ["VTAIL", "REP", "FN", "INP"]                # outer to inner
RIGHT_PADS = ["VDD", "VSS", "FP", "INN"]
PARTNERS = {"INP": "INN", "INN": "INP", "FN": "FP", "FP": "FN"}
FEED_LEVELS = {"INP": 0, "INN": 0, "FN": 1, "FP": 1, "REP": 2, "VTAIL": 3, "VDD": 3}   # top down


def centroid_pattern(units, flipped):
    """Units of devices A and B in ABBA order, or BAAB when flipped."""
    group = "BAAB" if flipped else "ABBA"
    return (group * (units // 4 + 1))[:units]


def unit_row(cell, x, y, pattern, drains, gates, source, width, length):
    """A row of two-finger units (source, drain, source) in the order of pattern, with a dummy
    finger at each end whose gate the caller ties to the source."""
    diffusion = [source, source]
    fingers = [source]
    for unit in pattern:
        diffusion += [drains[unit], source]
        fingers += [gates[unit]] * 2
    diffusion.append(source)
    fingers.append(source)
    return Row(cell, x, y, "pmos", width, length, diffusion, fingers)


def tie_end_gates(row):
    """Joins the gate of each end finger to its outer diffusion column, which makes the end
    fingers dummies with drain, source and gate on one net."""
    ends = ((row.columns[0], row.gate_centres[0]), (row.columns[-1], row.gate_centres[-1]))
    for column, gate in ends:
        side = 1 if gate > column else -1
        rect(row.cell, METAL1, column - side * STRIP / 2, row.y - 0.58, gate + side * STRIP / 2, row.y - 0.32)
        rect(row.cell, METAL1, column - STRIP / 2, row.y - 0.58, column + STRIP / 2, row.y + 0.1)


def gate_levels(row, nets):
    """Gate track centres under a row, packed closer than Row.gate_tracks, first net on top."""
    return {net: row.y - GATE_DROP - index * GATE_PITCH for index, net in enumerate(nets)}


def row_gap(tracks):
    """Ntap top to the active of the next row in the same n-well, with its gate tracks between."""
    return snap(STUB_CLEARANCE + GATE_DROP + (tracks - 1) * GATE_PITCH + TRACK / 2)


def draw_gm_in():
    cell = gdstk.Cell("gm_in")
    pair_span = row_length(2 * PAIR_UNITS + 2, PAIR_LENGTH)
    replica_span = row_length(2 * REPLICA_UNITS + 2, PAIR_LENGTH)
    tail_fingers = 2 * len(TAIL_DRAINS)
    tail_span = row_length(tail_fingers, TAIL_LENGTH)
    widest = max(pair_span, replica_span, tail_span)

    # SIDE CHANNELS
    first_bus = TAP + CLEARANCE + BUS / 2
    width = snap(2 * (first_bus + (CHANNEL_BUSES - 1) * BUS_PITCH + CHANNEL_TO_ROW) + widest)
    centre = width / 2
    left = Channel(cell, bus_row(first_bus, LEFT_BUSES))
    right = Channel(cell, bus_row(width - first_bus, RIGHT_BUSES, -BUS_PITCH))

    def gate_pair(row, first):
        tracks = gate_levels(row, [first, "INN" if first == "INP" else "INP"])
        row.strap_gates({"INP": tracks["INP"]}, left.land("INP", tracks["INP"]), row.right)
        row.strap_gates({"INN": tracks["INN"]}, row.x, right.land("INN", tracks["INN"]))

    # TAIL
    x = snap(centre - tail_span / 2)
    y = RING_TO_ROW
    bottom = y
    diffusion = ["VDD"]
    for drain in TAIL_DRAINS:
        diffusion += [drain, "VDD"]
    for index in range(TAIL_ROWS):
        row = Row(cell, x, y, "pmos", TAIL_WIDTH, TAIL_LENGTH, diffusion, ["VTAIL"] * tail_fingers)
        row.join_gates()
        tracks = row.diffusion_tracks(["SOURCE", "VDD", "RSOURCE"])
        row.strap_diffusion({"SOURCE": tracks["SOURCE"]}, left.land("SOURCE", tracks["SOURCE"]),
                            right.land("SOURCE", tracks["SOURCE"]))
        for net in ("VDD", "RSOURCE"):
            row.strap_diffusion({net: tracks[net]}, row.x, right.land(net, tracks[net]))
        gates = gate_levels(row, ["VTAIL"])
        row.strap_gates(gates, left.land("VTAIL", gates["VTAIL"]), row.right)

        tap = y + TAIL_WIDTH + TAP_GAP
        tap_strip(cell, row.x, row.right, tap, "ntap")
        row.strap_columns("VDD", row.y + row.width - 0.02, tap + TAP / 2)
        y = tap + TAP + row_gap(1)
    well(cell, x, bottom, x + tail_span, tap + TAP)

    # REPLICA AND PAIR
    # Rows of ABBA units alternate with rows of BAAB units, and the replica rows below and
    # above the pair do the same, so every device has its centroid at the array centre.
    replica = {"drains": {"A": "REP", "B": "REP"}, "gates": {"A": "INP", "B": "INN"}, "source": "RSOURCE"}
    pair = {"drains": {"A": "FN", "B": "FP"}, "gates": {"A": "INP", "B": "INN"}, "source": "SOURCE"}
    blocks = ((replica, 1, REPLICA_UNITS, False), (pair, PAIR_ROWS, PAIR_UNITS, False), (replica, 1, REPLICA_UNITS, True))
    y = tap + TAP + WELL_SPAN
    for group, rows, units, first in blocks:
        span = row_length(2 * units + 2, PAIR_LENGTH)
        x = snap(centre - span / 2)
        bottom = y
        source = group["source"]
        for index in range(rows):
            flipped = first != (index % 2 == 1)
            pattern = centroid_pattern(units, flipped)
            row = unit_row(cell, x, y, pattern, group["drains"], group["gates"], source, PAIR_WIDTH, PAIR_LENGTH)
            tie_end_gates(row)
            gate_pair(row, "INN" if flipped else "INP")

            if group is pair:
                tracks = row.diffusion_tracks(["FP", "FN"] if flipped else ["FN", "FP"])
                row.strap_diffusion({"FN": tracks["FN"]}, left.land("FN", tracks["FN"]), row.right)
                row.strap_diffusion({"FP": tracks["FP"]}, row.x, right.land("FP", tracks["FP"]))
            else:
                tracks = {"REP": y + REPLICA_TRACKS[0], "RSOURCE": y + REPLICA_TRACKS[1]}
                row.strap_diffusion({"REP": tracks["REP"]}, left.land("REP", tracks["REP"]), row.right)
                row.strap_diffusion({"RSOURCE": tracks["RSOURCE"]}, row.x, right.land("RSOURCE", tracks["RSOURCE"]))

            tap = y + PAIR_WIDTH + TAP_GAP
            tap_strip(cell, row.x, row.right, tap, "ntap")
            row.strap_columns(source, row.y + row.width - 0.02, tap + TAP / 2)
            if group is pair:
                rect(cell, METAL1, left.x["SOURCE"], tap + 0.02, row.x + 0.3, tap + TAP - 0.02)
                rect(cell, METAL1, row.right - 0.3, tap + 0.02, right.x["SOURCE"], tap + TAP - 0.02)
                for side in (left, right):
                    side.levels["SOURCE"].append(tap + TAP / 2)
            y = tap + TAP + row_gap(2)
        well(cell, x, bottom, x + span, tap + TAP)
        y = tap + TAP + WELL_SPAN

    # PADS
    # The pads sit beside the top replica row, which is narrower than the pair, so the ring
    # closes just past that row's n-well.
    height = snap(tap + TAP + RING_TO_WELL + WELL_OVER_ACTIVE + TAP)
    pad_y = height - PAD_DROP
    pads = {}
    for index, (outer, inner) in enumerate(zip(LEFT_PADS, RIGHT_PADS)):
        offset = left.x["SOURCE"] + BUS / 2 + CLEARANCE + PAD / 2 + index * PAD_PITCH
        pads[outer], pads[inner] = offset, width - offset
    lowest = pad_y - PAD / 2 - CLEARANCE - TRACK - max(FEED_LEVELS.values()) * GATE_PITCH
    assert max(pads[net] for net in LEFT_PADS) + PAD / 2 + CLEARANCE < row.x, "pads overlap the top replica row"
    assert lowest - CLEARANCE > row.y + REPLICA_TRACKS[1] + TRACK / 2, "pad feeds cross the top replica tracks"
    for net, x in pads.items():
        pad(cell, net, x, pad_y)
        if net == "VSS":
            rect(cell, METAL1, x - BUS / 2, pad_y, x + BUS / 2, height - TAP / 2)
            continue
        level = pad_y - PAD / 2 - CLEARANCE - TRACK / 2 - FEED_LEVELS[net] * GATE_PITCH
        via(cell, x, level, 1, 2)
        (left if x < centre else right).reach(net, level, x)
        rect(cell, METAL1, x - BUS / 2, level, x + BUS / 2, pad_y)

    # BUSES
    # A signal bus runs as far as its partner's, so both carry the same wire.
    levels = {}
    for side in (left, right):
        for net, ys in side.levels.items():
            levels.setdefault(net, []).extend(ys)
    spans = {net: ys + levels.get(PARTNERS.get(net), []) for net, ys in levels.items()}
    left.draw(spans)
    right.draw(spans)

    tap_ring(cell, 0.0, 0.0, width, height)
    thick_oxide(cell)
    return cell


# FEEDBACK TRANSCONDUCTOR PLAN
FEEDBACK_TAIL_WIDTH = 12.0
FEEDBACK_TAIL_LENGTH = 12.0
SINK_WIDTH = 5.0
SINK_LENGTH = 25.0
WELL_GAP = 1.9           # PWell between n-wells of different nets
FEEDBACK_RING_TO_WELL = 0.7       # substrate ring to an n-well
GATE_BAND = 1.6          # active bottom to the metal below one gate track
TAP_CLEARANCE = 0.8      # active top to the ntap above it, past the pSD
STRIP_GAP = 0.7          # between active strips of one row, for pSD.b
FEEDBACK_PAD_PITCH = 4.0


def unit_pattern(m_split):
    """Unit roles along one input row: two Mmain units with the row centre as their centroid,
    among 2 * m_split Msub units."""
    outer = round(2 * m_split / 3)
    middle = 2 * (m_split - outer)
    return ["Msub"] * outer + ["Mmain"] + ["Msub"] * middle + ["Mmain"] + ["Msub"] * outer


def input_side(name, source, gate, main_drain, pattern, x, width, length, unit_fingers):
    """One input row in its own n-well tied to the source, drawn with the active bottom at y = 0
    and the gate track below it. Returns the cell, the row and the track centres by net."""
    side = gdstk.Cell(name)
    diffusion = [source]
    for role in pattern:
        drain = main_drain if role == "Mmain" else "VSS"
        diffusion += [drain, source] * (unit_fingers // 2)
    row = Row(side, x, 0.0, "pmos", width, length, diffusion, [gate] * (len(diffusion) - 1))
    row.join_gates()
    tracks, gates = row.strap([source, "VSS", main_drain], [gate])

    tap_y = width + TAP_CLEARANCE
    tap_strip(side, row.x, row.right, tap_y, "ntap")
    row.strap_columns(source, width - 0.1, tap_y + TAP / 2)
    well(side, row.x, row.gate_bottom, row.right, tap_y + TAP)
    return side, row, {**tracks, **gates}


def draw_gm_fb():
    m_split = int(spice_parameter("gm_fb", "m_split"))
    unit_fingers = int(spice_parameter("gm_fb", "unit_ng"))
    unit_length = spice_parameter("gm_fb", "unit_l")
    finger_width = spice_parameter("gm_fb", "unit_w") / unit_fingers
    triode_width = spice_parameter("gm_fb", "triode_w")
    triode_length = spice_parameter("gm_fb", "triode_l")

    pattern_p = unit_pattern(m_split)
    pattern_n = unit_pattern(m_split)

    cell = gdstk.Cell("gm_fb")

    # FLOORPLAN
    tail_drains = [["SP", "SN", "SOURCE_CM", "SP", "SN"], ["SN", "SP", "SOURCE_CM", "SN", "SP"]]
    tail_fingers = 2 * len(tail_drains[0]) - 2
    input_fingers = len(pattern_p) * unit_fingers
    replica_width = row_length(1, triode_length)
    halves_width = row_length(6, triode_length)
    triode_span = 2 * replica_width + halves_width + 2 * STRIP_GAP
    core_width = max(row_length(tail_fingers, FEEDBACK_TAIL_LENGTH), row_length(input_fingers, unit_length), triode_span)

    left_nets = ["VOCM", "FBP", "FP", "SOURCE_CM", "SP"]     # outer to inner
    right_nets = ["VBN", "FBN", "FN", "VBP", "SN"]
    first_bus = TAP + 1.0
    core_left = first_bus + (len(left_nets) - 1) * BUS_PITCH + BUS / 2 + WELL_OVER_ACTIVE + 0.25
    centre = snap(core_left + core_width / 2)
    width = 2 * centre
    channel = Channel(cell, {**bus_row(first_bus, left_nets), **bus_row(width - first_bus, right_nets, -BUS_PITCH)})

    def connect(net, y, x_edge):
        if net == "VSS":
            ring = TAP / 2 if x_edge < centre else width - TAP / 2
            rect(cell, METAL2, x_edge, y - TRACK / 2, ring, y + TRACK / 2)
            via(cell, ring, y, 1, 2)
        else:
            channel.reach(net, y, x_edge)

    # TRIODE DEGENERATION, REPLICA AND FOLLOWER
    well_bottom_tap = TAP + FEEDBACK_RING_TO_WELL + WELL_OVER_ACTIVE
    follower_y = well_bottom_tap + TAP + GATE_BAND
    triode_y = follower_y + finger_width + GATE_BAND
    triode_left = centre - triode_span / 2

    # Replica fingers at the ends, halves in A B B A A B
    replica_left = Row(cell, triode_left, triode_y, "pmos", triode_width, triode_length,
                       ["SOURCE_CM", "TRIODE_GATE"], ["TRIODE_GATE"])
    halves = Row(cell, replica_left.right + STRIP_GAP, triode_y, "pmos", triode_width, triode_length,
                 ["SP", "MID", "SN", "MID", "SP", "MID", "SN"], ["TRIODE_GATE"] * 6)
    replica_right = Row(cell, halves.right + STRIP_GAP, triode_y, "pmos", triode_width, triode_length,
                        ["TRIODE_GATE", "SOURCE_CM"], ["TRIODE_GATE"])
    halves.join_gates()
    triode_gate = halves.gate_tracks(["TRIODE_GATE"])
    for row in (replica_left, halves, replica_right):
        row.strap_gates(triode_gate, replica_left.x, replica_right.right)
    triode_tracks = halves.diffusion_tracks(["SP", "MID", "SN"])
    halves.strap_diffusion({"MID": triode_tracks["MID"]}, halves.x, halves.right)
    halves.strap_diffusion({"SP": triode_tracks["SP"]}, halves.x, halves.columns[4] + TRACK)
    halves.strap_diffusion({"SN": triode_tracks["SN"]}, halves.columns[2] - TRACK, halves.right)
    connect("SP", triode_tracks["SP"], halves.x)
    connect("SN", triode_tracks["SN"], halves.right)

    # The replica's drain meets its own gate track, which also carries the sink's drain.
    gate_y = triode_gate["TRIODE_GATE"]
    for drain in (replica_left.columns[1], replica_right.columns[0]):
        column_strap(cell, drain, gate_y - TRACK / 2, triode_y + 0.1)
        via(cell, drain, gate_y, 1, 2, size=STRIP)

    triode_tap = triode_y + triode_width + TAP_CLEARANCE
    tap_strip(cell, replica_left.x, replica_right.right, triode_tap, "ntap")
    for source in (replica_left.columns[0], replica_right.columns[1]):
        column_strap(cell, source, triode_y + triode_width - 0.1, triode_tap + TAP / 2)
    via(cell, replica_left.x + 0.3, triode_tap + TAP / 2, 1, 2)
    connect("SOURCE_CM", triode_tap + TAP / 2, replica_left.x + 0.3)

    follower_fingers = 4 * unit_fingers
    follower = Row(cell, triode_left, follower_y, "pmos", finger_width, unit_length,
                   ["SOURCE_CM", "VSS"] * (follower_fingers // 2) + ["SOURCE_CM"], ["VOCM"] * follower_fingers)
    follower.join_gates()
    follower_tracks, follower_gate = follower.strap(["SOURCE_CM", "VSS"], ["VOCM"])
    connect("SOURCE_CM", follower_tracks["SOURCE_CM"], follower.x)
    connect("VSS", follower_tracks["VSS"], follower.x)
    connect("VOCM", follower_gate["VOCM"], follower.x)
    tap_strip(cell, follower.x, follower.right, well_bottom_tap, "ntap")
    follower.strap_columns("SOURCE_CM", well_bottom_tap + TAP / 2, follower_y + 0.1)

    well(cell, replica_left.x, halves.gate_bottom, replica_right.right, triode_tap + TAP)
    well(cell, follower.x, well_bottom_tap, follower.right, halves.gate_bottom)

    # SINK
    sink = Row(cell, replica_right.right - row_length(1, SINK_LENGTH), TAP + GATE_BAND + 0.3, "nmos",
               SINK_WIDTH, SINK_LENGTH, ["TRIODE_GATE", "VSS"], ["VBN"])
    sink_gate = sink.gate_tracks(["VBN"])
    sink.strap_gates(sink_gate, sink.x, sink.right)
    connect("VBN", sink_gate["VBN"], sink.right)
    column_strap(cell, sink.columns[0], sink.y + SINK_WIDTH - 0.1, gate_y + TRACK / 2)
    via(cell, sink.columns[0], gate_y, 1, 2, size=STRIP)
    column_strap(cell, sink.columns[1], TAP / 2, sink.y + 0.1)

    # INPUT ROWS
    # The N side's cell is placed reflected, so both gate tracks face the gap between the wells.
    input_left = centre - row_length(input_fingers, unit_length) / 2
    sides = {}
    for name, source, gate, drain, pattern in (("gm_fb_side_p", "SP", "FBP", "FP", pattern_p),
                                               ("gm_fb_side_n", "SN", "FBN", "FN", pattern_n)):
        sides[source] = input_side(name, source, gate, drain, pattern, input_left, finger_width, unit_length,
                                   unit_fingers)
    side_bottom = sides["SP"][1].gate_bottom - WELL_OVER_ACTIVE
    side_top = finger_width + TAP_CLEARANCE + TAP + WELL_OVER_ACTIVE
    triode_well_top = triode_tap + TAP + WELL_OVER_ACTIVE
    origin_n = triode_well_top + WELL_GAP + side_top
    origin_p = origin_n - 2 * side_bottom + WELL_GAP
    cell.add(gdstk.Reference(sides["SN"][0], (0, origin_n), x_reflection=True))
    cell.add(gdstk.Reference(sides["SP"][0], (0, origin_p)))
    for source, origin, sign, edge in (("SP", origin_p, 1, 0), ("SN", origin_n, -1, 1)):
        _, row, tracks = sides[source]
        x_edge = (row.x, row.right)[edge]
        for net, y in tracks.items():
            if net == "VSS":
                connect(net, origin + sign * y, row.x)
                connect(net, origin + sign * y, row.right)
            else:
                connect(net, origin + sign * y, x_edge)

    # TAILS
    # Each row holds three fingers of either tail and two of the follower's tail, so the two rows
    # together put all three centroids at the middle of the well.
    tail_well = origin_p + side_top + WELL_GAP
    tail_taps = [tail_well + WELL_OVER_ACTIVE]
    tail_rows = []
    y = tail_taps[0] + TAP + GATE_BAND
    for drains in tail_drains:
        diffusion = [drains[0]]
        for drain in drains[1:]:
            diffusion += ["VDD", drain]
        row = Row(cell, centre - row_length(tail_fingers, FEEDBACK_TAIL_LENGTH) / 2, y, "pmos",
                  FEEDBACK_TAIL_WIDTH, FEEDBACK_TAIL_LENGTH, diffusion, ["VBP"] * tail_fingers)
        row.join_gates()
        tracks, gates = row.strap(["SP", "SN", "SOURCE_CM"], ["VBP"])
        connect("SP", tracks["SP"], row.x)
        connect("SOURCE_CM", tracks["SOURCE_CM"], row.x)
        connect("SN", tracks["SN"], row.right)
        connect("VBP", gates["VBP"], row.right)
        tail_rows.append(row)
        y += FEEDBACK_TAIL_WIDTH + GATE_BAND
    tail_taps.append(tail_rows[-1].y + FEEDBACK_TAIL_WIDTH + TAP_CLEARANCE)
    upper, lower = tail_rows[-1], tail_rows[0]
    for tap_y in tail_taps:
        tap_strip(cell, upper.x, upper.right, tap_y, "ntap")
    upper.strap_columns("VDD", tail_taps[0] + TAP / 2, tail_taps[1] + TAP / 2)
    well(cell, lower.x, tail_taps[0], upper.right, tail_taps[1] + TAP)

    # PADS
    pad_order = ["VOCM", "FBP", "FP", "VDD", "VSS", "VBP", "FN", "FBN", "VBN"]
    pad_x = {net: centre + (index - len(pad_order) // 2) * FEEDBACK_PAD_PITCH for index, net in enumerate(pad_order)}
    jog_level = {"FP": 0, "FBP": 1, "VOCM": 2, "VBP": 0, "FN": 1, "FBN": 2, "VBN": 3}
    first_jog = tail_taps[1] + 2 * TAP
    pad_y = first_jog + max(jog_level.values()) * TRACK_PITCH + TRACK / 2 + 0.3 + 0.5
    height = pad_y + 2.0
    for net, level in jog_level.items():
        y = first_jog + level * TRACK_PITCH
        channel.reach(net, y, pad_x[net])
        rect(cell, METAL1, pad_x[net] - 0.15, y - TRACK / 2, pad_x[net] + 0.15, pad_y)
        via(cell, pad_x[net], y, 1, 2)
    rect(cell, METAL1, pad_x["VDD"] - 0.15, tail_taps[1] + TAP / 2, pad_x["VDD"] + 0.15, pad_y)
    rect(cell, METAL1, pad_x["VSS"] - 0.15, pad_y, pad_x["VSS"] + 0.15, height - TAP / 2)
    for net, x in pad_x.items():
        pad(cell, net, x, pad_y)
    channel.draw()

    tap_ring(cell, 0.0, 0.0, width, height)
    cell.flatten()
    thick_oxide(cell)
    return cell


# MIM RULES
MIM_PLATE = 0.6          # Metal5 bottom plate past the MIM
MIM_TOP = 0.04           # TopMetal1 top plate past the MIM
VMIM_SIZE = 0.42
VMIM_PITCH = 1.26
VMIM_INSET = 0.36
TOPVIA = 0.42
TOPVIA_TOPMETAL = 0.42
TOPMETAL = 1.64          # narrowest TopMetal1
METAL5_SPACE = 0.6

# ROWS AND PADS
ROW_TO_TIE = 0.6         # active top to the tie strip above
TIE_TO_ROW = 1.7         # tie strip to the active above, with one gate track between


def substrate_tie(cell, x1, y):
    """A ptap strip from the inner edge of the ring to x1, joined to the ring in metal1."""
    tap_strip(cell, TAP, x1, y, "ptap")
    rect(cell, METAL1, TAP / 2, y + 0.02, TAP * 1.5, y + TAP - 0.02)


def row_line(cell, x, y, kind, width, length, segments, gap=0.3):
    """Rows side by side on one line, each a (diffusion, gates) pair; their diffusion is not shared."""
    rows = []
    for diffusion, gates in segments:
        rows.append(Row(cell, x, y, kind, width, length, diffusion, gates))
        x = rows[-1].right + gap
    return rows


# CAPACITORS

def mim(cell, x, y, side):
    """A square cap_cmim with its MIM's lower-left corner at (x, y), laid out as the kit's cmim cell."""
    rect(cell, MIM, x, y, x + side, y + side)
    rect(cell, METAL5, x - MIM_PLATE, y - MIM_PLATE, x + side + MIM_PLATE, y + side + MIM_PLATE)
    rect(cell, TOPMETAL1, x - MIM_TOP, y - MIM_TOP, x + side + MIM_TOP, y + side + MIM_TOP)
    count = int((side - 2 * VMIM_INSET + VMIM_PITCH - VMIM_SIZE) / VMIM_PITCH + 1e-6)
    inset = snap((side - (count - 1) * VMIM_PITCH - VMIM_SIZE) / 2)
    for column in range(count):
        for line in range(count):
            left, bottom = x + inset + column * VMIM_PITCH, y + inset + line * VMIM_PITCH
            rect(cell, VMIM, left, bottom, left + VMIM_SIZE, bottom + VMIM_SIZE)


def top_plate_terminal(cell, x, y, mim_bottom):
    """Brings a top plate down to metal2 at (x, y) below the MIM: a TopMetal1 tongue and a TopVia1 onto
    a Metal5 island clear of the bottom plate, then a via stack."""
    half = max(TOPMETAL, TOPVIA + 2 * TOPVIA_TOPMETAL) / 2
    rect(cell, TOPMETAL1, x - half, y - TOPVIA / 2 - TOPVIA_TOPMETAL, x + half, mim_bottom)
    rect(cell, TOPVIA1, x - TOPVIA / 2, y - TOPVIA / 2, x + TOPVIA / 2, y + TOPVIA / 2)
    via(cell, x, y, 2, 5, size=PAD)
    assert y + PAD / 2 + METAL5_SPACE <= mim_bottom - MIM_PLATE


def bottom_plate_terminal(cell, x, y, mim_bottom):
    """Brings a bottom plate down to metal2 at (x, y) through a Metal5 tab and a via stack."""
    rect(cell, METAL5, x - PAD / 2, y, x + PAD / 2, mim_bottom - MIM_PLATE)
    via(cell, x, y, 2, 5, size=PAD)


# CMFB

def draw_cmfb():
    cell = gdstk.Cell("cmfb")
    left = 1.2
    tail_width, tail_length = 10.0, 12.0
    pair_width, pair_length = 4.0, 8.0
    load_width, load_length = 12.0, 12.0

    # TAILS
    # Each row holds two fingers of each tail and one of the diode, the diode at alternate ends, so the
    # two tails and the diode share one centroid.
    tail_rows = [
        ["VSS", "SOURCEP", "VSS", "SOURCEN", "VSS", "TAILBIAS"],     # P P N N D
        ["TAILBIAS", "VSS", "SOURCEN", "VSS", "SOURCEP", "VSS"],     # D N N P P
        ["VSS", "SOURCEN", "VSS", "SOURCEP", "VSS", "TAILBIAS"],     # N N P P D
        ["TAILBIAS", "VSS", "SOURCEP", "VSS", "SOURCEN", "VSS"],     # D P P N N
    ]
    tails = []
    y = TAP + TIE_TO_ROW
    for diffusion in tail_rows:
        tails.append(Row(cell, left, y, "nmos", tail_width, tail_length, diffusion, ["TAILBIAS"] * 5))
        y += tail_width + ROW_TO_TIE + TAP + TIE_TO_ROW
    core_right = tails[0].right

    # PAIRS
    # A cross-coupled quad: the sense devices on one diagonal, the references on the other.
    pair_low = y + TRACK_PITCH
    quad_bottom = Row(cell, left, pair_low, "nmos", pair_width, pair_length,
                      ["VCMC", "SOURCEN", "DSENSE"], ["VOCM", "FBN"])       # XREFN, XSENSEN
    pair_high = pair_low + pair_width + ROW_TO_TIE + TAP + TIE_TO_ROW + TRACK_PITCH
    quad_top = Row(cell, left, pair_high, "nmos", pair_width, pair_length,
                   ["DSENSE", "SOURCEP", "VCMC"], ["FBP", "VOCM"])          # XSENSEP, XREFP
    quad = [quad_bottom, quad_top]

    # LOADS
    well_tie = quad_top.y + pair_width + ROW_TO_TIE + TAP + 2 * WELL_OVER_ACTIVE + 0.1
    load_y = well_tie + TAP + 2.45
    load_x = 1.8
    loads = Row(cell, load_x, load_y, "pmos", load_width, load_length,
                ["VCMC", "VDD", "DSENSE", "VDD", "VCMC"], ["DSENSE", "DSENSE", "DSENSE", "VCMC"])
    bias = Row(cell, loads.right + 0.3, load_y, "pmos", load_width, load_length, ["VDD", "TAILBIAS"], ["VBP"])
    height = snap(load_y + load_width + 2 * WELL_OVER_ACTIVE + TAP + 0.1)
    pad_y = height - 2.0

    channel = Channel(cell, bus_row(max(core_right, bias.right) + 1.0,
                                    ["TAILBIAS", "SOURCEP", "SOURCEN", "DSENSE", "VCMC", "FBP", "FBN", "VOCM"]))
    width = snap(channel.right + 1.0 + TAP)

    # TAIL WIRING
    for row in tails:
        tracks, gates = row.strap(["SOURCEP", "SOURCEN", "TAILBIAS"], ["TAILBIAS"])
        for net, y in [*tracks.items(), *gates.items()]:
            channel.reach(net, y, row.right)
        top = row.y + row.width + ROW_TO_TIE
        substrate_tie(cell, core_right + 0.2, top)
        row.strap_columns("VSS", row.y - TIE_TO_ROW - TAP / 2, top + TAP / 2)

    # PAIR WIRING
    for row in quad:
        tracks, gates = row.strap(["VCMC", row.diffusion[1], "DSENSE"], sorted(set(row.gates)))
        for net, y in [*tracks.items(), *gates.items()]:
            channel.reach(net, y, row.right)
        substrate_tie(cell, row.right + 0.2, row.y + row.width + ROW_TO_TIE)

    # LOAD WIRING
    tracks = {"VCMC": load_y + 1.0, "DSENSE": load_y + 1.8}
    loads.strap_diffusion(tracks, loads.x, loads.right)
    for net, y in tracks.items():
        channel.reach(net, y, loads.right)
    gates = loads.gate_tracks(["DSENSE", "VCMC"])
    loads.strap_gates(gates, loads.x, loads.right)
    diode_tie = {"DSENSE": (loads.columns[2] - 3.0), "VCMC": (loads.columns[4] - 3.0)}
    for net, x in diode_tie.items():
        riser(cell, x, gates[net], tracks[net])
        via(cell, x, tracks[net], 1, 2)
    bias_drain = load_y + 2.6
    bias.strap_diffusion({"TAILBIAS": bias_drain}, bias.x, bias.right)
    channel.reach("TAILBIAS", bias_drain, bias.right)
    bias_gate = bias.gate_tracks(["VBP"])
    bias.strap_gates(bias_gate, bias.x, bias.right)
    tap_strip(cell, loads.x, bias.right, well_tie, "ntap")
    for row in (loads, bias):
        row.strap_columns("VDD", well_tie + TAP / 2, row.y + 0.1)
    well(cell, loads.x, well_tie, bias.right, load_y + load_width)

    # PADS
    jogs = {"FBP": (30.0, load_y + 3.4), "FBN": (35.5, load_y + 4.2), "VOCM": (42.5, load_y + 5.0)}
    for net, (x, y) in jogs.items():
        channel.reach(net, y, x)
        riser(cell, x, y, pad_y)
        pad(cell, net, x, pad_y)
    pad(cell, "VSS", 0.75, pad_y)
    x = loads.columns[0] + 3.0
    riser(cell, x, tracks["VCMC"], pad_y)
    pad(cell, "VCMC", x, pad_y)
    pad(cell, "VBN", x + 4.6, pad_y, lower=2)
    x = loads.columns[1]
    rect(cell, METAL1, x - STRIP / 2, load_y, x + STRIP / 2, pad_y)
    pad(cell, "VDD", x, pad_y)
    x = bias.columns[0] + 3.0
    riser(cell, x, bias_gate["VBP"], pad_y)
    pad(cell, "VBP", x, pad_y)

    channel.draw()
    tap_ring(cell, 0, 0, width, height)
    thick_oxide(cell)
    return cell


# RT_STAGE
CHOPPER_WIDTH = 4.0      # a finger of the w=8u ng=2 switches
CHOPPER_LENGTH = 0.45
CHOPPER_GATES = ["PHI1", "PHI2", "PHI1B", "PHI2B"]
CHOPPER_GAP = 1.5        # row to row across an n-well edge

# Each switch of a chopper row has its two fingers mirrored about the row centre, so the straight
# (PHI1) and crossed (PHI2) switches of both sides share one centroid. A is the P side's outer net,
# B the N side's, and Y and Z are the cascode sources.
CHOPPER_DIFFUSION = ["Y", "A", "Z", "B", "Y", "B", "Z", "A", "Y"]
CHOPPER_PHASES = ["PHI1", "PHI2", "PHI1", "PHI2", "PHI2", "PHI1", "PHI2", "PHI1"]


def draw_rt_stage():
    cell = gdstk.Cell("rt_stage")
    left = 1.2
    sink_length = 25.0
    load_width, load_length = 12.0, 12.0
    cap_side = 31.57

    # COMPENSATION
    # Both halves face the same way; each plate comes down below the MIM, clear of the devices.
    outp_track, outn_track, terminal_y = 1.5, 2.3, 3.3
    mim_bottom = 5.0
    terminals = []
    for index, (top, bottom) in enumerate((("OUTP", "OUTN"), ("OUTN", "OUTP"))):
        x = 1.6 + index * (cap_side + 2 * MIM_PLATE + 1.0)
        mim(cell, x, mim_bottom, cap_side)
        top_plate_terminal(cell, x + 6.0, terminal_y, mim_bottom)
        bottom_plate_terminal(cell, x + cap_side - 6.0, terminal_y, mim_bottom)
        terminals += [(top, x + 6.0), (bottom, x + cap_side - 6.0)]
    cap_top = mim_bottom + cap_side + MIM_PLATE

    # SINKS
    # Common-centroid rows about the replica: the tracked sinks around it in three rows of 10 um fingers,
    # the fixed sinks in a row of five 5.5 um fingers above and below. The fixed sinks mirror the 5 um
    # NU diode of gain_bias, and wider fingers shifted their current enough to move the output common
    # mode over the swing, so they keep a finger near the NU width. The odd count leaves the two
    # centroids 1/5 of the row spacing apart in y.
    sinks = [
        ("fixed", ["FN", "VSS", "FP", "VSS", "FN", "VSS"], ["VBN"] * 5),
        ("tracked", ["FN", "VSS", "FP", "VSS", "FN"], ["REP"] * 4),
        ("tracked", ["VSS", "VSS", "REP", "VSS", "VSS"], ["VSS", "REP", "REP", "VSS"]),
        ("tracked", ["FP", "VSS", "FN", "VSS", "FP"], ["REP"] * 4),
        ("fixed", ["FP", "VSS", "FN", "VSS", "FP", "VSS"], ["VBN"] * 5),
    ]
    finger = {"tracked": 10.0, "fixed": 5.5}
    rows = []
    tie = cap_top + 0.6
    for kind, diffusion, gates in sinks:
        y = tie + TAP + TIE_TO_ROW
        rows.append(Row(cell, left, y, "nmos", finger[kind], sink_length, diffusion, gates))
        tie = y + finger[kind] + ROW_TO_TIE
    core_right = rows[0].right

    # CASCODES AND CHOPPERS
    # Each line holds a chopper, its NMOS row beside its PMOS row, and the cascodes it feeds, all on
    # one set of straight tracks. The cascode sources end at the cascodes, and the chopper's outer
    # nets pass over them to the channel. Each cascode line is split where the P and N halves meet,
    # since they share no diffusion net.
    chopper_span = row_length(len(CHOPPER_PHASES), CHOPPER_LENGTH)
    cascode_x = core_right - 13.2
    pmos_x = cascode_x - CHOPPER_GAP - chopper_span
    nmos_x = pmos_x - CHOPPER_GAP - chopper_span
    gate_depth = 1.2 + len(CHOPPER_GATES) * TRACK_PITCH + TRACK / 2

    def chopper_line(y, outer, inner, kind, width, gate):
        nets = dict(zip("ABYZ", [*outer, *inner]))
        diffusion = [nets[name] for name in CHOPPER_DIFFUSION]
        return {
            "nmos": Row(cell, nmos_x, y, "nmos", CHOPPER_WIDTH, CHOPPER_LENGTH, diffusion, CHOPPER_PHASES),
            "pmos": Row(cell, pmos_x, y, "pmos", CHOPPER_WIDTH, CHOPPER_LENGTH, diffusion,
                        [phase + "B" for phase in CHOPPER_PHASES]),
            "cascodes": row_line(cell, cascode_x, y, kind, width, 1.0, [
                ([inner[0], "OUTP", inner[0]], [gate] * 2),
                ([inner[1], "OUTN", inner[1], "OUTN", inner[1]], [gate] * 4),
                ([inner[0], "OUTP", inner[0]], [gate] * 2)]),
            "track_order": ["OUTP", outer[0], inner[0], inner[1], outer[1], "OUTN"],
            "outer": outer,
            "inner": inner,
            "gate": gate,
        }

    fold_line = chopper_line(snap(outn_track + TRACK / 2 + CLEARANCE + gate_depth), ("FP", "FN"),
                             ("NSOURCEP", "NSOURCEN"), "nmos", 5.0, "VCN")
    cascode_tie = fold_line["nmos"].y + 5.0 + 0.8 + WELL_OVER_ACTIVE
    load_line = chopper_line(snap(cascode_tie + TAP + CLEARANCE + gate_depth), ("LOADP", "LOADN"),
                             ("PSOURCEP", "PSOURCEN"), "pmos", 10.0, "VCP")
    cascode_p = load_line["cascodes"]

    # LOADS
    # One row with the split loads beside its centre; each side's four fingers share a centroid.
    well_tie = tie + TAP + 2 * WELL_OVER_ACTIVE + 0.1
    load_y = well_tie + TAP + 2.45
    loads = Row(cell, 1.8, load_y, "pmos", load_width, load_length,
                ["LOADP", "VDD", "LOADN", "VDD", "LOADP", "VDD", "LOADN", "VDD", "LOADP"],
                ["VBP", "VBP", "VCMC", "VCMC", "VBP", "VBP", "VBP", "VBP"])
    height = snap(load_y + load_width + 2 * WELL_OVER_ACTIVE + TAP + 0.1)
    pad_y = height - 2.0

    channel = Channel(cell, bus_row(core_right + 1.0,
                                    ["VDD", "LOADP", "LOADN", "VCP", "VCN", "OUTP", "OUTN", "FP", "FN", "REP", "VBN",
                                     *CHOPPER_GATES]))
    width = snap(channel.right + 1.0 + TAP)

    # CAPACITOR WIRING
    for net, x in terminals:
        via(cell, x, terminal_y, 1, 2)
        track = outp_track if net == "OUTP" else outn_track
        rect(cell, METAL1, x - BUS / 2, track, x + BUS / 2, terminal_y)
        via(cell, x, track, 1, 2)
    rect(cell, METAL2, terminals[1][1], terminal_y - TRACK / 2, terminals[2][1], terminal_y + TRACK / 2)
    channel.reach("OUTP", outp_track, terminals[0][1])
    channel.reach("OUTN", outn_track, terminals[1][1])

    # SINK WIRING
    for row in rows:
        drains = [net for net in ("FP", "FN", "REP") if net in row.diffusion]
        tracks, gates = row.strap(drains, [row.gates[1]])
        for net, y in [*tracks.items(), *gates.items()]:
            channel.reach(net, y, row.right)
        top = row.y + row.width + ROW_TO_TIE
        substrate_tie(cell, core_right + 0.2, row.y - TIE_TO_ROW - TAP)
        row.strap_columns("VSS", row.y - TIE_TO_ROW - TAP / 2, top + TAP / 2)
        for gate, net in zip(row.gate_centres, row.gates):
            if net == "VSS":
                rect(cell, METAL1, gate - STRIP / 2, row.y - TIE_TO_ROW - TAP / 2, gate + STRIP / 2, row.y - 0.32)
    substrate_tie(cell, core_right + 0.2, tie)

    # CASCODE AND CHOPPER WIRING
    for line in (fold_line, load_line):
        nmos, pmos, cascodes = line["nmos"], line["pmos"], line["cascodes"]
        tracks = {net: nmos.y + 0.4 + index * TRACK_PITCH for index, net in enumerate(line["track_order"])}
        gates = cascodes[0].gate_tracks([line["gate"], *CHOPPER_GATES])
        for row in (nmos, pmos):
            row.strap_diffusion({net: tracks[net] for net in (*line["outer"], *line["inner"])}, row.x, row.right)
            row.strap_gates({net: gates[net] for net in set(row.gates)}, row.x, row.right)
        for row in cascodes:
            row.strap_diffusion({net: tracks[net] for net in (*line["inner"], "OUTP", "OUTN")}, row.x, row.right)
            row.strap_gates({line["gate"]: gates[line["gate"]]}, row.x, row.right)
        for net in line["inner"]:
            rect(cell, METAL2, nmos.x, tracks[net] - TRACK / 2, cascodes[-1].right, tracks[net] + TRACK / 2)
        for net in line["outer"]:
            channel.reach(net, tracks[net], nmos.x)
        for net in ("OUTP", "OUTN"):
            channel.reach(net, tracks[net], cascodes[0].x)
        channel.reach(line["gate"], gates[line["gate"]], cascodes[0].x)
        for net in CHOPPER_GATES:
            channel.reach(net, gates[net], (nmos if net in nmos.gates else pmos).x)

    # The PMOS rows of both choppers sit in the n-well of the load cascodes and share its tie.
    tap_strip(cell, pmos_x, cascode_p[-1].right, cascode_tie, "ntap")
    well(cell, pmos_x, cascode_tie, cascode_p[-1].right, cascode_p[0].y + 10.0)
    well(cell, pmos_x, fold_line["pmos"].gate_bottom, pmos_x + chopper_span, load_line["pmos"].y + CHOPPER_WIDTH)
    via(cell, cascode_p[-1].right - 0.3, cascode_tie + TAP / 2, 1, 2)
    channel.reach("VDD", cascode_tie + TAP / 2, cascode_p[-1].right - 0.3)

    # LOAD WIRING
    tracks = {"LOADP": load_y + 1.0, "LOADN": load_y + 1.8}
    loads.strap_diffusion(tracks, loads.x, loads.right)
    for net, y in tracks.items():
        channel.reach(net, y, loads.right)
    gates = loads.gate_tracks(["VBP", "VCMC"])
    loads.strap_gates(gates, loads.x, loads.right)
    tap_strip(cell, loads.x, loads.right, well_tie, "ntap")
    loads.strap_columns("VDD", well_tie + TAP / 2, load_y + 0.1)
    well(cell, loads.x, well_tie, loads.right, load_y + load_width)
    via(cell, loads.right - 0.3, well_tie + TAP / 2, 1, 2)
    channel.reach("VDD", well_tie + TAP / 2, loads.right - 0.3)

    # PADS
    pad(cell, "VSS", 0.75, pad_y)
    for net, x in (("VBP", loads.columns[0] + 3.05), ("VCMC", loads.columns[1] - 3.5)):
        riser(cell, x, gates[net], pad_y)
        pad(cell, net, x, pad_y)
    x = loads.columns[1]
    rect(cell, METAL1, x - STRIP / 2, load_y, x + STRIP / 2, pad_y)
    pad(cell, "VDD", x, pad_y)
    jogs = ["REP", "VBN", "FP", "FN", "OUTP", "OUTN", "VCN", "VCP", "PHI1", "PHI1B", "PHI2", "PHI2B"]
    jog_x = (19.0, 23.0, 30.0, 34.0, 43.0, 47.0, 56.0, 60.0, 68.0, 72.0, 80.0, 84.0)
    for level, (net, x) in enumerate(zip(jogs, jog_x)):
        y = load_y + 2.6 + level * TRACK_PITCH
        channel.reach(net, y, x)
        riser(cell, x, y, pad_y)
        pad(cell, net, x, pad_y)

    channel.draw()
    tap_ring(cell, 0, 0, width, height)
    thick_oxide(cell)
    return cell


# CORE

BLOCKS = ["gm_in", "gm_fb", "rt_stage", "cmfb"]
BLOCK_GAP = 3.0
CHANNEL_PITCH = 1.2
CHANNEL_TRACK = 0.6
SUPPLY_TRACK = 2.0
CORE_NETS = ["VSS", "VDD", "VTAIL", "INP", "INN", "FP", "FN", "REP", "FBP", "FBN", "FBCP", "FBCN", "OUTP", "OUTN",
             "VOCM", "VCMC", "VBP", "VBN", "VCP", "VCN", "PHI1", "PHI1B", "PHI2", "PHI2B"]
RENAMED = {"gm_fb": {"FBP": "FBCP", "FBN": "FBCN"}}    # block pads on a core net of another name


def pads(cell):
    """Port pads of a block, from its Metal3 pin labels."""
    return {text.text: text.origin for text in cell.labels if (text.layer, text.texttype) == (METAL3[0], PIN_PURPOSE)}


def draw_pga_core(blocks):
    """Places the blocks side by side and joins their pads through a channel above them: a metal3
    stub rises from every pad to the metal4 track of its net."""
    core = gdstk.Cell("pga_core")
    x = 0.0
    placed = []
    for block in blocks:
        (x0, y0), (x1, y1) = block.bounding_box()
        core.add(gdstk.Reference(block, (x - x0, -y0)))
        placed.append((block, x - x0, -y0))
        x += x1 - x0 + BLOCK_GAP
    right = x - BLOCK_GAP
    top = max(block.bounding_box()[1][1] + dy for block, _, dy in placed)
    tracks = {}
    y = top + 2.0
    for net in CORE_NETS:
        width = SUPPLY_TRACK if net in ("VDD", "VSS") else CHANNEL_TRACK
        tracks[net] = y + width / 2
        rect(core, METAL4, -2.0, y, right + 2.0, y + width)
        y += width + CHANNEL_PITCH - CHANNEL_TRACK
    for block, dx, dy in placed:
        for name, (px, py) in pads(block).items():
            net = RENAMED.get(block.name, {}).get(name, name)
            if net not in tracks:
                raise SystemExit(f"{block.name} has a pad {name} that the core does not route")
            rect(core, METAL3, dx + px - 0.5, dy + py, dx + px + 0.5, tracks[net] + 0.5)
            via(core, dx + px, tracks[net], 3, 4, size=1.0)
    for net in spice_ports("pga_core"):
        label(core, METAL4, net, -1.0, tracks[net])
    return core


def write(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(Path(folder) / f"{cell.name}.gds")


def main():
    parser = argparse.ArgumentParser(description="Draws the PGA core")
    parser.add_argument("--out", default="build/gds")
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    blocks = [draw_gm_in(), draw_gm_fb(), draw_rt_stage(), draw_cmfb()]
    for block in blocks:
        write(block, out)
    write(draw_pga_core(blocks), out)


if __name__ == "__main__":
    main()
