import math

import numpy as np
import pytest
from scipy.signal import welch

from jalousie.model import (JITTER_BAND, bandwidth, closed_loop, edge_transfer, flicker, gain, jitter, peaking_db,
                            phase_step)

F_REF = 250e6
T_REF = 1 / F_REF
N = 18
PS = 1e-12
QUIET = dict(ring_white=0.0, ring_flicker=0.0, pump_charge=0.0, reference_path=0.0, buffer=0.0)


# short records resolve only a few MHz, so the fast cases start their band there
FAST_BAND = (2e6, 125e6)


def sources(**changes):
    values = dict(QUIET)
    values.update(changes)
    return values


def position_share(n):
    """Mean of (k/n)² over the n edges of a cycle."""
    return (n - 1) * (2 * n - 1) / (6 * n**2)


def simulated_transfer(G, n, f, cycles=1200, settle=200):
    """Edge times cycle by cycle for a sinusoidal reference phase, and the sine fitted to their deviations."""
    amplitude = 1 * PS
    ring = T_REF / n
    reference = np.arange(cycles + 1) * T_REF + amplitude * np.cos(2 * np.pi * f * np.arange(cycles + 1) * T_REF)
    edges = np.zeros((cycles, n))
    for m in range(cycles):
        edges[m] = reference[m] + np.arange(n) * ring
        feedback = reference[m] + n * ring
        ring -= G * (feedback - reference[m + 1]) / n

    nominal = (np.arange(cycles)[:, None] + np.arange(n) / n) * T_REF
    deviation = (edges - nominal)[settle:].ravel()
    phase = 2 * np.pi * f * nominal[settle:].ravel()
    (a, b), *_ = np.linalg.lstsq(np.column_stack([np.cos(phase), np.sin(phase)]), deviation, rcond=None)
    return (a - 1j * b) / amplitude


# loop constants and transfers

def test_gain():
    assert gain(18, -1018e-12, 40e-6, 3e-12) == pytest.approx(0.2443, rel=1e-3)
    assert gain(14, 1e-9, 40e-6, 3e-12) == pytest.approx(14 * 1e-9 * 40e-6 / 3e-12)


def test_closed_loop_ends():
    assert abs(closed_loop(0.234, 0.0, F_REF)) == pytest.approx(1.0)
    assert abs(closed_loop(0.234, F_REF / 2, F_REF)) == pytest.approx(0.234 / (2 - 0.234))


def test_bandwidth_small_gain_formula():
    for G in (0.005, 0.01, 0.02):
        assert bandwidth(G, F_REF) == pytest.approx(F_REF * G / (2 * math.pi * math.sqrt(1 - G)), rel=1e-3)
    assert abs(closed_loop(0.234, bandwidth(0.234, F_REF), F_REF)) == pytest.approx(2**-0.5, rel=1e-6)


def test_bandwidth_reaches_8_mhz_near_0_182():
    assert bandwidth(0.182, F_REF) == pytest.approx(8.0e6, rel=0.005)
    assert bandwidth(0.234, F_REF) == pytest.approx(10.67e6, rel=0.002)


@pytest.mark.parametrize("f", [2e6, 25e6, 90e6, 124.75e6])
def test_edge_transfer_matches_the_edge_times(f):
    for G in (0.234, 0.30):
        assert edge_transfer(G, N, f, F_REF) == pytest.approx(simulated_transfer(G, N, f), abs=2e-4)


def test_edge_transfer_low_frequency_and_shape():
    assert edge_transfer(0.234, N, 1e3, F_REF) == pytest.approx(1.0, abs=1e-4)
    values = edge_transfer(0.234, N, np.array([[1e6, 2e6], [3e6, 4e6]]), F_REF)
    assert values.shape == (2, 2)
    assert values[1, 1] == pytest.approx(edge_transfer(0.234, N, 4e6, F_REF))


def test_peaking():
    assert round(peaking_db(0.234, N, F_REF), 2) == 0.78
    assert round(peaking_db(0.30, N, F_REF), 2) == 0.99
    assert peaking_db(0.182, N, F_REF) < peaking_db(0.234, N, F_REF)


def test_bad_gain_raises():
    for G in (0.0, -0.1, 1.0):
        with pytest.raises(ValueError):
            bandwidth(G, F_REF)
        with pytest.raises(ValueError):
            peaking_db(G, N, F_REF)


def test_phase_step_against_the_recursion():
    G, step = 0.234, 30 * PS
    errors = phase_step(G, step, 12)
    period, expected = 0.0, []
    for k in range(12):
        expected.append(period - step if k == 0 else period)
        period -= G * expected[-1]
    assert errors == pytest.approx(expected, abs=1e-18)
    assert errors[1] == pytest.approx(G * step)
    assert phase_step(G, step, 400)[1:].sum() == pytest.approx(step)


# jitter

def test_buffer_alone_gives_its_own_rms():
    sigma = 0.5 * PS
    total, parts = jitter(0.234, N, F_REF, sources(buffer=sigma), cycles=2**14, band=FAST_BAND)
    share = (JITTER_BAND[1] - JITTER_BAND[0]) / (N * F_REF / 2)
    assert parts["buffer"]["absolute"] == pytest.approx(sigma, rel=0.05)
    assert parts["buffer"]["rms"] == pytest.approx(sigma * math.sqrt(share), rel=0.05)
    assert total == parts["buffer"]["rms"]

    level = 10 * math.log10(4 * math.pi**2 * N * F_REF * sigma**2)
    assert np.median(parts["buffer"]["dbc_hz"]) == pytest.approx(level, abs=0.3)
    assert len(parts["buffer"]["frequency"]) == len(parts["buffer"]["dbc_hz"])


def test_ring_white_grows_along_the_cycle():
    sigma, G = 30e-15, 0.234
    _, parts = jitter(G, N, F_REF, sources(ring_white=sigma**2), cycles=2**14, band=FAST_BAND)
    correction = G * N / (2 - G)
    expected = sigma * math.sqrt((N - 1) / 2 + correction * position_share(N))
    assert parts["ring_white"]["absolute"] == pytest.approx(expected, rel=0.05)
    assert expected == pytest.approx(3.04 * sigma, rel=0.01)


def test_reference_and_pump_absolute():
    G, sigma, charge, icp = 0.30, 0.4 * PS, 5e-18, 40e-6
    _, parts = jitter(G, N, F_REF, sources(reference_path=sigma, pump_charge=charge), cycles=2**14, band=FAST_BAND, icp=icp)
    loop = G / (2 - G) * position_share(N)
    assert parts["reference_path"]["absolute"] == pytest.approx(sigma * math.sqrt(1 + loop), rel=0.05)
    assert parts["pump_charge"]["absolute"] == pytest.approx(charge / icp * math.sqrt(loop), rel=0.05)


def test_scaling_and_total():
    base = dict(ring_white=(30e-15) ** 2, ring_flicker=1e-30, pump_charge=5e-18, reference_path=0.3 * PS,
                buffer=0.3 * PS)
    total, first = jitter(0.234, N, F_REF, base, cycles=2**13, band=FAST_BAND, icp=40e-6)
    for key, factor in [("ring_white", math.sqrt(2)), ("ring_flicker", math.sqrt(2)), ("pump_charge", 2),
                        ("reference_path", 2), ("buffer", 2)]:
        _, doubled = jitter(0.234, N, F_REF, {**base, key: 2 * base[key]}, cycles=2**13, band=FAST_BAND, icp=40e-6)
        assert doubled[key]["rms"] == pytest.approx(factor * first[key]["rms"], rel=1e-9)
        assert all(doubled[other]["rms"] == first[other]["rms"] for other in first if other != key)
    squares = sum(value["rms"] ** 2 for value in first.values())
    assert total == pytest.approx(math.sqrt(squares), rel=0.05)


def test_same_seed_same_answer():
    values = sources(ring_white=(30e-15) ** 2, buffer=0.3 * PS)
    a, b = (jitter(0.234, N, F_REF, values, seed=4, cycles=2**10, band=FAST_BAND)[0] for _ in range(2))
    c = jitter(0.234, N, F_REF, values, seed=5, cycles=2**10, band=FAST_BAND)[0]
    assert a == b and a != c


def test_flicker_sequence_has_its_slope():
    h, rate = 1e-30, N * F_REF
    sequence = flicker(h, 2**18, rate, np.random.default_rng(2))
    frequency, density = welch(sequence, fs=rate, nperseg=2**14)
    for f in (1e6, 1e7, 1e8):
        near = (frequency > f / 1.2) & (frequency < f * 1.2)
        assert np.mean(density[near] * frequency[near]) == pytest.approx(h, rel=0.15)


@pytest.mark.parametrize("values", [{key: value for key, value in QUIET.items() if key != "buffer"},
                                    {**QUIET, "ring_white": -1e-30}, {**QUIET, "extra": 1.0},
                                    {**QUIET, "buffer": float("nan")}])
def test_bad_sources_raise(values):
    with pytest.raises(ValueError):
        jitter(0.234, N, F_REF, values, cycles=2**10, band=FAST_BAND)


def test_pump_charge_needs_the_current():
    with pytest.raises(ValueError, match="icp"):
        jitter(0.234, N, F_REF, sources(pump_charge=1e-18), cycles=2**10, band=FAST_BAND)


def test_pump_charge_through_kd_and_c_int():
    kd, icp, c_int = -1018e-12, 40e-6, 3e-12
    G = gain(N, kd, icp, c_int)
    values = sources(pump_charge=5e-18)
    by_current = jitter(G, N, F_REF, values, cycles=2**10, band=FAST_BAND, icp=icp)[0]
    by_slope = jitter(G, N, F_REF, values, cycles=2**10, band=FAST_BAND, kd=kd, c_int=c_int)[0]
    assert by_slope == pytest.approx(by_current, rel=1e-9)
    assert jitter(G, N, F_REF, values, cycles=2**10, band=FAST_BAND, kd=kd, icp=icp, c_int=c_int)[0] == pytest.approx(by_current)
    with pytest.raises(ValueError, match="disagrees"):
        jitter(0.30, N, F_REF, values, cycles=2**10, band=FAST_BAND, kd=kd, icp=icp, c_int=c_int)


def test_jitter_rejects_a_record_too_short_for_the_band():
    with pytest.raises(ValueError):
        jitter(0.234, N, F_REF, sources(buffer=1e-13), cycles=2**14)
