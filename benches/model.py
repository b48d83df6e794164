#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   channel model from block runs, against the transistors
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS   = ROOT / "cells"
SOURCE  = ROOT / "models" / "osastim_channel.va"

BLOCKS     = BENCHES / "model_blocks.sp"
WAKE       = BENCHES / "model_wake.sp"
FULL_SCALE = BENCHES / "full_scale.sp"
SETTINGS   = BENCHES / "model_settings.sp"

MODEL       = "osastim_corner"
BITS        = 8
GAIN_BITS   = 4
OFFSET_BITS = 4
OFFSET_LINE = 2        # core line of offset bit 0
PORTS       = 27
IREF_A      = 1e-6     # reference current of the block decks
PROBE_A     = 60e-6    # test path current of the block deck
SENSE_A     = 1e-6     # test pin current of the block deck
WAKE_BAND   = 0.01     # the wakeup row's settling band
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
PHASES      = ("cathodic", "anodic")
EXTREMES    = ("gain_zero", "largest")

PROBLEMS = (r"^\s*error\b", r"timestep too small", r"\bfailed\b", r"\bsingular\b")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def defined_cells(netlist):
    text = Path(netlist).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def deck_lines(template, netlist, keep_cells=True):
    """Body of a deck with its includes made absolute and the netlist's cells dropped."""
    defined = defined_cells(netlist)
    lines = template.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = (template.parent / match.group(1)).resolve()
            if path.parent == CELLS and (path.stem.lower() in defined or not keep_cells):
                continue
            if not path.is_file():
                raise BenchError(f"{template.name} includes {path}, which does not exist")
            line = f".include {path}"
        body.append(line)
    return lines[0], body


def assemble(title, header, netlist, body, extra=()):
    includes = [f".include {path}" for path in (header, netlist) if path]
    return "\n".join([title, *includes, *extra, *body]) + "\n"


def block_deck(template, header, netlist):
    title, body = deck_lines(template, netlist)
    return assemble(title, header, netlist, body)


def transistor_deck(template, header, netlist):
    title, body = deck_lines(template, netlist)
    return assemble(title, header, netlist, body)


def model_deck(template, header, netlist, card):
    """A channel deck with the model instance in place of the channel."""
    title, body = deck_lines(template, netlist, keep_cells=False)
    lines, instance, index = [], None, 0
    while index < len(body):
        line = body[index]
        if re.match(r"xchannel\b", line, re.IGNORECASE):
            fields = line.split()
            while index + 1 < len(body) and body[index + 1].startswith("+"):
                index += 1
                fields += body[index][1:].split()
            if len(fields) != PORTS + 2 or fields[-1].lower() != "osastim_channel":
                raise BenchError(f"{template.name}: the channel instance is not "
                                 f"'xchannel <{PORTS} ports> osastim_channel'")
            instance = f"nchannel {' '.join(fields[1:-1])} {MODEL}"
            lines.append(instance)
        else:
            lines.append(line)
        index += 1
    if instance is None:
        raise BenchError(f"{template.name} has no xchannel instance")
    return assemble(title, header, None, lines, extra=[f".include {card}"])


def write_init(folder, osdi=None):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in OSDI_MODELS:
        if not (kit / model).is_file():
            raise BenchError(f"missing kit model {kit / model}")
        lines.append(f"osdi {kit / model}")
    if osdi:
        lines.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Run:
    """One ngspice run in its own folder, one thread."""

    started = []

    def __init__(self, folder, deck, osdi=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_init(self.folder, osdi)
        (self.folder / "run.sp").write_text(deck)
        # Notes on stderr cut into the buffered readings on stdout, so each
        # stream has its own file.
        self.log = open(self.folder / "run.log", "w")
        self.errors = open(self.folder / "run.err", "w")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        try:
            self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.folder,
                                            stdout=self.log, stderr=self.errors,
                                            stdin=subprocess.DEVNULL, env=environment)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        Run.started.append(self)

    def finish(self):
        """The run's log text and CPU seconds; a failed run raises."""
        _, status, usage = os.wait4(self.process.pid, 0)
        Run.started.remove(self)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        self.errors.close()
        self.seconds = usage.ru_utime + usage.ru_stime
        text = (self.folder / "run.log").read_text(errors="replace")
        errors = (self.folder / "run.err").read_text(errors="replace")
        if self.process.returncode != 0:
            raise BenchError(f"ngspice exited with {self.process.returncode} in {self.folder}")
        for output in (text, errors):
            for pattern in PROBLEMS:
                found = re.search(pattern, output, re.IGNORECASE | re.MULTILINE)
                if found:
                    line = output[output.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0]
                    raise BenchError(f"ngspice reported '{line.strip()}' in {self.folder}")
        return text


def readings(text, names, where):
    """Values of the deck's 'R name value' lines, every name exactly once."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("R "):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"{where}: unparsed line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: {fields[1]} is {value}")
        if fields[1] in values:
            raise BenchError(f"{where}: {fields[1]} printed twice")
        values[fields[1]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: no reading of {', '.join(missing)}")
    return values


def full_scale_readings(text, where):
    values = {}
    for name in ("cathodic_ua", "anodic_ua"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{where}: {len(found)} lines '{name} = number'")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{where}: unparsed line '{name} = {found[0]}'") from None
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise BenchError(f"{where}: {name} is {values[name]}")
    return values


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

BLOCK_READINGS = ([f"weight{bit}" for bit in range(BITS)]
                  + [f"offset_weight{bit}" for bit in range(OFFSET_BITS)]
                  + ["dac_full_scale", "dac_v", "reference_v", "middle_v"]
                  + [f"{step}_{name}" for step in ["unit"] + [f"group{bit}" for bit in range(GAIN_BITS)]
                     for name in ("current", "electrode_v")]
                  + [f"{phase}_{name}" for phase in PHASES
                     for name in ("current", "electrode_v", "slope", "load_drop", "gate_drop", "sense_drop")])


def parameters(blocks, wake):
    """Model parameters from the block readings and the wake time."""
    weights = [blocks[f"weight{bit}"] for bit in range(BITS)]
    if min(weights) <= 0:
        raise BenchError(f"branch currents {weights} are not all positive")
    total = blocks["dac_full_scale"]
    if abs(sum(weights) / total - 1) > 1e-5:
        raise BenchError(f"the branches sum to {sum(weights)} A, the deck to {total} A")

    offsets = [blocks[f"offset_weight{bit}"] for bit in range(OFFSET_BITS)]
    if min(offsets) <= 0:
        raise BenchError(f"offset branch currents {offsets} are not all positive")

    values = {f"weight{bit}": weight for bit, weight in enumerate(weights)}
    values.update({f"offset_weight{bit}": offset for bit, offset in enumerate(offsets)})
    values["iref_nominal"] = IREF_A
    values["vref_nominal"] = blocks["reference_v"]

    # i(vmeter) = +-gain * dac + (electrode - vmid) / rout in either phase
    for phase in PHASES:
        slope = blocks[f"{phase}_slope"]
        if not slope > 0:
            raise BenchError(f"{phase} output conductance is {slope} S, not positive")

    def gain(step, phase):
        offset = (blocks[f"{step}_electrode_v"] - blocks["middle_v"]) * blocks[f"{phase}_slope"]
        return abs(blocks[f"{step}_current"] - offset) / total

    # sink gain, the always-on unit alone (gain 0) and beside each group
    values["gain_unit"] = gain("unit", "cathodic")
    for bit in range(GAIN_BITS):
        values[f"gain_group{bit}"] = gain(f"group{bit}", "cathodic") - values["gain_unit"]
    groups = [values["gain_unit"]] + [values[f"gain_group{bit}"] for bit in range(GAIN_BITS)]
    if min(groups) <= 0:
        raise BenchError(f"sink gains {groups} are not all positive")

    # the source copies the sink, read at gain 15
    values["mirror_anodic"] = gain("anodic", "anodic") / sink_gain(values)
    for phase in PHASES:
        values[f"rout_{phase}"] = 1 / blocks[f"{phase}_slope"]

    # test load and gates, the mean of both phases
    sign = {"cathodic": 1, "anodic": -1}
    for name, reading, current in (("rload", "load_drop", PROBE_A), ("ron_load", "gate_drop", PROBE_A)):
        resistances = [blocks[f"{phase}_{reading}"] / (sign[phase] * current) for phase in PHASES]
        if min(resistances) <= 0:
            raise BenchError(f"{name} reads {resistances} Ohm")
        values[name] = sum(resistances) / len(resistances)
    senses = [blocks[f"{phase}_sense_drop"] / SENSE_A for phase in PHASES]
    if min(senses) <= 0:
        raise BenchError(f"ron_sense reads {senses} Ohm")
    values["ron_sense"] = sum(senses) / len(senses)

    # first-order wake, settled to the band in the measured time
    if not wake > 0:
        raise BenchError(f"wake time is {wake} s")
    values["tau_wake"] = wake / math.log(1 / WAKE_BAND)
    return values


def model_card(name, values, notes):
    lines = [f"* {note}" for note in notes]
    lines.append(f".model {name} osastim_channel (")
    width = max(len(key) for key in values)
    lines.extend(f"+ {key:<{width}} = {value:.6g}" for key, value in values.items())
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def sink_gain(values):
    return values["gain_unit"] + sum(values[f"gain_group{bit}"] for bit in range(GAIN_BITS))


def characterise(folder, header, netlist):
    """Both block decks, one after the other; returns parameters, readings and CPU seconds."""
    folder = Path(folder)
    blocks_run = Run(folder / "blocks", block_deck(BLOCKS, header, netlist))
    blocks = readings(blocks_run.finish(), BLOCK_READINGS, blocks_run.folder)
    wake_run = Run(folder / "wake", block_deck(WAKE, header, netlist))
    wake = readings(wake_run.finish(), ["settled", "wake"], wake_run.folder)
    values = parameters(blocks, wake["wake"])
    return values, {**blocks, **wake}, blocks_run.seconds + wake_run.seconds


def compile_model(folder):
    target = Path(folder) / "osastim_channel.osdi"
    try:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError("openvaf is not on PATH") from None
    (Path(folder) / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed on {SOURCE}, see {folder}/openvaf.log")
    return target


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner = environment("SIGNOFF_CORNER")
    if os.environ.get("SIGNOFF_SEED"):
        raise BenchError("the model bench compares nominal devices and has no mismatch samples")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    osdi = compile_model(folder)

    # Two runs at a time: the transistor decks beside the block decks, and
    # then the model decks beside the transistor settings.
    transistor = Run(folder / "transistor", transistor_deck(FULL_SCALE, header, netlist))
    values, blocks, seconds = characterise(folder, header, netlist)
    transistor_settings = Run(folder / "transistor_settings", transistor_deck(SETTINGS, header, netlist))

    card = folder / f"{MODEL}.inc"
    notes = [f"generated by benches/model.py at the {corner} corner, from block simulations"]
    card.write_text(model_card(MODEL, values, notes))
    transistor_values = full_scale_readings(transistor.finish(), transistor.folder)
    model = Run(folder / "model", model_deck(FULL_SCALE, header, netlist, card), osdi=osdi)
    model_values = full_scale_readings(model.finish(), model.folder)
    model_settings = Run(folder / "model_settings", model_deck(SETTINGS, header, netlist, card), osdi=osdi)
    setting_names = [f"{setting}_{phase}" for setting in EXTREMES for phase in PHASES]
    model_settings_values = readings(model_settings.finish(), setting_names, model_settings.folder)
    transistor_settings_values = readings(transistor_settings.finish(), setting_names,
                                          transistor_settings.folder)
    seconds += sum(run.seconds for run in (transistor, model, transistor_settings, model_settings))

    # model against transistors, largest of both phases
    errors = {}
    for phase in PHASES:
        reference = transistor_values[f"{phase}_ua"]
        errors[phase] = 100 * abs(model_values[f"{phase}_ua"] - reference) / reference
    for name in setting_names:
        reference = transistor_settings_values[name]
        if not reference > 0:
            raise BenchError(f"transistor {name} current is {reference} A")
        errors[name] = 100 * abs(model_settings_values[name] - reference) / reference

    figures = [("full_scale_error_pct", max(errors[phase] for phase in PHASES))]
    figures += [(f"{phase}_error_pct", errors[phase]) for phase in PHASES]
    figures += [(f"model_{phase}_ua", model_values[f"{phase}_ua"]) for phase in PHASES]
    figures += [(f"transistor_{phase}_ua", transistor_values[f"{phase}_ua"]) for phase in PHASES]
    for setting in EXTREMES:
        figures.append((f"{setting}_error_pct", max(errors[f"{setting}_{phase}"] for phase in PHASES)))
        for phase in PHASES:
            name = f"{setting}_{phase}"
            figures += [(f"model_{name}_ua", 1e6 * model_settings_values[name]),
                        (f"transistor_{name}_ua", 1e6 * transistor_settings_values[name])]
    figures += [(f"weight{bit}_na", 1e9 * values[f"weight{bit}"]) for bit in range(BITS)]
    figures += [(f"offset_weight{bit}_na", 1e9 * values[f"offset_weight{bit}"]) for bit in range(OFFSET_BITS)]
    figures += [(f"offset_weight{bit}_ratio", values[f"offset_weight{bit}"] / values[f"weight{bit + OFFSET_LINE}"])
                for bit in range(OFFSET_BITS)]
    figures += [("dac_full_scale_ua", 1e6 * blocks["dac_full_scale"]),
                ("dac_v", blocks["dac_v"]),
                ("vref_nominal_v", values["vref_nominal"])]
    figures += [("gain_unit", values["gain_unit"])]
    figures += [(f"gain_group{bit}_units", values[f"gain_group{bit}"] / values["gain_unit"])
                for bit in range(GAIN_BITS)]
    figures += [("sink_gain", sink_gain(values)),
                ("mirror_anodic", values["mirror_anodic"])]
    figures += [(f"rout_{phase}_mohm", 1e-6 * values[f"rout_{phase}"]) for phase in PHASES]
    figures += [("wake_us", 1e6 * blocks["wake"]),
                ("tau_wake_us", 1e6 * values["tau_wake"]),
                ("rload_kohm", 1e-3 * values["rload"]),
                ("ron_load_ohm", values["ron_load"]),
                ("ron_sense_ohm", values["ron_sense"]),
                ("settings_cpu_s", transistor_settings.seconds + model_settings.seconds),
                ("cpu_s", seconds)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        # a run still going is one of this bench's own, ended by its id
        for run in Run.started:
            run.process.kill()
            run.process.wait()
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
