"""The detect_catch bench: whether the detector alone catches short excursions of out."""

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.bench import BenchError, ngspice, spiceinit  # noqa: E402
from model.measure import MeasureError, read_table  # noqa: E402
from model.ranging import READ_FRACTION, crossings  # noqa: E402

# the fixtures' clock, first rising edge at 10 ns
PERIOD = 20e-9
FIRST_RISE = 10e-9

# out's dark level: the core rests 30 mV above ref at 1.08 V and 12 mV at 1.32 V
DARK_OFFSET = 21e-3
DARK_SLOPE = 75e-3
NOMINAL_VDD = 1.2

# decisions are read from here on, after the flops' first edges
SETTLE = 100e-9

# staircase
STAIR_STEP = 3e-3
STAIR_SPAN = 0.3
FIRST_STEP = 105e-9
HOLD_TOLERANCE = 1e-6
# reads by which a decision may show a level late
LATE_READS = 2

# excursions
OVERDRIVE = 20e-3
EDGE = 100e-12
DURATIONS = (2.0e-9, 1.5e-9, 1.0e-9, 0.7e-9, 0.5e-9)
SLOT_PERIODS = 3
FIRST_SLOT = 110e-9

# a decision missed at 2 ns has no shortest caught duration; this stands in
# for it, far over the rows' 2 ns limit
MISSED_NS = 1000.0

# step cap, from both decks run at 5 ps and at 200 ps on the drawn detector
#   corner   cap     v_over_mv  v_under_mv  catch_ns  missed  false  CPU
#   tt       5 ps    195        33          1000      24      0      20.2 min
#   tt       200 ps  195        33          1000      24      0      1.3 min
#   ss_cold  5 ps    210        30          1000      24      0      20.4 min
#   ss_cold  200 ps  210        30          1000      24      0      1.3 min
# A 500 ps cap gave the same figures, but with 20 ns excursions in place of
# these it caught one that ends at a rising edge, which 5, 100 and 200 ps miss
STEP = 200e-12

DECISIONS = ("over", "under")
TRIPPED = {"over": "high", "under": "low"}

DECK = """\
* {title}
.include {header}
.include {netlist}
* KLU solves these transients several times faster than the default solver
.option klu
.param supplyac=0

* the detector on its own supply, with the threshold current drawn from it
vdetect vdd 0 {{vdd}}
ithreshold vdd iref_th 10u
vref ref 0 {{vdd/6}}

* out from the core's output resistance, loaded by the next stage
vcore core 0 {source}
rcore core out 770
cload out 0 100f

* the fixtures' clock
vclk clkdrive 0 pulse(0 {{vdd}} 9.95n 100p 100p 9.9n 20n)
rclk clkdrive clk 100
vpd pd 0 0

xdut vdd 0 out ref iref_th clk pd over under clkg tia_detect

.control
save v(core) v(clkg) v(over) v(under)
tran {step:.6g} {stop:.9g}
if $sim_status gt 0
  echo "detect_error: the transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
let core = v(core)
let clkg = v(clkg)
let over = v(over)
let under = v(under)
wrdata {result} core clkg over under
.endc
.end
"""


class Excursion(NamedTuple):
    decision: str     # the one it must trip
    placement: str
    duration: float   # at the top, s
    start: float      # leaves the dark level, s
    top: float        # V


def dark_level(vdd):
    return vdd / 6 + DARK_OFFSET + (NOMINAL_VDD - vdd) * DARK_SLOPE


def pwl(points):
    rows = [f"+ {instant:.12g} {value:.9g}" for instant, value in points]
    return "pwl(\n" + "\n".join(rows) + " )"


def deck_text(title, header, netlist, points, stop, result, step):
    return DECK.format(title=title, header=header, netlist=netlist, source=pwl(points),
                       step=step, stop=stop, result=result)


# thresholds on a staircase

def staircase(dark, step=STAIR_STEP, span=STAIR_SPAN):
    """Breakpoints of a staircase one step a clock period, and its stop time.

    Each step falls midway between a falling and the next rising edge, so a
    level is held across one rising and one falling edge.
    """
    count = round(span / step)
    points = [(0.0, dark)]
    for index in range(1, count + 1):
        instant = FIRST_STEP + (index - 1) * PERIOD
        points += [(instant - EDGE / 2, dark + (index - 1) * step),
                   (instant + EDGE / 2, dark + index * step)]
    return points, FIRST_STEP + count * PERIOD + 8e-9


def holds(time, level, least):
    """(begin, end, level) of every stretch where level holds still for at least `least` s.

    A stretch that runs to the end of the run has not ended, and is left out.
    """
    still = np.abs(np.diff(level)) <= HOLD_TOLERANCE
    found = []
    index = 0
    while index < still.size:
        if not still[index]:
            index += 1
            continue
        first = index
        while index < still.size and still[index]:
            index += 1
        begin, end = time[first], time[index]
        if index < still.size and end - begin >= least:
            found.append((float(begin), float(end), float(level[first])))
    return found


def controller_reads(time, clkg, half, start, what):
    """Rising edges of clkg after start, and where each decision is read.

    The controller samples on the rising edge. A decision is read at
    READ_FRACTION of the period after an edge, just before the next, where
    the controller takes it; read i belongs to the sample at edge i + 1.
    """
    edges = crossings(time, clkg, half, "rise")
    edges = edges[edges > start]
    if edges.size < 3:
        raise MeasureError(f"{what}: {edges.size} rising clkg edges after {start:g} s,"
                           " at least 3 needed")
    gaps = np.diff(edges)
    period = float(np.median(gaps))
    if gaps.max() > 1.5 * period:
        raise MeasureError(f"{what}: clkg stops, {gaps.max():g} s between rising edges")
    if time[-1] - edges[-1] > 1.5 * period:
        raise MeasureError(f"{what}: clkg stops at {edges[-1]:g} s, before the run ends")
    return edges, edges[:-1] + READ_FRACTION * gaps, period


def tripped(time, values, reads, half, decision):
    high = np.interp(reads, time, values) > half
    return high if decision == "over" else ~high


def thresholds(table, vdd, start=SETTLE, what="staircase"):
    """Each decision's threshold as a staircase level surely below it.

    Each read is charged to the latest level held through a whole clock
    period that had ended before it, the first read that can show that
    level. Near its threshold the comparator is slow. On a staircase of 1 mV
    each 40 ns the drawn detector's over trips 197 mV above dark at tt and
    212 mV at ss_cold, while here its last untripped read is charged with
    201 and 216 mV. So a level counts as untripped only when its own read
    and the two after it are, two levels before the one charged with the
    last untripped read.
    """
    half = 0.5 * vdd
    time = table["time"]
    _, reads, period = controller_reads(time, table["clkg"], half, start, what)
    found = holds(time, table["core"], 0.9 * period)
    if len(found) < 3:
        raise MeasureError(f"{what}: {len(found)} levels held a clock period, at least 3 needed")
    ends = np.array([end for _, end, _ in found])
    levels = np.array([level for _, _, level in found])
    if np.any(np.diff(levels) <= 0):
        raise MeasureError(f"{what}: the staircase does not rise at every step")
    latest = np.searchsorted(ends, reads, side="right") - 1
    reads, latest = reads[latest >= 0], latest[latest >= 0]
    if reads.size < 2:
        raise MeasureError(f"{what}: {reads.size} reads after a whole level, at least 2 needed")

    found_levels = {}
    for decision in DECISIONS:
        state = tripped(time, table[decision], reads, half, decision)
        if state[0]:
            raise MeasureError(f"{what}: {decision} is already {TRIPPED[decision]} at the first"
                               f" read ({reads[0]:g} s, {levels[latest[0]]:.4g} V)")
        if not np.any(state):
            raise MeasureError(f"{what}: {decision} never goes {TRIPPED[decision]} up to"
                               f" {levels[latest[-1]]:.4g} V")
        first = int(np.argmax(state))
        if latest[first - 1] < LATE_READS:
            raise MeasureError(f"{what}: {decision} goes {TRIPPED[decision]} within"
                               f" {LATE_READS + 1} levels of the first ({reads[first]:g} s)")
        found_levels[decision] = float(levels[latest[first - 1] - LATE_READS])
    return found_levels


# excursions between the edges

def excursions(found, rise_delay=0.0, fall_delay=0.0, durations=DURATIONS, overdrive=OVERDRIVE):
    """The excursions, one a slot of SLOT_PERIODS clock periods from a rising edge.

    Each decision gets every duration midway after a rising edge and midway
    after a falling edge, in turn, then 2 ns centred on a falling edge (the
    read edge of a detector that catches events over the period) and on a
    rising edge (the sampling edge of one that reads an instant). The delays
    move the nominal edges to where clkg crosses half the supply.
    """
    planned = []
    slot = FIRST_SLOT
    for decision in DECISIONS:
        top = found[decision] + overdrive
        cases = [(placement, duration) for duration in durations
                 for placement in ("after_rise", "after_fall")]
        cases += [("on_fall", max(durations)), ("on_rise", max(durations))]
        for placement, duration in cases:
            rise = slot + rise_delay
            fall = slot + PERIOD / 2 + fall_delay
            centre = {"after_rise": (rise + fall) / 2,
                      "after_fall": (fall + rise + PERIOD) / 2,
                      "on_fall": fall,
                      "on_rise": rise + PERIOD}[placement]
            planned.append(Excursion(decision, placement, duration,
                                     centre - duration / 2 - EDGE, top))
            slot += SLOT_PERIODS * PERIOD
    return planned, slot + 2e-9


def excursion_points(dark, planned):
    points = [(0.0, dark)]
    for excursion in planned:
        start, top = excursion.start, excursion.top
        points += [(start, dark), (start + EDGE, top), (start + EDGE + excursion.duration, top),
                   (start + 2 * EDGE + excursion.duration, dark)]
    return points


class Judgement(NamedTuple):
    caught: list      # of each excursion
    false: dict       # trips read by each decision with no excursion over its threshold


def judge(table, vdd, planned, found, start=SETTLE, what="excursions"):
    """Which excursions each decision caught, and its trips in quiet samples.

    An excursion is caught if its decision reads tripped at a read in the two
    clock periods after it leaves the dark level, the controller's two
    samples after it starts. A detector that catches events between falling
    edges shows it at the second when a rising edge comes between its start
    and the falling edge that latches it, as for one midway after a falling
    edge, and at the first otherwise. Every other read is quiet for a
    decision unless an excursion over its threshold started within two
    periods before it, and must not read tripped.
    """
    half = 0.5 * vdd
    time = table["time"]
    _, reads, period = controller_reads(time, table["clkg"], half, start, what)
    state = {decision: tripped(time, table[decision], reads, half, decision)
             for decision in DECISIONS}
    quiet = {decision: np.ones(reads.size, dtype=bool) for decision in DECISIONS}
    caught = []
    for excursion in planned:
        window = (reads > excursion.start) & (reads <= excursion.start + 2 * period)
        if np.count_nonzero(window) != 2:
            raise MeasureError(f"{what}: {np.count_nonzero(window)} reads in the two periods after"
                               f" the excursion at {excursion.start:g} s, not 2")
        caught.append(bool(np.any(state[excursion.decision][window])))
        for decision in DECISIONS:
            if excursion.top > found[decision]:
                quiet[decision] &= ~window
    false = {decision: int(np.count_nonzero(state[decision] & quiet[decision]))
             for decision in DECISIONS}
    return Judgement(caught, false)


def shortest(durations, caught):
    """The shortest duration such that every excursion as long or longer was caught, in ns."""
    durations = np.asarray(durations, dtype=float)
    caught = np.asarray(caught, dtype=bool)
    if durations.size == 0:
        raise MeasureError("no excursions to judge")
    if caught.all():
        return float(durations.min() * 1e9)
    longest_missed = durations[~caught].max()
    longer = durations[durations > longest_missed]
    return float(longer.min() * 1e9) if longer.size else MISSED_NS


def figures(dark, found, planned, judgement):
    pairs = []
    every = shortest([excursion.duration for excursion in planned], judgement.caught)
    pairs.append(("catch_ns", every))
    for decision in DECISIONS:
        mine = [(excursion.duration, catch) for excursion, catch in zip(planned, judgement.caught)
                if excursion.decision == decision]
        pairs.append((f"{decision}_catch_ns", shortest(*zip(*mine))))
    pairs += [("catch_missed", judgement.caught.count(False)),
              ("catch_false", sum(judgement.false.values())),
              ("v_over_mv", (found["over"] - dark) * 1e3),
              ("v_under_mv", (found["under"] - dark) * 1e3)]
    return [f"{name} = {value:.6g}" for name, value in pairs]


def edge_delays(table, vdd, start=SETTLE):
    """clkg's rising and falling edges after the nominal clock's, s."""
    half = 0.5 * vdd
    time = table["time"]
    delays = []
    for sense, first in (("rise", FIRST_RISE), ("fall", FIRST_RISE + PERIOD / 2)):
        edges = crossings(time, table["clkg"], half, sense)
        edges = edges[edges > start]
        if edges.size == 0:
            raise MeasureError(f"clkg has no {sense} after {start:g} s")
        nominal = first + np.round((edges - first) / PERIOD) * PERIOD
        delays.append(float(np.median(edges - nominal)))
    return delays


def excursion_table(planned, caught):
    rows = ["decision placement duration_ns start_ns top_v caught"]
    rows += [f"{e.decision} {e.placement} {e.duration * 1e9:.3g} {e.start * 1e9:.6g} {e.top:.6g}"
             f" {int(catch)}" for e, catch in zip(planned, caught)]
    return "\n".join(rows) + "\n"


COLUMNS = ["time", "core", "clkg", "over", "under"]


def read_run(path):
    return read_table(path, COLUMNS)


def run_bench(run, header, netlist, vdd, step, durations=DURATIONS, overdrive=OVERDRIVE):
    # wrdata at full precision, since a step after a clock edge can be shorter
    # than its default digits resolve at 1 us; no progress lines in the logs
    (run / ".spiceinit").write_text(spiceinit(header) + "set numdgt=15\nset norefvalue\n")
    dark = dark_level(vdd)

    # thresholds on the staircase
    points, stop = staircase(dark)
    deck = run / "catch_stair.sp"
    deck.write_text(deck_text("detect_catch: thresholds on a staircase of out", header, netlist,
                              points, stop, "stair.txt", step))
    stair = read_run(ngspice(run, deck, "catch_stair", "stair.txt"))
    found = thresholds(stair, vdd, what="stair.txt")

    # excursions between and on the edges
    planned, stop = excursions(found, *edge_delays(stair, vdd), durations=durations,
                               overdrive=overdrive)
    deck = run / "catch_excursions.sp"
    deck.write_text(deck_text("detect_catch: short excursions of out", header, netlist,
                              excursion_points(dark, planned), stop, "excursions.txt", step))
    table = read_run(ngspice(run, deck, "catch_excursions", "excursions.txt"))
    judgement = judge(table, vdd, planned, found, what="excursions.txt")
    (run / "catch.txt").write_text(excursion_table(planned, judgement.caught))
    return figures(dark, found, planned, judgement)


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m model.catch", description=__doc__ + (
            " Run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and"
            " SIGNOFF_VDD. catch_ns is the shortest excursion such that every one as long or"
            f" longer was caught; with a 2 ns excursion missed it reads {MISSED_NS:g}, which fails"
            " the rows' 2 ns limit."))
    top.add_argument("--step", type=float, default=STEP, help="transient step cap, s")
    top.add_argument("--durations", type=float, nargs="+", default=[d * 1e9 for d in DURATIONS],
                     help="excursion lengths, ns")
    top.add_argument("--overdrive", type=float, default=OVERDRIVE * 1e3,
                     help="excursion height over each threshold, mV")
    top.add_argument("--require-ns", type=float,
                     help="exit 1 unless catch_ns is at most this")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"detect_catch: {missing} is not set (run it through signoff)", file=sys.stderr)
        return 2
    try:
        durations = tuple(sorted((d * 1e-9 for d in args.durations), reverse=True))
        lines = run_bench(run, header, netlist, vdd, args.step, durations, args.overdrive * 1e-3)
    except (BenchError, MeasureError) as error:
        print(f"detect_catch: {error}", file=sys.stderr)
        return 1
    # flushed before any verdict on stderr, so that the verdict is the last line
    # of the output whatever the buffering, and signoff's summary of a failed
    # command, its last line, carries it
    print("\n".join(lines), flush=True)
    if args.require_ns is not None:
        caught = float(dict(line.split(" = ") for line in lines)["catch_ns"])
        if caught > args.require_ns:
            print(f"detect_catch: catch_ns {caught:g} is over the {args.require_ns:g} ns"
                  " required", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
