# ---------------------------------------------------------------------------
# multibias_generator.py   layout of the multibias generator, drawn with gdstk
# ---------------------------------------------------------------------------
#
# Every unit of the generator is one stack, the unit device over its tail
# device, drawn as one vertical diffusion strip with two 0.3u x 10u gates.
# The 323 stacks stand in three rows of 107, 109 and 107 strips, all gates
# under one poly plate a row at unit_gate:
#
#   ring, dummy row (short strips), ptap band
#   row +1    D | 107 stacks | D    ptap band between rows
#   row  0    D | 109 stacks | D
#   row -1    D | 107 stacks | D
#   dummy row, ring; switches and cascodes above the ring
#
# A slot (row, column) counts from the centre stack. Bit 0 holds the centre,
# each 17-unit group one triplet (0, 2a) (-1, -a) (+1, -a), and every other
# unit comes in a pair (r, c) (-r, -c). Every group's centroid is therefore
# the centre slot in x and in y, so a linear gradient in either direction
# moves the mean unit current of every group, the reference included, by
# the same fraction, and the bit ratios hold.
# The reference takes the pairs next to the centre; the other groups' pairs
# are dealt out in proportion to their weights, nearest the centre first,
# so each group spreads evenly from the centre to the ends.
#
# Each strip drops its unit node and its stack node to Metal2 tracks of its
# group over the gates, and Metal3 lines join the rows. Unit-node lines go
# on up to the series switches. Dummies have drain, gate and source at vss.

import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from multibias_core import contacts, drop, extent, pcell, place, port, rect, um, via1  # noqa: E402

# ---------------------------------------------------------------------------
# Groups and placement
# ---------------------------------------------------------------------------
GROUPS = {"bit0": 1, "bit1": 2, "bit2": 4, "bit3": 8, "bit4": 16, "bit5": 32, "bit6": 64, "bit7": 128,
          "ref": 17, "cas": 17, "out0": 17, "out1": 17}
SYMBOLS = {"bit0": "0", "bit1": "1", "bit2": "2", "bit3": "3", "bit4": "4", "bit5": "5", "bit6": "6",
           "bit7": "7", "ref": "r", "cas": "c", "out0": "a", "out1": "b"}
ROW_LENGTHS = {-1: 107, 0: 109, 1: 107}
TRIPLETS = {"ref": 1, "cas": -1, "out0": 2, "out1": -2}

# ---------------------------------------------------------------------------
# Devices, as in cells/multibias_generator.spice (um)
# ---------------------------------------------------------------------------
STACK = {"w": 0.3, "l": 10.0}     # unit and tail of every xNAME_unit, xNAME_tail
DUMMY_L = 2.0                     # gates of the dummy rows
SCHEMATIC = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                         "cells", "multibias_generator.spice")

# Small devices left to right, each with the net of its left column
SMALL = [("xref_gate", "iref"), ("xlink", "reference"), ("xref_switch", "ref_unit"), ("xref_cascode", "ref_switched"),
         *[(f"x{group}_{part}", f"{group}_{side}") for group in ("bit7", "bit6", "bit5", "bit4", "bit3", "bit2",
                                                                 "bit1", "bit0", "out0", "out1")
           for part, side in (("switch", "unit"), ("cascode", "switched"))],
         ("xcas_switch", "cas_unit"), ("xcas_bias", "cascode_gate"), ("xcas_diode", "vdd"), ("xcas_copy", "vdd")]

# ---------------------------------------------------------------------------
# Pitches and spaces (um)
# ---------------------------------------------------------------------------
PITCH = 0.70          # strip to strip
DIFF = 0.30           # the PCells' contacted diffusion column
BAND_GAP = 0.40       # strip end to a ptap band
TAP_H = 0.50          # ptap band height
RAIL_TOP = 0.23       # vss rail over the strips' lower contacts
BAR_OFFSET = 0.55     # plate contact bar from the end strip's centre
DUMMY_OFFSET = 0.70   # end dummy from the bar
PLATE_END = 0.15      # plate beyond its contact bar
HEAD_OUT = 0.85       # an end dummy's gate heads, outward
TRACK_MARGIN = 0.55   # first track from the gate's edge
TRACK_PITCH = 0.80
TRACK_W = 0.37
DROP = 0.20           # Metal1 drops on a strip
WIRE = 0.30           # Metal1 risers and ports
RING_W = 0.80         # ptap guard ring
RING_GAP = 0.40       # outermost poly to the ring
LINE_W = 0.37         # Metal3 lines
LINE_CLEAR = 0.80     # stack lines from unit lines
GATE_LINE = 0.60      # unit_gate Metal2 line, left of the leftmost bar
CONT, CONT_PITCH = 0.16, 0.36
VIA, VIA_PAD = 0.19, 0.37
PAD_LENGTH = 0.45     # a lone Metal2 pad, for M2.d (0.144 um2)
SMALL_GAP = 1.00      # small device to small device
BRIDGE_GAP = 0.60     # switch to its cascode
WELL_GAP = 2.00       # NMOS to the PMOS n-well
WELL_ENC = 0.62       # n-well around thick-oxide diffusion
TIE_GAP = 0.80        # PMOS to the ntap
TIE_W = 1.00          # ntap width (NBL.a)
HEAD = 0.65           # small device gate head, below its diffusion
GATE_CONT_Y = -0.45   # its contacts
SMALL_LIFT = 3.60     # ring's outer edge to the small devices
BELOW = {"enable": -1.30, "cascode_gate": -2.20, "cas_mirror": -3.10}   # tracks under the small devices
ABOVE = {"unit_gate": 1.30, "reference": 2.20, "vdd": 3.10}            # over the tallest one
TOP_CLEAR = 1.00      # last track to the port edge
TGO_ENC = 0.50

# GDS layers (layer, datatype)
ACTIV, POLY, CONTACT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, M1_PIN, M1_LABEL = (8, 0), (8, 2), (8, 25)
M2, M2_PIN, M2_LABEL = (10, 0), (10, 2), (10, 25)
VIA2, M3 = (29, 0), (30, 0)
BOUNDARY = (189, 0)
KINDS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


# ---------------------------------------------------------------------------
# Placement map
# ---------------------------------------------------------------------------
def placement():
    """Group of every slot (row, column), rows -1 to +1, columns from the centre."""
    slots = {(row, column) for row, length in ROW_LENGTHS.items()
             for column in range(-(length // 2), length // 2 + 1)}
    placed = {(0, 0): "bit0"}
    for group, a in TRIPLETS.items():
        for slot in ((0, 2 * a), (-1, -a), (1, -a)):
            placed[slot] = group
    pairs = sorted({min(slot, (-slot[0], -slot[1])) for slot in slots - set(placed)},
                   key=lambda slot: (abs(slot[1]), abs(slot[0]), slot))
    need = {group: (count - (1 if group == "bit0" else 3 if group in TRIPLETS else 0)) // 2
            for group, count in GROUPS.items()}
    order = ["ref"] * need["ref"]
    dealt = sorted(((n + 0.5) / need[group], index, group) for index, group in enumerate(GROUPS)
                   if group != "ref" for n in range(need[group]))
    order += [group for _, _, group in dealt]
    assert len(order) == len(pairs), "every slot is used once"
    for (row, column), group in zip(pairs, order):
        placed[(row, column)] = placed[(-row, -column)] = group
    return placed


def check_placement(placed):
    for row in sorted(ROW_LENGTHS, reverse=True):
        line = "".join(SYMBOLS[placed[(row, column)]] if (row, column) in placed else " "
                       for column in range(-54, 55))
        print(f"row {row:+d}  {line}")
    for group, count in GROUPS.items():
        mine = [slot for slot, name in placed.items() if name == group]
        rows, columns = sum(row for row, _ in mine), sum(column for _, column in mine)
        assert len(mine) == count, f"{group} holds {len(mine)} units"
        assert rows == 0 and columns == 0, f"{group} centroid at {rows / count:+g}, {columns / count:+g}"
        print(f"{group:>5} {SYMBOLS[group]}: {count:3d} units, centroid (0, 0)")


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def read_schematic(path):
    """Devices of the subcircuit: name -> nets and sizes (um)."""
    text = re.sub(r"\n\+", " ", open(path).read())
    devices = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("x"):
            sizes = dict(word.split("=") for word in words[6:])
            devices[words[0]] = {"drain": words[1], "gate": words[2], "source": words[3], "kind": KINDS[words[5]],
                                 "w": float(sizes["w"].rstrip("u")), "l": float(sizes["l"].rstrip("u")),
                                 "ng": int(sizes.get("ng", "1"))}
    return devices


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def via2(canvas, x, y):
    for layer, size in ((M2, VIA_PAD), (VIA2, VIA), (M3, VIA_PAD)):
        rect(canvas, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact_column(canvas, x, y0, y1):
    """As many contacts as fit between y0 and y1, centred on x."""
    count = max(1, int((y1 - y0 - CONT) / CONT_PITCH) + 1)
    for n in range(count):
        y = (y0 + y1) / 2 + (n - (count - 1) / 2) * CONT_PITCH
        rect(canvas, CONTACT, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def spans(cell, layer):
    """Sorted (start, end) along x of a cell's shapes on one layer, one per column or gate."""
    boxes = {(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
             for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(box for box in boxes if box[1] - box[0] < 20)


def tap_band(canvas, x0, x1, y0, y1):
    """ptap strip between the ring's sides, x0 and x1 inside them, with contacts and Metal1."""
    rect(canvas, ACTIV, x0 - RING_W, y0, x1 + RING_W, y1)
    rect(canvas, PSD, x0 - RING_W - 0.03, y0 - 0.03, x1 + RING_W + 0.03, y1 + 0.03)
    contacts(canvas, x0 + 0.3, x1 - 0.3, (y0 + y1) / 2)
    rect(canvas, M1, x0 - RING_W, y0, x1 + RING_W, y1)


class Strip:
    """A stack PCell turned upright: lower contact at vss, middle at the stack node, upper at the unit node."""

    def __init__(self, cell):
        self.cell = cell
        self.height = extent(cell, ACTIV)[2]
        self.gates = spans(cell, POLY)
        self.columns = [(a + b) / 2 for a, b in spans(cell, CONTACT)]

    def place(self, canvas, x, y):
        place(canvas, self.cell, x + DIFF / 2, y, 90.0)


# ---------------------------------------------------------------------------
# Unit rows
# ---------------------------------------------------------------------------
def track_y(strip, group, node):
    """A group's track over the tail gate (stack node) or the unit gate (unit node)."""
    gate = strip.gates[0] if node == "stack" else strip.gates[1]
    return gate[0] + TRACK_MARGIN + TRACK_PITCH * list(GROUPS).index(group)


def end_dummy(canvas, strip, x, y, outward):
    """An upright dummy at a row's end, its gates contacted outward, all at vss."""
    strip.place(canvas, x, y)
    edge = x + outward * DIFF / 2
    for g0, g1 in strip.gates:
        rect(canvas, POLY, min(edge, edge + outward * HEAD_OUT), y + g0, max(edge, edge + outward * HEAD_OUT), y + g1)
        contact_column(canvas, edge + outward * 0.50, y + g0 + 0.15, y + g1 - 0.15)
    rect(canvas, M1, min(edge + outward * 0.65, x - outward * DIFF / 2), y + 0.07,
         max(edge + outward * 0.65, x - outward * DIFF / 2), y + strip.height - 0.07)


def unit_row(canvas, strip, row, y, groups, tracks, gate_x):
    """One row of stacks under two gate plates, with its end dummies and unit_gate stub."""
    columns = sorted(groups)
    for column in columns:
        x = column * PITCH
        group = groups[column]
        strip.place(canvas, x, y)
        for node, start in (("unit", strip.columns[2]), ("stack", strip.columns[1])):
            level = y + track_y(strip, group, node)
            drop(canvas, x, y + start, level, DROP)
            via1(canvas, x, level)
            tracks.setdefault((f"{group}_{node}", level), []).append(x)

    # gate plates, contacted at both ends
    left, right = columns[0] * PITCH - BAR_OFFSET, columns[-1] * PITCH + BAR_OFFSET
    for g0, g1 in strip.gates:
        rect(canvas, POLY, left - PLATE_END, y + g0, right + PLATE_END, y + g1)
        for bar in (left, right):
            contact_column(canvas, bar, y + g0 + 0.15, y + g1 - 0.15)
    for bar in (left, right):
        rect(canvas, M1, bar - 0.13, y + strip.gates[0][0] + 0.11, bar + 0.13, y + strip.gates[1][1] - 0.11)
    middle = y + strip.columns[1]
    via1(canvas, left, middle)
    rect(canvas, M2, gate_x - TRACK_W / 2, middle - TRACK_W / 2, left, middle + TRACK_W / 2)

    end_dummy(canvas, strip, left - DUMMY_OFFSET, y, -1)
    end_dummy(canvas, strip, right + DUMMY_OFFSET, y, +1)
    return left - DUMMY_OFFSET - DIFF / 2 - HEAD_OUT, right + DUMMY_OFFSET + DIFF / 2 + HEAD_OUT


def dummy_row(canvas, strip, y, columns, below, above):
    """Short upright dummies under their own plates, every shape at vss."""
    for column in columns:
        x = column * PITCH
        strip.place(canvas, x, y)
        rect(canvas, M1, x - DIFF / 2, below, x + DIFF / 2, above)
    left, right = columns[0] * PITCH - BAR_OFFSET, columns[-1] * PITCH + BAR_OFFSET
    for g0, g1 in strip.gates:
        rect(canvas, POLY, left - PLATE_END, y + g0, right + PLATE_END, y + g1)
        for bar in (left, right):
            contact_column(canvas, bar, y + g0 + 0.15, y + g1 - 0.15)
    for bar in (left, right):
        rect(canvas, M1, bar - 0.13, below, bar + 0.13, above)
    return left - PLATE_END, right + PLATE_END


# ---------------------------------------------------------------------------
# Switches, cascodes and the cascode bias
# ---------------------------------------------------------------------------
def small_devices(canvas, folder, devices, x, y, ring_y, top, lines, tracks):
    """The small devices in one row at y, their gates down to the tracks under them.

    A unit node arrives on its Metal3 line at the switch's left column, a
    switch and its cascode are bridged in Metal1, and columns on ports rise
    to the top edge. lines collects the x of each unit node's line.
    Returns the right edge and the n-well.
    """
    shapes, bridges, well = {}, {}, []
    for name, left_net in SMALL:
        device = devices[name]
        key = (device["kind"], device["w"], device["l"])
        if key not in shapes:
            params = {"w": um(device["w"]), "l": um(device["l"]), "ng": str(device["ng"])}
            shapes[key] = pcell(folder, f"{key[0]}_{len(shapes)}", key[0], params)
        cell = shapes[key]
        if device["kind"] == "pmosHV" and not well:
            x += WELL_GAP - SMALL_GAP + WELL_ENC
            well.append(x - WELL_ENC)
        place(canvas, cell, x, y)
        _, _, width, height = extent(cell, ACTIV)
        right_net = device["source"] if left_net == device["drain"] else device["drain"]
        assert left_net in (device["drain"], device["source"]), f"{name} has no net {left_net}"

        # gate head down to its track
        g0, g1 = x + DIFF + 0.04, x + DIFF + 0.04 + device["l"]
        centre = (g0 + g1) / 2
        rect(canvas, POLY, g0, y - HEAD, g1, y)
        contacts(canvas, g0 + 0.30, g1 - 0.30, y + GATE_CONT_Y)
        rect(canvas, M1, g0 + 0.17, y + GATE_CONT_Y - 0.13, g1 - 0.17, y + GATE_CONT_Y + 0.13)
        level = y + BELOW[device["gate"]]
        drop(canvas, centre, y + GATE_CONT_Y, level, 0.26)
        via1(canvas, centre, level)
        tracks.setdefault((device["gate"], level), []).append(centre)

        # columns
        for column, net in ((x + DIFF / 2, left_net), (x + width - DIFF / 2, right_net)):
            if net.endswith("_unit"):
                via1(canvas, column, y + 0.30)
                via2(canvas, column, y + 0.30)
                rect(canvas, M2, column - VIA_PAD / 2, y + 0.30 - VIA_PAD / 2, column + VIA_PAD / 2, y + 0.30 + PAD_LENGTH - VIA_PAD / 2)
                lines[net] = column
            elif net.endswith("_switched"):
                bridges.setdefault(net, []).append(column)
            elif net in BELOW:
                drop(canvas, column, y + 0.15, y + BELOW[net], DROP)
                via1(canvas, column, y + BELOW[net])
                tracks.setdefault((net, y + BELOW[net]), []).append(column)
            elif net in ABOVE:
                drop(canvas, column, y + height - 0.15, top + ABOVE[net], DROP)
                via1(canvas, column, top + ABOVE[net])
                tracks.setdefault((net, top + ABOVE[net]), []).append(column)
            elif net == "vss":
                drop(canvas, column, y + 0.15, ring_y, DROP)
            else:
                drop(canvas, column, y + height - 0.15, top + max(ABOVE.values()) + TOP_CLEAR, WIRE)
                port(canvas, M1_LABEL, M1_PIN, net, column, top + max(ABOVE.values()) + TOP_CLEAR - WIRE / 2)
        x += width + (BRIDGE_GAP if name.endswith("_switch") and name != "xcas_switch" else SMALL_GAP)
    for net, (a, b) in bridges.items():
        rect(canvas, M1, a - 0.08, y, b + 0.08, y + 0.26)

    # ntap and n-well of the PMOS pair
    x += TIE_GAP - SMALL_GAP
    tap = pcell(folder, "generator_vdd_tap", "ntap1", {"w": um(TIE_W), "l": um(height)})
    canvas[0].add(gdstk.Reference(tap, (x, y)))
    drop(canvas, x + TIE_W / 2, y + 0.15, top + ABOVE["vdd"], WIRE)
    via1(canvas, x + TIE_W / 2, top + ABOVE["vdd"])
    tracks[("vdd", top + ABOVE["vdd"])].append(x + TIE_W / 2)
    well += [y - WELL_ENC, x + TIE_W + WELL_ENC, y + height + WELL_ENC]
    rect(canvas, NWELL, *well)
    return x + TIE_W + WELL_ENC


# ---------------------------------------------------------------------------
# The cell
# ---------------------------------------------------------------------------
def multibias_generator(folder):
    placed = placement()
    check_placement(placed)
    devices = read_schematic(SCHEMATIC)
    drawn = [name for name, _ in SMALL] + [f"x{group}_{part}" for group in GROUPS for part in ("unit", "tail")]
    assert sorted(drawn) == sorted(devices), "every device of the schematic is drawn once"
    for group, count in GROUPS.items():
        for part in ("unit", "tail"):
            device = devices[f"x{group}_{part}"]
            assert (device["w"], device["l"], device["ng"]) == (round(count * STACK["w"], 3), STACK["l"], count), \
                f"x{group}_{part} is no longer {count} units of {STACK['w']}u x {STACK['l']}u"
    unit = Strip(pcell(folder, "generator_stack", "nmosHV", {"w": um(2 * STACK["w"]), "l": um(STACK["l"]), "ng": "2"}))
    dummy = Strip(pcell(folder, "generator_dummy", "nmosHV", {"w": um(2 * STACK["w"]), "l": um(DUMMY_L), "ng": "2"}))
    top = gdstk.Cell("multibias_generator")
    canvas = (top, 0.0, +1)

    # unit rows, bottom up
    row_pitch = unit.height + 2 * BAND_GAP + TAP_H
    gate_x = -(ROW_LENGTHS[0] // 2) * PITCH - BAR_OFFSET - GATE_LINE
    tracks, edges = {}, []
    for row in ROW_LENGTHS:
        groups = {column: group for (r, column), group in placed.items() if r == row}
        edges.append(unit_row(canvas, unit, row, (row + 1) * row_pitch, groups, tracks, gate_x))

    # dummy rows, bands and ring
    reach = max(ROW_LENGTHS.values()) // 2 + 2
    dummy_pitch = dummy.height + 2 * BAND_GAP + TAP_H
    low_y, high_y = -dummy_pitch, len(ROW_LENGTHS) * row_pitch
    columns = list(range(-reach, reach + 1))
    edges.append(dummy_row(canvas, dummy, low_y, columns, low_y - BAND_GAP, -BAND_GAP - TAP_H))
    edges.append(dummy_row(canvas, dummy, high_y, columns, high_y - BAND_GAP - TAP_H, high_y + dummy.height + BAND_GAP))
    x0, x1 = min(e[0] for e in edges) - RING_GAP, max(e[1] for e in edges) + RING_GAP
    y0, y1 = low_y - BAND_GAP, high_y + dummy.height + BAND_GAP
    for row in range(len(ROW_LENGTHS) + 1):
        band = row * row_pitch - BAND_GAP
        tap_band(canvas, x0, x1, band - TAP_H, band)
        rect(canvas, M1, x0 - RING_W, band, x1 + RING_W, row * row_pitch + RAIL_TOP)
    for a, b, c, d in ((x0 - RING_W, y0 - RING_W, x1 + RING_W, y0), (x0 - RING_W, y1, x1 + RING_W, y1 + RING_W),
                       (x0 - RING_W, y0, x0, y1), (x1, y0, x1 + RING_W, y1)):
        rect(canvas, ACTIV, a, b, c, d)
        rect(canvas, PSD, a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        rect(canvas, M1, a, b, c, d)
        if d - b < c - a:
            contacts(canvas, a + 0.3, c - 0.3, (b + d) / 2)
        else:
            contact_column(canvas, (a + c) / 2, b + 0.3, d - 0.3)
    port(canvas, M1_LABEL, M1_PIN, "vss", x0 - RING_W / 2, (y0 + y1) / 2)

    # small devices above the ring
    y = y1 + RING_W + SMALL_LIFT
    tallest = max(devices[name]["w"] for name, _ in SMALL)
    lines = {}
    right = small_devices(canvas, folder, devices, gate_x + 1.5, y, y1 + RING_W / 2, y + tallest, lines, tracks)
    port_y = y + tallest + max(ABOVE.values()) + TOP_CLEAR

    # unit_gate line from the plates to its track
    gate_y = y + tallest + ABOVE["unit_gate"]
    tracks[("unit_gate", gate_y)].append(gate_x)
    rect(canvas, M2, gate_x - TRACK_W / 2, unit.columns[1], gate_x + TRACK_W / 2, gate_y)

    # Metal3 lines: unit nodes up to their switches, stack nodes across the rows
    for net, x in lines.items():
        levels = [level for (name, level) in tracks if name == net]
        rect(canvas, M3, x - LINE_W / 2, min(levels) - LINE_W / 2, x + LINE_W / 2, y + 0.30)
        for level in levels:
            via2(canvas, x, level)
            tracks[(net, level)].append(x)
    taken, candidate = list(lines.values()), -40 * PITCH
    for group in GROUPS:
        levels = sorted(level for (name, level) in tracks if name == f"{group}_stack")
        if len(levels) < 2:
            continue
        while any(abs(candidate - x) < LINE_CLEAR for x in taken):
            candidate += PITCH / 2
        rect(canvas, M3, candidate - LINE_W / 2, levels[0] - LINE_W / 2, candidate + LINE_W / 2, levels[-1] + LINE_W / 2)
        for level in levels:
            via2(canvas, candidate, level)
            tracks[(f"{group}_stack", level)].append(candidate)
        taken.append(candidate)
        candidate += 4 * PITCH

    # every track, then the ports on Metal2 and the unused enable_b
    for (net, level), xs in tracks.items():
        reach = max(VIA_PAD, PAD_LENGTH - (max(xs) - min(xs))) / 2
        rect(canvas, M2, min(xs) - reach, level - TRACK_W / 2, max(xs) + reach, level + TRACK_W / 2)
    enable_y = y + BELOW["enable"]
    port(canvas, M2_LABEL, M2_PIN, "enable", min(tracks[("enable", enable_y)]), enable_y)
    vdd_y = y + tallest + ABOVE["vdd"]
    port(canvas, M2_LABEL, M2_PIN, "vdd", max(tracks[("vdd", vdd_y)]), vdd_y)
    drop(canvas, gate_x, port_y - 1.0, port_y, WIRE)
    port(canvas, M1_LABEL, M1_PIN, "enable_b", gate_x, port_y - WIRE / 2)

    # thick-gate oxide over everything, then the boundary
    outer = (x0 - RING_W - TGO_ENC, y0 - RING_W - TGO_ENC, max(x1 + RING_W, right) + TGO_ENC, port_y)
    rect(canvas, TGO, *outer)
    rect(canvas, BOUNDARY, *outer)
    return top


def main():
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "gds", "multibias_generator.gds")
    folder = os.path.join(os.path.dirname(os.path.abspath(out)), "pcells")
    os.makedirs(folder, exist_ok=True)
    top = multibias_generator(folder)
    library = gdstk.Library("multibias_generator", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
