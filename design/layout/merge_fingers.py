# ---------------------------------------------------------------------------
# merge_fingers.py   parallel fingers of an extracted netlist merged
# ---------------------------------------------------------------------------
# Magic writes every gate finger of a drawn block as a device of its own, so
# the output stage came to 175 devices against 40 in its schematic, and
# every bench of the channel ran about 70 % longer. This writes the same
# extracted netlist with the fingers that share all four nets and their
# length merged into one device of the summed width, finger count and
# junction areas, as the schematic writes them. Dummies, with every
# terminal on one net, carry no current and are left out, as LVS leaves
# them out. Every wiring capacitance is kept.
#
#   python3 design/layout/merge_fingers.py IN.spice OUT.spice

import re
import sys

SIZE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    number, unit = SIZE.match(text).groups()
    return float(number) * SCALE[unit.lower()]


def parse(line):
    """A device line: name, nets (d g s b), model and its parameters."""
    fields = line.split()
    name, nets, model = fields[0], fields[1:5], fields[5]
    params = dict(field.split("=", 1) for field in fields[6:])
    return name, nets, model, params


def merge(lines):
    """The netlist's lines with parallel fingers merged, in first-seen order."""
    out, groups, order = [], {}, []
    for line in lines:
        if not line[:1] in "Xx" or len(line.split()) < 6:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parse(line)
        if drain == gate == source == bulk:
            continue
        swapped = drain > source
        key = (model, gate, bulk, min(drain, source), max(drain, source), params["l"])
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                           "rest": {k: v for k, v in params.items() if k not in ("w", "ng", "ad", "as", "pd", "ps")},
                           "swapped": swapped}
            order.append(key)
            out.append(key)
        group = groups[key]
        flip = swapped != group["swapped"]
        group["w"] += value(params["w"])
        group["ng"] += int(params.get("ng", "1"))
        group["ad"] += value(params["as" if flip else "ad"])
        group["as"] += value(params["ad" if flip else "as"])
        group["pd"] += value(params["ps" if flip else "pd"])
        group["ps"] += value(params["pd" if flip else "ps"])
    text = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            rest = " ".join(f"{k}={v}" for k, v in group["rest"].items())
            text.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} "
                        f"w={group['w']:.6g} ng={group['ng']} ad={group['ad']:.6g} as={group['as']:.6g} "
                        f"pd={group['pd']:.6g} ps={group['ps']:.6g} {rest}\n")
        else:
            text.append(item)
    return text, len(order)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py IN.spice OUT.spice")
    with open(sys.argv[1]) as source:
        lines = source.readlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"merge_fingers.py: {sys.argv[1]} has continuation lines, which this script does not read")
    devices = sum(1 for line in lines if line[:1] in "Xx")
    if devices == 0:
        sys.exit(f"merge_fingers.py: {sys.argv[1]} holds no device")
    text, merged = merge(lines)
    with open(sys.argv[2], "w") as target:
        target.write(f"* {sys.argv[2]}, written by design/layout/merge_fingers.py from {sys.argv[1]}\n")
        target.writelines(text)
    print(f"{sys.argv[2]}: {devices} devices merged into {merged}")


if __name__ == "__main__":
    main()
