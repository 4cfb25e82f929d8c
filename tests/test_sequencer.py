"""Sequencer testbench in Icarus"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "rtl" / "selftest_tb.vvp"


def test_sequencer_bench_passes():
    print(f"sequencer: running {BENCH.relative_to(ROOT)}")
    assert BENCH.is_file(), "build the testbench first (make build/rtl/selftest_tb.vvp)"
    done = subprocess.run(["vvp", "-n", str(BENCH)], capture_output=True, text=True, cwd=ROOT, timeout=300)
    print(done.stdout[-3000:])
    summary = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", done.stdout)
    assert summary, "the testbench printed no summary line"
    passed, failed = map(int, summary[-1])
    assert done.returncode == 0
    assert passed > 0 and failed == 0
