"""Link budget of the TIA: NRZ eye from its transfer, Q and sensitivity."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.special import erfc, erfcinv

# ITU-T O.150 feedback taps: x^order + x^tap + 1
TAPS = {7: 6, 9: 5, 11: 9, 15: 14, 23: 18, 31: 28}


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


def sensitivity(opening_ohm, noise_rms_a, midband_ohm, q=7.0):
    """Peak-to-peak photocurrent for Q at the decision point, equal noise on both levels."""
    if opening_ohm <= 0:
        return math.inf
    sigma = noise_rms_a * midband_ohm
    return 2.0 * q * sigma / opening_ohm


def budget(transfer, noise_rms_a, bit_rate, order=15, q=7.0, samples_per_bit=32):
    """Eye, pulse and sensitivity at one bit rate; midband is |transfer| at bit_rate/1000."""
    midband_ohm = float(np.abs(transfer(np.array([bit_rate / 1000.0])))[0])
    polarity = 1 if transfer(np.zeros(1))[0].real >= 0 else -1

    bits = prbs(order)
    time, output = nrz_response(bits, transfer, bit_rate, samples_per_bit)
    folded = eye(output, bits, samples_per_bit, polarity=polarity)
    pulse_time, pulse_output = pulse_response(transfer, bit_rate, samples_per_bit)

    i_pp = sensitivity(folded.opening, noise_rms_a, midband_ohm, q)
    return Budget(bit_rate=bit_rate, order=order, q=q, ber=float(ber_from_q(q)),
                  midband_ohm=midband_ohm, opening_ohm=folded.opening, isi_pct=folded.isi_pct,
                  i_pp=i_pp, i_avg=i_pp / 2.0, offset=folded.offset,
                  samples_per_bit=samples_per_bit, bits=bits, time=time, output=output,
                  pulse_time=pulse_time, pulse_output=pulse_output)
