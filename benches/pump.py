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

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from jalousie import ngspice
from jalousie import netlist as netlists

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
TRIM = 1
TRIM_BITS = 4


def trim_levels(code):
    """The static gain-trim code on trim0..trim3, one source a bit so that a deck can alter it."""
    if not 0 <= code < 1 << TRIM_BITS:
        raise ValueError(f"trim code {code} outside 0 to {(1 << TRIM_BITS) - 1}")
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else '0'}}}" for bit in range(TRIM_BITS))


def deck(title, header, body, control, icp, trim=TRIM):
    drivers = "\n".join(f"xdrive_{name} {name}_in {name} vdd vss driver" for name in LOGIC)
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

    def run(name, title, body, probes, chosen):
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
        ngspice.run(deck(title, header, "\n".join([body] + stimulus), "\n".join(control), icp, None), folder, name)
        columns = [[] for _ in probes]
        for turn in range(len(chosen)):
            for column, values in zip(columns, table(Path(folder) / f"{name}_{turn}.txt", len(probes), turn * len(points),
                                                     len(points))):
                column += values
        return columns

    cases = order(codes)
    found = dict(zip(("idle", "vrep", "vpg"), run("idle", "* pump: idle operating points",
                                                  levels(upb=1, dnb=1) + "\nxamp vrep vctrl vpg iamp vdd vss opamp",
                                                  ["i(vctrl)", "v(vrep)", "v(vpg)"], codes)))

    # a steady single-sided state leaves the pump current of the idle side's dump path in vrep,
    # so the loop is opened and its idle bias held, as it stays over a pulse of tens of ps
    held = "\n".join([schedule("holdpg", "vpg", found["vpg"]), schedule("holdrep", "vrep", found["vrep"]),
                      "xamp vrep vctrl vpgopen iamp vdd vss opamp"])
    for state, high in (("up", dict(up=1, dnb=1)), ("dn", dict(upb=1, dn=1))):
        found[state] = run(f"{state}_alone", f"* pump: {state} alone", levels(**high) + "\n" + held, ["i(vctrl)"], codes)[0]

    chosen = codes if acquisition is None else acquisition
    for state, high in (("acq_up", dict(upb=1, dnb=1, acq_up=1)), ("acq_dn", dict(upb=1, dnb=1, acq_dn=1))):
        measured = dict(zip(order(chosen), run(state, f"* pump: {state}", levels(**high) + "\nxamp vrep vctrl vpg iamp vdd vss opamp",
                                               ["i(vctrl)"], chosen)[0]))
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
        ngspice.run(deck(f"* pump: replica loop at {point} V", header, body, control, icp, trim), folder, name)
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", help="tt, ss or ff; signoff's header when left out")
    parser.add_argument("--temp", type=float, help="temperature instead of the corner's own")
    parser.add_argument("--icp", help="bias current into icp and iamp, 5 uA scaled by T and cscale when left out")
    parser.add_argument("--trim", type=int, default=TRIM, help="gain-trim code, 0 to 15")
    parser.add_argument("--dir", help="run folder")
    args = parser.parse_args()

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
    main()
