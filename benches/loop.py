"""Whole transistor loop at one corner: band search, a held start, the lock point, then the closed loop."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.append(str(Path(__file__).resolve().parent))

from jalousie import deck, measure, netlist, ngspice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
MULT_CODE = {14: 0, 16: 1, 18: 2}
NEVER = 1.0
TRIM = 1

# held start: ring stalled by inj_en low, vctrl held by the bench switch
BIAS_CYCLES = 60
HOLD_CYCLES = 20
HOLD_FIRST_EDGE = 1e-9
HOLD_STEPS = ("10p", "5p", "2p")
HOLD_DRIFT = 50e-6
HOLD_EXTENSIONS = 2
EXTENSION_CYCLES = 8

# blocks left out of the held start's operating point, and the levels of their outputs there
LEFT_OUT = ("xsel", "xwin", "xdet", "xpre")
HELD_OUTPUTS = {"sel": "vdd", "selb": "vss", "fb": "vss", "early": "vss", "late": "vss", "ref_lost": "vss", "mon_clk": "vss"}
LOGIC_MARGIN = 0.1e-9

# runs from the held state; time zero is a quarter period before a rising reference edge
RUN_STEPS = ("3p", "2p", "1p")
RESTART = T_REF / 4
RELEASE = 0.3e-9
INJECT = 0.5e-9
ENABLE = RESTART + T_REF / 2 + 0.1e-9

# closed run: compared cycles from the first compared edge. A small step follows the large one,
# because the pump's charge per picosecond is least like its DC current just past the reset overlap
START_ERROR = -30e-12
STEP_CYCLE = 10
PHASE_STEP = 30e-12
SETTLE_AFTER_STEP = 10
MEASURED = 8
SMALL_STEP_CYCLE = STEP_CYCLE + SETTLE_AFTER_STEP + MEASURED
SMALL_STEP = 5e-12
COMPARED = SMALL_STEP_CYCLE + SETTLE_AFTER_STEP + MEASURED
# the model is compared on the phase step at N = 18 alone, so the other N run without it
STEPPED_MULT = 18

# open-loop reference steps with the pump idle (review R40): +10 ps, then back by -10 ps
FEED_STEPS = ((4, 10e-12), (16, -10e-12))
FEED_COUNT = 10
REPLICA_LIMIT = 1e-3

# 10 Gohm on every node for an operating point that fails without it
HELD_SHUNT = 1e10

# share of a ring period over N cycles that the select window follows (review R3)
REACH = 0.25

PROBES = ["xdut.ref", "xdut.ref_pfd", "xdut.fb", "xdut.line", "xdut.x", "clk_far", "vctrl", "xdut.up", "xdut.dn",
          "xdut.rep", "xdut.vbp"]
SETTLED = ["vctrl", "xdut.rep", "xdut.vbp", "xdut.vpre", "xdut.xline.tgate"]


def testbench(cells, header, mult, band, level, edges, stop, step, release=NEVER, inject=NEVER, enable=NEVER,
              start=None, state=None, tail=None, trim=TRIM):
    """The loop, with vctrl held at level by a bench switch until release, inj_en rising at inject and
    pfd_en at enable.

    A deck with start begins from those node voltages with uic, every other node at zero. A deck with
    state begins from every node of a held run, each held by .ic while ngspice solves only what the
    state does not name. With tail, every vector is written for the last tail seconds.
    """
    vdd = ngspice.vdd(header)
    code = MULT_CODE[mult]
    lines = [f"* transistor loop, N = {mult}", header, cells, f".include {ngspice.ROOT / 'spice' / 'mdll.spice'}", deck.DRIVER]
    bench = len(lines)

    # supplies
    lines += [f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}"]

    # reference, hand-over and tied controls
    lines.append(f"vref ref_src 0 {deck.pwl_clock(edges, vdd)}\nxref_drv ref_src ref_pad vdrv 0 drive")
    lines.append(deck.stepped("inj_en", inject, vdd))
    lines.append(deck.stepped("pfd_en", enable, vdd))
    lines.append(deck.TIES)
    tied = {"mult0": code & 1, "mult1": code >> 1, "free_run": 0, "preset": 0, "acq_up": 0, "acq_dn": 0, "bias_en": 1}
    tied |= {f"band{bit}": band >> bit & 1 for bit in range(4)} | {f"trim{bit}": trim >> bit & 1 for bit in range(4)}
    ports = ["ref_pad", "clk_out", "mon_clk", "vctrl", "mult0", "mult1", "band0", "band1", "band2", "band3",
             "trim0", "trim1", "trim2", "trim3", "inj_en", "free_run", "pfd_en", "preset", "acq_up", "acq_dn", "bias_en",
             "early", "late", "ref_lost", "vdd", "0"]
    nets = [("tie_hi" if tied[port] else "tie_lo") if port in tied else port for port in ports]

    # core and link load
    lines.append("xdut " + " ".join(nets) + " mdll")
    lines.append(deck.LINK_LOAD.format(near="clk_out", far="clk_far"))

    # bench switch on vctrl
    lines.append(f"vset vset 0 {level:.7f}")
    lines.append(deck.stepped("hold", release, vdd, rise=False) + deck.stepped("holdb", release, vdd))
    lines += ["Nhold_n vctrl hold vset 0 nmos_lvt l=21n nfin=4", "Nhold_p vctrl holdb vset vdrv pmos_lvt l=21n nfin=4",
              "chold vset 0 {cwire*cscale}"]

    # start
    uic = ""
    if start is not None:
        lines.append(".ic " + " ".join(f"v({node})={value:.8g}" for node, value in start.items()))
        uic = " uic"
    elif state is not None:
        sources = [line.split() for line in "\n".join(lines[bench:]).splitlines() if line.startswith(("v", "V"))]
        driven = {words[1].lower() for words in sources}
        held = {node: value for node, value in state.items() if node not in driven and node != "vctrl"}
        lines.append(".ic " + " ".join(f"v({node})={value:.8g}" for node, value in held.items()))

    # transient
    lines.append(".options method=trap")
    if tail is None:
        saved = " ".join(f"v({probe})" for probe in PROBES) + " i(vdd)"
        lines += [f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                  f"tran 1p {stop:.6e} 0 {step}{uic}", f"wrdata waves.txt {saved}"]
    else:
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                  f"tran 1p {stop:.6e} {stop - tail:.6e} {step}{uic}", "wrdata state.txt all"]
    lines += ["let reached = time[length(time)-1]", "print reached", ".endc", ".end"]
    return "\n".join(lines)


def run(cells, header, folder, name, stop, steps, **settings):
    """One run in its own folder, and the steps from the one that served on.

    A run that stalls with a timestep too small is repeated at the next smaller step.
    """
    folder = Path(folder) / name
    for step in steps:
        try:
            ngspice.run(testbench(cells, header, stop=stop, step=step, **settings), folder, name, stop=stop)
            return folder, steps[steps.index(step):]
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == steps[-1]:
                raise
            print(f"{name}: timestep too small with a {step} step, run again")


def hold(cells, header, folder, mult, band, level, bias_state, trim=TRIM):
    """The loop held with inj_en low and vctrl on the bench switch, from the settled bias.

    Returns every node voltage at the end, a quarter period before a rising reference edge, and the
    drift of the slow nodes over the last reference cycle. A hold that has not settled is carried on
    from where it stopped, a bounded number of times.
    """
    edges = deck.reference_edges(T_REF, HOLD_CYCLES + 1, HOLD_FIRST_EDGE)
    stop = HOLD_FIRST_EDGE + (HOLD_CYCLES - 0.25) * T_REF

    # Every node starts held by .ic at its level, so that ngspice solves only the devices' inner
    # nodes. A start with uic would begin those at zero, and their first step pulls pgate down.
    point = held_point(cells, header, folder, mult, band, level, bias_state, trim)
    logic = held_logic(cells, header, folder, mult, band, level, point, trim)
    start = point | {node: value for node, value in logic.items()
                     if node not in point or node.rpartition(".")[2] in HELD_OUTPUTS}
    where, steps = run(cells, header, folder, "hold", stop, mult=mult, band=band, level=level, edges=edges,
                       steps=HOLD_STEPS, state=start, tail=T_REF, trim=trim)
    for extension in range(HOLD_EXTENSIONS + 1):
        tail = measure.read_waveforms(where / "state.txt", SETTLED)
        drift = {node: float(tail[node][-1] - tail[node][0]) for node in SETTLED}
        state = {node: value for node, value in measure.final_values(where / "state.txt").items() if "#" not in node}
        offset = state["xdut.rep"] - state["vctrl"]
        if extension == HOLD_EXTENSIONS or (abs(offset) <= REPLICA_LIMIT / 2 and abs(drift["xdut.rep"]) <= HOLD_DRIFT
                                            and abs(drift["xdut.xline.tgate"]) <= HOLD_DRIFT):
            return state, drift
        print(f"hold: rep - vctrl {offset * 1e3:+.3f} mV, moving {drift['xdut.rep'] * 1e6:+.1f} uV a cycle, held longer")
        where, steps = run(cells, header, folder, f"hold{extension + 1}", EXTENSION_CYCLES * T_REF, mult=mult,
                           band=band, level=level, edges=restart_edges(EXTENSION_CYCLES), steps=steps, state=state,
                           tail=T_REF, trim=trim)


def held_point(cells, header, folder, mult, band, level, bias_state, trim=TRIM):
    """Every node voltage of the held loop at time zero, from one operating point.

    The operating point of the whole loop does not converge at every corner (tt, -40 C), so the select
    counter, lock window, reference detector and prescaler are left out and their outputs tied, sel
    high and the rest low, as inj_en and pfd_en low hold them. The switched-capacitor resistor is open
    at DC, so the bias block's inner nodes are held by .ic at its own settled state.
    """
    core = (ngspice.ROOT / "spice" / "mdll.spice").read_text()
    rows = [row for row in core.splitlines() if not row.startswith(tuple(f"{name} " for name in LEFT_OUT))]
    rows[rows.index(".ends"):rows.index(".ends")] = [f"vheld_{net} {net} {tie} 0" for net, tie in HELD_OUTPUTS.items()]
    bench = testbench(cells, header, mult, band, level, deck.reference_edges(T_REF, 1, HOLD_FIRST_EDGE), T_REF, HOLD_STEPS[0],
                      trim=trim)
    bench = bench.replace(f".include {ngspice.ROOT / 'spice' / 'mdll.spice'}", "\n".join(rows))
    bench = bench[:bench.index(".options method=trap")]

    # .ic holds nodes only through a transient's operating point, so a 1 ps transient carries it
    bench += "\n".join([".ic " + " ".join(f"v(xdut.{node})={value:.8g}" for node, value in bias_state.items()),
                        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "tran 1p 1p",
                        "wrdata point.txt all", "let reached = time[length(time)-1]", "print reached", ".endc", ".end"])
    where = Path(folder) / "point"
    try:
        ngspice.run(bench, where, "point", stop=1e-12)
    except ngspice.SimulationError:
        # at ff, N = 18 with the amplifier of 64 input units every stepping failed at the reference
        # driver, and 10 Gohm on every node, as the offset bench carries, found the same point as a
        # start for icp
        ngspice.run(bench.replace(".control", f".options rshunt={HELD_SHUNT:g}\n.control", 1), where, "point", stop=1e-12)
    point = measure.final_values(where / "point.txt")
    missing = [node for node in ("vdd", "vctrl", "xdut.icp", "xdut.iline", "xdut.rep", "xdut.xline.tgate") if node not in point]
    if missing:
        raise ngspice.SimulationError(f"point: no voltage for {', '.join(missing)}")
    return {node: value for node, value in point.items() if "#" not in node}


def held_logic(cells, header, folder, mult, band, level, point, trim=TRIM):
    """Node voltages of the blocks left out of the held point, from a short run of the whole loop.

    The run starts with uic from the held point and stops before the first reference edge. Only the
    left-out blocks' nodes are taken from it, because the analog nodes are disturbed at its start.
    """
    stop = HOLD_FIRST_EDGE - LOGIC_MARGIN
    where, _ = run(cells, header, folder, "logic", stop, mult=mult, band=band, level=level,
                   edges=deck.reference_edges(T_REF, 1, HOLD_FIRST_EDGE), steps=HOLD_STEPS, start=point,
                   tail=LOGIC_MARGIN, trim=trim)
    return {node: value for node, value in measure.final_values(where / "state.txt").items() if "#" not in node}


def restart_edges(cycles, shifts=()):
    return deck.reference_edges(T_REF, cycles + 1, RESTART, shifts)


def edges_of(waves, vdd):
    half = vdd / 2
    rising = {name: measure.crossings(waves["time"], waves[f"v({probe})"], half, "rise")
              for name, probe in (("ref", "xdut.ref"), ("ref_pfd", "xdut.ref_pfd"), ("fb", "xdut.fb"), ("out", "clk_far"))}
    return rising | {"x": measure.crossings(waves["time"], waves["v(xdut.x)"], half, "fall")}


def errors_after_restart(edges):
    """Phase error at the PFD inputs, fb against the reference, from the first compared edge on.

    The first reference edge only restarts the ring.
    """
    return measure.injected_errors(edges["ref_pfd"][1:], edges["fb"], T_REF)


def read(folder):
    return measure.read_waveforms(Path(folder) / "waves.txt", [f"v({probe})" for probe in PROBES] + ["i(vdd)"])


def open_loop_error(cells, header, folder, mult, band, level, state, name="open", steps=RUN_STEPS, trim=TRIM):
    """Error of the second injected cycle with the pump idle, vctrl at level, and the ring's own period.

    The first cycle after the restart from a stalled ring runs long, so the error of the second
    cycle, the first one injected into a running ring, is the one that counts. The period is the
    median of the ring's periods in the first cycle after the restart, before any edge is replaced.
    """
    stop = RESTART + 2.25 * T_REF
    where, _ = run(cells, header, folder, name, stop, mult=mult, band=band, level=level, edges=restart_edges(2),
                   steps=steps, release=RELEASE, inject=INJECT, state=state, trim=trim)
    edges = edges_of(read(where), ngspice.vdd(header))
    errors = errors_after_restart(edges)
    ref = edges["ref"]
    own = edges["x"][(edges["x"] > ref[0]) & (edges["x"] < ref[1])] if len(ref) > 1 else np.array([])
    period = float(np.median(np.diff(own[2:]))) if len(own) > 4 else float("nan")
    if len(errors) < 2 or np.isnan(errors[1]):
        return float("nan"), period
    return float(errors[1]), period


def figures(waves, header, mult, level, stepped=True):
    vdd = ngspice.vdd(header)
    edges = edges_of(waves, vdd)
    errors = errors_after_restart(edges)
    counts = measure.cycles_per_reference(edges["ref"][1:], edges["x"], -T_REF / (2 * mult))
    state = measure.lock(errors, counts, mult, STEP_CYCLE if stepped else None)
    last = edges["ref"][-1]
    window = (last - MEASURED * T_REF, last)
    spur_edges = edges["out"][(edges["out"] >= window[0]) & (edges["out"] < window[1])]
    spur_edges = spur_edges[: (len(spur_edges) // mult) * mult]
    settled = waves["time"] >= window[0]
    vctrl_end = float(np.mean(waves["v(vctrl)"][settled]))
    enabled = float(np.interp(ENABLE, waves["time"], waves["v(xdut.rep)"] - waves["v(vctrl)"]))
    # hand-over (review R2): no pump pulse before the first compared edge, fb or ref_pfd
    compared = edges["ref_pfd"][1] + (min(errors[0], 0.0) if np.isfinite(errors[0]) else 0.0)
    early = {pump: measure.pulses_before(waves["time"], waves[f"v(xdut.{pump})"], vdd / 2, compared) for pump in ("up", "dn")}
    never = float("nan")
    results = {
        "locked": state["locked"],
        "capture_cycle": never if state["capture_cycle"] is None else state["capture_cycle"],
        "recapture_cycles": never if state["recapture_cycles"] is None else state["recapture_cycles"],
        "first_error_ps": errors[0] * 1e12,
        "final_error_ps": measure.static_error(errors) * 1e12,
        "static_error_ps": measure.injection_step(edges["ref"], edges["x"], mult) * 1e12,
        "spur_dbc": measure.spur_dbc(spur_edges, mult),
        "power_mw": measure.average_power(waves["time"], waves["i(vdd)"], vdd, *window) * 1e3,
        "start_offset_mv": (level - vctrl_end) * 1e3,
        "vctrl_lock_v": vctrl_end,
        "replica_offset_mv": enabled * 1e3,
        "vbp_v": float(np.interp(ENABLE, waves["time"], waves["v(xdut.vbp)"])),
        "up_before_compare": early["up"],
        "dn_before_compare": early["dn"],
        "first_compare_ns": compared * 1e9,
    }
    if stepped:
        results["step_error_ps"] = errors[STEP_CYCLE] * 1e12
        for name, (segment, cycle) in step_segments(errors).items():
            results[f"measured_gain_{name}"] = measure.first_correction(segment, cycle)
    return results, errors, period_profile(edges, mult)


def step_segments(errors):
    """The compared errors around each phase step, each with its step's cycle: the large step's run
    ends where the small step begins."""
    return {"30ps": (errors[:SMALL_STEP_CYCLE], STEP_CYCLE),
            "5ps": (errors[SMALL_STEP_CYCLE - STEP_CYCLE:], STEP_CYCLE)}


def period_profile(edges, mult):
    """Mean deviation of each output period from the mean, by position after the injected edge, last cycles."""
    refs = edges["ref"][-MEASURED - 1:-1]
    x = np.sort(edges["x"])
    rows = []
    for ref in refs:
        injected = np.searchsorted(x, ref)
        rows.append(np.diff(x[injected - 1:injected + mult]))
    periods = np.array(rows)
    return periods.mean(axis=0) - periods.mean()


def open_loop_steps(cells, header, folder, options, band, level, state, started, spent):
    """The compared error after reference steps with the pump idle and vctrl left at the lock point.

    Injection removes each step at once, so what the error does over the next cycles is the step's
    transfer into the ring through other paths, which the model lacks (review R40).
    """
    mark = cpu()
    cycles = FEED_STEPS[-1][0] + FEED_COUNT + 1
    stop = RESTART + (cycles + 0.25) * T_REF
    shifts = tuple((1 + cycle, shift) for cycle, shift in FEED_STEPS)
    where, _ = run(cells, header, folder, "feedthrough", stop, mult=options.mult, band=band, level=level,
                   edges=restart_edges(cycles, shifts), steps=options.steps, release=RELEASE, inject=INJECT,
                   state=state, trim=options.trim)
    spent["feedthrough"] = cpu() - mark
    errors = errors_after_restart(edges_of(read(where), ngspice.vdd(header)))
    print_errors(errors)
    results = {"band": band, "trim": options.trim, "vctrl_v": level}
    for cycle, shift in FEED_STEPS:
        moved = measure.feedthrough(errors, cycle, FEED_COUNT)
        sign = "plus" if shift > 0 else "minus"
        print(f"{shift * 1e12:+.0f} ps step at cycle {cycle}, pump idle: error after it "
              + " ".join(f"{value * 1e12:+.3f}" for value in moved) + " ps")
        results |= {f"feed_{sign}_{k + 1}_ps": value * 1e12 for k, value in enumerate(moved)}
    return report(results, spent, started)


def print_errors(errors):
    for cycle, value in enumerate(errors):
        print(f"cycle {cycle:2d} error {value * 1e12:+8.2f} ps")


def report(results, spent, started):
    """Print the figures with the CPU of each stage and of the whole run, as name = value."""
    results |= {f"cpu_{stage}_s": value for stage, value in spent.items()}
    results["cpu_s"] = time.process_time() - started + cpu()
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def main(argv=None, compare=None, choose_trim=None):
    """The loop at one corner. compare(header, cells, folder, bias_figures, mult, level, slope, trim, errors) may
    add figures, and choose_trim(header, cells, folder, bias_figures, mult, level, slope) may pick the pump
    code in place of --trim."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="corner of the limits file, when run outside signoff")
    parser.add_argument("--mult", type=int, default=int(os.environ.get("SIGNOFF_MULT", 18)))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--steps", nargs="+", default=list(RUN_STEPS), help="largest steps of the open and closed runs, tried in order")
    parser.add_argument("--trim", type=int, default=TRIM, choices=range(16), metavar="0..15", help="loop-gain trim code, tied")
    parser.add_argument("--feedthrough", action="store_true",
                        help="in place of the closed run, reference steps of +10 and -10 ps with the pump idle at the lock point")
    options = parser.parse_args(argv)
    corner = options.corner or os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(options.folder or ngspice.ROOT / "build" / "runs" / f"loop-{corner}-{options.mult}")
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header(options.corner)
    cells = netlist.merge_parallel(ngspice.netlist())
    started = time.process_time()
    spent = {}

    import bias
    import line

    # bias and band
    mark = cpu()
    bias_figures, bias_state, _ = bias.simulate(header, cells, folder / "bias", cycles=BIAS_CYCLES, step=HOLD_STEPS[0])
    vpre = bias_figures["vpre_v"]
    spent["bias"], mark = cpu() - mark, cpu()
    supplied = line.Bias(vpre, bias_figures["iline_ua"] * 1e-6)
    band, guess, slope = line.search(header, cells, folder / "search", supplied, options.mult * F_REF)
    spent["search"], mark = cpu() - mark, cpu()
    if choose_trim is not None:
        options.trim = choose_trim(header, cells, folder, bias_figures, options.mult, guess, slope)
        spent["trim"], mark = cpu() - mark, cpu()
    print(f"pump code {options.trim}")

    # held start at the free-running guess
    state, drift = hold(cells, header, folder, options.mult, band, guess, bias_state, options.trim)
    spent["hold"], mark = cpu() - mark, cpu()
    offset = state["xdut.rep"] - state["vctrl"]
    print(f"held start: rep - vctrl {offset * 1e3:+.3f} mV, "
          + ", ".join(f"{node} {state[node]:.5f} V moving {drift[node] * 1e6:+.1f} uV a cycle" for node in SETTLED))
    if abs(offset) > REPLICA_LIMIT:
        raise ngspice.SimulationError(f"the replica is {offset * 1e3:+.2f} mV from vctrl at the end of the held run")

    # lock point from the ring's own edge and the delay line's slope. The free-running guess comes
    # from a deck with stand-in loads on the taps; where the ring in the whole loop misses the target
    # by more than the select window can follow, the guess is first moved by its own period
    error, period = open_loop_error(cells, header, folder, options.mult, band, guess, state, steps=options.steps,
                                    trim=options.trim)
    target = T_REF / options.mult
    if np.isnan(error) or abs(options.mult * (period - target)) > REACH * target:
        if np.isnan(period):
            raise ngspice.SimulationError(f"open-loop run at vctrl {guess:.4f} V found no ring period")
        moved_guess = guess + (target - period) / slope
        print(f"open loop: ring period {period * 1e12:.2f} ps at vctrl {guess:.5f} V against {target * 1e12:.2f} ps, "
              f"moved to {moved_guess:.5f} V")
        state = state | {"vctrl": moved_guess, "xdut.rep": state["xdut.rep"] + moved_guess - guess}
        guess = moved_guess
        error, period = open_loop_error(cells, header, folder, options.mult, band, guess, state, "open_moved", options.steps,
                                        options.trim)
        if np.isnan(error):
            raise ngspice.SimulationError(f"open-loop run at vctrl {guess:.4f} V found no replaced edge")
    level = guess - error / (options.mult * slope)
    spent["open"], mark = cpu() - mark, cpu()
    print(f"open loop: vctrl {guess:.5f} V error {error * 1e12:+.2f} ps, slope {options.mult * slope * 1e9:.2f} ps/mV, "
          f"lock point {level:.5f} V")

    # closed loop from the same held state, vctrl and the replica moved to the lock point
    moved = state | {"xdut.rep": state["xdut.rep"] + level - guess}
    if options.feedthrough:
        return open_loop_steps(cells, header, folder, options, band, level, moved, started, spent)
    stepped = options.mult == STEPPED_MULT
    shifts = ((1, START_ERROR), (1 + STEP_CYCLE, PHASE_STEP), (1 + SMALL_STEP_CYCLE, SMALL_STEP)) if stepped else ((1, START_ERROR),)
    compared = COMPARED if stepped else STEP_CYCLE + MEASURED
    stop = RESTART + (compared + 0.25) * T_REF
    where, _ = run(cells, header, folder, "closed", stop, mult=options.mult, band=band, level=level,
                   edges=restart_edges(compared, shifts), steps=options.steps, release=RELEASE, inject=INJECT, enable=ENABLE,
                   state=moved, trim=options.trim)
    spent["closed"] = cpu() - mark
    results, errors, profile = figures(read(where), header, options.mult, level, stepped)

    print_errors(errors)
    print("period deviation by position after the injected edge (ps): "
          + " ".join(f"{value * 1e12:+.2f}" for value in profile))
    print(f"hand-over: {results['up_before_compare']} up and {results['dn_before_compare']} dn pulses before the first "
          f"compared edge at {results['first_compare_ns']:.3f} ns")
    print(f"injected edge {results['static_error_ps']:+.2f} ps from the ring's own, "
          f"compared error {results['final_error_ps']:+.2f} ps at the PFD")
    if abs(results["replica_offset_mv"]) > REPLICA_LIMIT * 1e3:
        raise ngspice.SimulationError(f"the replica is {results['replica_offset_mv']:+.2f} mV from vctrl when the PFD is enabled")

    results |= {"band": band, "vpre_v": vpre, "trim": options.trim}
    if compare is not None and stepped:
        mark = cpu()
        results |= compare(header, cells, folder, bias_figures, options.mult, level, slope, options.trim, errors)
        spent["model"] = cpu() - mark
    return report(results, spent, started)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
