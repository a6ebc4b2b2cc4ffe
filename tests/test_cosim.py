"""trim_sar in d_cosim on a row of recorded event times (tests/cases/cosim_smoke.sp)."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_cosim_search_ends_at_code_12():
    deck = ROOT / "tests" / "cases" / "cosim_smoke.sp"
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "time reversal" not in result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert figures["code"] == "12"
    assert figures["done"] == "1"
    assert figures["events_missed"] == "0"
