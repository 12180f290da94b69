"""Link budget of the TIA: NRZ eye from its transfer, receiver filter, Q and sensitivity."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc, erfcinv

from model.measure import integrate_noise

# ITU-T O.150 feedback taps: x^order + x^tap + 1
TAPS = {7: 6, 9: 5, 11: 9, 15: 14, 23: 18, 31: 28}

# receiver filter, a fourth-order Bessel-Thomson with its -3 dB point at 0.75 of the bit rate
RECEIVER_RATIO = 0.75
RECEIVER_NOISE_HZ = (1e6, 1e9)

# theta_4(s) = s^4 + 10 s^3 + 45 s^2 + 105 s + 105, unit group delay at DC
BESSEL_4 = np.array([1.0, 10.0, 45.0, 105.0, 105.0])


def _bessel_gain(s):
    """theta_4(0) / theta_4(s), s in units of the inverse group delay."""
    return BESSEL_4[-1] / np.polyval(BESSEL_4, s)


# the unit-delay polynomial's -3 dB frequency, 2.1139 rad/s
BESSEL_4_CORNER = brentq(lambda w: abs(_bessel_gain(1j * w)) - 1 / math.sqrt(2), 1.0, 4.0,
                         xtol=1e-14)


@dataclass
class Eye:
    offset: int
    opening: float
    mean_one: float
    mean_zero: float
    isi_pct: float
    polarity: int


@dataclass
class Budget:
    bit_rate: float
    order: int
    q: float
    ber: float
    midband_ohm: float
    opening_ohm: float
    isi_pct: float
    noise_v: float
    kick_v: float
    receiver_hz: float
    i_pp: float
    i_avg: float
    offset: int
    samples_per_bit: int
    bits: np.ndarray
    time: np.ndarray
    output: np.ndarray
    pulse_time: np.ndarray
    pulse_output: np.ndarray


def prbs(order=15):
    """One period of the O.150 PRBS from a Fibonacci LFSR seeded with ones, as 0/1 int8.

    O.150 sends orders 15, 23 and 31 inverted; that inversion is left out so
    every order keeps the m-sequence balance of one more 1 than 0.
    """
    if order == 31:
        raise ValueError("PRBS-31 has 2**31 - 1 bits, too long to hold in memory; use 23 or less")
    if order not in TAPS:
        raise ValueError(f"no O.150 PRBS of order {order}; orders are {sorted(TAPS)}")
    length = 2**order - 1
    bits = np.ones(length, dtype=np.int8)

    # b[k] = b[k - order] ^ b[k - tap]. Squaring the polynomial over GF(2)
    # doubles both lags, so each pass fills a block as long as the short lag.
    filled = order
    while filled < length:
        scale = 1 << ((filled // order).bit_length() - 1)
        long_lag, short_lag = order * scale, TAPS[order] * scale
        end = min(filled + short_lag, length)
        bits[filled:end] = (bits[filled - long_lag:end - long_lag]
                            ^ bits[filled - short_lag:end - short_lag])
        filled = end
    return bits


def nrz_response(bits, transfer, bit_rate, samples_per_bit=32):
    """Periodic steady-state output of a 0/1 A NRZ current through transfer.

    Each bit is samples_per_bit equal samples; once filtered, its edges lie
    half a sample before its first sample.
    """
    step = 1.0 / (bit_rate * samples_per_bit)
    current = np.repeat(np.asarray(bits, dtype=float), samples_per_bit)
    count = current.size
    freq = np.fft.rfftfreq(count, step)
    output = np.fft.irfft(np.fft.rfft(current) * transfer(freq), count)
    return np.arange(count) * step, output


def pulse_response(transfer, bit_rate, samples_per_bit=32, span_bits=64):
    """Output for one isolated 1 A bit, over span_bits."""
    bits = np.zeros(span_bits, dtype=np.int8)
    bits[0] = 1
    return nrz_response(bits, transfer, bit_rate, samples_per_bit)


def eye(output, bits, samples_per_bit, max_delay_bits=8, polarity=None):
    """Fold the periodic output onto its bits at the offset of widest opening.

    polarity None takes the sign from the offset where the '1' and '0' means differ most.
    """
    bits = np.asarray(bits).astype(bool)
    if len(output) != bits.size * samples_per_bit:
        raise ValueError(f"{len(output)} samples for {bits.size} bits of {samples_per_bit}")
    if bits.all() or not bits.any():
        raise ValueError("an eye needs both ones and zeros")

    # levels at every offset
    output = np.asarray(output, dtype=float)
    starts = np.arange(bits.size) * samples_per_bit
    levels = []
    for offset in range(max_delay_bits * samples_per_bit + 1):
        sampled = output.take(starts + offset, mode="wrap")
        ones, zeros = sampled[bits], sampled[~bits]
        levels.append((ones.min(), ones.max(), ones.mean(), zeros.min(), zeros.max(), zeros.mean()))
    low_one, high_one, mean_one, low_zero, high_zero, mean_zero = np.array(levels).T

    # widest opening
    if polarity is None:
        swing = mean_one - mean_zero
        polarity = 1 if swing[np.argmax(np.abs(swing))] >= 0 else -1
    opening = low_one - high_zero if polarity > 0 else low_zero - high_one
    best = int(np.argmax(opening))
    height = polarity * (mean_one[best] - mean_zero[best])
    return Eye(offset=best, opening=float(opening[best]), mean_one=float(mean_one[best]),
               mean_zero=float(mean_zero[best]),
               isi_pct=float(100.0 * (1.0 - opening[best] / height)), polarity=polarity)


def ber_from_q(q):
    return 0.5 * erfc(np.asarray(q) / math.sqrt(2.0))


def q_from_ber(ber):
    return math.sqrt(2.0) * erfcinv(2.0 * np.asarray(ber))


def sensitivity(opening_ohm, noise_v, q=7.0, kick_v=0.0):
    """Peak-to-peak photocurrent for Q at the decision point, equal noise on both levels.

    I_pp = 2 (Q sigma_out + kick) / (eye opening per ampere). The clock's kick
    is a peak that can move either level towards the threshold, so it comes
    off each half of the eye.
    """
    if opening_ohm <= 0:
        return math.inf
    return 2.0 * (q * noise_v + kick_v) / opening_ohm


def bessel_thomson(freq, corner_hz):
    """Fourth-order Bessel-Thomson low-pass, |H| = 1/sqrt(2) at corner_hz.

    H(f) = theta_4(0) / theta_4(j w_c f / corner_hz), w_c the unit-delay
    polynomial's own -3 dB frequency.
    """
    if not corner_hz > 0:
        raise ValueError(f"bessel_thomson: corner must be positive, not {corner_hz:g} Hz")
    return _bessel_gain(1j * BESSEL_4_CORNER * np.asarray(freq, dtype=float) / corner_hz)


def receiver_noise(freq, density, corner_hz, band=RECEIVER_NOISE_HZ):
    """RMS of an output noise density (V/rtHz) through the receiver filter over band.

    sigma_out^2 = integral of S_out(f) |H(f)|^2 df. Sample the density densely:
    the product is interpolated between its points.
    """
    filtered = np.asarray(density, dtype=float) * np.abs(bessel_thomson(freq, corner_hz))
    return integrate_noise(freq, filtered, *band)


def _budget(transfer, noise_v, bit_rate, order, q, samples_per_bit, receiver_hz, kick_v=0.0):
    """Eye and pulse through transfer, and the current for Q against noise_v at the decision."""
    midband_ohm = float(np.abs(transfer(np.array([bit_rate / 1000.0])))[0])
    polarity = 1 if transfer(np.zeros(1))[0].real >= 0 else -1

    bits = prbs(order)
    time, output = nrz_response(bits, transfer, bit_rate, samples_per_bit)
    folded = eye(output, bits, samples_per_bit, polarity=polarity)
    pulse_time, pulse_output = pulse_response(transfer, bit_rate, samples_per_bit)

    i_pp = sensitivity(folded.opening, noise_v, q, kick_v)
    return Budget(bit_rate=bit_rate, order=order, q=q, ber=float(ber_from_q(q)),
                  midband_ohm=midband_ohm, opening_ohm=folded.opening, isi_pct=folded.isi_pct,
                  noise_v=noise_v, kick_v=kick_v, receiver_hz=receiver_hz, i_pp=i_pp, i_avg=i_pp / 2.0,
                  offset=folded.offset, samples_per_bit=samples_per_bit, bits=bits, time=time,
                  output=output, pulse_time=pulse_time, pulse_output=pulse_output)


def budget(transfer, noise_rms_a, bit_rate, order=15, q=7.0, samples_per_bit=32):
    """Eye on the TIA's output with no receiver filter; noise input-referred at midband.

    Midband is |transfer| at bit_rate/1000, and sigma_out = noise_rms_a x midband.
    """
    midband_ohm = float(np.abs(transfer(np.array([bit_rate / 1000.0])))[0])
    return _budget(transfer, noise_rms_a * midband_ohm, bit_rate, order, q, samples_per_bit,
                   receiver_hz=math.inf)


def receiver_budget(transfer, noise_freq, out_density, bit_rate, order=15, q=7.0,
                    samples_per_bit=32, kick_v=0.0):
    """Eye and noise both through the receiver filter at RECEIVER_RATIO x bit_rate.

    The eye is that of transfer(f) H(f); the noise is out_density (V/rtHz on
    noise_freq) through H, integrated over RECEIVER_NOISE_HZ. kick_v, the
    clock's measured peak kick on out, is taken off the eye unfiltered.
    """
    corner_hz = RECEIVER_RATIO * bit_rate
    noise_v = receiver_noise(noise_freq, out_density, corner_hz)
    return _budget(lambda freq: transfer(freq) * bessel_thomson(freq, corner_hz), noise_v,
                   bit_rate, order, q, samples_per_bit, receiver_hz=corner_hz, kick_v=kick_v)
