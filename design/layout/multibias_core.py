# ---------------------------------------------------------------------------
# multibias_core.py   layout of the multibias core, drawn with gdstk
# ---------------------------------------------------------------------------
#
# Each bit's twin T and branch B fingers sit as T B B T, so the two share a
# centroid and a linear gradient moves both alike. Every island has the same
# neighbours, another island or a dummy D. Bits 4 to 7 mirror bits 0 to 3
# about the vdd tap strip:
#
#   | D | T0 B0 B0 T0 | T1 B1 B1 T1 | T2 B2 B2 T2 | T3 B3 B3 T3 | D |
#   Metal2 tracks of each bit: gate k, bias_source k, branch k
#    Dc     [Tc0|Bc0]     [Tc1|Bc1]     [Tc2|Bc2]     [Tc3|Bc3]     Dc
#   vdd rail, dac bus, ports at the edge
#
# Each cascode has an n-well of its own, tied to its source. The dummies D
# and Dc are tied wholly to vdd, so LVS drops them. The PCells are drawn
# one at a time under $PYTHON_EXE by pcell.py.

import math
import os
import subprocess
import sys

import gdstk

# ---------------------------------------------------------------------------
# Devices, as in cells/multibias_core.spice (um)
# ---------------------------------------------------------------------------
SOURCE = {"w": 20.0, "l": 10.0, "ng": 2}    # xtwin_source k, xbranch_source k
CASCODE = {"w": 8.0, "l": 0.5, "ng": 1}     # xtwin_cascode k, xbranch_cascode k
HALVES = ([0, 1, 2, 3], [4, 5, 6, 7])       # bits of the lower and the upper row

# ---------------------------------------------------------------------------
# Pitches and spaces (um)
# ---------------------------------------------------------------------------
DIFF = 0.30           # the PCells' contacted diffusion column
POLY_GAP = 0.04       # the PCells' diffusion column to gate
ISLAND_GAP = 1.00     # diffusion break between islands, at least
TAP_GAP = 0.80        # source diffusion to the vdd ntap strip (pSD, nBuLay)
TAP_H = 1.00          # ntap strip height (NBL.a: at least 1 um)
HEAD = 0.65           # gate poly head below the source fingers
GATE_CONT_Y = -0.45   # centre of the gate contacts
TRACK_Y0 = -1.30      # first Metal2 track below the source row
TRACK_PITCH = 0.90
TRACK_W = 0.40
TRACKS = ("gate", "bias_source", "branch")   # top down
CASCODE_TOP = -4.00   # upper edge of the cascode diffusion
CASCODE_H = CASCODE["l"] + 2 * (DIFF + POLY_GAP)   # its diffusion across the gate
WELL_ENC = 0.62       # NW.c1, NW.e1: n-well around thick-oxide diffusion
WELL_SPACE = 2.00     # between n-wells of different nets (NW.b1: 1.8)
TIE_GAP = 0.80        # cascode diffusion to the ntap of its well
TIE_W = 1.00          # cascode ntap width (NBL.a)
HEAD_C = 0.75         # gate poly head of a dummy cascode
RAIL_H, DAC_H = 0.60, 0.80     # vdd rail under the cascodes, dac bus under the rail
RAIL_Y = CASCODE_TOP - CASCODE_H - WELL_ENC - 0.20 - RAIL_H / 2
DAC_Y = RAIL_Y - RAIL_H / 2 - 0.30 - DAC_H / 2
EDGE_Y = DAC_Y - DAC_H / 2 - 0.50             # lower edge, where the ports end
PORT_CLEAR = 2.00     # bias_source k and gate k ports beside the cascode wells
LEG_X, LEG_W = 3.00, 1.00      # vdd legs, outside the source row
STRAP_X, STRAP_W = 5.00, 1.00  # dac straps, outside the legs
WIRE = 0.30           # Metal1 drops and ports
COLUMN = 0.26         # Metal1 on a diffusion column
CONT, CONT_PITCH = 0.16, 0.36
VIA, VIA_PAD, VIA_PITCH = 0.19, 0.37, 0.48

# GDS layers (layer, datatype)
ACTIV, POLY, CONTACT, NWELL, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
M1, M1_PIN, M1_LABEL = (8, 0), (8, 2), (8, 25)
VIA1 = (19, 0)
M2, M2_PIN, M2_LABEL = (10, 0), (10, 2), (10, 25)
BOUNDARY = (189, 0)

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


# ---------------------------------------------------------------------------
# Devices from the kit's PCells
# ---------------------------------------------------------------------------
def um(value):
    return f"{value:g}u"


def pcell(folder, name, kind, params):
    """Draw one device under $PYTHON_EXE and read it back as a gdstk.Cell."""
    path = os.path.join(folder, f"{name}.gds")
    helper = os.path.join(ROOT, "design", "layout", "pcell.py")
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, helper, path, name, kind, *(f"{k}={v}" for k, v in params.items())], check=True)
    return gdstk.read_gds(path).cells[0]


def extent(cell, layer):
    """Bounding box of a cell's shapes on one layer: x0, y0, x1, y1."""
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


# ---------------------------------------------------------------------------
# Drawing in a half (cell, mirror, sign): local y grows from the source row's
# lower edge towards the vdd tap; sign -1 mirrors about y = mirror.
# ---------------------------------------------------------------------------
def flip(half, y):
    _, mirror, sign = half
    return y if sign > 0 else 2 * mirror - y


def rect(half, layer, x0, y0, x1, y1):
    half[0].add(gdstk.rectangle((x0, flip(half, y0)), (x1, flip(half, y1)), layer=layer[0], datatype=layer[1]))


def place(half, device, x, y, rotation=0.0):
    turn = math.radians(rotation)
    if half[2] > 0:
        half[0].add(gdstk.Reference(device, (x, y), rotation=turn))
    else:  # reflected before it is turned, so the turn goes the other way
        half[0].add(gdstk.Reference(device, (x, flip(half, y)), rotation=-turn, x_reflection=True))


def port(half, layer, pin, net, x, y):
    """A port: its text on the metal's label layer, over a pin shape."""
    half[0].add(gdstk.Label(net, (x, flip(half, y)), layer=layer[0], texttype=layer[1]))
    rect(half, pin, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)


def via1(half, x, y):
    for layer, size in ((M1, VIA_PAD), (VIA1, VIA), (M2, VIA_PAD)):
        rect(half, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vias(half, x0, x1, y):
    """As many Via1 as fit between x0 and x1, centred on y."""
    count = max(1, int((x1 - x0 - VIA_PAD) / VIA_PITCH) + 1)
    for n in range(count):
        via1(half, (x0 + x1) / 2 + (n - (count - 1) / 2) * VIA_PITCH, y)


def contacts(half, x0, x1, y):
    """As many contacts as fit between x0 and x1, centred on y."""
    count = max(1, int((x1 - x0 - CONT) / CONT_PITCH) + 1)
    for n in range(count):
        x = (x0 + x1) / 2 + (n - (count - 1) / 2) * CONT_PITCH
        rect(half, CONTACT, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)


def drop(half, x, y0, y1, width=WIRE):
    """A vertical Metal1 wire."""
    rect(half, M1, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


# ---------------------------------------------------------------------------
# Nets of the source fingers, by name: twin k, branch k or dummy
# ---------------------------------------------------------------------------
def split(name):
    kind = name.rstrip("0123456789")
    return kind, name[len(kind):]


def drain(name):
    kind, bit = split(name)
    return {"twin": f"bias_source{bit}", "branch": f"branch{bit}", "dummy": "vdd"}[kind]


def gate(name):
    kind, bit = split(name)
    return {"twin": f"bias_source{bit}", "branch": f"gate{bit}", "dummy": "vdd"}[kind]


def track_y(net):
    """The Metal2 track of a net below the source row."""
    return TRACK_Y0 - TRACK_PITCH * TRACKS.index(split(net)[0])


def row_names(bits):
    """The fingers of a row: each bit's twin and branch as T B B T, a dummy at each end."""
    fingers = []
    for bit in bits:
        fingers += [f"twin{bit}", f"branch{bit}", f"branch{bit}", f"twin{bit}"] * (SOURCE["ng"] // 2)
    return ["dummy", *fingers, "dummy"]


# ---------------------------------------------------------------------------
# The source row
# ---------------------------------------------------------------------------
def place_row(half, finger, names, gap, tracks):
    """Place and wire a row of source fingers from a list of names.

    A finger shares the diffusion on its left with the finger before when
    that diffusion is its drain or vdd; otherwise a new island starts, drain
    first, gap after the last. Dummies stand alone. Gates get a contacted poly head below; a
    twin's joins its drain, a dummy's vdd, and a branch's goes down to its
    track. Columns at vdd go up to the tap, the others down to their net's
    track; tracks collects the x of each via, by net. Returns the fingers
    [(x, name)], the finger pitch and the row's right edge.
    """
    _, _, width, height = extent(finger, ACTIV)
    pitch = width - DIFF
    fingers, columns = [], []
    for name in names:
        shares = columns and "dummy" not in (name, fingers[-1][1]) and columns[-1][1] in (drain(name), "vdd")
        if not shares:
            columns.append((columns[-1][0] + DIFF + gap if columns else 0.0, drain(name)))
        x, left = columns[-1]
        right = "vdd" if left == drain(name) else drain(name)
        place(half, finger, x, 0.0)
        fingers.append((x, name))
        columns.append((x + pitch, right))
        g0, g1 = x + DIFF + 0.04, x + pitch - 0.04
        rect(half, POLY, g0, -HEAD, g1, 0.0)
        contacts(half, g0 + 0.30, g1 - 0.30, GATE_CONT_Y)
        rect(half, M1, g0 + 0.25, GATE_CONT_Y - 0.13, g1 - 0.25, GATE_CONT_Y + 0.13)
        net = gate(name)
        if net in (left, right):  # on the neighbouring column
            cx = x + DIFF / 2 if net == left else x + pitch + DIFF / 2
            drop(half, cx, DIFF, GATE_CONT_Y - 0.13, COLUMN)
            rect(half, M1, min(cx, g0 + 0.3), GATE_CONT_Y - 0.13, max(cx, g1 - 0.3), GATE_CONT_Y + 0.13)
        else:
            drop(half, (g0 + g1) / 2, GATE_CONT_Y, track_y(net))
            tracks.setdefault(net, []).append((g0 + g1) / 2)
    for x, net in columns:
        cx = x + DIFF / 2
        if net == "vdd":
            drop(half, cx, height - DIFF, height + TAP_GAP + TAP_H / 2, COLUMN)
        else:
            drop(half, cx, DIFF, track_y(net), COLUMN)
            tracks.setdefault(net, []).append(cx)
    return fingers, pitch, columns[-1][0] + DIFF


# ---------------------------------------------------------------------------
# The cascodes
# ---------------------------------------------------------------------------
def draw_cascode(half, device, tap, x, outward, well):
    """One cascode lying from x to x + W, in an n-well of its own with an ntap outward.

    outward (-1 or +1) is the side of the ntap; well names the net that the
    ntap joins: "source" (the source strip) or "vdd" (the vdd rail).
    Returns the y of the source strip, the gate and the drain strip.
    """
    _, _, height, length = extent(device, ACTIV)
    top = CASCODE_TOP
    place(half, device, x, top, -90.0)  # one diffusion column on top (source), one below (drain)
    source_y, gate_y, drain_y = top - DIFF / 2, top - height / 2, top - height + DIFF / 2
    outer = x if outward < 0 else x + length
    tie = outer - TIE_GAP - TIE_W if outward < 0 else outer + TIE_GAP
    place(half, tap, tie, top - height)
    t0, t1, t2, t3 = extent(tap, M1)
    tie_m1 = (tie + t0, top - height + t1, tie + t2, top - height + t3)
    x0, x1 = min(tie, x), max(tie + TIE_W, x + length)
    for layer in (NWELL, TGO):
        rect(half, layer, x0 - WELL_ENC, top - height - WELL_ENC, x1 + WELL_ENC, top + WELL_ENC)
    if well == "source":
        near = tie_m1[2] if outward < 0 else tie_m1[0]
        rect(half, M1, min(near, outer) - 0.1, source_y - 0.10, max(near, outer) + 0.1, source_y + 0.10)
    elif well == "vdd":
        rect(half, M1, tie_m1[0], RAIL_Y, tie_m1[2], tie_m1[3])
        vias(half, tie_m1[0], tie_m1[2], RAIL_Y)
    else:
        raise ValueError(f"a cascode's n-well joins its source or vdd, not {well}")
    return source_y, gate_y, drain_y


def draw_cascode_pair(half, device, tap, centre, bit, tracks):
    """The twin and the branch cascode of a bit, mirrored about the island's centre."""
    _, _, _, length = extent(device, ACTIV)
    gap = 2 * WELL_ENC + WELL_SPACE
    twin_x, branch_x = centre - gap / 2 - length, centre + gap / 2
    source_y, gate_y, drain_y = draw_cascode(half, device, tap, twin_x, -1, well="source")
    draw_cascode(half, device, tap, branch_x, +1, well="source")
    # gates joined in poly, contacted in the middle; the twin's drain joins them
    rect(half, POLY, centre - gap / 2, gate_y - CASCODE["l"] / 2, centre + gap / 2, gate_y + CASCODE["l"] / 2)
    contacts(half, centre, centre, gate_y)
    rect(half, M1, centre - 0.13, gate_y - 0.13, centre + 0.13, gate_y + 0.13)
    rect(half, M1, centre - gap / 2 - 0.3, drain_y - 0.10, centre + WIRE / 2, drain_y + 0.10)
    drop(half, centre, gate_y, EDGE_Y)
    port(half, M1_LABEL, M1_PIN, f"bias_cascode{bit}", centre, EDGE_Y + WIRE / 2)
    # sources from their tracks; the branch's drain to the dac bus
    twin_mid, branch_mid = twin_x + length / 2, branch_x + length / 2
    for net, x in ((f"bias_source{bit}", twin_mid), (f"branch{bit}", branch_mid)):
        drop(half, x, track_y(net), source_y - 0.08)
        tracks.setdefault(net, []).append(x)
    drop(half, branch_mid, drain_y + 0.08, DAC_Y)
    via1(half, branch_mid, DAC_Y)


def draw_dummy_cascode(half, device, tap, edge, outward):
    """A cascode at a row's end, its ntap outward at edge; drain, gate, source and well at vdd."""
    _, _, _, length = extent(device, ACTIV)
    x = edge + TIE_W + TIE_GAP if outward < 0 else edge - TIE_W - TIE_GAP - length
    source_y, gate_y, drain_y = draw_cascode(half, device, tap, x, outward, well="vdd")
    inner = x + length if outward < 0 else x
    head = inner - outward * HEAD_C
    rect(half, POLY, min(inner, head), gate_y - CASCODE["l"] / 2, max(inner, head), gate_y + CASCODE["l"] / 2)
    contact = head + outward * 0.30
    contacts(half, contact, contact, gate_y)
    # one plate over the ntap, the source, the gate contact and the drain
    tie_side = x - TIE_GAP - 0.3 if outward < 0 else x + length + TIE_GAP + 0.3
    end = contact - outward * 0.13
    rect(half, M1, min(tie_side, end), drain_y - 0.08, max(tie_side, end), source_y + 0.08)


# ---------------------------------------------------------------------------
# A half: source row, tracks, cascode row and ports; then the whole cell
# ---------------------------------------------------------------------------
def draw_half(half, devices, bits):
    """One row of bits with its cascodes and ports. Returns the row's right edge."""
    _, _, width, _ = extent(devices["finger"], ACTIV)
    _, _, _, length = extent(devices["cascode"], ACTIV)
    offset = WELL_SPACE / 2 + WELL_ENC + length + TIE_GAP + TIE_W + WELL_ENC + PORT_CLEAR
    island = 2 * SOURCE["ng"] * (width - DIFF) + DIFF
    end = TIE_W + TIE_GAP + length + HEAD_C + 0.05     # a dummy cascode, from the row's edge
    gap = max(ISLAND_GAP, 2 * offset + PORT_CLEAR - island,  # room for the cascodes and ports
              end + PORT_CLEAR + offset - island / 2 - width)
    tracks = {}
    fingers, pitch, right = place_row(half, devices["finger"], row_names(bits), gap, tracks)
    for bit in bits:
        xs = [x for x, name in fingers if name in (f"twin{bit}", f"branch{bit}")]
        centre = (min(xs) + max(xs) + pitch + DIFF) / 2
        draw_cascode_pair(half, devices["cascode"], devices["cascode_tap"], centre, bit, tracks)
        for net, x in ((f"bias_source{bit}", centre - offset), (f"gate{bit}", centre + offset)):
            tracks[net].append(x)
            drop(half, x, track_y(net), EDGE_Y)
            port(half, M1_LABEL, M1_PIN, net, x, EDGE_Y + WIRE / 2)
    draw_dummy_cascode(half, devices["cascode"], devices["cascode_tap"], 0.0, -1)
    draw_dummy_cascode(half, devices["cascode"], devices["cascode_tap"], right, +1)
    for net, xs in tracks.items():
        y = track_y(net)
        rect(half, M2, min(xs) - TRACK_W / 2, y - TRACK_W / 2, max(xs) + TRACK_W / 2, y + TRACK_W / 2)
        for x in xs:
            via1(half, x, y)
    # vdd rail and dac bus under the cascodes
    rect(half, M2, -LEG_X - LEG_W / 2, RAIL_Y - RAIL_H / 2, right + LEG_X + LEG_W / 2, RAIL_Y + RAIL_H / 2)
    for x in (-LEG_X, right + LEG_X):
        vias(half, x - LEG_W / 2, x + LEG_W / 2, RAIL_Y)
    rect(half, M2, -STRAP_X - STRAP_W / 2, DAC_Y - DAC_H / 2, right + STRAP_X + STRAP_W / 2, DAC_Y + DAC_H / 2)
    return right


def multibias_core(folder):
    assert SOURCE["ng"] % 2 == 0 and CASCODE["ng"] == 1, "the rows are drawn for an even ng of the sources and one finger a cascode"
    devices = {
        "finger": pcell(folder, "source_finger", "pmosHV", {"w": um(SOURCE["w"] / SOURCE["ng"]), "l": um(SOURCE["l"]), "ng": "1"}),
        "cascode": pcell(folder, "cascode", "pmosHV", {"w": um(CASCODE["w"]), "l": um(CASCODE["l"]), "ng": "1"}),
    }
    _, _, cascode_h, _ = extent(devices["cascode"], ACTIV)
    devices["cascode_tap"] = pcell(folder, "cascode_tap", "ntap1", {"w": um(TIE_W), "l": um(cascode_h)})
    _, _, _, height = extent(devices["finger"], ACTIV)
    top = gdstk.Cell("multibias_core")
    mirror = height + TAP_GAP + TAP_H / 2
    lower, upper = (top, mirror, +1), (top, mirror, -1)
    right = draw_half(lower, devices, HALVES[0])
    draw_half(upper, devices, HALVES[1])
    # one n-well at vdd over both source rows, with its ntap strip between them
    for layer in (NWELL, TGO):
        rect(lower, layer, -WELL_ENC, -WELL_ENC, right + WELL_ENC, 2 * mirror + WELL_ENC)
    strip = pcell(folder, "vdd_tap", "ntap1", {"w": um(right), "l": um(TAP_H)})
    top.add(gdstk.Reference(strip, (0.0, height + TAP_GAP)))
    rect(lower, M1, -LEG_X - LEG_W / 2, mirror - TAP_H / 2 + 0.05, right + LEG_X + LEG_W / 2, mirror + TAP_H / 2 - 0.05)
    for x in (-LEG_X, right + LEG_X):  # vdd legs from the strip to both rails
        rect(lower, M1, x - LEG_W / 2, RAIL_Y - RAIL_H / 2, x + LEG_W / 2, flip(upper, RAIL_Y - RAIL_H / 2))
    for x in (-STRAP_X, right + STRAP_X):  # dac straps joining both buses
        rect(lower, M2, x - STRAP_W / 2, DAC_Y - DAC_H / 2, x + STRAP_W / 2, flip(upper, DAC_Y - DAC_H / 2))
    port(lower, M2_LABEL, M2_PIN, "dac", -STRAP_X, DAC_Y)
    port(lower, M1_LABEL, M1_PIN, "vdd", -LEG_X, mirror)
    rect(lower, BOUNDARY, -STRAP_X - STRAP_W / 2, EDGE_Y, right + STRAP_X + STRAP_W / 2, flip(upper, EDGE_Y))
    return top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "multibias_core.gds")
    folder = os.path.join(os.path.dirname(os.path.abspath(out)), "pcells")
    os.makedirs(folder, exist_ok=True)
    top = multibias_core(folder)
    library = gdstk.Library("multibias_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
