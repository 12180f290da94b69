"""Tests of model/ranging.py: synthetic waveforms with known answers, and broken ones."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ranging  # noqa: E402
from wrdata import write_wrdata  # noqa: E402

FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+]?[0-9.]")
VDD = 1.2
EDGE = 100e-12
PERIOD = 20e-9


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        if FIGURE.match(line):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return figures


def run(capsys, *args):
    """The tool in this process, which keeps the tests fast."""
    try:
        code = ranging.main([str(arg) for arg in args])
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err, parse(out)


def run_cli(*args):
    result = subprocess.run([sys.executable, "model/ranging.py", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True)
    return result, parse(result.stdout)


def assert_fails(result, text):
    code, out, err, figures = result
    assert code != 0
    assert out == "" and figures == {}
    assert err.startswith("ranging_error: ") and err.count("\n") == 1
    assert text in err, err


def logic(changes, start):
    """Breakpoints of a logic line that crosses half the supply exactly at each change."""
    points = [(0.0, start * VDD)]
    level = start
    for instant, new in changes:
        points += [(instant - EDGE / 2, level * VDD), (instant + EDGE / 2, new * VDD)]
        level = new
    return points


def sel_lines(changes, start, skew=0.0):
    """sel1 and sel0 for a list of (instant, code); sel0 switches skew early."""
    sel1 = logic([(instant, code >> 1) for instant, code in changes], start >> 1)
    sel0 = logic([(instant - skew, code & 1) for instant, code in changes], start & 1)
    return sel1, sel0


def breaks(*lines):
    return np.concatenate([[instant for instant, _ in line] for line in lines])


def sample(time, points):
    instants, values = zip(*points)
    return np.interp(time, instants, values)


def around(changes):
    """10 ps steps through each change, as the simulator's own steps at an edge."""
    if not changes:
        return np.array([])
    return np.concatenate([np.linspace(instant - 100e-12, instant + 100e-12, 21)
                           for instant, _ in changes])


def instants(*parts):
    """One sorted time axis, rounded to 10 fs so that wrdata's 11 digits keep it rising."""
    return np.unique(np.round(np.concatenate(parts), 14))


def on_grid(end, step, *lines, dense=()):
    grid = np.linspace(0.0, end, round(end / step) + 1)
    extra = np.concatenate((breaks(*lines), *dense)) if lines or dense else np.array([])
    return instants(grid, extra[(extra >= 0) & (extra <= end)])


# wake-up

PD_FALL = 1.0e-6
PD_LINE = [(0.999e-6, VDD), (1.001e-6, 0.0)]


def wake_supply(time):
    """3 mA for 25 clock periods after pd falls, then 2 mA with a 5% clock-rate ripple."""
    ripple = 2.0 + 0.1 * np.sin(2 * math.pi * (time - PD_FALL) / PERIOD)
    return np.where(time < PD_FALL, 0.005, np.where(time < PD_FALL + 0.499e-6, 3.0, ripple))


def wake_out(time):
    return np.where(time < PD_FALL, 0.2, 0.6 + 0.1 * np.exp(-(time - PD_FALL) / 200e-9))


def wake_file(path, pd=PD_LINE, supply=wake_supply, out=wake_out, codes=(), start=2, end=6e-6):
    sel1, sel0 = sel_lines(codes, start)
    time = on_grid(end, 2e-9, pd, sel1, sel0)
    return write_wrdata(path, {"time": time, "v(pd)": sample(time, pd), "supply_ma": supply(time),
                               "v(out)": out(time), "v(sel1)": sample(time, sel1),
                               "v(sel0)": sample(time, sel0)})


def test_wake_known_answer(tmp_path, capsys):
    path = wake_file(tmp_path / "wakeup.txt")
    code, out, err, figures = run(capsys, "wake", path, "--vdd", VDD)
    assert code == 0, err
    assert figures["supply_us"] == pytest.approx(0.5, rel=1e-6)
    assert figures["out_us"] == pytest.approx(0.2 * math.log(0.1 / 2e-3), rel=1e-4)
    assert figures["wake_us"] == figures["out_us"]
    assert figures["wake_code"] == 2 and figures["wake_code_changes"] == 0
    assert all(FIGURE.match(line) for line in out.splitlines())


def test_wake_after_skips_a_reset_dip(tmp_path, capsys):
    dip = [(1.0e-9, VDD), (1.05e-9, 0.0), (1.25e-9, 0.0), (1.3e-9, VDD)] + PD_LINE
    path = wake_file(tmp_path / "wakeup.txt", pd=dip)
    code, _, err, _ = run(capsys, "wake", path, "--vdd", VDD)
    assert code != 0 and "rises again" in err
    code, _, err, figures = run(capsys, "wake", path, "--vdd", VDD, "--after", 0.5e-6)
    assert code == 0, err
    assert figures["supply_us"] == pytest.approx(0.5, rel=1e-6)


def test_wake_ripple_judged_per_period(tmp_path, capsys):
    time = np.linspace(2e-6, 6e-6, 4001)
    assert np.max(np.abs(wake_supply(time) / 2.0 - 1)) > 0.04
    path = wake_file(tmp_path / "wakeup.txt")
    code, _, err, figures = run(capsys, "wake", path, "--vdd", VDD)
    assert code == 0, err
    assert figures["supply_us"] == pytest.approx(0.5, rel=1e-6)


def test_wake_slow_supply_sets_the_time(tmp_path, capsys):
    def slow(time):
        return np.where(time < PD_FALL, 0.005, np.where(time < PD_FALL + 1.299e-6, 2.5, 2.0))
    path = wake_file(tmp_path / "wakeup.txt", supply=slow)
    code, _, err, figures = run(capsys, "wake", path, "--vdd", VDD)
    assert code == 0, err
    assert figures["supply_us"] == pytest.approx(1.3, rel=1e-6)
    assert figures["wake_us"] == figures["supply_us"]


def test_wake_code_changes_after_pd_only(tmp_path, capsys):
    path = wake_file(tmp_path / "wakeup.txt", codes=[(0.5e-6, 2), (3e-6, 1)], start=1)
    code, _, err, figures = run(capsys, "wake", path, "--vdd", VDD, "--period", 20e-9)
    assert code == 0, err
    assert figures["wake_code"] == 1 and figures["wake_code_changes"] == 1


def test_wake_vdd_reads_levels(tmp_path, capsys):
    """At a 3 V reading of the 1.2 V logic every line is low: pd never starts high."""
    path = wake_file(tmp_path / "wakeup.txt")
    assert_fails(run(capsys, "wake", path, "--vdd", 3.0), "pd starts low")


def late_supply(time):
    return np.where(time < PD_FALL, 0.005, np.where(time < 5.5e-6, 3.0, 2.0))


def drifting_out(time):
    return 0.6 + 0.01 * time / 1e-6


@pytest.mark.parametrize("change, text", [
    ({"supply": late_supply}, "over the last clock period"),
    ({"out": drifting_out}, "at the end of the run"),
    ({"pd": [(0.0, VDD)]}, "pd never falls"),
    ({"pd": [(0.0, 0.0)]}, "pd starts low"),
    ({"pd": PD_LINE + [(4.0e-6, 0.0), (4.002e-6, VDD)]}, "pd rises again"),
    ({"end": 2.5e-6}, "within the 2 us final window"),
])
def test_wake_failures(tmp_path, capsys, change, text):
    path = wake_file(tmp_path / "wakeup.txt", **change)
    assert_fails(run(capsys, "wake", path, "--vdd", VDD), text)


def test_wake_missing_column(tmp_path, capsys):
    time = np.linspace(0, 1e-6, 11)
    path = write_wrdata(tmp_path / "wakeup.txt", {"time": time, "v(pd)": time, "v(out)": time})
    assert_fails(run(capsys, "wake", path, "--vdd", VDD), "no column 'supply_ma'")


def test_wake_too_few_points(tmp_path, capsys):
    columns = {name: [0.0, 1e-9] for name in
               ["time", "v(pd)", "supply_ma", "v(out)", "v(sel1)", "v(sel0)"]}
    path = write_wrdata(tmp_path / "wakeup.txt", columns)
    assert_fails(run(capsys, "wake", path, "--vdd", VDD), "at least 3 needed")


def test_wake_missing_file(tmp_path, capsys):
    assert_fails(run(capsys, "wake", tmp_path / "absent.txt", "--vdd", VDD), "cannot read")


def test_wake_needs_vdd(tmp_path, capsys):
    path = wake_file(tmp_path / "wakeup.txt")
    assert_fails(run(capsys, "wake", path), "--vdd")


# detector trip points on a light ramp

FIRST_EDGE = 5e-9
TRIP_DELAY = 0.5e-9


def clock_line(end):
    points = []
    for instant in np.arange(FIRST_EDGE, end, PERIOD):
        points += [(instant - EDGE / 2, 0.0), (instant + EDGE / 2, VDD),
                   (instant + PERIOD / 2 - EDGE / 2, VDD), (instant + PERIOD / 2 + EDGE / 2, 0.0)]
    return points


def ramp_file(path, decision, trip_ua, rising=True, end=2e-6, slope=10.0):
    """Light rising at slope uA/us; the flop turns after the first edge at or above trip_ua."""
    clock = clock_line(end)
    edges = np.arange(FIRST_EDGE, end, PERIOD)
    tripped = edges[slope * edges / 1e-6 >= trip_ua]
    changes = [(tripped[0] + TRIP_DELAY, int(rising))] if tripped.size else []
    flop = logic(changes, int(not rising))
    time = on_grid(end, 5e-9, clock, flop)
    return write_wrdata(path, {"time": time, "light_ua": slope * time / 1e-6,
                               "clkg": sample(time, clock), decision: sample(time, flop)})


def test_ramp_over_known_answer(tmp_path, capsys):
    path = ramp_file(tmp_path / "over.txt", "over", 8.0)
    code, out, err, figures = run(capsys, "ramp", path, "--vdd", VDD, "--decision", "over")
    assert code == 0, err
    assert figures == pytest.approx({"over_ua": 8.05, "samples": 41})
    assert out.splitlines() == ["over_ua = 8.05", "samples = 41"]


def test_ramp_under_known_answer(tmp_path, capsys):
    path = ramp_file(tmp_path / "under.txt", "under", 3.0, rising=False)
    code, _, err, figures = run(capsys, "ramp", path, "--vdd", VDD, "--decision", "under")
    assert code == 0, err
    assert figures == pytest.approx({"under_ua": 3.05, "samples": 16})


def test_ramp_both_decisions(tmp_path, capsys):
    over = ramp_file(tmp_path / "over.txt", "over", 8.0)
    under = ramp_file(tmp_path / "under.txt", "under", 3.0, rising=False)
    over_table = np.loadtxt(over, skiprows=1)
    under_table = np.loadtxt(under, skiprows=1)
    both = write_wrdata(tmp_path / "both.txt", {
        "time": over_table[:, 0], "light_ua": over_table[:, 1], "clkg": over_table[:, 2],
        "over": over_table[:, 3],
        "under": np.interp(over_table[:, 0], under_table[:, 0], under_table[:, 3])})
    code, _, err, figures = run(capsys, "ramp", both, "--vdd", VDD, "--decision", "under", "over")
    assert code == 0, err
    assert figures == pytest.approx({"under_ua": 3.05, "over_ua": 8.05, "samples": 41})


def test_ramp_start_skips_edges(tmp_path, capsys):
    path = ramp_file(tmp_path / "over.txt", "over", 8.0)
    code, _, err, figures = run(capsys, "ramp", path, "--vdd", VDD, "--decision", "over",
                                "--start", 100e-9)
    assert code == 0, err
    assert figures == pytest.approx({"over_ua": 8.05, "samples": 36})


def test_ramp_reads_before_next_edge(tmp_path, capsys):
    """A flop 15 ns slow still names its own sample, read at 90% of the period."""
    clock = clock_line(1e-6)
    flop = logic([(FIRST_EDGE + 20 * PERIOD + 15e-9, 1)], 0)
    time = on_grid(1e-6, 5e-9, clock, flop)
    path = write_wrdata(tmp_path / "over.txt", {"time": time, "light_ua": time / 1e-7,
                                               "clkg": sample(time, clock),
                                               "over": sample(time, flop)})
    code, _, err, figures = run(capsys, "ramp", path, "--vdd", VDD, "--decision", "over")
    assert code == 0, err
    assert figures == pytest.approx({"over_ua": (FIRST_EDGE + 20 * PERIOD) / 1e-7, "samples": 21})


@pytest.mark.parametrize("decision, trip, rising, text", [
    ("over", 0.0, True, "already high at the first sample"),
    ("over", 50.0, True, "never goes high"),
    ("under", 0.0, False, "already low at the first sample"),
    ("under", 50.0, False, "never goes low"),
])
def test_ramp_failures(tmp_path, capsys, decision, trip, rising, text):
    path = ramp_file(tmp_path / "ramp.txt", decision, trip, rising)
    assert_fails(run(capsys, "ramp", path, "--vdd", VDD, "--decision", decision), text)


def test_ramp_light_must_rise(tmp_path, capsys):
    path = ramp_file(tmp_path / "ramp.txt", "over", 8.0, slope=-10.0)
    assert_fails(run(capsys, "ramp", path, "--vdd", VDD, "--decision", "over"), "light_ua falls")


def test_ramp_missing_decision(tmp_path, capsys):
    path = ramp_file(tmp_path / "ramp.txt", "under", 3.0, rising=False)
    assert_fails(run(capsys, "ramp", path, "--vdd", VDD, "--decision", "over"), "no column 'over'")


def test_ramp_too_few_edges(tmp_path, capsys):
    path = ramp_file(tmp_path / "ramp.txt", "over", 8.0)
    assert_fails(run(capsys, "ramp", path, "--vdd", VDD, "--decision", "over", "--start", 1.99e-6),
                 "at least 2 needed")


# output kick

def kick_file(path):
    """0.6 V with a 3 mV triangle from 1.0 to 1.1 us, densely sampled where it is."""
    time = instants(np.linspace(0, 2e-6, 21), np.linspace(1.0e-6, 1.1e-6, 201))
    out = 0.6 + 3e-3 * np.clip(1 - np.abs(time - 1.05e-6) / 0.05e-6, 0, None)
    return write_wrdata(path, {"time": time, "v(out)": out})


def test_kick_known_answer(tmp_path, capsys):
    path = kick_file(tmp_path / "kick.txt")
    code, _, err, figures = run(capsys, "kick", path, "--from", 0, "--to", 2e-6)
    assert code == 0, err
    mean = 0.6 + 3e-3 * 0.1e-6 / 2 / 2e-6
    assert figures["out_mean_v"] == pytest.approx(mean, abs=1e-9)
    assert figures["kick_mv"] == pytest.approx(3.0 - 0.075, rel=1e-5)


def test_kick_mean_is_time_weighted(tmp_path, capsys):
    """The plain mean of the samples, dense on the triangle, would be 1 mV higher."""
    path = kick_file(tmp_path / "kick.txt")
    table = ranging.read_table(path, ["v(out)"])
    assert np.mean(table["v(out)"]) - 0.6 > 1e-3
    code, _, err, figures = run(capsys, "kick", path, "--from", 0, "--to", 2e-6)
    assert code == 0, err
    assert figures["out_mean_v"] - 0.6 < 0.1e-3


@pytest.mark.parametrize("window, text", [
    ((0, 3e-6), "outside the run"),
    ((1e-6, 1e-6), "empty window"),
    ((0.12e-6, 0.18e-6), "at least 3 needed"),
])
def test_kick_failures(tmp_path, capsys, window, text):
    path = kick_file(tmp_path / "kick.txt")
    assert_fails(run(capsys, "kick", path, "--from", window[0], "--to", window[1]), text)


def test_kick_missing_column(tmp_path, capsys):
    path = write_wrdata(tmp_path / "kick.txt", {"time": [0, 1, 2], "v(in)": [0, 0, 0]})
    assert_fails(run(capsys, "kick", path, "--from", 0, "--to", 2), "no column 'v(out)'")


# light step: down to the low range, and back up in two steps

T_UP, T_DOWN, T_END = 1e-6, 3e-6, 20e-6
LEVEL = 0.9
SETTLED = 1.3e-6 + 20e-9 * math.log(0.05 / 10e-3)


def step_out(time):
    """Dark at 0.6 V; after the low range is in, 50 mV above its 0.9 V level decaying in 20 ns."""
    lit = LEVEL + 0.05 * np.exp(-np.clip(time - 1.3e-6, 0, None) / 20e-9)
    return np.where((time > T_UP) & (time <= T_DOWN), lit, 0.6)


STEP_CODES = [(1.1e-6, 1), (1.3e-6, 0), (9e-6, 1), (15e-6, 2)]


def step_file(path, codes=STEP_CODES, out=step_out, skew=0.0):
    sel1, sel0 = sel_lines(codes, 2, skew)
    time = on_grid(T_END, 50e-9, sel1, sel0, [(T_DOWN - 1e-9, 0), (T_DOWN + 1e-9, 0)],
                   dense=(np.linspace(1.0e-6, 1.5e-6, 501), around(codes)))
    return write_wrdata(path, {"time": time, "v(out)": out(time), "v(sel1)": sample(time, sel1),
                               "v(sel0)": sample(time, sel0)})


def step(capsys, path, *extra):
    return run(capsys, "step", path, "--vdd", VDD, "--rise", T_UP, "--fall", T_DOWN, *extra)


def test_step_known_answer(tmp_path, capsys):
    code, out, err, figures = step(capsys, step_file(tmp_path / "step.txt"))
    assert code == 0, err
    assert figures["auto_down_ns"] == pytest.approx((SETTLED - T_UP) * 1e9, abs=0.02)
    assert figures["auto_steps_down"] == 2
    assert figures["auto_mid_us"] == pytest.approx(6.0, rel=1e-6)
    assert figures["auto_up_us"] == pytest.approx(12.0, rel=1e-6)
    assert len(out.splitlines()) == 4


def test_step_code_sets_the_down_time(tmp_path, capsys):
    """Out settled before the low range is in: the code change is the later event."""
    def settled(time):
        return np.where((time > T_UP) & (time <= T_DOWN), LEVEL, 0.6)
    code, _, err, figures = step(capsys, step_file(tmp_path / "step.txt", out=settled))
    assert code == 0, err
    assert figures["auto_down_ns"] == pytest.approx(300.0, abs=0.01)


def test_step_skewed_sel_lines_count_once(tmp_path, capsys):
    """sel0 30 ps ahead of sel1 shows code 3 or 0 for a moment, inside one change."""
    code, _, err, figures = step(capsys, step_file(tmp_path / "step.txt", skew=30e-12))
    assert code == 0, err
    assert figures["auto_steps_down"] == 2
    assert figures["auto_up_us"] == pytest.approx(12.0, rel=1e-6)


def late_kick(time):
    """Settled, then 60 mV up over the last 20 ns before the light falls."""
    kick = LEVEL + 3e6 * np.clip(time - (T_DOWN - 20e-9), 0, None)
    return np.where((time > T_UP) & (time <= T_DOWN), kick, 0.6)


@pytest.mark.parametrize("codes, out, text", [
    ([(1.1e-6, 1), (9e-6, 2)], step_out, "mid range is in when the light falls"),
    (STEP_CODES, late_kick, "from its settled level when the light falls"),
    (STEP_CODES[:3], step_out, "mid range is in at the end of the run"),
    ([(1.1e-6, 1), (1.3e-6, 0), (9e-6, 2)], step_out, "codes run 0, 2, not 0, 1, 2"),
    (STEP_CODES + [(17e-6, 1), (18e-6, 2)], step_out, "codes run 0, 1, 2, 1, 2"),
])
def test_step_failures(tmp_path, capsys, codes, out, text):
    assert_fails(step(capsys, step_file(tmp_path / "step.txt", codes, out)), text)


def test_step_level_longer_than_light(tmp_path, capsys):
    path = step_file(tmp_path / "step.txt")
    assert_fails(step(capsys, path, "--level", 3e-6), "longer than the light is on")


def test_step_times_outside_run(tmp_path, capsys):
    path = step_file(tmp_path / "step.txt")
    assert_fails(run(capsys, "step", path, "--vdd", VDD, "--rise", T_UP, "--fall", 30e-6),
                 "--fall 3e-05 s is not inside the run")


# changes of range code over a run

def extra_file(path, codes, start=2, skew=0.0):
    sel1, sel0 = sel_lines(codes, start, skew)
    time = on_grid(10e-6, 50e-9, sel1, sel0, dense=(around(codes),))
    return write_wrdata(path, {"time": time, "v(sel1)": sample(time, sel1),
                               "v(sel0)": sample(time, sel0)})


@pytest.mark.parametrize("codes, start, expected", [
    ([], 2, (0, 0, 2, 2)),
    ([(2e-6, 1)], 2, (1, 0, 1, 2)),
    ([(2e-6, 1), (3e-6, 0), (8e-6, 1)], 2, (3, 2, 1, 2)),
    ([(2e-6, 2)], 0, (1, 0, 2, 0)),
])
def test_extra_known_answers(tmp_path, capsys, codes, start, expected):
    code, _, err, figures = run(capsys, "extra", extra_file(tmp_path / "extra.txt", codes, start),
                                "--vdd", VDD)
    assert code == 0, err
    names = ("auto_changes", "auto_extra", "auto_first_code", "auto_start_code")
    assert figures == dict(zip(names, expected))


def test_extra_dwell(tmp_path, capsys):
    """A 30 ps skew between sel lines is one change; with no dwell it shows as two."""
    path = extra_file(tmp_path / "extra.txt", [(2e-6, 1), (5e-6, 2)], skew=30e-12)
    code, _, err, figures = run(capsys, "extra", path, "--vdd", VDD)
    assert code == 0, err
    assert figures["auto_changes"] == 2 and figures["auto_extra"] == 1
    code, _, err, figures = run(capsys, "extra", path, "--vdd", VDD, "--dwell", 0)
    assert code == 0, err
    assert figures["auto_changes"] == 4 and figures["auto_first_code"] == 3


def test_extra_after_a_start_up_change(tmp_path, capsys):
    """A code change at start-up is left out, and the code then in force is checked."""
    path = extra_file(tmp_path / "extra.txt", [(0.5e-6, 2), (4e-6, 1)], start=0)
    code, _, err, figures = run(capsys, "extra", path, "--vdd", VDD, "--after", 2e-6,
                                "--start-code", 2)
    assert code == 0, err
    assert figures["auto_changes"] == 1 and figures["auto_extra"] == 0
    assert figures["auto_start_code"] == 2 and figures["auto_first_code"] == 1
    assert_fails(run(capsys, "extra", path, "--vdd", VDD, "--after", 0.2e-6, "--start-code", 2),
                 "not the starting code 2")


def test_extra_missing_column(tmp_path, capsys):
    path = write_wrdata(tmp_path / "extra.txt", {"time": [0, 1, 2], "v(sel1)": [0, 0, 0]})
    assert_fails(run(capsys, "extra", path, "--vdd", VDD), "no column 'v(sel0)'")


@pytest.mark.parametrize("vdd", [0, -1.2, "nan"])
def test_extra_bad_vdd(tmp_path, capsys, vdd):
    path = extra_file(tmp_path / "extra.txt", [])
    assert_fails(run(capsys, "extra", path, "--vdd", vdd), "--vdd must be a positive supply")


# light in phases against the clock

PHASES = (1e-6, 4e-6)
PHASE_LENGTH = 2e-6
PHASE_END = 7.5e-6


def phase_file(path, codes, under=(), end=PHASE_END, clock_end=None, skip=()):
    """sel lines for (instant, code), under high over each (from, to), clkg from FIRST_EDGE."""
    sel1, sel0 = sel_lines(codes, 2)
    clock = clock_line(clock_end or end)
    flop = logic([change for span in under for change in ((span[0], 1), (span[1], 0))], 0)
    time = on_grid(end, 5e-9, sel1, sel0, clock, flop, dense=(around(codes),))
    columns = {"time": time, "v(sel1)": sample(time, sel1), "v(sel0)": sample(time, sel0),
               "under": sample(time, flop), "clkg": sample(time, clock)}
    kept = {name: values for name, values in columns.items() if name not in skip}
    return write_wrdata(path, kept)


def phase(capsys, path, starts=PHASES, length=PHASE_LENGTH):
    return run(capsys, "phase", path, "--vdd", VDD, "--starts", *starts, "--length", length)


def test_phase_known_answer(tmp_path, capsys):
    """Phase a reaches low in 250 ns and changes twice more; phase b stops at mid."""
    codes = [(1.1e-6, 1), (1.25e-6, 0), (2.0e-6, 1), (2.2e-6, 0), (3.5e-6, 2), (4.3e-6, 1)]
    # three decisions in the low range, one in the mid range of b, one between the phases
    under = [(1.5e-6, 1.56e-6), (3.1e-6, 3.2e-6), (4.5e-6, 4.6e-6)]
    code, out, err, figures = phase(capsys, phase_file(tmp_path / "phase.txt", codes, under))
    assert code == 0, err
    assert figures == pytest.approx({
        "auto_phase_ns": 2000, "auto_phase_extra": 2, "auto_phase_under": 3,
        "auto_phase_a_ns": 250, "auto_phase_a_extra": 2, "auto_phase_a_under": 3,
        "auto_phase_a_code": 0, "auto_phase_b_ns": 2000, "auto_phase_b_extra": 0,
        "auto_phase_b_under": 0, "auto_phase_b_code": 1})
    assert out.splitlines()[:3] == ["auto_phase_ns = 2000", "auto_phase_extra = 2",
                                    "auto_phase_under = 3"]


@pytest.mark.parametrize("first, second", [(0.25e-6, 0.13e-6), (0.13e-6, 0.25e-6)])
def test_phase_worst_of_both(tmp_path, capsys, first, second):
    codes = [(1.1e-6, 1), (1e-6 + first, 0), (3.5e-6, 2), (4.1e-6, 1), (4e-6 + second, 0)]
    under = [(1.8e-6, 1.82e-6), (5.8e-6, 5.84e-6)]
    code, _, err, figures = phase(capsys, phase_file(tmp_path / "phase.txt", codes, under))
    assert code == 0, err
    assert figures["auto_phase_a_ns"] == pytest.approx(first * 1e9)
    assert figures["auto_phase_b_ns"] == pytest.approx(second * 1e9)
    assert figures["auto_phase_ns"] == pytest.approx(250)
    assert figures["auto_phase_a_under"] == 1 and figures["auto_phase_b_under"] == 2
    assert figures["auto_phase_under"] == 3 and figures["auto_phase_extra"] == 0


def test_phase_under_read_where_the_controller_takes_it(tmp_path, capsys):
    """The decision made before the change, and the last one taken after the light, are left out."""
    edge = FIRST_EDGE + 62 * PERIOD
    codes = [(1.1e-6, 1), (edge + 0.2e-9, 0), (3.5e-6, 2), (4.1e-6, 1), (4.2e-6, 0)]
    # the flop turns 0.5 ns after its edge, and holds until 0.5 ns after the next
    under = [(edge + 0.5e-9, edge + 2 * PERIOD + 0.5e-9),
             (FIRST_EDGE + 148 * PERIOD + 0.5e-9, FIRST_EDGE + 150 * PERIOD + 0.5e-9)]
    assert FIRST_EDGE + 149 * PERIOD < PHASES[0] + PHASE_LENGTH < FIRST_EDGE + 150 * PERIOD
    code, _, err, figures = phase(capsys, phase_file(tmp_path / "phase.txt", codes, under))
    assert code == 0, err
    assert figures["auto_phase_a_under"] == 2 and figures["auto_phase_under"] == 2


def test_phase_missing_column(tmp_path, capsys):
    path = phase_file(tmp_path / "phase.txt", [], skip=("under",))
    assert_fails(phase(capsys, path), "no column 'under'")


@pytest.mark.parametrize("starts, length, text", [
    ((1e-6, 6e-6), PHASE_LENGTH, "phase b, 6e-06 to 8e-06 s, is not inside the run"),
    ((0.0, 4e-6), PHASE_LENGTH, "phase a, 0 to 2e-06 s, is not inside the run"),
    ((1e-6, 2e-6), PHASE_LENGTH, "phases a and b overlap"),
    ((4e-6, 1e-6), 0, "--length must be positive"),
])
def test_phase_bad_phases(tmp_path, capsys, starts, length, text):
    path = phase_file(tmp_path / "phase.txt", [])
    assert_fails(phase(capsys, path, starts, length), text)


def test_phase_must_start_high(tmp_path, capsys):
    path = phase_file(tmp_path / "phase.txt", [(1.1e-6, 1), (3.5e-6, 2), (3.9e-6, 1)])
    assert_fails(phase(capsys, path), "the mid range is in at the start of phase b")


def test_phase_clock_must_run(tmp_path, capsys):
    path = phase_file(tmp_path / "phase.txt", [], clock_end=5e-6)
    assert_fails(phase(capsys, path), "clkg does not run through phase b")


# as the benches' post-scripts run it

def test_script_prints_figures(tmp_path):
    result, figures = run_cli("extra", extra_file(tmp_path / "extra.txt", [(2e-6, 1)]), "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["auto_changes = 1", "auto_extra = 0", "auto_first_code = 1",
                                          "auto_start_code = 2"]
    assert figures["auto_first_code"] == 1


def test_script_error_prints_no_figure(tmp_path):
    result, figures = run_cli("wake", tmp_path / "absent.txt", "--vdd", VDD)
    assert result.returncode != 0 and result.stdout == "" and figures == {}
    assert result.stderr.startswith("ranging_error: ") and result.stderr.count("\n") == 1


def test_usage_error(tmp_path, capsys):
    assert_fails(run(capsys, "ramp", tmp_path / "absent.txt", "--vdd", ""), "invalid float value")
