"""Tests of model/catch.py: synthetic staircases and excursions, and broken files."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import catch  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from wrdata import write_wrdata  # noqa: E402

VDD = 1.2
DARK = catch.dark_level(VDD)
PERIOD = catch.PERIOD
EDGE = 100e-12
CLOCK_DELAY = 0.3e-9
LATCH_DELAY = 0.5e-9
FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.e]+)$")


def rising_edges(end):
    return np.arange(catch.FIRST_RISE, end, PERIOD) + CLOCK_DELAY


def falling_edges(end):
    return rising_edges(end) + PERIOD / 2


def clock_line(end):
    points = [(0.0, 0.0)]
    for rise in rising_edges(end):
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return points


def logic(spans, tripped_high):
    """A decision that reads tripped over each (begin, end), and its dark state elsewhere."""
    rest, trip = (0.0, VDD) if tripped_high else (VDD, 0.0)
    points = [(0.0, rest)]
    for begin, end in spans:
        points += [(begin - EDGE / 2, rest), (begin + EDGE / 2, trip),
                   (end - EDGE / 2, trip), (end + EDGE / 2, rest)]
    return points


def sample(time, points):
    instants, values = zip(*points)
    return np.interp(time, instants, values)


def table_file(path, end, core, over, under, skip=()):
    """A run on a 1 ns grid with every breakpoint, as ngspice writes it."""
    lines = {"core": core, "clkg": clock_line(end), "over": logic(*over), "under": logic(*under)}
    grid = np.linspace(0.0, end, round(end / 1e-9) + 1)
    extra = np.concatenate([[instant for instant, _ in line] for line in lines.values()])
    time = np.unique(np.round(np.concatenate((grid, extra[(extra >= 0) & (extra <= end)])), 14))
    columns = {"time": time}
    columns.update({name: sample(time, line) for name, line in lines.items()})
    kept = {name: values for name, values in columns.items() if name not in skip}
    return write_wrdata(path, kept)


def figures(lines):
    return {FIGURE.match(line).group(1): float(FIGURE.match(line).group(2)) for line in lines}


# thresholds on a staircase

UNDER_TRIP = DARK + 40.5e-3
OVER_TRIP = DARK + 200.5e-3


def flop_trip(points, stop, threshold):
    """Sampled on the rising edge, as the detector does today."""
    for rise in rising_edges(stop):
        if sample(rise, points) >= threshold:
            return rise + LATCH_DELAY
    return None


def catcher_trip(points, stop, threshold):
    """Caught over the period between falling edges and latched on the second."""
    falls = falling_edges(stop)
    for begin, end in zip(falls[:-1], falls[1:]):
        inside = [value for instant, value in points if begin < instant <= end]
        if max(inside + [sample(begin, points), sample(end, points)]) >= threshold:
            return end + LATCH_DELAY
    return None


def stair_file(path, trip=flop_trip, under=UNDER_TRIP, over=OVER_TRIP, step=catch.STAIR_STEP,
               span=catch.STAIR_SPAN, skip=()):
    points, stop = catch.staircase(DARK, step, span)
    spans = {}
    for name, threshold in (("over", over), ("under", under)):
        instant = trip(points, stop, threshold)
        spans[name] = [(instant, stop + 1e-9)] if instant is not None else []
    return table_file(path, stop, points, (spans["over"], True), (spans["under"], False), skip)


def test_staircase_steps_between_falling_and_rising_edges():
    points, stop = catch.staircase(DARK)
    steps = np.array([instant for instant, _ in points[1::2]]) + EDGE / 2
    assert np.allclose((steps - catch.FIRST_RISE) % PERIOD, 0.75 * PERIOD)
    assert np.allclose(np.diff(steps), PERIOD)
    assert points[-1][1] - DARK == pytest.approx(catch.STAIR_SPAN)
    assert stop > steps[-1] + PERIOD


def slow_trip(points, stop, threshold):
    """Sampled on the rising edge by a comparator that needs a period more."""
    instant = flop_trip(points, stop, threshold)
    return instant + PERIOD if instant is not None else None


def slower_trip(points, stop, threshold):
    instant = flop_trip(points, stop, threshold)
    return instant + 2 * PERIOD if instant is not None else None


@pytest.mark.parametrize("trip, under_mv, over_mv", [
    (flop_trip, 33, 192), (catcher_trip, 33, 192), (slow_trip, 36, 195), (slower_trip, 39, 198)])
def test_thresholds_known_answer(tmp_path, trip, under_mv, over_mv):
    """Tripped at 42 and 201 mV: the flop and the catcher show it at one read, slow ones later."""
    table = catch.read_run(stair_file(tmp_path / "stair.txt", trip))
    found = catch.thresholds(table, VDD)
    assert found["under"] - DARK == pytest.approx(under_mv * 1e-3, abs=1e-9)
    assert found["over"] - DARK == pytest.approx(over_mv * 1e-3, abs=1e-9)
    assert found["under"] < UNDER_TRIP and found["over"] < OVER_TRIP


def test_thresholds_on_a_step(tmp_path):
    """A threshold just above a level is tripped by the next, just below it by that level."""
    table = catch.read_run(stair_file(tmp_path / "stair.txt", under=DARK + 42.001e-3,
                                      over=DARK + 101.999e-3))
    found = catch.thresholds(table, VDD)
    assert found["under"] - DARK == pytest.approx(36e-3, abs=1e-9)
    assert found["over"] - DARK == pytest.approx(93e-3, abs=1e-9)


@pytest.mark.parametrize("change, start, text", [
    ({"over": DARK + 0.4}, catch.SETTLE, "over never goes high"),
    ({"under": DARK - 0.01}, catch.SETTLE, "under is already low at the first read"),
    ({"under": DARK + 2e-3}, 50e-9, "under goes low within 3 levels of the first"),
])
def test_thresholds_failures(tmp_path, change, start, text):
    table = catch.read_run(stair_file(tmp_path / "stair.txt", **change))
    with pytest.raises(MeasureError, match=text):
        catch.thresholds(table, VDD, start)


def test_thresholds_staircase_must_rise(tmp_path):
    points, stop = catch.staircase(DARK)
    falling = [(instant, 2 * DARK - value) for instant, value in points]
    path = table_file(tmp_path / "stair.txt", stop, falling, ([], True), ([], False))
    with pytest.raises(MeasureError, match="does not rise"):
        catch.thresholds(catch.read_run(path), VDD)


def test_thresholds_clock_must_run(tmp_path):
    path = stair_file(tmp_path / "stair.txt")
    table = catch.read_run(path)
    table["clkg"] = np.where(table["time"] > 1e-6, 0.0, table["clkg"])
    with pytest.raises(MeasureError, match="clkg stops"):
        catch.thresholds(table, VDD)


# excursions

FOUND = {"over": DARK + 0.2, "under": DARK + 0.04}


def plan():
    return catch.excursions(FOUND, CLOCK_DELAY, CLOCK_DELAY)


def catcher_span(excursion):
    """Latched on the first falling edge after the excursion ends, cleared on the next."""
    end = excursion.start + 2 * EDGE + excursion.duration
    falls = falling_edges(end + 2 * PERIOD)
    latch = falls[falls > end][0]
    return latch + LATCH_DELAY, latch + PERIOD + LATCH_DELAY


def excursion_file(path, planned, stop, over_spans, under_spans, skip=()):
    core = catch.excursion_points(DARK, planned)
    return table_file(path, stop, core, (over_spans, True), (under_spans, False), skip)


def test_excursions_placed_between_edges():
    planned, stop = plan()
    rises = rising_edges(stop)
    edges = np.sort(np.concatenate((rises, rises + PERIOD / 2)))
    assert len(planned) == 2 * (2 * len(catch.DURATIONS) + 2)
    for excursion in planned:
        centre = excursion.start + EDGE + excursion.duration / 2
        nearest = np.min(np.abs(edges - centre))
        if excursion.placement.startswith("after"):
            assert nearest == pytest.approx(PERIOD / 4)
        else:
            assert nearest == pytest.approx(0, abs=1e-15)
        assert excursion.top == pytest.approx(FOUND[excursion.decision] + catch.OVERDRIVE)
    ends = [e.start + 2 * EDGE + e.duration for e in planned]
    assert all(later.start - end >= 2 * PERIOD for end, later in zip(ends, planned[1:]))
    after = [e.placement for e in planned if e.placement.startswith("after")]
    assert after[::2] == ["after_rise"] * (len(after) // 2)
    assert after[1::2] == ["after_fall"] * (len(after) // 2)


def test_catch_known_answer(tmp_path):
    """One over excursion missed, one under caught a sample late, one false under trip."""
    planned, stop = plan()
    missed = next(index for index, e in enumerate(planned)
                  if e.decision == "over" and e.duration == 1.0e-9 and e.placement == "after_fall")
    late = next(index for index, e in enumerate(planned)
                if e.decision == "under" and e.duration == 0.7e-9 and e.placement == "after_rise")
    over_spans, under_spans = [], []
    for index, excursion in enumerate(planned):
        begin, end = catcher_span(excursion)
        if index == late:
            begin, end = begin + 2 * PERIOD, end + 2 * PERIOD
        if excursion.decision == "over":
            # an over excursion trips under too, which is no false catch
            under_spans.append((begin, end))
            if index != missed:
                over_spans.append((begin, end))
        else:
            under_spans.append((begin, end))
    # a false trip in the quiet read at the end of the first under slot
    first_under = next(e for e in planned if e.decision == "under")
    slot = catch.FIRST_SLOT + catch.SLOT_PERIODS * PERIOD * planned.index(first_under)
    under_spans.append((slot + 2 * PERIOD + 5e-9, slot + 3 * PERIOD + 5e-9))
    under_spans.sort()

    path = excursion_file(tmp_path / "excursions.txt", planned, stop, over_spans, under_spans)
    judgement = catch.judge(catch.read_run(path), VDD, planned, FOUND)
    assert [index for index, catch_ in enumerate(judgement.caught) if not catch_] == [missed, late]
    # the late catch is read in a quiet sample, so it is a false trip too
    assert judgement.false == {"over": 0, "under": 2}
    assert figures(catch.figures(DARK, FOUND, planned, judgement)) == pytest.approx({
        "catch_ns": 1.5, "over_catch_ns": 1.5, "under_catch_ns": 1.0, "catch_missed": 2,
        "catch_false": 2, "v_over_mv": 200, "v_under_mv": 40})


def test_catch_nothing_caught(tmp_path):
    planned, stop = plan()
    path = excursion_file(tmp_path / "excursions.txt", planned, stop, [], [])
    judgement = catch.judge(catch.read_run(path), VDD, planned, FOUND)
    found = figures(catch.figures(DARK, FOUND, planned, judgement))
    assert found["catch_ns"] == catch.MISSED_NS and found["catch_missed"] == len(planned)
    assert found["catch_false"] == 0


def test_catch_edge_centred_miss_fails_the_limit(tmp_path):
    """Every excursion between the edges caught, the one on a falling edge missed."""
    planned, stop = plan()
    spans = {"over": [], "under": []}
    for excursion in planned:
        if not (excursion.decision == "over" and excursion.placement == "on_fall"):
            spans[excursion.decision].append(catcher_span(excursion))
    path = excursion_file(tmp_path / "excursions.txt", planned, stop, spans["over"], spans["under"])
    judgement = catch.judge(catch.read_run(path), VDD, planned, FOUND)
    found = figures(catch.figures(DARK, FOUND, planned, judgement))
    assert found["catch_ns"] == catch.MISSED_NS and found["over_catch_ns"] == catch.MISSED_NS
    assert found["under_catch_ns"] == pytest.approx(0.5)


@pytest.mark.parametrize("durations, caught, expected", [
    ([2.0e-9, 1.0e-9, 0.5e-9], [True, False, True], 2.0),
    ([0.5e-9, 1.0e-9, 2.0e-9], [True, False, True], 2.0),
    ([2.0e-9, 1.0e-9, 0.5e-9], [True, True, False], 1.0),
    ([0.5e-9, 1.0e-9, 2.0e-9], [False, True, True], 1.0),
    ([1.0e-9, 2.0e-9, 2.0e-9, 0.5e-9], [True, True, True, True], 0.5),
    ([1.0e-9, 2.0e-9, 2.0e-9, 0.5e-9], [True, True, False, True], catch.MISSED_NS),
])
def test_shortest_caught(durations, caught, expected):
    assert catch.shortest(durations, caught) == pytest.approx(expected)


def test_excursion_too_near_the_end(tmp_path):
    planned, stop = plan()
    path = excursion_file(tmp_path / "excursions.txt", planned, stop - PERIOD, [], [])
    with pytest.raises(MeasureError, match="reads in the two periods after"):
        catch.judge(catch.read_run(path), VDD, planned, FOUND)


# broken files

def test_missing_column(tmp_path):
    planned, stop = plan()
    path = excursion_file(tmp_path / "excursions.txt", planned, stop, [], [], skip=("under",))
    with pytest.raises(MeasureError, match="no column 'under'"):
        catch.read_run(path)


def test_garbled_row(tmp_path):
    path = stair_file(tmp_path / "stair.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="truncated or garbled row"):
        catch.read_run(path)


def test_bench_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert catch.main([]) == 2
    assert "run it through signoff" in capsys.readouterr().err


def test_help_names_the_missed_figure(capsys):
    with pytest.raises(SystemExit):
        catch.main(["--help"])
    assert "reads 1000" in " ".join(capsys.readouterr().out.split())


def test_hold_check_excursions():
    planned, _ = catch.excursions(FOUND, durations=(6e-9,), overdrive=0.3)
    assert len(planned) == 2 * 4
    assert {e.duration for e in planned} == {6e-9}
    for excursion in planned:
        assert excursion.top == pytest.approx(FOUND[excursion.decision] + 0.3)


def test_required_catch(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    for caught, code in ((6.0, 0), (catch.MISSED_NS, 1)):
        monkeypatch.setattr(catch, "run_bench",
                            lambda *args, caught=caught: [f"catch_ns = {caught:g}"])
        assert catch.main(["--durations", "6", "--require-ns", "6"]) == code
    assert "over the 6 ns required" in capsys.readouterr().err


def test_required_catch_message_comes_last(tmp_path):
    """The hold check's verdict is the last line of the bench's output, so signoff's
    one-line summary carries it whatever Python's stdout buffering is."""
    driver = ("import sys; from model import catch; "
              "catch.run_bench = lambda *args: ['v_over_mv = 192', 'catch_ns = 1000', "
              "'v_under_mv = 30']; sys.exit(catch.main(['--durations', '6', '--require-ns', '6']))")
    env = {key: value for key, value in os.environ.items() if key != "PYTHONUNBUFFERED"}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h.spice", SIGNOFF_NETLIST="n.spice",
               SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, "-c", driver], cwd=ROOT, env=env, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=False,
                          timeout=120)
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1].endswith("catch_ns 1000 is over the 6 ns required")
