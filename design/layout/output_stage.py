# ---------------------------------------------------------------------------
# output_stage.py   layout of the output stage, drawn with gdstk
# ---------------------------------------------------------------------------
#
# The mirrors sit left of a vertical Metal1 bus, the small devices (cascode
# biases, steering switches, power-down clamps) right of it. NMOS below and
# PMOS above, each part in a tap ring of its own:
#
#   +- ntap ring, n-well at vdd ---------+     +- ntap ring --+
#   | PMOS cascodes  D A B B A A B B A D |  b  | small PMOS   |
#   | PMOS bottoms   D A B B A A B B A D |  u  |              |
#   +------------------------------------+  s  +--------------+
#   +- ptap ring at vss -----------------+     +- ptap ring --+
#   | NMOS cascodes  D A A B A A D       |     | small NMOS   |
#   | NMOS bottoms   D A A B A A D       |     |              |
#   +------------------------------------+     +--------------+
#
# A is an input unit (NMOS) or a pmirror input unit (PMOS), B the sink unit
# or a source unit, and each cascode lies over its own bottom. Dummies D are
# one finger of their row's unit, with drain, gate and source at their rail,
# so LVS drops them. Horizontal Metal2 tracks run between the rows, and each
# net that leaves its band reaches the bus, where the ports are labelled.

import math
import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from multibias_core import contacts, drop, extent, pcell, place, port, rect, um, via1  # noqa: E402

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
NMOS_SMALL = ["xncas_diode", "xncas_link", "xncas_hold", "xpcas_hold", "xsink_out", "xsource_dump"]
NMOS_BOTTOMS = ["dummy", "xin_bottom1", "xin_bottom2", "xsink_bottom", "xin_bottom3", "xin_bottom4", "dummy"]
NMOS_CASCODES = ["dummy", "xin_cas1", "xin_cas2", "xsink_cas", "xin_cas3", "xin_cas4", "dummy"]
PMOS_BOTTOMS = ["dummy", "xpin_bottom1", "xsource_bottom1", "xsource_bottom2", "xpin_bottom2",
                "xpin_bottom3", "xsource_bottom3", "xsource_bottom4", "xpin_bottom4", "dummy"]
PMOS_CASCODES = ["dummy", "xpin_cas1", "xsource_cas1", "xsource_cas2", "xpin_cas2",
                 "xpin_cas3", "xsource_cas3", "xsource_cas4", "xpin_cas4", "dummy"]
PMOS_SMALL = ["xpcas_diode", "xpcas_link", "xncas_diode_p", "xncas_copy_p", "xncas_p_off",
              "xpmirror_off", "xsink_feed", "xsource_out"]

# ---------------------------------------------------------------------------
# Pitches and spaces (um)
# ---------------------------------------------------------------------------
DIFF = 0.30           # the PCells' contacted diffusion column
FINGER_X0 = 0.34      # first gate from the diffusion's left edge
DEVICE_GAP = 1.20     # diffusion to diffusion within a row
BAR_Y = -0.33         # gate bar contact, from the diffusion's lower edge
BAR_POLY = (-0.48, -0.16)
PAD_X = 0.45          # gate contact beyond the diffusion's right edge
POLY_END = 0.60       # gate bar end beyond the diffusion's right edge
ABOVE = 0.70          # diffusion's upper edge to the first track above
TRACK_PITCH = 0.90
TRACK_W = 0.38        # under 0.39, so M2.e does not apply
TRACK_END = 0.30      # track beyond its last via
DROP_W = 0.26
PAD = 0.37            # Metal1 pad of a gate contact
BAND_GAP = 1.20       # band contents to a ring or strip
TAP_W = 1.00          # ring and strip width (NBL.a)
TAP_PITCH = 0.34      # the tap PCells' contact pitch
TAP_MARGIN = 0.20     # their end contacts from a piece's end, set through its length
WELL_ENC = 0.70       # NW.e1 and NW.f1: 0.62 inside thick oxide
TGO_ENC = 0.50
BUS_GAP = 1.50        # outer ring edge to the first bus line
BUS_PITCH = 1.00
BUS_W = 0.38
BUS_TOP = 1.00        # bus ends above the outer ring edge
STUB = 2.00           # bus line of a port that no device uses

# GDS layers (layer, datatype)
POLY, CONTACT, NWELL, TGO = (5, 0), (6, 0), (31, 0), (44, 0)
M1, M1_PIN, M1_LABEL = (8, 0), (8, 2), (8, 25)
M2 = (10, 0)
BOUNDARY = (189, 0)

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCHEMATIC = os.path.join(ROOT, "cells", "output_stage.spice")
KINDS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
RAILS = {"nmosHV": "vss", "pmosHV": "vdd"}
TIES = {"ptap1": "vss", "ntap1": "vdd"}


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def read_schematic(path):
    """Ports and devices of the subcircuit: device name -> dict of nets and sizes (um)."""
    text = re.sub(r"\n\+", " ", open(path).read())
    ports, devices = [], {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("x"):
            sizes = dict(word.split("=") for word in words[6:])
            devices[words[0]] = {
                "kind": KINDS[words[5]], "drain": words[1], "gate": words[2], "source": words[3],
                "w": float(sizes["w"].rstrip("u")), "l": float(sizes["l"].rstrip("u")), "ng": int(sizes["ng"]),
            }
    return ports, devices


def row_devices(names, devices):
    """The devices of a row; a dummy takes one finger of the first unit and its rail."""
    unit = next(devices[name] for name in names if name != "dummy")
    rail = RAILS[unit["kind"]]
    dummy = {"kind": unit["kind"], "drain": rail, "gate": rail, "source": rail,
             "w": unit["w"] / unit["ng"], "l": unit["l"], "ng": 1}
    return [(name, dummy if name == "dummy" else devices[name]) for name in names]


class Shapes:
    """Kit PCells drawn once for each size."""

    def __init__(self, folder):
        self.folder, self.cells = folder, {}

    def device(self, device):
        key = (device["kind"], device["w"] / device["ng"], device["l"], device["ng"])
        if key not in self.cells:
            name = f"{key[0]}_{len(self.cells)}"
            params = {"w": um(device["w"]), "l": um(device["l"]), "ng": str(device["ng"])}
            self.cells[key] = pcell(self.folder, name, key[0], params)
        return self.cells[key]

    def tap(self, kind, width, height):
        key = (kind, round(width, 3), round(height, 3))
        if key not in self.cells:
            self.cells[key] = pcell(self.folder, f"{kind}_{len(self.cells)}", kind, {"w": um(width), "l": um(height)})
        return self.cells[key]


# ---------------------------------------------------------------------------
# A band: rows of devices and the tracks between them
# ---------------------------------------------------------------------------
def add(nets, net):
    if net not in nets:
        nets.append(net)


def row_x(shapes, row, below):
    """Left edges: in turn, or each device centred on the one below it."""
    widths = [extent(shapes.device(device), (1, 0))[2] for _, device in row]
    if below is None:
        xs, x = [], 0.0
        for width in widths:
            xs.append(x)
            x += width + DEVICE_GAP
        return xs
    return [centre - width / 2 for centre, width in zip(below, widths)]


def draw_device(half, shapes, device, x, y, tracks):
    """One device with its diffusion's lower left at (x, y).

    Source columns drop to their track below and drain columns rise to
    theirs above; a dummy's columns all drop. The gates are joined by a poly
    bar below the diffusion, contacted beyond its right edge, where the gate
    goes through a via to the bar track, down to its track, or to the
    dummy's last column. tracks maps ("below" | "above" | "bar", net) to
    [y, [x of its vias]].
    """
    cell = shapes.device(device)
    _, _, width, height = extent(cell, (1, 0))
    place(half, cell, x, y)
    pitch = (width - DIFF) / device["ng"]
    dummy = device["drain"] == device["gate"] == device["source"]
    for column in range(device["ng"] + 1):
        cx = x + DIFF / 2 + column * pitch
        if column % 2 == 0 or dummy:
            track = tracks[("below", device["source"])]
            drop(half, cx, y + DIFF, track[0], DROP_W)
        else:
            track = tracks[("above", device["drain"])]
            drop(half, cx, y + height - DIFF, track[0], DROP_W)
        via1(half, cx, track[0])
        track[1].append(cx)
    right = x + width
    rect(half, POLY, x + FINGER_X0, y + BAR_POLY[0], right + POLY_END, y + BAR_POLY[1])
    pad_x, pad_y = right + PAD_X, y + BAR_Y
    contacts(half, pad_x, pad_x, pad_y)
    rect(half, M1, pad_x - PAD / 2, pad_y - PAD / 2, pad_x + PAD / 2, pad_y + PAD / 2)
    if dummy:
        rect(half, M1, right - DIFF / 2, pad_y - DROP_W / 2, pad_x, pad_y + DROP_W / 2)
    elif ("bar", device["gate"]) in tracks:
        via1(half, pad_x, pad_y)
        tracks[("bar", device["gate"])][1].append(pad_x)
    else:
        track = tracks[("below", device["gate"])]
        drop(half, pad_x, pad_y, track[0], DROP_W)
        via1(half, pad_x, track[0])
        track[1].append(pad_x)
    return width, height


def draw_band(name, shapes, rows, aligned):
    """Rows bottom up, each a list of (name, device), and the tracks between
    them. A row whose units share one gate net takes it on a bar track.
    Returns the band's cell and its tracks [(net, y, [x of vias])]."""
    cell = gdstk.Cell(name)
    half = (cell, 0.0, +1)

    # nets of each channel, channel k below row k
    channels, bars = [[] for _ in range(len(rows) + 1)], []
    for k, row in enumerate(rows):
        gates = {device["gate"] for name, device in row if name != "dummy"}
        bars.append(gates.pop() if len(gates) == 1 and len(row) > 2 else None)
        for name, device in row:
            add(channels[k], device["source"])
            if name != "dummy":
                add(channels[k + 1], device["drain"])
                if bars[k] is None:
                    add(channels[k], device["gate"])

    # heights: tracks, then the row above them
    heights = [max(extent(shapes.device(device), (1, 0))[3] for _, device in row) for row in rows]
    levels, bottoms, y = [], [], 0.0
    for k, nets in enumerate(channels):
        levels.append({net: [y + n * TRACK_PITCH, []] for n, net in enumerate(nets)})
        if k < len(rows):
            bottoms.append(y + len(nets) * TRACK_PITCH - BAR_Y)
            y = bottoms[-1] + heights[k] + ABOVE

    # devices
    records, centres = [], None
    for k, row in enumerate(rows):
        tracks = {("below", net): track for net, track in levels[k].items()}
        tracks.update({("above", net): track for net, track in levels[k + 1].items()})
        if bars[k] is not None:
            tracks[("bar", bars[k])] = [bottoms[k] + BAR_Y, []]
            records.append((bars[k], *tracks[("bar", bars[k])]))
        xs = row_x(shapes, row, centres if aligned else None)
        centres = []
        for (name, device), x in zip(row, xs):
            width, _ = draw_device(half, shapes, device, x, bottoms[k], tracks)
            centres.append(x + width / 2)
    for level in levels:
        records += [(net, track_y, vias) for net, (track_y, vias) in level.items()]
    return cell, [record for record in records if record[2]]


# ---------------------------------------------------------------------------
# Tap rings
# ---------------------------------------------------------------------------
def tap_length(length):
    """The next piece length at or above length whose end contacts sit TAP_MARGIN in."""
    count = math.ceil((length - 2 * TAP_MARGIN + 0.18) / TAP_PITCH - 1e-6)
    return round(count * TAP_PITCH - 0.18 + 2 * TAP_MARGIN, 3)


def tap_ring(half, shapes, kind, inner):
    """Ring of four tap PCells around inner (x0, y0, x1, y1), whose sides were
    sized by tap_length. The side pieces abut the lower and upper ones, so
    their end contacts must keep TAP_MARGIN from the joint."""
    x0, y0, x1, y1 = inner
    inset = 0.03
    across = shapes.tap(kind, x1 - x0 + 2 * TAP_W, TAP_W)
    side = shapes.tap(kind, TAP_W, y1 - y0)
    for y in (y0 - TAP_W, y1):
        half[0].add(gdstk.Reference(across, (x0 - TAP_W, y)))
        rect(half, M1, x0 - TAP_W + inset, y + inset, x1 + TAP_W - inset, y + TAP_W - inset)
    for x in (x0 - TAP_W, x1):
        half[0].add(gdstk.Reference(side, (x, y0)))
        rect(half, M1, x + inset, y0 - TAP_W + inset, x + TAP_W - inset, y1 + TAP_W - inset)


# ---------------------------------------------------------------------------
# Bus crossings
# ---------------------------------------------------------------------------
def snap(value):
    return round(value / 0.01) * 0.01


def clear_offset(left_tracks, records, bus_x, room):
    """The offset in room nearest its middle at which no track of the right
    band meets, in the bus, a track coming from the left at about the same
    height; one of the same net may share its via."""
    reach = TRACK_W + 0.25

    def clear(dy):
        for net, track_y, _ in records:
            for other, other_y in left_tracks:
                apart = abs(track_y + dy - other_y)
                if net == other and 0.005 < apart < reach:
                    return False
                if net != other and apart < reach and bus_x[net] - bus_x[other] < 2 * TRACK_END + reach:
                    return False
        return True

    steps = int(round((room[1] - room[0]) / 0.01))
    middle = (room[0] + room[1]) / 2
    for dy in sorted((snap(room[0] + n * 0.01) for n in range(steps + 1)), key=lambda dy: abs(dy - middle)):
        if clear(dy):
            return dy
    return None


# ---------------------------------------------------------------------------
# The cell: arrays left of the bus, small devices right of it
# ---------------------------------------------------------------------------
def output_stage(folder):
    ports, devices = read_schematic(SCHEMATIC)
    placed = [name for row in (NMOS_SMALL, NMOS_BOTTOMS, NMOS_CASCODES, PMOS_BOTTOMS, PMOS_CASCODES, PMOS_SMALL)
              for name in row if name != "dummy"]
    assert sorted(placed) == sorted(devices), "every device of the schematic is placed once"
    shapes = Shapes(folder)
    top = gdstk.Cell("output_stage")
    half = (top, 0.0, +1)

    # bands: (kind of ring, left band, right band), bottom up
    rows = [("ptap1",
             draw_band("nmos_array", shapes, [row_devices(NMOS_BOTTOMS, devices), row_devices(NMOS_CASCODES, devices)], True),
             draw_band("nmos_small", shapes, [row_devices(NMOS_SMALL, devices)], False)),
            ("ntap1",
             draw_band("pmos_array", shapes, [row_devices(PMOS_BOTTOMS, devices), row_devices(PMOS_CASCODES, devices)], True),
             draw_band("pmos_small", shapes, [row_devices(PMOS_SMALL, devices)], False))]

    # bus: nets of the arrays alone, then the shared ones, then those of the
    # small devices, so that few tracks from either side meet in it
    sides = {}
    for _, *bands in rows:
        for side, (_, records) in enumerate(bands):
            for net, _, _ in records:
                sides.setdefault(net, []).append(side)
    joined = [net for net in sides if len(sides[net]) > 1 or net in ports]
    order = ports + sorted(net for net in joined if net not in ports)
    bus = sorted(joined + [net for net in ports if net not in sides],
                 key=lambda net: (1 if net not in sides else min(sides[net]) + max(sides[net]), order.index(net)))

    # ring columns either side of the bus
    def span(column):
        boxes = [row[column][0].bounding_box() for row in rows]
        return min(box[0][0] for box in boxes), max(box[1][0] for box in boxes)

    left, right = span(1), span(2)
    inner_left = (left[0] - BAND_GAP, left[0] - BAND_GAP + tap_length(left[1] - left[0] + 2 * BAND_GAP))
    bus_x0 = inner_left[1] + TAP_W + BUS_GAP
    bus_x = {net: bus_x0 + n * BUS_PITCH for n, net in enumerate(bus)}
    right_x0 = bus_x0 + (len(bus) - 1) * BUS_PITCH + BUS_GAP + TAP_W
    inner_right = (right_x0, right_x0 + tap_length(right[1] - right[0] + 2 * BAND_GAP))
    shift = {1: 0.0, 2: right_x0 + BAND_GAP - right[0]}

    # bands in their rings, NMOS below and PMOS above
    tracks, extents, y0 = [], {}, 0.0
    for kind, *bands in rows:
        boxes = [cell.bounding_box() for cell, _ in bands]
        height = tap_length(max(box[1][1] - box[0][1] for box in boxes) + 2 * BAND_GAP)
        right_dy = None
        while right_dy is None:  # a taller ring gives the small devices room to move
            y1 = y0 + height
            left_dy = snap((y0 + y1) / 2 - (boxes[0][0][1] + boxes[0][1][1]) / 2)
            left_tracks = [(net, track_y + left_dy) for net, track_y, _ in bands[0][1] if net in bus_x]
            room = (snap(y0 + BAND_GAP - boxes[1][0][1]), snap(y1 - BAND_GAP - boxes[1][1][1]))
            right_dy = clear_offset(left_tracks, bands[1][1], bus_x, room)
            height = tap_length(height + TRACK_PITCH)
        for column, (cell, records), inner, dy in zip((1, 2), bands, (inner_left, inner_right), (left_dy, right_dy)):
            dx = shift[column]
            top.add(gdstk.Reference(cell, (dx, dy)))
            tap_ring(half, shapes, kind, (inner[0], y0, inner[1], y1))
            edge = inner[1] + TAP_W / 2 if column == 1 else inner[0] - TAP_W / 2
            for net, track_y, vias in records:
                tracks.append((net, track_y + dy, [x + dx for x in vias]))
                if net == TIES[kind]:
                    via1(half, edge, track_y + dy)
        extents[kind] = (y0 - TAP_W, y1 + TAP_W)
        y0 = y1 + 2 * TAP_W + 2 * WELL_ENC + 0.2

    # n-well and thick oxide
    outer = (inner_left[0] - TAP_W, inner_right[1] + TAP_W)
    well = (outer[0] - WELL_ENC, extents["ntap1"][0] - WELL_ENC, outer[1] + WELL_ENC, extents["ntap1"][1] + WELL_ENC)
    rect(half, NWELL, *well)
    rect(half, TGO, well[0] - TGO_ENC, extents["ptap1"][0] - TGO_ENC, well[2] + TGO_ENC, well[3] + TGO_ENC)

    # tracks to the bus, ports at its upper end
    bus_top = well[3] + BUS_TOP
    for net, track_y, vias in tracks:
        ends = vias + ([bus_x[net]] if net in bus_x else [])
        rect(half, M2, min(ends) - TRACK_END, track_y - TRACK_W / 2, max(ends) + TRACK_END, track_y + TRACK_W / 2)
        if net in bus_x:
            via1(half, bus_x[net], track_y)
    for net, x in bus_x.items():
        low = min((track_y for name, track_y, _ in tracks if name == net), default=bus_top - STUB)
        rect(half, M1, x - BUS_W / 2, low - BUS_W / 2, x + BUS_W / 2, bus_top)
        if net in ports:
            port(half, M1_LABEL, M1_PIN, net, x, bus_top - BUS_W / 2)
    rect(half, BOUNDARY, well[0] - TGO_ENC, extents["ptap1"][0] - TGO_ENC, well[2] + TGO_ENC, bus_top)
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "output_stage.gds")
    folder = os.path.join(os.path.dirname(os.path.abspath(out)), "pcells")
    os.makedirs(folder, exist_ok=True)
    top = output_stage(folder)
    library = gdstk.Library("output_stage", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
