#!/usr/bin/env python3
"""March C- controller bench: synthesis check, Icarus run around the model"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = "rtl/march_bist.sv"
MODEL = "model/sram16x16.sv"
BENCH = "benches/bist/march_bist_tb.sv"
TOOLS = ("yosys", "iverilog", "vvp")

SUMMARY = re.compile(r"^bist result failures=(\d+) reset_unknowns=(\d+)$")
MODEL_ERROR = re.compile(r"^\S+ ns sram16x16 error: ")


class BenchError(Exception):
    pass


def read_results(text):
    """Return (failures, reset_unknowns) from the simulator's output.

    Every error that the macro model prints counts as one failure on top of the bench's own count.
    """
    summaries = []
    model_errors = 0
    for line in text.splitlines():
        line = line.strip()
        if MODEL_ERROR.match(line):
            model_errors += 1
        elif line.startswith("bist result"):
            match = SUMMARY.match(line)
            if not match:
                raise BenchError(f"unreadable result line: {line!r}")
            summaries.append((int(match.group(1)), int(match.group(2))))
    if len(summaries) != 1:
        raise BenchError(f"expected one result line, found {len(summaries)}")
    failures, reset_unknowns = summaries[0]
    return failures + model_errors, reset_unknowns


def run(step, command, work):
    print(f"bist: {step}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (work / f"{step}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        raise BenchError(f"{step} exited with {result.returncode}")
    return result.stdout + result.stderr


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        # find the tools
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"not on PATH: {', '.join(missing)}")

        # synthesise the controller
        run("synthesis", ["yosys", "-q", "-p",
                          f"read_slang {RTL}; synth -top march_bist; check -assert"], work)

        # compile and run the bench
        image = work / "march_bist_tb.vvp"
        run("compile", ["iverilog", "-g2012", "-o", str(image), RTL, MODEL, BENCH], work)
        output = run("simulation", ["vvp", "-n", str(image)], work)
        sys.stdout.write(output)

        failures, reset_unknowns = read_results(output)
    except BenchError as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
