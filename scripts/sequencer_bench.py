#!/usr/bin/env python3
"""Sequencer bench and reset test in Icarus."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "vco_seq.sv"
MODEL = ROOT / "benches" / "vco_macro_model.sv"
BENCH = ROOT / "benches" / "vco_seq_bench.sv"
RESET = ROOT / "benches" / "vco_seq_reset.sv"

# The second set lets settle, not the amplitude count, hold READY back
PARAMETER_SETS = {
    "product": {},
    "short": {"N_BIAS": 5, "N_SETTLE": 6, "N_READY": 1},
}

BENCH_SUMMARY = re.compile(
    r"^summary: (\d+) cases, (\d+) failed, (\d+) failed checks, (\d+) unknown outputs$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^reset summary: (\d+) unknown outputs, (\d+) outputs high in reset$", re.MULTILINE)


class BenchError(Exception):
    pass


def simulate(folder, name, top, sources, parameters=None):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    for key, value in (parameters or {}).items():
        command += ["-P", f"{top}.{key}={value}"]
    command += [str(source) for source in sources]

    print(f"compiling {name}", flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}")

    print(f"running {name}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        print(f"  {line}", flush=True)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {name} with exit code {result.returncode}:\n{result.stderr}")
    return result.stdout


def main():
    folder_name = os.environ.get("SIGNOFF_DIR")
    folder = (Path(folder_name) if folder_name else Path(tempfile.mkdtemp(prefix="sequencer_"))).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failures = 0
    unknown = 0
    try:
        # Run the self-checking bench with each parameter set
        for name, parameters in PARAMETER_SETS.items():
            output = simulate(folder, f"bench_{name}", "vco_seq_bench", [MODEL, BENCH, SEQUENCER], parameters)
            summaries = BENCH_SUMMARY.findall(output)
            if len(summaries) != 1:
                raise BenchError(f"bench_{name} printed {len(summaries)} summary lines instead of one")
            failures += int(summaries[0][2])
            unknown += int(summaries[0][3])

        # Run the reset test
        output = simulate(folder, "reset", "vco_seq_reset", [RESET, SEQUENCER])
        summaries = RESET_SUMMARY.findall(output)
        if len(summaries) != 1:
            raise BenchError(f"the reset test printed {len(summaries)} summary lines instead of one")
        unknown += int(summaries[0][0])
        failures += int(summaries[0][1])
    except (BenchError, OSError) as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
