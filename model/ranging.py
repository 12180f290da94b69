"""Figures of automatic ranging from ngspice wrdata files: wake-up, trip points, kick, steps."""

import argparse
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.measure import MeasureError, read_table, run_subcommand  # noqa: E402

READ_FRACTION = 0.9
RANGES = {0: "the low range", 1: "the mid range", 2: "the high range", 3: "code 3"}


class Parser(argparse.ArgumentParser):
    """Argument errors on one line, in the form every other failure takes."""

    def error(self, message):
        self.exit(2, f"ranging_error: {self.prog}: {message}\n")


def figures(pairs):
    return [f"{name} = {value:.6g}" for name, value in pairs]


# waveform helpers

def crossings(time, values, level, sense):
    """Interpolated instants where values cross level, rising or falling."""
    above = values > level
    if sense == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def average(time, values, start, stop, what):
    """Time-weighted mean over [start, stop], by trapezoid on the simulator's own grid."""
    if not stop > start:
        raise MeasureError(f"{what}: empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"{what}: window {start:g} to {stop:g} s is outside the run"
                           f" ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def last_outside(time, values, centre, band, after):
    """Last instant after `after` at which values lie more than band from centre.

    Returns None if there is none. The instant is interpolated to where the
    deviation comes back to the band edge, so it does not depend on the
    sample spacing. Values outside at the last sample are an error.
    """
    deviation = values - centre
    outside = np.nonzero((np.abs(deviation) > band) & (time > after))[0]
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"still {abs(deviation[-1]) * 1e3:.3g} mV from {centre:.6g} V at the"
                           f" end of the run ({time[-1]:g} s), outside {band * 1e3:g} mV")
    edge = np.copysign(band, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def check_vdd(vdd):
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"--vdd must be a positive supply in volts, not {vdd:g}")
    return 0.5 * vdd


def codes(table, vdd):
    """Range code at every sample: 2 high, 1 mid, 0 low."""
    half = check_vdd(vdd)
    return 2 * (table["v(sel1)"] > half).astype(int) + (table["v(sel0)"] > half).astype(int)


def code_changes(time, table, code, vdd, dwell):
    """Instants and new codes of every change of range code.

    A change is placed where the last of its changing bits crosses half the
    supply. When sel1 and sel0 both switch, a little skew between them can
    show a third code for a few picoseconds; a code held for less than dwell
    is taken as part of the change it sits in and is not counted.
    """
    half = 0.5 * vdd
    events = []
    for index in np.nonzero(np.diff(code))[0]:
        instants = []
        for bit, name in ((2, "v(sel1)"), (1, "v(sel0)")):
            if (code[index] ^ code[index + 1]) & bit:
                start, stop = table[name][index:index + 2]
                fraction = (half - start) / (stop - start)
                instants.append(time[index] + fraction * (time[index + 1] - time[index]))
        events.append((float(max(instants)), int(code[index + 1])))
    kept = []
    for position, (instant, new) in enumerate(events):
        if position + 1 < len(events) and events[position + 1][0] - instant < dwell:
            continue
        previous = kept[-1][1] if kept else int(code[0])
        if new != previous:
            kept.append((instant, new))
    return kept


def code_at(events, start_code, instant):
    """Range code in force at an instant."""
    current = start_code
    for when, new in events:
        if when > instant:
            break
        current = new
    return current


def inside_run(time, instant, what):
    if not time[0] < instant < time[-1]:
        raise MeasureError(f"{what} {instant:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")


# subcommands

def run_wake(args):
    """Wake-up from power-down: supply per clock period, output rest, range code."""
    columns = ["time", "v(pd)", "supply_ma", "v(out)", "v(sel1)", "v(sel0)"]
    table = read_table(args.file, columns)
    time = table["time"]
    half = check_vdd(args.vdd)
    if args.period <= 0 or args.final <= 0 or args.supply_band < 0 or args.out_band < 0:
        raise MeasureError("--period and --final must be positive, and the bands not negative")
    if not table["v(pd)"][0] > half:
        raise MeasureError(f"{args.file}: pd starts low ({table['v(pd)'][0]:.3g} V), not powered down")
    falls = crossings(time, table["v(pd)"], half, "fall")
    falls = falls[falls > args.after]
    if falls.size == 0:
        raise MeasureError(f"{args.file}: pd never falls after {args.after:g} s")
    pd_fall = float(falls[0])
    rises = crossings(time, table["v(pd)"], half, "rise")
    rises = rises[rises > pd_fall]
    if rises.size:
        raise MeasureError(f"{args.file}: pd rises again at {rises[0]:g} s")
    if time[-1] - args.final <= pd_fall:
        raise MeasureError(f"{args.file}: the run ends {(time[-1] - pd_fall) * 1e6:.3g} us after pd"
                           f" falls, within the {args.final * 1e6:g} us final window")

    # final values
    final = average(time, table["supply_ma"], time[-1] - args.final, time[-1], "final supply")
    out_rest = average(time, table["v(out)"], time[-1] - args.final, time[-1], "out rest")

    # supply averaged over each clock period
    periods = int(np.floor((time[-1] - pd_fall) / args.period * (1 + 1e-12)))
    if periods < 1:
        raise MeasureError(f"{args.file}: no whole clock period after pd falls")
    starts = pd_fall + args.period * np.arange(periods)
    means = np.array([average(time, table["supply_ma"], start, min(start + args.period, time[-1]),
                              "supply period") for start in starts])
    outside = np.nonzero(np.abs(means - final) > args.supply_band * abs(final))[0]
    if outside.size and outside[-1] == periods - 1:
        raise MeasureError(f"{args.file}: supply current over the last clock period is"
                           f" {means[-1]:.6g} mA, outside {args.supply_band * 100:g}% of its final"
                           f" {final:.6g} mA")
    supply_us = (starts[outside[-1]] + args.period - pd_fall) * 1e6 if outside.size else 0.0

    # output back at rest
    try:
        out_last = last_outside(time, table["v(out)"], out_rest, args.out_band, pd_fall)
    except MeasureError as error:
        raise MeasureError(f"{args.file}: out {error}") from None
    out_us = (out_last - pd_fall) * 1e6 if out_last is not None else 0.0

    code = codes(table, args.vdd)
    events = code_changes(time, table, code, args.vdd, args.dwell)
    after = [event for event in events if event[0] > pd_fall]
    return figures([("supply_us", supply_us), ("out_us", out_us),
                    ("wake_us", max(supply_us, out_us)),
                    ("wake_code", code_at(events, int(code[0]), time[-1])),
                    ("wake_code_changes", len(after))])


def run_ramp(args):
    """Photocurrent at which each detector decision first trips on a rising light ramp."""
    decisions = list(dict.fromkeys(args.decision))
    table = read_table(args.file, ["time", "light_ua", "clkg"] + decisions)
    time, light = table["time"], table["light_ua"]
    half = check_vdd(args.vdd)
    if np.any(np.diff(light) < 0):
        fall = np.nonzero(np.diff(light) < 0)[0][0]
        raise MeasureError(f"{args.file}: light_ua falls at {time[fall + 1]:g} s, on a ramp that must rise")
    edges = crossings(time, table["clkg"], half, "rise")
    edges = edges[edges > args.start]
    if edges.size < 2:
        raise MeasureError(f"{args.file}: {edges.size} rising clkg edges after {args.start:g} s,"
                           " at least 2 needed")

    # each decision read just before the next edge, since the flop settles after its own
    reads = edges[:-1] + READ_FRACTION * np.diff(edges)
    pairs = []
    used = 0
    for name in decisions:
        high = np.interp(reads, time, table[name]) > half
        wanted = high if name == "over" else ~high
        state = "high" if name == "over" else "low"
        if wanted[0]:
            raise MeasureError(f"{args.file}: {name} is already {state} at the first sample"
                               f" ({edges[0]:g} s, {np.interp(edges[0], time, light):.4g} uA)")
        if not np.any(wanted):
            raise MeasureError(f"{args.file}: {name} never goes {state} in {reads.size}"
                               f" samples, up to {np.interp(edges[-2], time, light):.4g} uA")
        first = int(np.argmax(wanted))
        pairs.append((f"{name}_ua", float(np.interp(edges[first], time, light))))
        used = max(used, first + 1)
    return figures(pairs + [("samples", used)])


def kick(path, start, stop):
    """Peak excursion of out from its own mean over [start, stop], and that mean, in V."""
    table = read_table(path, ["time", "v(out)"])
    time, out = table["time"], table["v(out)"]
    mean = average(time, out, start, stop, f"{path}: kick")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{path}: {np.count_nonzero(inside)} samples between"
                           f" {start:g} and {stop:g} s, at least 3 needed")
    window = np.concatenate((np.interp([start, stop], time, out), out[inside]))
    return float(np.max(np.abs(window - mean))), mean


def run_kick(args):
    """Largest output excursion from its own mean over a window."""
    peak, mean = kick(args.file, args.t_from, args.t_to)
    return figures([("kick_mv", peak * 1e3), ("out_mean_v", mean)])


def run_step(args):
    """Light step up then down: the time to range down, and the two steps back up."""
    table = read_table(args.file, ["time", "v(out)", "v(sel1)", "v(sel0)"])
    time, out = table["time"], table["v(out)"]
    if not args.rise < args.fall:
        raise MeasureError(f"--rise {args.rise:g} s must come before --fall {args.fall:g} s")
    inside_run(time, args.rise, "--rise")
    inside_run(time, args.fall, "--fall")
    if args.fall - args.level < args.rise:
        raise MeasureError(f"--level {args.level:g} s is longer than the light is on")
    code = codes(table, args.vdd)
    events = code_changes(time, table, code, args.vdd, args.dwell)
    start = int(code[0])

    # ranging down while the light is on
    level = average(time, out, args.fall - args.level, args.fall, f"{args.file}: settled level")
    held = code_at(events, start, args.fall)
    if held != 0:
        raise MeasureError(f"{args.file}: {RANGES[held]} is in when the light falls"
                           f" at {args.fall:g} s, not the low range")
    out_fall = float(np.interp(args.fall, time, out))
    if abs(out_fall - level) > args.band:
        raise MeasureError(f"{args.file}: out is {abs(out_fall - level) * 1e3:.3g} mV from its settled"
                           f" level when the light falls, outside {args.band * 1e3:g} mV")
    down = [event for event in events if args.rise < event[0] < args.fall]
    code_last = down[-1][0] if down else args.rise
    on = time < args.fall
    out_last = last_outside(np.append(time[on], args.fall), np.append(out[on], out_fall),
                            level, args.band, args.rise)
    if out_last is None:
        out_last = args.rise
    auto_down_ns = (max(code_last, out_last) - args.rise) * 1e9

    # ranging back up once it is dark
    up = [event for event in events if event[0] > args.fall]
    final = code_at(events, start, time[-1])
    if final != 2:
        raise MeasureError(f"{args.file}: {RANGES[final]} is in at the end of the run,"
                           " not the high range")
    sequence = [held] + [new for _, new in up]
    if sequence != [0, 1, 2]:
        raise MeasureError(f"{args.file}: after the light falls the codes run"
                           f" {', '.join(map(str, sequence))}, not 0, 1, 2")
    return figures([("auto_down_ns", auto_down_ns), ("auto_steps_down", len(down)),
                    ("auto_mid_us", (up[0][0] - args.fall) * 1e6),
                    ("auto_up_us", (up[-1][0] - args.fall) * 1e6)])


def run_extra(args):
    """Changes of range code over a whole run, for a light level that should need one at most."""
    table = read_table(args.file, ["time", "v(sel1)", "v(sel0)"])
    code = codes(table, args.vdd)
    events = code_changes(table["time"], table, code, args.vdd, args.dwell)
    if args.after > table["time"][0]:
        inside_run(table["time"], args.after, "--after")
    start = code_at(events, int(code[0]), args.after)
    if args.start_code is not None and start != args.start_code:
        raise MeasureError(f"{args.file}: the code at {args.after:g} s is {start},"
                           f" not the starting code {args.start_code}")
    events = [event for event in events if event[0] > args.after]
    return figures([("auto_changes", len(events)), ("auto_extra", max(0, len(events) - 1)),
                    ("auto_first_code", events[0][1] if events else start),
                    ("auto_start_code", start)])


def phase_samples(time, values, edges, after, end, half):
    """Decisions made at rising edges of clkg after `after` that the controller takes by `end`.

    A decision is read at READ_FRACTION of the period after its own edge,
    just before the next edge, where the controller takes it.
    """
    made = (edges[:-1] > after) & (edges[1:] <= end)
    reads = edges[:-1] + READ_FRACTION * np.diff(edges)
    return np.interp(reads[made], time, values) > half


def run_phase(args):
    """Light in phases against the clock: the time to the low range in each, and its hold."""
    table = read_table(args.file, ["time", "v(sel1)", "v(sel0)", "under", "clkg"])
    time = table["time"]
    half = check_vdd(args.vdd)
    if not args.length > 0:
        raise MeasureError(f"--length must be positive, not {args.length:g} s")
    if len(args.starts) > 26:
        raise MeasureError(f"{len(args.starts)} phases, at most 26")
    names = [chr(ord("a") + index) for index in range(len(args.starts))]
    phases = [(name, start, start + args.length) for name, start in zip(names, args.starts)]
    for name, start, end in phases:
        if not (time[0] < start and end < time[-1]):
            raise MeasureError(f"{args.file}: phase {name}, {start:g} to {end:g} s, is not inside"
                               f" the run ({time[0]:g} to {time[-1]:g} s)")
    ordered = sorted(phases, key=lambda phase: phase[1])
    for first, second in zip(ordered, ordered[1:]):
        if second[1] < first[2]:
            raise MeasureError(f"phases {first[0]} and {second[0]} overlap")

    code = codes(table, args.vdd)
    events = code_changes(time, table, code, args.vdd, args.dwell)
    edges = crossings(time, table["clkg"], half, "rise")

    # each phase from the top of the ladder
    pairs = []
    worst_ns, extra, under = 0.0, 0, 0
    for name, start, end in phases:
        held = code_at(events, int(code[0]), start)
        if held != 2:
            raise MeasureError(f"{args.file}: {RANGES[held]} is in at the start of phase {name}"
                               f" ({start:g} s), not the high range")
        inside = edges[(edges >= start) & (edges <= end)]
        gaps = np.diff(np.concatenate(([start], inside, [end])))
        if inside.size < 2 or gaps.max() > 1.5 * np.median(np.diff(inside)):
            raise MeasureError(f"{args.file}: clkg does not run through phase {name}"
                               f" ({inside.size} rising edges, the longest gap {gaps.max():g} s)")

        low = [when for when, new in events if start < when <= end and new == 0]
        if low:
            phase_ns = (low[0] - start) * 1e9
            phase_extra = sum(1 for when, _ in events if low[0] < when <= end)
            phase_under = int(np.count_nonzero(
                phase_samples(time, table["under"], edges, low[0], end, half)))
        else:
            phase_ns, phase_extra, phase_under = args.length * 1e9, 0, 0
        pairs += [(f"auto_phase_{name}_ns", phase_ns), (f"auto_phase_{name}_extra", phase_extra),
                  (f"auto_phase_{name}_under", phase_under),
                  (f"auto_phase_{name}_code", code_at(events, int(code[0]), end))]
        worst_ns = max(worst_ns, phase_ns)
        extra += phase_extra
        under += phase_under
    return figures([("auto_phase_ns", worst_ns), ("auto_phase_extra", extra),
                    ("auto_phase_under", under)] + pairs)


def parser():
    """Command line of the ranging tool."""
    top = Parser(prog="ranging", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, run, about, vdd=True):
        sub = commands.add_parser(name, help=about)
        sub.add_argument("file")
        if vdd:
            sub.add_argument("--vdd", type=float, required=True, help="supply, V; logic reads at half")
        sub.set_defaults(run=run)
        return sub

    def dwell(sub):
        sub.add_argument("--dwell", type=float, default=1e-9,
                         help="a code held for less, s, is part of a change")

    wake = command("wake", run_wake, "wake-up time from power-down")
    wake.add_argument("--period", type=float, default=20e-9, help="detector clock, s")
    wake.add_argument("--supply-band", dest="supply_band", type=float, default=0.01,
                      help="fraction of the final supply current")
    wake.add_argument("--out-band", dest="out_band", type=float, default=2e-3, help="V")
    wake.add_argument("--final", type=float, default=2e-6, help="window of final values, s")
    wake.add_argument("--after", type=float, default=0.0,
                      help="the fall of pd that counts is the first after this, s")
    dwell(wake)
    ramp = command("ramp", run_ramp, "trip point of a detector decision on a light ramp")
    ramp.add_argument("--decision", choices=["over", "under"], nargs="+", required=True,
                      help="one decision or both")
    ramp.add_argument("--start", type=float, default=0.0, help="ignore clock edges before, s")
    kick = command("kick", run_kick, "output excursion from its mean", vdd=False)
    kick.add_argument("--from", dest="t_from", type=float, required=True, help="s")
    kick.add_argument("--to", dest="t_to", type=float, required=True, help="s")
    step = command("step", run_step, "ranging down on a light step, and back up")
    step.add_argument("--rise", type=float, required=True, help="light steps up, s")
    step.add_argument("--fall", type=float, required=True, help="light steps down, s")
    step.add_argument("--band", type=float, default=10e-3, help="V")
    step.add_argument("--level", type=float, default=20e-9,
                      help="window before --fall for out's settled level, s")
    dwell(step)
    extra = command("extra", run_extra, "changes of range code over a run")
    extra.add_argument("--after", type=float, default=0.0,
                       help="count only changes after this instant, s")
    extra.add_argument("--start-code", dest="start_code", type=int, choices=[0, 1, 2],
                       help="the code that must be in force at --after")
    dwell(extra)
    phase = command("phase", run_phase,
                    "ranging down on light in phases against the clock; a phase that never"
                    " reaches the low range reads its whole length")
    phase.add_argument("--starts", type=float, nargs="+", required=True,
                       help="each phase's light starts, s; the high range must be in")
    phase.add_argument("--length", type=float, required=True,
                       help="each phase's light, s; a phase that never reaches the low range"
                       " reads this as its time")
    dwell(phase)
    return top


def main(argv=None):
    return run_subcommand(parser(), argv, "ranging_error:")


if __name__ == "__main__":
    sys.exit(main())
