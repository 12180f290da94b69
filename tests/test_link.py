"""Tests of model/link.py: PRBS properties, closed-form eyes and Q."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.link import (  # noqa: E402
    TAPS, ber_from_q, budget, eye, nrz_response, prbs, pulse_response, q_from_ber, sensitivity)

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
    assert sensitivity(5000.0, 25e-9, 5000.0, 7.0) == pytest.approx(350e-9, rel=1e-12)
    assert sensitivity(2500.0, 50e-9, 5000.0, 7.0) == pytest.approx(1400e-9, rel=1e-12)
    assert sensitivity(0.0, 25e-9, 5000.0) == math.inf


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
    assert result.time.size == result.output.size == 127 * 32
    assert result.pulse_time.size == result.pulse_output.size == 64 * 32
