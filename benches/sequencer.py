#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sequencer.py   d_cosim bench of the sequencer on the channel model
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT       = Path(__file__).resolve().parent.parent
DECK       = ROOT / "benches" / "sequencer.sp"
MODEL      = ROOT / "models" / "osastim_channel.va"
CARD       = ROOT / "models" / "osastim_record.inc"
CARD_MODEL = "osastim_record"
WRAPPER    = ROOT / "rtl" / "sequencer_cosim.v"
RTL        = ROOT / "rtl" / "sequencer.sv"
NGSPICE    = Path(shutil.which("ngspice") or "ngspice").resolve()
VLNGGEN    = NGSPICE.parent.parent / "share" / "ngspice" / "scripts" / "vlnggen"

# bench values, as in benches/sequencer.sp
PERIOD     = 1e-6
EDGE       = 1e-9
IREF       = 1e-6

# steps of the sweep: every code at gain 15 and offset 0, every gain at code
# 255 and offset 0, every offset at code 0 and gain 15, each in both phases
CODES        = 256
SETTINGS     = 16
GAIN_FULL    = 15
CODE_STEPS   = 2 * CODES
GAIN_STEPS   = 2 * SETTINGS
OFFSET_STEPS = 2 * SETTINGS
STEPS        = CODE_STEPS + GAIN_STEPS + OFFSET_STEPS
POWER_CYCLES = 1 + SETTINGS + SETTINGS

# channel facts that the sweep must respect
WAKE_LIMIT   = 20e-6            # specification's wake-up limit
SETTLE       = 15e-6            # transistor channel, after a code change
LSB_V        = 235e-9 * 9.96e3  # one step on the nominal test load
OFFSET_CODES = 4                # code steps added by one offset step

# The card check recomputes the model's transfer from the card, output
# resistance included, so a quarter LSB is left to the solver. A code off by
# one moves the reading by the card's step there, whose smallest value is
# printed. The nominal check allows the full-scale limits (5 %) and one LSB
# of nonlinearity.
CARD_TOLERANCE_LSB = 0.25
NOMINAL_GAIN_TOL   = 0.05
NOMINAL_OFFSET_LSB = 1.0

SIGNALS = ["test_pin", "vmid", "cathodic", "anodic", "enable", "test", "sample", "done"] \
          + [f"code{bit}" for bit in range(8)] \
          + [f"gain{bit}" for bit in range(4)] + [f"offset{bit}" for bit in range(4)]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD_LOGIC")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)} (run through signoff)")
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), \
        float(os.environ["SIGNOFF_VDD_LOGIC"])


def run(command, work, log, env):
    try:
        result = subprocess.run(command, cwd=work, env=env, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    (work / log).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {work / log}")
    return result.stdout


def stage(work, header):
    for path in (DECK, MODEL, CARD, WRAPPER, RTL, VLNGGEN):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    work.mkdir(parents=True, exist_ok=True)
    if header.resolve() != (work / "header.spice").resolve():
        shutil.copy(header, work / "header.spice")
    shutil.copy(CARD, work / "osastim_record.inc")
    shutil.copy(DECK, work / "sequencer.sp")
    for stale in ("sequencer_cosim.so", "osastim_channel.osdi", "sequencer.raw"):
        (work / stale).unlink(missing_ok=True)

    # The kit's models in the header need signoff's OSDI list. An older
    # build of the channel model in that list is replaced by this one.
    lines = ["set num_threads=1"]
    userinit = os.environ.get("SPICE_USERINIT_DIR")
    if userinit and (Path(userinit) / ".spiceinit").is_file():
        for line in (Path(userinit) / ".spiceinit").read_text().splitlines():
            if "osastim_channel" not in line:
                lines.append(line)
    lines.append(f"osdi {work / 'osastim_channel.osdi'}")
    (work / ".spiceinit").write_text("\n".join(lines) + "\n")


def build_and_simulate(work):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(work))

    run(["openvaf", str(MODEL), "-o", str(work / "osastim_channel.osdi")], work, "openvaf.log", env)

    run(["ngspice", "--", str(VLNGGEN), "-j", "2", "--top-module", "sequencer_cosim",
         str(WRAPPER), str(RTL)], work, "vlnggen.log", env)
    if not (work / "sequencer_cosim.so").is_file():
        raise BenchError(f"vlnggen built no sequencer_cosim.so, see {work / 'vlnggen.log'}")

    log = run(["ngspice", "-b", "sequencer.sp"], work, "sequencer.log", env)
    for line in log.splitlines():
        if re.search(r"\berror\b|failed|cannot open|can't open", line, re.IGNORECASE):
            raise BenchError(f"ngspice: {line.strip()}, see {work / 'sequencer.log'}")
    if not (work / "sequencer.raw").is_file():
        raise BenchError("ngspice wrote no sequencer.raw")


def read_raw(path):
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path.name} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 2:
                names.append(parts[1])
            continue
        if line.startswith("Variables:"):
            reading = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise BenchError(f"{path.name} holds flags '{fields.get('Flags')}', not real data")
    count = int(fields["No. Points"])
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * len(names):
        raise BenchError(f"{path.name} holds {values.size} values, not {count} x {len(names)}")
    table = values.reshape(count, len(names))
    columns = {name: table[:, index] for index, name in enumerate(names)}
    if "time" not in columns:
        raise BenchError(f"{path.name} has no time scale")
    result = {"time": columns["time"]}
    for signal in SIGNALS:
        key = f"v({signal})"
        if key not in columns:
            raise BenchError(f"{path.name} has no {key}")
        result[signal] = columns[key]
    return result


# ---------------------------------------------------------------------------
# Model card
# ---------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def model_defaults():
    defaults = {}
    pattern = re.compile(r"parameter\s+real\s+(\w+)\s*=\s*([^;]*?)\s+from")
    for name, expression in pattern.findall(MODEL.read_text()):
        if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
            raise BenchError(f"cannot read the default of {name}: {expression}")
        defaults[name] = float(eval(expression, {"__builtins__": {}}))
    return defaults


def card_parameters():
    lines = []
    for line in CARD.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    parameters = model_defaults()
    for line in lines:
        words = line.replace("(", " ").replace(")", " ").split()
        if len(words) < 3 or words[0].lower() != ".model" or words[1].lower() != CARD_MODEL:
            continue
        text = " ".join(words[3:])
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", text):
            if name.lower() not in parameters:
                raise BenchError(f"{CARD.name} sets {name}, which the model does not have")
            parameters[name.lower()] = spice_number(value)
        return parameters
    raise BenchError(f"{CARD.name} holds no .model {CARD_MODEL}")


def bits_of(value, count):
    return [(value >> bit) & 1 for bit in range(count)]


def card_swing(parameters, phase, code, gain, offset):
    """Test-pin swing from vmid of one step, from the card."""
    scale = IREF / parameters["iref_nominal"]
    series = parameters["rload"] + parameters["ron_load"]
    dac = scale * (sum(bit * parameters[f"weight{index}"]
                       for index, bit in enumerate(bits_of(code, 8)))
                   + sum(bit * parameters[f"offset_weight{index}"]
                         for index, bit in enumerate(bits_of(offset, 4))))
    sink = parameters["gain_unit"] + sum(bit * parameters[f"gain_group{index}"]
                                         for index, bit in enumerate(bits_of(gain, 4)))
    if phase == "anodic":
        sink *= parameters["mirror_anodic"]
    current = sink * dac / (1 + series / parameters[f"rout_{phase}"])
    return current * parameters["rload"]


def expected_step(index):
    """Code, gain, offset and phase of step index of the sweep."""
    phase = ("cathodic", "anodic")[index % 2]
    if index < CODE_STEPS:
        return index // 2, GAIN_FULL, 0, phase
    if index < CODE_STEPS + GAIN_STEPS:
        return CODES - 1, (index - CODE_STEPS) // 2, 0, phase
    return 0, GAIN_FULL, (index - CODE_STEPS - GAIN_STEPS) // 2, phase


def expected_power_cycle(index):
    """Enable pulse that holds step index: the code sweep, then one a setting."""
    if index < CODE_STEPS:
        return 0
    return 1 + (index - CODE_STEPS) // 2


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------

def crossings(time, values, level):
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    start, stop = values[index], values[index + 1]
    when = time[index] + (level - start) * (time[index + 1] - time[index]) / (stop - start)
    return when, above[index + 1]


def intervals(time, values, level):
    """Spans where values lie above level, ends interpolated."""
    when, rising = crossings(time, values, level)
    spans = []
    begin = time[0] if values[0] > level else None
    for moment, up in zip(when, rising):
        if up:
            begin = moment
        elif begin is not None:
            spans.append((begin, moment))
            begin = None
    if begin is not None:
        spans.append((begin, time[-1]))
    return spans


def value_at(time, values, moment):
    index = int(np.clip(np.searchsorted(time, moment) - 1, 0, time.size - 2))
    fraction = (moment - time[index]) / (time[index + 1] - time[index])
    return float(values[index] + fraction * (values[index + 1] - values[index]))


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

class Checks:
    def __init__(self):
        self.failures = 0
        self.shown = {}

    def fail(self, kind, message):
        self.failures += 1
        self.shown[kind] = self.shown.get(kind, 0) + 1
        if self.shown[kind] <= 5:
            print(f"sequencer: {kind}: {message}", file=sys.stderr)

    def summary(self):
        for kind, count in self.shown.items():
            if count > 5:
                print(f"sequencer: {kind}: {count} failures in all", file=sys.stderr)


def check(waves, vdd_logic, parameters):
    checks = Checks()
    missing = False
    time = waves["time"]
    half = vdd_logic / 2
    low = 0.1 * vdd_logic
    high = 0.9 * vdd_logic

    def word_at(name, count, moment):
        return sum(int(value_at(time, waves[f"{name}{bit}"], moment) > half) << bit for bit in range(count))

    def moves_of(name, count):
        return np.sort(np.concatenate([crossings(time, waves[f"{name}{bit}"], level)[0]
                                       for bit in range(count) for level in (low, high)]))

    # phases at the threshold of the channel and at 10 % of the swing
    pulses = sorted([(begin, end, "cathodic") for begin, end in intervals(time, waves["cathodic"], half)]
                    + [(begin, end, "anodic") for begin, end in intervals(time, waves["anodic"], half)])
    onsets = sorted([(begin, end, "cathodic") for begin, end in intervals(time, waves["cathodic"], low)]
                    + [(begin, end, "anodic") for begin, end in intervals(time, waves["anodic"], low)])
    samples = intervals(time, waves["sample"], half)
    enables = intervals(time, waves["enable"], half)
    awake = intervals(time, waves["enable"], low)

    # both phases never on together
    for previous, current in zip(onsets, onsets[1:]):
        if current[0] < previous[1]:
            checks.fail("overlap", f"{previous[2]} and {current[2]} both above 10 % "
                        f"from {current[0] * 1e6:.4f} to {min(previous[1], current[1]) * 1e6:.4f} us")

    # code moves only while both phases are low
    code_moves = moves_of("code", 8)
    for begin, end, phase in onsets:
        inside = code_moves[(code_moves >= begin) & (code_moves <= end)]
        if inside.size:
            checks.fail("code_move", f"code moves at {inside[0] * 1e6:.4f} us while {phase} is on")

    # gain and offset move only while enable is low
    setting_moves = np.sort(np.concatenate([moves_of("gain", 4), moves_of("offset", 4)]))
    for begin, end in awake:
        inside = setting_moves[(setting_moves >= begin) & (setting_moves <= end)]
        if inside.size:
            checks.fail("setting_move", f"gain or offset moves at {inside[0] * 1e6:.4f} us "
                        f"while enable is above 10 %")

    # sequence of steps
    if len(pulses) != STEPS:
        checks.fail("step_count", f"{len(pulses)} phases, not {STEPS}")
        missing = missing or len(pulses) < STEPS
    widths = [end - begin for begin, end, _ in pulses]
    gaps = [following[0] - preceding[1] for preceding, following in zip(pulses, pulses[1:])]
    for index, gap in enumerate(gaps):
        if gap < PERIOD - EDGE:
            checks.fail("gap", f"{gap * 1e6:.4f} us between steps {index} and {index + 1}")
    for index, width in enumerate(widths):
        if abs(width - widths[0]) > EDGE:
            checks.fail("dwell", f"step {index} lasts {width * 1e6:.4f} us, step 0 {widths[0] * 1e6:.4f} us")

    moves = np.sort(np.concatenate([code_moves, setting_moves]))
    steps = 0
    worst_card = 0.0
    worst_nominal = 0.0
    settle_least = np.inf
    used = set()
    for index, (begin, end, phase) in enumerate(pulses):
        middle = (begin + end) / 2
        found = (word_at("code", 8, middle), word_at("gain", 4, middle), word_at("offset", 4, middle), phase)
        expected = expected_step(index) if index < STEPS else found
        if found != expected:
            checks.fail("order", "step {} is code {} gain {} offset {} {}, ".format(index, *found)
                        + "not code {} gain {} offset {} {}".format(*expected))
        code, gain, offset, phase = expected

        inside = [number for number, (rise, fall) in enumerate(samples)
                  if rise >= begin - EDGE and fall <= end + EDGE]
        used.update(inside)
        if len(inside) != 1:
            checks.fail("sample", f"step {index} holds {len(inside)} sample pulses")
            missing = missing or not inside
            continue
        rise, fall = samples[inside[0]]
        moment = (rise + fall) / 2

        # settled: from the later of the phase start and the last code or setting move
        before = moves[moves < rise]
        since = max(begin, before[-1] if before.size else -np.inf)
        settle_least = min(settle_least, rise - since)
        if rise - since < SETTLE:
            checks.fail("settle", f"step {index} sampled {(rise - since) * 1e6:.3f} us after a change")

        # test pin against the card and the nominal transfer
        vmid = value_at(time, waves["vmid"], moment)
        sign = -1.0 if phase == "cathodic" else 1.0
        measured = value_at(time, waves["test_pin"], moment)
        card = vmid + sign * card_swing(parameters, phase, code, gain, offset)
        nominal_lsb = (gain + 1) / 16 * (code + OFFSET_CODES * offset)
        nominal = vmid + sign * nominal_lsb * LSB_V
        card_error = abs(measured - card) / LSB_V
        nominal_error = abs(measured - nominal) / LSB_V
        worst_card = max(worst_card, card_error)
        worst_nominal = max(worst_nominal, nominal_error)
        where = f"step {index} (code {code} gain {gain} offset {offset} {phase})"
        if card_error > CARD_TOLERANCE_LSB:
            checks.fail("card", f"{where} reads {measured:.5f} V, the card gives {card:.5f} V")
        if nominal_error > NOMINAL_OFFSET_LSB + NOMINAL_GAIN_TOL * nominal_lsb:
            checks.fail("nominal", f"{where} reads {measured:.5f} V, nominal {nominal:.5f} V")
        steps += 1

    for number, (rise, fall) in enumerate(samples):
        if number not in used:
            checks.fail("sample", f"sample pulse at {rise * 1e6:.4f} us outside every phase")

    # one power cycle for the code sweep and one for each setting, each
    # with the same lead and each holding its own steps
    leads = []
    downs = [following[0] - preceding[1] for preceding, following in zip(enables, enables[1:])]
    if len(enables) != POWER_CYCLES:
        checks.fail("enable", f"{len(enables)} enable pulses, not {POWER_CYCLES}")
    for index, (begin, end, phase) in enumerate(pulses[:STEPS]):
        holders = [number for number, (rise, fall) in enumerate(enables) if rise <= begin and fall >= end]
        if holders != [expected_power_cycle(index)]:
            checks.fail("enable", f"step {index} lies in enable pulses {holders}, "
                        f"not {expected_power_cycle(index)}")
    for number, (rise, fall) in enumerate(enables):
        held = [begin for begin, end, _ in pulses if rise <= begin and end <= fall]
        if not held:
            checks.fail("enable", f"enable pulse {number} at {rise * 1e6:.4f} us holds no phase")
            continue
        leads.append(held[0] - rise)
        if leads[-1] <= WAKE_LIMIT:
            checks.fail("lead", f"enable pulse {number} leads its first phase by {leads[-1] * 1e6:.3f} us")
        if abs(leads[-1] - leads[0]) > EDGE:
            checks.fail("lead", f"enable pulse {number} leads by {leads[-1] * 1e6:.4f} us, "
                        f"the first by {leads[0] * 1e6:.4f} us")

    # test mode around the whole sweep, done after it
    tests = intervals(time, waves["test"], half)
    dones = intervals(time, waves["done"], half)
    if not pulses or not enables:
        missing = True
    elif len(tests) != 1:
        checks.fail("test", f"{len(tests)} test pulses, not one")
    else:
        last = pulses[-1]
        if tests[0][0] > enables[0][0] + EDGE or tests[0][1] < enables[-1][1] - EDGE:
            checks.fail("test", "test is low while enable is high")
        if len(dones) != 1 or dones[0][1] != time[-1]:
            checks.fail("done", f"done is not raised once and held, {len(dones)} pulses")
        elif dones[0][0] < last[1] or dones[0][0] < enables[-1][1] - EDGE or dones[0][0] < tests[0][1] - EDGE:
            checks.fail("done", f"done rises at {dones[0][0] * 1e6:.4f} us, before the channel is down")

    # powered down, and back at the code sweep's settings, at the end
    for signal in ("enable", "test", "cathodic", "anodic"):
        if waves[signal][-1] > low:
            checks.fail("power_down", f"{signal} is at {waves[signal][-1]:.3f} V at the end")
    if waves["done"][-1] < high:
        checks.fail("power_down", f"done is at {waves['done'][-1]:.3f} V at the end")
    final = (word_at("code", 8, time[-1]), word_at("gain", 4, time[-1]), word_at("offset", 4, time[-1]))
    if final != (0, GAIN_FULL, 0):
        checks.fail("power_down", "code {}, gain {} and offset {} at the end".format(*final))

    checks.summary()
    figures = {
        "failures":          checks.failures,
        "steps":             steps,
        "lead_us":           (min(leads) * 1e6) if leads else np.nan,
        "dwell_us":          (widths[0] * 1e6) if widths else np.nan,
        "gap_us":            (min(gaps) * 1e6) if gaps else np.nan,
        "power_down_us":     (min(downs) * 1e6) if downs else np.nan,
        "settle_us":         settle_least * 1e6,
        "card_error_lsb":    worst_card,
        "nominal_error_lsb": worst_nominal,
    }
    return figures, missing


def main():
    try:
        work, header, vdd_logic = environment()
        stage(work, header)
        parameters = card_parameters()
        build_and_simulate(work)
        waves = read_raw(work / "sequencer.raw")
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    figures, missing = check(waves, vdd_logic, parameters)
    swings = {phase: [card_swing(parameters, phase, code, GAIN_FULL, 0) for code in range(CODES)]
              for phase in ("cathodic", "anodic")}
    figures["card_step_min_lsb"] = min(float(np.min(np.diff(swing))) for swing in swings.values()) / LSB_V
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif np.isfinite(value):
            print(f"{name} = {value:.6g}")
    # Missing steps are counted among the failures, so the figures stand.
    # A run that misses steps and counts no failure has no figure at all.
    if missing:
        print("sequencer: steps or samples are missing, so the sweep was not checked whole",
              file=sys.stderr)
        if not figures["failures"]:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
