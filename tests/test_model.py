# ---------------------------------------------------------------------------
# test_model.py   arithmetic and decks of the model bench and its record
# ---------------------------------------------------------------------------

import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model_bench", ROOT / "benches" / "model.py")
record = load("model_record", ROOT / "design" / "model_record.py")

WEIGHTS = [59e-9 * 2 ** bit for bit in range(8)]
OFFSETS = [59e-9 * 2 ** bit for bit in range(2, 6)]
GROUPS  = [0.25, 0.5, 1.0, 2.0]
MIDDLE  = 1.65
LOAD    = 10e3


def readings(unit=0.25, groups=GROUPS, mirror=1.0, rout=50e6):
    """Block readings of an ideal channel with the given sink gains, mirror and output resistance."""
    total = sum(WEIGHTS)
    values = {f"weight{bit}": weight for bit, weight in enumerate(WEIGHTS)}
    values.update({f"offset_weight{bit}": offset for bit, offset in enumerate(OFFSETS)})
    values.update(dac_full_scale=total, dac_v=0.72, reference_v=0.9, middle_v=MIDDLE)

    # cathodic into the load: current = gain * total + (electrode - vmid) / rout
    def cathodic(gain):
        current = gain * total / (1 + LOAD / rout)
        return current, MIDDLE - current * LOAD

    steps = {"unit": unit, **{f"group{bit}": unit + group for bit, group in enumerate(groups)}}
    for step, gain in steps.items():
        values[f"{step}_current"], values[f"{step}_electrode_v"] = cathodic(gain)

    sink = unit + sum(groups)
    for phase, sign, gain in (("cathodic", 1, sink), ("anodic", -1, mirror * sink)):
        current = gain * total / (1 + LOAD / rout)
        electrode = MIDDLE - sign * current * LOAD
        values[f"{phase}_electrode_v"] = electrode
        values[f"{phase}_slope"] = 1 / rout
        values[f"{phase}_current"] = sign * gain * total + (electrode - MIDDLE) / rout
        values[f"{phase}_load_drop"] = sign * 60e-6 * 10e3
        values[f"{phase}_gate_drop"] = sign * 60e-6 * 500
        values[f"{phase}_sense_drop"] = 1e-6 * 2e3
    return values


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_gains_and_output_resistance_come_back():
    groups = [0.251, 0.499, 1.002, 1.997]
    values = bench.parameters(readings(unit=0.2505, groups=groups, mirror=1.003, rout=45e6), 9e-6)
    assert values["gain_unit"] == pytest.approx(0.2505, rel=1e-9)
    for bit, group in enumerate(groups):
        assert values[f"gain_group{bit}"] == pytest.approx(group, rel=1e-9)
    assert values["mirror_anodic"] == pytest.approx(1.003, rel=1e-9)
    assert bench.sink_gain(values) == pytest.approx(0.2505 + sum(groups), rel=1e-9)
    for phase in ("cathodic", "anodic"):
        assert values[f"rout_{phase}"] == pytest.approx(45e6, rel=1e-12)
    assert values["rload"] == pytest.approx(10e3)
    assert values["ron_load"] == pytest.approx(500)
    assert values["ron_sense"] == pytest.approx(2e3)
    assert values["vref_nominal"] == 0.9


def test_wake_time_is_the_band_of_the_first_order_state():
    values = bench.parameters(readings(), 9.21e-6)
    assert values["tau_wake"] * math.log(100) == pytest.approx(9.21e-6)


def test_offset_weights_come_back():
    values = bench.parameters(readings(), 9e-6)
    assert [values[f"offset_weight{bit}"] for bit in range(4)] == OFFSETS


def test_dead_gain_group_is_refused():
    values = readings()
    values["group2_current"] = values["unit_current"]
    values["group2_electrode_v"] = values["unit_electrode_v"]
    with pytest.raises(bench.BenchError, match="sink gains"):
        bench.parameters(values, 9e-6)


def test_dead_offset_branch_is_refused():
    values = readings()
    values["offset_weight3"] = 0.0
    with pytest.raises(bench.BenchError, match="offset branch"):
        bench.parameters(values, 9e-6)


def test_negative_output_conductance_is_refused():
    values = readings()
    values["anodic_slope"] = -1e-9
    with pytest.raises(bench.BenchError, match="anodic output conductance"):
        bench.parameters(values, 9e-6)


def test_branches_must_sum_to_the_full_scale():
    values = readings()
    values["dac_full_scale"] *= 1.001
    with pytest.raises(bench.BenchError, match="sum"):
        bench.parameters(values, 9e-6)


def test_garbled_reading_is_refused():
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.readings("R weight0 5.9e-08\nR weight1 \n", ["weight0", "weight1"], "deck")


def test_missing_reading_is_refused():
    with pytest.raises(bench.BenchError, match="weight1"):
        bench.readings("R weight0 5.9e-08\n", ["weight0", "weight1"], "deck")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("template", [bench.FULL_SCALE, bench.SETTINGS], ids=lambda path: path.stem)
def test_model_deck_replaces_the_channel(tmp_path, template):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt multibias_core a b\n.ends\n")
    deck = bench.model_deck(template, tmp_path / "header.spice", netlist, tmp_path / "card.inc")
    lines = deck.splitlines()
    instances = [line for line in lines if line.lower().startswith(("xchannel", "nchannel"))]
    assert len(instances) == 1
    fields = instances[0].split()
    assert fields[0] == "nchannel" and fields[-1] == bench.MODEL
    assert len(fields) == bench.PORTS + 2
    assert fields[-9:-1] == ["gain0", "gain1", "gain2", "gain3", "offset0", "offset1", "offset2", "offset3"]
    assert not any("/cells/" in line for line in lines if line.startswith(".include"))


def test_model_ports_match_the_channel():
    lines = (ROOT / "cells" / "osastim_channel.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt "))
    ports = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    module = re.search(r"module\s+osastim_channel\s*\((.*?)\);", bench.SOURCE.read_text(), re.DOTALL)
    assert [name.strip() for name in module.group(1).split(",")] == ports
    assert len(ports) == bench.PORTS


def test_transistor_deck_keeps_the_cells_the_netlist_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt multibias_core a b\n.ends\n")
    deck = bench.transistor_deck(bench.FULL_SCALE, tmp_path / "header.spice", netlist)
    includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
    assert str(ROOT / "cells" / "osastim_channel.spice") in includes
    assert str(ROOT / "cells" / "level_shifter.spice") in includes
    assert str(ROOT / "cells" / "multibias_core.spice") not in includes


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def test_record_weights_read_back(tmp_path):
    values = bench.parameters(readings(), 9e-6)
    weights = [weight * (1 + 0.01 * bit) for bit, weight in enumerate(WEIGHTS)]
    path = tmp_path / "record.inc"
    path.write_text(record.record_text(values, weights))
    assert record.record_weights(path) == pytest.approx(weights, rel=1e-5)
    assert path.read_text().startswith("* Generated by design/model_record.py")
    assert sum(line.startswith("* ") and line[2:].split()[0].isdigit()
               for line in path.read_text().splitlines()) == 256


def test_committed_record_holds_the_record_model():
    text = (ROOT / "models" / "osastim_record.inc").read_text()
    assert text.startswith("* Generated by design/model_record.py")
    assert f"seed {record.RECORD_SEED}" in text.splitlines()[0]
    assert ".model osastim_record osastim_channel (" in text
    assert len(record.record_weights()) == 8
