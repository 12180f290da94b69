"""The model bench: one corner's block simulations, each range's model from them, its figures."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import link, ranging, tia
from model.measure import MeasureError, bandwidth, read_table

ROOT = Path(__file__).resolve().parents[1]
# deck and the file it writes
DECKS = {"ports_hi": ("model_ports.sp", "ports.txt"),
         "noise": ("model_noise.sp", "noise.txt"),
         "closed_hi": ("model_closed_hi.sp", "ac.txt"),
         "ports_mid": ("model_ports_mid.sp", "ports.txt"),
         "closed_mid": ("model_closed_mid.sp", "ac.txt"),
         "ports_lo": ("model_ports_lo.sp", "ports.txt"),
         "closed_lo": ("model_closed_lo.sp", "ac.txt"),
         "kick": ("detect_kick.sp", "kick.txt")}

# the model runs detect_kick itself, cut from 200 ns to 100 ns: from the second
# clock period on each period's kick repeats to 0.1%, so the last two periods
# give detect_kick's five-period figure (32.91 against 32.90 uV at ff_cold,
# checked when the deck's cap was 10 ps)
SHORTENED = {"kick": ("tran 50p 200n", "tran 50p 100n")}

# the clock's kick on out, high range and dark, over the last two clock
# periods of the shortened detect_kick, after the detector's flops have taken
# their first edges; the detect_kick row reads five, to the same figure
KICK_WINDOW_S = (60e-9, 100e-9)


class Range(NamedTuple):
    prefix: str       # of its figures
    ports: str        # its decks
    closed: str
    photodiode: str   # on in, in both decks


# The amplifier's noise is read once, in the high range, for all three: in and
# ing are AC-grounded there, so the range only loads out, and at tt the mid
# range's e_n reads within 0.2% of the high range's.
RANGES = {"hi": Range("", "ports_hi", "closed_hi", "photodiode"),
          "mid": Range("mid_", "ports_mid", "closed_mid", "photodiode_large"),
          "lo": Range("lo_", "ports_lo", "closed_lo", "photodiode")}

SWEEP_HZ = (1e5, 1e10)
LIB_LINE = re.compile(r"^\s*\.lib\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# default link: 200 Mb/s NRZ, so that the specified 150 MHz is 0.75 of the
# bit rate, a little above the usual 0.7 for NRZ; PRBS-15 at Q = 7
BIT_RATE = 200e6
PRBS_ORDER = 15
Q = 7.0

# the model's output noise is evaluated this densely before the receiver
# filter, so that the filter's roll-off is not left to interpolation
RECEIVER_POINTS_PER_DECADE = 400


class BenchError(RuntimeError):
    """A simulation that failed or left no usable result."""


def spiceinit(header):
    """ngspice start-up for the run folder: the kit's compact models and our benches."""
    libraries = LIB_LINE.findall(Path(header).read_text())
    if not libraries:
        raise BenchError(f"{header}: no .lib line to find the kit's models by")
    osdi = Path(libraries[0]).parent.parent / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise BenchError(f"{osdi / name}: compact model missing")
        lines.append(f"osdi {osdi / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT / 'benches'} )")
    return "\n".join(lines) + "\n"


def simulate(run, name, header, netlist):
    """Run one deck in the run folder, with the corner's header and netlist after its title.

    The result file must be written afresh. Decks of different ranges write
    the same file, so it is kept as NAME.txt, which must be no other deck's file.
    """
    deck_name, result = DECKS[name]
    title, _, body = (ROOT / "benches" / deck_name).read_text().partition("\n")
    if not title.startswith("*"):
        raise BenchError(f"{deck_name}: first line is not a title")
    if name in SHORTENED:
        old, new = SHORTENED[name]
        if body.count(old) != 1:
            raise BenchError(f"{deck_name}: '{old}' is not there once, so it cannot be cut to '{new}'")
        body = body.replace(old, new)
    deck = run / deck_name
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    output = ngspice(run, deck, name, result)
    kept = run / f"{name}.txt"
    output.replace(kept)
    return kept


def ngspice(run, deck, name, result):
    """Run a deck in the run folder, logged to NAME.log; the file it must write afresh."""
    output = run / result
    output.unlink(missing_ok=True)
    with open(run / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    failure = re.search(r"^.*\berror\b.*$", (run / f"{name}.log").read_text(),
                        re.IGNORECASE | re.MULTILINE)
    if status != 0 or failure:
        detail = failure.group(0).strip() if failure else f"exit status {status}"
        raise BenchError(f"{deck.name}: ngspice failed ({detail}); see {name}.log")
    if not output.is_file():
        raise BenchError(f"{deck.name}: no {result} written; see {name}.log")
    return output


def require_sweep(path, freq, low=SWEEP_HZ[0], high=SWEEP_HZ[1]):
    """A file that stops before the sweep's end is short."""
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise MeasureError(f"{path}: covers {freq[0]:g} to {freq[-1]:g} Hz, not the"
                           f" {low:g} to {high:g} Hz needed (short file)")


class Result(NamedTuple):
    parameters: tia.Parameters
    model: tia.Figures
    bw_xtor: float
    budget: link.Budget
    noise: tuple


def evaluate(ports, noise, closed, temp_c, kick_v=0.0, bit_rate=BIT_RATE, order=PRBS_ORDER, q=Q):
    """One range's parameters and figures from its ports, noise and closed-loop files."""
    freq, y = tia.read_admittances(ports)
    require_sweep(ports, freq)
    noise_freq, e_n = tia.read_input_noise(noise)
    require_sweep(noise, noise_freq)
    response = read_table(closed, ["frequency", "zt"])
    require_sweep(closed, response["frequency"])

    parameters = tia.from_admittances(freq, y, temp_c)
    model = tia.figures(parameters, noise_freq, e_n)
    _, bw_xtor, _ = bandwidth(response["frequency"], response["zt"], tia.MID_HZ)

    # eye and noise through the receiver filter
    grid = receiver_grid()
    out_density = tia.output_noise(parameters, grid, tia.spectrum_at(noise_freq, e_n, grid))
    budget = link.receiver_budget(lambda f: tia.transimpedance(parameters, f), grid, out_density,
                                  bit_rate, order=order, q=q, kick_v=kick_v)
    return Result(parameters, model, bw_xtor, budget, (noise_freq, e_n))


def receiver_grid():
    """Frequencies over the receiver's noise band at RECEIVER_POINTS_PER_DECADE."""
    low, high = link.RECEIVER_NOISE_HZ
    return np.geomspace(low, high, round(RECEIVER_POINTS_PER_DECADE * math.log10(high / low)) + 1)


def evaluate_ranges(files, temp_c, kick_v=0.0):
    """Every range's result from the run's files by deck name.

    The kick is measured in the high range and taken off every range's eye.
    """
    return {key: evaluate(files[deck.ports], files["noise"], files[deck.closed], temp_c, kick_v)
            for key, deck in RANGES.items()}


def range_figures(result):
    """One range's figures by name, model first."""
    p, model, bw_xtor, budget = result.parameters, result.model, result.bw_xtor, result.budget
    return [
        ("bw_mhz", model.bw_hz / 1e6),
        ("bw_xtor_mhz", bw_xtor / 1e6),
        ("bw_error_pct", 100 * abs(model.bw_hz - bw_xtor) / bw_xtor),
        ("zt_dbohm", 20 * math.log10(model.zt_ohm)),
        ("peaking_db", model.peaking_db),
        ("in_rms_na", model.in_rms_a * 1e9),
        ("a0", model.a0),
        ("crossover_mhz", model.crossover_hz / 1e6),
        ("pm_deg", model.pm_deg),
        ("ct_ff", p.c_t * 1e15),
        ("cf_ff", p.c_f * 1e15),
        ("cout_ff", p.c_out * 1e15),
        ("rf_kohm", p.r_f / 1e3),
        ("gm_ms", p.gm * 1e3),
        ("go_ms", p.g_o * 1e3),
        ("mirror_pole_ghz", p.f_pole / 1e9),
        ("mirror_zero_ghz", p.f_zero / 1e9),
        ("eye_kohm", budget.opening_ohm / 1e3),
        ("isi_pct", budget.isi_pct),
        ("receiver_noise_uv", budget.noise_v * 1e6),
        ("kick_uv", budget.kick_v * 1e6),
        ("sens_ua_pp", budget.i_pp * 1e6),
    ]


def report(results, e_n_at_100mhz):
    """Figures by name: each range's, the high range's without a prefix, then the shared ones."""
    pairs = []
    for key, result in results.items():
        pairs += [(RANGES[key].prefix + name, value) for name, value in range_figures(result)]

    # the mid range on the standard photodiode, for its margin
    small = tia.on_photodiode(results["mid"].parameters, RANGES["mid"].photodiode, "photodiode")
    _, small_bw, _ = tia.response(small)
    _, small_pm = tia.phase_margin(small)

    budget = results["hi"].budget
    pairs += [
        ("mid_small_bw_mhz", small_bw / 1e6),
        ("mid_small_pm_deg", small_pm),
        ("en_nv", e_n_at_100mhz * 1e9),
        ("bit_rate_mbps", budget.bit_rate / 1e6),
        ("prbs_order", budget.order),
        ("q", budget.q),
    ]
    return {name: float(value) for name, value in pairs}


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set (run it through signoff)", file=sys.stderr)
        return 2

    try:
        (run / ".spiceinit").write_text(spiceinit(header))
        files = {name: simulate(run, name, header, netlist) for name in DECKS}
        kick_v, _ = ranging.kick(files["kick"], *KICK_WINDOW_S)
        results = evaluate_ranges(files, temp_c, kick_v)
        noise_freq, e_n = results["hi"].noise
        figures = report(results, float(np.interp(8.0, np.log10(noise_freq), e_n)))
    except (BenchError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    parameters = {key: result.parameters.as_dict() for key, result in results.items()}
    (run / "model.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters,
         "figures": figures}, indent=1) + "\n")
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
