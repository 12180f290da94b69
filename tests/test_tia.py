"""Tests of the TIA model, its parameters from admittances, and the model bench's files."""

import json
import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from wrdata import write_wrdata  # noqa: E402
from model import bench, corners, link, tia  # noqa: E402
from model.measure import MeasureError, integrate_noise, wiring  # noqa: E402

BOLTZMANN = 1.380649e-23

# a stage near the product's, with the mirror's pair pushed out of the way
STAGE = tia.Parameters(c_t=320e-15, r_f=7.6e3, c_f=50e-15, gm=9e-3, g_o=1.25e-3,
                       c_out=350e-15, f_pole=1e13, f_zero=1e13, temp_c=27.0)

# the three ranges on one amplifier, mid on the large photodiode
HIGH = replace(STAGE, f_pole=1.3e9, f_zero=2.2e9)
MID = replace(HIGH, c_t=735e-15, r_f=4.75e3, c_f=52e-15)
LOW = replace(HIGH, c_t=350e-15, r_f=1.9e3, c_f=76e-15)
RANGES = {"hi": HIGH, "mid": MID, "lo": LOW}


# closed forms

def test_dc_transimpedance():
    p = replace(STAGE, f_pole=1.3e9, f_zero=2.2e9)
    expected = -(p.gm * p.r_f - 1) / (p.gm + p.g_o)
    assert tia.transimpedance(p, [1.0])[0] == pytest.approx(expected, rel=1e-6)
    assert expected < 0


def test_mirror_pole_zero_pair():
    # G(s)/gm = (1 + s/wz)/(1 + s/wp): half the signal comes late through the mirror
    p = replace(STAGE, f_pole=1e9, f_zero=2e9)
    shape = tia.transconductance(p, 2j * math.pi * np.array([1e9, 1e15])) / p.gm
    assert shape[0] == pytest.approx((1 + 0.5j) / (1 + 1j), rel=1e-9)
    assert shape[1] == pytest.approx(0.5, rel=1e-5)


def test_single_pole_bandwidth():
    # no C_F and no C_out: one pole at (gm + g_o) / (C_T (1 + g_o R))
    p = replace(STAGE, c_f=0.0, c_out=0.0)
    pole = (p.gm + p.g_o) / (2 * math.pi * p.c_t * (1 + p.g_o * p.r_f))
    zt, bw, peaking = tia.response(p)
    assert zt == pytest.approx((p.gm * p.r_f - 1) / (p.gm + p.g_o), rel=1e-5)
    assert bw == pytest.approx(pole, rel=1e-3)
    assert peaking == 0.0


@pytest.mark.parametrize("c_t, c_out", [(0.3e-12, 1e-12), (1e-12, 1e-12)])
def test_second_order_bandwidth_and_peaking(c_t, c_out):
    p = replace(STAGE, c_t=c_t, c_out=c_out, c_f=0.0, r_f=7.5e3, gm=9e-3, g_o=1.25e-3)
    omega = math.sqrt((p.g_o + p.gm) / (p.r_f * c_t * c_out))
    q = omega * c_t * c_out / (c_t * p.g_o + (c_out + c_t) / p.r_f)
    shape = 1 - 1 / (2 * q * q)
    f3db = omega / (2 * math.pi) * math.sqrt(shape + math.sqrt(shape * shape + 1))
    peak_db = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))) if q > 1 / math.sqrt(2) else 0.0
    _, bw, peaking = tia.response(p)
    assert bw == pytest.approx(f3db, rel=2e-3)
    assert peaking == pytest.approx(peak_db, abs=0.01)


def test_single_pole_loop():
    # no C_T: T(s) = gm / (g_o + s C_out)
    p = replace(STAGE, c_t=0.0)
    a0 = p.gm / p.g_o
    crossover, margin = tia.phase_margin(p)
    assert abs(tia.loop_gain(p, [1.0])[0]) == pytest.approx(a0, rel=1e-6)
    assert crossover == pytest.approx(math.sqrt(p.gm ** 2 - p.g_o ** 2) / (2 * math.pi * p.c_out), rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(a0 * a0 - 1))), abs=0.1)


def test_phase_margin_needs_gain():
    with pytest.raises(MeasureError, match="below one"):
        tia.phase_margin(replace(STAGE, gm=0.5 * STAGE.g_o))


def test_resistor_noise_single_pole():
    # no C_T and no C_out: R_F's noise reaches the output through one pole at 1/(2 pi R C_F)
    p = replace(STAGE, c_t=0.0, c_out=0.0)
    freq = np.geomspace(1e5, 1e10, 501)
    pole = 1 / (2 * math.pi * p.r_f * p.c_f)
    gain = p.gm * p.r_f / (p.gm + p.g_o)
    band = pole * (math.atan(200e6 / pole) - math.atan(1e6 / pole))
    out_rms = math.sqrt(4 * BOLTZMANN * (p.temp_c + 273.15) / p.r_f * band) * gain
    midband = abs(tia.transimpedance(p, [1e6])[0])
    assert tia.input_noise(p, freq, np.zeros_like(freq)) == pytest.approx(out_rms / midband, rel=1e-4)


def test_amplifier_noise_shaped_by_input_node():
    # an ideal amplifier: e_n reaches the output as 1 + Z_F s C_T
    p = replace(STAGE, gm=1e3, g_o=1e-9)
    freq = np.array([1e3, 1e8, 1e9])
    from_en, _ = tia.noise_gains(p, freq)
    s = 2j * math.pi * freq
    expected = 1 + s * p.c_t / (1 / p.r_f + s * p.c_f)
    assert np.abs(from_en) == pytest.approx(np.abs(expected), rel=1e-4)
    assert abs(from_en[0]) == pytest.approx(1.0, rel=1e-4)


def test_white_amplifier_noise_scales():
    freq = np.geomspace(1e5, 1e10, 501)
    quiet = tia.figures(STAGE, freq, np.zeros_like(freq)).in_rms_a
    noisy = tia.figures(STAGE, freq, np.full_like(freq, 3e-9)).in_rms_a
    louder = tia.figures(STAGE, freq, np.full_like(freq, 6e-9)).in_rms_a
    amplifier, doubled = math.sqrt(noisy ** 2 - quiet ** 2), math.sqrt(louder ** 2 - quiet ** 2)
    assert doubled == pytest.approx(2 * amplifier, rel=1e-6)


# photodiodes

def test_photodiode_swap_moves_single_pole():
    # one pole at (gm + g_o) / (C_T (1 + g_o R)): 0.4 pF more scales it by C_T / (C_T + 0.4 pF)
    small = replace(STAGE, c_f=0.0, c_out=0.0)
    large = tia.on_photodiode(small, "photodiode", "photodiode_large")
    assert large.c_t == pytest.approx(small.c_t + 0.4e-12, rel=1e-12)
    assert replace(large, c_t=small.c_t) == small
    _, bw_small, _ = tia.response(small)
    _, bw_large, _ = tia.response(large)
    assert bw_large / bw_small == pytest.approx(small.c_t / (small.c_t + 0.4e-12), rel=2e-3)
    back = tia.on_photodiode(large, "photodiode_large", "photodiode")
    assert back.c_t == pytest.approx(small.c_t, rel=1e-12)


def test_photodiode_swap_refuses():
    with pytest.raises(ValueError, match="no photodiode 'photodiode_huge'"):
        tia.on_photodiode(STAGE, "photodiode", "photodiode_huge")
    # 320 fF cannot have held the large photodiode's 650 fF
    with pytest.raises(ValueError, match="was the stage fitted with photodiode_large"):
        tia.on_photodiode(STAGE, "photodiode_large", "photodiode")


@pytest.mark.parametrize("name", sorted(tia.PHOTODIODES))
def test_photodiodes_match_the_fixture(name):
    fixture = wiring(ROOT / "benches" / "include" / "photodiode.sp", name, ["cathode"])
    assert tia.PHOTODIODES[name] == pytest.approx(fixture["cathode"], rel=1e-9)


# parameters from admittances

def synthetic_ports(p, freq, c_gate=70e-15, c_gd=35e-15):
    """The 3x3 Y matrix (in, ing, out) of a stage with known parameters.

    The gate keeps c_gate of C_T and c_gd of C_F,eff; the in side keeps the rest.
    """
    s = 2j * math.pi * np.asarray(freq)
    y_f = 1 / p.r_f + s * (p.c_f - c_gd)
    forward = p.gm * (1 + s / (2 * math.pi * p.f_zero)) / (1 + s / (2 * math.pi * p.f_pole))
    y = np.zeros((s.size, 3, 3), dtype=complex)
    y[:, 0, 0] = s * (p.c_t - c_gate) + y_f
    y[:, 0, 2] = y[:, 2, 0] = -y_f
    y[:, 1, 1] = s * (c_gate + c_gd)
    y[:, 1, 2] = -s * c_gd
    y[:, 2, 1] = forward - s * c_gd
    y[:, 2, 2] = p.g_o + s * p.c_out + y_f + s * c_gd
    return y


def write_ports(path, freq, y):
    columns = {"frequency": freq}
    for i in range(3):
        for j in range(3):
            columns[f"y{i + 1}{j + 1}_re"] = y[:, i, j].real
            columns[f"y{i + 1}{j + 1}_im"] = y[:, i, j].imag
    return write_wrdata(path, columns)


@pytest.mark.parametrize("key", RANGES)
def test_parameters_from_admittances(key):
    p = RANGES[key]
    freq = np.geomspace(1e5, 1e10, 101)
    found = tia.from_admittances(freq, synthetic_ports(p, freq), p.temp_c)
    for name, value in p.as_dict().items():
        assert getattr(found, name) == pytest.approx(value, rel=1e-5), name


def test_parameters_need_positive_gm():
    p = replace(STAGE, gm=-STAGE.gm)
    freq = np.geomspace(1e5, 1e10, 101)
    with pytest.raises(MeasureError, match="gm is not positive"):
        tia.from_admittances(freq, synthetic_ports(p, freq), 27.0)


def test_garbled_admittance_file():
    with pytest.raises(MeasureError, match=r"garbled_ports.txt:3: field 13 is not a number"):
        tia.read_admittances(CASES / "garbled_ports.txt")


def test_truncated_spectrum_file():
    with pytest.raises(MeasureError, match="truncated"):
        tia.read_input_noise(CASES / "truncated_input_noise.txt")


def test_spectrum_at_power_law():
    # 1/f noise, e_n ~ f^-1/2, is a line in log-log and is read back exactly between points
    noise_freq = np.geomspace(1e5, 1e10, 101)
    e_n = 3e-9 * np.sqrt(1e6 / noise_freq)
    freq = np.geomspace(1.3e5, 7e9, 57)
    expected = 3e-9 * np.sqrt(1e6 / freq)
    assert tia.spectrum_at(noise_freq, e_n, freq) == pytest.approx(expected, rel=1e-9)


def test_spectrum_at_refuses_outside():
    noise_freq = np.geomspace(1e5, 5e8, 51)
    with pytest.raises(MeasureError, match="asked of a spectrum from 100000 to 5e\\+08 Hz"):
        tia.spectrum_at(noise_freq, np.full(noise_freq.size, 3e-9), np.geomspace(1e6, 1e9, 11))


# the bench's files

def bench_files(folder, p, stop=1e10):
    freq = np.geomspace(1e5, stop, 101)
    ports = write_ports(folder / "ports.txt", freq, synthetic_ports(p, freq))
    noise = write_wrdata(folder / "noise.txt", {"frequency": freq, "inoise_spectrum": np.full_like(freq, 3e-9)})
    closed = write_wrdata(folder / "closed.txt",
                          {"frequency": freq, "zt": np.abs(tia.transimpedance(p, freq))})
    return ports, noise, closed


def test_evaluate_agrees_with_itself(tmp_path):
    p = replace(STAGE, f_pole=1.3e9, f_zero=2.2e9)
    parameters, model, bw_xtor, budget, _ = bench.evaluate(*bench_files(tmp_path, p), p.temp_c)
    assert model.bw_hz == pytest.approx(bw_xtor, rel=2e-3)
    assert 150e6 < model.bw_hz < 400e6
    assert budget.bit_rate == bench.BIT_RATE and budget.order == 15 and budget.q == 7.0
    assert budget.receiver_hz == pytest.approx(0.75 * bench.BIT_RATE)

    # the same filtered noise on a grid five times as fine
    fine = np.geomspace(1e6, 1e9, 6001)
    density = tia.output_noise(parameters, fine, np.full(fine.size, 3e-9))
    assert budget.noise_v == pytest.approx(link.receiver_noise(fine, density, 150e6), rel=1e-5)
    assert budget.i_pp == pytest.approx(2 * 7.0 * budget.noise_v / budget.opening_ohm, rel=1e-12)

    # less noise than unfiltered over 1 MHz to 1 GHz, and the eye still open
    unfiltered = integrate_noise(fine, density, 1e6, 1e9)
    assert budget.noise_v < unfiltered
    assert 0.9 * budget.midband_ohm < budget.opening_ohm < budget.midband_ohm


def test_evaluate_noise_short_of_1ghz(tmp_path):
    ports, _, closed = bench_files(tmp_path, STAGE)
    freq = np.geomspace(1e5, 5e8, 81)
    noise = write_wrdata(tmp_path / "short_noise.txt",
                         {"frequency": freq, "inoise_spectrum": np.full_like(freq, 3e-9)})
    with pytest.raises(MeasureError, match=r"short_noise.txt: covers .*\(short file\)"):
        bench.evaluate(ports, noise, closed, 27.0)


def test_evaluate_short_file(tmp_path):
    _, noise, closed = bench_files(tmp_path, STAGE)
    short = tmp_path / "short"
    short.mkdir()
    ports, _, _ = bench_files(short, STAGE, stop=1e9)
    with pytest.raises(MeasureError, match="short file"):
        bench.evaluate(ports, noise, closed, 27.0)


def test_failed_simulation_is_an_error(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    shutil.copy(CASES / "broken_deck.sp", tmp_path / "benches" / "broken_deck.sp")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    monkeypatch.setitem(bench.DECKS, "broken", ("broken_deck.sp", "broken.txt"))
    run = tmp_path / "run"
    run.mkdir()
    for name in ("header.spice", "cells.spice"):
        (run / name).write_text("* empty\n")
    with pytest.raises(bench.BenchError, match="broken_deck.sp: ngspice failed"):
        bench.simulate(run, "broken", run / "header.spice", run / "cells.spice")


def test_bench_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_each_deck_keeps_its_result(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    for name, volts in (("one", 1), ("two", 2)):
        (tmp_path / "benches" / f"{name}.sp").write_text(
            f"* {name}\nv1 a 0 {volts}\nr1 a 0 1k\n.control\nset wr_vecnames\nop\n"
            "wrdata same.txt v(a)\n.endc\n.end\n")
        monkeypatch.setitem(bench.DECKS, name, (f"{name}.sp", "same.txt"))
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    for name in ("header.spice", "cells.spice"):
        (run / name).write_text("* empty\n")
    kept = [bench.simulate(run, name, run / "header.spice", run / "cells.spice")
            for name in ("one", "two")]
    assert [path.name for path in kept] == ["one.txt", "two.txt"]
    assert [float(path.read_text().split()[-1]) for path in kept] == [1.0, 2.0]


def test_kept_results_are_no_other_decks_file():
    written = {result for _, result in bench.DECKS.values()}
    for name, (_, result) in bench.DECKS.items():
        assert f"{name}.txt" == result or f"{name}.txt" not in written, name


# every range

def run_files(folder, stop=None):
    """The model bench's files for all three ranges; stop cuts one file's sweep short."""
    freq = np.geomspace(1e5, 1e10, 401)
    noise = {"frequency": freq, "inoise_spectrum": np.full_like(freq, 3e-9)}
    files = {"noise": write_wrdata(folder / "noise.txt", noise)}
    for key, p in RANGES.items():
        for kind in ("ports", "closed"):
            name = f"{kind}_{key}"
            sweep = np.geomspace(1e5, stop[1], 321) if stop and stop[0] == name else freq
            if kind == "ports":
                files[name] = write_ports(folder / f"{name}.txt", sweep, synthetic_ports(p, sweep))
            else:
                zt = np.abs(tia.transimpedance(p, sweep))
                files[name] = write_wrdata(folder / f"{name}.txt", {"frequency": sweep, "zt": zt})
    return files


def test_evaluate_ranges(tmp_path):
    results = bench.evaluate_ranges(run_files(tmp_path), 27.0)
    assert list(results) == ["hi", "mid", "lo"]
    for key, p in RANGES.items():
        assert results[key].parameters.r_f == pytest.approx(p.r_f, rel=1e-5), key
        assert results[key].parameters.c_t == pytest.approx(p.c_t, rel=1e-5), key
        assert results[key].model.bw_hz == pytest.approx(results[key].bw_xtor, rel=2e-3), key


def test_report_every_range(tmp_path):
    results = bench.evaluate_ranges(run_files(tmp_path), 27.0)
    figures = bench.report(results, 3e-9)
    assert figures["rf_kohm"] == pytest.approx(7.6, rel=1e-5)
    assert figures["mid_rf_kohm"] == pytest.approx(4.75, rel=1e-5)
    assert figures["lo_rf_kohm"] == pytest.approx(1.9, rel=1e-5)
    assert figures["mid_ct_ff"] == pytest.approx(735, rel=1e-5)
    assert figures["mid_zt_dbohm"] == pytest.approx(
        20 * math.log10(abs(tia.transimpedance(MID, [1e6])[0])), abs=1e-6)
    assert figures["mid_bw_mhz"] == pytest.approx(results["mid"].model.bw_hz / 1e6)
    assert figures["mid_eye_kohm"] == pytest.approx(results["mid"].budget.opening_ohm / 1e3)
    # the mid range on the standard photodiode: 0.4 pF off C_T
    _, small_bw, _ = tia.response(replace(MID, c_t=MID.c_t - 0.4e-12))
    assert figures["mid_small_bw_mhz"] == pytest.approx(small_bw / 1e6, rel=1e-4)
    assert figures["en_nv"] == pytest.approx(3.0)
    for name in ("bw_mhz", "bw_xtor_mhz", "bw_error_pct", "zt_dbohm", "in_rms_na", "pm_deg",
                 "eye_kohm", "isi_pct", "receiver_noise_uv", "sens_ua_pp"):
        assert name in figures and f"mid_{name}" in figures, name
    for name in ("bit_rate_mbps", "prbs_order", "q"):
        assert name in figures, name


@pytest.mark.parametrize("model_hz, xtor_hz, error_pct",
                         [(270e6, 250e6, 8.0), (250e6, 270e6, 7.4074)])
def test_bandwidth_error_is_absolute(model_hz, xtor_hz, error_pct):
    model = tia.Figures(zt_ohm=4e3, bw_hz=model_hz, peaking_db=0.0, a0=7.0, crossover_hz=3e8,
                        pm_deg=90.0, in_rms_a=35e-9)
    budget = SimpleNamespace(opening_ohm=4e3, isi_pct=0.1, noise_v=120e-6, kick_v=20e-6, i_pp=0.5e-6)
    figures = dict(bench.range_figures(bench.Result(MID, model, xtor_hz, budget, None)))
    assert figures["bw_error_pct"] == pytest.approx(error_pct, rel=1e-4)


def test_garbled_mid_range_file(tmp_path):
    files = run_files(tmp_path)
    files["ports_mid"] = shutil.copy(CASES / "garbled_ports.txt", tmp_path / "ports_mid.txt")
    with pytest.raises(MeasureError, match=r"ports_mid.txt:3: field 13 is not a number"):
        bench.evaluate_ranges(files, 27.0)


@pytest.mark.parametrize("name", ["ports_mid", "closed_mid"])
def test_short_mid_range_file(tmp_path, name):
    files = run_files(tmp_path, stop=(name, 1e9))
    with pytest.raises(MeasureError, match=rf"{name}.txt: covers 100000 to 1e\+09 Hz.*short file"):
        bench.evaluate_ranges(files, 27.0)


def test_missing_mid_range_file(tmp_path):
    files = run_files(tmp_path)
    files["closed_mid"].unlink()
    with pytest.raises(MeasureError, match="closed_mid.txt: cannot read"):
        bench.evaluate_ranges(files, 27.0)


# corners

@pytest.mark.parametrize("sense, expected", [("min", "ss_hot"), ("max", "ff_cold")])
def test_worst_corner_both_orders(sense, expected):
    values = {"tt": 271.0, "ss_hot": 229.5, "ff_cold": 308.3, "ss_cold": 248.1}
    forward = corners.worst_corner(values, sense)
    backward = corners.worst_corner(dict(reversed(list(values.items()))), sense)
    assert forward == backward == (expected, values[expected])


def test_corners_garbled_result(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({"figures": {"bw_mhz": "fast"}}))
    with pytest.raises(MeasureError, match="bw_mhz missing or not a number"):
        corners.read_corners(tmp_path)


def test_corners_without_runs(tmp_path):
    with pytest.raises(MeasureError, match="no model bench runs"):
        corners.read_corners(tmp_path)


def corner_run(folder, corner, bw_mhz, mid_bw_mhz, drop=None):
    """A model.json whose figures are all 1 but the two bandwidths."""
    names = [prefix + name for prefix, _ in corners.RANGES for name, _, _ in corners.COLUMNS]
    figures = dict.fromkeys(names + ["bit_rate_mbps", "prbs_order", "q"], 1.0)
    figures.update(bw_mhz=bw_mhz, mid_bw_mhz=mid_bw_mhz)
    figures.pop(drop, None)
    (folder / "model" / corner).mkdir(parents=True)
    (folder / "model" / corner / "model.json").write_text(json.dumps({"figures": figures}))


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_corners_mid_range_table(tmp_path, order):
    # the high range is slowest at ff_cold here, the mid range at ss_hot
    bandwidths = {"ss_hot": (260.0, 220.0), "ff_cold": (250.0, 300.0)}
    for corner in order:
        corner_run(tmp_path, corner, *bandwidths[corner])
    read = corners.read_corners(tmp_path)
    read = {corner: read[corner] for corner in order}
    assert corners.table(read)[-1].startswith("| worst | 250 (ff_cold) |")
    assert corners.table(read, "mid_")[-1].startswith("| worst | 220 (ss_hot) |")
    assert any(line.startswith("ss_hot, mid range") for line in
               corners.budget_lines(read, "mid_", "mid range, large photodiode"))


def test_corners_without_mid_range(tmp_path):
    corner_run(tmp_path, "tt", 260.0, 265.0, drop="mid_sens_ua_pp")
    with pytest.raises(MeasureError, match="mid_sens_ua_pp missing or not a number"):
        corners.read_corners(tmp_path)
