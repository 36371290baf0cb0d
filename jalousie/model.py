"""Phase-domain model of the injected loop: gain, transfers, step response and random jitter."""

import math

import numpy as np
from scipy.optimize import brentq, minimize_scalar
from scipy.signal import lfilter, welch

SOURCES = ("ring_white", "ring_flicker", "pump_charge", "reference_path", "buffer")
JITTER_BAND = (10e3, 125e6)
SEGMENTS = 8


def gain(n, kd, icp, c_int):
    """Share of the compared error removed each reference cycle, kd in s/V of ring period."""
    return n * abs(kd) * icp / c_int


def closed_loop(G, f, f_ref):
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)
    return G / (z - 1 + G)


def bandwidth(G, f_ref):
    """Frequency at which |H| falls to 1/sqrt(2)."""
    _check_gain(G)
    return brentq(lambda f: abs(closed_loop(G, f, f_ref)) ** 2 - 0.5, f_ref * 1e-9, f_ref / 2, xtol=1e-6 * f_ref)


def edge_transfer(G, n, f, f_ref):
    """Reference-to-output transfer over all output edges, each edge referred to its own time.

    Edge k of cycle m lies at x_m + (k/n)·D·z^m, where D = G·A·(z - 1)/(z - 1 + G) is the ring's period
    deviation times n for the reference phase x_m = A·z^m. The transfer is the mean over k.
    """
    f = np.asarray(f, dtype=float)
    z = np.exp(2j * np.pi * f / f_ref)
    k = np.arange(n).reshape((n,) + (1,) * f.ndim)
    ring = G * (z - 1) / (z - 1 + G)
    edges = (1 + k / n * ring) * np.exp(-2j * np.pi * f * k / (n * f_ref))
    return edges.mean(axis=0)


def peaking_db(G, n, f_ref):
    """Largest gain of edge_transfer up to f_ref/2, dB."""
    _check_gain(G)

    def level(f):
        return 20 * np.log10(abs(edge_transfer(G, n, f, f_ref)))

    grid = np.linspace(0, f_ref / 2, 2001)[1:]
    coarse = level(grid)
    best = int(np.argmax(coarse))
    if best == len(grid) - 1:
        return float(coarse[best])
    low = grid[max(best - 1, 0)]
    fine = minimize_scalar(lambda f: -level(f), bounds=(low, grid[best + 1]), method="bounded",
                           options={"xatol": 1e-7 * f_ref})
    return float(max(-fine.fun, coarse[best]))


def phase_step(G, step, cycles):
    """Compared errors (ring edge minus reference) when the reference steps later by step at cycle 0."""
    k = np.arange(cycles)
    errors = G * step * (1 - G) ** np.maximum(k - 1, 0)
    errors[0] = -step
    return errors


def jitter(G, n, f_ref, sources, seed=1, cycles=2**18, *, icp=None, kd=None, c_int=None, band=None):
    """Random jitter of the output edges from the noise sources, integrated over JITTER_BAND.

    sources holds, in SI units: ring_white, the variance of one ring period's white noise (s²);
    ring_flicker, h of S(f) = h/f, the one-sided PSD of the sequence of ring period deviations (s²);
    pump_charge, the rms noise charge put on C_int each reference cycle (C); reference_path, the rms
    jitter of the injected edge (s); buffer, the rms jitter added on every output edge (s).

    A charge q moves vctrl by q/C_int and the next n ring periods by n·K_D·q/C_int, which is the
    correction G·q/Icp of an error of q/Icp seconds. The pump charge therefore needs icp, or kd and
    c_int, and with all three G must agree with gain(n, kd, icp, c_int).

    The deviations of all n·cycles output edges form a sequence at n·f_ref whose one-sided PSD S(f)
    (s²/Hz) is estimated by Welch, with Hann segments of 1/SEGMENTS of the record overlapped by half.
    The output phase noise is L(f) = (2π·n·f_ref)²·S(f)/2 in dBc/Hz, and the jitter is
    sqrt(2·∫L df)/(2π·n·f_ref), which is sqrt(∫S df), over JITTER_BAND. White jitter on every edge
    spreads up to n·f_ref/2, so only the share 125 MHz/(n·f_ref/2) of it falls in the band. The
    absolute jitter is the rms of the whole sequence.

    Returns the jitter of all sources together (s) and, for each key, a dict of its own "rms",
    "absolute", "frequency" (Hz) and "dbc_hz", computed alone with the same random streams.
    """
    _check_gain(G)
    if set(sources) != set(SOURCES):
        raise ValueError(f"sources need exactly {', '.join(SOURCES)}; missing {sorted(set(SOURCES) - set(sources))}, "
                         f"unknown {sorted(set(sources) - set(SOURCES))}")
    for key, value in sources.items():
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{key} must be a finite value of at least zero, not {value}")
    per_charge = _per_charge(G, n, icp, kd, c_int)
    if sources["pump_charge"] > 0 and per_charge is None:
        raise ValueError("pump_charge needs the pump current icp, or kd and c_int")
    if cycles < 16 * SEGMENTS:
        raise ValueError(f"at least {16 * SEGMENTS} cycles are needed")
    band = JITTER_BAND if band is None else band
    if SEGMENTS * f_ref / cycles > band[0]:
        raise ValueError(f"{cycles} cycles resolve only {SEGMENTS * f_ref / cycles:.3g} Hz, above the band's {band[0]:g} Hz")

    streams = dict(zip(SOURCES, (np.random.default_rng(s) for s in np.random.SeedSequence(seed).spawn(len(SOURCES)))))
    rate = n * f_ref
    zero_ring = np.zeros((cycles, n))

    # each source alone
    deviations = {
        "ring_white": _edges(G, n, ring=math.sqrt(sources["ring_white"])
                             * streams["ring_white"].standard_normal((cycles, n))),
        "ring_flicker": _edges(G, n, ring=flicker(sources["ring_flicker"], cycles * n, rate,
                                                  streams["ring_flicker"]).reshape(cycles, n)),
        "pump_charge": _edges(G, n, pump=sources["pump_charge"] * (per_charge or 0.0)
                              * streams["pump_charge"].standard_normal(cycles), ring=zero_ring),
        "reference_path": _edges(G, n, reference=sources["reference_path"]
                                 * streams["reference_path"].standard_normal(cycles), ring=zero_ring),
        "buffer": _edges(G, n, ring=zero_ring, buffer=sources["buffer"]
                         * streams["buffer"].standard_normal((cycles, n))),
    }

    parts = {key: _spectrum(edges, rate, band) for key, edges in deviations.items()}
    return _spectrum(sum(deviations.values()), rate, band)["rms"], parts


def flicker(h, count, rate, random):
    """Sequence of count samples at rate whose one-sided PSD is h/f, with nothing below rate/count."""
    frequency = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(h / frequency[1:] * rate / 2)
    return np.fft.irfft(np.fft.rfft(random.standard_normal(count)) * shape, count)


def _edges(G, n, ring, reference=0.0, pump=0.0, buffer=0.0):
    """Deviations of every output edge, shape (cycles, n), edge 0 being the injected one.

    The ring restarts on the injected edge, so edge k carries the first k period deviations of its
    cycle and k/n of the loop's correction D. D moves by -G times the compared error of each cycle.
    """
    cycles = ring.shape[0]
    reference = np.broadcast_to(reference, (cycles,))
    pump = np.broadcast_to(pump, (cycles,))
    wander = ring.sum(axis=1)
    correction = lfilter([0, -G], [1, -(1 - G)], reference + wander + pump)
    k = np.arange(n)
    accumulated = np.cumsum(ring, axis=1) - ring
    return reference[:, None] + k / n * correction[:, None] + accumulated + buffer


def _spectrum(edges, rate, band=None):
    sequence = edges.ravel()
    length = len(sequence) // SEGMENTS
    frequency, density = welch(sequence, fs=rate, window="hann", nperseg=length, noverlap=length // 2)
    step = frequency[1] - frequency[0]
    band = JITTER_BAND if band is None else band
    inside = (frequency >= band[0]) & (frequency <= band[1])
    with np.errstate(divide="ignore"):
        dbc = 10 * np.log10((2 * np.pi * rate) ** 2 * density[1:] / 2)
    return {"rms": float(math.sqrt(density[inside].sum() * step)), "absolute": float(np.std(sequence)),
            "frequency": frequency[1:], "dbc_hz": dbc}


def _per_charge(G, n, icp, kd, c_int):
    """Error in seconds equivalent to one coulomb on C_int, or None when nothing gives it."""
    if kd is not None and c_int is not None:
        if icp is not None and not math.isclose(gain(n, kd, icp, c_int), G, rel_tol=0.01):
            raise ValueError(f"G = {G} disagrees with kd, icp and c_int, which give {gain(n, kd, icp, c_int):.4f}")
        return n * abs(kd) / (c_int * G)
    if icp is not None and icp > 0:
        return 1 / icp
    return None


def _check_gain(G):
    if not 0 < G < 1:
        raise ValueError(f"G must lie between 0 and 1, not {G}")
