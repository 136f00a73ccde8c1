"""The logic's own Icarus bench (tests/rtl/ctrl_tb.sv): search results, an undecided comparator
at the sampling edge, normal mode with a static clock and either reset level, the reset test, and
read mode; and the planted faults of the logic (tests/faults/registered_trim.patch,
tests/faults/read_sar.patch) applied to a copy, which the bench must catch."""
import os
import re
import subprocess

import pytest

from project import patched_copy

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def run_ctrl_tb(root=ROOT, out="build/rtl/ctrl_tb.vvp"):
    """Compile and run the bench in root; returns (passed, failed, log). A missing tool, a failed
    compile or a missing closing line raises."""
    os.makedirs(os.path.join(root, os.path.dirname(out)), exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", out, "rtl/alnorm_ctrl.sv",
                    "tests/rtl/ctrl_tb.sv"], cwd=root, check=True, capture_output=True, text=True)
    res = subprocess.run(["vvp", "-n", out], cwd=root, capture_output=True, text=True, timeout=120)
    m = re.search(r"^ctrl_tb: (\d+) passed, (\d+) failed$", res.stdout, re.M)
    if not m:
        raise RuntimeError("ctrl_tb printed no closing line:\n" + res.stdout + res.stderr)
    return int(m.group(1)), int(m.group(2)), res.stdout


def test_ctrl_tb_passes():
    passed, failed, log = run_ctrl_tb()
    assert failed == 0, log
    assert passed >= 10


@pytest.mark.parametrize("patch, miss", [
    ("registered_trim.patch", "normal mode, rst_n low, clock static"),
    ("read_sar.patch", "read mode, rst_n low, clock static"),
])
def test_planted_fault_is_caught(tmp_path, patch, miss):
    root = patched_copy(tmp_path / "copy", patch, ("rtl", "tests"))
    passed, failed, log = run_ctrl_tb(str(root))
    assert failed > 0 and passed > 0, log
    assert f"FAIL {miss}" in log, log
