"""The committed PRBS-7 light of auto_data is what its generator writes."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import prbs  # noqa: E402


def test_committed_light_is_current(tmp_path):
    fresh = tmp_path / "prbs7_light.sp"
    subprocess.run([sys.executable, str(ROOT / "benches" / "prbs.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "benches" / "include" / "prbs7_light.sp").read_text()


def test_prbs7_period_and_runs():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    runs, length = [], 1
    for previous, bit in zip(bits, bits[1:127]):
        if bit == previous:
            length += 1
        else:
            runs.append(length)
            length = 1
    assert max(runs) <= 7
