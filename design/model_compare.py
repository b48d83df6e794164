#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_compare.py   INL record against the full linearity bench
# ---------------------------------------------------------------------------

import argparse
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
OUTPUT    = ROOT / "build" / "model_compare"
LINEARITY = ROOT / "design" / "linearity_full.sp"
CHANNEL   = ROOT / "cells" / "osastim_channel.spice"

FIRST   = ("xgenerator", "xcore")
PHASES  = ("cathodic", "anodic")
PROBED  = (("xgenerator.xref_unit",  "nmos"),
           ("xgenerator.xbit7_unit", "nmos"),
           ("xgenerator.xbit0_tail", "nmos"),
           ("xgenerator.xout1_unit", "nmos"),
           ("xcore.xtwin_source0",   "pmos"),
           ("xcore.xbranch_source7", "pmos"))
DRAWN   = ("delvto", "factuo")

spec = importlib.util.spec_from_file_location("model_record", ROOT / "design" / "model_record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)
bench, holds, linearity = record.bench, record.holds, record.linearity

sys.path.insert(0, str(ROOT))
from tester.report import TableError, read_table  # noqa: E402


def fail(message):
    # a run still going is one of this script's own, ended by its id
    for run in list(bench.Run.started):
        run.process.kill()
        run.process.wait()
    print(f"model_compare: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def instance(lines, name):
    """First and last line index of an instance and its continuation lines."""
    for start, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == name:
            end = start
            while end + 1 < len(lines) and lines[end + 1].startswith("+"):
                end += 1
            return start, end
    fail(f"no instance {name}")


def moved_first(lines, names, before):
    """The lines with the named instances moved, in order, ahead of line index before."""
    blocks = []
    for name in names:
        start, end = instance(lines, name)
        blocks.append(lines[start:end + 1])
        lines = lines[:start] + lines[end + 1:]
        if start < before:
            before -= end + 1 - start
    moved = [line for block in blocks for line in block]
    return lines[:before] + moved + lines[before:]


def channel_text():
    """The top level with the generator and core as its first instances."""
    lines = CHANNEL.read_text().splitlines()
    start, end = instance(lines, ".subckt")
    return "\n".join(moved_first(lines, FIRST, end + 1)) + "\n"


def probes(prefix):
    lines = []
    for path, kind in PROBED:
        for parameter in DRAWN:
            lines.append(f"let drawn = @n.{prefix}{path}.nsg13_hv_{kind}[{parameter}]")
            lines.append(f'echo "D {path} {parameter} $&drawn"')
    return lines


def linearity_deck(folder, seed):
    """The full linearity bench with the channel and, in it, the generator and core first."""
    folder.mkdir(parents=True, exist_ok=True)
    header = record.write_header(folder, seed)
    cells = record.write_netlist(folder, record.MISMATCH_CELLS,
                                 cells=[path.stem for path in holds.leaf_cells()])
    channel = folder / "channel.spice"
    channel.write_text(channel_text())

    lines = LINEARITY.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = (LINEARITY.parent / match.group(1)).resolve()
            if path == CHANNEL:
                continue
            line = f".include {path}"
        body.append(line)
    first = next(index for index, line in enumerate(body) if line.lower().startswith("x"))
    body = moved_first(body, ("xchannel",), first)
    deck = "\n".join([lines[0], f".include {header}", f".include {cells}", f".include {channel}", *body]) + "\n"
    return record.with_control(deck, probes("xchannel."))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def drawn_values(text, where):
    values = {}
    for line in text.splitlines():
        if line.startswith("D "):
            fields = line.split()
            try:
                values[(fields[1], fields[2])] = float(fields[3])
            except (IndexError, ValueError):
                fail(f"{where}: unparsed line '{line.strip()}'")
    missing = [key for key in ((path, parameter) for path, _ in PROBED for parameter in DRAWN)
               if key not in values]
    if missing:
        fail(f"{where}: no drawn value of {missing}")
    return values


def largest(differences):
    code = max(range(len(differences)), key=lambda index: abs(differences[index]))
    return abs(differences[code]), code


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def main():
    parser = argparse.ArgumentParser(description="Compares the INL and DNL record of "
                                     "models/osastim_record.inc with the full transistor linearity "
                                     "bench at the same mismatch seed, typical corner.")
    parser.parse_args()
    seed = record.RECORD_SEED

    # both runs side by side, one thread each
    try:
        transistor = bench.Run(OUTPUT / "linearity", linearity_deck(OUTPUT / "linearity", seed))
        blocks = record.seed_run(OUTPUT / "record", seed, probes(""))
        weights, block_text = record.seed_weights(blocks)
        transistor_text = transistor.finish()
    except bench.BenchError as error:
        fail(str(error))
    try:
        table = read_table(transistor.folder / "linearity.dat")
    except TableError as error:
        fail(str(error))

    print(f"commit {commit()}, typical corner, mismatch seed {seed} on the generator and core")
    print(f"CPU time: linearity bench {transistor.seconds:.1f} s, block deck {blocks.seconds:.1f} s")

    # same devices, same draws
    block_drawn = drawn_values(block_text, blocks.folder)
    transistor_drawn = drawn_values(transistor_text, transistor.folder)
    agree = True
    print(f"{'device':<24} {'parameter':<9} {'block deck':>14} {'linearity deck':>14}")
    for path, _ in PROBED:
        for parameter in DRAWN:
            key = (path, parameter)
            same = abs(block_drawn[key] - transistor_drawn[key]) <= 1e-6 * abs(block_drawn[key]) + 1e-15
            agree = agree and same
            print(f"{path:<24} {parameter:<9} {block_drawn[key]:14.6g} {transistor_drawn[key]:14.6g}"
                  f"{'' if same else '   differ'}")
    print(f"drawn parameters {'agree' if agree else 'DIFFER'} in both decks")

    # the committed record is this run's
    committed = record.record_weights()
    stale = [bit for bit in range(bench.BITS) if abs(committed[bit] / weights[bit] - 1) > 1e-5]
    print(f"committed record {'is stale at bits ' + str(stale) if stale else 'holds the weights of this run'}")

    # INL and DNL, record against the transistor curve
    curve = record.codes(weights)
    record_inl, record_dnl = linearity.inl(curve), linearity.dnl(curve)
    worst_inl, worst_dnl = 0.0, 0.0
    for phase in PHASES:
        try:
            inl, dnl = linearity.inl(table[phase]), linearity.dnl(table[phase])
        except ValueError as error:
            fail(f"{phase} curve: {error}")
        inl_difference, inl_code = largest([a - b for a, b in zip(record_inl, inl)])
        dnl_difference, dnl_code = largest([a - b for a, b in zip(record_dnl, dnl)])
        worst_inl, worst_dnl = max(worst_inl, inl_difference), max(worst_dnl, dnl_difference)
        print(f"{phase:<9} transistor INL {max(map(abs, inl)):.4f} LSB, DNL {max(map(abs, dnl)):.4f} LSB; "
              f"difference from the record: INL {inl_difference:.4f} LSB at code {inl_code}, "
              f"DNL {dnl_difference:.4f} LSB at code {dnl_code} to {dnl_code + 1}")
    print(f"record INL {max(map(abs, record_inl)):.4f} LSB, DNL {max(map(abs, record_dnl)):.4f} LSB")
    print(f"largest difference, both phases: INL {worst_inl:.4f} LSB, DNL {worst_dnl:.4f} LSB")
    return 0 if agree and not stale else 1


if __name__ == "__main__":
    sys.exit(main())
