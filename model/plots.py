# Generates the datasheet's plots in doc/plots/ from a signoff sim run folder

import json
import math
import re
import sys
from pathlib import Path

# nothing is written outside OUT_DIR, not even model/__pycache__
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from model import bench, link, measure, tia  # noqa: E402

CORNERS = {
    "tt": ("tt 1.2 V 27 C", "black"),
    "ss_cold": ("ss 1.08 V -40 C", "#2b59c3"),
    "ss_hot": ("ss 1.08 V 85 C", "#c0392b"),
    "ff_cold": ("ff 1.32 V -40 C", "#3fa7d6"),
    "ff_hot": ("ff 1.32 V 85 C", "#f39c12"),
}
RANGES = {"hi": ("high range, 0.25 pF photodiode", "-", 74.0),
          "mid": ("mid range, 0.65 pF photodiode", "-.", 70.0),
          "lo": ("low range, 0.25 pF photodiode", "--", 62.0)}
RANGE_COLOURS = {"hi": "#2b59c3", "mid": "#2e8b57", "lo": "#c0392b"}
NOISE_RANGES = {"hi": "high range, standard photodiode", "mid": "mid range, large photodiode"}

AC_HZ = (1e5, 1e10)
LOOP_HZ = (1e4, 1e11)
NOISE_VIEW_HZ = (1e6, 1e9)
PULSE_A = {"hi": 10e-6, "lo": 120e-6}
# the limits run the weak pulse at typical only, its acceptance corner
PULSE_CORNERS = {"hi": ("tt",), "mid": (), "lo": tuple(CORNERS)}
PULSE_ON_NS = (5.0, 25.1)
PULSE_END_S = 60e-9
EYE_SWING_A = 10e-6
PSRR_HZ = (1e2, 1e10)

# the mode benches' run lengths and what each holds
WAKE_END_S = 12e-6
WAKE_VIEW_US = (0.0, 4.0)
RANGE_END_S = 400e-9
# (start ns, end ns, code, name) as range_change.sp drives them
RANGE_SEGMENTS = ((0, 100, "00", "low"), (100, 200, "01", "mid"), (200, 300, "11", "high"),
                  (300, 400, "00", "low"))
# a code pin above this reads 1; the supply is 1.08 V at its least
CODE_HIGH_V = 0.54
RANGE_SHADES = {"low": None, "mid": "0.95", "high": "0.89"}
RANGE_VIEW_MV = (-10.0, 20.0)
OVERLOAD_END_S = 130e-9
OVERLOAD_ON_NS = (10.0, 30.2)
OVERLOAD_A = 200e-6
PRINTED_SPREADS = (("wakeup", "wake_us"), ("range_change", "settle_ns"),
                   ("overload_hi", "recover_ns"))

# auto_step: 2 uA of light, 150 uA from the rise to the fall
AUTO_END_S = 14.3e-6
AUTO_RISE_S = 2.8e-6
AUTO_FALL_S = 3.3e-6
AUTO_A = (2e-6, 150e-6)
AUTO_VIEW_US = (2.5, AUTO_END_S * 1e6)
AUTO_ZOOM_US = (2.75, 3.1)
# the controller's code on sel1, sel0
AUTO_CODES = {0: "low", 1: "mid", 2: "high"}

# auto_phase: 1010 light synchronous with clk, ones 80 uA, in two phases of 2 us
# from the top of the ladder; in A the ones are on the rising edges of clk,
# in B between them
PHASE_END_S = 7.05e-6
PHASE_STARTS_S = {"A": 2.805e-6, "B": 5.015e-6}
PHASE_VIEW_S = (-0.05e-6, 0.4e-6)

WIDTH, HEIGHT, TALL, TALLEST, DPI = 6.4, 3.6, 5.0, 8.4, 100


class PlotError(Exception):
    """An input that cannot be plotted as asked."""


# reading

def covers(path, freq, low, high):
    try:
        bench.require_sweep(path, freq, low, high)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def read(path, names):
    try:
        return measure.read_table(path, names)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def read_response(path, low, high, names=("frequency", "zt")):
    table = read(path, list(names))
    covers(path, table["frequency"], low, high)
    if np.any(table[names[1]] <= 0):
        raise PlotError(f"{path}: '{names[1]}' is not positive everywhere")
    return table


def read_parameters(path, key):
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: cannot read: {error.strerror}") from None
    except ValueError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    ranges = data.get("parameters") if isinstance(data, dict) else None
    values = ranges.get(key) if isinstance(ranges, dict) else None
    if not isinstance(values, dict):
        raise PlotError(f"{path}: no '{key}' range under 'parameters'")
    if not all(isinstance(value, (int, float)) and math.isfinite(value)
               for value in values.values()):
        raise PlotError(f"{path}: a parameter is not a finite number")
    try:
        return tia.Parameters(**values)
    except TypeError as error:
        raise PlotError(f"{path}: parameters do not fit the model ({error})") from None


def duration(seconds):
    return f"{seconds * 1e6:g} us" if seconds >= 1e-6 else f"{seconds * 1e9:g} ns"


def read_transient(path, names, end_s):
    table = read(path, ["time", *names])
    if table["time"][-1] < 0.99 * end_s:
        raise PlotError(f"{path}: ends at {duration(table['time'][-1])},"
                        f" {duration(end_s)} needed")
    return table


def read_wakeup(path):
    table = read_transient(path, ["v(pd)", "supply_ma", "v(out)"], WAKE_END_S)
    low = table["v(pd)"] < 0.5 * table["v(pd)"][0]
    if not low.any():
        raise PlotError(f"{path}: v(pd) never falls below half its start")
    table["pd_fall"] = table["time"][np.argmax(low)]
    return table


def read_range_change(path):
    table = read_transient(path, ["v(out)", "v(rng1)", "v(rng0)"], RANGE_END_S)
    time_ns = table["time"] * 1e9
    for start, end, code, name in RANGE_SEGMENTS:
        middle = np.argmin(np.abs(time_ns - (start + end) / 2))
        found = "".join("1" if table[pin][middle] > CODE_HIGH_V else "0"
                        for pin in ("v(rng1)", "v(rng0)"))
        if found != code:
            raise PlotError(f"{path}: code {found} at {time_ns[middle]:.0f} ns,"
                            f" where the {name} range ({code}) was expected")
    return table


def read_auto(path, end_s=AUTO_END_S):
    table = read_transient(path, ["v(out)", "v(sel1)", "v(sel0)"], end_s)
    # sel1 is high while the high range is in, which it is until the light steps,
    # so its highest value stands for the corner's supply
    vdd = table["v(sel1)"].max()
    if vdd < CODE_HIGH_V:
        raise PlotError(f"{path}: v(sel1) never rises above {CODE_HIGH_V:g} V,"
                        " so it gives no supply to read the code by")
    table["code"] = (2 * (table["v(sel1)"] > vdd / 2).astype(int)
                     + (table["v(sel0)"] > vdd / 2).astype(int))
    return table


def bench_figures(path, names):
    """Figures as a bench printed them in its log ("name = value")."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read: {error.strerror}") from None
    values = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise PlotError(f"{path}: no figure {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise PlotError(f"{path}: figure {name} is not a number: '{match.group(1)}'") from None
    return values


def printed_spread(run, bench_name, name):
    """Least and largest of a figure the bench printed, over the corners."""
    values = [bench_figures(run / bench_name / corner / "run.log", [name])[name]
              for corner in CORNERS]
    return min(values), max(values)


def read_run(run):
    if not run.is_dir():
        raise PlotError(f"{run}: no such run folder")
    data = {"ac": {}, "noise": {}, "pulse": {}, "loop": {}, "model": {}, "psrr": {},
            "wakeup": {}, "range": {}, "overload": {}, "auto": {}, "phase": {}, "printed": {}}
    for corner in CORNERS:
        for key in RANGES:
            data["ac"][key, corner] = read_response(run / f"ac_{key}" / corner / "ac.txt", *AC_HZ)
            data["loop"][key, corner] = read_response(
                run / f"loop_{key}" / corner / "loop.txt", *LOOP_HZ,
                names=("frequency", "gain", "phase"))
            if corner in PULSE_CORNERS[key]:
                data["pulse"][key, corner] = read_transient(
                    run / f"pulse_{key}" / corner / "pulse.txt", ["v(out)"], PULSE_END_S)

        data["psrr"][corner] = read_response(run / "psrr" / corner / "psrr.txt", *PSRR_HZ,
                                             names=("frequency", "gain"))
        data["wakeup"][corner] = read_wakeup(run / "wakeup" / corner / "wakeup.txt")
        data["range"][corner] = read_range_change(run / "range_change" / corner / "range.txt")
        data["overload"][corner] = read_transient(run / "overload_hi" / corner / "overload.txt",
                                                  ["v(out)", "v(in)"], OVERLOAD_END_S)
        data["auto"][corner] = read_auto(run / "auto_step" / corner / "step.txt")
        data["phase"][corner] = read_auto(run / "auto_phase" / corner / "phase.txt", PHASE_END_S)

        folder = run / "model" / corner
        try:
            noise_freq, e_n = tia.read_input_noise(folder / "noise.txt")
        except measure.MeasureError as error:
            raise PlotError(str(error)) from None
        covers(folder / "noise.txt", noise_freq, *NOISE_VIEW_HZ)
        for key in NOISE_RANGES:
            parameters = read_parameters(folder / "model.json", key)
            data["model"][key, corner] = (parameters, noise_freq, e_n)

            bench_folder = run / f"noise_{key}" / corner
            spectrum = read_response(bench_folder / "noise.txt", *NOISE_VIEW_HZ,
                                     names=("frequency", "onoise_spectrum"))
            response = read_response(bench_folder / "ac.txt", *NOISE_VIEW_HZ)
            data["noise"][key, corner] = (spectrum, response)

    # the figures as the benches printed them, so that the plots show the rows' figures
    for key in RANGES:
        data["printed"][f"loop_{key}"] = bench_figures(
            run / f"loop_{key}" / "tt" / "run.log", ["crossover_mhz", "pm_deg"])
    for bench_name, name in PRINTED_SPREADS:
        data["printed"][bench_name] = printed_spread(run, bench_name, name)
    return data


# helpers

def figure(tall=False, panels=1, height=None, sharex=True, widths=None, heights=None):
    fig, axes = plt.subplots(panels, len(widths) if widths else 1,
                             figsize=(WIDTH, height or (TALL if tall else HEIGHT)), dpi=DPI,
                             sharex="col" if sharex and panels > 1 else False,
                             gridspec_kw={"width_ratios": widths, "height_ratios": heights})
    for axis in np.ravel(axes):
        axis.grid(True, which="major", color="0.85", linewidth=0.6)
        axis.grid(True, which="minor", axis="x", color="0.93", linewidth=0.4)
        axis.tick_params(labelsize=8)
    return fig, axes


def corner_handles():
    return [Line2D([], [], color=colour, label=label) for label, colour in CORNERS.values()]


def corner_line(corner):
    """tt drawn bold and on top, the other corners faint."""
    if corner == "tt":
        return {"color": CORNERS[corner][1], "linewidth": 1.4, "zorder": 3}
    return {"color": CORNERS[corner][1], "linewidth": 0.8, "alpha": 0.6}


def within(freq, low, high):
    return (freq >= low * (1 - 1e-6)) & (freq <= high * (1 + 1e-6))


def log_interp(freq, values, at):
    return np.interp(np.log10(at), np.log10(freq), values)


def unwrap_degrees(phase):
    return np.degrees(np.unwrap(np.radians(phase)))


def frequency_label(hz):
    return f"{hz / 1e9:.2f} GHz" if hz >= 1e9 else f"{hz / 1e6:.0f} MHz"


def save(fig, out, name):
    path = out / name
    fig.savefig(path)
    plt.close(fig)
    return path


# plots

def plot_zt(data, out):
    fig, axis = figure()
    for key, (_, style, spec) in RANGES.items():
        for corner, (_, colour) in CORNERS.items():
            table = data["ac"][key, corner]
            axis.semilogx(table["frequency"], 20 * np.log10(table["zt"]), style, color=colour,
                          linewidth=1.0)
        axis.axhline(spec, color="0.55", linewidth=0.7, linestyle=":")
        axis.text(2.5e9, spec + 0.6, f"{spec:.0f} dBΩ", fontsize=7, color="0.4")

    axis.set_xlim(*AC_HZ)
    axis.set_ylim(30, 85)
    axis.set_xlabel("frequency (Hz)", fontsize=9)
    axis.set_ylabel("|Z$_T$| (dBΩ)", fontsize=9)
    axis.set_title("Transimpedance, three ranges, extracted", fontsize=10)
    ranges = [Line2D([], [], color="0.3", linestyle=style, label=label)
              for label, style, _ in RANGES.values()]
    axis.legend(handles=corner_handles() + ranges, fontsize=7, loc="lower left", ncol=2,
                framealpha=0.9)
    fig.tight_layout()
    return save(fig, out, "zt.png")


def plot_noise(data, out):
    fig, axes = figure(tall=True, panels=len(NOISE_RANGES))
    low, high = tia.NOISE_BAND_HZ
    for axis, (key, label) in zip(axes, NOISE_RANGES.items()):
        axis.axvspan(low, high, color="0.95", zorder=0)
        axis.text(math.sqrt(low * high), 0.3, "1-200 MHz integration band", fontsize=7,
                  color="0.4", ha="center")

        transistor_rms, model_rms = [], []
        for corner, (_, colour) in CORNERS.items():
            spectrum, response = data["noise"][key, corner]
            freq = spectrum["frequency"]
            view = within(freq, *NOISE_VIEW_HZ)
            zt = log_interp(response["frequency"], response["zt"], freq[view])
            axis.semilogx(freq[view], spectrum["onoise_spectrum"][view] / zt * 1e12,
                          color=colour, linewidth=2.4, alpha=0.4)
            out_rms = measure.integrate_noise(freq, spectrum["onoise_spectrum"], low, high)
            transistor_rms.append(out_rms / measure.midband(response["frequency"],
                                                            response["zt"], tia.MID_HZ))

            parameters, noise_freq, e_n = data["model"][key, corner]
            view = within(noise_freq, *NOISE_VIEW_HZ)
            model_freq = noise_freq[view]
            density = (tia.output_noise(parameters, model_freq, e_n[view])
                       / np.abs(tia.transimpedance(parameters, model_freq)))
            axis.semilogx(model_freq, density * 1e12, "--", color=colour, linewidth=0.9)
            model_rms.append(tia.figures(parameters, noise_freq, e_n).in_rms_a)

        axis.set_xlim(*NOISE_VIEW_HZ)
        axis.set_ylim(bottom=0)
        axis.set_ylabel("input noise (pA/√Hz)", fontsize=9)
        axis.set_title(label, fontsize=9)
        axis.text(0.02, 0.95, f"1-200 MHz rms: transistors {min(transistor_rms) * 1e9:.1f}"
                  f" to {max(transistor_rms) * 1e9:.1f} nA, model {min(model_rms) * 1e9:.1f}"
                  f" to {max(model_rms) * 1e9:.1f} nA", transform=axis.transAxes, fontsize=7,
                  va="top")

    kinds = [Line2D([], [], color="0.3", linewidth=2.4, alpha=0.4, label="transistors"),
             Line2D([], [], color="0.3", linestyle="--", linewidth=0.9, label="model")]
    axes[0].legend(handles=corner_handles() + kinds, fontsize=7, loc="upper left", ncol=2,
                   bbox_to_anchor=(0.0, 0.85), framealpha=0.9)
    axes[-1].set_xlabel("frequency (Hz)", fontsize=9)
    fig.suptitle("Input-referred noise, extracted and model", fontsize=10)
    fig.tight_layout()
    return save(fig, out, "noise.png")


def plot_pulse(data, out):
    fig, axes = figure(tall=True, panels=2)
    titles = {"hi": "weak pulse, high range", "lo": "strong pulse, low range"}
    for axis, key in zip(axes, ("hi", "lo")):
        axis.axvspan(*PULSE_ON_NS, color="0.94", zorder=0)
        for corner in PULSE_CORNERS[key]:
            label, colour = CORNERS[corner]
            table = data["pulse"][key, corner]
            axis.plot(table["time"] * 1e9, table["v(out)"] * 1e3, color=colour, linewidth=1.0,
                      label=label)
        axis.set_ylabel("v(out) (mV)", fontsize=9)
        axis.set_title(f"{titles[key]}, {PULSE_A[key] * 1e6:.0f} µA photocurrent"
                       f" from {PULSE_ON_NS[0]:g} to {PULSE_ON_NS[1]:g} ns", fontsize=9)
        axis.legend(fontsize=7, loc="upper right", framealpha=0.9)
    axes[1].set_xlabel("time (ns)", fontsize=9)
    axes[1].set_xlim(0, PULSE_END_S * 1e9)
    fig.suptitle("Photocurrent pulse response, extracted", fontsize=10)
    fig.tight_layout()
    return save(fig, out, "pulse.png")


def plot_loop(data, out):
    fig, (magnitude, phase) = figure(tall=True, panels=2)
    for key, (label, style, _) in RANGES.items():
        colour = RANGE_COLOURS[key]
        for corner in CORNERS:
            if corner == "tt":
                continue
            table = data["loop"][key, corner]
            magnitude.semilogx(table["frequency"], 20 * np.log10(table["gain"]), style,
                               color=colour, linewidth=0.6, alpha=0.3)
            phase.semilogx(table["frequency"], unwrap_degrees(table["phase"]), style,
                           color=colour, linewidth=0.6, alpha=0.3)

        table = data["loop"][key, "tt"]
        printed = data["printed"][f"loop_{key}"]
        crossing, margin = printed["crossover_mhz"] * 1e6, printed["pm_deg"]
        phase_at = float(log_interp(table["frequency"], unwrap_degrees(table["phase"]), crossing))
        magnitude.semilogx(table["frequency"], 20 * np.log10(table["gain"]), style,
                           color=colour, linewidth=1.3, label=f"{label}, tt")
        phase.semilogx(table["frequency"], unwrap_degrees(table["phase"]), style, color=colour,
                       linewidth=1.3, label=f"{label}, tt")

        # crossing and margin
        magnitude.plot(crossing, 0, "o", color=colour, markersize=4)
        phase.plot(crossing, phase_at, "o", color=colour, markersize=4)
        phase.vlines(crossing, -180, phase_at, color=colour, linewidth=0.8, linestyle=":")
        phase.text(0.02, 0.2 - 0.075 * list(RANGES).index(key),
                   f"{label}, tt: |T| = 1 at {frequency_label(crossing)}, PM {margin:.0f}°",
                   transform=phase.transAxes, fontsize=7, color=colour)

    magnitude.axhline(0, color="0.5", linewidth=0.7)
    phase.axhline(-180, color="0.5", linewidth=0.7)
    magnitude.set_ylabel("|T| (dB)", fontsize=9)
    phase.set_ylabel("phase of T (deg)", fontsize=9)
    phase.set_xlabel("frequency (Hz)", fontsize=9)
    phase.set_xlim(*LOOP_HZ)
    phase.set_ylim(-270, 30)
    phase.set_yticks(range(-270, 31, 45))
    handles = magnitude.get_legend_handles_labels()[0] + [
        Line2D([], [], color="0.5", linewidth=0.6, alpha=0.5, label="other corners")]
    magnitude.legend(handles=handles, fontsize=7, loc="lower left", framealpha=0.9)
    fig.suptitle("Loop gain by Tian's probe, extracted", fontsize=10)
    fig.tight_layout()
    return save(fig, out, "loop.png")


def plot_wakeup(axis, data):
    current = axis
    level = axis.twinx()
    level.tick_params(labelsize=8)
    for corner in CORNERS:
        table = data["wakeup"][corner]
        time_us = table["time"] * 1e6
        view = within(time_us, *WAKE_VIEW_US)
        current.plot(time_us[view], table["supply_ma"][view], **corner_line(corner))
        level.plot(time_us[view], table["v(out)"][view], "--", **corner_line(corner))

    pd_fall_us = data["wakeup"]["tt"]["pd_fall"] * 1e6
    current.axvline(pd_fall_us, color="0.5", linewidth=0.7, linestyle=":")
    current.text(pd_fall_us - 0.05, 0.2, "pd falls", fontsize=7, color="0.4", ha="right")
    low, high = data["printed"]["wakeup"]
    current.text(0.98, 0.45, f"settled {low:.2f} to {high:.2f} µs after pd falls\n"
                 "(supply within 1 %, out within 2 mV)", transform=current.transAxes,
                 fontsize=7, ha="right", va="top",
                 bbox={"facecolor": "white", "edgecolor": "0.8", "alpha": 0.9})

    current.set_xlim(*WAKE_VIEW_US)
    current.set_ylim(bottom=0)
    level.set_ylim(bottom=0)
    current.set_xlabel("time (µs)", fontsize=9)
    current.set_ylabel("supply current (mA)", fontsize=9)
    level.set_ylabel("v(out) (V)", fontsize=9)
    current.set_title("wake-up from power-down, high range", fontsize=9)
    kinds = [Line2D([], [], color="0.3", label="supply current, left"),
             Line2D([], [], color="0.3", linestyle="--", label="v(out), right")]
    current.legend(handles=kinds, fontsize=7, loc="lower right", framealpha=0.9)


def plot_range_change(axis, data):
    for start, end, code, name in RANGE_SEGMENTS:
        if RANGE_SHADES[name]:
            axis.axvspan(start, end, color=RANGE_SHADES[name], zorder=0)
        axis.text((start + end) / 2, 0.94, f"{name}, {code}", transform=axis.get_xaxis_transform(),
                  fontsize=7, color="0.4", ha="center", va="top")

    changes = {}
    for corner in CORNERS:
        table = data["range"][corner]
        time_ns = table["time"] * 1e9
        first = RANGE_SEGMENTS[0]
        settled = (time_ns >= first[1] - 10) & (time_ns <= first[1])
        change = (table["v(out)"] - table["v(out)"][settled].mean()) * 1e3
        axis.plot(time_ns, change, **corner_line(corner))
        changes[corner] = (time_ns, change)

    # the switching kicks run far past the levels; their peaks are written at the edge
    bottom, top = RANGE_VIEW_MV
    for start, _, _, _ in RANGE_SEGMENTS[1:]:
        peaks = [change[(time_ns >= start) & (time_ns <= start + 5)]
                 for time_ns, change in changes.values()]
        highest, lowest = max(peak.max() for peak in peaks), min(peak.min() for peak in peaks)
        if highest > top:
            axis.text(start + 2, top - 4.5, f"to {highest:+.0f} mV", fontsize=7, va="top")
        if lowest < bottom:
            axis.text(start + 2, bottom + 1.5, f"to {lowest:+.0f} mV", fontsize=7)

    low, high = data["printed"]["range_change"]
    axis.text(0.02, 0.08, f"within 5 mV of the new level {low:.1f} to {high:.1f} ns"
              " after each change", transform=axis.transAxes, fontsize=7,
              bbox={"facecolor": "white", "edgecolor": "0.8", "alpha": 0.9})
    axis.set_xlim(RANGE_SEGMENTS[0][0], RANGE_SEGMENTS[-1][1])
    axis.set_ylim(bottom, top)
    axis.set_xlabel("time (ns)", fontsize=9)
    axis.set_ylabel("v(out) change (mV)", fontsize=9)
    axis.set_title("range change with 2 µA of light; v(out) from its low-range level",
                   fontsize=9)


def plot_overload(axis, data):
    axis.axvspan(*OVERLOAD_ON_NS, color="0.94", zorder=0)
    for corner in CORNERS:
        table = data["overload"][corner]
        time_ns = table["time"] * 1e9
        axis.plot(time_ns, table["v(out)"], **corner_line(corner))
        axis.plot(time_ns, table["v(in)"], "--", **corner_line(corner))

    axis.axhline(0, color="0.5", linewidth=0.7)
    low, high = data["printed"]["overload_hi"]
    axis.text(0.98, 0.95, f"v(out) within 10 mV of rest\n{low:.1f} to {high:.1f} ns"
              " after the pulse", transform=axis.transAxes, fontsize=7, ha="right", va="top",
              bbox={"facecolor": "white", "edgecolor": "0.8", "alpha": 0.9})
    kinds = [Line2D([], [], color="0.3", label="v(out)"),
             Line2D([], [], color="0.3", linestyle="--", label="v(in)")]
    axis.legend(handles=kinds, fontsize=7, loc="lower right", framealpha=0.9)
    axis.set_xlim(0, 2 * OVERLOAD_ON_NS[1])
    axis.set_xlabel("time (ns)", fontsize=9)
    axis.set_ylabel("voltage (V)", fontsize=9)
    axis.set_title(f"overload, high range, {OVERLOAD_A * 1e6:.0f} µA photocurrent for 20 ns",
                   fontsize=9)


def plot_modes(data, out):
    fig, axes = figure(panels=3, height=TALLEST, sharex=False)
    plot_wakeup(axes[0], data)
    plot_range_change(axes[1], data)
    plot_overload(axes[2], data)
    fig.legend(handles=corner_handles(), fontsize=7, loc="upper center", ncol=5,
               bbox_to_anchor=(0.5, 0.965), frameon=False)
    fig.suptitle("Wake-up, range change and overload, extracted", fontsize=10)
    fig.tight_layout(rect=(0, 0, 1, 0.955))
    return save(fig, out, "modes.png")


def plot_psrr(data, out):
    fig, axis = figure()
    for corner in CORNERS:
        table = data["psrr"][corner]
        axis.semilogx(table["frequency"], 20 * np.log10(table["gain"]), **corner_line(corner))
    axis.set_xlim(*PSRR_HZ)
    axis.set_xlabel("frequency (Hz)", fontsize=9)
    axis.set_ylabel("|v(out) / v(supply)| (dB)", fontsize=9)
    axis.set_title("Supply to output, high range, extracted", fontsize=10)
    axis.legend(handles=corner_handles(), fontsize=7, loc="lower right", framealpha=0.9)
    fig.tight_layout()
    return save(fig, out, "psrr.png")


def code_axis(axis):
    codes = list(AUTO_CODES)
    axis.set_yticks(codes, list(AUTO_CODES.values()))
    axis.set_ylim(codes[0] - 0.4, codes[-1] + 0.4)


def share_limits(axes):
    bottom = min(axis.get_ylim()[0] for axis in axes)
    top = max(axis.get_ylim()[1] for axis in axes)
    for axis in axes:
        axis.set_ylim(bottom, top)


def plot_auto(data, out):
    fig, ((code, code_zoom), (level, level_zoom)) = figure(
        tall=True, panels=2, widths=(3, 1), heights=(1, 2))
    for column, view in (((code, level), AUTO_VIEW_US), ((code_zoom, level_zoom), AUTO_ZOOM_US)):
        for corner in CORNERS:
            table = data["auto"][corner]
            time_us = table["time"] * 1e6
            shown = within(time_us, *view)
            column[0].plot(time_us[shown], table["code"][shown], drawstyle="steps-post",
                           **corner_line(corner))
            column[1].plot(time_us[shown], table["v(out)"][shown], **corner_line(corner))
        for axis in column:
            axis.axvspan(AUTO_RISE_S * 1e6, AUTO_FALL_S * 1e6, color="0.94", zorder=0)
        column[1].set_xlim(*view)
        column[1].set_xlabel("time (µs)", fontsize=9)

    for axis in (code, code_zoom):
        code_axis(axis)
    share_limits((level, level_zoom))
    for axis in (code_zoom, level_zoom):
        axis.tick_params(labelleft=False)
    level_zoom.set_xticks(np.arange(2.8, AUTO_ZOOM_US[1] + 0.01, 0.1))

    dark, light = (current * 1e6 for current in AUTO_A)
    code.set_title(f"{dark:g} µA of light, {light:g} µA from {AUTO_RISE_S * 1e6:g}"
                   f" to {AUTO_FALL_S * 1e6:g} µs (shaded)", fontsize=9)
    code_zoom.set_title("the steps down", fontsize=9)
    code.set_ylabel("range in use", fontsize=9)
    level.set_ylabel("v(out) (V)", fontsize=9)
    level.legend(handles=corner_handles(), fontsize=7, loc="upper right", framealpha=0.9)
    fig.suptitle("Automatic ranging on a light step, extracted", fontsize=10)
    fig.tight_layout()
    return save(fig, out, "auto.png")


def plot_phase(data, out):
    fig, ((code_a, code_b), (level_a, level_b)) = figure(
        tall=True, panels=2, widths=(1, 1), heights=(1, 2))
    for (code, level), (name, start) in zip(((code_a, level_a), (code_b, level_b)),
                                            PHASE_STARTS_S.items()):
        for corner in CORNERS:
            table = data["phase"][corner]
            time_ns = (table["time"] - start) * 1e9
            shown = within(time_ns, PHASE_VIEW_S[0] * 1e9, PHASE_VIEW_S[1] * 1e9)
            code.plot(time_ns[shown], table["code"][shown], drawstyle="steps-post",
                      **corner_line(corner))
            level.plot(time_ns[shown], table["v(out)"][shown], **corner_line(corner))
        level.set_xlim(PHASE_VIEW_S[0] * 1e9, PHASE_VIEW_S[1] * 1e9)
        level.set_xlabel(f"time from the pattern's start (ns), phase {name}", fontsize=9)
        code_axis(code)
    code_a.set_title("A: ones on the rising edges of clk", fontsize=9)
    code_b.set_title("B: ones between them", fontsize=9)
    share_limits((level_a, level_b))
    for axis in (code_b, level_b):
        axis.tick_params(labelleft=False)
    code_a.set_ylabel("range in use", fontsize=9)
    level_a.set_ylabel("v(out) (V)", fontsize=9)
    level_b.legend(handles=corner_handles(), fontsize=7, loc="upper right", framealpha=0.9)
    fig.suptitle("1010 light at 100 Mb/s synchronous with clk, ones 80 µA, extracted", fontsize=10)
    fig.tight_layout()
    return save(fig, out, "phase.png")


def plot_eye(data, out):
    parameters, noise_freq, e_n = data["model"]["hi", "tt"]
    out_density = tia.output_noise(parameters, noise_freq, e_n)
    budget = link.receiver_budget(lambda freq: tia.transimpedance(parameters, freq), noise_freq,
                                  out_density, bench.BIT_RATE, order=bench.PRBS_ORDER, q=bench.Q)

    # one 2-UI trace per bit, the decision instant in the middle
    span = budget.samples_per_bit
    starts = np.arange(budget.bits.size) * span + budget.offset - span
    window = starts[:, None] + np.arange(2 * span + 1)
    # the model is inverting for current into the input; the photodiode draws
    # current out of it, so a '1' raises v(out) as in the pulse plot
    traces = -budget.output.take(window, mode="wrap") * EYE_SWING_A * 1e3
    unit_ns = 1e9 / budget.bit_rate
    time = (np.arange(2 * span + 1) / span) * unit_ns

    # a noiseless eye repeats its few ISI patterns; one line per pattern (1 uV)
    patterns = np.unique(np.round(traces, 3), axis=0)
    fig, axis = figure()
    axis.add_collection(LineCollection([np.column_stack((time, trace)) for trace in patterns],
                                       colors="#1f4e8c", linewidths=0.7, alpha=0.3))

    # opening at the decision instant
    centre = traces[:, span]
    bits = budget.bits.astype(bool)
    bottom, top = centre[~bits].max(), centre[bits].min()
    axis.axvline(unit_ns, color="0.5", linewidth=0.6, linestyle=":")
    axis.annotate("", (unit_ns, top), (unit_ns, bottom),
                  arrowprops={"arrowstyle": "<->", "color": "#c0392b", "linewidth": 1.0})

    axis.set_xlim(0, 2 * unit_ns)
    margin = 0.1 * (patterns.max() - patterns.min())
    axis.set_ylim(patterns.min() - margin, patterns.max() + margin)
    axis.set_xlabel("time (ns), decision instant at the centre", fontsize=9)
    axis.set_ylabel("v(out) change after the receiver filter (mV)", fontsize=9)
    axis.set_title(f"Eye at tt, {EYE_SWING_A * 1e6:.0f} µA pp photocurrent, model", fontsize=10)
    axis.text(0.21, 0.5,
              f"{budget.bit_rate / 1e6:.0f} Mb/s NRZ, PRBS-{budget.order}\n"
              f"opening {budget.opening_ohm * EYE_SWING_A * 1e3:.1f} mV"
              f" ({budget.opening_ohm / 1e3:.2f} kΩ)\n"
              f"ISI {budget.isi_pct:.1f} %\n"
              f"4th-order Bessel-Thomson at {budget.receiver_hz / 1e6:.0f} MHz\n"
              f"noiseless; '1' raises v(out)",
              transform=axis.transAxes, fontsize=7, va="center",
              bbox={"facecolor": "white", "edgecolor": "0.8", "alpha": 0.9})
    fig.tight_layout()
    return save(fig, out, "eye.png")


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} RUN_SPEC_DIR OUT_DIR", file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])

    try:
        data = read_run(run)
        out.mkdir(parents=True, exist_ok=True)
        written = [plot_zt(data, out), plot_noise(data, out), plot_pulse(data, out),
                   plot_loop(data, out), plot_modes(data, out),
                   plot_psrr(data, out), plot_auto(data, out), plot_phase(data, out),
                   plot_eye(data, out)]
    except (PlotError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"{path} {path.stat().st_size / 1024:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
