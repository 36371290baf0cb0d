"""Whole transistor loop at one corner: band search, lock point, then the closed loop from a phase error."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.append(str(Path(__file__).resolve().parent))

from jalousie import deck, measure, netlist, ngspice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
FIRST_EDGE = 2e-9
MULT_CODE = {14: 0, 16: 1, 18: 2}
CYCLES = 56
PHASE_STEP = -30e-12
PROBES = ["xdut.ref", "xdut.ref_pfd", "xdut.fb", "xdut.line", "xdut.x", "clk_far", "vctrl", "xdut.up", "xdut.dn"]


def testbench(cells, header, mult, band, vctrl, bias_state, cycles, pfd=True, step=0.0, probes=PROBES, state=None, uic=False):
    """The closed loop (or, with pfd off, the loop with its pump idle) started by the R2 hand-over.

    With no state the deck solves the stalled loop's operating point and prints every node. With a
    state it starts the transient from those nodes, vctrl and the settled bias set over them.
    """
    vdd = ngspice.vdd(header)
    stop = FIRST_EDGE + (cycles + 0.25) * T_REF
    edges = deck.reference_edges(T_REF, cycles + 1, FIRST_EDGE, step_cycle=1, step=step)
    code = MULT_CODE[mult]
    lines = [f"* transistor loop, N = {mult}", header, cells, f".include {ngspice.ROOT / 'spice' / 'mdll.spice'}", deck.DRIVER]

    # supplies
    lines += [f"vdd vdd 0 {vdd}", f"vdrv vdrv 0 {vdd}"]

    # reference, hand-over and tied controls
    lines.append(f"vref ref_src 0 {deck.pwl_clock(edges, vdd)}\nxref_drv ref_src ref_pad vdrv 0 drive")
    lines.append(deck.stepped("inj_en", FIRST_EDGE - T_REF / 4, vdd))
    lines.append(deck.stepped("pfd_en", FIRST_EDGE + T_REF / 2, vdd) if pfd else "")
    lines.append(deck.TIES)
    tied = {"mult0": code & 1, "mult1": code >> 1, "preset": 0, "acq_up": 0, "acq_dn": 0, "bias_en": 1}
    tied |= {f"band{bit}": band >> bit & 1 for bit in range(4)}
    if not pfd:
        tied["pfd_en"] = 0
    ports = ["ref_pad", "clk_out", "mon_clk", "vctrl", "mult0", "mult1", "band0", "band1", "band2", "band3", "inj_en",
             "pfd_en", "preset", "acq_up", "acq_dn", "bias_en", "early", "late", "ref_lost", "vdd", "0"]
    nets = [("tie_hi" if tied[port] else "tie_lo") if port in tied else port for port in ports]

    # core and link load
    lines.append("xdut " + " ".join(nets) + " mdll")
    lines.append(deck.LINK_LOAD.format(near="clk_out", far="clk_far"))

    # start state
    start = {"vctrl": vctrl} | {f"xdut.{node}": value for node, value in bias_state.items()}
    if state is None:
        lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in start.items()))
        lines.append(".control\nop\nprint all\n.endc\n.end")
        return "\n".join(lines), 0.0
    start = state | start
    lines.append(".ic " + " ".join(f"v({node})={value:.8g}" for node, value in start.items()))

    saved = " ".join(f"v({probe})" for probe in probes)
    lines.append(f".save {saved} i(vdd)")
    lines.append(f""".control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p {stop:.6e}{' uic' if uic else ''}
wrdata waves.txt {saved} i(vdd)
let reached = time[length(time)-1]
print reached
.endc
.end""")
    return "\n".join(lines), stop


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


def stalled_state(cells, header, folder, mult, band, vctrl, bias_state):
    """Node voltages of the stalled loop before the hand-over, from one operating point, and whether
    the transients must start from them with uic.

    The switched-capacitor resistor of the bias is open at DC, so with its nodes held at their settled
    values the operating point converges only near some vctrl values. A few nearby ones are tried.
    Failing those, the operating point is solved with the bias free and every transient starts from
    it with uic, the settled bias set over it.
    """
    for nudge, held in ((0.0, bias_state), (0.2e-3, bias_state), (-0.2e-3, bias_state), (0.0, {})):
        text, _ = testbench(cells, header, mult, band, vctrl + nudge, held, cycles=1)
        try:
            log = ngspice.run(text, folder, "stalled")
        except ngspice.SimulationError:
            continue
        state = {name: float(value) for name, value in re.findall(r"(?m)^([a-z_][\w.]*) = (\S+)$", log)
                 if not name.startswith(("i(", "v(")) and "#" not in name}
        if len(state) > 50:
            return state, not held
    raise ngspice.SimulationError(f"no operating point of the stalled loop near vctrl {vctrl:.4f} V")


def run_loop(cells, header, folder, name, **settings):
    text, stop = testbench(cells, header, **settings)
    ngspice.run(text, folder, name, stop=stop)
    waves = measure.read_waveforms(Path(folder) / "waves.txt", [f"v({probe})" for probe in PROBES] + ["i(vdd)"])
    return waves


def lock_point(cells, header, folder, mult, band, guess, bias_state, state, uic, spread=2e-3):
    """vctrl at which the ring's own edge meets the reference, from two open-loop runs with the pump idle.

    The first cycle after the restart from a stalled ring runs about 13 ps long, so the error of the
    second cycle, the first one injected into a running ring, is the one that counts.
    """
    points = []
    for index, vctrl in enumerate((guess - spread, guess + spread)):
        waves = run_loop(cells, header, folder, f"curve{index}", mult=mult, band=band, vctrl=vctrl,
                         bias_state=bias_state, cycles=2, pfd=False, state=state, uic=uic)
        errors = errors_after_restart(edges_of(waves, ngspice.vdd(header)))
        if len(errors) < 2 or np.isnan(errors[1]):
            raise ngspice.SimulationError(f"open-loop run at vctrl {vctrl:.4f} V found no replaced edge")
        points.append((vctrl, float(errors[1])))
    (v0, e0), (v1, e1) = points
    if e0 == e1:
        raise ngspice.SimulationError("the delay line does not respond to vctrl")
    return v0 - e0 * (v1 - v0) / (e1 - e0), points


def figures(waves, header, mult, vctrl_start):
    vdd = ngspice.vdd(header)
    edges = edges_of(waves, vdd)
    errors = errors_after_restart(edges)
    counts = measure.cycles_per_reference(edges["ref"][1:], edges["x"], -T_REF / (2 * mult))
    state = measure.lock(errors, counts, mult)
    last = edges["ref"][-1]
    window = (last - 8 * T_REF, last)
    spur_edges = edges["out"][(edges["out"] >= window[0]) & (edges["out"] < window[1])]
    spur_edges = spur_edges[: (len(spur_edges) // mult) * mult]
    vctrl_end = float(np.mean(waves["v(vctrl)"][waves["time"] >= window[0]]))
    never = float("nan")
    return {
        "locked": state["locked"],
        "lock_cycle": never if state["lock_cycle"] is None else state["lock_cycle"],
        "capture_cycle": never if state["capture_cycle"] is None else state["capture_cycle"],
        "first_error_ps": errors[0] * 1e12,
        "final_error_ps": measure.static_error(errors) * 1e12,
        "static_error_ps": measure.injection_step(edges["ref"], edges["x"], mult) * 1e12,
        "spur_dbc": measure.spur_dbc(spur_edges, mult),
        "power_mw": measure.average_power(waves["time"], waves["i(vdd)"], vdd, *window) * 1e3,
        "start_offset_mv": (vctrl_start - vctrl_end) * 1e3,
        "vctrl_lock_v": vctrl_end,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="corner of the limits file, when run outside signoff")
    parser.add_argument("--mult", type=int, default=int(os.environ.get("SIGNOFF_MULT", 18)))
    parser.add_argument("--slice", action="store_true", help="time a two-cycle slice of the closed loop and project the whole run")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    corner = options.corner or os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(options.folder or ngspice.ROOT / "build" / "runs" / f"loop-{corner}-{options.mult}")
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header(options.corner)
    cells = netlist.merge_parallel(ngspice.netlist())
    started = time.process_time()

    import bias
    import line

    bias_figures, bias_state, _ = bias.simulate(header, cells, folder)
    vpre = bias_figures["vpre_v"]
    band, guess = line.search(header, cells, folder, vpre, options.mult * F_REF)
    state, uic = stalled_state(cells, header, folder, options.mult, band, guess, bias_state)
    vctrl, points = lock_point(cells, header, folder, options.mult, band, guess, bias_state, state, uic)
    for vctrl_point, error in points:
        print(f"curve: vctrl {vctrl_point:.5f} V error {error * 1e12:.2f} ps")

    if options.slice:
        begun = _children_cpu()
        run_loop(cells, header, folder, "slice", mult=options.mult, band=band, vctrl=vctrl,
                 bias_state=bias_state, cycles=2, step=PHASE_STEP, state=state, uic=uic)
        spent = _children_cpu() - begun
        print(f"slice_cpu_s = {spent:.1f}")
        print(f"projected_cpu_s = {spent * CYCLES / 2:.0f}")
        return

    waves = run_loop(cells, header, folder, "loop", mult=options.mult, band=band, vctrl=vctrl,
                     bias_state=bias_state, cycles=CYCLES, step=PHASE_STEP, state=state, uic=uic)
    results = figures(waves, header, options.mult, vctrl)
    results |= {"band": band, "vpre_v": vpre, "started_uic": int(uic), "cpu_s": time.process_time() - started + _children_cpu()}
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def _children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
