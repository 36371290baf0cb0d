#!/usr/bin/env python3
"""Random-jitter inputs of the phase-domain model, from charge kicks and .noise at the cycle's bias points."""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# run as a script, this folder leads sys.path and could shadow a standard module, so it goes last
if __name__ == "__main__":
    sys.path = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(HERE.parent))
sys.path.append(str(HERE))

import line  # noqa: E402
from jalousie import deck, netlist as netlists, ngspice  # noqa: E402
from jalousie.measure import MeasurementError, crossings, read_waveforms  # noqa: E402

F_REF = 250e6
BAND = (1e4, 125e6)

# band search preset, bias bench at tt
COMMON = ("xline_vn", "xline_vp")

# time step, 200 a ring cycle
STEP = 1e-12
# largest steps of a base and kicked pair, tried in order where ngspice stops on a timestep too small;
# the ring's pair stopped at 1 ps at tt with the buffered select counter
PAIR_STEPS = (0.9e-12, 0.8e-12)

# charge kicks
KICK = 0.1e-15
KICK_RAMP = 1e-12
KICK_FLAT = 1e-12
LINEAR_SCALE = 2
LINEAR_LIMIT = 0.1

# ring kicks
RING_KICKS = {"t2": 32, "x": 14}
RING_SPACING = 2
RING_LEAD = 6
RING_SETTLE = 2
RECOVERY_LIMIT = 0.05
RING_GUESS = 1 / 3.3e9
STARVED_STAGES = 4

# driven paths, one kick a cycle
REFERENCE_PERIOD = 0.3e-9
REFERENCE_KICKS = 12
BUFFER_KICKS = 20
DRIVEN_LEAD = 2

# noise decks
INSTANTS = 20
DRIVEN_INSTANTS = 16
SWEEP = (4, 1e4, 1e10)
COMMON_TOP = 1e11
WHITE_HZ = 1e9
FLICKER_HZ = 1e4

# inner nets are forced through 1 GH, which holds their bias and is open at every noise frequency
FORCE_HENRY = 1e9

# pfd reset overlap at tt
OVERLAP = 47e-12

# kick and instant density
BUMP = 6.0
BOLTZMANN = 1.380649e-23

TERMINALS = {"n": 4, "m": 4, "c": 2, "r": 2, "l": 2}


@dataclass
class Circuit:
    """A block as flattened devices, with the bench around it and the nets that the noise deck holds."""
    name: str
    devices: list
    passives: list
    bench: list
    ports: list
    kicked: list
    observe: str
    period: float
    free_running: bool
    stop: float = 0.0
    common: list = field(default_factory=list)
    sources: dict = field(default_factory=dict)
    window: tuple = (0.0, 1.0)


def flatten(cells, cell, prefix, pins):
    """Device lines of one cell at the top level: ports on the given nets, inner nets and names suffixed."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends\b", cells)
    if not match:
        raise ngspice.SimulationError(f"no .subckt {cell} in the netlist")
    ports = match[1].split()
    if sorted(ports) != sorted(pins):
        raise ngspice.SimulationError(f"{cell} has ports {' '.join(ports)}, expected {' '.join(sorted(pins))}")
    lines = []
    for text in re.sub(r"\n\+", " ", match[2]).split("\n"):
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        count = TERMINALS.get(words[0][0].lower())
        if count is None:
            raise ngspice.SimulationError(f"{cell}: no rule to flatten {words[0]}")
        nodes = [pins[node] if node in pins else node if node == "0" else f"{prefix}_{node}"
                 for node in words[1:1 + count]]
        lines.append(" ".join([f"{words[0]}_{prefix}"] + nodes + words[1 + count:]))
    return lines


def inner_nets(devices, prefixes):
    nets = set()
    for text in devices:
        words = text.split()
        for node in words[1:1 + TERMINALS[words[0][0].lower()]]:
            if any(node.startswith(f"{prefix}_") for prefix in prefixes):
                nets.add(node)
    return sorted(nets)


def kit_inverter(name, a, z, nfin_n, nfin_p, flavour="lvt"):
    def junctions(fins):
        return f"asej={{{fins}*1.46e-15}} adej={{{fins}*1.46e-15}} psej={{{fins}*1.62e-7}} pdej={{{fins}*1.62e-7}}"
    return [f"Np{name} {z} {a} vdd vdd pmos_{flavour} l=21n nfin={nfin_p} {junctions(nfin_p)}",
            f"Nn{name} {z} {a} 0 0 nmos_{flavour} l=21n nfin={nfin_n} {junctions(nfin_n)}",
            f"Cw{name} {z} 0 {{cwire*cscale}}"]


def line_cells(cells):
    dline = dict(x="x", line="line", t1="t1", t2="t2", t3="t3", vctrl="vctrl", vpre="vpre", itail="itail", preset="preset",
                 vdd="vdd", vss="0",
                 **{f"band{bit}": f"band{bit}" for bit in range(4)})
    mux = dict(line="line", ref="ref", sel="sel", selb="selb", x="x", vdd="vdd", vss="0")
    return flatten(cells, "dline", "xline", dline) + flatten(cells, "injmux", "xmux", mux)


def line_sources(vctrl, bias, supply):
    """Control and preset levels of the delay line; preset high bypasses its 20 us reference filter."""
    return {"vctrl": vctrl, "vpre": bias.vpre, "preset": supply}


def line_bench(supply, band, select):
    """Drivers of the static inputs and the loads of the ring nets, as in the line bench."""
    lines = line.driver("sel", supply if select else 0, "sel")
    lines += line.driver("selb", 0 if select else supply, "selb")
    for bit in range(4):
        lines += line.driver(f"band{bit}", 0 if band >> bit & 1 else supply, f"band{bit}", stages=1)
    lines += line.load("buffer", "x", 3)
    for tap in ("t1", "t2", "t3"):
        lines += line.load(f"count_{tap}", tap, 2)
    return lines


def ring(cells, header, band, vctrl, period, bias):
    supply = ngspice.vdd(header)
    nets = ["x", "line", "t1", "t2", "t3", "ref", "sel", "selb"] + [f"band{bit}" for bit in range(4)]
    bench = line_bench(supply, band, select=False) + line.driver("ref", 0, "ref")
    bench.append(f".ic v(x)=0 v(t1)={supply} v(t2)=0 v(t3)={supply} v(line)=0")
    ports = ["x", "line", "t1", "t2", "t3", "vctrl", "ref", "sel", "selb"] + [f"band{bit}" for bit in range(4)]
    passives = [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in nets] + [f"Itail vdd itail {bias.itail:.6g}"]
    return Circuit("ring", line_cells(cells), passives, bench, ports,
                   kicked=list(RING_KICKS), observe="line", period=period, free_running=True,
                   common=list(COMMON), sources=line_sources(vctrl, bias, supply))


def reference(cells, header, band, vctrl, bias):
    """refin and the mux's reference path driving the delay line, sel high."""
    supply = ngspice.vdd(header)
    period = REFERENCE_PERIOD
    refin = dict(ref_pad="ref_pad", ref="ref", ref_pfd="ref_pfd", vdd="vdd", vss="0")
    devices = flatten(cells, "refin", "xrefin", refin) + line_cells(cells)
    edges = deck.reference_edges(period, 3 * REFERENCE_KICKS + DRIVEN_LEAD + 3, period / 4)
    bench = [deck.DRIVER.strip(), f"Vdrv vdrv 0 {supply}", f"Vref ref_src 0 {deck.pwl_clock(edges, supply)}",
             "Xref_drv ref_src ref_pad vdrv 0 drive"]
    bench += line_bench(supply, band, select=True) + kit_inverter("pfd_ref", "ref_pfd", "pfd_ref_o", 2, 2, "rvt")
    nets = ["x", "line", "t1", "t2", "t3", "ref", "ref_pfd", "ref_pad", "sel", "selb"] + [f"band{bit}" for bit in range(4)]
    ports = ["ref_pad", "ref", "ref_pfd", "x", "line", "t1", "t2", "t3", "vctrl", "sel", "selb"] + [f"band{bit}" for bit in range(4)]
    passives = [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in nets] + [f"Itail vdd itail {bias.itail:.6g}"]
    return Circuit("reference", devices, passives, bench, ports,
                   kicked=["xrefin_pad_b", "ref", "x"], observe="t1", period=period, free_running=False,
                   sources=line_sources(vctrl, bias, supply), window=(0.0, 0.6))


def buffer(cells, header, period):
    """outbuf behind a two-inverter driver into the link load and the prescaler's input inverter."""
    supply = ngspice.vdd(header)
    devices = flatten(cells, "outbuf", "xbuf", dict(x="x", clk_out="clk_out", vdd="vdd", vss="0"))
    edge = 15e-12
    bench = [f"Vsrc src 0 pulse(0 {supply} {period / 4:.6g} {edge:g} {edge:g} {period / 2 - edge:.6g} {period:.6g})"]
    bench += kit_inverter("d1", "src", "mid", 2, 3) + kit_inverter("d2", "mid", "x", 4, 6)
    bench += kit_inverter("prescaler", "clk_out", "clkb", 3, 4)
    passives = ["Cw_x x 0 {cwire*cscale}", "Cw_clk clk_out 0 {cwire*cscale}",
                deck.LINK_LOAD.format(near="clk_out", far="far").strip()]
    return Circuit("buffer", devices, passives, bench, ["x", "clk_out"],
                   kicked=["xbuf_s1", "xbuf_s2", "xbuf_s3", "clk_out"], observe="far", period=period, free_running=False)


def kick_wave(times, charge):
    """PWL current of 2 ps trapezoids, each carrying charge, centred on the given times."""
    level = charge / (KICK_RAMP + KICK_FLAT)
    points = [(0.0, 0.0)]
    for centre in sorted(times):
        start = centre - KICK_FLAT / 2 - KICK_RAMP
        points += [(start, 0.0), (start + KICK_RAMP, level), (start + KICK_RAMP + KICK_FLAT, level),
                   (start + 2 * KICK_RAMP + KICK_FLAT, 0.0)]
    return "pwl(" + " ".join(f"{moment:.6e} {value:.6e}" for moment, value in points) + ")"


def transient(circuit, header, kicks, scale, saves, data, step=STEP):
    """Transient deck with the kicks (node, time, charge) scaled by scale; scale 0 keeps their breakpoints."""
    supply = ngspice.vdd(header)
    lines = [f"* {circuit.name}: charge kicks", header.strip(), *circuit.devices, *circuit.passives, *circuit.bench,
             f"Vsupply vdd 0 {supply}"]
    lines += [f"V{net} {net} 0 {value}" for net, value in circuit.sources.items()]
    for index, (node, moments) in enumerate(sorted(_group(kicks).items())):
        for charge, times in sorted(moments.items()):
            lines.append(f"Ikick{index}_{int(round(charge / KICK))} 0 {node} {kick_wave(times, charge * scale)}")
    lines += [".options method=trap", ".save " + " ".join(f"v({net})" for net in saves), ".control",
              f"tran {STEP:g} {circuit.stop:.6e} 0 {step:g}", "let reached = time[length(time)-1]", "print reached",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(f"v({net})" for net in saves),
              ".endc", ".end", ""]
    return "\n".join(lines)


def _group(kicks):
    grouped = {}
    for node, moment, charge in kicks:
        grouped.setdefault(node, {}).setdefault(charge, []).append(moment)
    return grouped


def noise_deck(circuit, header, states, common_held=True):
    """.noise of the current into every kicked node at each state, every port and kicked net held.

    Inner nets are forced to their state through large inductors, so that every device sits at its
    bias in the cycle while its noise stays free to move the net. With common_held the common nets are
    held too, and an ac run gives the current into each kicked node per volt on them. Without it they
    are forced like the inner nets and their own noise voltage is written.
    """
    supply = ngspice.vdd(header)
    held = sorted(set(circuit.ports + circuit.kicked) - set(circuit.sources))
    forced = [net for net in inner_nets(circuit.devices, ["xline", "xmux", "xrefin", "xbuf"])
              if net not in held and (net not in circuit.common or not common_held)]
    lines = [f"* {circuit.name}: noise at the cycle's bias points", header.strip(), *circuit.devices,
             *circuit.passives, f"Vsupply vdd 0 {supply}", "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1"]
    lines += [f"V{net} {net} 0 {value}" for net, value in circuit.sources.items()]
    for net in held:
        if net in circuit.kicked:
            lines += [f"Vhold_{net} hold_{net} 0 0", f"Vsense_{net} {net} hold_{net} 0", f"Hmeas_{net} meas_{net} 0 Vsense_{net} 1"]
        else:
            lines.append(f"Vhold_{net} {net} 0 0")
    for net in circuit.common:
        if common_held:
            lines.append(f"Vhold_{net} {net} 0 0 ac 0")
    for net in forced:
        lines += [f"Lforce_{net} {net} force_{net} {FORCE_HENRY:g}", f"Vforce_{net} force_{net} 0 0"]

    points, low, high = SWEEP
    if not common_held:
        high = COMMON_TOP
    plot = 0
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, state in enumerate(states):
        for net in held + (circuit.common if common_held else []):
            lines.append(f"alter Vhold_{net} dc = {state[net]:.6f}")
        for net in forced:
            lines.append(f"alter Vforce_{net} dc = {state[net]:.6f}")
        outputs = [(f"meas_{net}", net) for net in circuit.kicked] if common_held else [(net, net) for net in circuit.common]
        for output, net in outputs:
            plot += 2
            lines += [f"noise v({output}) Vnoise_in dec {points} {low:g} {high:g}", f"setplot noise{plot - 1}",
                      f"wrdata {circuit.name}_{index}_{net}.txt onoise_spectrum"]
        if common_held:
            for common in circuit.common:
                lines += [f"alter @Vhold_{common}[acmag] = 1", "ac lin 1 1e6 1e6"]
                for net in circuit.kicked:
                    lines += [f"let gain = real(v(meas_{net}))", f"echo gain {index} {common} {net} $&gain"]
                lines.append(f"alter @Vhold_{common}[acmag] = 0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def placement(count, start, span, centres, widths, periodic):
    """count points over [start, start + span) at the quantiles of a density that rises by BUMP on each centre."""
    if count < 1 or not span > 0:
        raise MeasurementError(f"no room for {count} points over {span:g} s")
    grid = np.linspace(start, start + span, 4001)
    density = np.ones_like(grid)
    for centre, width in zip(centres, widths):
        distance = grid - centre
        if periodic:
            distance = (distance + span / 2) % span - span / 2
        density += BUMP * np.exp(-0.5 * (distance / max(width, 1e-13)) ** 2)
    cumulative = np.concatenate(([0.0], np.cumsum((density[1:] + density[:-1]) / 2 * np.diff(grid))))
    return np.interp((np.arange(count) + 0.5) / count * cumulative[-1], cumulative, grid)


def transitions(time, wave, supply, start, stop):
    """Mid-rail crossings of a node in [start, stop), each as (time, 20 to 80 % time, rising)."""
    found = []
    for edge, (low, high) in (("rise", (0.2, 0.8)), ("fall", (0.8, 0.2))):
        middle = crossings(time, wave, supply / 2, edge)
        first = crossings(time, wave, low * supply, edge)
        last = crossings(time, wave, high * supply, edge)
        for moment in middle[(middle >= start) & (middle < stop)]:
            before = first[first <= moment]
            after = last[last >= moment]
            if len(before) and len(after):
                found.append((float(moment), float(after[0] - before[-1]), edge == "rise"))
    if not found:
        raise MeasurementError(f"no transition between {start:g} and {stop:g} s")
    return sorted(found)


def matched(base, kicked, period):
    """Edge lists of the kick-free and kicked runs paired by index; they may differ by the last edge only."""
    base, kicked = np.sort(np.asarray(base, float)), np.sort(np.asarray(kicked, float))
    if len(base) < 2 or abs(len(base) - len(kicked)) > 1:
        raise MeasurementError(f"{len(base)} edges without kicks against {len(kicked)} with them")
    count = min(len(base), len(kicked))
    base, kicked = base[:count], kicked[:count]
    if np.any(np.abs(kicked - base) > period / 4):
        raise MeasurementError("an edge of the kicked run moved by more than a quarter period")
    return base, kicked


def persistent_shifts(base, kicked, kick_times, period, settle=RING_SETTLE):
    """Lasting edge shift from each kick of a free-running ring, and the offset each kick starts from.

    The offset of the kicked edges is averaged over the last settle edges before each kick and before
    the end, and each kick's shift is the step of that offset across it. The spread of those edges
    shows how far the ring had recovered.
    """
    base, kicked = matched(base, kicked, period)
    offset = kicked - base
    marks = np.searchsorted(kicked, np.asarray(kick_times, float))
    if len(marks) == 0 or np.any(np.diff(marks) < settle) or marks[0] < settle or len(kicked) - marks[-1] < settle:
        raise MeasurementError(f"fewer than {settle} edges before a kick or after the last one")
    ends = np.append(marks, len(kicked))
    level = np.array([offset[end - settle:end].mean() for end in ends])
    spread = np.array([np.ptp(offset[end - settle:end]) for end in ends])
    return np.diff(level), level[:-1], spread[1:]


def edge_shifts(base_rise, base_fall, kicked_rise, kicked_fall, kick_times, period):
    """Shift of the first observed edge after each kick of a driven path, whether that edge rises, and its time."""
    base_rise, kicked_rise = matched(base_rise, kicked_rise, period)
    base_fall, kicked_fall = matched(base_fall, kicked_fall, period)
    shifts, rising, moments = [], [], []
    for moment in kick_times:
        rise = np.searchsorted(base_rise, moment)
        fall = np.searchsorted(base_fall, moment)
        if rise >= len(base_rise) and fall >= len(base_fall):
            raise MeasurementError(f"no observed edge after the kick at {moment:g} s")
        up = fall >= len(base_fall) or (rise < len(base_rise) and base_rise[rise] < base_fall[fall])
        shifts.append(kicked_rise[rise] - base_rise[rise] if up else kicked_fall[fall] - base_fall[fall])
        rising.append(up)
        moments.append(base_rise[rise] if up else base_fall[fall])
    return np.array(shifts), np.array(rising), np.array(moments)


def spectrum_levels(frequency, density, white=WHITE_HZ, flicker=FLICKER_HZ):
    """W in A²/Hz and F in A² of a one-sided power spectrum W + F/f, from an amplitude spectrum in units/√Hz.

    The two levels are solved at the white and the flicker frequency (log-log interpolation). A
    spectrum that rises with frequency there gives no flicker term rather than a negative one.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.shape != density.shape or len(frequency) < 2 or not np.all(np.isfinite(density)):
        raise MeasurementError("garbled noise spectrum")
    if np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("a noise spectrum must be positive over increasing frequencies")
    if not frequency[0] <= flicker < white <= frequency[-1]:
        raise MeasurementError(f"the spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz misses {flicker:g} or {white:g} Hz")
    power = np.exp(np.interp(np.log([flicker, white]), np.log(frequency), np.log(density ** 2)))
    coefficient = max((power[0] - power[1]) / (1 / flicker - 1 / white), 0.0)
    return float(power[1] - coefficient / white), float(coefficient)


def read_spectrum(path):
    waves = read_waveforms(path, ["onoise_spectrum"])
    return spectrum_levels(waves["time"], waves["onoise_spectrum"])


def cyclic_grid(start, span, points=4000):
    return start + (np.arange(points) + 0.5) * span / points


def white_variance(tau, sensitivity, instants, white, start, span, periodic=True):
    """∫ h(τ)² S(τ)/2 dτ over [start, start + span) in s², from h in s/C at the kicks and the
    one-sided white level S in A²/Hz at the instants, each interpolated linearly."""
    grid = cyclic_grid(start, span)
    h = _interpolate(grid, tau, sensitivity, span, periodic)
    level = _interpolate(grid, instants, white, span, periodic)
    if np.any(level < 0):
        raise MeasurementError("negative noise level")
    return float(np.sum(h * h * level / 2) * span / len(grid))


def flicker_coefficient(tau, sensitivity, instants, flicker, start, span, edges):
    """Σ over halves of (∫ h(τ) √F(τ) dτ)² in s², each half the part of the cycle nearest one of edges.

    One side of a stage conducts around each of its edges, and the two sides' flicker sources are
    independent, so each half carries its own period-averaged sensitivity.
    """
    grid = cyclic_grid(start, span)
    h = _interpolate(grid, tau, sensitivity, span, True)
    amplitude = np.sqrt(np.clip(_interpolate(grid, instants, flicker, span, True), 0, None))
    distance = np.abs((grid[:, None] - np.asarray(edges)[None, :] + span / 2) % span - span / 2)
    nearest = np.argmin(distance, axis=1)
    return float(sum((np.sum((h * amplitude)[nearest == half]) * span / len(grid)) ** 2 for half in range(len(edges))))


def coherent_sum(tau, sensitivity, instants, gain, span, shifts):
    """Σ over stages of h(τ - δ)·g(τ - δ) on the cycle grid, for one node's h and g and each stage's shift δ."""
    grid = cyclic_grid(0.0, span)
    total = np.zeros_like(grid)
    for shift in shifts:
        moved = grid - shift
        total += _interpolate(moved, tau, sensitivity, span, True) * _interpolate(moved, instants, gain, span, True)
    return grid, total


def harmonic_variance(values, span, frequency, density, white):
    """Period variance from a stationary noise voltage through a cycle sensitivity s(τ) sampled on the cycle grid.

    The period deviations see the noise near every harmonic k/span through the Fourier coefficient
    C_k of s, so their spectrum at low frequency is Σ_k |C_k|² S(|k|/span) and the variance of the
    equivalent white sequence is that over 2·span. S is the one-sided power spectrum from an amplitude
    spectrum (units/√Hz), with its white level in place of the flicker rise at k = 0, and nothing above
    its last frequency.
    """
    values = np.asarray(values, float)
    coefficients = np.abs(np.fft.rfft(values) * span / len(values)) ** 2
    harmonics = np.arange(1, len(coefficients)) / span
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    inside = harmonics <= frequency[-1]
    power = np.exp(np.interp(np.log(harmonics[inside]), np.log(frequency), np.log(density ** 2)))
    total = coefficients[0] * white + 2 * np.sum(coefficients[1:][inside] * power)
    return float(total / (2 * span))


def _interpolate(grid, x, y, span, periodic):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or x.shape != y.shape or not np.all(np.isfinite(y)):
        raise MeasurementError("too few or garbled points to interpolate")
    order = np.argsort(x)
    if periodic:
        return np.interp(grid, x[order], y[order], period=span)
    return np.interp(grid, x[order], y[order])


def window_charge(white, window):
    """rms charge of white current noise of one-sided level white (A²/Hz) integrated over window seconds."""
    if white < 0 or window <= 0:
        raise MeasurementError("charge needs a positive window and a non-negative level")
    return math.sqrt(white / 2 * window)


def nets_of(circuit):
    inner = inner_nets(circuit.devices, ["xline", "xmux", "xrefin", "xbuf"])
    return sorted(set(circuit.ports + circuit.kicked + circuit.common + inner) - set(circuit.sources))


def probe(circuit, header, folder, cycles):
    """A kick-free run over cycles periods that writes every net the noise deck needs."""
    circuit.stop = cycles * circuit.period
    saves = nets_of(circuit)
    data = f"{circuit.name}_probe.txt"
    ngspice.run(transient(circuit, header, [], 1.0, saves, data), folder, f"{circuit.name}_probe", stop=circuit.stop)
    return read_waveforms(Path(folder) / data, [f"v({net})" for net in saves])


def cycle_axis(circuit, waves, supply):
    """Start of the last whole cycle of a probe, and the period. A ring's cycle starts on a rising
    edge of its observed node, a driven path's on a multiple of its input period."""
    time = waves["time"]
    if not circuit.free_running:
        start = (math.floor(time[-1] / circuit.period) - 1) * circuit.period
        return start, circuit.period
    rises = crossings(time, waves[f"v({circuit.observe})"], supply / 2, "rise")
    if len(rises) < 4:
        raise MeasurementError(f"{circuit.name}: the probe holds {len(rises)} rising edges")
    return float(rises[-2]), float(np.mean(np.diff(rises[-3:])))


def plan(circuit, waves, supply, counts):
    """Kick times (node, time, charge), the noise instants and the node transitions, from a probe."""
    start, period = cycle_axis(circuit, waves, supply)
    circuit.period = period
    low, high = circuit.window
    span = (high - low) * period
    edges = {node: transitions(waves["time"], waves[f"v({node})"], supply, start + low * period, start + high * period)
             for node in circuit.kicked}
    relative = {node: [(moment - start, width, up) for moment, width, up in found] for node, found in edges.items()}

    if circuit.free_running:
        origin = start + max(0, math.ceil(RING_LEAD - start / period)) * period
        spacing = RING_SPACING * period
    else:
        origin, spacing = DRIVEN_LEAD * period, period
    kicks = []
    for node in circuit.kicked:
        centres, widths, _ = zip(*relative[node])
        for phase in placement(counts[node], low * period, span, centres, widths, circuit.free_running):
            kicks.append((node, origin + len(kicks) * spacing + phase, KICK))

    # linearity check
    if circuit.free_running:
        node = circuit.kicked[0]
        rising, width = next((moment, width) for moment, width, up in relative[node] if up)
        kicks.append((node, origin + len(kicks) * spacing + (rising - 0.3 * width) % period, LINEAR_SCALE * KICK))
    circuit.stop = kicks[-1][1] + (RING_SPACING + 0.5 if circuit.free_running else 1.5) * period

    centres = [moment for node in circuit.kicked for moment, _, _ in relative[node]]
    widths = [width for node in circuit.kicked for _, width, _ in relative[node]]
    count = INSTANTS if circuit.free_running else DRIVEN_INSTANTS
    instants = placement(count, low * period, span, centres, widths, circuit.free_running)
    states = [{net: float(np.interp(start + moment, waves["time"], waves[f"v({net})"])) for net in nets_of(circuit)}
              for moment in instants]
    return dict(start=start, period=period, relative=relative, kicks=kicks, origin=origin, instants=instants,
                states=states)


def kicked_runs(circuit, header, folder, kicks):
    """The kick-free run with the same breakpoints, then the kicked run, as waveforms of the observed and kicked nets.

    Both runs of a pair share their largest step. Where either stops on a timestep too small, the pair
    runs again at the next smaller step.
    """
    saves = sorted({circuit.observe, *circuit.kicked})
    for step in PAIR_STEPS:
        runs = {}
        try:
            for label, scale in (("base", 0.0), ("kicked", 1.0)):
                data = f"{circuit.name}_{label}.txt"
                ngspice.run(transient(circuit, header, kicks, scale, saves, data, step), folder,
                            f"{circuit.name}_{label}", stop=circuit.stop)
                runs[label] = read_waveforms(Path(folder) / data, [f"v({net})" for net in saves])
            return runs
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == PAIR_STEPS[-1]:
                raise
            print(f"{circuit.name}: timestep too small with a {step * 1e12:.1f} ps step, the pair runs again")


def observed(waves, node, supply, edge):
    return crossings(waves["time"], waves[f"v({node})"], supply / 2, edge)


def ring_sensitivity(circuit, runs, layout, supply):
    """h in s/C and its phase on the cycle for every kick, the offset spread before each kick and the linearity ratio."""
    kicks = layout["kicks"]
    moments = np.array([moment for _, moment, _ in kicks])
    charges = np.array([charge for _, _, charge in kicks])
    edges = {label: np.sort(np.concatenate([observed(waves, circuit.observe, supply, edge) for edge in ("rise", "fall")]))
             for label, waves in runs.items()}
    shifts, offsets, spread = persistent_shifts(edges["base"], edges["kicked"], moments, layout["period"])

    # phase on the kick-free cycle, less the offset so far
    rises = observed(runs["base"], circuit.observe, supply, "rise")
    late = moments - offsets
    index = np.searchsorted(rises, late) - 1
    if np.any(index < 0):
        raise MeasurementError("a kick precedes the first rising edge of the kick-free run")
    tau = late - rises[index]
    sensitivity = shifts / charges

    # larger kick against the smaller ones
    same = np.array([node == kicks[-1][0] for node, _, _ in kicks[:-1]])
    order = np.argsort(tau[:-1][same])
    reference = np.interp(tau[-1], tau[:-1][same][order], sensitivity[:-1][same][order], period=layout["period"])
    return tau, sensitivity, spread, float(sensitivity[-1] / reference)


def driven_sensitivity(circuit, runs, layout, supply):
    """h in s/C, the lead of each kick on the edge it moved, that edge's polarity and its phase in the cycle."""
    kicks = layout["kicks"]
    moments = np.array([moment for _, moment, _ in kicks])
    charges = np.array([charge for _, _, charge in kicks])
    shifts, rising, edges = edge_shifts(*(observed(runs[label], circuit.observe, supply, edge)
                                          for label in ("base", "kicked") for edge in ("rise", "fall")),
                                        moments, layout["period"])
    return edges - moments, shifts / charges, rising, edges % layout["period"]


def noise_levels(circuit, folder, count, nets):
    """White and flicker levels at each instant for each net, as {net: (white array, flicker array)}."""
    levels = {}
    for net in nets:
        pairs = [read_spectrum(Path(folder) / f"{circuit.name}_{index}_{net}.txt") for index in range(count)]
        levels[net] = (np.array([white for white, _ in pairs]), np.array([flicker for _, flicker in pairs]))
    return levels


def gains(log, count, commons, nets):
    """Current into each kicked net per volt on each common net, as {common: {net: one value per instant}}."""
    found = {(int(index), common, net): float(value)
             for index, common, net, value in re.findall(r"(?m)^gain (\d+) (\S+) (\S+) (\S+)\s*$", log)}
    missing = [(index, common, net) for index in range(count) for common in commons for net in nets
               if (index, common, net) not in found]
    if missing:
        raise MeasurementError(f"no ac gain for {len(missing)} instants, common nets and nets")
    return {common: {net: np.array([found[(index, common, net)] for index in range(count)]) for net in nets}
            for common in commons}


def pump_deck(header, cells, vctrl, trim=1):
    """cp and its amplifier with up and dn held on, vctrl held at the lock point through a sense source."""
    supply = ngspice.vdd(header)
    temperature = float(re.search(r"(?m)^\.temp (\S+)", header)[1])
    cscale = float(re.search(r"(?m)^\.param cscale=(\S+)", header)[1])
    bias = 5e-6 * (temperature + 273.15) / 298.15 * cscale
    levels = dict(up=1, upb=0, dn=1, dnb=0, acq_up=0, acq_dn=0, preset=0) | {f"trim{bit}": trim >> bit & 1 for bit in range(4)}
    points, low, high = SWEEP
    lines = ["* pump: output current noise with up and dn on", header.strip(),
             netlists.merge_parallel(line.subcircuits(cells, ["cp", "opamp"])), deck.DRIVER.strip(),
             f"Vsupply vdd 0 {supply}", f"Vdrv vdrv 0 {supply}", "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1",
             f"Iicp vdd icp {bias:.4g}", f"Iiamp vdd iamp {bias:.4g}"]
    for name, level in levels.items():
        lines += [f"V{name} {name}_in 0 {supply * level}", f"X{name}_drv {name}_in {name} vdrv 0 drive"]
    lines += ["Xcp up upb dn dnb acq_up acq_dn preset trim0 trim1 trim2 trim3 icp vpre vctrl vrep vpg vdd 0 cp", "Xamp vrep vctrl vpg iamp vdd 0 opamp",
              f"Vpre vpre 0 {vctrl}", f"Vhold hold 0 {vctrl}", "Vsense vctrl hold 0", "Hmeas meas 0 Vsense 1",
              "Cw_vrep vrep 0 {cwire*cscale}", "Cw_vpg vpg 0 {cwire*cscale}",
              ".control", "set wr_singlescale", "set wr_vecnames", "op", "echo current $&i(Vsense)",
              f"noise v(meas) Vnoise_in dec {points} {low:g} {high:g}", "setplot noise1", "wrdata pump_noise.txt onoise_spectrum",
              ".endc", ".end", ""]
    return "\n".join(lines)


def device_deck(header):
    """One lvt NMOS of 4 fins in saturation: its drain current noise against 4kT·gm."""
    points, low, high = SWEEP
    return "\n".join(["* device: drain current noise of an OSDI BSIM-CMG transistor", header.strip(),
                      "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1", "Vg g 0 0.45 ac 1", "Vd supply 0 0.7",
                      "Vsense supply d 0", "Hmeas meas 0 Vsense 1", "Ndevice d g 0 0 nmos_lvt l=21n nfin=4",
                      ".control", "set wr_singlescale", "set wr_vecnames", "ac lin 1 1e6 1e6",
                      "let gm = real(v(meas))", "echo gm $&gm",
                      f"noise v(meas) Vnoise_in dec {points} {low:g} {high:g}", "setplot noise1",
                      "wrdata device_noise.txt onoise_spectrum", ".endc", ".end", ""])


def kelvin(header):
    return float(re.search(r"(?m)^\.temp (\S+)", header)[1]) + 273.15


def ring_chain(header, cells, folder, band, vctrl, bias, period_ready):
    supply = ngspice.vdd(header)
    circuit = ring(cells, header, band, vctrl, RING_GUESS, bias)
    waves = probe(circuit, header, folder, RING_LEAD + 4)
    layout = plan(circuit, waves, supply, RING_KICKS)
    period_ready.set_result(layout["period"])
    runs = kicked_runs(circuit, header, folder, layout["kicks"])
    tau, sensitivity, spread, linear = ring_sensitivity(circuit, runs, layout, supply)
    if np.max(spread) > RECOVERY_LIMIT * np.max(np.abs(sensitivity * KICK)):
        raise MeasurementError(f"the ring had not recovered before a kick ({np.max(spread) * 1e15:.1f} fs of spread)")

    count = len(layout["states"])
    log = ngspice.run(noise_deck(circuit, header, layout["states"]), folder, "ring_noise")
    own = noise_levels(circuit, folder, count, circuit.kicked)
    gain = gains(log, count, circuit.common, circuit.kicked)
    ngspice.run(noise_deck(circuit, header, layout["states"], common_held=False), folder, "ring_common")
    common = noise_levels(circuit, folder, count, circuit.common)

    period = layout["period"]
    nodes = np.array([node for node, _, _ in layout["kicks"]])
    regular = np.arange(len(nodes)) != len(nodes) - 1
    weights = {"t2": STARVED_STAGES, "x": 1}
    figures = {"ring_period_s": period, "ring_kicks": float(len(nodes)), "ring_linearity": linear,
               "ring_settle_s": float(np.max(spread))}
    white = flicker = 0.0
    for node in circuit.kicked:
        chosen = (nodes == node) & regular
        edges = [moment for moment, _, _ in layout["relative"][node]]
        part_white = white_variance(tau[chosen], sensitivity[chosen], layout["instants"], own[node][0], 0.0, period)
        part_flicker = flicker_coefficient(tau[chosen], sensitivity[chosen], layout["instants"], own[node][1], 0.0, period, edges)
        figures[f"ring_white_{node}_s2"] = part_white
        figures[f"ring_flicker_{node}_s2"] = part_flicker
        figures[f"ring_peak_h_{node}_s_per_c"] = float(np.max(np.abs(sensitivity[chosen])))
        white += weights[node] * part_white
        flicker += weights[node] * part_flicker

    # vn and vp move the four starved stages together. Both follow the pair's current, so their
    # parts are added as fully correlated, which bounds the common noise from above
    chosen = (nodes == "t2") & regular
    shifts = [step * period / 5 for step in range(STARVED_STAGES)]
    common_white = common_flicker = 0.0
    for net in circuit.common:
        grid, total = coherent_sum(tau[chosen], sensitivity[chosen], layout["instants"], gain[net]["t2"], period, shifts)
        level_white, level_flicker = float(np.mean(common[net][0])), float(np.mean(common[net][1]))
        spectra = [read_waveforms(Path(folder) / f"ring_{index}_{net}.txt", ["onoise_spectrum"]) for index in range(count)]
        frequency = spectra[0]["time"]
        density = np.sqrt(np.mean([spectrum["onoise_spectrum"] ** 2 for spectrum in spectra], axis=0))
        name = net.removeprefix("xline_")
        figures[f"ring_white_{name}_s2"] = harmonic_variance(total, period, frequency, density, level_white)
        figures[f"ring_flicker_{name}_s2"] = float((np.sum(total) * period / len(grid)) ** 2 * level_flicker)
        figures[f"{name}_white_v2_per_hz"] = level_white
        figures[f"{name}_flicker_v2"] = level_flicker
        common_white += math.sqrt(figures[f"ring_white_{name}_s2"])
        common_flicker += math.sqrt(figures[f"ring_flicker_{name}_s2"])
    figures["ring_white_common_s2"] = common_white ** 2
    figures["ring_flicker_common_s2"] = common_flicker ** 2
    figures["ring_white"] = white + figures["ring_white_common_s2"]
    figures["ring_flicker"] = flicker + figures["ring_flicker_common_s2"]
    figures["ring_white_instants"] = float(count)
    return figures


def driven_chain(circuit, header, folder, counts, name):
    supply = ngspice.vdd(header)
    waves = probe(circuit, header, folder, DRIVEN_LEAD + 3)
    layout = plan(circuit, waves, supply, counts)
    runs = kicked_runs(circuit, header, folder, layout["kicks"])
    lead, sensitivity, rising, phase = driven_sensitivity(circuit, runs, layout, supply)
    ngspice.run(noise_deck(circuit, header, layout["states"]), folder, f"{circuit.name}_noise")
    own = noise_levels(circuit, folder, len(layout["states"]), circuit.kicked)

    # each edge on its own axis, the lead of a kick or an instant on it
    nodes = np.array([node for node, _, _ in layout["kicks"]])
    variances = {}
    for up in (True, False):
        total = 0.0
        if np.any(rising == up):
            instants = (phase[rising == up][0] - np.asarray(layout["instants"])) % layout["period"]
            for node in circuit.kicked:
                chosen = (nodes == node) & (rising == up)
                if chosen.sum() < 2:
                    continue
                start, stop = lead[chosen].min(), lead[chosen].max()
                total += white_variance(lead[chosen], sensitivity[chosen], instants, own[node][0], start, stop - start,
                                        periodic=False)
        variances["rise" if up else "fall"] = total
    return {f"{name}_{edge}_s": math.sqrt(value) for edge, value in variances.items()} | {
        f"{name}_kicks": float(len(nodes)), f"{name}_peak_h_s_per_c": float(np.max(np.abs(sensitivity)))}


def side_chain(header, cells, folder, band, vctrl, bias, period_ready):
    figures = {}

    log = ngspice.run(device_deck(header), folder, "device")
    found = re.search(r"(?m)^gm (\S+)", log)
    if not found:
        raise MeasurementError("device: no gm")
    white, flicker = read_spectrum(Path(folder) / "device_noise.txt")
    figures["device_gm_s"] = float(found[1])
    figures["device_white_a2_per_hz"] = white
    figures["device_gamma"] = white / (4 * BOLTZMANN * kelvin(header) * float(found[1]))
    figures["device_corner_hz"] = flicker / white

    log = ngspice.run(pump_deck(header, cells, vctrl), folder, "pump")
    white, flicker = read_spectrum(Path(folder) / "pump_noise.txt")
    figures["pump_white_a2_per_hz"] = white
    figures["pump_flicker_a2"] = flicker
    figures["pump_overlap_s"] = OVERLAP
    figures["pump_charge"] = window_charge(white, OVERLAP)
    figures["pump_flicker_charge_c"] = OVERLAP * math.sqrt(flicker * math.log(BAND[1] / BAND[0]))

    path = driven_chain(reference(cells, header, band, vctrl, bias), header, folder,
                        {"xrefin_pad_b": REFERENCE_KICKS, "ref": REFERENCE_KICKS, "x": REFERENCE_KICKS}, "reference")
    figures |= path
    figures["reference_path"] = path["reference_rise_s"]

    period = period_ready.result()
    kicks = {node: BUFFER_KICKS for node in ("xbuf_s1", "xbuf_s2", "xbuf_s3", "clk_out")}
    path = driven_chain(buffer(cells, header, period), header, folder, kicks, "buffer")
    figures |= path
    figures["buffer"] = math.sqrt((path["buffer_rise_s"] ** 2 + path["buffer_fall_s"] ** 2) / 2)
    return figures


def estimate(header, netlist, folder, band, vctrl, bias):
    """The five noise inputs of the phase-domain model at one corner, band and vctrl, with their details."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = netlists.merge_parallel(netlist)
    period_ready = Future()
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring_job = pool.submit(ring_chain, header, cells, folder, band, vctrl, bias, period_ready)
        side_job = pool.submit(side_chain, header, cells, folder, band, vctrl, bias, period_ready)
        try:
            figures = ring_job.result()
        except Exception as error:
            if not period_ready.done():
                period_ready.set_exception(error)
            raise
        figures |= side_job.result()
    if not abs(figures["ring_linearity"] - 1) < LINEAR_LIMIT:
        raise MeasurementError(f"kicks of {KICK:g} and {LINEAR_SCALE * KICK:g} C give sensitivities {figures['ring_linearity']:.3f} apart")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the limits file, in place of SIGNOFF_HEADER")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of SIGNOFF_TEMP")
    parser.add_argument("--mult", type=int, default=int(os.environ.get("SIGNOFF_MULT", 18)), help="N, 14, 16 or 18")
    parser.add_argument("--folder", default="/tmp/runs/noise", help="run folder when SIGNOFF_DIR is unset")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder)
    temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    started = time.process_time()
    try:
        header = ngspice.header(args.corner, temp=temp)
        netlist = ngspice.netlist()
        bias, _ = line.bias_point(header, netlist, folder / "bias")
        band, vctrl, slope = line.search(header, netlist, folder / "search", bias, args.mult * F_REF)
        searched = time.process_time() - started + sum(os.times()[2:4])
        figures = estimate(header, netlist, folder, band, vctrl, bias)
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    cpu = time.process_time() - started + sum(os.times()[2:4])

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.5f}")
    print(f"period_slope_s_per_v = {slope:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_search_s = {searched:.1f}")
    print(f"cpu_estimate_s = {cpu - searched:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
