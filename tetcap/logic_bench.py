"""Logic bench: the RTL around the model, and the reset test."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from tetcap import characterize as blocks
from tetcap.model import MODEL, RTL

BENCHES = blocks.ROOT / "benches"


class BenchError(RuntimeError):
    """A testbench that did not compile, crashed or did not finish."""


def run_testbench(folder, top, sources, arguments=()):
    """Compile and run one Icarus testbench; returns its output."""
    folder = Path(folder)
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed for {top}: {result.stderr.strip()}")
    print(f"progress: running {top}", flush=True)
    result = subprocess.run(["vvp", "-n", str(output), *arguments], capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(text)
    if result.returncode != 0 or "FATAL" in text:
        raise BenchError(f"{top} failed: {text.strip()[-400:]}")
    return text


def read_counts(text, names):
    """Return {name: int} for lines 'name = N'; each must be present once or more."""
    counts = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{name} is missing: the testbench did not finish")
        counts[name] = int(found[-1])
    return counts


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    started = time.time()

    # Characterize the blocks at the typical corner
    _, parameter_file = blocks.write_parameters(folder)

    # Run the self-checking bench around the model
    text = run_testbench(folder, "logic_tb", RTL + [MODEL, BENCHES / "logic_tb.sv"], [f"+params={parameter_file}"])
    for line in text.splitlines():
        if "FAIL" in line:
            print(line)
    bench = read_counts(text, ["checks", "failures"])

    # Run the reset test
    reset = read_counts(run_testbench(folder, "reset_tb", RTL + [BENCHES / "reset_tb.sv"]),
                        ["reset_samples", "reset_unknowns"])

    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    print(f"reset_samples = {reset['reset_samples']}")
    print(f"progress: logic bench done in {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.SimulationError, BenchError, ValueError, KeyError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
