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
RANGES = {"hi": ("high range", "-", 74.0), "lo": ("low range", "--", 62.0)}
RANGE_COLOURS = {"hi": "#2b59c3", "lo": "#c0392b"}
NOISE_RANGES = {"hi": "high range, standard photodiode", "mid": "mid range, large photodiode"}

AC_HZ = (1e5, 1e10)
LOOP_HZ = (1e4, 1e11)
NOISE_VIEW_HZ = (1e6, 1e9)
PULSE_A = {"hi": 10e-6, "lo": 120e-6}
# the limits run the weak pulse at typical only, its acceptance corner
PULSE_CORNERS = {"hi": ("tt",), "lo": tuple(CORNERS)}
PULSE_ON_NS = (5.0, 25.1)
PULSE_END_S = 60e-9
EYE_SWING_A = 10e-6

WIDTH, HEIGHT, TALL, DPI = 6.4, 3.6, 5.0, 100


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


def read_pulse(path):
    table = read(path, ["time", "v(out)"])
    if table["time"][-1] < 0.99 * PULSE_END_S:
        raise PlotError(f"{path}: ends at {table['time'][-1] * 1e9:g} ns,"
                        f" {PULSE_END_S * 1e9:g} ns needed")
    return table


def read_run(run):
    if not run.is_dir():
        raise PlotError(f"{run}: no such run folder")
    data = {"ac": {}, "noise": {}, "pulse": {}, "loop": {}, "model": {}}
    for corner in CORNERS:
        for key in RANGES:
            data["ac"][key, corner] = read_response(run / f"ac_{key}" / corner / "ac.txt", *AC_HZ)
            data["loop"][key, corner] = read_response(
                run / f"loop_{key}" / corner / "loop.txt", *LOOP_HZ,
                names=("frequency", "gain", "phase"))
            if corner in PULSE_CORNERS[key]:
                data["pulse"][key, corner] = read_pulse(
                    run / f"pulse_{key}" / corner / "pulse.txt")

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
    return data


# helpers

def figure(tall=False, panels=1):
    fig, axes = plt.subplots(panels, 1, figsize=(WIDTH, TALL if tall else HEIGHT), dpi=DPI,
                             sharex=panels > 1)
    for axis in np.atleast_1d(axes):
        axis.grid(True, which="major", color="0.85", linewidth=0.6)
        axis.grid(True, which="minor", axis="x", color="0.93", linewidth=0.4)
        axis.tick_params(labelsize=8)
    return fig, axes


def corner_handles():
    return [Line2D([], [], color=colour, label=label) for label, colour in CORNERS.values()]


def within(freq, low, high):
    return (freq >= low * (1 - 1e-6)) & (freq <= high * (1 + 1e-6))


def log_interp(freq, values, at):
    return np.interp(np.log10(at), np.log10(freq), values)


def bench_figures(path, names):
    """Figures as the loop bench printed them in its log ("name = value")."""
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
    axis.set_title("Transimpedance, both ranges, extracted core", fontsize=10)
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
    fig.suptitle("Input-referred noise, extracted core and model", fontsize=10)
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
    fig.suptitle("Photocurrent pulse response, extracted core", fontsize=10)
    fig.tight_layout()
    return save(fig, out, "pulse.png")


def plot_loop(data, out, run):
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

        # the crossing and margin that the loop bench printed, so the plot shows the row's figure
        table = data["loop"][key, "tt"]
        printed = bench_figures(run / f"loop_{key}" / "tt" / "run.log", ["crossover_mhz", "pm_deg"])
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
        phase.text(0.02, 0.2 if key == "hi" else 0.1,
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
    fig.suptitle("Loop gain by Tian's probe, extracted core", fontsize=10)
    fig.tight_layout()
    return save(fig, out, "loop.png")


def plot_eye(data, out):
    parameters, noise_freq, e_n = data["model"]["hi", "tt"]
    noise = tia.figures(parameters, noise_freq, e_n).in_rms_a
    budget = link.budget(lambda freq: tia.transimpedance(parameters, freq), noise,
                         bench.BIT_RATE, order=bench.PRBS_ORDER, q=bench.Q)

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
    axis.set_ylabel("v(out) change (mV)", fontsize=9)
    axis.set_title(f"Eye at tt, {EYE_SWING_A * 1e6:.0f} µA pp photocurrent, model", fontsize=10)
    axis.text(0.21, 0.5,
              f"{budget.bit_rate / 1e6:.0f} Mb/s NRZ, PRBS-{budget.order}\n"
              f"opening {budget.opening_ohm * EYE_SWING_A * 1e3:.1f} mV"
              f" ({budget.opening_ohm / 1e3:.2f} kΩ)\n"
              f"ISI {budget.isi_pct:.1f} %\n"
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
                   plot_loop(data, out, run), plot_eye(data, out)]
    except (PlotError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for path in written:
        print(f"{path} {path.stat().st_size / 1024:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
