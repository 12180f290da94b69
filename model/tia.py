"""Small-signal model of the shunt-feedback TIA: transimpedance, loop gain and noise."""

import math
from dataclasses import asdict, dataclass, replace

import numpy as np
from scipy.optimize import least_squares

from model.measure import MeasureError, bandwidth, integrate_noise, read_table

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# where the admittances are read
LOW_HZ = 1e6
CAP_BAND_HZ = (10e6, 1e9)
MIRROR_BAND_HZ = (1e6, 3e9)

# where the model is evaluated
MID_HZ = 1e6
NOISE_BAND_HZ = (1e6, 200e6)
GRID_HZ = np.geomspace(1e5, 1e10, 1001)

# the benches' photodiodes, junction and pad (benches/include/photodiode.sp)
PHOTODIODES = {"photodiode": 0.1e-12 + 0.15e-12, "photodiode_large": 0.5e-12 + 0.15e-12}


@dataclass(frozen=True)
class Parameters:
    """The stage at one corner in one range: input node, amplifier and feedback."""

    c_t: float       # input node, photodiode included (F)
    r_f: float       # feedback resistor and its switch (ohm)
    c_f: float       # C_F,eff: feedback capacitor, Cgd of M2, in-to-out wiring (F)
    gm: float        # pair transconductance at low frequency (S)
    g_o: float       # output conductance (S)
    c_out: float     # output node, load included (F)
    f_pole: float    # mirror node pole (Hz)
    f_zero: float    # mirror node zero (Hz)
    temp_c: float = 27.0

    def as_dict(self):
        return asdict(self)


def on_photodiode(p, fitted, other):
    """The stage fitted with one photodiode, on another: C_T moves by their difference.

    The photodiode is a capacitance from in to ground, so nothing else moves.
    """
    for name in (fitted, other):
        if name not in PHOTODIODES:
            raise ValueError(f"no photodiode '{name}' (photodiodes: {', '.join(PHOTODIODES)})")
    c_t = p.c_t + PHOTODIODES[other] - PHOTODIODES[fitted]
    if not c_t > 0:
        raise ValueError(f"C_T of {c_t:g} F on {other}: was the stage fitted with {fitted}?")
    return replace(p, c_t=c_t)


def _s(freq):
    return 2j * math.pi * np.asarray(freq, dtype=float)


def transconductance(p, s):
    """gm with the mirror's pole-zero pair: the M1 half arrives late."""
    return p.gm * (1 + s / (2 * math.pi * p.f_zero)) / (1 + s / (2 * math.pi * p.f_pole))


def feedback(p, s):
    """Y_F = 1/Z_F, Z_F = (R + R_switch) || C_F,eff."""
    return 1 / p.r_f + s * p.c_f


def _determinant(p, s):
    """Nodal determinant of the input and output nodes, loop closed.

    Input node: (s C_T + Y_F) V_x - Y_F V_o = I_x
    Output node: (G - Y_F) V_x + (g_o + s C_out + Y_F) V_o = I_o
    """
    y_f = feedback(p, s)
    g = transconductance(p, s)
    return (s * p.c_t + y_f) * (p.g_o + s * p.c_out) + y_f * (s * p.c_t + g)


def transimpedance(p, freq):
    """Z_T(s) = V_o / I_x, inverting."""
    s = _s(freq)
    return -(transconductance(p, s) - feedback(p, s)) / _determinant(p, s)


def loop_gain(p, freq):
    """T(s), broken at the transconductor's control input; T(0) = gm/g_o."""
    s = _s(freq)
    y_f = feedback(p, s)
    open_determinant = (s * p.c_t + y_f) * (p.g_o + s * p.c_out) + s * p.c_t * y_f
    return transconductance(p, s) * y_f / open_determinant


def noise_gains(p, freq):
    """Output voltage per unit of each noise source.

    The amplifier's e_n acts at the transconductor's input, behind C_T, so the
    whole input node shapes it. The feedback resistor's current flows from the
    input node to the output node.
    """
    s = _s(freq)
    g = transconductance(p, s)
    y_f = feedback(p, s)
    determinant = _determinant(p, s)
    from_en = -(s * p.c_t + y_f) * g / determinant
    from_ir = (g + s * p.c_t) / determinant
    return from_en, from_ir


def spectrum_at(noise_freq, e_n, freq):
    """The amplifier's e_n at freq, log-log between the noise bench's points.

    freq must lie inside the bench's sweep: nothing is extrapolated.
    """
    noise_freq = np.asarray(noise_freq, dtype=float)
    e_n = np.asarray(e_n, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if noise_freq.ndim != 1 or noise_freq.shape != e_n.shape or noise_freq.size < 2:
        raise MeasureError("spectrum_at: frequency and e_n must be 1-D of equal length, 2 or more")
    if np.any(noise_freq <= 0) or np.any(np.diff(noise_freq) <= 0) or np.any(e_n <= 0):
        raise MeasureError("spectrum_at: frequency must increase and e_n must be positive")
    if freq.min() < noise_freq[0] * (1 - 1e-6) or freq.max() > noise_freq[-1] * (1 + 1e-6):
        raise MeasureError(
            f"spectrum_at: {freq.min():g} to {freq.max():g} Hz asked of a spectrum from"
            f" {noise_freq[0]:g} to {noise_freq[-1]:g} Hz")
    return 10 ** np.interp(np.log10(freq), np.log10(noise_freq), np.log10(e_n))


def output_noise(p, freq, e_n):
    """Output noise density (V/rtHz) from 4kT/R_F and the amplifier's e_n (V/rtHz)."""
    from_en, from_ir = noise_gains(p, freq)
    i_r_squared = 4 * BOLTZMANN * (p.temp_c + KELVIN) / p.r_f
    return np.sqrt(np.abs(from_ir) ** 2 * i_r_squared + np.abs(from_en) ** 2 * np.asarray(e_n) ** 2)


def phase_margin(p, freq=GRID_HZ):
    """Loop gain's unity crossing (Hz) and phase margin (deg)."""
    gain = loop_gain(p, freq)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("phase_margin: loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError(f"phase_margin: no unity crossing up to {freq[-1]:g} Hz")
    k = below[0]
    log_f = np.log10(freq[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    crossing = 10 ** np.interp(0.0, log_m[::-1], log_f[::-1])
    phase = np.unwrap(np.angle(gain))
    phase_at = np.interp(math.log10(crossing), np.log10(freq), phase)
    return float(crossing), float(180 + math.degrees(phase_at))


@dataclass(frozen=True)
class Figures:
    zt_ohm: float
    bw_hz: float
    peaking_db: float
    a0: float
    crossover_hz: float
    pm_deg: float
    in_rms_a: float


def response(p, freq=GRID_HZ):
    """Midband |Z_T| (ohm), -3 dB bandwidth (Hz) and peaking (dB)."""
    return bandwidth(freq, np.abs(transimpedance(p, freq)), MID_HZ)


def figures(p, noise_freq, e_n, freq=GRID_HZ):
    """Midband Z_T, bandwidth, peaking, loop margin and input-referred rms noise."""
    zt, bw, peaking = response(p, freq)
    crossover, pm = phase_margin(p, freq)
    a0 = float(np.abs(loop_gain(p, [MID_HZ / 100])[0]))
    return Figures(zt, bw, peaking, a0, crossover, pm, input_noise(p, noise_freq, e_n))


def input_noise(p, noise_freq, e_n):
    """Output rms over the noise band, over midband |Z_T|, as the transistor bench reads it (A)."""
    out_rms = integrate_noise(noise_freq, output_noise(p, noise_freq, e_n), *NOISE_BAND_HZ)
    return out_rms / float(np.abs(transimpedance(p, [MID_HZ])[0]))


# parameters from the opened core's admittances

def _band(freq, low, high):
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"admittances: fewer than 3 points between {low:g} and {high:g} Hz")
    return inside


def _at(freq, values, at):
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"admittances: {at:g} Hz is outside the data")
    log_f = np.log10(freq)
    return np.interp(math.log10(at), log_f, values.real) + 1j * np.interp(math.log10(at), log_f, values.imag)


def _capacitance(freq, admittance):
    """Mean of Im(Y)/w over the capacitance band."""
    inside = _band(freq, *CAP_BAND_HZ)
    return float(np.mean(admittance.imag[inside] / (2 * math.pi * freq[inside])))


def _mirror(freq, shape):
    """Pole and zero of G(s)/gm, fitted in the complex plane."""
    inside = _band(freq, *MIRROR_BAND_HZ)
    s = _s(freq[inside])
    target = shape[inside]

    def residual(log_hz):
        pole, zero = 2 * math.pi * 10 ** log_hz
        error = (1 + s / zero) / (1 + s / pole) - target
        return np.concatenate((error.real, error.imag))

    fit = least_squares(residual, x0=[9.0, 9.3], bounds=([7.0, 7.0], [11.0, 11.0]),
                        xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not fit.success:
        raise MeasureError(f"admittances: mirror pole-zero fit failed ({fit.message})")
    pole, zero = 10 ** fit.x
    return float(pole), float(zero)


def from_admittances(freq, y, temp_c):
    """Parameters of one range from the 3x3 Y matrix of the core opened at ing.

    Only the selected branch's switch is on, so Y_F,eff gives that range's R_F
    and C_F,eff (the other branches add their off switches' few fF), and Y_x
    holds the photodiode that the deck put on in.
    Ports 1 in, 2 ing, 3 out; y[k, i, j] is the current into port i per volt
    on port j. Joining in and ing gives the input node x:
      Y_F,eff = -(Y13 + Y23)           in-to-out, C_F,eff and R_F
      G(s)    = Y31 + Y32 + Y_F,eff    forward, Cgd's feed-through removed
      Y_x     = Y11 + Y12 + Y21 + Y22 - Y_F,eff   input node to ground
      Y_o     = Y33 - Y_F,eff          output node to ground
    """
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    if y.shape != (freq.size, 3, 3):
        raise MeasureError(f"admittances: expected {freq.size} 3x3 matrices, got {y.shape}")
    y_f = -(y[:, 0, 2] + y[:, 1, 2])
    forward = y[:, 2, 0] + y[:, 2, 1] + y_f
    y_x = y[:, 0, 0] + y[:, 0, 1] + y[:, 1, 0] + y[:, 1, 1] - y_f
    y_o = y[:, 2, 2] - y_f

    conductance = _at(freq, y_f, LOW_HZ).real
    gm = _at(freq, forward, LOW_HZ).real
    g_o = _at(freq, y_o, LOW_HZ).real
    for name, value in (("1/R_F", conductance), ("gm", gm), ("g_o", g_o)):
        if not value > 0:
            raise MeasureError(f"admittances: {name} is not positive ({value:g} S)")
    pole, zero = _mirror(freq, forward / gm)
    parameters = Parameters(
        c_t=_capacitance(freq, y_x), r_f=1 / conductance, c_f=_capacitance(freq, y_f),
        gm=gm, g_o=g_o, c_out=_capacitance(freq, y_o), f_pole=pole, f_zero=zero, temp_c=temp_c)
    for name in ("c_t", "c_f", "c_out"):
        if not getattr(parameters, name) > 0:
            raise MeasureError(f"admittances: {name} is not positive")
    return parameters


def read_admittances(path):
    """Frequency and Y matrix from the model_ports bench's wrdata file."""
    names = [f"y{i}{j}_{part}" for i in (1, 2, 3) for j in (1, 2, 3) for part in ("re", "im")]
    table = read_table(path, ["frequency", *names])
    y = np.empty((table["frequency"].size, 3, 3), dtype=complex)
    for i in range(3):
        for j in range(3):
            y[:, i, j] = table[f"y{i + 1}{j + 1}_re"] + 1j * table[f"y{i + 1}{j + 1}_im"]
    return table["frequency"], y


def read_input_noise(path):
    """Frequency and the amplifier's e_n (V/rtHz) from the model_noise bench."""
    table = read_table(path, ["frequency", "inoise_spectrum"])
    return table["frequency"], table["inoise_spectrum"]
