#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sequencer_flow.py   stock ORFS flow of the sequencer, DRC and slack
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN   = "sequencer"

# slow and fast Liberty of the platform, one corner a session
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def fail(message):
    print(f"sequencer_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd=None, env=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            fail(f"cannot run {command[0]}: {error}")
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def route_violations(reports, logs):
    report = reports / "5_route_drc.rpt"
    log = logs / "5_2_route.log"
    if not report.is_file():
        fail(f"missing {report}")
    if not log.is_file():
        fail(f"missing {log}")

    # The report lists one violation a "violation type" line, and the router's
    # log closes with its own count; both must agree.
    listed = len(re.findall(r"violation type", report.read_text()))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        fail(f"no violation count in {log}")
    if int(counts[-1]) != listed:
        fail(f"{log.name} counts {counts[-1]} violations, {report.name} lists {listed}")
    return listed


def slack(results, work, corner, liberty):
    files = {
        "odb":     results / "6_final.odb",
        "sdc":     results / "6_final.sdc",
        "spef":    results / "6_final.spef",
        "liberty": Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / liberty,
    }
    for path in files.values():
        if not path.is_file():
            fail(f"missing {path}")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(**files))
    log = run(["openroad", "-no_init", "-exit", str(script)], work / f"sta_{corner}.log")
    if re.search(r"^\[?(ERROR|WARNING)", log, re.MULTILINE):
        fail(f"OpenSTA reported a warning or error at the {corner} corner, see {work / f'sta_{corner}.log'}")
    setup = re.findall(r"^worst slack max (-?[\d.]+)$", log, re.MULTILINE)
    hold = re.findall(r"^worst slack min (-?[\d.]+)$", log, re.MULTILINE)
    if len(setup) != 1 or len(hold) != 1:
        fail(f"no worst slack in {work / f'sta_{corner}.log'}")
    return float(setup[0]), float(hold[0])


def main():
    if not os.environ.get("FLOW_HOME"):
        fail("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer_flow").resolve()
    orfs = work / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}",
         "NUM_CORES=2", "finish"], work / "flow.log")

    results = orfs / "results" / PLATFORM / DESIGN / "base"
    reports = orfs / "reports" / PLATFORM / DESIGN / "base"
    logs = orfs / "logs" / PLATFORM / DESIGN / "base"

    violations = route_violations(reports, logs)
    slacks = {corner: slack(results, work, corner, liberty) for corner, liberty in CORNERS.items()}

    print(f"violations = {violations}")
    for corner, (setup, hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")


if __name__ == "__main__":
    main()
