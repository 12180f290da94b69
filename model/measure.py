"""Figures from ngspice wrdata files: transimpedance, bandwidth, noise, range."""

import argparse
import math
import re
import sys

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NONFINITE = {"nan", "inf", "infinity"}
EDGE_SLACK = 1e-6
POINTS_PER_DECADE = 2000


class MeasureError(ValueError):
    """A bench result that cannot be measured as asked."""


def read_table(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames).

    Returns a dict of the requested columns (case-insensitive header names).
    """
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None
    lines = text.splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    if len(numbered) > 1 and numbered[-1][0] == len(lines) and not text.endswith(("\n", "\r")):
        raise MeasureError(f"{path}:{numbered[-1][0]}: last row has no line end (truncated file)")
    header_line, header = numbered[0]
    if all(NUMBER.fullmatch(token) for token in header):
        raise MeasureError(f"{path}:{header_line}: no header of vector names (set wr_vecnames)")
    lookup = {}
    for position, name in enumerate(header):
        lookup.setdefault(name.lower(), position)
    for name in names:
        if name.lower() not in lookup:
            raise MeasureError(
                f"{path}:{header_line}: no column '{name}' (columns: {', '.join(header)})")
    rows = []
    row_lines = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}"
                " (truncated or garbled row)")
        row = []
        for position, token in enumerate(fields, 1):
            if NUMBER.fullmatch(token):
                row.append(float(token))
            elif token.lower().lstrip("+-") in NONFINITE:
                raise MeasureError(f"{path}:{number}: field {position} is not finite: '{token}'")
            else:
                raise MeasureError(f"{path}:{number}: field {position} is not a number: '{token}'")
        rows.append(row)
        row_lines.append(number)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 3 needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise MeasureError(f"{path}:{row_lines[row]}: field {column + 1} overflows to infinity")
    steps = np.sign(np.diff(table[:, 0]))
    broken = np.nonzero(steps != steps[0])[0] if steps[0] != 0 else np.array([0])
    if broken.size:
        raise MeasureError(
            f"{path}:{row_lines[broken[0] + 1]}: first column '{header[0]}'"
            " is not strictly monotonic")
    return {name: table[:, lookup[name.lower()]].copy() for name in names}


def _axis(freq, values, what):
    """Check a positive, strictly increasing frequency axis against its values."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or freq.shape != values.shape or freq.size < 2:
        raise MeasureError(f"{what}: frequency and values must be 1-D of equal length, 2 or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: non-finite data")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{what}: frequency must be positive and strictly increasing")
    return freq, values


def _log_interp(freq, values, at):
    """Interpolate values linearly in log-frequency."""
    return float(np.interp(math.log10(at), np.log10(freq), values))


def midband(freq, mag, mid_hz):
    """Magnitude at mid_hz, interpolated in log-frequency."""
    freq, mag = _axis(freq, mag, "midband")
    if not freq[0] <= mid_hz <= freq[-1]:
        raise MeasureError(
            f"midband: {mid_hz:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    return _log_interp(freq, mag, mid_hz)


def bandwidth(freq, mag, mid_hz):
    """Midband magnitude, -3 dB frequency above mid_hz and peaking in dB.

    Returns (midband, f3db, peaking_db); f3db interpolated in log-frequency and dB.
    """
    freq, mag = _axis(freq, mag, "bandwidth")
    if np.any(mag <= 0):
        raise MeasureError("bandwidth: magnitudes must be positive")
    middle = midband(freq, mag, mid_hz)
    above = freq > mid_hz
    span_freq = np.concatenate(([mid_hz], freq[above]))
    span_mag = np.concatenate(([middle], mag[above]))
    threshold = middle / math.sqrt(2.0)
    below = np.nonzero(span_mag < threshold)[0]
    if below.size == 0:
        raise MeasureError(
            f"bandwidth: no -3 dB point up to {freq[-1]:g} Hz (the sweep ends first)")
    k = below[0]
    db_start, db_end = 20 * np.log10(span_mag[k - 1:k + 1])
    log_start, log_end = np.log10(span_freq[k - 1:k + 1])
    fraction = (20 * math.log10(threshold) - db_start) / (db_end - db_start)
    f3db = 10 ** (log_start + fraction * (log_end - log_start))
    peaking_db = max(0.0, 20 * math.log10(span_mag.max() / middle))
    return middle, float(f3db), peaking_db


def _covered(freq, f_lo, f_hi, what, data="the data"):
    """Band edges clipped to the data, which must reach them."""
    if not f_lo < f_hi:
        raise MeasureError(f"{what}: band edges out of order ({f_lo:g} to {f_hi:g} Hz)")
    if f_lo < freq[0] * (1 - EDGE_SLACK) or f_hi > freq[-1] * (1 + EDGE_SLACK):
        raise MeasureError(
            f"{what}: band {f_lo:g} to {f_hi:g} Hz not covered by {data}"
            f" ({freq[0]:g} to {freq[-1]:g} Hz)")
    return max(f_lo, freq[0]), min(f_hi, freq[-1])


def _band_grid(f_lo, f_hi, *axes):
    """Log-spaced points over the band, with every data point inside it."""
    count = max(2, math.ceil(POINTS_PER_DECADE * math.log10(f_hi / f_lo)) + 1)
    grid = np.geomspace(f_lo, f_hi, count)
    for freq in axes:
        grid = np.union1d(grid, freq[(freq > f_lo) & (freq < f_hi)])
    return grid


def _area(grid, power):
    """Trapezoid integral of a power density over its grid."""
    return np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))


def integrate_noise(freq, density, f_lo, f_hi):
    """RMS of a noise density (V/sqrt(Hz)) over [f_lo, f_hi].

    density^2 is interpolated linearly in log-frequency and integrated by trapezoid.
    """
    freq, density = _axis(freq, density, "integrate_noise")
    f_lo, f_hi = _covered(freq, f_lo, f_hi, "integrate_noise")
    grid = _band_grid(f_lo, f_hi, freq)
    power = np.interp(np.log10(grid), np.log10(freq), density ** 2)
    return float(math.sqrt(_area(grid, power)))


def input_density(noise_freq, out_density, zt_freq, zt_mag, f_lo, f_hi):
    """Average input-referred noise density over [f_lo, f_hi] (A/sqrt(Hz)).

    sqrt( integral of S_out(f) / |Z_T(f)|^2 df / (f_hi - f_lo) ), averaged in
    power. S_out is interpolated as integrate_noise does it, |Z_T| in log-log;
    both must cover the band.
    """
    noise_freq, out_density = _axis(noise_freq, out_density, "input_density: noise")
    zt_freq, zt_mag = _axis(zt_freq, zt_mag, "input_density: transimpedance")
    if np.any(zt_mag <= 0):
        raise MeasureError("input_density: transimpedance magnitudes must be positive")
    span = f_hi - f_lo
    f_lo, f_hi = _covered(noise_freq, f_lo, f_hi, "input_density", "the noise spectrum")
    _covered(zt_freq, f_lo, f_hi, "input_density", "the AC sweep")
    grid = _band_grid(f_lo, f_hi, noise_freq, zt_freq)
    power = np.interp(np.log10(grid), np.log10(noise_freq), out_density ** 2)
    zt = 10 ** np.interp(np.log10(grid), np.log10(zt_freq), np.log10(zt_mag))
    return float(math.sqrt(_area(grid, power / zt ** 2) / span))


def worst(values, sense):
    """Index and value of the worst entry: least for "min", greatest for "max".

    Ties take the first.
    """
    if sense not in ("min", "max"):
        raise MeasureError(f"worst: sense must be 'min' or 'max', not {sense!r}")
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("worst: no values")
    if np.any(np.isnan(values)):
        raise MeasureError("worst: NaN among the values")
    index = int(np.argmin(values) if sense == "min" else np.argmax(values))
    return index, float(values[index])


def _currents(current, *columns):
    """Check an increasing, non-negative photocurrent axis and matching columns."""
    current = np.asarray(current, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if current.ndim != 1 or any(column.shape != current.shape for column in columns):
        raise MeasureError("current and voltages must be 1-D of equal length")
    if not all(np.all(np.isfinite(array)) for array in [current, *columns]):
        raise MeasureError("non-finite current or voltage")
    if np.any(current < 0):
        raise MeasureError("currents must be magnitudes (non-negative); take abs() of the sweep")
    if np.any(np.diff(current) <= 0):
        raise MeasureError("currents must be strictly increasing")
    return current, columns


def linear_range(current, vout, tol=0.10, small_ua=2.0):
    """Largest current up to which every dVout/dI stays within tol of the small-signal z0.

    z0 is the slope over the points at or below small_ua (at least the first step).
    Returns (limit_current, z0, knee_found); without a knee the limit is the sweep end.
    """
    current, (vout,) = _currents(current, vout)
    if current.size < 3:
        raise MeasureError("linear_range: at least 3 points needed")
    slopes = np.diff(vout) / np.diff(current)
    small = max(1, int(np.count_nonzero(current <= small_ua * 1e-6)) - 1)
    z0 = (vout[small] - vout[0]) / (current[small] - current[0])
    if z0 == 0:
        raise MeasureError("linear_range: zero small-signal transimpedance")
    outside = np.nonzero(np.abs(slopes / z0 - 1) > tol)[0]
    if outside.size == 0:
        return float(current[-1]), float(z0), False
    return float(current[outside[0]]), float(z0), True


def switch_ratio(current, v_in, v_sw, v_out, i_from, i_to):
    """Worst switch-to-resistor incremental resistance ratio, in percent, over [i_from, i_to]."""
    current, (v_in, v_sw, v_out) = _currents(current, v_in, v_sw, v_out)
    window = (current >= i_from) & (current <= i_to)
    if np.count_nonzero(window) < 2:
        raise MeasureError(
            f"switch_ratio: fewer than 2 points between {i_from:g} and {i_to:g} A")
    step = np.diff(current[window])
    r_switch = np.diff((v_sw - v_in)[window]) / step
    r_res = np.diff((v_out - v_sw)[window]) / step
    if np.any(r_res == 0):
        raise MeasureError("switch_ratio: zero resistor increment")
    return worst(100 * np.abs(r_switch) / np.abs(r_res), "max")[1]


SPICE_SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15, "a": 1e-18}
SPICE_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")


def spice_value(token):
    """A SPICE number with an optional scale (1.2f, 3e-15, 2meg); other letters are units."""
    match = SPICE_VALUE.fullmatch(token)
    if not match:
        raise MeasureError(f"not a SPICE value: '{token}'")
    suffix = match.group(2).lower()
    # meg before m: 1meg is a million, 1m a thousandth
    scale = 1e6 if suffix.startswith("meg") else SPICE_SCALE.get(suffix[:1], 1.0)
    return float(match.group(1)) * scale


def wiring(path, cell, nets):
    """Extracted wiring capacitance on each net of one subcircuit, in farads.

    Every capacitor card inside the subcircuit counts on both of its nets, so a
    coupling capacitor between two signal nets is charged to each. A net with
    no capacitor at all is an error: the netlist is not extracted.
    """
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror}") from None
    inside = False
    found = False
    totals = {net: 0.0 for net in nets}
    touched = set()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(fields) < 4:
            raise MeasureError(f"{path}:{number}: capacitor card with {len(fields)} fields")
        try:
            value = spice_value(fields[3])
        except MeasureError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        for net in {fields[1], fields[2]}:
            if net in totals:
                totals[net] += value
                touched.add(net)
    if not found:
        raise MeasureError(f"{path}: no subcircuit '{cell}'")
    missing = [net for net in nets if net not in touched]
    if missing:
        raise MeasureError(f"{path}: no capacitor on {', '.join(missing)} in '{cell}'"
                           " (a schematic netlist, or a net name that the layout lacks)")
    return totals


def added_wiring(macro_path, cell, net, leaves):
    """Wiring that an assembly adds to one net: its total less its leaves' own, in farads.

    Each leaf is (netlist, cell, net), the same wire as extracted in that leaf
    alone; a net that joins two leaf nets lists both. A macro that holds less
    than its leaves is not the same design, and is an error.
    """
    total = wiring(macro_path, cell, [net])[net]
    own = sum(wiring(path, leaf, [leaf_net])[leaf_net] for path, leaf, leaf_net in leaves)
    if total < own * (1 - 1e-9):
        raise MeasureError(f"{macro_path}: {net} holds {total * 1e15:.3g} fF in '{cell}', less than"
                           f" its leaves' {own * 1e15:.3g} fF")
    return total - own


def _figures(pairs):
    """Format (name, value) pairs as figure lines."""
    return [f"{name} = {value:.6g}" for name, value in pairs]


def run_ac(args):
    """Transimpedance, bandwidth and peaking of an AC magnitude."""
    table = read_table(args.file, ["frequency", args.column])
    middle, f3db, peaking_db = bandwidth(table["frequency"], table[args.column], args.mid_hz)
    return _figures([("zt_dbohm", 20 * math.log10(middle)), ("zt_kohm", middle / 1e3),
                     ("bw_mhz", f3db / 1e6), ("peaking_db", peaking_db)])


def run_corner(args):
    """Low-pass corner of a filter's transfer, such as the supply to the reference."""
    table = read_table(args.file, ["frequency", args.column])
    middle, f3db, peaking_db = bandwidth(table["frequency"], table[args.column], args.mid_hz)
    return _figures([("ratio", middle), ("corner_khz", f3db / 1e3), ("peaking_db", peaking_db)])


def run_noise(args):
    """Output rms noise, its input-referred current, and the average input density."""
    spectrum = read_table(args.noisefile, ["frequency", "onoise_spectrum"])
    response = read_table(args.acfile, ["frequency", args.column])
    out_rms = integrate_noise(spectrum["frequency"], spectrum["onoise_spectrum"],
                              args.f_from, args.f_to)
    middle = midband(response["frequency"], response[args.column], args.mid_hz)
    if middle <= 0:
        raise MeasureError(f"{args.acfile}: midband transimpedance is not positive")
    try:
        density = input_density(spectrum["frequency"], spectrum["onoise_spectrum"],
                                response["frequency"], response[args.column],
                                args.f_from, args.f_to)
    except MeasureError as error:
        raise MeasureError(f"{args.noisefile}, {args.acfile}: {error}") from None
    return _figures([("out_rms_uv", out_rms * 1e6), ("in_rms_na", out_rms / middle * 1e9),
                     ("in_density_pa", density * 1e12)])


def run_dc(args):
    """Linear range, small-signal transimpedance and switch resistance ratio."""
    table = read_table(args.file, [args.current, args.vin, args.vsw, args.vout])
    magnitude = np.abs(table[args.current])
    if np.unique(magnitude).size != magnitude.size:
        raise MeasureError(f"{args.file}: current magnitudes repeat (does the sweep cross zero?)")
    order = np.argsort(magnitude, kind="stable")
    current = magnitude[order]
    v_in, v_sw, v_out = (table[name][order] for name in (args.vin, args.vsw, args.vout))
    limit, z0, knee_found = linear_range(current, v_out, args.tol)
    if z0 < 0:
        raise MeasureError(f"{args.file}: the output falls as the photocurrent grows (wrong polarity)")
    ratio = switch_ratio(current, v_in, v_sw, v_out, args.i_from, limit)
    lines = _figures([("linear_ua", limit * 1e6)])
    if not knee_found:
        lines.append("note: no knee inside the sweep; linear_ua is the sweep end, a lower bound")
    return lines + _figures([("z0_kohm", abs(z0) / 1e3), ("sw_ron_pct", ratio)])


def run_wiring(args):
    """Extracted wiring capacitance of named nets, in fF."""
    totals = wiring(args.file, args.cell, args.nets)
    return _figures([(f"{net}_wiring_ff", totals[net] * 1e15) for net in args.nets])


def run_added(args):
    """Wiring that the macro adds to one net, held to its budget."""
    leaves = []
    for item in args.leaves:
        parts = item.rsplit(":", 2)
        if len(parts) != 3 or not all(parts):
            raise MeasureError(f"leaf '{item}' is not NETLIST:CELL:NET")
        leaves.append(tuple(parts))
    added = added_wiring(args.file, args.cell, args.net, leaves)
    lines = _figures([(f"{args.name}_added_ff", added * 1e15)])
    if args.max_ff is not None and added * 1e15 > args.max_ff:
        raise MeasureError(f"{args.name}: the macro adds {added * 1e15:.3g} fF, over its"
                           f" {args.max_ff:g} fF budget")
    return lines


def parser():
    """Command line of the measure tool."""
    top = argparse.ArgumentParser(prog="measure", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)
    ac = commands.add_parser("ac", help="transimpedance, bandwidth and peaking")
    ac.add_argument("file")
    ac.add_argument("--column", required=True, help="transimpedance magnitude, ohm")
    ac.add_argument("--mid-hz", dest="mid_hz", type=float, default=1e6)
    ac.set_defaults(run=run_ac)
    corner = commands.add_parser("corner", help="low-pass corner of a filter")
    corner.add_argument("file")
    corner.add_argument("--column", required=True, help="transfer magnitude")
    corner.add_argument("--mid-hz", dest="mid_hz", type=float, default=10.0)
    corner.set_defaults(run=run_corner)
    noise = commands.add_parser("noise", help="output and input-referred noise")
    noise.add_argument("noisefile")
    noise.add_argument("acfile")
    noise.add_argument("--column", required=True, help="transimpedance magnitude in ACFILE, ohm")
    noise.add_argument("--from", dest="f_from", type=float, default=1e6)
    noise.add_argument("--to", dest="f_to", type=float, default=200e6)
    noise.add_argument("--mid-hz", dest="mid_hz", type=float, default=1e6)
    noise.set_defaults(run=run_noise)
    dc = commands.add_parser("dc", help="linear input range and range-switch resistance")
    dc.add_argument("file")
    dc.add_argument("--current", required=True)
    dc.add_argument("--vin", required=True)
    dc.add_argument("--vsw", required=True)
    dc.add_argument("--vout", required=True)
    dc.add_argument("--from", dest="i_from", type=float, default=5e-6)
    dc.add_argument("--tol", type=float, default=0.10)
    dc.set_defaults(run=run_dc)
    wires = commands.add_parser("wiring", help="extracted wiring capacitance of named nets")
    wires.add_argument("file", help="an extracted SPICE netlist")
    wires.add_argument("--cell", required=True)
    wires.add_argument("--nets", nargs="+", required=True)
    wires.set_defaults(run=run_wiring)
    added = commands.add_parser("added", help="wiring that an assembly adds to a net of its leaves")
    added.add_argument("file", help="the assembly's extracted netlist")
    added.add_argument("--cell", required=True)
    added.add_argument("--net", required=True, help="the net in the assembly")
    added.add_argument("--leaves", nargs="+", required=True, help="NETLIST:CELL:NET of each leaf net it joins")
    added.add_argument("--name", required=True, help="of the figure")
    added.add_argument("--max-ff", dest="max_ff", type=float, help="budget; more fails")
    added.set_defaults(run=run_added)
    return top


def run_subcommand(top, argv, prefix):
    """Run the subcommand that top parses; figures to stdout, errors to stderr with exit 2."""
    args = top.parse_args(argv)
    try:
        lines = args.run(args)
    except MeasureError as error:
        message = " ".join(str(error).split())
        print(f"{prefix} {message}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


def main(argv=None):
    return run_subcommand(parser(), argv, "measure:")


if __name__ == "__main__":
    sys.exit(main())
