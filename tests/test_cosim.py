"""Runs tests/cosim_patterns.sp with ngspice (d_cosim, Icarus) in its own run folder.

A missing tool, a run that hangs or an output that does not parse is a failure, never a skip.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cosim_patterns.sp"
N_CHECKS = 25          # 17 pattern blocks, 2 latency edges, 6 wake instants


def test_cosim_patterns(tmp_path):
    for tool in ("ngspice", "iverilog"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    try:
        run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path,
                             env={**os.environ, "ROOT": str(ROOT)}, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice did not finish in 300 s (a missing .vvp makes d_cosim hang)")
    out = run.stdout + run.stderr
    assert (tmp_path / "sulpipe_cosim.vvp").is_file(), "the deck did not compile the wrapper:\n" + out
    checks = re.findall(r"^checks = (\d+)\s*$", out, re.M)
    failures = re.findall(r"^failures = (\d+)\s*$", out, re.M)
    assert len(checks) == 1 and len(failures) == 1, "deck output did not parse:\n" + out[-3000:]
    assert int(checks[0]) == N_CHECKS, out[-3000:]
    assert len(re.findall(r"^ok   ", out, re.M)) == N_CHECKS, out[-3000:]
    assert int(failures[0]) == 0, "\n".join(l for l in out.splitlines() if l.startswith("FAIL"))
