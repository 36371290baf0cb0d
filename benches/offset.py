#!/usr/bin/env python3
"""Static error of the injected edge under threshold mismatch, over fixed seeds."""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from jalousie import deck, ngspice  # noqa: E402
from jalousie.measure import MeasurementError, crossings, read_waveforms  # noqa: E402
from jalousie.netlist import SIGMA, with_instance_mismatch  # noqa: E402

sys.path.append(str(HERE))
from bias import subcircuit  # noqa: E402

SEEDS = range(1, 21)
WORKERS = 2

T_REF = 4e-9
C_INT = "2.6p"
BIAS = 5e-6

# compared cycles half a reference period apart, each with sel high around its edge as the select
# counter drives it, and the idle current for the rest of each period. The run starts with ref and
# line high and lets them fall first: a first edge from the low operating point came out up to 11 aC
# apart from the next, and one after a fall within 1.5 aC. A pulse at code 10, ss, 125 C lifts rep
# by 2 mV, which decays with about 250 ps, so cycles 400 ps apart left the second 600 to 700 aC low
# and no zero could be found. At 2 ns the second cycle reads within 14 aC (0.07 ps) of its charge
# at a whole period.
CYCLE = 2e-9
FALL = 100e-12
FIRST = 350e-12
LEAD = 100e-12
HIGH = 250e-12
TAIL = CYCLE - LEAD

# an edge is looked for within a quarter of WINDOW before and half of it after its source edge
WINDOW = 400e-12

# the first pulse after the operating point reads 24 aC above the cycles after it at ff, -40 C, which
# then agree within 0.4 aC, so each run leads with a cycle that is not compared
WARM_UP = 1
SEL_RISE = -10e-12
LINE_EDGE = 100e-12
SPAN = 3e-12
NOMINAL_SPAN = 20e-12
EDGE = 20e-12

# a die's zero is taken only from a pair whose line crosses zero within MARGIN of it. The charge rises
# up to four times faster around the reset overlap than 5 ps away, so a line from further out misses
# the zero by picoseconds.
MARGIN = 1e-12
SEARCHES = 5

# pump codes that the loop settles on at each process corner
TRIM_CODES = {"tt": 1, "ss": 10, "ff": 0}

# the default charge tolerance (10 fC) lets the step run past the gate edges, and a cycle's charge
# then moves by tens of aC with the step; at 70 aC six seeds at tt, -40 C came within 0.64 ps
# (0.3 ps rms) of a run at 1 aC, at 40 % of its CPU
STEP = "50p"
CHARGE_TOLERANCE = 7e-17
SHUNT = 1e10

# a run that stops on a time step too small at tie_hi (seeds 7, 8 and 19 at tt, 125 C) goes again
# with gear integration, and one whose operating point fails goes again with gmin stepping
RETRIES = [{}, {"method": "gear"}, {"stepping": True}, {"stepping": True, "method": "gear"}]

# the select counter's copy of the mux's line path, which makes fb, and its inner nets
GATE_DEVICES = (*(f"Nfml{part}{unit}" for part in "12" for unit in "abcd"),
                *(f"Nfml{part}{unit}" for part in "34" for unit in "abc"),
                "Nfmr1", "Nfmr2", "Nfmr3", *(f"Nfxp{unit}" for unit in "abcdef"), *(f"Nfxn{unit}" for unit in "abc"))
GATE_NETS = ("fb_pl", "fb_pr", "fb_nl", "fb_x")

# blocks under test and their nets. Every net here other than the rails, the ties, the pump output
# and vctrl gets a wire load, and testbench fills in the pump's trim pins.
BLOCKS = [("xrefin", "ref_pad ref ref_pfd vdd 0", "refin"),
          ("xgate", "line tie_hi fb vdd 0", "fbgate"),
          ("xpfd", "ref_pfd fb tie_hi up upb dn dnb vdd 0", "pfd"),
          ("xcp", "up upb dn dnb tie_lo tie_lo tie_lo {trim} icp vpre pump rep vbp vdd 0", "cp"),
          ("xamp", "rep vctrl vbp iamp vdd 0", "opamp"),
          ("xmux", "line ref sel selb x vdd 0", "injmux")]
PATH_CELLS = [cell for _, _, cell in BLOCKS if cell != "fbgate"]

# parts of a block for its share alone: the pump's current sources, sinks, bias and acquisition
# devices, and its switches, drivers and trim gates
PARTS = {"cp-sources": ("cp", r"N(r?src|r?sink|bias|acq)\w*"),
         "cp-switches": ("cp", r"N(?!r?src|r?sink|bias|acq)\w*")}
UNLOADED = {"vdd", "0", "tie_hi", "tie_lo", "pump", "vctrl"}
PROBES = ["charge", "v(x)", "i(vmeter)"]

# the node between the PFD's reset pull-ups floats between resets. The operating point leaves it at
# 0.36 V at tt, -40 C against 0.67 V after a reset, which moved the first compared cycle's charge by
# 250 aC, so every run after the nominal die's first starts it at that run's value after a reset
FLOATING = ["xpfd.rst_p"]

SOURCE = """.subckt source in out vdd vss pfins=4 nfins=4
Np out in vdd vdd pmos_rvt l=21n nfin={pfins}
Nn out in vss vss nmos_rvt l=21n nfin={nfins}
.ends

.subckt line_source in out vdd vss
Np out in vdd vdd pmos_slvt l=21n nfin=1
Nn out in vss vss nmos_slvt l=21n nfin=1
.ends
"""


def feedback_gate(text):
    """The select counter's copy of the mux's line path as its own subcircuit, fben as a pin."""
    found = {}
    for line in subcircuit(text, "selcnt").splitlines():
        words = line.split()
        if words and words[0] in GATE_DEVICES:
            found[words[0]] = line
    missing = [name for name in GATE_DEVICES if name not in found]
    if missing:
        raise ngspice.SimulationError(f"selcnt has no {', '.join(missing)}")
    loads = [f"Cw{index} {net} vss {{cwire*cscale}}" for index, net in enumerate(GATE_NETS, start=1)]
    return "\n".join([".subckt fbgate line fben fb vdd vss", *(found[name] for name in GATE_DEVICES), *loads, ".ends"])


def path_cells(text, seed=None, sigma=SIGMA, mismatched=None):
    """The blocks between the reference and the pump, each instance with its own offset for a seed.

    Each instance draws from its own seed, made from the die's seed, its cell and its name, so that
    a die keeps its offsets on every instance that a design change leaves in place. mismatched, a set
    of cell names, limits the offsets to those cells.
    """
    cells = "\n".join([*(subcircuit(text, name) for name in PATH_CELLS), feedback_gate(text)])
    unknown = set(mismatched or ()) - {cell for _, _, cell in BLOCKS} - set(PARTS)
    if unknown:
        raise ngspice.SimulationError(f"no block {', '.join(sorted(unknown))} under test")
    if seed is None:
        return cells
    if mismatched is None:
        return with_instance_mismatch(cells, seed, sigma)
    parts = [PARTS[name] for name in mismatched if name in PARTS]
    whole = {name for name in mismatched if name not in PARTS}
    if len({cell for cell, _ in parts}) != len(parts) or any(cell in whole for cell, _ in parts):
        raise ngspice.SimulationError(f"a block and its parts, or two parts of one block: {', '.join(sorted(mismatched))}")
    return with_instance_mismatch(cells, seed, sigma, whole | {cell for cell, _ in parts}, dict(parts))


def trim_code(header):
    """The pump code of the loop at the header's process corner, read from its model file."""
    found = re.findall(r"(?m)^\.include\s+\S*7nm_(\w+)\.pm\s*$", header)
    if len(found) != 1 or found[0].lower() not in TRIM_CODES:
        raise ngspice.SimulationError(f"no pump code for the models {found or 'in the header'}")
    return TRIM_CODES[found[0].lower()]


def blocks(trim):
    """Instance lines of the blocks under test with the pump at code trim, and the nets that carry wire load."""
    if not 0 <= trim < 16:
        raise ValueError(f"pump code {trim} outside 0 to 15")
    pins = " ".join("tie_hi" if trim >> bit & 1 else "tie_lo" for bit in range(4))
    lines = [f"{name} {nets.format(trim=pins)} {cell}" for name, nets, cell in BLOCKS]
    nets = []
    for line in lines:
        nets += [net for net in line.split()[1:-1] if net not in UNLOADED and net not in nets]
    return lines, nets


def divider(text):
    """Top and bottom resistances of the bias cell's vpre divider, in ohms before rscale."""
    found = {}
    for line in subcircuit(text, "bias").splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "Rr":
            continue
        nodes = set(words[1:3])
        value = re.match(r"\{?\s*([0-9.]+)([kKmM]?)", words[3])
        if not value:
            raise ngspice.SimulationError(f"bias: unreadable resistor {line.strip()}")
        ohms = float(value[1]) * {"": 1, "k": 1e3, "K": 1e3, "m": 1e6, "M": 1e6}[value[2]]
        if nodes == {"vdd", "vpre"}:
            found.setdefault("top", []).append(ohms)
        elif nodes == {"vpre", "vss"}:
            found.setdefault("bottom", []).append(ohms)
    if set(found) != {"top", "bottom"} or any(len(values) != 1 for values in found.values()):
        raise ngspice.SimulationError("no single vpre divider in the bias cell")
    return found["top"][0], found["bottom"][0]


def bias_current(header):
    """The bias generator's output, which follows T times cscale from 5 uA at 25 C."""
    temperature = float(re.search(r"(?m)^\.temp (\S+)", header)[1])
    cscale = float(re.search(r"(?m)^\.param cscale=(\S+)", header)[1])
    return BIAS * (temperature + 273.15) / 298.15 * cscale


def lock_point(header, text, folder):
    """vpre, where the band search leaves vctrl: the bias cell's divider of the supply.

    Both resistors scale with rscale, so the ratio alone sets it.
    """
    top, bottom = divider(text)
    return ngspice.vdd(header) * bottom / (top + bottom)


def schedule(offsets, cycle=CYCLE):
    """Source edges for cycles whose line edge trails the reference edge by offsets[k], cycle apart.

    ref and line start high and fall at FALL; sel starts low.
    """
    starts = [FIRST + index * cycle for index in range(len(offsets))]
    ref, line, sel = [FALL], [FALL], []
    for start, offset in zip(starts, offsets):
        ref += [start, start + HIGH]
        line += [start + offset, start + offset + HIGH]
        sel += [start + SEL_RISE, start + HIGH]
    return dict(ref=ref, line=line, sel=sel, starts=starts, stop=starts[-1] + cycle - LEAD)


def load(net, flavour, pfins, nfins):
    """The next stage's input as a kit inverter with a wire-loaded output."""
    return [f"Nload_{net}_p {net}_load {net} vdd vdd pmos_{flavour} l=21n nfin={pfins}",
            f"Nload_{net}_n {net}_load {net} 0 0 nmos_{flavour} l=21n nfin={nfins}",
            f"Cload_{net} {net}_load 0 {{cwire*cscale}}"]


def source(name, edges, level, cell="source pfins=4 nfins=4", high=False):
    """A PWL edge through one kit inverter, so the source's PWL is the inverse of the node's."""
    return [f"v{name} {name}_src 0 {deck.pwl_clock(edges, level, EDGE, start_high=not high)}",
            f"xsrc_{name} {name}_src {name} vdrv 0 {cell}"]


def loads():
    """Next stages: delay line and buffer on x, counter on line, bias and refdet on ref, lock window on up and dn."""
    lines = load("x", "lvt", 28, 27) + load("line", "lvt", 1, 10) + load("ref", "rvt", 6, 7)
    return lines + load("up", "lvt", 3, 3) + load("dn", "lvt", 3, 3)


def wires(nets):
    return [f"cw_{net} {net} 0 {{cwire*cscale}}" for net in nets]


def testbench(header, cells, point, offsets, trim, start=None, write_op=False, stepping=False, transient=True,
              held=None, method="trap"):
    """The path cells with vctrl held at point, the pump charge through vmeter, x loaded as in the ring.

    start, node voltages by name, guides the operating point, which write_op or a run without transient
    writes to op.txt. held, node voltages by name, are forced while the operating point is found.
    """
    level = ngspice.vdd(header)
    edges = schedule(offsets)
    current = bias_current(header)
    lines = [f"* offset: pfd, pump and mux, vctrl {point:.4f} V", header.strip(), cells, SOURCE, deck.TIES,
             f"vdd vdd 0 {level}", f"vdrv vdrv 0 {level}"]

    # sources, each through a kit inverter; line's gives about the 32 ps (20 to 80 %) of the ring's line at tt
    lines += source("ref_pad", edges["ref"], level, high=True)
    lines += source("line", edges["line"], level, "line_source", high=True)
    lines += source("sel", edges["sel"], level, "source pfins=3 nfins=3")
    lines += [f"vselb_src selb_src 0 {deck.pwl_clock(edges['sel'], level, EDGE)}",
              "xsrc_selb selb_src selb vdrv 0 source pfins=3 nfins=3"]

    instances, loaded = blocks(trim)
    lines += instances

    # bias currents, the held control voltage and the charge meter
    lines += [f"iicp vdd icp {current:.6g}", f"iiamp vdd iamp {current:.6g}", f"vpre vpre 0 {point:.6f}",
              "vmeter pump vctrl 0", f"vhold hold 0 {point:.6f}", "rhold hold vctrl 100", f"cint vctrl 0 {{{C_INT}*cscale}}"]
    lines += loads()
    lines += wires(loaded)

    # gmin stepping mostly fails on this deck where source stepping converges at once, and at -40 C
    # neither converges without a path to ground from the nodes that the cold devices leave
    # floating; 10 Gohm on every node (100 Gohm left one seed at ff without a solution) adds under
    # 0.2 aC to a reference period's charge
    if start:
        lines.append(".nodeset " + " ".join(f"v({node})={value:.8g}" for node, value in start.items()))
    if held:
        lines.append(".ic " + " ".join(f"v({node})={value:.8g}" for node, value in held.items()))
    lines += [f".options method={method}{'' if stepping else ' gminsteps=0'} rshunt={SHUNT:g} chgtol={CHARGE_TOLERANCE:g}",
              ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12"]
    if write_op or not transient:
        lines += ["op", "wrdata op.txt all"]
    if transient:
        probes = PROBES + [f"v({node})" for node in FLOATING] if write_op else PROBES
        lines += [f"tran 1p {edges['stop']:.6e} 0 {STEP}", "let charge = integ(i(vmeter))",
                  f"wrdata waves.txt {' '.join(probes)}", "let reached = time[length(time)-1]", "print reached"]
    lines += [".endc", ".end"]
    return "\n".join(lines), edges


def line_bench(header, cells, stepping=False, method="trap"):
    """One line edge through the mux with sel low, the ring's own edge, on the same cells, loads and source."""
    level = ngspice.vdd(header)
    stop = LINE_EDGE + WINDOW / 2
    lines = ["* offset: line path of the mux", header.strip(), cells, SOURCE, deck.TIES, f"vdd vdd 0 {level}",
             f"vdrv vdrv 0 {level}", *source("line", [LINE_EDGE], level, "line_source"),
             "xgate line tie_hi fb vdd 0 fbgate", "xmux line tie_lo tie_lo tie_hi x vdd 0 injmux",
             *load("x", "lvt", 28, 27), *load("line", "lvt", 1, 10), *wires(("fb", "line", "x")),
             f".options method={method}{'' if stepping else ' gminsteps=0'} rshunt={SHUNT:g} chgtol={CHARGE_TOLERANCE:g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", f"tran 1p {stop:.6e} 0 {STEP}",
             "wrdata line.txt v(x)",
             "let reached = time[length(time)-1]", "print reached", ".endc", ".end"]
    return "\n".join(lines), dict(stop=stop)


def ref_bench(header, cells, stepping=False, method="trap"):
    """The reference edges of two compared cycles through refin and the mux with line low, as the compared runs
    drive them. The line edge stays out, since a die whose zero is far ahead of ref lets it reach x first."""
    level = ngspice.vdd(header)
    edges = schedule([0.0, 0.0], WINDOW)
    lines = ["* offset: reference path of the mux", header.strip(), cells, SOURCE, deck.TIES, f"vdd vdd 0 {level}",
             f"vdrv vdrv 0 {level}", *source("ref_pad", edges["ref"], level, high=True),
             *source("sel", edges["sel"], level, "source pfins=3 nfins=3"),
             f"vselb_src selb_src 0 {deck.pwl_clock(edges['sel'], level, EDGE)}",
             "xsrc_selb selb_src selb vdrv 0 source pfins=3 nfins=3",
             "xrefin ref_pad ref ref_pfd vdd 0 refin", "xmux tie_lo ref sel selb x vdd 0 injmux",
             *load("x", "lvt", 28, 27), *load("ref", "rvt", 6, 7), *load("ref_pfd", "rvt", 1, 3),
             *wires(("ref_pad", "ref", "ref_pfd", "x", "sel", "selb")),
             f".options method={method}{'' if stepping else ' gminsteps=0'} rshunt={SHUNT:g} chgtol={CHARGE_TOLERANCE:g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"tran 1p {edges['stop']:.6e} 0 {STEP}", "wrdata ref.txt v(x)",
             "let reached = time[length(time)-1]", "print reached", ".endc", ".end"]
    return "\n".join(lines), edges


def windows(count):
    """Bounds of each short cycle, from LEAD before its reference edge to LEAD before the next, the last to TAIL after."""
    bounds = [FIRST - LEAD + cycle * CYCLE for cycle in range(count)]
    return bounds + [FIRST + (count - 1) * CYCLE + TAIL]


def cycle_charges(time, charge, count):
    """Charge of each short cycle's window."""
    bounds = windows(count)
    if time[0] > bounds[0] or time[-1] < bounds[-1] * (1 - 1e-9):
        raise MeasurementError("the run does not cover every cycle")
    return np.diff(np.interp(bounds, time, charge))


def zero_offset(offsets, charges):
    """Offset at which the charge a reference period is zero, by a line through two points."""
    (first, second), (low, high) = offsets, charges
    if not np.all(np.isfinite([first, second, low, high])) or first == second:
        raise MeasurementError(f"no zero from offsets {offsets} and charges {charges}")
    slope = (high - low) / (second - first)
    if slope <= 0:
        raise MeasurementError(f"charge falls as fb moves later ({slope * 1e6:.3g} aC/ps)")
    return first - low / slope


def first_edge(edges, start, stop):
    inside = edges[(edges >= start) & (edges < stop)]
    if not len(inside):
        raise MeasurementError(f"no x edge between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    return float(inside[0])


def reference_delay(waves, edges, level):
    """Mean delay from each compared reference edge at its source to x falling."""
    falls = crossings(waves["time"], waves["v(x)"], level / 2, "fall")
    return float(np.mean([first_edge(falls, start - WINDOW / 4, start + WINDOW / 2) - start for start in edges["starts"]]))


def line_delay(waves, level):
    """Delay from the line source's edge to x falling in the line-path run."""
    falls = crossings(waves["time"], waves["v(x)"], level / 2, "fall")
    return first_edge(falls, LINE_EDGE - WINDOW / 4, LINE_EDGE + WINDOW / 2) - LINE_EDGE


def compared_charges(waves, count):
    """Charge a reference period of each compared cycle: the short cycle's own and the idle current for the rest."""
    idle = waves["i(vmeter)"][0]
    lengths = np.diff(windows(count))
    return cycle_charges(waves["time"], waves["charge"], count) + idle * (T_REF - lengths)


def statistics(errors):
    """Mean, sample sigma, the worst seed and the row's figure, the error of a 3-sigma die: |mean| + 3 sigma."""
    seeds = list(errors)
    try:
        values = np.array([errors[seed] for seed in seeds], dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"statistics need numbers, got {list(errors.values())}") from None
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"statistics need two or more finite errors, got {values.tolist()}")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    worst = seeds[int(np.argmax(np.abs(values)))]
    return dict(mean=mean, sigma=sigma, figure=abs(mean) + 3 * sigma, worst=worst, worst_error=errors[worst])


def operating_point(path):
    """Node voltages of an operating point written by wrdata, device-internal nodes and branch currents left out.

    wrdata repeats the first vector as the scale of an operating point, so a name may appear twice.
    """
    path = Path(path)
    lines = path.read_text().split("\n") if path.is_file() else []
    if len(lines) < 2 or len(lines[0].split()) != len(lines[1].split()) or not lines[0].split():
        raise MeasurementError(f"{path}: no operating point")
    try:
        values = [float(field) for field in lines[1].split()]
    except ValueError:
        raise MeasurementError(f"{path}: not a number in the operating point") from None
    return {name: value for name, value in zip(lines[0].split(), values) if "#" not in name}


def simulate(header, cells, folder, name, point, offsets, trim, start=None, keep=False, held=None):
    """One run: the compared cycles' charges, after WARM_UP cycles at the first offset. With keep, also
    the run's operating point and the floating nodes at the first compared edge, after a reset."""
    run_folder = Path(folder) / name
    cycles = [offsets[0]] * WARM_UP + list(offsets)
    edges = run_tried(run_folder, name, lambda **options: testbench(header, cells, point, cycles, trim, start, keep,
                                                                    held=held, **options))
    probes = PROBES + [f"v({node})" for node in FLOATING] if keep else PROBES
    waves = read_waveforms(run_folder / "waves.txt", probes)
    result = dict(charges=compared_charges(waves, len(cycles))[WARM_UP:].tolist())
    if keep:
        result["start"] = operating_point(run_folder / "op.txt")
        result["held"] = {node: float(np.interp(edges["starts"][WARM_UP], waves["time"], waves[f"v({node})"]))
                          for node in FLOATING}
    return result


def run_tried(folder, name, build):
    """Runs the deck that build(**options) gives, with each of RETRIES in turn until one completes."""
    failure = None
    for options in RETRIES:
        bench, edges = build(**options)
        try:
            ngspice.run(bench, folder, name, stop=edges["stop"])
            return edges
        except ngspice.SimulationError as error:
            failure = error
    raise failure


def line_path(header, cells, folder, name):
    """The line path's delay, from source stepping alone first as in the compared runs, since gmin stepping
    left one die at ff, 125 C on an operating point that the transient could not leave."""
    run_folder = Path(folder) / name
    run_tried(run_folder, "line", lambda **options: line_bench(header, cells, **options))
    return line_delay(read_waveforms(run_folder / "line.txt", ["v(x)"]), ngspice.vdd(header))


def ref_path(header, cells, folder, name):
    run_folder = Path(folder) / name
    edges = run_tried(run_folder, "ref", lambda **options: ref_bench(header, cells, **options))
    return reference_delay(read_waveforms(run_folder / "ref.txt", ["v(x)"]), edges, ngspice.vdd(header))


def settle(result, zero, slope, ref, line):
    result.update(zero=zero, slope=slope, ref_delay=ref, line_delay=line, error=ref - zero - line)
    return result


def next_centre(points, offsets, charges, slope):
    """Centre of the next pair after one that missed the zero, from every (offset, charge) of the die so far.

    With charges of both signs known, the line through the closest of them gives it. Before that the
    pair steps along its own slope, or along slope where its own does not rise, by at most NOMINAL_SPAN.
    A line through the flat part of the charge overshoots a zero in the steep part around the reset
    overlap, and the next pair then brackets it.
    """
    below = [(offset, charge) for offset, charge in points if charge < 0]
    above = [(offset, charge) for offset, charge in points if charge > 0]
    if below and above:
        low, high = max(below), min(above)
        if low[0] >= high[0]:
            raise MeasurementError(f"charge does not rise with the offset: {describe(points)}")
        return zero_offset([low[0], high[0]], [low[1], high[1]])
    own = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    step = own if own > 0 else slope
    if not step > 0 or not np.all(np.isfinite(charges)):
        raise MeasurementError(f"no slope to step along from {describe(points)}")
    return float(np.mean(offsets) + np.clip(-np.mean(charges) / step, -NOMINAL_SPAN, NOMINAL_SPAN))


def describe(points):
    return ", ".join(f"{charge * 1e18:.0f} aC at {offset * 1e12:.2f} ps" for offset, charge in sorted(points))


def zero_search(header, cells, folder, name, point, trim, centre, slope, start, held):
    """Compared edges SPAN either side of centre, moved until the line through the two charges crosses zero
    within MARGIN of the pair, in at most SEARCHES runs. slope sets the step of a pair whose charge does not rise."""
    points = []
    for attempt in range(SEARCHES):
        offsets = [centre - SPAN, centre + SPAN]
        label = name if attempt == 0 else f"{name}_{attempt + 1}"
        result = simulate(header, cells, folder, label, point, offsets, trim, start, held=held)
        charges = result["charges"]
        points += zip(offsets, charges)
        if charges[1] > charges[0]:
            zero = zero_offset(offsets, charges)
            if offsets[0] - MARGIN <= zero <= offsets[1] + MARGIN:
                result["searches"] = attempt + 1
                return settle(result, zero, (charges[1] - charges[0]) / (2 * SPAN),
                              ref_path(header, cells, folder, name), line_path(header, cells, folder, name))
        centre = next_centre(points, offsets, charges, slope)
    raise MeasurementError(f"{name}: no zero of the charge within {SEARCHES} searches: {describe(points)}")


def nominal_search(header, text, folder, point, trim):
    """The circuit without mismatch, compared either side of its zero: the zero, the slope and the operating point."""
    cells = path_cells(text)
    offsets = [-NOMINAL_SPAN, NOMINAL_SPAN]
    first = simulate(header, cells, folder, "nominal_wide", point, offsets, trim, keep=True)
    wide = (first["charges"][1] - first["charges"][0]) / (2 * NOMINAL_SPAN)
    result = zero_search(header, cells, folder, "nominal", point, trim, zero_offset(offsets, first["charges"]), wide,
                         first["start"], first["held"])
    result.update(start=first["start"], held=first["held"])
    return result


def seed_search(header, text, folder, seed, point, trim, nominal, mismatched=None):
    """A die's zero and error, searched from the nominal zero."""
    cells = path_cells(text, seed, mismatched=mismatched)
    return zero_search(header, cells, folder, f"seed{seed}", point, trim, nominal["zero"], nominal["slope"],
                       nominal["start"], nominal["held"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the limits file, in place of SIGNOFF_HEADER")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of SIGNOFF_TEMP")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="first seeds only, for a quick look")
    parser.add_argument("--trim", type=int, choices=range(16), metavar="0..15",
                        help="pump code in place of the loop's code at the corner")
    parser.add_argument("--only", action="append", choices=[cell for _, _, cell in BLOCKS] + list(PARTS),
                        help="offsets on this block alone (repeatable), for the share of each block")
    parser.add_argument("--folder", default="/tmp/runs/offset", help="run folder when SIGNOFF_DIR is unset")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder)
    temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    started = time.process_time()
    try:
        header = ngspice.header(args.corner, temp=temp)
        trim = trim_code(header) if args.trim is None else args.trim
        text = ngspice.netlist()
        point = lock_point(header, text, folder)
        nominal = nominal_search(header, text, folder, point, trim)
        seeds = list(SEEDS)[:args.seeds]
        mismatched = set(args.only) if args.only else None
        with ThreadPoolExecutor(WORKERS) as pool:
            runs = list(pool.map(lambda seed: seed_search(header, text, folder, seed, point, trim, nominal, mismatched),
                                 seeds))
        results = dict(zip(seeds, runs))
        summary = statistics({seed: result["error"] for seed, result in results.items()})
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    cpu = time.process_time() - started + sum(os.times()[2:4])

    blocks_mismatched = ", ".join(sorted(mismatched)) if mismatched else "every block"
    print(f"static error of the injected edge, vctrl {point:.4f} V, bias {bias_current(header) * 1e6:.2f} uA, "
          f"pump code {trim}, {len(seeds)} seeds at {SIGMA * 1e3:g} mV on {blocks_mismatched}, schematic")
    print(" seed   zero (ps)   slope (aC/ps)   runs   ref path (ps)   line path (ps)   error (ps)")
    for seed, result in [("nominal", nominal), *results.items()]:
        print(f"{seed:>8}  {result['zero'] * 1e12:9.3f}  {result['slope'] * 1e6:13.1f}  {result['searches']:5d}  "
              f"{result['ref_delay'] * 1e12:14.3f}  {result['line_delay'] * 1e12:15.3f}  {result['error'] * 1e12:11.3f}")
    print(f"3-sigma die: |mean| {abs(summary['mean']) * 1e12:.3f} ps + 3 x sigma {3 * summary['sigma'] * 1e12:.3f} ps, "
          f"worst seed {summary['worst']} at {summary['worst_error'] * 1e12:+.3f} ps")
    print(f"error_nominal_ps = {nominal['error'] * 1e12:.4f}")
    print(f"error_mean_ps = {summary['mean'] * 1e12:.4f}")
    print(f"error_sigma_ps = {summary['sigma'] * 1e12:.4f}")
    print(f"error_worst_ps = {summary['worst_error'] * 1e12:.4f}")
    print(f"error_3sigma_ps = {summary['figure'] * 1e12:.4f}")
    print(f"runs = {sum(result['searches'] for result in results.values())}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
