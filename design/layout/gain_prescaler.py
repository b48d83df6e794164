# ---------------------------------------------------------------------------
# gain_prescaler.py   layout of the gain prescaler, drawn with gdstk
# ---------------------------------------------------------------------------

import os
import sys

import gdstk

from multibias_core import contacts, drop, extent, pcell, place, port, rect, um, via1

# ---------------------------------------------------------------------------
# Devices, as in cells/gain_prescaler.spice (um)
# ---------------------------------------------------------------------------
UNIT = {"w": 22.5, "l": 6.0, "ng": 3}     # xunit_bottom k_n, xunit_cas k_n
PASS_N = {"w": 1.0, "l": 0.6}            # xpass_n k, and xpull k beside it
PASS_P = {"w": 1.0, "l": 0.5}            # xpass_p k
GROUPS = 4                               # group k holds 2**k units

# ---------------------------------------------------------------------------
# Row order, left to right
# ---------------------------------------------------------------------------
# A number is a unit of that group. The groups of 2, 4 and 8 stand in pairs
# mirrored about the centre slot, which is kept for the output stage's
# always-on unit. The single unit of group 0 can't sit on the centre, so it
# sits beside it, one slot off, and the spare slot on the other side mirrors
# it. The centre, the spare and both ends hold dummy units tied to vss.
ROW = ["end", 3, 2, 3, 1, 3, 2, 3, "spare", "centre", 0, 3, 2, 3, 1, 3, 2, 3, "end"]

# ---------------------------------------------------------------------------
# Pitches and spaces (um)
# ---------------------------------------------------------------------------
DIFF = 0.30           # the PCells' contacted diffusion column
POLY_GAP = 0.04       # diffusion column to gate
SLOT_GAP = 1.00       # diffusion break between units
HEAD = 0.65           # gate poly head beyond the diffusion
CONT_DEPTH = 0.45     # gate contacts, from the diffusion edge
STRAP = 0.26          # Metal1 over the gate contacts
COLUMN = 0.26         # Metal1 on a diffusion column
WIRE = 0.30           # Metal1 drops and ports
NARROW = 0.20         # gain_b drops beside the ncascode columns
TRACK_W = 0.40
TRACK_PITCH = 0.90
CHANNEL = 0.80        # gate head or diffusion to the nearest track
RING_W = 1.00         # ptap guard ring
RING_GAP = 1.00       # ring to the nearest track
RING_SIDE = 1.50      # ring to the row's end diffusion
RING_CONT = 0.36      # contact pitch along the ring
RING_CLEAR = 0.40     # ring contacts to the ends of their side
PORT_RUN = 1.50       # dac and sink_drain tracks beyond the ring
PSD_ENC = 0.03        # pSD around the ring's diffusion (pSD.c1)
WELL_ENC = 0.62       # n-well around thick-oxide diffusion
TGO_ENC = 0.50        # thick-gate oxide around everything
SWITCH_GAP = 3.00     # ring to the first pass pair
SWITCH_PITCH = 3.50   # pass pair to pass pair
TAP_GAP = 1.50        # last pass PMOS to the vdd ntap
TAP_W = 1.00          # ntap width (NBL.a)
PORT_DROP = 1.00      # last track to the gain and gain_b ports
VIA_SHIFT = 0.20      # ncascode via beside the pass PMOS, clear of gain_b

# ---------------------------------------------------------------------------
# Floor plan (um): bottoms from y = 0, cascodes above, tracks between
# ---------------------------------------------------------------------------
UNIT_H = UNIT["w"] / UNIT["ng"]
DAC_Y = -HEAD - CHANNEL - TRACK_W / 2
MID_Y = [UNIT_H + CHANNEL + TRACK_W / 2 + k * TRACK_PITCH for k in range(GROUPS)]
CASCODE_Y = MID_Y[-1] + TRACK_W / 2 + CHANNEL
GATE_Y = [CASCODE_Y + UNIT_H + HEAD + CHANNEL + TRACK_W / 2 + k * TRACK_PITCH for k in range(GROUPS)]
SINK_Y = GATE_Y[-1] + TRACK_PITCH
RING_Y0 = DAC_Y - TRACK_W / 2 - RING_GAP           # inner edges of the ring
RING_Y1 = SINK_Y + TRACK_W / 2 + RING_GAP

# GDS layers (layer, datatype)
ACTIV, POLY, CONTACT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, M1_PIN, M1_LABEL = (8, 0), (8, 2), (8, 25)
M2, M2_PIN, M2_LABEL = (10, 0), (10, 2), (10, 25)
BOUNDARY = (189, 0)


# ---------------------------------------------------------------------------
# Row order check
# ---------------------------------------------------------------------------
def centroids(row):
    """Mean place of each group's units, in slots from the centre slot."""
    centre = row.index("centre")
    return {group: sum(slot - centre for slot, name in enumerate(row) if name == group) / row.count(group)
            for group in range(GROUPS)}


def check_row(row):
    mirrored = all(row[slot] == row[-1 - slot] for slot in range(len(row)) if row[slot] not in (0, "spare"))
    assert mirrored and row[len(row) // 2] == "centre", "the row is mirrored about its centre slot"
    for group, mean in centroids(row).items():
        assert row.count(group) == 2**group, f"group {group} holds {row.count(group)} units"
        assert mean == 0 or (group == 0 and abs(mean) == 1), f"group {group} centroid at {mean:+g} slots"
        print(f"group {group}: {row.count(group)} unit(s), centroid {mean:+g} slots from the centre")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
def track(canvas, y, xs):
    """A Metal2 track at y from the first to the last via in xs."""
    rect(canvas, M2, min(xs) - TRACK_W / 2, y - TRACK_W / 2, max(xs) + TRACK_W / 2, y + TRACK_W / 2)


def frame(canvas, layer, x0, y0, x1, y1, width, grow=0.0):
    """A rectangular frame of the given width outside the box, grown on both edges."""
    outer = (x0 - width - grow, y0 - width - grow, x1 + width + grow, y1 + width + grow)
    inner = (x0 + grow, y0 + grow, x1 - grow, y1 - grow)
    rect(canvas, layer, outer[0], outer[1], outer[2], inner[1])
    rect(canvas, layer, outer[0], inner[3], outer[2], outer[3])
    rect(canvas, layer, outer[0], inner[1], inner[0], inner[3])
    rect(canvas, layer, inner[2], inner[1], outer[2], inner[3])


def guard_ring(canvas, x0, y0, x1, y1):
    """ptap guard ring around the box, contacted all round."""
    frame(canvas, ACTIV, x0, y0, x1, y1, RING_W)
    frame(canvas, PSD, x0, y0, x1, y1, RING_W, PSD_ENC)
    frame(canvas, M1, x0, y0, x1, y1, RING_W)
    for y in (y0 - RING_W / 2, y1 + RING_W / 2):
        contacts(canvas, x0 - RING_W + RING_CLEAR, x1 + RING_W - RING_CLEAR, y)
    count = int((y1 - y0 - 2 * RING_CLEAR) / RING_CONT) + 1
    for n in range(count):
        y = (y0 + y1) / 2 + (n - (count - 1) / 2) * RING_CONT
        for x in (x0 - RING_W / 2, x1 + RING_W / 2):
            contacts(canvas, x, x, y)


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
def gate_heads(canvas, x, pitch, edge, outward):
    """Contacted poly heads on every finger of a unit at its diffusion edge.

    Returns the centre x of each finger and the y of the contact straps.
    """
    strap_y = edge + outward * CONT_DEPTH
    centres = []
    for finger in range(UNIT["ng"]):
        g0 = x + DIFF + POLY_GAP + finger * pitch
        g1 = g0 + UNIT["l"]
        rect(canvas, POLY, g0, min(edge, edge + outward * HEAD), g1, max(edge, edge + outward * HEAD))
        contacts(canvas, g0 + 0.30, g1 - 0.30, strap_y)
        rect(canvas, M1, g0 + 0.25, strap_y - STRAP / 2, g1 - 0.25, strap_y + STRAP / 2)
        centres.append((g0 + g1) / 2)
    return centres, strap_y


def tie_heads(canvas, x, pitch, centres, strap_y):
    """Each finger's gate strap joined to the diffusion column on its left."""
    for finger in range(len(centres)):
        column = x + DIFF / 2 + finger * pitch
        rect(canvas, M1, column - COLUMN / 2, strap_y - STRAP / 2, centres[finger], strap_y + STRAP / 2)


def draw_unit(canvas, device, x, group, tracks):
    """Bottom and cascode of one unit of a group, the cascode straight above.

    Columns 0 and 2 of the bottom go to vss, 1 and 3 up to the cascode's
    columns 1 and 3 (the group's mid node); columns 0 and 2 of the cascode
    go to sink_drain. Bottom gates go down to dac, cascode gates up to the
    group's gate track.
    """
    _, _, width, _ = extent(device, ACTIV)
    pitch = (width - DIFF) / UNIT["ng"]
    columns = [x + DIFF / 2 + n * pitch for n in range(UNIT["ng"] + 1)]
    place(canvas, device, x, 0.0)
    place(canvas, device, x, CASCODE_Y)

    # bottom gates to dac
    centres, strap_y = gate_heads(canvas, x, pitch, 0.0, -1)
    for centre in centres:
        drop(canvas, centre, strap_y, DAC_Y)
        tracks.setdefault(("dac", DAC_Y), []).append(centre)

    # sources to the ring, mid node up to the cascode
    for column in columns[0::2]:
        drop(canvas, column, DIFF, RING_Y0 - RING_W / 2, COLUMN)
    for column in columns[1::2]:
        drop(canvas, column, UNIT_H - DIFF, CASCODE_Y + DIFF, COLUMN)
        tracks.setdefault((f"group_mid{group}", MID_Y[group]), []).append(column)

    # cascode gates and drains
    centres, strap_y = gate_heads(canvas, x, pitch, CASCODE_Y + UNIT_H, +1)
    for centre in centres:
        drop(canvas, centre, strap_y, GATE_Y[group])
        tracks.setdefault((f"group_gate{group}", GATE_Y[group]), []).append(centre)
    for column in columns[0::2]:
        drop(canvas, column, CASCODE_Y + UNIT_H - DIFF, SINK_Y, COLUMN)
        tracks.setdefault(("sink_drain", SINK_Y), []).append(column)


def draw_dummy(canvas, device, x):
    """A dummy unit: every gate and column of bottom and cascode tied to the ring."""
    _, _, width, _ = extent(device, ACTIV)
    pitch = (width - DIFF) / UNIT["ng"]
    columns = [x + DIFF / 2 + n * pitch for n in range(UNIT["ng"] + 1)]
    place(canvas, device, x, 0.0)
    place(canvas, device, x, CASCODE_Y)
    tie_heads(canvas, x, pitch, *gate_heads(canvas, x, pitch, 0.0, -1))
    tie_heads(canvas, x, pitch, *gate_heads(canvas, x, pitch, CASCODE_Y + UNIT_H, +1))
    for column in columns:
        drop(canvas, column, DIFF, RING_Y0 - RING_W / 2, COLUMN)
        drop(canvas, column, CASCODE_Y + UNIT_H - DIFF, RING_Y1 + RING_W / 2, COLUMN)


# ---------------------------------------------------------------------------
# Group gate switches
# ---------------------------------------------------------------------------
def draw_switches(canvas, devices, x0, ring_x, tracks):
    """The pass pair and pull-down of every group, beside the ring.

    Each group has an NMOS island of two fingers (ncascode, gain k,
    group_gate k, gain_b k, vss) with its pass PMOS above it, the PMOS's
    gate one poly strip with the pull-down's. group_gate k runs up between
    them and meets its gate track; the vss track ends on the ring at
    ring_x. Returns the right edge of the n-well and the top port edge.
    """
    _, _, pair_w, pair_h = extent(devices["pair"], ACTIV)
    _, _, pmos_w, pmos_h = extent(devices["pmos"], ACTIV)
    pair_pitch = (pair_w - DIFF) / 2
    low = GATE_Y[0] - TRACK_W / 2 - CHANNEL - pair_h          # pass pairs
    high = GATE_Y[-1] + TRACK_W / 2 + CHANNEL + WELL_ENC      # pass PMOS
    vss_y = low - HEAD - CHANNEL - TRACK_W / 2
    ncascode_y = high + pmos_h + HEAD + CHANNEL + TRACK_W / 2
    for group in range(GROUPS):
        x = x0 + group * SWITCH_PITCH
        place(canvas, devices["pair"], x, low)
        place(canvas, devices["pmos"], x + pair_pitch, high)
        gain = x + DIFF + POLY_GAP + PASS_N["l"] / 2
        pull = x + pair_pitch + DIFF + POLY_GAP
        source, middle, drain = (x + DIFF / 2 + n * pair_pitch for n in range(3))
        upper = x + pmos_w + pair_pitch - DIFF / 2          # the pass PMOS's ncascode column

        # gain k: head below the pass NMOS, down to its port
        rect(canvas, POLY, gain - PASS_N["l"] / 2, low - HEAD, gain + PASS_N["l"] / 2, low)
        contacts(canvas, gain, gain, low - CONT_DEPTH)
        rect(canvas, M1, gain - 0.13, low - CONT_DEPTH - 0.13, gain + 0.13, low - CONT_DEPTH + 0.13)
        drop(canvas, gain, low - CONT_DEPTH, vss_y - PORT_DROP)
        port(canvas, M1_LABEL, M1_PIN, f"gain{group}", gain, vss_y - PORT_DROP + WIRE / 2)

        # gain_b k: pull-down gate up into the pass PMOS gate, head above it
        rect(canvas, POLY, pull, low + pair_h, pull + PASS_P["l"], high)
        gate = pull + PASS_P["l"] / 2
        rect(canvas, POLY, pull, high + pmos_h, pull + PASS_P["l"], high + pmos_h + HEAD)
        contacts(canvas, gate, gate, high + pmos_h + CONT_DEPTH)
        rect(canvas, M1, gate - 0.13, high + pmos_h + CONT_DEPTH - 0.13, gate + 0.13, high + pmos_h + CONT_DEPTH + 0.13)
        drop(canvas, gate, high + pmos_h + CONT_DEPTH, ncascode_y + PORT_DROP, NARROW)
        drop(canvas, gate, ncascode_y + PORT_DROP / 2, ncascode_y + PORT_DROP)
        port(canvas, M1_LABEL, M1_PIN, f"gain_b{group}", gate, ncascode_y + PORT_DROP - WIRE / 2)

        # group_gate k between the pair and the PMOS, onto its track
        drop(canvas, middle, low + pair_h - DIFF, high + DIFF, COLUMN)
        tracks.setdefault((f"group_gate{group}", GATE_Y[group]), []).append(middle)

        # ncascode above, vss below
        drop(canvas, source, low + pair_h - DIFF, ncascode_y, COLUMN)
        tracks.setdefault(("ncascode", ncascode_y), []).append(source)
        drop(canvas, upper, high + pmos_h - DIFF, ncascode_y, NARROW)
        rect(canvas, M1, upper - NARROW / 2, ncascode_y - NARROW / 2, upper + VIA_SHIFT, ncascode_y + NARROW / 2)
        tracks[("ncascode", ncascode_y)].append(upper + VIA_SHIFT)
        drop(canvas, drain, low + DIFF, vss_y, COLUMN)
        tracks.setdefault(("vss", vss_y), []).append(drain)
    tracks[("vss", vss_y)].append(ring_x)

    # n-well at vdd over the pass PMOS, its ntap at the right
    first = x0 + pair_pitch
    tap_x = x0 + (GROUPS - 1) * SWITCH_PITCH + pair_pitch + pmos_w + TAP_GAP
    canvas[0].add(gdstk.Reference(devices["tap"], (tap_x, high)))
    right = tap_x + TAP_W + WELL_ENC
    rect(canvas, NWELL, first - WELL_ENC, high - WELL_ENC, right, high + pmos_h + WELL_ENC)
    port(canvas, M1_LABEL, M1_PIN, "vdd", tap_x + TAP_W / 2, high + pmos_h / 2)
    port(canvas, M2_LABEL, M2_PIN, "ncascode", max(tracks[("ncascode", ncascode_y)]), ncascode_y)
    return right, ncascode_y + PORT_DROP


# ---------------------------------------------------------------------------
# The cell
# ---------------------------------------------------------------------------
def gain_prescaler(folder):
    check_row(ROW)
    devices = {
        "unit": pcell(folder, "prescaler_unit", "nmosHV", {"w": um(UNIT["w"]), "l": um(UNIT["l"]), "ng": str(UNIT["ng"])}),
        "pair": pcell(folder, "prescaler_pass_pair", "nmosHV", {"w": um(2 * PASS_N["w"]), "l": um(PASS_N["l"]), "ng": "2"}),
        "pmos": pcell(folder, "prescaler_pass_pmos", "pmosHV", {"w": um(PASS_P["w"]), "l": um(PASS_P["l"]), "ng": "1"}),
        "tap": pcell(folder, "prescaler_vdd_tap", "ntap1", {"w": um(TAP_W), "l": um(PASS_P["w"])}),
    }
    _, _, width, height = extent(devices["unit"], ACTIV)
    assert abs(height - UNIT_H) < 1e-6, "the unit PCell's finger width differs from w/ng"
    top = gdstk.Cell("gain_prescaler")
    canvas = (top, 0.0, +1)

    # units and dummies
    tracks = {}
    for slot, name in enumerate(ROW):
        x = slot * (width + SLOT_GAP)
        if isinstance(name, int):
            draw_unit(canvas, devices["unit"], x, name, tracks)
        else:
            draw_dummy(canvas, devices["unit"], x)
    right = (len(ROW) - 1) * (width + SLOT_GAP) + width

    # guard ring, switches
    x0, x1 = -RING_SIDE, right + RING_SIDE
    guard_ring(canvas, x0, RING_Y0, x1, RING_Y1)
    well_right, top_y = draw_switches(canvas, devices, x1 + RING_W + SWITCH_GAP, x1 + RING_W / 2, tracks)

    # ports on the left, then every track with its vias
    outside = x0 - RING_W - PORT_RUN
    for net, y in (("dac", DAC_Y), ("sink_drain", SINK_Y)):
        tracks[(net, y)].append(outside)
        port(canvas, M2_LABEL, M2_PIN, net, outside, y)
    for (net, y), xs in tracks.items():
        track(canvas, y, xs)
        for x in xs:
            if x != outside:
                via1(canvas, x, y)
    port(canvas, M1_LABEL, M1_PIN, "vss", x0 - RING_W / 2, (RING_Y0 + RING_Y1) / 2)

    # thick-gate oxide over every device and tap, then the boundary
    bottom = RING_Y0 - RING_W
    rect(canvas, TGO, x0 - RING_W - TGO_ENC, bottom - TGO_ENC, well_right + TGO_ENC, top_y + TGO_ENC)
    (bx0, by0), (bx1, by1) = top.bounding_box()
    rect(canvas, BOUNDARY, bx0, by0, bx1, by1)
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "gain_prescaler.gds")
    folder = os.path.join(os.path.dirname(os.path.abspath(out)), "pcells")
    os.makedirs(folder, exist_ok=True)
    top = gain_prescaler(folder)
    library = gdstk.Library("gain_prescaler", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
