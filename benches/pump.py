#!/usr/bin/env python3
"""Bench of the replica-biased charge pump and its amplifier."""

import argparse
import math
import os
import re
import resource
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jalousie import ngspice
from jalousie import netlist as netlists
from jalousie.measure import MeasurementError, crossings, read_waveforms

POINTS = (0.30, 0.34, 0.40, 0.46, 0.50)
PERIOD = 4e-9
WIDTH = 20e-12
CYCLES = 4
VPRE = 0.40
SETTLE_EDGE = 5e-9
SETTLE_STOP = 255e-9
SETTLE_HOLD = 50e-9

DRIVER = """.subckt driver a y vdd vss
Np1 m a vdd vdd pmos_lvt l=21n nfin=4
Nn1 m a vss vss nmos_lvt l=21n nfin=3
Np2 y m vdd vdd pmos_lvt l=21n nfin=4
Nn2 y m vss vss nmos_lvt l=21n nfin=3
.ends
"""

LOGIC = ("up", "upb", "dn", "dnb", "acq_up", "acq_dn", "preset")

# fb less ref of the measured cycles, in an order that alternates the sign so that what one cycle
# leaves in the replica loop does not build a trend across the fit
OFFSETS = (-10e-12, 10e-12, -5e-12, 5e-12, 0.0)
SETTLE_CYCLES = 1
FIRST_REF = 1e-9
RAMP = 10e-12
RATIO_LIMITS = (0.9, 1.1)
LOOP_CODES = {"tt": (1,), "ss": (10, 11), "ff": (0,)}
LOCK_POINT = {"tt": 0.40, "ss": 0.38, "ff": 0.42}
AMPLIFIER_OFFSETS = (-3e-3, 3e-3)
OFFSET_CODES = (0, 1, 10, 15)
TRIM = 1
TRIM_BITS = 4
# a start for the bias diode, for a deck that finds no operating point without it (ss, -40 C at codes 7
# and 9, and the replica loop's ac deck at 0.46 V)
ICP_START = 0.3
REPLICA_LIMIT = 10e-3


def trim_levels(code):
    """The static gain-trim code on trim0..trim3, one source a bit so that a deck can alter it."""
    if not 0 <= code < 1 << TRIM_BITS:
        raise ValueError(f"trim code {code} outside 0 to {(1 << TRIM_BITS) - 1}")
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else '0'}}}" for bit in range(TRIM_BITS))


def deck(title, header, body, control, icp, trim=TRIM, driven=LOGIC):
    drivers = "\n".join(f"xdrive_{name} {name}_in {name} vdd vss driver" for name in driven)
    return f"""{title}
{header}
{netlists.merge_parallel(ngspice.netlist())}
{DRIVER}
vdd vdd 0 {{vdd}}
vss vss 0 0
iicp vdd icp {icp}
iiamp vdd iamp {icp}
xcp up upb dn dnb acq_up acq_dn preset trim0 trim1 trim2 trim3 icp vpre vctrl vrep vpg vdd vss cp
{"" if trim is None else trim_levels(trim)}
cwvrep vrep vss {{cwire*cscale}}
cwvpg vpg vss {{cwire*cscale}}
{drivers}
{body}
.control
{control}
.endc
.end
"""


def with_start(text):
    return text.replace("\n.control\n", f"\n.nodeset v(icp)={ICP_START}\n.control\n", 1)


def run_deck(text, folder, name, stop=None, start=False):
    """Run a pump deck; one that fails is run once more with a start for the bias diode."""
    if start:
        return ngspice.run(with_start(text), folder, name, stop=stop)
    try:
        return ngspice.run(text, folder, name, stop=stop)
    except ngspice.SimulationError as error:
        print(f"{name}: {error}; run again with .nodeset v(icp)={ICP_START}")
        hinted = with_start(text)
        if hinted == text:
            raise
        return ngspice.run(hinted, folder, name, stop=stop)


def levels(**high):
    return "\n".join(f"v{name} {name}_in 0 {{{'vdd' if high.get(name) else '0'}}}" for name in LOGIC)


def values(log, name):
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)]


def schedule(name, node, values):
    """A source that steps through values as the dc sweep of vcase counts the cases."""
    pairs = ", ".join(f"{case}, {value:.9g}" for case, value in enumerate(values))
    return f"b{name} {node} 0 v = pwl(v(case), {pairs})" if len(values) > 1 else f"v{name} {node} 0 {values[0]:.9g}"


def table(path, columns, first, count):
    """The columns of a dc sweep's wrdata file over cases first to first + count - 1; a short, garbled or
    reordered file raises."""
    try:
        rows = [line.split() for line in Path(path).read_text().split("\n")[1:] if line.strip()]
        found = [[float(value) for value in row] for row in rows]
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"{path}: {error}") from None
    if len(found) != count or any(len(row) != columns + 1 or abs(row[0] - first - k) > 1e-6
                                  or not all(math.isfinite(value) for value in row) for k, row in enumerate(found)):
        raise ngspice.SimulationError(f"{path}: {len(found)} rows where {count} cases of {columns} columns were expected")
    return [[row[column + 1] for row in found] for column in range(columns)]


def sweep(header, folder, icp, codes=(TRIM,), points=POINTS, acquisition=None):
    """Idle, up alone, down alone and the acquisition currents at every code and point, one deck for each state.

    The acquisition currents are taken at the codes of acquisition, every code when it is None. Returns
    the cases as (code, point) and a list for each quantity in the same order, the acquisition lists
    holding None at the cases left out.
    """
    supply = ngspice.vdd(header)

    def order(chosen):
        return [(code, point) for code in chosen for point in points]

    def run(name, title, body, probes, chosen, start=False):
        cases = order(chosen)
        stimulus = [trim_levels(chosen[0]), schedule("ctrlset", "vctrlset", [point for _, point in cases]),
                    "vctrl vctrl vctrlset 0", f"vpre vpre 0 {VPRE}", "vcase case 0 0"]

        # each code gets its own dc sweep over the points, since a fresh operating point costs less
        # than a sweep through a change of code. The sweep's first point fails at ff and tt without a
        # path to ground on every node, and 10 Tohm adds well under 0.1 pA to any current read here
        control = ["option gmin=1e-15 rshunt=1e13 abstol=1e-10 itl2=200", "set wr_singlescale", "set wr_vecnames",
                   "option numdgt=12"]
        for turn, code in enumerate(chosen):
            control += [f"alter vtrim{bit} dc = {supply if code >> bit & 1 else 0}" for bit in range(TRIM_BITS)]
            control += [f"dc vcase {turn * len(points)} {(turn + 1) * len(points) - 1} 1",
                        f"wrdata {name}_{turn}.txt {' '.join(probes)}"]
        run_deck(deck(title, header, "\n".join([body] + stimulus), "\n".join(control), icp, None), folder, name, start=start)
        columns = [[] for _ in probes]
        for turn in range(len(chosen)):
            for column, values in zip(columns, table(Path(folder) / f"{name}_{turn}.txt", len(probes), turn * len(points),
                                                     len(points))):
                column += values
        return columns

    cases = order(codes)
    idle = ("idle", "* pump: idle operating points", levels(upb=1, dnb=1) + "\nxamp vrep vctrl vpg iamp vdd vss opamp",
            ["i(vctrl)", "v(vrep)", "v(vpg)"], codes)
    found = dict(zip(("idle", "vrep", "vpg"), run(*idle)))

    # the idle sweep can settle without an error in a state with vpg near vdd (tt, -40 C, code 10),
    # so a replica far from vctrl runs it again with the start for the bias diode
    if any(abs(rep - point) > REPLICA_LIMIT for rep, (_, point) in zip(found["vrep"], cases)):
        print(f"idle: vrep more than {REPLICA_LIMIT * 1e3:g} mV from vctrl; run again with .nodeset v(icp)={ICP_START}")
        found = dict(zip(("idle", "vrep", "vpg"), run(*idle, start=True)))

    # a steady single-sided state leaves the pump current of the idle side's dump path in vrep,
    # so the loop is opened and its idle bias held, as it stays over a pulse of tens of ps
    held = "\n".join([schedule("holdpg", "vpg", found["vpg"]), schedule("holdrep", "vrep", found["vrep"]),
                      "xamp vrep vctrl vpgopen iamp vdd vss opamp"])
    for state, high in (("up", dict(up=1, dnb=1)), ("dn", dict(upb=1, dn=1))):
        found[state] = run(f"{state}_alone", f"* pump: {state} alone", levels(**high) + "\n" + held, ["i(vctrl)"], codes)[0]

    chosen = codes if acquisition is None else acquisition
    for state, high in (("acq_up", dict(upb=1, dnb=1, acq_up=1)), ("acq_dn", dict(upb=1, dnb=1, acq_dn=1))):
        measured = dict(zip(order(chosen), run(state, f"* pump: {state}", levels(**high) + "\nxamp vrep vctrl vpg iamp vdd vss opamp",
                                               ["i(vctrl)"], chosen)[0])) if chosen else {}
        found[state] = [measured.get(case) for case in cases]
    return cases, found


def currents(header, folder, icp, trim=TRIM):
    """Replica loop closed at idle, then up alone and down alone with vpg and vrep held where the loop left them."""
    _, found = sweep(header, folder, icp, (trim,), POINTS)
    held = {"up": found["up"], "dn": found["dn"]}
    acquisition = {"acq_up": found["acq_up"], "acq_dn": found["acq_dn"]}
    return found["idle"], found["vrep"], found["vpg"], held, acquisition


def pulse_charge(header, folder, icp, point, trim=TRIM):
    """Net charge a cycle with up and dn both pulsing 20 ps, vctrl held by a source through 100 ohm on c_int."""
    def pulse(name, inverted):
        low, high = ("vdd", "0") if inverted else ("0", "vdd")
        return f"v{name} {name}_in 0 pulse({{{low}}} {{{high}}} 1n 10p 10p {WIDTH - 10e-12:.4e} {PERIOD:.4e})"
    stop = 1e-9 + CYCLES * PERIOD
    start = stop - PERIOD - 0.5e-9
    body = "\n".join([pulse("up", False), pulse("upb", True), pulse("dn", False), pulse("dnb", True),
                      "vacq_up acq_up_in 0 0", "vacq_dn acq_dn_in 0 0", "vpreset preset_in 0 0",
                      "xamp vrep vctrl vpg iamp vdd vss opamp", f"vpre vpre 0 {point}",
                      f"vhold hold 0 {point}", "rhold hold vctrl 100", "cint vctrl 0 {7p*cscale}", ".options method=trap"])
    control = f"""tran 1p {stop:.4e} 0
let charge = integ(i(vhold))
meas tran qstart find charge at={start:.4e}
meas tran qend find charge at={start + PERIOD:.4e}
let reached = time[length(time)-1]
print reached"""
    log = ngspice.run(deck(f"* pump: pulse charge at {point} V", header, body, control, icp, trim), folder, f"pulse_{int(point * 100)}", stop=stop)
    return values(log, "qend")[-1] - values(log, "qstart")[-1]


def cycle_charges(time, current, starts, period):
    """Charge of the current over [start, start + period] for each start, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise MeasurementError(f"time and current must be equal records of two or more points, not {time.shape} and {current.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("a time or current sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not period > 0 or len(starts) == 0:
        raise MeasurementError(f"no window to integrate (period {period}, {len(starts)} starts)")
    total = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    charges = []
    for start in starts:
        if start < time[0] or start + period > time[-1]:
            raise MeasurementError(f"window {start:.4e} to {start + period:.4e} s lies outside the record, "
                                   f"{time[0]:.4e} to {time[-1]:.4e} s")
        charges.append(float(np.interp(start + period, time, total) - np.interp(start, time, total)))
    return charges


def charge_slope(offsets, charges):
    """Least-squares slope and intercept of charge against fb less ref."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise MeasurementError(f"{offsets.size} offsets against {charges.size} charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("an offset or charge is not finite")
    if len(np.unique(offsets)) < 3:
        raise MeasurementError(f"a slope needs three distinct offsets, got {len(np.unique(offsets))}")
    slope, intercept = np.polyfit(offsets, charges, 1)
    return float(slope), float(intercept)


def segment_slopes(offsets, charges):
    """Slope between each pair of neighbouring offsets, in order of offset."""
    charge_slope(offsets, charges)
    order = np.argsort(offsets)
    offsets = np.asarray(offsets, dtype=float)[order]
    charges = np.asarray(charges, dtype=float)[order]
    return (np.diff(charges) / np.diff(offsets)).tolist()


def dc_current(up, down):
    """Mean of the up current into vctrl and the down current out of it, from i(vctrl) of each alone."""
    if not (math.isfinite(up) and math.isfinite(down)):
        raise MeasurementError(f"pump current not finite (up {up}, down {down})")
    if up <= 0 or down >= 0:
        raise MeasurementError(f"up {up * 1e6:.3f} uA must flow into vctrl and down {down * 1e6:.3f} uA out of it")
    return 0.5 * (up - down)


def gain_ratio(slope, current):
    if not (math.isfinite(slope) and math.isfinite(current)) or current <= 0:
        raise MeasurementError(f"no ratio of slope {slope} to current {current}")
    return slope / current


def worst_ratio(ratios):
    """The ratio furthest from one."""
    if len(ratios) == 0 or not all(math.isfinite(ratio) for ratio in ratios):
        raise MeasurementError(f"no worst of {list(ratios)}")
    return max(ratios, key=lambda ratio: abs(ratio - 1))


def pulse_widths(time, wave, level, starts, period):
    """Width at level of the first pulse in each window [start, start + period], None where it has none."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    widths = []
    for start in starts:
        rise = next((edge for edge in rises if start <= edge < start + period), None)
        fall = None if rise is None else next((edge for edge in falls if edge > rise), None)
        widths.append(None if fall is None or fall > start + period else float(fall - rise))
    return widths


def edge_times(offsets, settle=SETTLE_CYCLES):
    """Rising edges of ref and fb: settling cycles with equal edges, then one cycle at each offset."""
    shifts = [0.0] * settle + list(offsets)
    ref = [FIRST_REF + cycle * PERIOD for cycle in range(len(shifts))]
    return ref, [edge + shift for edge, shift in zip(ref, shifts)]


def square(name, rises):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + RAMP:.6e} {{vdd}}", f"{rise + PERIOD / 2:.6e} {{vdd}}", f"{rise + PERIOD / 2 + RAMP:.6e} 0"]
    return f"v{name} {name}_in 0 pwl({' '.join(points)})"


def pulsed_run(header, folder, icp, point, code, offsets=OFFSETS, amplifier=0.0):
    """The pump, its amplifier and the lock-window load driven by the pfd from two edges a set time apart.

    vctrl is held by a source through 100 ohm onto c_int, and the charge of a cycle is what leaves
    through the source plus what stays on c_int, so no charge is carried into the next cycle.
    amplifier is an offset in series with the amplifier's vctrl input, which holds vrep that far
    above vctrl. Returns the net charge of each offset's cycle and the widths of up and dn there.
    """
    ref, fb = edge_times(offsets)
    stop = ref[-1] + PERIOD
    name = f"pulsed_{code}_{int(round(point * 1000))}"
    if amplifier:
        name += f"_amp{amplifier * 1e3:+g}mv".replace("+", "p").replace("-", "m")
        replica = ["xamp vrep vctrlamp vpg iamp vdd vss opamp", f"vampoffset vctrlamp vctrl {amplifier:.6g}"]
    else:
        replica = ["xamp vrep vctrl vpg iamp vdd vss opamp"]
    nets = ("ref", "fb", "en", "up", "upb", "dn", "dnb", "early", "late")

    # en starts low so that the operating point finds the pfd reset, which it can't at -40 C with
    # en tied high; it rises well ahead of the first edge and stays high
    body = "\n".join([square("ref", ref), square("fb", fb), "xpfd ref fb en up upb dn dnb vdd vss pfd",
                      f"ven en 0 pwl(0 0 {FIRST_REF / 3:.4e} 0 {FIRST_REF / 3 + RAMP:.4e} {{vdd}})",
                      "xlockwin up dn early late vdd vss lockwin"]
                     + [f"cw{net} {net} vss {{cwire*cscale}}" for net in nets]
                     + ["vacq_up acq_up_in 0 0", "vacq_dn acq_dn_in 0 0", "vpreset preset_in 0 0"] + replica
                     + [f"vpre vpre 0 {point}", f"vhold hold 0 {point}",
                        "rhold hold vctrl 100", "vcint vctrl cintb 0", "cint cintb 0 {7p*cscale}", ".options method=trap"])
    control = f"""set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p {stop:.4e} 0
wrdata {name}.txt i(vhold) i(vcint) v(up) v(dn)
let reached = time[length(time)-1]
print reached"""
    text = deck(f"* pump: pulsed charge from the pfd at {point} V, code {code}", header, body, control, icp, code,
                driven=("acq_up", "acq_dn", "preset", "ref", "fb"))
    run_deck(text, folder, name, stop=stop)
    waves = read_waveforms(Path(folder) / f"{name}.txt", ["i(vhold)", "i(vcint)", "v(up)", "v(dn)"])
    starts = [edge - 1e-9 for edge in ref[SETTLE_CYCLES:]]
    charges = cycle_charges(waves["time"], waves["i(vhold)"] + waves["i(vcint)"], starts, PERIOD)
    level = 0.5 * ngspice.vdd(header)
    up = pulse_widths(waves["time"], waves["v(up)"], level, starts, PERIOD)
    down = pulse_widths(waves["time"], waves["v(dn)"], level, starts, PERIOD)
    if None in up or None in down:
        raise MeasurementError(f"{name}: a cycle without both pulses (up {up}, dn {down})")
    return charges, up, down


def pulsed_gain(header, folder, icp, point, code, offsets=OFFSETS):
    """dQ/dw fitted over the offsets, the DC current at the same vctrl and code, and their ratio."""
    charges, up, down = pulsed_run(header, folder, icp, point, code, offsets)
    slope, intercept = charge_slope(offsets, charges)

    # the sweep runs from the bottom of the range, since at ss, -40 C a lone point at 0.38 V has no
    # operating point on its own
    points = sorted(set(POINTS) | {point})
    _, found = sweep(header, folder, icp, (code,), points, acquisition=())
    up_current, down_current = found["up"][points.index(point)], found["dn"][points.index(point)]
    current = dc_current(up_current, down_current)
    overlap = min(min(pair) for pair, offset in zip(zip(up, down), offsets) if offset == 0) if 0.0 in offsets else None
    return dict(code=code, slope=slope, intercept=intercept, current=current, ratio=gain_ratio(slope, current),
                segments=segment_slopes(offsets, charges), charges=charges, up=up, down=down, overlap=overlap,
                match=(up_current + down_current) / current)


def offset_sensitivity(amplifier, charges):
    """Change of the mean cycle charge per volt of amplifier offset, from the lowest offset to the highest."""
    if len(amplifier) != len(charges) or len(set(amplifier)) < 2:
        raise MeasurementError(f"a sensitivity needs two distinct offsets, got {list(amplifier)}")
    means = []
    for offset, cycles in zip(amplifier, charges):
        if len(cycles) == 0 or not all(math.isfinite(value) for value in cycles) or not math.isfinite(offset):
            raise MeasurementError(f"no charge at {offset} V: {list(cycles)}")
        means.append(float(np.mean(cycles)))
    low, high = int(np.argmin(amplifier)), int(np.argmax(amplifier))
    return (means[high] - means[low]) / (amplifier[high] - amplifier[low]), means


def offset_charge(header, folder, icp, point, code, amplifier=AMPLIFIER_OFFSETS):
    """Charge a cycle at equal edges with each offset at the amplifier's input, and its slope per volt."""
    charges = [pulsed_run(header, folder, icp, point, code, (0.0, 0.0), offset)[0] for offset in amplifier]
    slope, means = offset_sensitivity(amplifier, charges)
    return dict(code=code, slope=slope, charges=means, spread=max(max(cycles) - min(cycles) for cycles in charges))


def preset_settling(header, folder, icp, trim=TRIM):
    """Time from preset rising until vctrl on c_int stays within 1 mV of vpre."""
    worst = 0.0
    for target in (0.30, 0.50):
        for start in ("0", "vdd"):
            body = "\n".join(["vup up_in 0 0", "vupb upb_in 0 {vdd}", "vdn dn_in 0 0", "vdnb dnb_in 0 {vdd}",
                              "vacq_up acq_up_in 0 0", "vacq_dn acq_dn_in 0 0", "vpreset preset_in 0 pwl(0 0 1n 0 1.01n {vdd})",
                              "xamp vrep vctrl vpg iamp vdd vss opamp", f"vpre vpre 0 {target}", "cint vctrl 0 {7p*cscale}",
                              f".ic v(vctrl)={{{start}}}", ".options method=trap"])
            edge = target - 1e-3 if start == "0" else target + 1e-3
            control = f"""tran 20p 301n uic
meas tran settled when v(vctrl)={edge} cross=last
let reached = time[length(time)-1]
print reached"""
            log = ngspice.run(deck("* pump: preset", header, body, control, icp, trim), folder, f"preset_{int(target * 100)}_{start}", stop=301e-9)
            worst = max(worst, values(log, "settled")[-1] - 1e-9)
    return worst


def replica_settling(header, folder, icp, cint, tolerance=1e-3, trim=TRIM):
    """Time from a preset edge until vrep stays within 1 mV of vctrl and vctrl within 1 mV of vpre, None if never.

    Each case starts from the operating point at one compliance end and presets to the other.
    """
    rows = []
    for first, second in ((0.30, 0.50), (0.50, 0.30)):
        name = f"replica_{int(first * 100)}_{int(second * 100)}_{cint}"
        idle = [line for line in levels(upb=1, dnb=1).split("\n") if not line.startswith("vpreset ")]
        body = "\n".join(idle + [f"vpreset preset_in 0 pwl(0 0 {SETTLE_EDGE:.4e} 0 {SETTLE_EDGE + 10e-12:.4e} {{vdd}})",
                                  "xamp vrep vctrl vpg iamp vdd vss opamp", f"vpre vpre 0 {second}",
                                  f"cint vctrl vss {{{cint}*cscale}}", f".ic v(vctrl)={first}", ".options method=trap"])
        control = f"""tran 20p {SETTLE_STOP:.4e} 0
wrdata {name}.txt v(preset) v(vctrl) v(vrep) v(vpg)
let reached = time[length(time)-1]
print reached"""
        ngspice.run(deck(f"* pump: replica settling after preset {first} to {second} V on {cint}", header, body, control, icp, trim),
                    folder, name, stop=SETTLE_STOP)
        time, preset, vctrl, vrep, vpg = [], [], [], [], []
        for line in (Path(folder) / f"{name}.txt").read_text().split("\n"):
            fields = line.split()
            if len(fields) == 8:
                time.append(float(fields[0]))
                preset.append(float(fields[1]))
                vctrl.append(float(fields[3]))
                vrep.append(float(fields[5]))
                vpg.append(float(fields[7]))
        supply = ngspice.vdd(header)
        edge = next(time[k - 1] + (0.5 * supply - preset[k - 1]) / (preset[k] - preset[k - 1]) * (time[k] - time[k - 1])
                    for k in range(1, len(time)) if preset[k - 1] < 0.5 * supply <= preset[k])
        before = max(k for k in range(len(time)) if time[k] <= SETTLE_EDGE)
        replica = [r - c for r, c in zip(vrep, vctrl)]
        preset_error = [c - second for c in vctrl]

        def settled(offset):
            outside = [k for k in range(len(time)) if time[k] > edge and
                       (abs(replica[k] - offset) > tolerance or abs(preset_error[k]) > tolerance)]
            if not outside:
                return 0.0
            last = outside[-1]
            if last == len(time) - 1 or time[-1] - time[last] < SETTLE_HOLD:
                return None
            return time[last + 1] - edge

        rows.append(dict(first=first, second=second, settling=settled(0.0), to_final=settled(replica[-1]),
                         start_rep=replica[before], start_vpg=vpg[before], end_rep=replica[-1], end_vpg=vpg[-1],
                         name=name))
    return rows


def replica_loop(header, folder, icp, trim=TRIM):
    """Loop gain broken at the amplifier input, and the amplifier gain into the pump gates."""
    rows = []
    for point in POINTS:
        body = "\n".join([levels(upb=1, dnb=1), "xamp inpbreak vctrl vpg iamp vdd vss opamp",
                          "lbreak vrep inpbreak 1e6", "cinject inpbreak inject 1", "vinject inject 0 dc 0 ac 1",
                          f"vpre vpre 0 {VPRE}", f"vctrl vctrl 0 {point}"])
        name = f"loop_{int(point * 100)}"
        control = f"""ac dec 40 1e3 1e11
let loop = -v(vrep)/v(inpbreak)
let amplifier = v(vpg)/v(inpbreak)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let amplifierdb = db(amplifier)
wrdata {name}.txt loopdb loopphase amplifierdb"""
        run_deck(deck(f"* pump: replica loop at {point} V", header, body, control, icp, trim), folder, name)
        frequency, gain, phase, amplifier = [], [], [], []
        for line in (Path(folder) / f"{name}.txt").read_text().split("\n"):
            fields = line.split()
            if len(fields) == 6:
                frequency.append(float(fields[0]))
                gain.append(float(fields[1]))
                phase.append(float(fields[3]))
                amplifier.append(float(fields[5]))
        crossing = next((k for k in range(1, len(gain)) if gain[k - 1] >= 0 > gain[k]), None)
        if crossing is None:
            rows.append((gain[0], amplifier[0], float("nan"), float("nan")))
            continue
        share = gain[crossing - 1] / (gain[crossing - 1] - gain[crossing])
        unity = frequency[crossing - 1] + share * (frequency[crossing] - frequency[crossing - 1])
        margin = 180 + phase[crossing - 1] + share * (phase[crossing] - phase[crossing - 1])
        rows.append((gain[0], amplifier[0], unity, margin))
    return rows


def code_rows(measure, header, folder, icp, point, codes):
    """(code, row, CPU seconds) of measure at each code. A code that fails is printed and yields a row of
    None, and no code after it runs."""
    for code in codes:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            row = measure(header, Path(folder) / f"code{code}", icp, point, code)
        except (ngspice.SimulationError, MeasurementError, ValueError) as error:
            print(f"  {code:3d}  FAILED: {error}")
            yield code, None, 0.0
            return
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        yield code, row, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def pulsed(header, folder, args, temperature):
    corner = args.corner or "signoff"
    codes = args.codes or LOOP_CODES.get(corner, (TRIM,))
    point = args.vctrl if args.vctrl is not None else LOCK_POINT.get(corner, VPRE)
    print(f"pulsed charge from the pfd, fb less ref {', '.join(f'{offset * 1e12:+g}' for offset in sorted(OFFSETS))} ps, "
          f"{corner} {temperature:g} C, vctrl {point:.2f} V, icp {float(args.icp) * 1e6:.2f} uA")
    print(" code   dQ/dw (uA)   DC (uA)   ratio   neighbour slopes / DC       overlap (ps)   Q at 0 (aC)   up-dn (%)   cpu (s)")
    ratios = []
    for code, row, cpu in code_rows(pulsed_gain, header, folder, args.icp, point, codes):
        if row is None:
            return 1
        ratios.append(row["ratio"])
        verdict = "" if RATIO_LIMITS[0] <= row["ratio"] <= RATIO_LIMITS[1] else \
            f"   miss, outside {RATIO_LIMITS[0]:g} to {RATIO_LIMITS[1]:g}"
        neighbours = " ".join(f"{slope / row['current']:.3f}" for slope in row["segments"])
        zero = row["charges"][list(OFFSETS).index(0.0)]
        print(f"  {code:3d}  {row['slope'] * 1e6:11.2f}  {row['current'] * 1e6:8.2f}  {row['ratio']:6.3f}   {neighbours:24}"
              f"  {row['overlap'] * 1e12:12.1f}  {zero * 1e18:12.1f}  {row['match'] * 100:10.3f}  {cpu:8.1f}{verdict}")
    worst = worst_ratio(ratios)
    print(f"worst ratio {worst:.3f} ({'met' if RATIO_LIMITS[0] <= worst <= RATIO_LIMITS[1] else 'MISS'}), runs in {folder}")
    return 0


def amplifier_offset(header, folder, args, temperature):
    corner = args.corner or "signoff"
    codes = args.codes or OFFSET_CODES
    point = args.vctrl if args.vctrl is not None else LOCK_POINT.get(corner, VPRE)
    print(f"charge at equal edges against the amplifier's offset, {' and '.join(f'{offset * 1e3:+g}' for offset in AMPLIFIER_OFFSETS)} mV, "
          f"{corner} {temperature:g} C, vctrl {point:.2f} V, icp {float(args.icp) * 1e6:.2f} uA")
    print(" code" + "".join(f"   Q at {offset * 1e3:+g} mV (aC)" for offset in AMPLIFIER_OFFSETS)
          + "   dQ/dVos (aC/mV)   cycle spread (aC)   cpu (s)")
    for code, row, cpu in code_rows(offset_charge, header, folder, args.icp, point, codes):
        if row is None:
            return 1
        cells = "".join(f"   {charge * 1e18:18.1f}" for charge in row["charges"])
        print(f"  {code:3d}{cells}   {row['slope'] * 1e15:15.2f}   {row['spread'] * 1e18:17.1f}   {cpu:7.1f}")
    print(f"runs in {folder}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner_name", nargs="?", metavar="corner", help="tt, ss or ff; signoff's header when left out")
    parser.add_argument("--corner", help="the same as the positional corner")
    parser.add_argument("--temp", type=float, help="temperature instead of the corner's own")
    parser.add_argument("--icp", help="bias current into icp and iamp, 5 uA scaled by T and cscale when left out")
    parser.add_argument("--trim", type=int, default=TRIM, help="gain-trim code, 0 to 15")
    parser.add_argument("--pulsed", action="store_true", help="only dQ/dw from pfd-shaped pulses against the DC current")
    parser.add_argument("--amplifier-offset", action="store_true",
                        help="only the charge at equal edges per mV in series with the amplifier's input")
    parser.add_argument("--codes", type=int, nargs="+", help="codes of the pulsed case, the loop's own at the corner when left out")
    parser.add_argument("--vctrl", type=float, help="vctrl of the pulsed case, the corner's lock point when left out")
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args()
    if args.corner and args.corner_name and args.corner != args.corner_name:
        parser.error(f"two corners given, {args.corner_name} and {args.corner}")
    args.corner = args.corner or args.corner_name

    header = ngspice.header(args.corner, args.temp)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="pump_"))
    temperature = float(re.search(r"(?m)^\.temp (\S+)", header)[1])
    if args.icp is None:
        cscale = float(re.search(r"(?m)^\.param cscale=(\S+)", header)[1])
        bias = 5e-6 * (temperature + 273.15) / 298.15 * cscale
    else:
        bias = float(args.icp.rstrip("uU")) * (1e-6 if args.icp[-1] in "uU" else 1)
    args.icp = f"{bias:.4g}"
    label = f"{args.corner or 'signoff'} {temperature:g} C, icp {bias * 1e6:.2f} uA, trim {args.trim}"

    if args.pulsed:
        return pulsed(header, folder, args, temperature)
    if args.amplifier_offset:
        return amplifier_offset(header, folder, args, temperature)

    idle, vrep, vpg, held, acquisition = currents(header, folder, args.icp, args.trim)
    print(f"pump currents, {label}")
    print(" vctrl   up (uA)   dn (uA)   match (%)   idle (nA)   vrep-vctrl (mV)   vpg (V)   acq_up (nA)   acq_dn (nA)")
    for k, point in enumerate(POINTS):
        up, down = held["up"][k], -held["dn"][k]
        print(f"  {point:.2f}  {up * 1e6:8.3f}  {down * 1e6:8.3f}  {(up - down) / (0.5 * (up + down)) * 100:10.3f}"
              f"  {idle[k] * 1e9:10.3f}  {(vrep[k] - point) * 1e3:16.2f}  {vpg[k]:8.3f}"
              f"  {(acquisition['acq_up'][k] - idle[k]) * 1e9:12.1f}  {-(acquisition['acq_dn'][k] - idle[k]) * 1e9:12.1f}")

    icp = 0.5 * (held["up"][2] - held["dn"][2])
    print(f"pulse charge, both 20 ps at 250 MHz, {label}")
    print(" vctrl   net charge (aC/cycle)   equivalent offset (ps)")
    for point in (0.30, 0.40, 0.50):
        charge = pulse_charge(header, folder, args.icp, point, args.trim)
        print(f"  {point:.2f}  {charge * 1e18:22.2f}  {charge / icp * 1e12:23.3f}")

    print(f"preset settling to 1 mV on 7 pF, worst of vpre 0.30 and 0.50 V from 0 and vdd: {preset_settling(header, folder, args.icp, args.trim) * 1e9:.1f} ns")

    cscale = float(re.search(r"(?m)^\.param cscale=(\S+)", header)[1])
    print(f"replica settling after preset, vrep within 1 mV of vctrl and vctrl within 1 mV of vpre, {label}")
    print(f"{'C_int (pF)':>12}{'vctrl (V)':>14}  {'settled (ns)':>14}  {'to final (ns)':>14}  {'before: vrep-vctrl (mV)':>23}"
          f"  {'vpg (V)':>7}  {'end: vrep-vctrl (mV)':>20}  {'vpg (V)':>7}")
    cases = []
    loop_cint = re.search(r"(?m)^\.param cint=(\S+)", (Path(__file__).resolve().parent.parent / "spice" / "mdll.spice").read_text())[1]
    for cint, use in ((loop_cint, "loop"), ("7p", "bench")):
        for row in replica_settling(header, folder, args.icp, cint, trim=args.trim):
            cases.append((cint, use, row))
            settled = "not settled" if row["settling"] is None else f"{row['settling'] * 1e9:.1f}"
            final = "not settled" if row["to_final"] is None else f"{row['to_final'] * 1e9:.1f}"
            print(f"  {float(cint[:-1]) * cscale:4.1f} {use:5}  {row['first']:.2f} to {row['second']:.2f}  {settled:>14}  {final:>14}"
                  f"  {row['start_rep'] * 1e3:23.2f}  {row['start_vpg']:7.3f}  {row['end_rep'] * 1e3:20.2f}  {row['end_vpg']:7.3f}")
    missed = [(cint, row) for cint, use, row in cases if row["settling"] is None]
    worst = {}
    for cint, use, row in cases:
        if row["settling"] is not None and (cint not in worst or row["settling"] > worst[cint][0]):
            worst[cint] = (row["settling"], row)
    if missed:
        names = "; ".join(f"{row['first']:.2f} to {row['second']:.2f} V on {cint}F*cscale (vrep-vctrl ends at {row['end_rep'] * 1e3:.2f} mV, "
                          f"waveforms {Path(folder) / (row['name'] + '.txt')})" for cint, row in missed)
        print(f"replica settling after preset, worst of both directions: NOT SETTLED to 1 mV: {names}")
    else:
        print(f"replica settling after preset, worst of both directions: {worst[loop_cint][0] * 1e9:.1f} ns on the loop's C_int, {loop_cint}*cscale "
              f"({worst[loop_cint][1]['first']:.2f} to {worst[loop_cint][1]['second']:.2f} V); {worst['7p'][0] * 1e9:.1f} ns on the bench's 7p*cscale "
              f"({worst['7p'][1]['first']:.2f} to {worst['7p'][1]['second']:.2f} V)")

    print(f"replica loop, {label}")
    print(" vctrl   loop gain (dB)   amplifier gain (dB)   unity (MHz)   phase margin (deg)")
    for point, (loop, amplifier, unity, margin) in zip(POINTS, replica_loop(header, folder, args.icp, args.trim)):
        print(f"  {point:.2f}  {loop:14.1f}  {amplifier:19.1f}  {unity / 1e6:12.1f}  {margin:18.1f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time: {usage.ru_utime + usage.ru_stime:.1f} s, runs in {folder}")


if __name__ == "__main__":
    sys.exit(main())
