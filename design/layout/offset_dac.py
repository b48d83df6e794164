# ---------------------------------------------------------------------------
# offset_dac.py   layout of the offset DAC, drawn with gdstk
# ---------------------------------------------------------------------------

import os
import sys

import gdstk

from multibias_core import (ACTIV, BOUNDARY, CASCODE, DAC_H, DAC_Y, DIFF, EDGE_Y, HEAD_C, ISLAND_GAP, LEG_W,
                            LEG_X, M1, M1_LABEL, M1_PIN, M2, M2_LABEL, M2_PIN, NWELL, POLY, RAIL_H, RAIL_Y,
                            SOURCE, STRAP_W, STRAP_X, TAP_GAP, TAP_H, TGO, TIE_GAP, TIE_W, TRACK_W, WELL_ENC,
                            WIRE, contacts, draw_cascode, draw_dummy_cascode, drop, extent, pcell, place_row,
                            port, rect, track_y, um, via1, vias)

# ---------------------------------------------------------------------------
# Row, left to right
# ---------------------------------------------------------------------------
# The two source fingers of a branch share their vdd column and form one
# island, with the branch's cascode under it. The dummies D and Dc are tied
# wholly to vdd, so LVS drops them.
#
#   | D | B0 B0 | B1 B1 | B2 B2 | B3 B3 | D |
#   Metal2 tracks of each bit: gate k, branch k
#    Dc     Bc0     Bc1     Bc2     Bc3     Dc
#   vdd rail, dac bus, ports at the edge
BITS = 4
ROW = ["dummy", *(f"branch{bit}" for bit in range(BITS) for _ in range(SOURCE["ng"])), "dummy"]

# ---------------------------------------------------------------------------
# Spaces (um)
# ---------------------------------------------------------------------------
GATE_CONT = 0.30      # cascode gate contact, from the end of its poly head
PORT_CLEAR = 2.00     # gate k port left of the cascode well


# ---------------------------------------------------------------------------
# Branch cascode
# ---------------------------------------------------------------------------
def draw_branch_cascode(canvas, devices, centre, bit, tracks):
    """A branch cascode centred under its island, ntap on the left, gate head on the right.

    Returns the x of the left edge of its n-well.
    """
    _, _, _, length = extent(devices["cascode"], ACTIV)
    x = centre - length / 2
    source_y, gate_y, drain_y = draw_cascode(canvas, devices["cascode"], devices["cascode_tap"], x, -1, well="source")

    # gate head, contacted, down to the bias_cascode port
    inner = x + length
    rect(canvas, POLY, inner, gate_y - CASCODE["l"] / 2, inner + HEAD_C, gate_y + CASCODE["l"] / 2)
    contact = inner + HEAD_C - GATE_CONT
    contacts(canvas, contact, contact, gate_y)
    rect(canvas, M1, contact - 0.13, gate_y - 0.13, contact + 0.13, gate_y + 0.13)
    drop(canvas, contact, gate_y, EDGE_Y)
    port(canvas, M1_LABEL, M1_PIN, f"bias_cascode{bit}", contact, EDGE_Y + WIRE / 2)

    # source from the branch track, drain to the dac bus
    net = f"branch{bit}"
    drop(canvas, centre, track_y(net), source_y - 0.08)
    tracks.setdefault(net, []).append(centre)
    drop(canvas, centre, drain_y + 0.08, DAC_Y)
    via1(canvas, centre, DAC_Y)
    return x - TIE_GAP - TIE_W - WELL_ENC


# ---------------------------------------------------------------------------
# The cell
# ---------------------------------------------------------------------------
def offset_dac(folder):
    assert SOURCE["ng"] == 2 and CASCODE["ng"] == 1, "a branch is drawn as one island of two fingers and one cascode"
    devices = {
        "finger": pcell(folder, "offset_source_finger", "pmosHV", {"w": um(SOURCE["w"] / SOURCE["ng"]), "l": um(SOURCE["l"]), "ng": "1"}),
        "cascode": pcell(folder, "offset_cascode", "pmosHV", {"w": um(CASCODE["w"]), "l": um(CASCODE["l"]), "ng": "1"}),
    }
    _, _, cascode_h, _ = extent(devices["cascode"], ACTIV)
    devices["cascode_tap"] = pcell(folder, "offset_cascode_tap", "ntap1", {"w": um(TIE_W), "l": um(cascode_h)})
    _, _, _, height = extent(devices["finger"], ACTIV)
    top = gdstk.Cell("offset_dac")
    canvas = (top, 0.0, +1)

    # source row and cascodes
    tracks = {}
    fingers, pitch, right = place_row(canvas, devices["finger"], ROW, ISLAND_GAP, tracks)
    for bit in range(BITS):
        xs = [x for x, name in fingers if name == f"branch{bit}"]
        centre = (min(xs) + max(xs) + pitch + DIFF) / 2
        well_edge = draw_branch_cascode(canvas, devices, centre, bit, tracks)
        net, x = f"gate{bit}", well_edge - PORT_CLEAR
        tracks[net].append(x)
        drop(canvas, x, track_y(net), EDGE_Y)
        port(canvas, M1_LABEL, M1_PIN, net, x, EDGE_Y + WIRE / 2)
    draw_dummy_cascode(canvas, devices["cascode"], devices["cascode_tap"], 0.0, -1)
    draw_dummy_cascode(canvas, devices["cascode"], devices["cascode_tap"], right, +1)

    # Metal2 tracks
    for net, xs in tracks.items():
        y = track_y(net)
        rect(canvas, M2, min(xs) - TRACK_W / 2, y - TRACK_W / 2, max(xs) + TRACK_W / 2, y + TRACK_W / 2)
        for x in xs:
            via1(canvas, x, y)

    # n-well at vdd over the source row, with its ntap strip above
    strip_y = height + TAP_GAP + TAP_H / 2
    well_top = height + TAP_GAP + TAP_H + WELL_ENC
    for layer in (NWELL, TGO):
        rect(canvas, layer, -WELL_ENC, -WELL_ENC, right + WELL_ENC, well_top)
    strip = pcell(folder, "offset_vdd_tap", "ntap1", {"w": um(right), "l": um(TAP_H)})
    top.add(gdstk.Reference(strip, (0.0, height + TAP_GAP)))
    rect(canvas, M1, -LEG_X - LEG_W / 2, strip_y - TAP_H / 2 + 0.05, right + LEG_X + LEG_W / 2, strip_y + TAP_H / 2 - 0.05)

    # vdd rail with its legs up to the strip, dac bus below
    rect(canvas, M2, -LEG_X - LEG_W / 2, RAIL_Y - RAIL_H / 2, right + LEG_X + LEG_W / 2, RAIL_Y + RAIL_H / 2)
    for x in (-LEG_X, right + LEG_X):
        rect(canvas, M1, x - LEG_W / 2, RAIL_Y - RAIL_H / 2, x + LEG_W / 2, strip_y)
        vias(canvas, x - LEG_W / 2, x + LEG_W / 2, RAIL_Y)
    rect(canvas, M2, -STRAP_X - STRAP_W / 2, DAC_Y - DAC_H / 2, right + STRAP_X + STRAP_W / 2, DAC_Y + DAC_H / 2)

    port(canvas, M2_LABEL, M2_PIN, "dac", -STRAP_X, DAC_Y)
    port(canvas, M1_LABEL, M1_PIN, "vdd", -LEG_X, strip_y)
    rect(canvas, BOUNDARY, -STRAP_X - STRAP_W / 2, EDGE_Y, right + STRAP_X + STRAP_W / 2, well_top)
    return top


def main():
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "gds", "offset_dac.gds")
    folder = os.path.join(os.path.dirname(os.path.abspath(out)), "pcells")
    os.makedirs(folder, exist_ok=True)
    top = offset_dac(folder)
    library = gdstk.Library("offset_dac", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
