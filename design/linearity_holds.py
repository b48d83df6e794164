#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# linearity_holds.py   full linearity bench against 20 us holds
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
BENCH     = ROOT / "design" / "linearity_full.sp"
LIMITS    = ROOT / "signoff" / "osastim.limits.toml"
CONFIG    = ROOT / "signoff" / "osastim.toml"
OUTPUT    = ROOT / "build" / "linearity_holds"

sys.path.insert(0, str(ROOT))
from tester.report import TableError, read_table  # noqa: E402

LSB_A        = 60e-6 / 255      # one output step of the specification
PHASES       = ("cathodic", "anodic")
OSDI_MODELS  = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# kit sections of each corner setting
PROCESSES = ("tt", "ss", "ff")
EXTREMES  = {None: "typ", "wcs": "wcs", "bcs": "bcs"}


def fail(message):
    print(f"linearity_holds: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def corner_settings(name):
    with open(LIMITS, "rb") as stream:
        corners = tomllib.load(stream)["corner"]
    for corner in corners:
        if corner["name"] == name:
            if corner["process"] not in PROCESSES:
                fail(f"corner '{name}' has process {corner['process']}, which this script does not map")
            return corner
    fail(f"no corner '{name}' in {LIMITS.name}")


def leaf_cells():
    with open(CONFIG, "rb") as stream:
        library = tomllib.load(stream)["library"]
    return [ROOT / library["schematic"].format(cell=cell) for cell in library["cells"]]


def header(corner, seed):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    suffix = "_mismatch" if seed else ""
    process = corner["process"]
    sections = (
        ("cornerMOSlv.lib", "mos_" + process + suffix),
        ("cornerMOShv.lib", "mos_" + process + suffix),
        ("cornerRES.lib",   "res_" + EXTREMES[corner.get("res")] + suffix),
        ("cornerCAP.lib",   "cap_" + EXTREMES[corner.get("cap")] + suffix),
        ("cornerHBT.lib",   "hbt_" + EXTREMES[corner.get("hbt")] + suffix),
        ("cornerDIO.lib",   "dio_" + process),
    )
    lines = [f".lib {models / library} {section}" for library, section in sections]
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    lines.append(f".option seed={seed or 1}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    lines.extend(f".include {cell}" for cell in leaf_cells())
    return lines


# The reference is the bench itself with every code but code 0 held 20 us
REFERENCE_HOLDS = {"rise": "20u", "settle": "0", "fall": "20u", "recover": "0"}


def reference_text(text):
    lines = []
    for line in text.splitlines():
        match = re.match(r"(\.csparam\s+)(\w+)(\s*=\s*)(\S+)(.*)", line)
        if match and match.group(2) in REFERENCE_HOLDS:
            line = f"{match.group(1)}{match.group(2)}{match.group(3)}{REFERENCE_HOLDS[match.group(2)]}"
        lines.append(line)
    missing = [name for name in REFERENCE_HOLDS
               if not any(re.match(rf"\.csparam\s+{name}\b", line) for line in lines)]
    if missing:
        fail(f"the bench has no hold parameter {', '.join(missing)}")
    return "\n".join(lines)


def write_deck(source, folder, corner, seed, reference=False):
    text = source.read_text()
    if reference:
        text = reference_text(text)
    text = text.splitlines()
    leaves = leaf_cells()
    body = []
    for line in text[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = (source.parent / match.group(1)).resolve()
            if path in leaves:
                continue
            line = f".include {path}"
        body.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join([text[0], *header(corner, seed), *body]) + "\n")
    for stale in ("linearity.dat", "run.log"):
        (folder / stale).unlink(missing_ok=True)


def write_init(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines.extend(f"osdi {osdi / model}" for model in OSDI_MODELS)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def start(folder, init):
    log = open(folder / "run.log", "w")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=environment)
    return process, log


def finish(name, folder, process, log):
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    text = (folder / "run.log").read_text(errors="replace")
    problems = []
    if process.returncode != 0:
        problems.append(f"ngspice exited with {process.returncode}")
    for pattern in (r"Timestep too small.*", r"meas \S+ \S+ .* failed!", r"[Ee]rror:.*"):
        found = re.findall(pattern, text)
        if found:
            problems.append(f"{len(found)} x '{found[0].strip()}'")
    try:
        table = read_table(folder / "linearity.dat")
    except TableError as error:
        problems.append(str(error))
        table = None
    return table, usage.ru_utime + usage.ru_stime, problems


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Compares every code of the full linearity "
                                     "bench with the same bench holding each code for 20 us.")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample, 0 for none")
    parser.add_argument("--bench-only", action="store_true",
                        help="run the bench alone, for its CPU time")
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")

    corner = corner_settings(arguments.corner)
    label = arguments.corner + (f"_seed{arguments.seed}" if arguments.seed else "")
    init = OUTPUT / "init"
    write_init(init)

    # both decks run side by side, one thread each
    decks = ["bench"] if arguments.bench_only else ["reference", "bench"]
    runs = []
    for name in decks:
        folder = OUTPUT / label / name
        write_deck(BENCH, folder, corner, arguments.seed, reference=(name == "reference"))
        runs.append((name, folder, *start(folder, init)))

    results = {}
    for name, folder, process, log in runs:
        results[name] = finish(name, folder, process, log)
    failures = [f"{name} run in {OUTPUT / label / name} failed: " + "; ".join(problems)
                for name, (_, _, problems) in results.items() if problems]
    if failures:
        fail("\n".join(failures))

    print(f"corner {arguments.corner}" + (f", mismatch seed {arguments.seed}" if arguments.seed else ""))
    for name, (_, seconds, _) in results.items():
        print(f"{name:9s} CPU time {seconds:7.1f} s")
    if arguments.bench_only:
        return 0

    for phase in PHASES:
        reference = results["reference"][0][phase]
        bench = results["bench"][0][phase]
        differences = [abs(new - old) / LSB_A for new, old in zip(bench, reference)]
        worst = max(range(len(differences)), key=differences.__getitem__)
        print(f"{phase:9s} largest difference {differences[worst]:.4f} LSB at code {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
