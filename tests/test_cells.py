# ---------------------------------------------------------------------------
# test_cells.py   ideal elements in the cell netlists
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"

# Element letters that ngspice takes as ideal parts. Every device of a cell
# is a subcircuit instance of the kit's models or of another cell.
IDEAL = {
    "b": "behavioural source", "c": "capacitor", "e": "voltage amplifier",
    "f": "current amplifier", "g": "transconductor", "h": "transresistor",
    "i": "current source", "k": "coupling", "l": "inductor", "o": "lossy line",
    "r": "resistor", "s": "switch", "t": "line", "u": "distributed line",
    "v": "voltage source", "w": "switch",
}


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ideal_elements(text):
    # A wire load is an ideal capacitor named cwire_ from a net to vss.
    found = []
    cell = None
    for line in statements(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cell = fields[1]
        elif keyword == ".ends":
            cell = None
        elif keyword[0] in IDEAL:
            wire_load = (keyword.startswith("cwire_") and len(fields) >= 4
                         and "vss" in (fields[1].lower(), fields[2].lower()))
            if not wire_load:
                found.append(f"{cell}: {fields[0]} ({IDEAL[keyword[0]]})")
    return found


# ---------------------------------------------------------------------------
# Known cases
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    (".subckt a x vdd vss\ncwire_x x vss 5f\n.ends", []),
    (".subckt a x vdd vss\ncwire_x vss x 5f\n.ends", []),
    (".subckt a x vdd vss\ncpreset x vdd 10f ; preset\n.ends", ["a: cpreset (capacitor)"]),
    (".subckt a x vdd vss\ncwire_x x vdd 5f\n.ends", ["a: cwire_x (capacitor)"]),
    (".subckt a x vdd vss\nrload x\n+ vss 10k\n.ends", ["a: rload (resistor)"]),
    (".subckt a x vdd vss\nebuffer x vss vdd vss 1\n.ends", ["a: ebuffer (voltage amplifier)"]),
    (".subckt a x vdd vss\nxcap x vdd cap_cmim w=2.5u l=2.5u\n.ends", []),
    (".subckt a x vdd vss\n* cpreset x vdd 10f\n.ends", []),
], ids=["wire_load", "wire_load_reversed", "preset_to_vdd", "wire_load_to_vdd",
        "resistor_continued", "amplifier", "kit_capacitor", "comment"])
def test_known_netlists(text, expected):
    assert ideal_elements(text) == expected


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def test_cells_are_found():
    assert len(sorted(CELLS.glob("*.spice"))) >= 10


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.spice")), ids=lambda path: path.stem)
def test_cell_has_no_ideal_element(path):
    assert ideal_elements(path.read_text()) == []
