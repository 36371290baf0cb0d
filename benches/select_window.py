#!/usr/bin/env python3
"""Select counter bench: delay line, injection mux, selcnt and refin with the reference edge swept over +-T/4."""

import sys
from pathlib import Path

# this file shares its name with the standard select module, which subprocess imports
HERE = Path(__file__).resolve().parent
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(HERE.parent))
sys.path.append(str(HERE))

import argparse  # noqa: E402
import os  # noqa: E402
import re  # noqa: E402
import time  # noqa: E402

import numpy as np  # noqa: E402

from jalousie import deck, netlist, ngspice  # noqa: E402
from jalousie.measure import MeasurementError, crossings, read_waveforms  # noqa: E402

import line  # noqa: E402

MULT_CODE = {14: 0, 16: 1, 18: 2}
SHORTEST = 1 / 4.6e9

# preset level and tail feed of the delay line, from the bias block at the corner
BIAS = None
CONTROL = None
RELEASE = 0.4e-9
RESTART = 0.7e-9
FREE_RUN = 3.6e-9
SKIP = 2

# injections after the restart that are run but not checked: the first one meets a ring whose
# stages still remember the long hold
LEAD = 1

# the control path's mean levels move for about 8 ns once the ring runs, so every later run
# starts from the levels at the end of a settling run in search mode
SETTLE = 10e-9
SETTLE_MEAN = 2e-9

# largest time steps, tried in order where ngspice finds the step too small
STEPS = ("2p", "1p")
PERIOD_LIMIT = 1e-12
DELAY_LIMIT = 2e-12
PROBES = ["ref", "ref_pfd", "x", "line", "fb", "sel", "selb", "xsel.fben"]


def subcircuits(text, names):
    found = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b.*?$", text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise ngspice.SimulationError(f"no .subckt for {', '.join(missing)} in the netlist")
    return "\n".join(found[name] for name in names)


def testbench(header, cells, mult, band, vctrl, ref_edges, stop, free=False, step=STEPS[0], probes=PROBES):
    vdd = ngspice.vdd(header)
    code = MULT_CODE[mult]
    lines = [f"* select counter, N = {mult}", header.strip(), cells, deck.DRIVER,
             f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}", f"vctrl vctrl 0 {vctrl}",
             f"vpre vpre 0 {BIAS.vpre:.6g}", f"itail vdd itail {BIAS.itail:.6g}"]

    # reference through the receiver as in the core, inj_en through a kit driver, static controls on
    # the shared ties
    tied = {"mult0": code & 1, "mult1": code >> 1, "free": int(free)} | {f"band{bit}": band >> bit & 1 for bit in range(4)}
    nets = {port: "tie_hi" if level else "tie_lo" for port, level in tied.items()}
    lines += [f"vref ref_src 0 {deck.pwl_clock(ref_edges, vdd)}", "xref_drv ref_src ref_pad vdrv 0 drive",
              "xrefin ref_pad ref ref_pfd vdd 0 refin",
              deck.stepped("inj_en", RELEASE, vdd), deck.TIES]

    # preset high bypasses the delay line's reference filter, which would take 20 us to charge
    lines += ["xline x line t1 t2 t3 vctrl vpre itail tie_hi {band0} {band1} {band2} {band3} vdd 0 dline".format(**nets),
              "xmux line ref sel selb x vdd 0 injmux",
              "xsel t1 t2 t3 line {mult0} {mult1} inj_en {free} sel selb fb vdd 0 selcnt".format(**nets)]

    # output buffer input on x, pfd inputs on fb and ref_pfd
    for name, node, fins in (("buf", "x", 3), ("pfd", "fb", 2), ("pfdref", "ref_pfd", 2)):
        lines += [f"N{name}p {name}_o {node} vdd vdd pmos_rvt l=21n nfin={fins}",
                  f"N{name}n {name}_o {node} 0 0 nmos_rvt l=21n nfin={fins}",
                  f"c{name}_o {name}_o 0 {{cwire*cscale}}"]
    lines += [f"cw_{net} {net} 0 {{cwire*cscale}}" for net in
              ("x", "line", "t1", "t2", "t3", "ref", "ref_pad", "ref_pfd", "sel", "selb", "fb", "inj_en", "tie_hi",
               "tie_lo", "vpre", "itail")]

    # start from the stalled ring of the hold state; the counter's dynamic nodes leave the
    # operating point unsolvable at -40 C, and the hold loads them anyway before the release
    lines.append(f".ic v(x)={vdd} v(t1)=0 v(t2)={vdd} v(t3)=0 v(line)={vdd} v(sel)={vdd} v(selb)=0")

    # the delay line's control path from its operating point, which uic would start at zero
    lines.append(".ic " + " ".join(f"v({net if net == 'itail' else 'xline.' + net})={value:.6g}"
                                   for net, value in CONTROL.items()))

    saved = " ".join(f"v({probe})" for probe in probes)
    lines += [".options method=trap", f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", f"tran 1p {stop:.6e} 0 {step} uic", f"wrdata waves.txt {saved}",
              "let reached = time[length(time)-1]", "print reached", ".endc", ".end", ""]
    return "\n".join(lines)


def control_probes():
    return ["itail" if net == "itail" else f"xline.{net}" for net in CONTROL]


def simulate(header, cells, folder, name, mult, band, vctrl, ref_edges, stop, free=False, waves_out=None):
    folder = Path(folder) / name
    probes = PROBES + (control_probes() if waves_out is not None else [])
    for step in STEPS:
        try:
            ngspice.run(testbench(header, cells, mult, band, vctrl, ref_edges, stop, free, step, probes),
                        folder, name, stop=stop)
            break
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == STEPS[-1]:
                raise
    waves = read_waveforms(folder / "waves.txt", [f"v({probe})" for probe in probes])
    if waves_out is not None:
        waves_out.update(waves)
    half = ngspice.vdd(header) / 2
    edges = {}
    for probe in PROBES:
        for kind in ("rise", "fall"):
            edges[probe, kind] = crossings(waves["time"], waves[f"v({probe})"], half, kind)
    return edges


def near(times, centre, span):
    return times[(times >= centre - span) & (times < centre + span)]


def restart_periods(edges, stop=np.inf):
    """x periods after the restart and before stop, the first SKIP left out, an even count."""
    falls = edges["x", "fall"][(edges["x", "fall"] > RESTART) & (edges["x", "fall"] < stop)]
    periods = np.diff(falls)[SKIP:]
    return periods[: len(periods) // 2 * 2]


def free_period(edges):
    """Mean x period after the restart, with the counter still far from N."""
    periods = restart_periods(edges)
    if len(periods) < 6:
        raise MeasurementError(f"free run gave {len(periods)} periods")
    return float(periods.mean())


def free_run(header, cells, folder, band, vctrl):
    edges = simulate(header, cells, folder, f"free{band}", 18, band, vctrl, [RESTART], RESTART + FREE_RUN)
    return free_period(edges)


def settle(header, cells, folder, band, vctrl):
    """The control path's mean levels over the last SETTLE_MEAN of a search-mode run long enough for
    it to settle."""
    waves = {}
    simulate(header, cells, folder, f"search{band}", 18, band, vctrl, [RESTART], RESTART + SETTLE,
             free=True, waves_out=waves)
    late = waves["time"] > waves["time"][-1] - SETTLE_MEAN
    time = waves["time"][late]
    levels = {}
    for net, probe in zip(CONTROL, control_probes()):
        levels[net] = float(np.trapezoid(waves[f"v({probe})"][late], time) / (time[-1] - time[0]))
    return levels


def restarted_search(header, cells, folder, band, vctrl, span):
    """Search-mode run from the same restart as every case, for span reference cycles of N = 18."""
    stop = RESTART + (span + 0.5) * 18 * SHORTEST * 1.2
    return simulate(header, cells, folder, f"restart{band}", 18, band, vctrl, [RESTART], stop, free=True)


def checked_period(edges, first, count):
    """Mean x period over the periods first to first + count after the restart edge, where the cases check."""
    falls = edges["x", "fall"][edges["x", "fall"] > RESTART]
    if len(falls) < first + count + 1:
        raise MeasurementError(f"search mode gave {len(falls)} x falls after the restart, {first + count + 1} needed")
    return float((falls[first + count] - falls[first]) / count)


def free_mode(edges, period):
    """free high with the counter running, as in the band search: the ring must run on line with sel
    low and keep the period that it has with the counter counting towards an injection, both from the
    same restart and over the same periods."""
    faults = []
    # the start leaves sel high from the stalled ring's initial condition, so it may fall once at first
    if any(np.any(edges["sel", kind] > RELEASE) for kind in ("rise", "fall")):
        faults.append("sel switched")
    periods = restart_periods(edges, RESTART + FREE_RUN)
    if len(periods) < 6:
        faults.append(f"{len(periods)} periods")
        return np.nan, faults
    searched = float(periods.mean())
    if abs(searched - period) > PERIOD_LIMIT:
        faults.append(f"period {searched * 1e12:.2f} ps against {period * 1e12:.2f} ps")
    return searched, faults


def pick_band(header, cells, folder, vctrl):
    """The fastest band whose free-running period is at least SHORTEST, by bisection (band 0 is the fastest)."""
    low, high, periods = -1, 15, {}
    while high - low > 1:
        middle = (low + high) // 2
        periods[middle] = free_run(header, cells, folder, middle, vctrl)
        low, high = (middle, high) if periods[middle] < SHORTEST else (low, middle)
    if high not in periods:
        periods[high] = free_run(header, cells, folder, high, vctrl)
    return high, periods[high]


def on_grid(time):
    """Source corners on whole picoseconds: corners between the simulator's steps have made it stall."""
    return round(time * 1e12) * 1e-12


def reference_edges(period, mult, offset, cycles):
    """The restart edge, then rising edges N*T + d apart, each falling halfway to the next."""
    spacing = mult * period + offset
    rises = [on_grid(RESTART + cycle * spacing) for cycle in range(cycles + 1)]
    toggles = [on_grid(time + shift) for time in rises for shift in (0.0, spacing / 2)]
    return rises, toggles, on_grid(rises[-1] + (mult - 0.5) * period)


def path_skew(edges, ref, replaced, injected, period, mult):
    """Delays of the mux's two paths and of the two paths into the PFD, and their skew.

    The skew is the reference path's lead over the line path through the mux, less the same through
    the PFD's inputs, so it is where the injected edge lands from the ring's own when fb meets
    ref_pfd. The line path through the mux is the median over the ring's own edges after the injection.
    """
    later = edges["x", "fall"][edges["x", "fall"] > injected + period / 2][: mult - 1]
    rises = edges["line", "rise"]
    own = []
    for fall in later:
        before = rises[(rises < fall) & (rises > fall - period / 2)]
        if len(before) != 1:
            raise MeasurementError(f"{len(before)} line edges before the x fall at {fall * 1e12:.1f} ps")
        own.append(fall - before[0])
    if len(own) < mult - 1:
        raise MeasurementError(f"{len(own)} ring edges after the injection for the mux's line path")
    fb = near(edges["fb", "rise"], replaced, period / 2)
    compared = near(edges["ref_pfd", "rise"], ref, period / 2)
    if len(fb) != 1 or len(compared) != 1:
        raise MeasurementError(f"{len(fb)} fb and {len(compared)} ref_pfd edges for the skew")
    delays = {"mux_ref": injected - ref, "mux_line": float(np.median(own)),
              "pfd_ref": compared[0] - ref, "pfd_line": fb[0] - replaced}
    delays["skew"] = (delays["mux_ref"] - delays["mux_line"]) - (delays["pfd_ref"] - delays["pfd_line"])
    return delays


def check(edges, ref, period, mult, delay_ref, offset=0.0):
    """Figures and faults of the injection at ref and the N-1 ring periods after it.

    The first position is the period that ends on the injected edge, less the period and the
    intended offset, so with the reference aligned as the loop aligns it, it is the static error.
    """
    faults = []
    falls = near(edges["x", "fall"], ref, period / 2)
    fb = near(edges["fb", "rise"], ref, mult * period / 2)
    line = near(edges["line", "rise"], ref, period / 2)
    if len(falls) != 1:
        faults.append(f"{len(falls)} x falls near ref")
    if len(fb) != 1:
        faults.append(f"{len(fb)} fb edges")
    compared = near(edges["ref_pfd", "rise"], ref, period / 2)
    if len(compared) != 1:
        faults.append(f"{len(compared)} ref_pfd edges")
    pfd_error = fb[0] - compared[0] if len(fb) == 1 and len(compared) == 1 else np.nan
    if len(falls) != 1 or len(line) != 1:
        return {"faults": faults}
    injected, replaced = falls[0], line[0]
    delay = injected - ref
    if abs(delay - delay_ref) > DELAY_LIMIT:
        faults.append(f"x {delay * 1e12:.1f} ps after ref")

    # the replaced line edge is the fb edge that the loop aligns with the reference
    before = edges["line", "rise"][edges["line", "rise"] < replaced - period / 2]
    fb_error = replaced - before[-1] - period if len(before) else np.nan
    if not abs(fb_error) <= PERIOD_LIMIT:
        faults.append(f"fb edge off by {fb_error * 1e12:+.2f} ps")

    earlier = edges["x", "fall"][edges["x", "fall"] < injected - period / 2]
    previous = earlier[-1] if len(earlier) else np.nan
    after = edges["x", "fall"][edges["x", "fall"] > injected][: mult - 1]
    errors = np.diff(np.concatenate(([injected], after))) - period
    if len(errors) < mult - 1:
        faults.append(f"{len(errors)} ring periods after the injection")
    elif np.abs(errors).max() > PERIOD_LIMIT:
        faults.append(f"period off by {errors[np.abs(errors).argmax()] * 1e12:+.2f} ps")

    def last_before(times, limit):
        times = times[(times < limit) & (times > limit - period)]
        return times[-1] if len(times) else np.nan

    def first_after(times, limit):
        times = times[(times > limit) & (times < limit + 1.5 * period)]
        return times[0] if len(times) else np.nan

    try:
        skew = path_skew(edges, ref, replaced, injected, period, mult)
    except MeasurementError as error:
        faults.append(f"no skew: {error}")
        skew = None

    return {
        "faults": faults, "delay": delay, "errors": errors, "fb_error": fb_error, "pfd_error": pfd_error, "skew": skew,
        "positions": np.concatenate(([injected - previous - period - offset], errors)),
        "sel": (last_before(edges["sel", "rise"], replaced) - replaced, first_after(edges["sel", "fall"], replaced) - replaced),
        "fben": (last_before(edges["xsel.fben", "rise"], replaced) - replaced,
                 first_after(edges["xsel.fben", "fall"], replaced) - replaced),
    }


def case(header, cells, folder, mult, band, vctrl, period, offset, cycles, alignment=0.0, name=None):
    """One run from the hold state; the checks cover the reference edges after the first LEAD.

    alignment moves every reference by the same amount against the ring, on top of offset.
    """
    rises, toggles, stop = reference_edges(period, mult, offset + alignment, cycles + LEAD)
    name = name or f"n{mult}_{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:.0f}"
    edges = simulate(header, cells, folder, name, mult, band, vctrl, toggles, stop)
    refs = [near(edges["ref", "rise"], rise, period / 2) for rise in rises]
    if any(len(ref) != 1 for ref in refs):
        raise MeasurementError(f"{name}: the reference at the mux lost or gained an edge")
    restart = near(edges["x", "fall"], refs[0][0], period / 2)
    if len(restart) != 1:
        raise MeasurementError(f"{name}: the restart edge gave {len(restart)} x falls")
    delay_ref = restart[0] - refs[0][0]
    results = [check(edges, ref[0], period, mult, delay_ref, offset) for ref in refs[1 + LEAD:]]
    merged = {"faults": sorted({fault for result in results for fault in result["faults"]})}
    if all("errors" in result for result in results):
        merged.update(results[0])
        merged["errors"] = np.concatenate([result["errors"] for result in results])
        merged["fb_error"] = np.mean([result["fb_error"] for result in results])
        merged["pfd_error"] = np.mean([result["pfd_error"] for result in results])
        skews = [result["skew"] for result in results]
        merged["skew"] = ({key: float(np.mean([skew[key] for skew in skews])) for key in skews[0]}
                          if all(skew is not None for skew in skews) else None)
        if all(len(result["positions"]) == mult for result in results):
            merged["positions"] = np.mean([result["positions"] for result in results], axis=0)
        merged["faults"] = sorted({fault for result in results for fault in result["faults"]})
    return merged


def report(mult, offset, result, period):
    text = f"N = {mult:2d}  d = {offset * 1e12:+6.1f} ps ({offset / period:+.3f} T)"
    if "errors" in result:
        sel, fben, errors = result["sel"], result["fben"], result["errors"]
        text += (f"  x {result['delay'] * 1e12:5.1f} ps after ref"
                 f"  sel {sel[0] * 1e12:+5.0f} {sel[1] * 1e12:+5.0f} ps"
                 f"  fben {fben[0] * 1e12:+5.0f} {fben[1] * 1e12:+5.0f} ps")
        if len(errors):
            text += f"  periods {errors.min() * 1e12:+.2f} to {errors.max() * 1e12:+.2f} ps"
    text += "  fail: " + ", ".join(result["faults"]) if result["faults"] else "  pass"
    if "positions" in result:
        shown = " ".join(f"{value * 1e12:+.2f}" for value in result["positions"])
        text += (f"\n    fb edge {result['fb_error'] * 1e12:+.2f} ps, fb less ref_pfd {result['pfd_error'] * 1e12:+.2f} ps,"
                 " period deviation by position, the one ending on the injected edge first"
                 f" (ps): {shown}")
    if abs(offset) < 0.5e-12 and result.get("skew") is not None:
        delays = {key: value * 1e12 for key, value in result["skew"].items()}
        text += (f"\n    skew {delays['skew']:+.2f} ps: mux {delays['mux_ref']:.2f} ps from ref and {delays['mux_line']:.2f} ps"
                 f" from line, PFD inputs {delays['pfd_ref']:.2f} ps from ref and {delays['pfd_line']:.2f} ps from line")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the limits file, in place of SIGNOFF_HEADER")
    parser.add_argument("--temp", type=float, help="temperature in C")
    parser.add_argument("--mult", type=int, nargs="+", default=[18, 16, 14], choices=sorted(MULT_CODE))
    parser.add_argument("--points", type=int, nargs="+", default=[7, 3, 3],
                        help="reference offsets per N, in the order of --mult")
    parser.add_argument("--cycles", type=int, default=1, help="checked reference cycles per case, after LEAD unchecked ones")
    parser.add_argument("--band", type=int, help="delay-line band, by default the fastest at or below 4.6 GHz")
    parser.add_argument("--vctrl", type=float, help="control voltage, by default the preset level")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "/tmp/runs/select")
    args = parser.parse_args()

    header = ngspice.header(args.corner, temp=args.temp)
    started = time.process_time()
    passed = failed = 0
    global BIAS
    try:
        BIAS, _ = line.bias_point(header, ngspice.netlist(), Path(args.folder) / "bias")
        if args.vctrl is None:
            args.vctrl = BIAS.vpre
        global CONTROL
        CONTROL = line.control_state(header, ngspice.netlist(), Path(args.folder) / "bias", BIAS, args.vctrl)
        cells = netlist.merge_parallel(subcircuits(ngspice.netlist(), ["dline", "injmux", "selcnt", "refin"]))

        # band, then the free-running period from the settled control path: one restart edge,
        # with the counter left short of N
        if args.band is None:
            band, _ = pick_band(header, cells, args.folder, args.vctrl)
        else:
            band = args.band
        CONTROL = settle(header, cells, args.folder, band, args.vctrl)
        edges = restarted_search(header, cells, args.folder, band, args.vctrl, 1 + LEAD + args.cycles)
        restarted = free_run(header, cells, args.folder, band, args.vctrl)
        searched, faults = free_mode(edges, restarted)
        print(f"search mode (free high, counter running): period {searched * 1e12:.2f} ps against "
              f"{restarted * 1e12:.2f} ps with the counter counting, both from the restart" + ("  fail: " + ", ".join(faults) if faults else "  pass"))

        # the ring's period drifts for tens of ns after a restart, so the cases take it over the
        # periods that they check, from a search-mode run with the cases' own start
        period = checked_period(edges, (1 + LEAD) * 18, args.cycles * 18)
        print(f"free-running period {period * 1e12:.2f} ps ({1e-9 / period:.3f} GHz), band {band}, "
              f"vctrl {args.vctrl:.3f} V, over the checked periods of a search-mode run from the restart (schematic)")
        failed += bool(faults)
        passed += not faults

        # the loop holds fb on ref_pfd, so every offset is taken from the reference that meets that
        calibration = case(header, cells, args.folder, args.mult[0], band, args.vctrl, period, 0.0, args.cycles,
                           name="align")
        alignment = calibration.get("pfd_error", np.nan)
        if not np.isfinite(alignment):
            raise MeasurementError("align: no fb and ref_pfd edges to align the reference with")
        print(f"alignment: the reference moves by {alignment * 1e12:+.2f} ps for fb to meet ref_pfd")

        for mult, points in zip(args.mult, args.points + args.points[-1:] * len(args.mult)):
            offsets = np.linspace(-period / 4, period / 4, points) if points > 1 else [0.0]
            for offset in offsets:
                result = case(header, cells, args.folder, mult, band, args.vctrl, period, offset, args.cycles,
                              alignment)
                print(report(mult, offset, result, period), flush=True)
                failed += bool(result["faults"])
                passed += not result["faults"]
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"select: {error}", file=sys.stderr)
        return 1

    # a case that misses stays in the list; only a run that cannot finish fails
    print(f"cpu time {time.process_time() - started + sum(os.times()[2:4]):.0f} s")
    print(f"select window: {passed} cases met, {failed} listed misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
