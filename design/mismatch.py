#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch.py   mismatch budget of generator, core and output stage
# ---------------------------------------------------------------------------

import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CELLS  = ROOT / "cells"
OUTPUT = ROOT / "build" / "mismatch"

SEEDS       = range(1, 21)
WORKERS     = 2

# Pelgrom coefficients of the kit's hv devices, over the square root of the
# whole gate area in um2
AVT_V_UM = {"nmos": 7e-3,  "pmos": 4.5e-3}
ABETA_UM = {"nmos": 5e-3,  "pmos": 4e-3}

VDD      = 3.3
TEMP     = 27
BITS     = 8
MID      = 2 ** (BITS - 1)
FULL     = 2 ** BITS - 1


def fail(message):
    print(f"mismatch: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def cell_text(name):
    path = CELLS / f"{name}.spice"
    if not path.is_file():
        fail(f"missing cell {path}")
    return path.read_text()


def without_mismatch(text):
    """The same cell with every device's mismatch switched off."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith("x"):
            body = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
            line = f"{body} mm_ok=0"
        lines.append(line)
    return "\n".join(lines)


def device_area(text, name):
    """Gate area in um2 of one device line, w being the total width."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            try:
                return to_um(sizes["w"]) * to_um(sizes["l"])
            except KeyError:
                fail(f"{name} has no w or l")
    fail(f"no device {name}")


def to_um(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    if not match:
        fail(f"size '{value}' is not in um")
    return float(match.group(1))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def header(seed, mismatch):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    library = kit / "cornerMOShv.lib"
    if not library.is_file():
        fail(f"missing kit file {library}")
    section = "mos_tt_mismatch" if mismatch else "mos_tt"
    return f".lib {library} {section}\n.option seed={seed}\n.temp {TEMP}\n"


def dac_deck(seed, on, dac_v, iref="1u"):
    """Generator and core with each branch held at the output stage input."""
    generator = cell_text("multibias_generator")
    core = cell_text("multibias_core")
    if "generator" not in on:
        generator = without_mismatch(generator)
    if "core" not in on:
        core = without_mismatch(core)

    # Each branch gate is its bias line or vdd through an ideal selector, and
    # one branch at a time is read into a source held at the stage input.
    selectors = "\n".join(f"egate{bit} gate{bit} vdd bs{bit} vdd 0" for bit in range(BITS))
    reads = []
    for bit in range(BITS):
        reads.append(f"alter @egate{bit}[gain] = 1\nop\nlet r = -i(vdac)\necho \"R bit{bit} $&r\"")
        reads.append(f"let gm = @n.xcore.xtwin_source{bit}.nsg13_hv_pmos[gm]\n"
                     f"let ids = @n.xcore.xtwin_source{bit}.nsg13_hv_pmos[ids]\n"
                     f"echo \"R gm_id{bit} $&gm $&ids\"")
        reads.append(f"alter @egate{bit}[gain] = 0")
    sources = " ".join(f"bs{bit}" for bit in range(BITS))
    cascodes = " ".join(f"bc{bit}" for bit in range(BITS))
    gates = " ".join(f"gate{bit}" for bit in range(BITS))

    return f"""dac block
{header(seed, bool(on))}
{generator}
{core}
vdd       vdd  0 {VDD}
venable   en   0 {VDD}
venable_b en_b 0 0
iref      vdd  iref {iref}
xgen iref en en_b {cascodes} bo0 bo1 vdd 0 multibias_generator
vbo0 bo0 0 1.5
vbo1 bo1 0 1.5
xcore {sources} {cascodes} {gates} dac vdd multibias_core
vdac dac 0 {dac_v}
{selectors}
.control
{chr(10).join(reads)}
echo "R unit_gate $&v(xgen.unit_gate)"
.endc
.end
"""


def output_deck(seed, on):
    """Output stage with its prescaler at gain 15, every sink unit on."""
    stage = cell_text("output_stage")
    prescaler = cell_text("gain_prescaler")
    if "output" not in on:
        stage = without_mismatch(stage)
        prescaler = without_mismatch(prescaler)
    phases = []
    for phase, cathodic, anodic in (("cathodic", VDD, 0), ("anodic", 0, VDD)):
        phases.append(f"""alter vcathodic dc={cathodic}
alter vcathodic_b dc={VDD - cathodic}
alter vanodic dc={anodic}
alter vanodic_b dc={VDD - anodic}
op
let r = i(vmeter)
echo "R {phase} $&r"
echo "R dac_{phase} $&v(dac)"
""")
    return f"""output block
{header(seed, bool(on))}
{stage}
{prescaler}
vdd       vdd   0 {VDD}
iin       vdd   dac 15u
ibias0    bo0   0 1u
ibias1    bo1   0 1u
vcathodic   cathodic_on   0 0
vcathodic_b cathodic_on_b 0 0
vanodic     anodic_on     0 0
vanodic_b   anodic_on_b   0 0
venable     enable        0 {VDD}
venable_b   enable_b      0 0
vgain       gain          0 {VDD}
vgain_b     gain_b        0 0
xdut dac ncascode sink_drain electrode cathodic_on cathodic_on_b anodic_on anodic_on_b bo0 bo1 enable enable_b vdd supply 0 output_stage
xgain dac ncascode sink_drain gain gain gain gain gain_b gain_b gain_b gain_b vdd 0 gain_prescaler
vmeter   middle electrode 0
rload    middle supply    10k
vmid     supply 0         {VDD / 2}
.control
{''.join(phases)}
let gm = @n.xdut.xsink_bottom.nsg13_hv_nmos[gm]
let ids = @n.xdut.xsink_bottom.nsg13_hv_nmos[ids]
echo "R nmos $&gm $&ids"
let gm = @n.xdut.xsource_bottom1.nsg13_hv_pmos[gm]
let ids = @n.xdut.xsource_bottom1.nsg13_hv_pmos[ids]
echo "R pmos $&gm $&ids"
.endc
.end
"""


def run(name, deck):
    folder = OUTPUT / name
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit / 'psp103.osdi'}\n")
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        fail("ngspice is not on PATH")
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode} in {folder}")
    for line in result.stdout.splitlines():
        if line.lower().startswith("error"):
            fail(f"ngspice reported '{line.strip()}' in {folder}")

    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("R "):
            fields = line.split()
            try:
                values[fields[1]] = [float(field) for field in fields[2:]]
            except ValueError:
                fail(f"garbled line '{line}' in {folder}")
    return values


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def bit_figures(values):
    bits = [values[f"bit{bit}"][0] for bit in range(BITS)]
    codes = [sum(bits[bit] for bit in range(BITS) if code >> bit & 1) for code in range(FULL + 1)]
    lsb = (codes[FULL] - codes[0]) / FULL
    steps = [(codes[code + 1] - codes[code]) / lsb - 1 for code in range(FULL)]
    return {"full_scale": codes[FULL], "dnl_mid": steps[MID - 1],
            "dnl_abs_max": max(abs(step) for step in steps)}


def output_figures(values):
    cathodic = values["cathodic"][0]
    anodic = -values["anodic"][0]
    return {"cathodic": cathodic, "anodic": anodic,
            "mismatch": (anodic - cathodic) / cathodic}


def seeds(kind, on):
    make = {"dac": lambda seed: dac_deck(seed, on, DAC_V),
            "output": lambda seed: output_deck(seed, on)}[kind]
    figures = {"dac": bit_figures, "output": output_figures}[kind]
    names = [f"{kind}_{'_'.join(sorted(on))}_{seed}" for seed in SEEDS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, names, [make(seed) for seed in SEEDS]))
    return [figures(values) for values in results]


def spread(samples, key, relative=True):
    values = [sample[key] for sample in samples]
    sigma = statistics.pstdev(values)
    return 100 * sigma / abs(statistics.mean(values)) if relative else sigma


def relative_sigma(gm_id, area, kind):
    threshold = gm_id * AVT_V_UM[kind] / math.sqrt(area)
    mobility = ABETA_UM[kind] / math.sqrt(area)
    return math.hypot(threshold, mobility)


# ---------------------------------------------------------------------------
# Estimates from Pelgrom's rule
# ---------------------------------------------------------------------------

def generator_estimate():
    text = cell_text("multibias_generator")
    low = run("generator_gm", dac_deck(1, set(), DAC_V))
    high = run("generator_gm_up", dac_deck(1, set(), DAC_V, iref="1.01u"))
    gm_id = math.log(1.01) / (high["unit_gate"][0] - low["unit_gate"][0])

    def group(prefix):
        return device_area(text, f"x{prefix}_unit") + device_area(text, f"x{prefix}_tail")

    reference = relative_sigma(gm_id, group("ref"), "nmos")
    bits = [relative_sigma(gm_id, group(f"bit{bit}"), "nmos") for bit in range(BITS)]
    return gm_id, combine(bits, reference)


def core_estimate():
    text = cell_text("multibias_core")
    values = run("core_gm", dac_deck(1, set(), DAC_V))
    pairs = []
    for bit in range(BITS):
        gm, ids = values[f"gm_id{bit}"]
        area = device_area(text, f"xtwin_source{bit}")
        pairs.append(math.sqrt(2) * relative_sigma(abs(gm / ids), area, "pmos"))
    return combine(pairs, 0.0)


def combine(bits, reference):
    weights = [2 ** bit for bit in range(BITS)]
    full_scale = math.sqrt(reference ** 2 + sum((w / FULL * s) ** 2 for w, s in zip(weights, bits)))
    dnl_mid = math.sqrt(sum((w * s) ** 2 for w, s in zip(weights, bits)))
    return {"full_scale": 100 * full_scale, "dnl_mid": dnl_mid}


def mirror_sigma(inputs, outputs):
    """Relative sigma of a unit mirror's gain from the sigma of each unit."""
    return math.sqrt(sum(sigma ** 2 for sigma in inputs) / len(inputs) ** 2
                     + sum(sigma ** 2 for sigma in outputs) / len(outputs) ** 2)


def device_names(text, pattern):
    names = [line.split()[0] for line in text.splitlines()
             if line.split() and re.fullmatch(pattern, line.split()[0])]
    if not names:
        fail(f"no device matches {pattern}")
    return names


def output_estimate():
    stage = cell_text("output_stage")
    prescaler = cell_text("gain_prescaler")
    values = run("output_gm", output_deck(1, set()))
    gm, ids = values["nmos"]
    nmos_gm_id = abs(gm / ids)
    gm, ids = values["pmos"]
    pmos_gm_id = abs(gm / ids)

    # Every unit of a mirror runs at the same current density, so all share
    # the gm/ID read on xsink_bottom or xsource_bottom1.
    inputs = [relative_sigma(nmos_gm_id, device_area(stage, name), "nmos")
              for name in device_names(stage, r"xin_bottom\d+")]
    outputs = [relative_sigma(nmos_gm_id, device_area(stage, "xsink_bottom"), "nmos")]
    outputs += [relative_sigma(nmos_gm_id, device_area(prescaler, name), "nmos")
                for name in device_names(prescaler, r"xunit_bottom\d+_\d+")]
    pmos_inputs = [relative_sigma(pmos_gm_id, device_area(stage, name), "pmos")
                   for name in device_names(stage, r"xpin_bottom\d+")]
    pmos_outputs = [relative_sigma(pmos_gm_id, device_area(stage, name), "pmos")
                    for name in device_names(stage, r"xsource_bottom\d+")]

    # gain 4 from four input units into sixteen output units at gain 15,
    # then a PMOS mirror of four units into four
    cathodic = mirror_sigma(inputs, outputs)
    mismatch = mirror_sigma(pmos_inputs, pmos_outputs)
    return {"cathodic": 100 * cathodic, "anodic": 100 * math.hypot(cathodic, mismatch),
            "mismatch": 100 * mismatch}


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    global DAC_V
    nominal = run("output_nominal", output_deck(1, set()))
    DAC_V = nominal["dac_cathodic"][0]

    gm_id, generator = generator_estimate()
    core = core_estimate()
    output = output_estimate()

    measured = {
        "generator": seeds("dac", {"generator"}),
        "core": seeds("dac", {"core"}),
        "both": seeds("dac", {"generator", "core"}),
        "output": seeds("output", {"output"}),
    }

    rows = [
        ("generator", generator["full_scale"], spread(measured["generator"], "full_scale"),
         None, None, generator["dnl_mid"], spread(measured["generator"], "dnl_mid", False)),
        ("core", core["full_scale"], spread(measured["core"], "full_scale"),
         None, None, core["dnl_mid"], spread(measured["core"], "dnl_mid", False)),
        ("output stage", output["anodic"], spread(measured["output"], "anodic"),
         output["mismatch"], 100 * statistics.pstdev(s["mismatch"] for s in measured["output"]),
         0.0, None),
    ]
    total_full = math.sqrt(sum(row[1] ** 2 for row in rows))
    total_dnl = math.hypot(generator["dnl_mid"], core["dnl_mid"])

    print(f"output stage input {DAC_V:.3f} V, generator unit gm/ID {gm_id:.2f} /V, {len(SEEDS)} seeds a block")
    print(f"{'block':<14} {'full scale %':>22} {'phase mismatch %':>22} {'DNL 127-128 LSB':>22}")
    print(f"{'':<14} {'estimate':>10} {'seeds':>11} {'estimate':>10} {'seeds':>11} {'estimate':>10} {'seeds':>11}")

    def cell(value):
        return f"{value:>10.3f}" if value is not None else f"{'-':>10}"

    for name, full_est, full_seed, mism_est, mism_seed, dnl_est, dnl_seed in rows:
        print(f"{name:<14} {cell(full_est)} {cell(full_seed)} {cell(mism_est)} {cell(mism_seed)} "
              f"{cell(dnl_est)} {cell(dnl_seed)}")
    both = measured["both"]
    print(f"{'generator+core':<14} {cell(math.hypot(generator['full_scale'], core['full_scale']))} "
          f"{cell(spread(both, 'full_scale'))} {cell(None)} {cell(None)} {cell(total_dnl)} "
          f"{cell(spread(both, 'dnl_mid', False))}")
    print(f"{'total':<14} {cell(total_full)} {cell(None)} {cell(output['mismatch'])} {cell(None)} "
          f"{cell(total_dnl)} {cell(None)}")
    worst = max(sample["dnl_abs_max"] for sample in both)
    print(f"largest DNL magnitude of generator and core over all codes and seeds: {worst:.3f} LSB")


if __name__ == "__main__":
    main()
