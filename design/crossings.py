#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py   short benches at every crossing, one table
# ---------------------------------------------------------------------------

import csv
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "design/crossings.toml"
OUTPUT = ROOT / "build" / "crossings"

SIGNOFF_CORNERS = ("typical", "slow", "fast")
SIGNOFF_BENCHES = ("wakeup", "test_path", "full_scale")
WORKERS         = 2

FIGURE         = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S*)")
FAILED_MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!")
ROW_LINE       = re.compile(r"^row (\w+), ([^:]+):")
SUMMARY        = re.compile(r"^\w+=\S")


def corners_and_benches():
    with open(ROOT / CONFIG, "rb") as stream:
        config = tomllib.load(stream)
    crossings = [corner["name"] for corner in config["corner"]]
    blocks    = [bench["name"] for bench in config["bench"]]
    return crossings + list(SIGNOFF_CORNERS), list(SIGNOFF_BENCHES) + blocks


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_folder(bench, corner):
    return OUTPUT / "runs" / corner / bench


def simulate(job):
    bench, corner = job
    folder = run_folder(bench, corner)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder.relative_to(ROOT))]
    print(f"crossings: {bench} at {corner}", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
        code, transcript = result.returncode, result.stdout
    except FileNotFoundError:
        code, transcript = 127, "signoff is not on PATH\n"
    (folder.parent / f"{bench}.txt").write_text(transcript)
    return code, transcript


def read_run(bench, corner, code, transcript):
    run = {"stopped": None, "figures": {}, "failed": set(), "rows": {}}
    lines = transcript.splitlines()

    # A missed row also makes signoff exit 1, so the summary line tells a voided run.
    prefix = f"{bench} {corner}:"
    summary = next((line[len(prefix):].strip() for line in lines if line.startswith(prefix)), None)
    verdicts = {row.group(1): row.group(2).strip()
                for row in map(ROW_LINE.match, lines) if row}
    missed = any(not verdict.startswith("met") for verdict in verdicts.values())
    if summary is None or not SUMMARY.match(summary):
        run["stopped"] = summary or (lines[-1] if lines else f"signoff exited with {code}")
        return run
    if code != 0 and not missed:
        run["stopped"] = f"signoff exited with {code}: {lines[-1] if lines else ''}"
        return run

    log = run_folder(bench, corner) / "spec" / bench / corner / "run.log"
    if not log.is_file():
        run["stopped"] = f"no log at {log.relative_to(ROOT)}"
        return run

    # figures as the deck printed them, every print of a name kept
    for line in log.read_text(errors="replace").splitlines():
        figure = FIGURE.match(line)
        if figure:
            run["figures"].setdefault(figure.group(1), []).append(figure.group(2))
        failed = FAILED_MEASURE.match(line)
        if failed:
            run["failed"].add(failed.group(1))

    # rows judged by signoff, values from values.csv and verdicts from its transcript
    values = run_folder(bench, corner) / "spec" / "values.csv"
    if values.is_file():
        with open(values, newline="") as stream:
            for entry in csv.DictReader(stream):
                if entry["where"] == corner:
                    run["rows"][entry["row"]] = {
                        "value":  entry["value"],
                        "unit":   entry["unit"],
                        "status": verdicts.get(entry["row"], "no verdict printed"),
                    }
    for name in set(verdicts) - set(run["rows"]):
        run["rows"][name] = {"value": "missing", "unit": "", "status": verdicts[name]}
    return run


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def cell(run, name):
    if run["stopped"] is not None:
        return "stopped"
    printed = [number(text) for text in run["figures"].get(name, [])]
    if not printed or None in printed or name in run["failed"]:
        return "missing"
    if len(printed) == 1:
        return run["figures"][name][0]
    return f"{min(printed):.6g}..{max(printed):.6g}"


def short(text):
    if ".." in text:
        return "..".join(short(part) for part in text.split(".."))
    value = number(text)
    return text if value is None else f"{value:.4g}"


def rst_table(header, lines):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def line(items):
        return "  ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(items) for items in lines] + [rule])


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"],
                                cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    return result.stdout.strip() or "unknown"


def main():
    made_by = f"signoff sim {CONFIG} at commit {commit()}"
    corners, benches = corners_and_benches()
    jobs = [(bench, corner) for bench in benches for corner in corners]
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # two simulations at a time, each signoff on one core
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = dict(zip(jobs, pool.map(simulate, jobs)))
    runs = {job: read_run(*job, *outcomes[job]) for job in jobs}

    # A figure printed at any corner, or a measure that failed, is expected at every corner.
    figure_lines, failures = [], []
    for bench in benches:
        expected = []
        for corner in corners:
            run = runs[(bench, corner)]
            for name in list(run["figures"]) + sorted(run["failed"]):
                if name not in expected:
                    expected.append(name)
        if not expected:
            expected = ["(none printed)"]
        for name in expected:
            figure_lines.append([bench, name] + [cell(runs[(bench, corner)], name) for corner in corners])

        for corner in corners:
            run = runs[(bench, corner)]
            if run["stopped"] is not None:
                failures.append(f"{bench} at {corner} stopped: {run['stopped']}")
                continue
            missing = [name for name in expected if cell(run, name) == "missing"]
            if missing:
                failures.append(f"{bench} at {corner} is missing {', '.join(missing)}")

    row_lines, row_grid = [], []
    for bench in benches:
        names = []
        for corner in corners:
            names += [name for name in runs[(bench, corner)]["rows"] if name not in names]
        for name in names:
            grid = [bench, name]
            for corner in corners:
                run = runs[(bench, corner)]
                row = run["rows"].get(name)
                if run["stopped"] is not None:
                    row = {"value": "stopped", "unit": "", "status": "not judged, the run stopped"}
                elif row is None:
                    row = {"value": "missing", "unit": "", "status": "no row printed"}
                row_lines.append([bench, name, corner, row["value"], row["unit"], row["status"]])
                if row["status"].startswith("met") or row["value"] in ("stopped", "missing"):
                    grid.append(short(row["value"]))
                else:
                    grid.append(f"{short(row['value'])} ({row['status'].split()[0]})")
            row_grid.append(grid)

    # outputs
    header = ["bench", "figure"] + corners
    with open(OUTPUT / "crossings.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(figure_lines)
    with open(OUTPUT / "rows.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "row", "corner", "value", "unit", "status"])
        writer.writerows(row_lines)

    print(made_by)
    print()
    print(rst_table(header, [line[:2] + [short(item) for item in line[2:]] for line in figure_lines]))
    print()
    print(rst_table(["bench", "row"] + corners, row_grid))
    print()
    for failure in failures:
        print(f"FAILED {failure}")
    print(f"crossings: {len(jobs)} runs, {len(failures)} failed to give their figures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
