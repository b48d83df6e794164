# ---------------------------------------------------------------------------
# plot_pulse.py   electrode current of the pulse bench
# ---------------------------------------------------------------------------
"""Plot the electrode current that the pulse bench writes with wrdata."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 2:
            raise ValueError(f"{path}: expected two columns, found {header}")
        times, currents = [], []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected two columns")
            times.append(float(fields[0]))
            currents.append(float(fields[1]))
    if not times:
        raise ValueError(f"{path}: no rows")
    return times, currents


def main(argv):
    if len(argv) != 3:
        print("usage: plot_pulse.py PULSE_DAT OUTPUT_PNG", file=sys.stderr)
        return 2
    times, currents = read_table(argv[1])

    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    axis.plot([1e3 * t for t in times], currents, linewidth=1)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("electrode current, sunk (uA)")
    axis.set_title("Two biphasic pulses, codes 255 and 90, typical corner")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
