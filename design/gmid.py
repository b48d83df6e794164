#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gmid.py   gm/ID tables of the hv MOS devices
# ---------------------------------------------------------------------------

import csv
import math
import os
import string
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "design" / "gmid.sp"
OUTPUT   = ROOT / "build" / "gmid"

# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

LENGTHS_UM = (0.5, 0.6, 1.0, 2.0, 5.0, 10.0)
WIDTH_UM   = 10.0
VDS_POINTS = (0.3, 1.5)
VGS_MAX    = 3.0
VGS_STEP   = 0.01
VGS_POINTS = 301

CORNERS = (
    # name       section   temp
    ("typical",  "mos_tt",  27),
    ("slow",     "mos_ss",   0),
    ("fast",     "mos_ff",  70),
)

DEVICES = (
    # cell            prefix  sign
    ("sg13_hv_nmos",  "n",    +1),
    ("sg13_hv_pmos",  "p",    -1),
)

OP_PARAMS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")

SUMMARY_VDS     = 1.5
SUMMARY_TARGETS = (10.0, 5.0)


def fail(message):
    print(f"gmid: {message}", file=sys.stderr)
    sys.exit(1)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    return Path(root)


def instances():
    for cell, prefix, sign in DEVICES:
        for l_index, length in enumerate(LENGTHS_UM):
            for v_index, vds in enumerate(VDS_POINTS):
                name = f"x{prefix}{l_index}{v_index}"
                yield {
                    "cell":   cell,
                    "name":   name,
                    "sign":   sign,
                    "l_um":   length,
                    "vds":    vds,
                    "drain":  f"d{prefix}{v_index}",
                    "gate":   f"g{prefix}",
                    "path":   f"@n.{name}.n{cell}",
                    "table":  f"{name}.dat",
                }


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def write_deck(run_dir, section, temp):
    kit = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice"
    model_lib = kit / "models" / "cornerMOShv.lib"
    osdi = kit / "osdi" / "psp103.osdi"
    for path in (model_lib, osdi):
        if not path.is_file():
            fail(f"missing kit file {path}")

    supplies = []
    for _, prefix, sign in DEVICES:
        for v_index, vds in enumerate(VDS_POINTS):
            supplies.append(f"vd{prefix}{v_index}  d{prefix}{v_index} 0 {sign * vds:g}")

    devices, saves, writes = [], [], []
    for device in instances():
        devices.append(
            f"{device['name']}  {device['drain']} {device['gate']} 0 0 {device['cell']}"
            f" w={WIDTH_UM:g}u l={device['l_um']:g}u")
        vectors = " ".join(f"{device['path']}[{param}]" for param in OP_PARAMS)
        saves.append(f"+ {vectors}")
        writes.append(f"wrdata {device['table']} {vectors}")

    deck = string.Template(TEMPLATE.read_text()).substitute(
        model_lib=model_lib,
        section=section,
        temp=temp,
        supplies="\n".join(supplies),
        devices="\n".join(devices),
        saves="\n".join(saves),
        vgs_max=f"{VGS_MAX:g}",
        vgs_step=f"{VGS_STEP:g}",
        writes="\n".join(writes),
    )

    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (run_dir / "deck.sp").write_text(deck)


def run_ngspice(run_dir):
    for stale in run_dir.glob("*.dat"):
        stale.unlink()
    log = run_dir / "ngspice.log"
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir,
                                    stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            fail("ngspice is not on PATH")
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log}")

    # ngspice -b can exit 0 after a failed analysis or a missing vector
    for line in log.read_text(errors="replace").splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "no such vector" in lowered:
            fail(f"ngspice reported '{line.strip()}', see {log}")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def read_table(path, device):
    if not path.is_file():
        fail(f"missing ngspice table {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    expected = [f"{device['path']}[{param}]" for param in OP_PARAMS]
    if len(header) != len(expected) + 1 or header[1:] != expected:
        fail(f"unexpected vectors in {path}: {' '.join(header)}")

    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            fail(f"garbled row in {path}: {line.strip()}")
        if len(values) != len(header) or not all(math.isfinite(v) for v in values):
            fail(f"bad row in {path}: {line.strip()}")
        rows.append(values)
    if len(rows) != VGS_POINTS:
        fail(f"{path} has {len(rows)} rows, expected {VGS_POINTS}")
    return rows


def sweep_points(run_dir, device):
    points = []
    for vgs, ids, gm, gds, cgg, cgsol, cgdol in read_table(run_dir / device["table"], device):
        current = abs(ids)
        points.append({
            "l_um":       device["l_um"],
            "vds":        device["vds"],
            "vgs":        abs(vgs),
            "id_per_um":  current / WIDTH_UM,
            "gm_id":      abs(gm) / current if current > 0 else 0.0,
            "gm":         abs(gm),
            "gds":        abs(gds),
            # PSP reports the intrinsic cgg, the overlaps come on top
            "cgg_per_um": (cgg + cgsol + cgdol) / WIDTH_UM,
        })
    return points


def write_csv(path, points):
    columns = ("l_um", "vds", "vgs", "id_per_um", "gm_id", "gm", "gds", "cgg_per_um")
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        for point in points:
            writer.writerow([f"{point[column]:.6g}" for column in columns])


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------

def at_gm_id(points, target):
    """VGS and current density where gm/ID falls through target above its peak."""
    peak = max(range(len(points)), key=lambda index: points[index]["gm_id"])
    for index in range(peak, len(points) - 1):
        upper, lower = points[index], points[index + 1]
        if upper["gm_id"] >= target > lower["gm_id"]:
            fraction = (upper["gm_id"] - target) / (upper["gm_id"] - lower["gm_id"])
            vgs = upper["vgs"] + fraction * (lower["vgs"] - upper["vgs"])
            # current density is close to exponential, so interpolate its log
            log_density = (math.log(upper["id_per_um"])
                           + fraction * (math.log(lower["id_per_um"]) - math.log(upper["id_per_um"])))
            return vgs, math.exp(log_density)
    return None


def summary_line(cell, corner, length, points):
    fields = [f"{cell:13s} {corner:8s} L={length:<5g}um"]
    for target in SUMMARY_TARGETS:
        found = at_gm_id(points, target)
        if found is None:
            fields.append(f"gm/ID={target:<3g} not reached")
        else:
            vgs, density = found
            fields.append(f"gm/ID={target:<3g} VGS={vgs:.3f} V ID/W={density * 1e6:8.4f} uA/um")
    return "  ".join(fields)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for corner, section, temp in CORNERS:
        run_dir = OUTPUT / corner
        write_deck(run_dir, section, temp)
        run_ngspice(run_dir)

        for cell, _, _ in DEVICES:
            points, summaries = [], []
            for device in instances():
                if device["cell"] != cell:
                    continue
                swept = sweep_points(run_dir, device)
                points.extend(swept)
                if device["vds"] == SUMMARY_VDS:
                    summaries.append(summary_line(cell, corner, device["l_um"], swept))
            write_csv(OUTPUT / f"{cell}_{corner}.csv", points)
            for line in summaries:
                print(line)
    print(f"summary at |VDS| = {SUMMARY_VDS:g} V, W = {WIDTH_UM:g} um, tables in {OUTPUT}")


if __name__ == "__main__":
    main()
