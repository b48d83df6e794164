# ---------------------------------------------------------------------------
# pcell.py   one kit PCell written to a GDS file
# ---------------------------------------------------------------------------
# Runs under $PYTHON_EXE, which has the klayout module, one device a call.
# The device is flattened into one static cell that gdstk can read.

import os
import shutil
import sys
import tempfile

# The kit's PCell library writes and deletes fixed file names in the
# temporary folder while it loads, so two builds at once broke each other.
# Each draw loads it in a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcell-")

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev


def draw(out, name, pcell, params):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        sys.exit(f"pcell.py: the library SG13_dev has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    cell.flatten(True)
    layout.write(out)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: pcell.py OUT.gds CELL PCELL key=value ...")
    try:
        draw(sys.argv[1], sys.argv[2], sys.argv[3], dict(arg.split("=", 1) for arg in sys.argv[4:]))
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
