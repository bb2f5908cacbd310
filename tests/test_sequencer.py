"""Directed sequencer tests in Icarus."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sequencer_directed(tmp_path):
    image = tmp_path / "vco_seq_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "vco_seq_tb",
         str(ROOT / "tests" / "vco_seq_tb.sv"), str(ROOT / "rtl" / "vco_seq.sv")],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    print(result.stdout)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, "no summary line from the testbench"
    assert int(summary.group(2)) == 0
    assert int(summary.group(1)) == 21
