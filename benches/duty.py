#!/usr/bin/env python3
"""Duty bench: duty cycle at clk_out over fixed mismatch seeds, the ring free at vpre in the searched band of each N."""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# run as a script, this folder leads sys.path, and a bench named like a standard module would then
# shadow it, so the folder is dropped
if __name__ == "__main__":
    sys.path = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(HERE.parent))
sys.path.append(str(HERE))

import bias  # noqa: E402
import line  # noqa: E402
from jalousie import deck, netlist as netlists, ngspice  # noqa: E402
from jalousie.measure import MeasurementError, crossings, read_waveforms  # noqa: E402

F_REF = 250e6
MULTS = (14, 16, 18)
SEEDS = range(1, 21)
LIMITS = (47, 53)
SIGMA = 0.015

# 48 cycles hold the 75 ns settling of vpre at ss, 125 C and the 20 cycles that are averaged
BIAS_CYCLES = 48
BIAS_STEPS = ("40p", "20p", "10p")

# band search at vpre
COARSE_BANDS = (0, 5, 10)
SEARCH_CYCLE_STEPS = 50
SEARCH_FIRST_STEP = 3e-12

# The seeds start from the nominal ring's state 0.35 periods before a rising clk_out edge. The mux
# edge behind that rise comes after the start, so the first measured cycle is already the seed's
# own (within 0.05 % of the next three at tt and at ff, 125 C, N = 18). A 5 ps step keeps each
# seed within 0.03 % of a 3 ps run (tt, N = 18) and costs two thirds of it. 7 ps stalls, and so
# does 5 ps at ff, -40 C, where 3 ps is cheaper than repeated runs.
NOMINAL_CYCLES = 6
LEAD = 0.35
MEASURED = 3
SLACK = 1.04
SETTLED_PCT = 0.25
STEPS = ("5p", "3p", "2p", "1p")

# preset level and tail feed of the delay line, from the bias block at the corner
BIAS = None


def delay_line(band, level, supply):
    """Control voltage, band inputs and the delay line."""
    lines = [f"Vctrl vctrl 0 {level:.6f}", f"Vpre vpre 0 {BIAS.vpre:.6g}", f"Itail vdd itail {BIAS.itail:.6g}"]
    lines += [f"Vband{bit} band{bit} 0 {supply if band >> bit & 1 else 0}" for bit in range(4)]

    # preset high bypasses the delay line's reference and tail filters, which would take 20 us and 20 ns
    lines.append(f"Vpreset preset 0 {supply}")
    lines.append("Xline x line t1 t2 t3 vctrl vpre itail preset band0 band1 band2 band3 vdd 0 dline")
    return lines


def testbench(header, netlist, band, level, seed, stop, step, start=None, tail=None):
    """The ring free-running at one band and control voltage, driving outbuf into the link load.

    With seed, every transistor instance of injmux and outbuf has its own offset. Without start,
    the ring starts from the operating point with the line bench's levels held. With start {node: volts}, each node
    that no source drives is held by .ic while ngspice solves the devices' inner nodes. With tail,
    every vector is written over the last tail seconds, else clk_out and x.
    """
    supply = ngspice.vdd(header)
    cells = line.subcircuits(netlist, ["injmux", "outbuf"])
    cells = netlists.merge_parallel(cells) if seed is None else netlists.with_mismatch(cells, seed, SIGMA)
    lines = [f"* dline closed through injmux into outbuf, band {band}, seed {seed}", header.strip(),
             netlists.merge_parallel(line.subcircuits(netlist, ["dline"])), cells, "",
             "Vsupply vdd 0 {vdd}", "Vref ref 0 0"]
    lines += delay_line(band, level, supply)

    # ref and the band bits come from ideal sources, which moved neither the frequency nor the duty
    # by more than 0.02 % against the line bench's drivers (tt, band 4)
    lines += line.driver("sel", supply, "sel", stages=1) + line.driver("selb", 0, "selb", stages=1)
    lines += ["Xmux line ref sel selb x vdd 0 injmux", "Xbuf x clk_out vdd 0 outbuf",
              deck.LINK_LOAD.format(near="clk_out", far="far").strip()]

    # counter clocks on the taps, prescaler input stage on clk_out
    for tap in ("t1", "t2", "t3"):
        lines += line.load(f"count_{tap}", tap, 2)
    lines += ["Nmonitor_p monitor clk_out vdd vdd pmos_lvt l=21n nfin=4",
              "Nmonitor_n monitor clk_out 0 0 nmos_lvt l=21n nfin=3"]
    lines += [f"Cw_{net} {net} 0 {{cwire*cscale}}" for net in ("x", "line", "t1", "t2", "t3", "sel", "selb", "clk_out",
                                                               "monitor")]

    if start is None:
        # the operating point with the ring nodes held settles the delay line's control path and filters
        lines.append(f".ic v(x)=0 v(t1)={supply} v(t2)=0 v(t3)={supply} v(line)=0")
    else:
        driven = {words[1].lower() for words in map(str.split, lines) if words and words[0][0] in "Vv"}
        lines.append(".ic " + " ".join(f"v({node})={value:.8g}" for node, value in start.items()
                                       if node.lower() not in driven))

    lines += [".options method=trap", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12"]
    if tail is None:
        lines += [f"tran 1p {stop:.6e} 0 {step}", "wrdata waves.txt v(clk_out) v(x)"]
    else:
        lines += [f"tran 1p {stop:.6e} {stop - tail:.6e} {step}", "wrdata state.txt all"]
    lines += ["let reached = time[length(time)-1]", "print reached", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(header, netlist, folder, name, band, level, seed, stop, steps=STEPS, **options):
    """Run a deck in folder/name, and the steps from the one that served on.

    A run that stalls with a timestep too small is repeated at the next smaller step.
    """
    folder = Path(folder) / name
    for step in steps:
        try:
            ngspice.run(testbench(header, netlist, band, level, seed, stop, step, **options), folder, name, stop=stop)
            return folder, steps[steps.index(step):]
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == steps[-1]:
                raise
            print(f"{name}: timestep too small with a {step} step, run again")


def preset_level(header, netlist, folder):
    """vpre and the delay line's tail feed from the bias generator alone."""
    cells = netlists.merge_parallel(netlist)
    for step in BIAS_STEPS:
        try:
            figures, _, _ = bias.simulate(header, cells, Path(folder) / "bias", cycles=BIAS_CYCLES, step=step)
            return line.Bias(figures["vpre_v"], figures["iline_ua"] * 1e-6)
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == BIAS_STEPS[-1]:
                raise
            print(f"bias: timestep too small with a {step} step, run again")


def nearest_band(frequencies, target):
    """Band whose frequency is nearest the target in ratio, as line.search picks it."""
    if not frequencies:
        raise MeasurementError("no band frequencies")
    return min(frequencies, key=lambda band: abs(math.log(frequencies[band] / target)))


def next_bands(frequencies, targets, bands=line.BANDS):
    """Bands still to measure before each target has its nearest band among the measured ones.

    Frequency falls as the code rises, so a target between measured neighbours, or beyond a
    measured first or last band, has its nearest band among them. Otherwise the two bands around
    the crossing, interpolated in log frequency, are asked for.
    """
    codes = sorted(frequencies)
    for faster, slower in zip(codes, codes[1:]):
        if not frequencies[faster] > frequencies[slower]:
            raise MeasurementError(f"band {slower} is not slower than band {faster}")

    wanted = set()
    for target in targets:
        above = [band for band in codes if frequencies[band] >= target]
        below = [band for band in codes if frequencies[band] < target]
        if not above:
            if codes[0] != bands[0]:
                wanted.add(bands[0])
            continue
        low = above[-1]
        if below:
            high = below[0]
        elif low == bands[-1]:
            continue
        elif len(codes) == 1:
            wanted.add(low + 1)
            continue
        else:
            high = None
        if high == low + 1:
            continue

        # crossing interpolated between low and high, or extrapolated past the slowest measured band
        base, reach = (codes[-2], codes[-1]) if high is None else (low, high)
        per_code = math.log(frequencies[base] / frequencies[reach]) / (reach - base)
        crossing = low + math.log(frequencies[low] / target) / per_code
        last = bands[-1] if high is None else high - 1
        first = min(max(math.floor(crossing), low), last)
        pair = {band for band in (first, first + 1) if band <= last and band not in frequencies}
        wanted |= pair or {low + 1}
    return wanted


def search(header, netlist, folder, level, targets):
    """Nearest band at level for each target, and every band frequency measured on the way, in Hz."""
    frequencies = {}
    wanted = set(COARSE_BANDS)
    for attempt in range(len(line.BANDS)):
        if not wanted:
            return {target: nearest_band(frequencies, target) for target in targets}, frequencies

        # the first point's stop time must hold four of its periods
        first = min(wanted)
        slower = [frequencies[band] for band in frequencies if band > first]
        first_stop = (line.STOP_PERIODS * 1.2 / max(slower) if slower else
                      max(line.FIRST_STOP, line.STOP_PERIODS * 1.5 / min(frequencies.values(), default=math.inf)))
        measured = line.band_frequencies(header, netlist, folder, [level], sorted(wanted), BIAS, f"search{attempt}",
                                         first_stop=first_stop, cycle_steps=SEARCH_CYCLE_STEPS,
                                         first_step=SEARCH_FIRST_STEP)
        frequencies |= {band: value for (band, _), value in measured.items()}
        wanted = next_bands(frequencies, targets)
    raise MeasurementError("the band search did not bracket every target")


def duty_cycles(time, wave, level, start, cycles):
    """High time over period in %, for each of the first whole cycles from a rising edge after start."""
    rises = crossings(time, wave, level, "rise")
    rises = rises[rises > start]
    if len(rises) < cycles + 1:
        raise MeasurementError(f"{len(rises)} rising edges after {start:.4g} s, {cycles + 1} needed")
    falls = crossings(time, wave, level, "fall")
    falls = falls[np.searchsorted(falls, rises[:cycles])]
    return 100 * (falls - rises[:cycles]) / np.diff(rises[:cycles + 1])


def settled_duty(time, wave, level, cycles=MEASURED, limit=SETTLED_PCT):
    """Duty in % over the first whole cycles, which must agree within limit."""
    duties = duty_cycles(time, wave, level, 0.0, cycles)
    if np.ptp(duties) > limit:
        raise MeasurementError(f"duty moves {np.ptp(duties):.3f} % over {cycles} cycles, not settled")
    return float(duties.mean())


def start_state(path, supply, lead=LEAD):
    """The nominal ring's node voltages lead periods before its last rising clk_out edge, its last
    period and the duty of that period in %. The devices' inner nodes are left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    names = path.read_text().split("\n", 1)[0].split()
    nodes = sorted({name for name in names if name != "time" and "#" not in name})
    if "clk_out" not in nodes:
        raise MeasurementError(f"{path}: no clk_out")
    waves = read_waveforms(path, nodes)
    rises = crossings(waves["time"], waves["clk_out"], supply / 2, "rise")
    if len(rises) < 2:
        raise MeasurementError(f"{path}: {len(rises)} rising clk_out edges, two needed")
    period = rises[-1] - rises[-2]
    when = rises[-1] - lead * period
    if when < waves["time"][0]:
        raise MeasurementError(f"{path}: the tail starts after {when:.4g} s")
    row = np.searchsorted(waves["time"], when)
    duty = duty_cycles(waves["time"], waves["clk_out"], supply / 2, rises[-2] - period / 4, 1)[0]
    return {node: float(waves[node][row]) for node in nodes}, period, duty


def extremes(duties):
    """Least and greatest duty in % over every run."""
    values = np.array(list(duties), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no duty cycle measured")
    return float(values.min()), float(values.max())


def cpu():
    return time.process_time() + sum(os.times()[2:4])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="/tmp/runs/duty", help="run folder when SIGNOFF_DIR is unset")
    parser.add_argument("--corner", help="corner of the limits file, in place of SIGNOFF_HEADER")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of SIGNOFF_TEMP")
    parser.add_argument("--nominal", action="store_true",
                        help="the ring without offsets only, failing outside the rows' 47 to 53 %%")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder)
    temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    started = cpu()
    try:
        header = ngspice.header(args.corner, temp=temp)
        netlist = ngspice.netlist()
        supply = ngspice.vdd(header)

        spent = {}
        mark = cpu()
        global BIAS
        BIAS = preset_level(header, netlist, folder)
        level = BIAS.vpre
        spent["bias"], mark = cpu() - mark, cpu()
        targets = {mult: mult * F_REF for mult in MULTS}
        chosen, frequencies = search(header, netlist, folder / "search", level, list(targets.values()))
        spent["search"], mark = cpu() - mark, cpu()
        print(f"vpre {level:.4f} V, band frequencies at vpre (GHz, schematic): "
              + ", ".join(f"{band}: {frequencies[band] / 1e9:.3f}" for band in sorted(frequencies)))

        # once a run stalls, later ones start from the step that served it
        clk_out, x = {}, {}
        steps = STEPS
        for mult, target in targets.items():
            band = chosen[target]
            period = 1 / frequencies[band]
            where, steps = simulate(header, netlist, folder / f"n{mult}", "nominal", band, level, None,
                                    NOMINAL_CYCLES * period, steps, tail=2.2 * period)
            state, period, nominal = start_state(where / "state.txt", supply)

            print(f"band {band} for N = {mult}: nominal ring {1e-9 / period:.3f} GHz, clk_out {nominal:.3f} %")
            if args.nominal:
                clk_out[mult, None] = nominal
            for seed in [] if args.nominal else SEEDS:
                where, steps = simulate(header, netlist, folder / f"n{mult}", f"seed{seed}", band, level, seed,
                                        (LEAD + MEASURED) * SLACK * period, steps, start=state)
                waves = read_waveforms(where / "waves.txt", ["v(clk_out)", "v(x)"])
                clk_out[mult, seed] = settled_duty(waves["time"], waves["v(clk_out)"], supply / 2)
                x[mult, seed] = settled_duty(waves["time"], waves["v(x)"], supply / 2)
                print(f"seed {seed:2d} at N = {mult}: clk_out {clk_out[mult, seed]:.3f} %, x {x[mult, seed]:.3f} %")
            spent[f"N {mult}"], mark = cpu() - mark, cpu()
        low, high = extremes(clk_out.values())
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"duty: {error}", file=sys.stderr)
        return 1

    if args.nominal:
        print(f"nominal duty {low:.3f} to {high:.3f} %, cpu {cpu() - started:.1f} s")
        if not LIMITS[0] <= low <= high <= LIMITS[1]:
            print(f"duty outside {LIMITS[0]:g} to {LIMITS[1]:g} %")
            return 1
        return 0
    print(f"{len(SEEDS)} seeds at {SIGMA * 1e3:g} mV on every transistor instance of injmux and outbuf")
    print(f"min_pct = {low:.3f}")
    print(f"max_pct = {high:.3f}")
    print("cpu (s): " + ", ".join(f"{stage} {value:.1f}" for stage, value in spent.items()))
    print(f"cpu_s = {cpu() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
