"""Tests of model/plots.py: a missing, short or wrong file stops it before any plot is drawn."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wrdata import write_wrdata  # noqa: E402
from model import plots  # noqa: E402


def write(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_wrdata(path, columns)


def steps(times, levels, end, points=2001):
    """A piecewise-constant waveform: levels[k] from times[k] on."""
    time = np.linspace(0, end, points)
    return time, np.asarray(levels)[np.searchsorted(times, time, side="right") - 1]


def auto_step(path, vdd):
    """The controller's steps as auto_step sees them: high, low within 0.2 us, back up by 11 us."""
    rise, fall = plots.AUTO_RISE_S, plots.AUTO_FALL_S
    edges = [0, 100e-9, rise + 50e-9, rise + 170e-9, fall + 5.2e-6, fall + 10.4e-6]
    codes = [0, 2, 1, 0, 1, 2]
    time, code = steps(edges, codes, plots.AUTO_END_S, points=4001)
    _, light = steps([0, rise, fall], [2e-6, 150e-6, 2e-6], plots.AUTO_END_S, points=4001)
    gain = np.array([2.5e3, 10e3, 100e3])[code]
    write(path, {"time": time, "v(out)": np.minimum(0.22 + gain * light, 0.9),
                 "v(sel1)": vdd * (code // 2), "v(sel0)": vdd * (code % 2)})


def auto_phase(path, vdd):
    """Both phases as auto_phase sees them: high at each start, low within 0.2 us."""
    edges, codes = [0], [2]
    for start in plots.PHASE_STARTS_S.values():
        edges += [start + 100e-9, start + 180e-9, start + 2.1e-6]
        codes += [1, 0, 2]
    time, code = steps(edges, codes, plots.PHASE_END_S, points=4001)
    write(path, {"time": time, "v(out)": 0.22 + 0.1 * code,
                 "v(sel1)": vdd * (code // 2), "v(sel0)": vdd * (code % 2)})


def good_typical(run):
    """Every file plots.py reads at tt before the model bench's, all well formed."""
    for key in plots.RANGES:
        freq = np.geomspace(*plots.AC_HZ, 251)
        write(run / f"ac_{key}" / "tt" / "ac.txt",
              {"frequency": freq, "zt": 5e3 / np.abs(1 + 1j * freq / 2e8)})
        freq = np.geomspace(*plots.LOOP_HZ, 351)
        loop = 7 / (1 + 1j * freq / 3e7)
        write(run / f"loop_{key}" / "tt" / "loop.txt",
              {"frequency": freq, "gain": np.abs(loop), "phase": np.degrees(np.angle(loop))})
    for key in ("hi", "lo"):
        time = np.linspace(0, plots.PULSE_END_S, 601)
        write(run / f"pulse_{key}" / "tt" / "pulse.txt",
              {"time": time, "v(out)": 0.22 + 0.05 * (time > 5e-9)})

    freq = np.geomspace(*plots.PSRR_HZ, 161)
    write(run / "psrr" / "tt" / "psrr.txt", {"frequency": freq, "gain": np.full(freq.size, 0.1)})

    time, pd = steps([0, 1e-6], [1.2, 0.0], plots.WAKE_END_S)
    write(run / "wakeup" / "tt" / "wakeup.txt",
          {"time": time, "v(pd)": pd, "supply_ma": 2.0 * (pd < 0.6), "v(out)": 0.22 * (pd < 0.6)})

    edges = [start * 1e-9 for start, *_ in plots.RANGE_SEGMENTS]
    codes = [code for _, _, code, _ in plots.RANGE_SEGMENTS]
    time, rng1 = steps(edges, [1.2 * int(code[0]) for code in codes], plots.RANGE_END_S)
    _, rng0 = steps(edges, [1.2 * int(code[1]) for code in codes], plots.RANGE_END_S)
    write(run / "range_change" / "tt" / "range.txt",
          {"time": time, "v(out)": 0.22 + 0.005 * (rng1 + rng0), "v(rng1)": rng1, "v(rng0)": rng0})

    time, current = steps([0, 10e-9, 30.2e-9], [0, 200e-6, 0], plots.OVERLOAD_END_S)
    write(run / "overload_hi" / "tt" / "overload.txt",
          {"time": time, "v(out)": 0.22 + 2.6e3 * current, "v(in)": 0.22 - 2.9e3 * current})

    auto_step(run / "auto_step" / "tt" / "step.txt", 1.2)
    auto_phase(run / "auto_phase" / "tt" / "phase.txt", 1.2)


def run_plots(run, out, capsys):
    status = plots.main(["plots.py", str(run), str(out)])
    return status, capsys.readouterr().err


def test_good_typical_files_pass(tmp_path, capsys):
    run, out = tmp_path / "spec", tmp_path / "plots"
    good_typical(run)
    status, error = run_plots(run, out, capsys)
    assert status == 1
    assert "model/tt/noise.txt: cannot read" in error
    assert not out.exists()


def test_missing_run_folder(tmp_path, capsys):
    status, error = run_plots(tmp_path / "none", tmp_path / "plots", capsys)
    assert status == 1
    assert "no such run folder" in error
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("name", ["ac_mid/tt/ac.txt", "loop_mid/tt/loop.txt", "psrr/tt/psrr.txt",
                                  "wakeup/tt/wakeup.txt", "range_change/tt/range.txt",
                                  "overload_hi/tt/overload.txt", "auto_step/tt/step.txt",
                                  "auto_phase/tt/phase.txt"])
def test_missing_file(tmp_path, capsys, name):
    run, out = tmp_path / "spec", tmp_path / "plots"
    good_typical(run)
    (run / name).unlink()
    status, error = run_plots(run, out, capsys)
    assert status == 1
    assert name in error and "cannot read" in error
    assert not out.exists()


@pytest.mark.parametrize("name, end, needed", [
    ("wakeup/tt/wakeup.txt", 4e-6, "12 us needed"),
    ("range_change/tt/range.txt", 250e-9, "400 ns needed"),
    ("overload_hi/tt/overload.txt", 40e-9, "130 ns needed"),
    ("auto_step/tt/step.txt", 10e-6, "14.3 us needed"),
    ("auto_phase/tt/phase.txt", 5e-6, "7.05 us needed"),
])
def test_short_transient(tmp_path, capsys, name, end, needed):
    run, out = tmp_path / "spec", tmp_path / "plots"
    good_typical(run)
    path = run / name
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines[1:] if float(line.split()[0]) <= end]
    path.write_text(lines[0] + "".join(kept))
    status, error = run_plots(run, out, capsys)
    assert status == 1
    assert name in error and needed in error
    assert not out.exists()


def test_short_psrr_sweep(tmp_path, capsys):
    run, out = tmp_path / "spec", tmp_path / "plots"
    good_typical(run)
    freq = np.geomspace(1e2, 1e8, 121)
    write(run / "psrr" / "tt" / "psrr.txt", {"frequency": freq, "gain": np.full(freq.size, 0.1)})
    status, error = run_plots(run, out, capsys)
    assert status == 1
    assert "psrr.txt" in error and "short file" in error


def test_range_codes_out_of_order(tmp_path, capsys):
    run, out = tmp_path / "spec", tmp_path / "plots"
    good_typical(run)
    path = run / "range_change" / "tt" / "range.txt"
    table = plots.read(path, ["time", "v(out)", "v(rng1)", "v(rng0)"])
    table["v(rng1)"], table["v(rng0)"] = table["v(rng0)"], table["v(rng1)"]
    write(path, table)
    status, error = run_plots(run, out, capsys)
    assert status == 1
    assert "code 10 at 150 ns" in error and "mid range" in error


def test_pd_never_falls(tmp_path, capsys):
    run, out = tmp_path / "spec", tmp_path / "plots"
    good_typical(run)
    path = run / "wakeup" / "tt" / "wakeup.txt"
    table = plots.read(path, ["time", "v(pd)", "supply_ma", "v(out)"])
    table["v(pd)"] = np.full(table["time"].size, 1.2)
    write(path, table)
    status, error = run_plots(run, out, capsys)
    assert status == 1
    assert "v(pd) never falls" in error


def test_sel1_never_high(tmp_path, capsys):
    run, out = tmp_path / "spec", tmp_path / "plots"
    good_typical(run)
    path = run / "auto_step" / "tt" / "step.txt"
    table = plots.read(path, ["time", "v(out)", "v(sel1)", "v(sel0)"])
    table["v(sel1)"] = np.zeros(table["time"].size)
    write(path, table)
    status, error = run_plots(run, out, capsys)
    assert status == 1
    assert "step.txt: v(sel1) never rises" in error


def test_auto_plot_written(tmp_path):
    supplies = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32, "ff_hot": 1.32}
    data = {"auto": {}}
    for corner, vdd in supplies.items():
        path = tmp_path / "spec" / "auto_step" / corner / "step.txt"
        auto_step(path, vdd)
        data["auto"][corner] = plots.read_auto(path)
    assert list(np.unique(data["auto"]["ss_hot"]["code"])) == list(plots.AUTO_CODES)

    out = tmp_path / "plots"
    out.mkdir()
    path = plots.plot_auto(data, out)
    assert path == out / "auto.png"
    assert path.read_bytes().startswith(b"\x89PNG")


def test_printed_figure_missing(tmp_path):
    for corner in plots.CORNERS:
        log = tmp_path / "wakeup" / corner / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text("wake_us = 8.05e-01\n" if corner != "ff_hot" else
                       "wakeup_error: supply current or out not settled by the end of the run\n")
    with pytest.raises(plots.PlotError, match="ff_hot/run.log: no figure wake_us"):
        plots.printed_spread(tmp_path, "wakeup", "wake_us")
