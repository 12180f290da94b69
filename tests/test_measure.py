"""Tests of model/measure.py: known answers, worst cases and broken files."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model.measure import (  # noqa: E402
    MeasureError, added_wiring, bandwidth, input_density, integrate_noise, linear_range, read_table,
    spice_value, switch_ratio, wiring, worst)
from wrdata import write_wrdata  # noqa: E402

FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*[-+]?[0-9.]")
BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def run_cli(*args):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "measure.py"), *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if FIGURE.match(line):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return result, figures


def log_sweep(start, stop, per_decade):
    return np.geomspace(start, stop, round(per_decade * math.log10(stop / start)) + 1)


def second_order(freq, resistance, f0, q):
    ratio = freq / f0
    return resistance / np.abs(1 - ratio ** 2 + 1j * ratio / q)


# known answers: bandwidth

def test_single_pole_bandwidth():
    resistance, pole = 20e3, 150e6
    freq = log_sweep(1e5, 1e10, 20)
    mag = resistance / np.abs(1 + 1j * freq / pole)
    middle, f3db, peaking_db = bandwidth(freq, mag, 1e6)
    assert 20 * math.log10(middle) == pytest.approx(20 * math.log10(resistance), abs=0.01)
    assert f3db == pytest.approx(pole, rel=0.01)
    assert peaking_db == 0.0


def test_single_pole_cli(tmp_path):
    freq = log_sweep(1e6, 1e9, 10)
    path = write_wrdata(tmp_path / "ac.txt",
                        {"frequency": freq, "zmag": 5e3 / np.abs(1 + 1j * freq / 80e6)})
    result, figures = run_cli("ac", path, "--column", "ZMAG")
    assert result.returncode == 0, result.stderr
    assert figures["zt_dbohm"] == pytest.approx(20 * math.log10(5e3), abs=0.01)
    assert figures["zt_kohm"] == pytest.approx(5.0, rel=1e-3)
    assert figures["bw_mhz"] == pytest.approx(80.0, rel=0.01)
    assert figures["peaking_db"] == 0.0


def test_corner_cli(tmp_path):
    """A divider of 1/6 with a 26.5 kHz pole, as the reference filter."""
    freq = log_sweep(1, 1e8, 50)
    gain = (1 / 6) / np.abs(1 + 1j * freq / 26.5e3)
    path = write_wrdata(tmp_path / "ref.txt", {"frequency": freq, "gain": gain})
    result, figures = run_cli("corner", path, "--column", "gain")
    assert result.returncode == 0, result.stderr
    assert figures["corner_khz"] == pytest.approx(26.5, rel=0.01)
    assert figures["ratio"] == pytest.approx(1 / 6, rel=1e-4)


def test_corner_cli_garbled():
    result, figures = run_cli("corner", CASES / "garbled_ac.txt", "--column", "zmag")
    assert result.returncode == 2
    assert figures == {}
    assert "not a number" in result.stderr


def test_ngspice_rc_bandwidth():
    """rc_ac.txt: ngspice wrdata of 1 kOhm || 1.061 pF (rc.sp), pole 150.0 MHz."""
    table = read_table(CASES / "rc_ac.txt", ["frequency", "zmag"])
    middle, f3db, _ = bandwidth(table["frequency"], table["zmag"], 1e6)
    assert middle == pytest.approx(1e3, rel=1e-3)
    assert f3db == pytest.approx(1 / (2 * math.pi * 1e3 * 1.061e-12), rel=0.01)


def test_second_order_peaking():
    q, f0 = 2.0, 300e6
    freq = log_sweep(1e5, 1e10, 400)
    middle, f3db, peaking_db = bandwidth(freq, second_order(freq, 1e4, f0, q), 1e6)
    expected_peak = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    shape = 1 - 1 / (2 * q * q)
    assert peaking_db == pytest.approx(expected_peak, abs=0.02)
    assert f3db == pytest.approx(f0 * math.sqrt(shape + math.sqrt(shape ** 2 + 1)), rel=0.01)
    assert middle == pytest.approx(1e4, rel=1e-4)


def test_butterworth_has_no_peaking():
    freq = log_sweep(1e5, 1e10, 40)
    _, f3db, peaking_db = bandwidth(freq, second_order(freq, 1e4, 200e6, 1 / math.sqrt(2)), 1e6)
    assert peaking_db == 0.0
    assert f3db == pytest.approx(200e6, rel=0.005)


def test_bandwidth_sweep_ends_first():
    freq = log_sweep(1e5, 1e8, 20)
    with pytest.raises(MeasureError, match="no -3 dB point"):
        bandwidth(freq, 1e3 / np.abs(1 + 1j * freq / 150e6), 1e6)


def test_bandwidth_mid_outside_data():
    freq = log_sweep(1e6, 1e9, 20)
    with pytest.raises(MeasureError, match="outside the data"):
        bandwidth(freq, 1e3 / np.abs(1 + 1j * freq / 150e6), 1e5)


# known answers: noise

def test_white_noise():
    density = 3e-9
    freq = log_sweep(1e5, 1e9, 10)
    rms = integrate_noise(freq, np.full(freq.size, density), 1e6, 200e6)
    assert rms == pytest.approx(density * math.sqrt(199e6), rel=1e-4)


def test_rising_noise_closed_form():
    e0, f0, f1, f2 = 2e-9, 1e6, 1e6, 200e6
    freq = log_sweep(1e5, 1e9, 50)
    rms = integrate_noise(freq, e0 * freq / f0, f1, f2)
    assert rms == pytest.approx(e0 * math.sqrt((f2 ** 3 - f1 ** 3) / 3) / f0, rel=0.005)


def test_ngspice_rc_noise_cli():
    """rc_noise.txt: thermal noise of the same node, 4kTR through the pole."""
    result, figures = run_cli("noise", CASES / "rc_noise.txt", CASES / "rc_ac.txt",
                              "--column", "zmag", "--from", 1e6, "--to", 200e6)
    assert result.returncode == 0, result.stderr
    pole = 1 / (2 * math.pi * 1e3 * 1.061e-12)
    power = 4 * BOLTZMANN * KELVIN * 1e3 * pole * (math.atan(200e6 / pole) - math.atan(1e6 / pole))
    assert figures["out_rms_uv"] == pytest.approx(math.sqrt(power) * 1e6, rel=0.005)
    assert figures["in_rms_na"] == pytest.approx(math.sqrt(power) / 1e3 * 1e9, rel=0.005)
    # the resistor's own 4kT/R, white once the pole is divided out
    density = math.sqrt(4 * BOLTZMANN * KELVIN / 1e3)
    assert figures["in_density_pa"] == pytest.approx(density * 1e12, rel=0.002)


def test_noise_band_edges_swapped():
    freq = log_sweep(1e5, 1e9, 10)
    with pytest.raises(MeasureError, match="out of order"):
        integrate_noise(freq, np.full(freq.size, 1e-9), 200e6, 1e6)
    with pytest.raises(MeasureError, match="out of order"):
        integrate_noise(freq, np.full(freq.size, 1e-9), 1e6, 1e6)


def test_noise_band_not_covered():
    freq = log_sweep(1e6, 1e8, 10)
    with pytest.raises(MeasureError, match="not covered"):
        integrate_noise(freq, np.full(freq.size, 1e-9), 1e6, 200e6)
    with pytest.raises(MeasureError, match="not covered"):
        integrate_noise(freq, np.full(freq.size, 1e-9), 1e5, 1e7)


# known answers: input-referred density

def single_pole_zt(freq, resistance=7.6e3, pole=250e6):
    return resistance / np.abs(1 + 1j * freq / pole)


def test_density_white_through_single_pole():
    current = 1.8e-12
    noise_freq = log_sweep(1e5, 1e10, 20)
    ac_freq = log_sweep(1e5, 1e10, 50)
    out = current * single_pole_zt(noise_freq)
    density = input_density(noise_freq, out, ac_freq, single_pole_zt(ac_freq), 1e6, 200e6)
    assert density == pytest.approx(current, rel=5e-4)


def test_density_averages_power():
    # i_n = i_0 sqrt(1 + (f/f_c)^2) has a closed-form power mean, and its amplitude mean is 8% lower
    current, corner, f1, f2 = 1.2e-12, 50e6, 1e6, 200e6
    freq = log_sweep(1e5, 1e10, 100)
    rising = current * np.sqrt(1 + (freq / corner) ** 2)
    density = input_density(freq, rising * single_pole_zt(freq), freq, single_pole_zt(freq), f1, f2)
    expected = current * math.sqrt(1 + (f2 ** 3 - f1 ** 3) / (3 * corner ** 2 * (f2 - f1)))
    assert density == pytest.approx(expected, rel=1e-3)

    inside = (freq >= f1) & (freq <= f2)
    amplitude_mean = np.trapezoid(rising[inside], freq[inside]) / (f2 - f1)
    assert abs(amplitude_mean / expected - 1) > 0.05


def test_density_band_edges():
    freq = log_sweep(1e5, 1e10, 50)
    zt = single_pole_zt(freq)
    with pytest.raises(MeasureError, match="out of order"):
        input_density(freq, 1e-12 * zt, freq, zt, 200e6, 1e6)

    # a density rising as f tells a 1-200 MHz band from 0-200 MHz
    rising = 1e-12 * freq / 1e6
    density = input_density(freq, rising * zt, freq, zt, 1e6, 200e6)
    assert density == pytest.approx(1e-12 * math.sqrt((200 ** 3 - 1) / (3 * 199)), rel=1e-3)


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_density_worst_corner_both_orders(order):
    # the same white output noise over a slower pole reads as more input noise
    noise, resistance, f1, f2 = 120e-9, 7.6e3, 1e6, 200e6
    poles = {"ss_hot": 150e6, "ff_cold": 250e6}
    freq = log_sweep(1e5, 1e10, 50)
    values = []
    for corner in order:
        zt = single_pole_zt(freq, resistance, poles[corner])
        values.append(input_density(freq, np.full(freq.size, noise), freq, zt, f1, f2))
    index, value = worst(values, "max")
    assert order[index] == "ss_hot"
    stretch = (f2 ** 3 - f1 ** 3) / (3 * poles["ss_hot"] ** 2 * (f2 - f1))
    assert value == pytest.approx(noise / resistance * math.sqrt(1 + stretch), rel=1e-3)


def test_density_misaligned_sweeps():
    freq = log_sweep(1e5, 1e10, 50)
    short = log_sweep(1e5, 1e8, 50)
    with pytest.raises(MeasureError, match="not covered by the AC sweep"):
        input_density(freq, 1e-8 * np.ones(freq.size), short, single_pole_zt(short), 1e6, 200e6)
    late = log_sweep(1e7, 1e10, 50)
    with pytest.raises(MeasureError, match="not covered by the noise spectrum"):
        input_density(late, 1e-8 * np.ones(late.size), freq, single_pole_zt(freq), 1e6, 200e6)


def test_density_needs_positive_transimpedance():
    freq = log_sweep(1e5, 1e10, 20)
    zt = single_pole_zt(freq)
    zt[10] = 0.0
    with pytest.raises(MeasureError, match="must be positive"):
        input_density(freq, 1e-8 * np.ones(freq.size), freq, zt, 1e6, 200e6)


# known answers: dc transfer

def piecewise(current, resistance, knee, sign=1.0):
    flat = 0.1 * resistance * np.maximum(current - knee, 0)
    return sign * (resistance * np.minimum(current, knee) + flat)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_linear_range_knee(sign):
    step, knee, resistance = 1e-6, 37.4e-6, 20e3
    current = np.arange(101) * step
    limit, z0, knee_found = linear_range(current, piecewise(current, resistance, knee, sign))
    assert knee_found
    assert z0 == pytest.approx(sign * resistance, rel=1e-9)
    assert abs(limit - knee) <= step


def test_linear_range_slope_reversal_is_a_knee():
    current = np.arange(51) * 1e-6
    vout = 10e3 * np.where(current <= 20e-6, current, 40e-6 - current)
    limit, _, knee_found = linear_range(current, vout)
    assert knee_found
    assert limit == pytest.approx(20e-6)


def test_linear_range_without_knee():
    current = np.arange(21) * 5e-6
    limit, z0, knee_found = linear_range(current, 1.2 + 15e3 * current)
    assert not knee_found
    assert limit == pytest.approx(100e-6)
    assert z0 == pytest.approx(15e3)


def test_linear_range_rejects_signed_current():
    current = -np.arange(11) * 1e-6
    with pytest.raises(MeasureError, match="magnitudes"):
        linear_range(current, 1e4 * current)


def test_switch_ratio():
    current = np.arange(51) * 1e-6
    v_in = -0.5 * current
    v_sw = v_in + 100 * current
    v_out = v_sw + 1800 * current
    ratio = switch_ratio(current, v_in, v_sw, v_out, 5e-6, 50e-6)
    assert ratio == pytest.approx(100 / 18, rel=1e-6)


def test_switch_ratio_takes_worst():
    current = np.arange(51) * 1e-6
    v_sw = 100 * current + 1e6 * current ** 2
    v_out = v_sw + 1800 * current
    ratio = switch_ratio(current, np.zeros(current.size), v_sw, v_out, 0.0, 20.5e-6)
    assert ratio == pytest.approx(100 * (100 + 1e6 * 39e-6) / 1800, rel=1e-6)


def test_switch_ratio_short_window():
    current = np.arange(11) * 1e-6
    with pytest.raises(MeasureError, match="fewer than 2 points"):
        switch_ratio(current, current, 2 * current, 3 * current, 4.5e-6, 5.5e-6)


def test_dc_cli_negative_sweep(tmp_path):
    sweep = -np.arange(101) * 1e-6
    current = -sweep
    v_in = -1e-3 * current
    v_sw = v_in + 100 * current
    v_out = v_in - piecewise(current, 1900, 37.4e-6, -1.0)
    path = write_wrdata(tmp_path / "dc.txt",
                        {"i-sweep": sweep, "v(in)": v_in, "v(sw)": v_sw, "v(out)": v_out})
    result, figures = run_cli("dc", path, "--current", "i-sweep", "--vin", "v(in)",
                              "--vsw", "v(sw)", "--vout", "v(out)")
    assert result.returncode == 0, result.stderr
    assert abs(figures["linear_ua"] - 37.4) <= 1.0
    assert figures["z0_kohm"] == pytest.approx(1.9 - 1e-6, rel=1e-6)
    assert figures["sw_ron_pct"] == pytest.approx(100 / 18, rel=1e-4)
    assert "note:" not in result.stdout


def test_ngspice_clamp_cli():
    """clamp_dc.txt: 100 Ohm switch, 1800 Ohm resistor, output clamped at 1 V."""
    result, figures = run_cli("dc", CASES / "clamp_dc.txt", "--current", "i-sweep",
                              "--vin", "v(in)", "--vsw", "v(sw)", "--vout", "v(out)")
    assert result.returncode == 0, result.stderr
    assert abs(figures["linear_ua"] - 1.0 / 1900 * 1e6) <= 10.0
    assert figures["z0_kohm"] == pytest.approx(1.9, rel=1e-3)
    assert figures["sw_ron_pct"] == pytest.approx(100 / 18, rel=1e-3)


def test_dc_cli_wrong_polarity(tmp_path):
    """An output that falls with photocurrent gives no figure."""
    current = np.arange(21) * 5e-6
    path = write_wrdata(tmp_path / "dc.txt", {"i-sweep": current, "v(in)": 0 * current,
                                               "v(sw)": -100 * current, "v(out)": -1900 * current})
    result, figures = run_cli("dc", path, "--current", "i-sweep", "--vin", "v(in)",
                              "--vsw", "v(sw)", "--vout", "v(out)")
    assert result.returncode == 2
    assert figures == {}
    assert "wrong polarity" in result.stderr


def test_dc_cli_without_knee(tmp_path):
    sweep = -np.arange(21) * 5e-6
    current = -sweep
    path = write_wrdata(tmp_path / "dc.txt", {"i-sweep": sweep, "v(in)": 0 * current,
                                               "v(sw)": 100 * current, "v(out)": 1900 * current})
    result, figures = run_cli("dc", path, "--current", "i-sweep", "--vin", "v(in)",
                              "--vsw", "v(sw)", "--vout", "v(out)")
    assert result.returncode == 0, result.stderr
    assert figures["linear_ua"] == pytest.approx(100.0)
    note = [line for line in result.stdout.splitlines() if line.startswith("note:")]
    assert len(note) == 1 and not FIGURE.match(note[0])


# worst case

@pytest.mark.parametrize("sense, expected", [("min", -1.5), ("max", 7.25)])
def test_worst_both_orders(sense, expected):
    values = [3.2, -1.5, 7.25, 0.4, 5.0]
    forward = worst(values, sense)
    backward = worst(values[::-1], sense)
    assert forward[1] == backward[1] == expected
    assert values[forward[0]] == values[::-1][backward[0]] == expected


def test_worst_tie_takes_first():
    assert worst([1.0, 4.0, 4.0, 2.0], "max") == (1, 4.0)
    assert worst([3.0, 0.5, 0.5], "min") == (1, 0.5)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")], "min")
    with pytest.raises(MeasureError):
        worst([1.0], "typ")


# failures

def test_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


def test_truncated_file():
    path = CASES / "truncated_noise.txt"
    with pytest.raises(MeasureError, match=r"truncated_noise\.txt:6: .*truncated"):
        read_table(path, ["frequency", "onoise_spectrum"])


def test_short_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" frequency       zmag           \n"
                    " 1.00000000e+06  1.0e+03 \n 2.00000000e+06  1.0e+03 \n"
                    " 3.00000000e+06  1.0e+03 \n 4.00000000e+06 \n")
    with pytest.raises(MeasureError, match=r"short\.txt:5: 1 fields where the header has 2"):
        read_table(path, ["zmag"])


def test_garbled_field():
    with pytest.raises(MeasureError, match=r"garbled_ac\.txt:4: field 2 is not a number: '9\.O9"):
        read_table(CASES / "garbled_ac.txt", ["frequency", "zmag"])


def test_non_finite_field(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" frequency zmag\n 1e6 1e3\n 2e6 nan\n 3e6 1e3\n")
    with pytest.raises(MeasureError, match=r"nan\.txt:3: field 2 is not finite"):
        read_table(path, ["zmag"])


def test_missing_column():
    message = r"rc_ac\.txt:1: no column 'vmag' \(columns: frequency, zmag\)"
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / "rc_ac.txt", ["frequency", "vmag"])


def test_empty_file():
    with pytest.raises(MeasureError, match=r"empty\.txt: empty file"):
        read_table(CASES / "empty.txt", ["frequency"])


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match=r"absent\.txt: cannot read"):
        read_table(tmp_path / "absent.txt", ["frequency"])


def test_too_few_rows(tmp_path):
    path = write_wrdata(tmp_path / "two.txt", {"frequency": [1e6, 2e6], "zmag": [1e3, 1e3]})
    with pytest.raises(MeasureError, match="2 data rows, at least 3"):
        read_table(path, ["zmag"])


def test_first_column_not_monotonic(tmp_path):
    path = write_wrdata(tmp_path / "loop.txt",
                        {"frequency": [1e6, 2e6, 3e6, 2.5e6], "zmag": [1e3, 1e3, 1e3, 1e3]})
    message = r"loop\.txt:5: first column 'frequency' is not strictly"
    with pytest.raises(MeasureError, match=message):
        read_table(path, ["zmag"])


def test_read_case_insensitive():
    table = read_table(CASES / "clamp_dc.txt", ["I-SWEEP", "V(OUT)"])
    assert table["I-SWEEP"][0] == 0.0 and table["I-SWEEP"][-1] == pytest.approx(-800e-6)
    assert table["V(OUT)"][-1] == pytest.approx(1.0)


def test_cli_truncated_spectrum():
    result, figures = run_cli("noise", CASES / "truncated_noise.txt", CASES / "rc_ac.txt",
                              "--column", "zmag")
    assert result.returncode == 2
    assert figures == {}
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    assert result.stderr.startswith("measure: ") and "truncated_noise.txt:6" in result.stderr


def cut_last_row(source, path):
    """The file with its last row cut off mid-number, as a run killed while writing leaves it."""
    text = source.read_text()
    path.write_text(text[:text.rstrip().rfind(" ")])
    return path


@pytest.mark.parametrize("which", ["noise", "ac"])
def test_cli_density_truncated(tmp_path, which):
    files = {"noise": CASES / "rc_noise.txt", "ac": CASES / "rc_ac.txt"}
    files[which] = cut_last_row(files[which], tmp_path / f"cut_{which}.txt")
    with pytest.raises(MeasureError, match="truncated"):
        read_table(files[which], ["frequency"])
    result, figures = run_cli("noise", files["noise"], files["ac"], "--column", "zmag")
    assert result.returncode == 2 and figures == {} and result.stdout == ""
    assert f"cut_{which}.txt:82" in result.stderr and "truncated" in result.stderr


def test_cli_density_ac_stops_in_band(tmp_path):
    table = read_table(CASES / "rc_ac.txt", ["frequency", "zmag"])
    kept = table["frequency"] <= 1e8
    path = write_wrdata(tmp_path / "short_ac.txt",
                        {"frequency": table["frequency"][kept], "zmag": table["zmag"][kept]})
    result, figures = run_cli("noise", CASES / "rc_noise.txt", path, "--column", "zmag")
    assert result.returncode == 2 and figures == {} and result.stdout == ""
    assert "short_ac.txt" in result.stderr and "not covered by the AC sweep" in result.stderr


def test_cli_band_not_covered():
    result, figures = run_cli("noise", CASES / "rc_noise.txt", CASES / "rc_ac.txt",
                              "--column", "zmag", "--to", 2e9)
    assert result.returncode == 2 and figures == {}
    assert "not covered" in result.stderr


def test_cli_sweep_ends_before_3db(tmp_path):
    freq = log_sweep(1e5, 1e8, 20)
    path = write_wrdata(tmp_path / "ac.txt",
                        {"frequency": freq, "zmag": 1e3 / np.abs(1 + 1j * freq / 150e6)})
    result, figures = run_cli("ac", path, "--column", "zmag")
    assert result.returncode == 2 and figures == {} and result.stdout == ""


# extracted wiring

def test_wiring_known_answer():
    totals = wiring(CASES / "wiring.spice", "core", ["in", "out"])
    assert totals["in"] == pytest.approx(3.5e-15, rel=1e-9)
    assert totals["out"] == pytest.approx(5.5e-15, rel=1e-9)


@pytest.mark.parametrize("token, value", [
    ("2f", 2e-15), ("1.5e-15", 1.5e-15), ("250a", 250e-18), ("3pF", 3e-12),
    ("1meg", 1e6), ("1m", 1e-3), ("2.5k", 2.5e3)])
def test_spice_values(token, value):
    assert spice_value(token) == pytest.approx(value, rel=1e-12)


def test_wiring_other_cell_not_counted():
    totals = wiring(CASES / "wiring.spice", "other", ["in"])
    assert totals["in"] == pytest.approx(100e-15, rel=1e-9)


def test_cli_wiring_figures():
    result, figures = run_cli("wiring", CASES / "wiring.spice", "--cell", "core", "--nets", "in", "out")
    assert result.returncode == 0
    assert figures == pytest.approx({"in_wiring_ff": 3.5, "out_wiring_ff": 5.5})


def test_wiring_schematic_netlist_fails():
    with pytest.raises(MeasureError, match="no capacitor on in"):
        wiring(ROOT / "cells" / "tia_core.sp", "tia_core", ["in", "out"])


def test_wiring_unknown_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit 'nothere'"):
        wiring(CASES / "wiring.spice", "nothere", ["in"])


def test_cli_wiring_garbled_value():
    result, figures = run_cli("wiring", CASES / "wiring_garbled.spice", "--cell", "core",
                              "--nets", "in")
    assert result.returncode == 2 and figures == {}
    assert "wiring_garbled.spice:4" in result.stderr


# wiring that an assembly adds to its leaves' nets

def test_added_known_answer():
    leaf = [(CASES / "wiring.spice", "core", "in")]
    assert added_wiring(CASES / "wiring_macro.spice", "top", "in", leaf) == pytest.approx(1e-15, rel=1e-9)
    leaf = [(CASES / "wiring.spice", "core", "out")]
    assert added_wiring(CASES / "wiring_macro.spice", "top", "out", leaf) == pytest.approx(0.5e-15, rel=1e-9)


def test_added_joined_leaves_less_than_own_fails():
    leaves = [(CASES / "wiring.spice", "core", "in"), (CASES / "wiring.spice", "other", "in")]
    with pytest.raises(MeasureError, match="less than its leaves"):
        added_wiring(CASES / "wiring_macro.spice", "top", "in", leaves)


def test_cli_added_within_and_over_budget():
    leaf = f"{CASES / 'wiring.spice'}:core:in"
    result, figures = run_cli("added", CASES / "wiring_macro.spice", "--cell", "top", "--net", "in",
                              "--leaves", leaf, "--name", "in", "--max-ff", "10")
    assert result.returncode == 0 and figures == pytest.approx({"in_added_ff": 1.0})
    result, figures = run_cli("added", CASES / "wiring_macro.spice", "--cell", "top", "--net", "in",
                              "--leaves", leaf, "--name", "in", "--max-ff", "0.5")
    assert result.returncode == 2 and "over its 0.5 fF budget" in result.stderr


def test_cli_added_missing_leaf_fails():
    result, figures = run_cli("added", CASES / "wiring_macro.spice", "--cell", "top", "--net", "in",
                              "--leaves", f"{CASES / 'missing.spice'}:core:in", "--name", "in")
    assert result.returncode == 2 and figures == {} and "cannot read" in result.stderr
