"""Reruns the typical detect_ramp_hi deck at a 10 ps step beside its 0.5 ns cap, and compares.

The ramp is the shortest of the decks that cap their step at 0.5 ns, and its
figures are the detector's decisions, whose timing sets auto_down_ns. The
auto decks themselves at 10 ps would take many hours.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.bench import spiceinit  # noqa: E402

CAPPED = ROOT / "build" / "signoff" / "hogback_tia.sim.detect_ramp_hi" / "spec" / "detect_ramp_hi" / "tt"
FINE = ROOT / "build" / "step_check"
TRAN = re.compile(r"^tran 0\.5n 1\.3u$", re.MULTILINE)
POST = ["python3", "model/ranging.py", "ramp", "--vdd", "1.2", "--decision", "under", "over",
        "--start", "100e-9"]


def figures(path):
    result = subprocess.run(POST[:3] + [str(path)] + POST[3:], cwd=ROOT, capture_output=True,
                            text=True)
    if result.returncode:
        sys.exit(f"step_check: {result.stderr.strip()}")
    return dict(line.replace(" ", "").split("=") for line in result.stdout.splitlines())


def main():
    if not (CAPPED / "ramp.txt").is_file():
        sys.exit(f"step_check: no typical detect_ramp_hi run in {CAPPED}; run signoff sim first")
    shutil.rmtree(FINE, ignore_errors=True)
    shutil.copytree(CAPPED, FINE)
    text, count = TRAN.subn("tran 10p 1.3u", (CAPPED / "run.sp").read_text())
    if count != 1:
        sys.exit("step_check: the deck's tran line is not 'tran 0.5n 1.3u'")
    (FINE / "run.sp").write_text(text)
    (FINE / "ramp.txt").unlink()
    (FINE / ".spiceinit").write_text(spiceinit(FINE / "run.sp"))
    with open(FINE / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=FINE, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status or not (FINE / "ramp.txt").is_file():
        sys.exit(f"step_check: the 10 ps run failed; see {FINE / 'run.log'}")
    capped, fine = figures(CAPPED / "ramp.txt"), figures(FINE / "ramp.txt")
    for name in capped:
        print(f"{name}: 0.5 ns cap {capped[name]}, 10 ps {fine[name]}")


if __name__ == "__main__":
    main()
