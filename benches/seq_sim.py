#!/usr/bin/env python3
# ============================================================================
# seq_sim.py   sequencer bench and reset test in Icarus
# ============================================================================
"""Command bench: compiles benches/seq_tb.sv with the sequencer and the
model, runs it, and prints its failure and unknown-output counts.

Every output goes under $SIGNOFF_DIR, or build/seq_sim without it.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "seq_tb.sv",
           ROOT / "model" / "dualslope_model.sv",
           ROOT / "rtl" / "dualslope_seq.sv"]
TOP = "seq_tb"

FIGURES = ("failures", "checks", "unknown_outputs")
PRINTED = ("failures", "unknown_outputs")
FIGURE = re.compile(r"^(\w+) = (\d+)$")
SIMULATOR_ERROR = re.compile(r"^\s*(FATAL|ERROR|Error|error)\b")
SHOWN_FAILURES = 20


class SimError(Exception):
    pass


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def read_figures(text):
    """failures, checks and unknown_outputs from the bench's output.

    Each must be printed exactly once as 'name = count'. A line that starts
    with one of the names in any other form, or an error of the simulator,
    voids the run, and so does a bench that made no check."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if SIMULATOR_ERROR.match(line):
            raise SimError(f"line {number}: the simulation reported {line.strip()!r}")
        name = line.split(" ", 1)[0].split("=", 1)[0]
        if name not in FIGURES:
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) != name:
            raise SimError(f"line {number} is garbled: {line!r}")
        if name in found:
            raise SimError(f"{name} is printed twice")
        found[name] = int(match.group(2))

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SimError(f"no {', '.join(missing)} in the output, so the bench did not finish")
    if found["checks"] == 0:
        raise SimError("the bench made no check")
    if found["failures"] > found["checks"]:
        raise SimError(f"{found['failures']} failures out of only {found['checks']} checks")
    return found


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def simulate(out, sources, top):
    """Compile and run the bench in out; the figures and the whole output."""
    for source in sources:
        if not Path(source).is_file():
            raise SimError(f"{source} is missing")
    image = out / f"{top}.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *map(str, sources)],
        cwd=out, capture_output=True, text=True)
    (out / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode or not image.is_file():
        raise SimError(f"iverilog ended with {compiled.returncode}:\n{compiled.stderr.strip()}")
    if "sorry" in compiled.stderr:
        raise SimError(f"iverilog cannot build part of the bench:\n{compiled.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=out, capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (out / f"{top}.log").write_text(output)
    if ran.returncode:
        tail = "\n".join(output.splitlines()[-20:])
        raise SimError(f"vvp ended with {ran.returncode}:\n{tail}")
    return read_figures(output), output


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_sim").resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        found, output = simulate(out, SOURCES, TOP)
    except (SimError, OSError) as error:
        print(f"seq_sim: {error}", file=sys.stderr)
        return 1

    failed = [line for line in output.splitlines() if line.startswith("FAIL ")]
    for line in failed[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    if len(failed) > SHOWN_FAILURES:
        print(f"seq_sim: {len(failed) - SHOWN_FAILURES} more in {out / (TOP + '.log')}",
              file=sys.stderr)
    print(f"seq_sim: {found['checks']} checks, log in {out / (TOP + '.log')}", file=sys.stderr)

    for name in PRINTED:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
