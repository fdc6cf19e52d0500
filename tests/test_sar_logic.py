import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_sar_logic_converts_with_an_ideal_comparator(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    binary = tmp_path / "sar_logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", binary, ROOT / "tests/cases/sar_logic_tb.sv", ROOT / "rtl/sar_logic.sv"],
                   check=True)
    done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, timeout=120, check=True)
    failures = re.search(r"^failures = (\d+)$", done.stdout, re.M)
    unknowns = re.search(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    assert failures and unknowns, done.stdout
    assert int(failures[1]) == 0, done.stdout
    assert int(unknowns[1]) == 0, done.stdout
