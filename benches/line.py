#!/usr/bin/env python3
"""Delay-line bench: free-running ring frequency per band at the preset level and the ends of the lock window.

With --step it steps vctrl instead and measures how fast the ring's period follows.
"""

import argparse
import math
import os
import re
import sys
import time
from collections import namedtuple
from pathlib import Path

HERE = Path(__file__).resolve().parent

# run as a script, this folder leads sys.path, and a bench named like a standard module
# (select.py) would then shadow it, so the folder is dropped
if __name__ == "__main__":
    sys.path = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(HERE.parent))
sys.path.append(str(HERE))

import numpy as np  # noqa: E402

from jalousie import measure, netlist as netlists, ngspice  # noqa: E402

BANDS = range(16)

# the lock point stays within half a band step of the preset level, at most 9 mV where the delay line's
# gain is least (ss, 125 C), and the window holds twice that. With the preset level inside 0.38 to
# 0.42 V it keeps 60 mV inside the pump's 0.30 to 0.50 V compliance
SPAN = 0.02
KD_BAND = 8
KD_STEP = 0.01
FIRST_RISE = 2
MEASURED_CYCLES = 2

# stop time of the first point, about eight periods of band 0 at 0.50 V at the slow corner
FIRST_STOP = 1.5e-9
STOP_PERIODS = 1.2 * (FIRST_RISE + MEASURED_CYCLES)
SLOWDOWN_PER_VOLT = 120
SLOWDOWN_PER_BAND = 0.15

# time step: 1 ps, or with cycle_steps a point may take its period over cycle_steps, judged by a
# faster point already measured. 100 steps a cycle keep every period within 0.06 % of the all-1 ps
# run at every corner (150 kept 0.03 % at half again the CPU), and a ring stepped at 5.1 ps aborted,
# so no step exceeds 3 ps.
STEP = 1e-12
CYCLE_STEPS = 100
STEP_CEILING = 3e-12

# 48 cycles hold the 75 ns settling of the bias at ss, 125 C and the 20 cycles that are averaged
BIAS_CYCLES = 48
BIAS_STEPS = ("40p", "20p", "10p")

# vctrl step near the lock point of N = 18 at tt, with preset low so that both filters are in the path
STEP_BAND = 4
STEP_SIZE = 0.2e-3
STEP_RAMP = 20e-12
STEP_AT = 2.5e-9
STEP_AFTER = 6e-9
FINAL_WINDOW = 2e-9
SETTLED_SHARE = 0.9
STEP_NETS = ("vm", "vq", "vn", "vp", "tail", "tgate", "vref")

# preset level and tail feed of the delay line, from the bias block at the corner
Bias = namedtuple("Bias", "vpre itail")


def subcircuits(text, names):
    """The .subckt blocks of the given cells, so that another cell's netlist can't break this deck."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b.*?$", text):
        found[match[1].lower()] = match[0]
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"no .subckt for {', '.join(missing)} in the netlist")
    return "\n".join(found[name] for name in names)


def driver(name, level, out, stages=2):
    """A chain of kit inverters between a bench source and a block pin."""
    nets = [f"{name}_in"] + [f"{name}_{stage}" for stage in range(1, stages)] + [out]
    lines = [f"V{name} {nets[0]} 0 {level}"]
    for stage in range(stages):
        lines += [f"N{name}p{stage} {nets[stage + 1]} {nets[stage]} vdd vdd pmos_rvt l=21n nfin=2",
                  f"N{name}n{stage} {nets[stage + 1]} {nets[stage]} 0 0 nmos_rvt l=21n nfin=2"]
    lines += [f"C{name}w{stage} {net} 0 {{cwire*cscale}}" for stage, net in enumerate(nets[1:-1], 1)]
    return lines


def load(name, node, fins):
    out = f"{name}_o"
    return [f"N{name}p {out} {node} vdd vdd pmos_rvt l=21n nfin={fins}",
            f"N{name}n {out} {node} 0 0 nmos_rvt l=21n nfin={fins}",
            f"C{name}w {out} 0 {{cwire*cscale}}"]


def step_lines(period, cycle_steps):
    """Control lines that set the variable step to the period variable over cycle_steps, within STEP and STEP_CEILING."""
    return [f"let step = ${period} / {cycle_steps:g}",
            f"let step = step * (step gt {STEP:g}) + {STEP:g} * (step le {STEP:g})",
            f"let step = step * (step lt {STEP_CEILING:g}) + {STEP_CEILING:g} * (step ge {STEP_CEILING:g})",
            "set step = $&step"]


def ring_copy(prefix, supply, band, vctrl_net, preset):
    """One delay line closed through the mux, with the line bench's drivers and loads, its nets prefixed."""
    def net(name):
        return f"{prefix}_{name}"

    lines = driver(net("sel"), 0, net("sel")) + driver(net("selb"), supply, net("selb")) + driver(net("ref"), 0, net("ref"))
    lines += driver(net("preset"), preset, net("preset"))
    for bit in range(4):
        lines += driver(net(f"band{bit}"), 0 if band >> bit & 1 else supply, net(f"band{bit}"), stages=1)
    pins = " ".join(net(pin) for pin in ("x", "line", "t1", "t2", "t3"))
    bands = " ".join(net(f"band{bit}") for bit in range(4))
    lines += [f"X{prefix}line {pins} {vctrl_net} vpre itail {net('preset')} {bands} vdd 0 dline",
              f"X{prefix}mux {net('line')} {net('ref')} {net('sel')} {net('selb')} {net('x')} vdd 0 injmux"]
    lines += load(net("buffer"), net("x"), 3)
    for tap in ("t1", "t2", "t3"):
        lines += load(net(f"count_{tap}"), net(tap), 2)
    for name in ["x", "line", "t1", "t2", "t3", "ref", "sel", "selb", "preset", "band0", "band1", "band2", "band3"]:
        lines.append(f"Cw_{net(name)} {net(name)} 0 {{cwire*cscale}}")
    lines.append(f".ic v({net('x')})=0 v({net('t1')})={supply} v({net('t2')})=0 v({net('t3')})={supply} v({net('line')})=0")
    return lines


def step_deck(header, netlist, bias, vctrl, band=STEP_BAND, size=STEP_SIZE):
    """Two delay lines from the same operating point, one with vctrl stepped by size at STEP_AT, one held.

    Each line has its own tail feed and copy of the preset level. The held twin carries the same
    start-up drift, so the difference of their periods is the step response alone.
    """
    supply = ngspice.vdd(header)
    stop = STEP_AT + STEP_AFTER
    lines = ["* dline vctrl step against a held twin", header.strip(),
             netlists.merge_parallel(subcircuits(netlist, ["dline", "injmux"])), "",
             "Vsupply vdd 0 {vdd}", f"Vpre vpre 0 {bias.vpre:.6g}", f"Itail vdd itail {bias.itail:.6g}",
             f"Vpre_h vpre_h 0 {bias.vpre:.6g}", f"Itail_h vdd itail_h {bias.itail:.6g}",
             f"Vctrl vctrl 0 pwl(0 {vctrl:.6g} {STEP_AT:.6e} {vctrl:.6g} {STEP_AT + STEP_RAMP:.6e} {vctrl + size:.6g})",
             f"Vheld vheld 0 {vctrl:.6g}"]
    lines += ring_copy("s", supply, band, "vctrl", 0)
    held = ring_copy("h", supply, band, "vheld", 0)
    lines += [text.replace(" vpre itail ", " vpre_h itail_h ") for text in held]
    lines += [f"Cw_{name} {name} 0 {{cwire*cscale}}" for name in ("vpre", "itail", "vpre_h", "itail_h")]
    saved = "v(s_line) v(h_line) " + " ".join(f"v(xsline.{name})" for name in STEP_NETS)
    lines += [".options method=trap", f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", f"tran 1p {stop:.6e} 0 {STEP}", f"wrdata step.txt {saved}",
              "let reached = time[length(time)-1]", "print reached", ".endc", ".end", ""]
    return "\n".join(lines)


def settling(stepped, held, step_at, final_window=FINAL_WINDOW, share=SETTLED_SHARE):
    """Time from step_at to the end of the first period of the stepped ring after which every period
    stays within 1 - share of its final change against the held twin, and that change in s.

    stepped and held are the rising edges of the two rings, which start together. The final change
    is the mean difference of the periods that end in the last final_window.
    """
    stepped, held = np.asarray(stepped, dtype=float), np.asarray(held, dtype=float)
    if not (np.all(np.isfinite(stepped)) and np.all(np.isfinite(held))):
        raise ngspice.SimulationError("step: an edge time is not a number")
    count = min(len(stepped), len(held)) - 1
    if count < 4:
        raise ngspice.SimulationError(f"step: {count} ring periods, too few to measure")
    difference = np.diff(stepped[:count + 1]) - np.diff(held[:count + 1])
    ends = stepped[1:count + 1]
    final = ends > ends[-1] - final_window
    before = ends < step_at
    if np.count_nonzero(before) < 2 or np.count_nonzero(final) < 4 or ends[-1] - final_window < step_at:
        raise ngspice.SimulationError("step: the run holds too few periods before the step or after it")
    change = float(np.mean(difference[final]))
    if not abs(change) > 0:
        raise ngspice.SimulationError("step: the ring's period did not change")
    if np.max(np.abs(difference[before])) > (1 - share) * abs(change):
        raise ngspice.SimulationError("step: the two rings differ before the step")
    outside = np.flatnonzero(np.abs(difference - change) > (1 - share) * abs(change))
    settled = ends[outside[-1] + 1] if len(outside) else ends[0]
    return max(settled - step_at, 0.0), change


def step_response(header, netlist, folder, bias, vctrl, band=STEP_BAND, size=STEP_SIZE):
    """Settling time in s, period change in s and the waveforms of a vctrl step of size at vctrl."""
    supply = ngspice.vdd(header)
    ngspice.run(step_deck(header, netlist, bias, vctrl, band, size), folder, "step", stop=STEP_AT + STEP_AFTER)
    names = ["v(s_line)", "v(h_line)"] + [f"v(xsline.{name})" for name in STEP_NETS]
    waves = measure.read_waveforms(Path(folder) / "step.txt", names)
    edges = [measure.crossings(waves["time"], waves[name], supply / 2, "rise") for name in names[:2]]
    settle, change = settling(*edges, STEP_AT)
    return settle, change, waves, edges


def bias_point(header, netlist, folder):
    """The bias block's preset level and tail feed at the corner, settled."""
    import bias
    for step in BIAS_STEPS:
        try:
            figures, _, _ = bias.simulate(header, netlist, Path(folder), cycles=BIAS_CYCLES, step=step)
            return Bias(figures["vpre_v"], figures["iline_ua"] * 1e-6), figures
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == BIAS_STEPS[-1]:
                raise
            print(f"bias: timestep too small with a {step} step, run again")


CONTROL_NETS = ("itail", "tgate", "tail", "vref", "vm", "vq", "vn", "vp", "presetb")


def control_state(header, netlist, folder, bias, vctrl):
    """Operating point of the delay line's control path at vctrl with preset high, as {net: volts}.

    A deck that must start with uic takes these, because the tail and reference filters and the
    tail diode would otherwise charge from zero for tens of ns.
    """
    supply = ngspice.vdd(header)
    lines = ["* delay line control path, operating point", header.strip(),
             netlists.merge_parallel(subcircuits(netlist, ["dline"])), "",
             "Vsupply vdd 0 {vdd}", f"Vctrl vctrl 0 {vctrl:.6g}", f"Vpre vpre 0 {bias.vpre:.6g}",
             f"Itail vdd itail {bias.itail:.6g}", f"Vpreset preset 0 {supply}", "Vx x 0 0"]
    lines += [f"Vband{bit} band{bit} 0 0" for bit in range(4)]
    lines += ["Xline x line t1 t2 t3 vctrl vpre itail preset band0 band1 band2 band3 vdd 0 dline",
              ".control", "op"]
    for net in CONTROL_NETS:
        lines += [f"let level = v({'itail' if net == 'itail' else 'xline.' + net})", f"echo control {net} $&level"]
    lines += [".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), folder, "control")
    found = dict(re.findall(r"(?m)^control (\S+) (\S+)\s*$", log))
    missing = [net for net in CONTROL_NETS if net not in found]
    if missing:
        raise ngspice.SimulationError(f"control: no operating point for {', '.join(missing)}")
    return {net: float(found[net]) for net in CONTROL_NETS}


def deck(header, netlist, points, bias, first_stop=FIRST_STOP, cycle_steps=None, first_step=STEP, control=None):
    """Ring deck whose control block runs one transient per (band, vctrl) point in order.

    first_stop must hold four periods of the first point, which steps at first_step. Later stop
    times follow from the periods already measured. Every later step is STEP unless cycle_steps is
    given: then each later point takes the period of the point before it in its group, or of the
    first point of the group before for a group's first point, over cycle_steps, within STEP and
    STEP_CEILING.
    Groups must run from high vctrl to low and bands from fast to slow, so that period is
    never longer than the point's own. Repeated transistors are merged: the run has no mismatch. Each point starts from the operating point
    with the ring nodes held at their .ic levels, so the control path starts settled.
    """
    supply = ngspice.vdd(header)
    half = supply / 2
    lines = ["* dline closed through injmux, free-running", header.strip(),
             netlists.merge_parallel(subcircuits(netlist, ["dline", "injmux"])), "",
             "Vsupply vdd 0 {vdd}", "Vctrl vctrl 0 0.4", f"Vpre vpre 0 {bias.vpre:.6g}",
             f"Itail vdd itail {bias.itail:.6g}"]

    # static inputs through real drivers, one inverter for the band bits
    lines += driver("sel", 0, "sel")
    lines += driver("selb", supply, "selb")
    lines += driver("ref", 0, "ref")

    # preset high bypasses the reference filter, which would take 20 us to charge
    lines += driver("preset", supply, "preset")
    for bit in range(4):
        lines += driver(f"band{bit}", supply, f"band{bit}", stages=1)

    lines += ["Xline x line t1 t2 t3 vctrl vpre itail preset band0 band1 band2 band3 vdd 0 dline",
              "Xmux line ref sel selb x vdd 0 injmux"]

    # output buffer input on x, counter clocks on the taps
    lines += load("buffer", "x", 3)
    for tap in ("t1", "t2", "t3"):
        lines += load(f"count_{tap}", tap, 2)

    for net in ["x", "line", "t1", "t2", "t3", "ref", "sel", "selb", "vpre", "itail", "preset", "band0", "band1", "band2", "band3"]:
        lines.append(f"Cw_{net} {net} 0 {{cwire*cscale}}")

    if control is not None:
        lines.append(".ic " + " ".join(f"v({'itail' if net == 'itail' else 'Xline.' + net})={value:.6g}"
                                       for net, value in control.items()))
    lines += [f".ic v(x)=0 v(t1)={supply} v(t2)=0 v(t3)={supply} v(line)=0",
              ".options method=trap", ".save v(line)", "", ".control", "set noaskquit",
              f"set stop = {first_stop:g}"]

    # bands run from fast to slow, so the last period bounds the next stop time
    previous = None
    for index, (band, vctrl) in enumerate(points):
        first = previous is None or vctrl != previous[1]
        if previous is not None:
            if first:
                lines.append(f"let stop = {1 + SLOWDOWN_PER_VOLT * abs(previous[1] - vctrl):.3f} * $group")
            else:
                lines.append(f"let stop = {1 + SLOWDOWN_PER_BAND * max(band - previous[0] - 1, 0):.3f} * $stop")
            lines.append("set stop = $&stop")
        if cycle_steps and previous is not None:
            lines += step_lines("lead" if first else "prior", cycle_steps)
        else:
            lines.append(f"set step = {STEP if previous else first_step:g}")
        lines.append(f"alter Vctrl dc={vctrl}")
        for bit in range(4):
            lines.append(f"alter Vband{bit} dc={0 if band >> bit & 1 else supply}")
        lines += ["tran 1p $stop 0 $step" + (" uic" if control is not None else ""),
                  "let reached = time[length(time)-1]",
                  f"meas tran first when v(line)={half} rise={FIRST_RISE}",
                  f"meas tran last when v(line)={half} rise={FIRST_RISE + MEASURED_CYCLES}",
                  f"let period = (last - first) / {MEASURED_CYCLES}",
                  f"echo point {index} $stop $&reached $&period",
                  f"echo step {index} $step",
                  "set prior = $&period",
                  f"let stop = {STOP_PERIODS} * period",
                  "set stop = $&stop"]
        if first:
            lines += ["set group = $&stop", "set lead = $&period"]
        lines.append("destroy all")
        previous = (band, vctrl)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def band_frequencies(header, netlist, folder, vctrl_values, bands, bias, name="line", first_stop=FIRST_STOP,
                     cycle_steps=None, first_step=STEP):
    """Free-running frequency in Hz for every band and vctrl, as {(band, vctrl): f}. One ngspice run.

    cycle_steps lets a point's step grow with its period (see deck); without it every step is STEP.
    """
    points = [(band, vctrl) for vctrl in sorted(vctrl_values, reverse=True) for band in sorted(bands)]
    try:
        log = ngspice.run(deck(header, netlist, points, bias, first_stop, cycle_steps, first_step), folder, name)
    except ngspice.SimulationError as error:
        # where the operating point with the ring held fails (ss, -40 C), the run starts with uic from
        # the control path's own operating point instead
        if "ngspice failed" not in str(error):
            raise
        control = control_state(header, netlist, folder, bias, bias.vpre)
        log = ngspice.run(deck(header, netlist, points, bias, first_stop, cycle_steps, first_step, control), folder,
                          name)
    results = {}
    for index, stop, reached, period in re.findall(r"(?m)^point (\d+) (\S+) (\S+) (\S+)\s*$", log):
        band, vctrl = points[int(index)]
        if float(reached) < float(stop) * 0.999:
            raise ngspice.SimulationError(f"{name}: band {band} at {vctrl} V stopped at {reached} s of {stop} s")
        if not float(period) > 0:
            raise ngspice.SimulationError(f"{name}: band {band} at {vctrl} V gave no period")
        results[(band, vctrl)] = 1 / float(period)
    if len(results) != len(points):
        raise ngspice.SimulationError(f"{name}: {len(results)} of {len(points)} points measured; see {name}.log")
    return results


def search(header, netlist, folder, bias, target, bands=BANDS):
    """Band nearest the target with vctrl at its preset, the free-running vctrl that meets the target there,
    and the slope of the ring period against vctrl at that point."""
    vctrl = bias.vpre
    preset = band_frequencies(header, netlist, folder, [vctrl], bands, bias, "search", cycle_steps=CYCLE_STEPS)
    band = min(bands, key=lambda code: abs(math.log(preset[(code, vctrl)] / target)))

    # quadratic through three periods, then a secant across 4 mV around its root
    step = 0.015
    curve = band_frequencies(header, netlist, folder, [vctrl - step, vctrl + step], [band], bias, "curve",
                             first_stop=STOP_PERIODS * 1.2 / preset[(band, vctrl)])
    voltages = [vctrl - step, vctrl, vctrl + step]
    periods = [1 / curve[(band, vctrl - step)], 1 / preset[(band, vctrl)], 1 / curve[(band, vctrl + step)]]
    a, b, c = _quadratic(voltages, periods, 1 / target)
    if a == 0 or b * b < 4 * a * c:
        roots = [-c / b]
    else:
        roots = [(-b + sign * math.sqrt(b * b - 4 * a * c)) / (2 * a) for sign in (1, -1)]
    estimate = min(roots, key=lambda root: abs(root - vctrl))
    if not abs(estimate - vctrl) <= SPAN:
        raise ngspice.SimulationError(f"band {band} meets {target / 1e9:.3f} GHz only at vctrl {estimate:.3f} V")

    spread = 0.002
    refine = band_frequencies(header, netlist, folder, [estimate - spread, estimate + spread], [band], bias, "refine",
                              first_stop=STOP_PERIODS * 1.2 / target)
    (v0, f0), (v1, f1) = [(v, refine[(band, v)]) for v in (estimate - spread, estimate + spread)]
    return band, v0 + (target - f0) * (v1 - v0) / (f1 - f0), (1 / f1 - 1 / f0) / (v1 - v0)


def _quadratic(x, y, level):
    """Coefficients of the parabola through three points, shifted down by level."""
    (x0, x1, x2), (y0, y1, y2) = x, y
    a = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    b = (y1 - y0) / (x1 - x0) - a * (x0 + x1)
    return a, b, y0 - a * x0 * x0 - b * x0 - level


def figures(frequencies, low, high):
    """fmin, fmax in GHz and the least overlap in % between each band and the next slower one."""
    bands = sorted({band for band, _ in frequencies})
    values = [frequencies[(band, vctrl)] for band in bands for vctrl in (low, high)]
    overlap = min(100 * (frequencies[(band + 1, high)] / frequencies[(band, low)] - 1)
                  for band in bands[:-1])
    return min(values) / 1e9, max(values) / 1e9, overlap


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="/tmp/runs/line", help="run folder when SIGNOFF_DIR is unset")
    parser.add_argument("--corner", help="corner of the limits file, in place of SIGNOFF_HEADER")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of SIGNOFF_TEMP")
    parser.add_argument("--step", action="store_true", help="step vctrl and measure how fast the period follows")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder)
    temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    header = ngspice.header(args.corner, temp=temp)
    if args.step:
        return step_main(header, folder)
    started = time.process_time()
    try:
        netlist = ngspice.netlist()
        bias, bias_figures = bias_point(header, netlist, folder / "bias")
        levels = (bias.vpre - SPAN, bias.vpre, bias.vpre + SPAN)
        frequencies = band_frequencies(header, netlist, folder, levels, BANDS, bias, "line", cycle_steps=CYCLE_STEPS)
        # both kd points keep the 1 ps step, so that their difference carries no change of step
        kd_points = (bias.vpre - KD_STEP, bias.vpre + KD_STEP)
        slopes = band_frequencies(header, netlist, folder, kd_points, [KD_BAND], bias, "kd",
                                  first_stop=STOP_PERIODS / frequencies[(KD_BAND, levels[0])])
    except ngspice.SimulationError as error:
        print(f"line: {error}", file=sys.stderr)
        return 1
    cpu = time.process_time() - started + sum(os.times()[2:4])

    print(f"preset level {bias.vpre:.4f} V, tail feed {bias.itail * 1e6:.3f} uA (bias block, schematic)")
    print(f"band   f at {levels[0]:.3f} V   f at vpre   f at {levels[2]:.3f} V   (GHz, schematic)")
    for band in BANDS:
        row = [frequencies[(band, level)] / 1e9 for level in levels]
        print(f"{band:4d}   {row[0]:12.3f}   {row[1]:9.3f}   {row[2]:12.3f}")
    steps = [100 * (frequencies[(band, bias.vpre)] / frequencies[(band + 1, bias.vpre)] - 1) for band in BANDS[:-1]]
    print(f"band steps at vpre {min(steps):.2f} to {max(steps):.2f} %")
    slow, fast = (1 / slopes[(KD_BAND, kd_points[0])], 1 / slopes[(KD_BAND, kd_points[1])])
    print(f"band {KD_BAND} period {slow * 1e12:.1f} ps at {kd_points[0]:.3f} V and {fast * 1e12:.1f} ps at {kd_points[1]:.3f} V")
    print(f"cpu time {cpu:.0f} s")

    fmin, fmax, overlap = figures(frequencies, levels[0], levels[2])
    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"kd_ps_per_v = {(slow - fast) / (2 * KD_STEP) * 1e12:.1f}")
    print(f"vpre_v = {bias.vpre:.4f}")
    print(f"step_max_pct = {max(steps):.2f}")
    return 0


def period_means(time_points, wave, edges):
    """Mean of wave over each period between consecutive edges, by the trapezoid rule."""
    means = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time_points >= start) & (time_points <= end)
        means.append(np.trapezoid(wave[inside], time_points[inside]) / (time_points[inside][-1] - time_points[inside][0]))
    return np.array(means)


def step_main(header, folder):
    started = time.process_time()
    try:
        netlist = ngspice.netlist()
        bias, _ = bias_point(header, netlist, folder / "bias")
        settle, change, waves, (stepped, held) = step_response(header, netlist, folder, bias, bias.vpre)
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"line: {error}", file=sys.stderr)
        return 1
    cpu = time.process_time() - started + sum(os.times()[2:4])

    print(f"preset level {bias.vpre:.4f} V, tail feed {bias.itail * 1e6:.3f} uA, band {STEP_BAND}, "
          f"vctrl {bias.vpre:.4f} V stepped by {STEP_SIZE * 1e3:+.1f} mV at {STEP_AT * 1e9:.1f} ns (schematic)")
    count = min(len(stepped), len(held)) - 1
    ends = stepped[1:count + 1]
    difference = np.diff(stepped[:count + 1]) - np.diff(held[:count + 1])
    means = {name: period_means(waves["time"], waves[f"v(xsline.{name})"], stepped) for name in STEP_NETS}
    first = int(np.searchsorted(ends, STEP_AT))
    print("period end after the step (ns), period change (fs), share of the final change, then the mean of each node "
          "over that period against the last period before the step (uV): " + " ".join(STEP_NETS))
    for index in list(range(first, min(first + 6, count))) + list(range(first + 6, count, 6)):
        moved = " ".join(f"{(means[name][index] - means[name][first - 1]) * 1e6:+8.2f}" for name in STEP_NETS)
        print(f"  {(ends[index] - STEP_AT) * 1e9:6.3f} {difference[index] * 1e15:+8.1f} {difference[index] / change:+7.3f}  {moved}")
    print(f"cpu time {cpu:.0f} s")
    print(f"settle_ns = {settle * 1e9:.3f}")
    print(f"step_change_fs = {change * 1e15:.1f}")
    print(f"step_kd_ps_per_mv = {change / STEP_SIZE * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
