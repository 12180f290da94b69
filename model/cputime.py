"""Each bench's simulation time in a signoff run folder, summed over its runs."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# each step of a run writes its command line, then its log when it ends
STEPS = ("run", "command", "post")


class TimeError(Exception):
    """A run folder whose times cannot be read."""


def step_seconds(folder, step):
    started = folder / f"{step}.log.cmd"
    ended = folder / f"{step}.log"
    if not started.exists():
        return 0.0
    if not ended.exists():
        raise TimeError(f"{folder}: {started.name} has no {ended.name}; the step never ended")
    return max(0.0, ended.stat().st_mtime - started.stat().st_mtime)


def bench_runs(root):
    """(bench, where, seconds) of every bench run under root's spec folders.

    A spec folder holds BENCH/CORNER/; a fault's copy holds its own under
    faults/FAULT/run/spec, charged to the same bench. A fault's own build
    and command are charged to the fault.
    """
    specs = [root / "spec"] + sorted(root.glob("faults/*/run/spec"))
    found = []
    for spec in specs:
        if not spec.is_dir():
            continue
        fault = spec.parent.parent.name if spec.parent.name == "run" else ""
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
                seconds = sum(step_seconds(corner, step) for step in STEPS)
                where = f"{fault}:{corner.name}" if fault else corner.name
                found.append((bench.name, where, seconds))
    for fault in sorted(path for path in root.glob("faults/*") if path.is_dir()):
        seconds = sum(step_seconds(fault, step) for step in ("build", "command"))
        if seconds:
            found.append((f"fault {fault.name}", "build and command", seconds))
    if not found:
        raise TimeError(f"{root}: no bench runs under spec/ or faults/*/run/spec/")
    return found


def table(runs):
    minutes = defaultdict(float)
    counts = defaultdict(int)
    for bench, _, seconds in runs:
        minutes[bench] += seconds / 60
        counts[bench] += 1
    order = sorted(minutes, key=lambda bench: (-minutes[bench], bench))
    width = max(len(bench) for bench in order)
    lines = [f"{'bench':<{width}}  runs  minutes"]
    lines += [f"{bench:<{width}}  {counts[bench]:4d}  {minutes[bench]:7.1f}" for bench in order]
    lines.append(f"{'total':<{width}}  {sum(counts.values()):4d}  {sum(minutes.values()):7.1f}")
    return "\n".join(lines)


def parser():
    top = argparse.ArgumentParser(
        prog="python3 model/cputime.py", description=__doc__ + (
            " Every ngspice run is single-threaded, so a run's time from its command line"
            " to its log's last write is its CPU time when the run had a core of its own."))
    top.add_argument("run", type=Path, help="a signoff run folder, e.g. build/signoff/hogback_tia")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        print(table(bench_runs(args.run)))
    except TimeError as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
