#!/usr/bin/env python3
"""Duty bench: duty cycle at the far end of the link load over fixed mismatch seeds, each seed's ring held
by vctrl at the nominal ring's frequency in the band searched for each N."""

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

# the duty is judged at the far end of the link load
OUTPUT = "clk_far"

# 48 cycles hold the 75 ns settling of vpre at ss, 125 C and the 20 cycles that are averaged
BIAS_CYCLES = 48
BIAS_STEPS = ("40p", "20p", "10p")

# band search at vpre
COARSE_BANDS = (0, 5, 10)
SEARCH_CYCLE_STEPS = 50
SEARCH_FIRST_STEP = 3e-12

# The seeds start from the nominal ring's state half a period before a rising clk_out edge, so the
# mux edge behind that rise comes after the start even with the buffer's 77 ps at ss, 125 C.
# Against a 2 ps run of eight cycles, the first three cycles at 5 ps read within 0.10 % at ss,
# -40 C, N = 18 and 0.02 % at tt, -40 C, N = 14 (three seeds each), and cycles six to eight within
# 0.03 % of the first three. 7 ps stalls, and so does 5 ps at ff, -40 C, where 3 ps is cheaper than
# repeated runs.
NOMINAL_CYCLES = 6
LEAD = 0.5
MEASURED = 3
SLACK = 1.04
SETTLED_PCT = 0.25
STEPS = ("5p", "3p", "2p", "1p")

# The delay line's bias nodes are left to each seed's operating point, because its offsets move
# them and the tail gate, behind 1.6 pF, would take tens of nanoseconds to follow from the nominal
# level. Over the nominal ring's tail they move by at most 11 mV and every ring node by at least
# 68 mV (every corner, both temperature ends and N).
STILL = 0.05

# Offsets in the delay line's control path slow a seed's ring at vpre by up to a factor of 3 (ff,
# -40 C), where the loop would hold it at N times the reference. Each seed's vctrl is therefore
# trimmed until its ring is within TRIM_PCT of the nominal ring's frequency in the same band, which
# moves the duty by a few hundredths of a percent. The first run at vpre gives the frequency alone,
# from one cycle, and a ring slower than FIRST_SLACK allows runs again for twice as long.
PROBE = 0.005
COMPLIANCE = (0.30, 0.50)
TRIM_PCT = 1.0
TRIM_RUNS = 6
FIRST_SLACK = 1.6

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


def testbench(header, netlist, band, level, seed, stop, step, start=None, tail=None, guess=None):
    """The ring free-running at one band and control voltage, driving outbuf into the link load.

    With seed, every transistor instance of dline, injmux and outbuf has its own offset. Without start,
    the ring starts from the operating point with the line bench's levels held. With start {node: volts}, each node
    that no source drives is held by .ic while ngspice solves the rest, from the guess {node: volts}
    where given. With tail, every vector is written over the last tail seconds, else the far end of
    the link load and x.
    """
    supply = ngspice.vdd(header)
    cells = line.subcircuits(netlist, ["dline", "injmux", "outbuf"])
    cells = netlists.merge_parallel(cells) if seed is None else netlists.with_mismatch(cells, seed, SIGMA)
    lines = [f"* dline closed through injmux into outbuf, band {band}, seed {seed}", header.strip(), cells, "",
             "Vsupply vdd 0 {vdd}", "Vref ref 0 0"]
    lines += delay_line(band, level, supply)

    # ref and the band bits come from ideal sources, which moved neither the frequency nor the duty
    # by more than 0.02 % against the line bench's drivers (tt, band 4)
    lines += line.driver("sel", supply, "sel", stages=1) + line.driver("selb", 0, "selb", stages=1)
    lines += ["Xmux line ref sel selb x vdd 0 injmux", "Xbuf x clk_out vdd 0 outbuf",
              deck.LINK_LOAD.format(near="clk_out", far=OUTPUT).strip()]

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
        guessed = [f"v({node})={value:.8g}" for node, value in (guess or {}).items() if node.lower() not in driven]
        if guessed:
            lines.append(".nodeset " + " ".join(guessed))

    lines += [".options method=trap", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12"]
    if tail is None:
        lines += [f"tran 1p {stop:.6e} 0 {step}", f"wrdata waves.txt v({OUTPUT}) v(x)"]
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


def start_state(path, supply, lead=LEAD, still=STILL):
    """The nominal ring's node voltages lead periods before its last rising clk_out edge (held and
    guessed), its last period and the duty of the last whole cycle at the far end in %.

    Nodes that move by at least still times the supply over the tail are returned to be held, the
    others as a first guess only, so that a seed's operating point solves its own bias. The
    devices' inner nodes are left out.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    names = path.read_text().split("\n", 1)[0].split()
    nodes = sorted({name for name in names if name != "time" and "#" not in name})
    for node in ("clk_out", OUTPUT):
        if node not in nodes:
            raise MeasurementError(f"{path}: no {node}")
    waves = read_waveforms(path, nodes)
    rises = crossings(waves["time"], waves["clk_out"], supply / 2, "rise")
    if len(rises) < 2:
        raise MeasurementError(f"{path}: {len(rises)} rising clk_out edges, two needed")
    period = rises[-1] - rises[-2]
    when = rises[-1] - lead * period
    if when < waves["time"][0]:
        raise MeasurementError(f"{path}: the tail starts after {when:.4g} s")
    row = np.searchsorted(waves["time"], when)
    far = crossings(waves["time"], waves[OUTPUT], supply / 2, "rise")
    if len(far) < 2:
        raise MeasurementError(f"{path}: {len(far)} rising edges at the far end, two needed")
    duty = duty_cycles(waves["time"], waves[OUTPUT], supply / 2, far[-2] - period / 4, 1)[0]
    state = {node: float(waves[node][row]) for node in nodes}
    held = {node for node in nodes if np.ptp(waves[node]) >= still * supply}
    return ({node: value for node, value in state.items() if node in held},
            {node: value for node, value in state.items() if node not in held}, period, duty)


def ring_frequency(time, wave, level):
    """Mean frequency over the rising edges, in Hz."""
    rises = crossings(time, wave, level, "rise")
    if len(rises) < 2:
        raise MeasurementError(f"{len(rises)} rising edges, two needed for a frequency")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def next_level(points, target, gain):
    """vctrl for the next run of a seed toward the target frequency, from its (vctrl, Hz) runs so far.

    The steps are taken in log frequency, in which the starved ring is nearly straight. After one
    run the nominal ring's gain (per volt, in log frequency) is used, after two or more a secant
    through the last two.
    """
    if not points:
        raise MeasurementError("no run to trim from")
    if min(frequency for _, frequency in points) <= 0 or target <= 0:
        raise MeasurementError("frequencies must be positive")
    level, frequency = points[-1]
    if len(points) > 1:
        before, earlier = points[-2]
        if frequency == earlier:
            raise MeasurementError(f"frequency flat at {frequency:.4g} Hz between {before:.4f} and {level:.4f} V")
        gain = math.log(frequency / earlier) / (level - before)
    if not gain or not math.isfinite(gain):
        raise MeasurementError(f"no usable frequency gain ({gain!r} per volt)")
    return level + math.log(target / frequency) / gain


class Unreachable(MeasurementError):
    """A seed whose ring can't reach the frequency inside the pump's compliance."""


def trim_level(points, target, gain, bounds=COMPLIANCE):
    """next_level held inside bounds. A seed already run at the bound it would pass is unreachable."""
    level = min(max(next_level(points, target, gain), bounds[0]), bounds[1])
    if level == points[-1][0]:
        raise Unreachable(f"ring at {points[-1][1] / 1e9:.4f} GHz with vctrl at {level:.2f} V, "
                          f"{target / 1e9:.4f} GHz wanted")
    return level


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
        far, x, unreachable = {}, {}, []
        steps = STEPS
        for mult, target in targets.items():
            band = chosen[target]
            period = 1 / frequencies[band]
            where, steps = simulate(header, netlist, folder / f"n{mult}", "nominal", band, level, None,
                                    NOMINAL_CYCLES * period, steps, tail=2.2 * period)
            state, guess, period, nominal = start_state(where / "state.txt", supply)

            print(f"band {band} for N = {mult}: nominal ring {1e-9 / period:.3f} GHz, far end {nominal:.3f} %")
            if args.nominal:
                far[mult, None] = nominal
                spent[f"N {mult}"], mark = cpu() - mark, cpu()
                continue

            # nominal ring's frequency gain at vpre
            where, steps = simulate(header, netlist, folder / f"n{mult}", "probe", band, level + PROBE, None,
                                    (LEAD + MEASURED) * SLACK * period, steps, start=state, guess=guess)
            waves = read_waveforms(where / "waves.txt", ["v(x)"])
            gain = math.log(ring_frequency(waves["time"], waves["v(x)"], supply / 2) * period) / PROBE

            for seed in SEEDS:
                points = []
                try:
                    for attempt in range(TRIM_RUNS):
                        vctrl = trim_level(points, 1 / period, gain) if points else level
                        stop = (LEAD + 1) * FIRST_SLACK * period if attempt == 0 else (LEAD + MEASURED) * SLACK * period
                        where, steps = simulate(header, netlist, folder / f"n{mult}", f"seed{seed}_{attempt}", band,
                                                vctrl, seed, stop, steps, start=state, guess=guess)
                        waves = read_waveforms(where / "waves.txt", [f"v({OUTPUT})", "v(x)"])
                        if attempt == 0 and len(crossings(waves["time"], waves["v(x)"], supply / 2, "rise")) < 2:
                            # a ring slower than FIRST_SLACK allows runs once more for twice as long
                            where, steps = simulate(header, netlist, folder / f"n{mult}", f"seed{seed}_0_long", band,
                                                    vctrl, seed, 2 * stop, steps, start=state, guess=guess)
                            waves = read_waveforms(where / "waves.txt", [f"v({OUTPUT})", "v(x)"])
                        points.append((vctrl, ring_frequency(waves["time"], waves["v(x)"], supply / 2)))
                        if attempt > 0 and abs(points[-1][1] * period - 1) * 100 < TRIM_PCT:
                            break
                    else:
                        raise MeasurementError(f"seed {seed} at N = {mult}: ring at {points[-1][1] / 1e9:.4f} GHz "
                                               f"after {TRIM_RUNS} runs, {1e-9 / period:.4f} GHz wanted")
                except Unreachable as error:
                    unreachable.append((mult, seed))
                    print(f"seed {seed:2d} at N = {mult}: {error}, first at {points[0][1] / 1e9:.3f} GHz")
                    continue
                far[mult, seed] = settled_duty(waves["time"], waves[f"v({OUTPUT})"], supply / 2)
                x[mult, seed] = settled_duty(waves["time"], waves["v(x)"], supply / 2)
                print(f"seed {seed:2d} at N = {mult}: far end {far[mult, seed]:.3f} %, x {x[mult, seed]:.3f} %, "
                      f"vctrl {vctrl:.4f} V after {len(points)} runs, first at {points[0][1] / 1e9:.3f} GHz")
            spent[f"N {mult}"], mark = cpu() - mark, cpu()
        low, high = extremes(far.values())
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"duty: {error}", file=sys.stderr)
        return 1

    if args.nominal:
        print(f"nominal duty {low:.3f} to {high:.3f} %, cpu {cpu() - started:.1f} s")
        if not LIMITS[0] <= low <= high <= LIMITS[1]:
            print(f"duty outside {LIMITS[0]:g} to {LIMITS[1]:g} %")
            return 1
        return 0
    print(f"{len(SEEDS)} seeds at {SIGMA * 1e3:g} mV on every transistor instance of dline, injmux and outbuf")
    print("cpu (s): " + ", ".join(f"{stage} {value:.1f}" for stage, value in spent.items()))
    if unreachable:
        # the held runs are shown, but under no figure name, since the row needs every seed
        print(f"duty over the {len(far)} held runs: {low:.3f} to {high:.3f} %")
        print(f"duty: {len(unreachable)} seeds out of reach inside the pump's compliance: "
              + ", ".join(f"seed {seed} at N = {mult}" for mult, seed in unreachable), file=sys.stderr)
        print(f"cpu {cpu() - started:.1f} s")
        return 1
    print(f"min_pct = {low:.3f}")
    print(f"max_pct = {high:.3f}")
    print(f"cpu_s = {cpu() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
