#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sequencer_reset.py   Icarus reset test of the sequencer
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "sequencer_reset.sv"
RTL       = ROOT / "rtl" / "sequencer.sv"


def fail(message):
    print(f"sequencer_reset: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, stream):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        fail(f"cannot run {command[0]}: {error}")
    stream.write(result.stdout)
    stream.flush()
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer_reset")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "sequencer_reset.vvp"
    image.unlink(missing_ok=True)

    # only the testbench declares a timescale
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(TESTBENCH), str(RTL)],
        sys.stderr)
    output = run(["vvp", "-n", str(image)], sys.stdout)

    if len(re.findall(r"^unknown_outputs = \d+$", output, re.MULTILINE)) != 1:
        fail("the testbench printed no single unknown_outputs line")


if __name__ == "__main__":
    main()
