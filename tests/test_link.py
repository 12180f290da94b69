"""Tests of model/link.py: PRBS properties, closed-form eyes and Q."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.link import (  # noqa: E402
    RECEIVER_NOISE_HZ, TAPS, ber_from_q, bessel_thomson, budget, eye, nrz_response, prbs,
    pulse_response, q_from_ber, receiver_budget, receiver_noise, sensitivity)
from model.measure import MeasureError  # noqa: E402

BIT_RATE = 200e6
UNIT = 1.0 / BIT_RATE
OHM = 5700.0


def single_pole(resistance, pole_hz):
    return lambda freq: resistance / (1.0 + 1j * np.asarray(freq) / pole_hz)


def flat(resistance):
    return lambda freq: np.full(np.shape(freq), resistance, dtype=complex)


def register_prbs(order):
    """Bit-by-bit Fibonacci register: stages order and tap feed stage 1."""
    tap = TAPS[order]
    mask = (1 << order) - 1
    state = mask
    bits = []
    for _ in range(2**order - 1):
        out = (state >> (order - 1)) & 1
        feedback = out ^ ((state >> (tap - 1)) & 1)
        state = ((state << 1) | feedback) & mask
        bits.append(out)
    return np.array(bits)


def circular_runs(bits, value):
    start = int(np.flatnonzero(bits != np.roll(bits, 1))[0])
    rolled = np.roll(bits, -start)
    edges = np.flatnonzero(np.diff(np.r_[rolled, 1 - rolled[-1]]) != 0) + 1
    lengths = np.diff(np.r_[0, edges])
    firsts = rolled[np.r_[0, edges[:-1]]]
    return lengths[firsts == value]


# prbs

@pytest.mark.parametrize("order", [7, 9, 11, 15])
def test_prbs_matches_register(order):
    bits = prbs(order)
    assert bits.dtype.kind == "i"
    assert np.array_equal(bits, register_prbs(order))


def test_prbs7_state_cycle():
    bits = prbs(7)
    assert bits.size == 127
    assert np.array_equal(bits, np.roll(bits, 7) ^ np.roll(bits, 6))

    windows = np.stack([np.roll(bits, -k) for k in range(7)], axis=1)
    states = windows @ (1 << np.arange(7))
    assert len(set(states.tolist())) == 127
    assert 0 not in states


@pytest.mark.parametrize("order", [7, 15])
def test_prbs_balance_and_runs(order):
    bits = prbs(order)
    assert bits.size == 2**order - 1
    assert bits.sum() == 2 ** (order - 1)
    assert (bits == 0).sum() == 2 ** (order - 1) - 1
    assert circular_runs(bits, 1).max() == order
    assert circular_runs(bits, 0).max() == order - 1


def test_prbs23_length_and_recurrence():
    bits = prbs(23)
    assert bits.size == 2**23 - 1
    assert bits.sum() == 2**22
    assert np.array_equal(bits, np.roll(bits, 23) ^ np.roll(bits, 18))


@pytest.mark.parametrize("order", [8, 16, 0, 31])
def test_prbs_refuses(order):
    with pytest.raises(ValueError):
        prbs(order)


# Q and BER

def test_q_and_ber():
    assert ber_from_q(7.0) == pytest.approx(1.28e-12, rel=0.01)
    assert q_from_ber(1e-12) == pytest.approx(7.034, abs=0.002)
    q = np.linspace(3.0, 8.0, 11)
    assert np.allclose(q_from_ber(ber_from_q(q)), q, rtol=1e-9)


# eye

@pytest.mark.parametrize("sign", [1, -1])
def test_flat_transfer_opens_fully(sign):
    bits = prbs(7)
    _, output = nrz_response(bits, flat(sign * OHM), BIT_RATE)
    folded = eye(output, bits, 32)
    assert folded.polarity == sign
    assert folded.opening == pytest.approx(OHM, rel=1e-12)
    assert folded.isi_pct == pytest.approx(0.0, abs=1e-9)
    assert folded.mean_one == pytest.approx(sign * OHM, rel=1e-12)
    assert folded.mean_zero == pytest.approx(0.0, abs=1e-9)


def test_wrong_polarity_closes_eye():
    bits = prbs(7)
    _, output = nrz_response(bits, flat(-OHM), BIT_RATE)
    assert eye(output, bits, 32, polarity=1).opening == pytest.approx(-OHM, rel=1e-12)


def test_eye_finds_delay():
    delay = 80
    step = UNIT / 32
    delayed = lambda freq: OHM * np.exp(-2j * np.pi * freq * delay * step)  # noqa: E731
    bits = prbs(7)
    _, output = nrz_response(bits, delayed, BIT_RATE)
    folded = eye(output, bits, 32)
    assert delay <= folded.offset < delay + 32
    assert folded.opening == pytest.approx(OHM, rel=1e-9)


# single pole

def test_single_pole_step():
    # Sampled edges ring (Gibbs) by about 0.4 fp/fs of the step; 128 samples a bit
    # keep that under 1e-3.
    samples, pole = 128, 50e6
    tau = 1.0 / (2 * np.pi * pole)
    step = UNIT / samples
    bits = np.r_[np.zeros(64), np.ones(64)]
    _, output = nrz_response(bits, single_pole(OHM, pole), BIT_RATE, samples)

    rising = output[64 * samples:]
    since_edge = (np.arange(rising.size) + 0.5) * step
    assert np.allclose(rising, OHM * (1 - np.exp(-since_edge / tau)), rtol=0, atol=1e-3 * OHM)


def test_single_pole_pulse():
    samples, pole = 128, 50e6
    tau = 1.0 / (2 * np.pi * pole)
    step = UNIT / samples
    time, output = pulse_response(single_pole(OHM, pole), BIT_RATE, samples)
    assert time.size == output.size == 64 * samples
    assert output.sum() * step == pytest.approx(OHM * UNIT, rel=1e-9)

    since_edge = time + 0.5 * step
    expected = np.where(since_edge < UNIT, 1 - np.exp(-since_edge / tau),
                        (1 - np.exp(-UNIT / tau)) * np.exp(-(since_edge - UNIT) / tau))
    assert np.allclose(output, OHM * expected, rtol=0, atol=1e-3 * OHM)
    assert int(np.argmax(output)) == samples - 1
    assert output.max() == pytest.approx(OHM * (1 - np.exp(-UNIT / tau)), rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_single_pole_eye(sign):
    pole = 100e6
    tau = 1.0 / (2 * np.pi * pole)
    step = UNIT / 32
    bits = prbs(7)
    _, output = nrz_response(bits, single_pole(sign * OHM, pole), BIT_RATE)
    folded = eye(output, bits, 32)

    # lone 1 after long 0s against lone 0 after long 1s, at the bit's last sample
    assert folded.offset == 31
    at_sample = OHM * (1 - 2 * np.exp(-(UNIT - step / 2) / tau))
    assert folded.opening == pytest.approx(at_sample, rel=1e-3)
    assert folded.opening == pytest.approx(OHM * (1 - 2 * np.exp(-UNIT / tau)), rel=0.01)
    height = sign * (folded.mean_one - folded.mean_zero)
    assert folded.isi_pct == pytest.approx(100 * (1 - folded.opening / height), rel=1e-12)
    assert 3.0 < folded.isi_pct < 8.0


# sensitivity and budget

def test_sensitivity():
    assert sensitivity(5000.0, 125e-6, 7.0) == pytest.approx(350e-9, rel=1e-12)
    assert sensitivity(2500.0, 250e-6, 7.0) == pytest.approx(1400e-9, rel=1e-12)
    assert sensitivity(0.0, 125e-6) == math.inf


def test_sensitivity_kick():
    # 50 uV of kick on a 5 kohm eye costs 2 x 50 uV / 5 kohm = 20 nA pp
    base = sensitivity(5000.0, 125e-6, 7.0)
    assert sensitivity(5000.0, 125e-6, 7.0, kick_v=50e-6) == pytest.approx(base + 20e-9, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_budget(sign):
    pole = 200e6
    transfer = single_pole(sign * OHM, pole)
    result = budget(transfer, 25e-9, BIT_RATE, order=7)

    low_hz = BIT_RATE / 1000
    assert result.midband_ohm == pytest.approx(OHM / math.hypot(1, low_hz / pole), rel=1e-12)
    assert result.ber == pytest.approx(1.28e-12, rel=0.01)
    folded = eye(result.output, prbs(7), 32, polarity=sign)
    assert result.opening_ohm == pytest.approx(folded.opening, rel=1e-12)
    assert 0.9 * OHM < result.opening_ohm < OHM
    assert result.i_pp == pytest.approx(2 * 7.0 * 25e-9 * result.midband_ohm / result.opening_ohm)
    assert result.i_avg == pytest.approx(result.i_pp / 2)
    assert result.noise_v == pytest.approx(25e-9 * result.midband_ohm)
    assert result.receiver_hz == math.inf
    assert result.time.size == result.output.size == 127 * 32
    assert result.pulse_time.size == result.pulse_output.size == 64 * 32


# receiver filter

CORNER = 0.75 * BIT_RATE


def scipy_bessel(corner_hz, order=4):
    b, a = signal.bessel(order, 2 * np.pi * corner_hz, analog=True, norm="mag")
    return lambda freq: signal.freqs(b, a, 2 * np.pi * np.atleast_1d(freq))[1]


def noise_bandwidth(transfer, low=0.0, high=np.inf):
    """Integral of |H|^2 df, in pieces a decade wide so that quad sees the corner."""
    edges = [low] + [edge for edge in CORNER * np.geomspace(0.01, 100, 5) if low < edge < high]
    edges.append(high)
    return sum(integrate.quad(lambda f: abs(transfer(f)[0]) ** 2, start, stop, limit=200)[0]
               for start, stop in zip(edges[:-1], edges[1:]))


@pytest.mark.parametrize("corner_hz", [150e6, 1.0])
def test_bessel_corner_and_dc(corner_hz):
    assert bessel_thomson(0.0, corner_hz) == 1.0
    assert abs(bessel_thomson(corner_hz, corner_hz)) == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    assert abs(bessel_thomson(2 * corner_hz, corner_hz)) < 0.5


def test_bessel_matches_scipy():
    freq = np.geomspace(1e5, 1e10, 201)
    expected = scipy_bessel(CORNER)(freq)
    assert np.allclose(bessel_thomson(freq, CORNER), expected, rtol=1e-9, atol=0)
    for other in (3, 5):
        wrong = np.abs(scipy_bessel(CORNER, other)(freq))
        assert not np.allclose(wrong, np.abs(expected), rtol=1e-2)


def test_bessel_noise_bandwidth():
    # 1.0464 of the -3 dB frequency for order 4; order 3 gives 1.074, order 5 1.039
    ours = noise_bandwidth(lambda f: bessel_thomson(np.atleast_1d(f), CORNER))
    assert ours == pytest.approx(noise_bandwidth(scipy_bessel(CORNER)), rel=1e-6)
    assert ours / CORNER == pytest.approx(1.0464, abs=1e-4)


def test_bessel_flat_group_delay():
    # the unit delay scaled by the -3 dB frequency, tau = 2.1139 / (2 pi f_c), flat to f_c / 4
    freq = np.linspace(0, CORNER, 4001)
    phase = np.unwrap(np.angle(bessel_thomson(freq, CORNER)))
    delay = -np.gradient(phase, 2 * np.pi * freq)
    assert delay[1] == pytest.approx(2.113917674904 / (2 * np.pi * CORNER), rel=1e-5)
    assert np.all(np.abs(delay[freq <= CORNER / 4] / delay[1] - 1) < 1e-3)


def test_receiver_noise_white():
    # white v_n over 1 MHz to 1 GHz gives v_n^2 (B_n - 1 MHz), as H is within 1e-4 of 1 below 1 MHz
    density = 9e-9
    freq = np.geomspace(1e5, 1e10, 2001)
    sigma = receiver_noise(freq, np.full(freq.size, density), CORNER)
    band = noise_bandwidth(scipy_bessel(CORNER), *RECEIVER_NOISE_HZ)
    assert sigma == pytest.approx(density * math.sqrt(band), rel=1e-4)
    whole = noise_bandwidth(scipy_bessel(CORNER))
    assert sigma == pytest.approx(density * math.sqrt(whole - 1e6), rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_receiver_budget_flat(sign):
    # a flat Z_T and white output noise, so the eye is the filter's alone and sigma
    # follows from its noise bandwidth
    density = 9e-9
    freq = np.geomspace(1e6, 1e9, 1201)
    result = receiver_budget(flat(sign * OHM), freq, np.full(freq.size, density), BIT_RATE, order=7)

    sigma = density * math.sqrt(noise_bandwidth(scipy_bessel(CORNER)) - 1e6)
    bits = prbs(7)
    filtered = lambda f: sign * OHM * scipy_bessel(CORNER)(f)  # noqa: E731
    _, output = nrz_response(bits, filtered, BIT_RATE)
    opening = eye(output, bits, 32, polarity=sign).opening

    assert result.receiver_hz == CORNER
    assert result.noise_v == pytest.approx(sigma, rel=1e-4)
    assert result.opening_ohm == pytest.approx(opening, rel=1e-9)
    # the filter's own ISI at 0.75 of the bit rate is nil at the best instant
    assert result.opening_ohm == pytest.approx(OHM, rel=1e-3)
    assert result.midband_ohm == pytest.approx(OHM, rel=1e-6)
    assert result.i_pp == pytest.approx(2 * 7.0 * sigma / OHM, rel=1e-3)


def test_receiver_budget_filters_the_eye():
    # the receiver behind a 200 MHz pole costs opening and adds ISI
    freq = np.geomspace(1e6, 1e9, 1201)
    density = np.full(freq.size, 9e-9)
    alone = budget(single_pole(OHM, 200e6), 25e-9, BIT_RATE, order=7)
    filtered = receiver_budget(single_pole(OHM, 200e6), freq, density, BIT_RATE, order=7)
    assert filtered.opening_ohm < alone.opening_ohm
    assert filtered.isi_pct > alone.isi_pct


def test_receiver_noise_short_spectrum():
    freq = np.geomspace(1e5, 5e8, 301)
    density = np.full(freq.size, 9e-9)
    with pytest.raises(MeasureError, match="not covered"):
        receiver_noise(freq, density, CORNER)
    with pytest.raises(MeasureError, match="not covered"):
        receiver_budget(flat(OHM), freq, density, BIT_RATE, order=7)
