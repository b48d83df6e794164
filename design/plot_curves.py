#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_curves.py   datasheet curves from bench data files
# ---------------------------------------------------------------------------

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tester import linearity


def read_columns(path, names):
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != len(names) + 1:
            raise ValueError(f"{path}: header '{' '.join(header)}', expected a scale and {len(names)} columns")
        columns = [[] for _ in range(len(names) + 1)]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(columns):
                raise ValueError(f"{path}:{number}: expected {len(columns)} columns")
            for column, field in zip(columns, fields):
                column.append(float(field))
    if not columns[0]:
        raise ValueError(f"{path}: no rows")
    return columns


# ---------------------------------------------------------------------------
# Transfer curve, DNL and INL
# ---------------------------------------------------------------------------

def plot_linearity(data, output):
    codes, cathodic, anodic = read_columns(data, ["cathodic", "anodic"])
    figure, (transfer, steps, errors) = plt.subplots(3, 1, figsize=(7, 7), dpi=100, sharex=True)

    transfer.plot(codes, [1e6 * value for value in cathodic], label="cathodic")
    transfer.plot(codes, [1e6 * value for value in anodic], "--", label="anodic")
    transfer.set_ylabel("output current (uA)")
    transfer.legend()

    for name, curve in (("cathodic", cathodic), ("anodic", anodic)):
        steps.plot(codes[1:], linearity.dnl(curve), linewidth=0.8, label=name)
        errors.plot(codes, linearity.inl(curve), linewidth=0.8, label=name)
    steps.set_ylabel("DNL (LSB)")
    errors.set_ylabel("INL (LSB)")
    errors.set_xlabel("code")
    for axis in (transfer, steps, errors):
        axis.grid(True, linewidth=0.3)
    transfer.set_title("Transfer curve, typical corner, nominal devices")
    figure.tight_layout()
    figure.savefig(output)


# ---------------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------------

def plot_wakeup(data, output):
    times, current, line, first, cathodic = read_columns(data, ["current", "line", "first", "cathodic"])
    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    for name, start in (("first wake after power-up", first[0]), ("wake after 9.5 ms of power-down", cathodic[0])):
        window = [(1e6 * (time - start), 1e6 * value) for time, value in zip(times, current)
                  if start - 5e-6 <= time <= start + 40e-6]
        axis.plot([point[0] for point in window], [point[1] for point in window], label=name)
    axis.axvline(20, color="grey", linewidth=0.5)
    axis.set_xlabel("time from enable (us)")
    axis.set_ylabel("cathodic current (uA)")
    axis.set_title("Wake-up at code 255, typical corner")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


# ---------------------------------------------------------------------------
# Compliance
# ---------------------------------------------------------------------------

def plot_compliance(data, output):
    times, current, electrode = read_columns(data, ["current", "electrode"])
    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    for name, begin, end in (("cathodic", 60e-6, 260e-6), ("anodic", 340e-6, 540e-6)):
        points = [(voltage, 1e6 * value) for time, value, voltage in zip(times, current, electrode)
                  if begin <= time <= end]
        axis.plot([point[0] for point in points], [point[1] for point in points], label=name)
    axis.set_xlabel("forced electrode voltage (V)")
    axis.set_ylabel("full-scale current (uA)")
    axis.set_title("Compliance at code 255, slow corner")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


# ---------------------------------------------------------------------------
# Gain and offset, from the readings in a bench's log
# ---------------------------------------------------------------------------

def read_points(log, setting):
    """Lines 'SETTING value phase 0|1 current amps ...' of the gain or offset bench."""
    points = {0: {}, 1: {}}
    with open(log) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0] != setting:
                continue
            if len(fields) < 6 or fields[2] != "phase" or fields[4] != "current":
                raise ValueError(f"{log}:{number}: unparsed line '{line.strip()}'")
            points[int(fields[3])][int(fields[1])] = float(fields[5])
    if not points[0] or points[0].keys() != points[1].keys():
        raise ValueError(f"{log}: no '{setting}' points for both phases")
    return points


def plot_settings(log, output, setting, ideal, xlabel, ylabel, title):
    points = read_points(log, setting)
    values = sorted(points[0])
    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    axis.plot(values, [1e6 * ideal(value) for value in values], color="grey", linewidth=0.8, label="ideal")
    for phase, name, marker in ((0, "cathodic", "o"), (1, "anodic", "x")):
        axis.plot(values, [1e6 * points[phase][value] for value in values], marker, label=name)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_gain(log, output):
    plot_settings(log, output, "gain", lambda gain: (gain + 1) / 16 * 60e-6,
                  "gain setting G", "full-scale current (uA)", "Full scale against gain, code 255, typical corner")


def plot_offset(log, output):
    plot_settings(log, output, "offset", lambda offset: 4 * offset * 60e-6 / 255,
                  "offset setting O", "current at code 0 (uA)", "Offset steps at gain 15, typical corner")


PLOTS = {"linearity": plot_linearity, "wakeup": plot_wakeup, "compliance": plot_compliance,
         "gain": plot_gain, "offset": plot_offset}


def main(argv):
    if len(argv) != 4 or argv[1] not in PLOTS:
        print(f"usage: plot_curves.py {{{','.join(PLOTS)}}} DATA OUTPUT_PNG", file=sys.stderr)
        return 2
    try:
        PLOTS[argv[1]](argv[2], argv[3])
    except (OSError, ValueError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
