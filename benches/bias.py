#!/usr/bin/env python3

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jalousie import ngspice  # noqa: E402
from jalousie.deck import DRIVER, pwl_clock, reference_edges, stepped  # noqa: E402
from jalousie.measure import MeasurementError, read_waveforms  # noqa: E402

PORTS = ["ref", "en", "icp", "iamp", "iline", "vpre", "vdd", "vss"]
PERIOD = 4e-9
FIRST_EDGE = 1e-9
CYCLES = 78
ENABLE_AT = 10e-9
STEP = "2p"
TOLERANCE = 0.01
FINAL_CYCLES = 20
STATE_FILE = "bias_state.txt"

# bias diodes of the pump, the amplifier and the delay line's tail
LOADS = {"icp": "nmos_rvt l=42n nfin=2", "iamp": "nmos_lvt l=42n nfin=8", "iline": "nmos_slvt l=42n nfin=2"}


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text)
    if not match:
        raise ngspice.SimulationError(f"no .subckt {name} in the netlist")
    return match[0]


def internal_nets(block):
    """Nets of the bias subcircuit that are not its ports, in netlist order."""
    nets = []
    for line in block.splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        count = 4 if fields[0][0].upper() == "N" else 2
        for net in fields[1:1 + count]:
            if net not in PORTS and net not in nets:
                nets.append(net)
    return nets


def deck(header, netlist, cycles=CYCLES, step=STEP):
    supply = ngspice.vdd(header)
    block = subcircuit(netlist, "bias")
    nets = internal_nets(block)
    lines = ["* bias generator, enabled at 10 ns with the reference running", header.strip(), DRIVER, block, "",
             "vsupply vdd 0 {vdd}", "vdrv vdrv 0 {vdd}",
             f"vref_src ref_src 0 {pwl_clock(reference_edges(PERIOD, cycles, FIRST_EDGE), supply)}",
             "xref_drv ref_src ref vdrv 0 drive",
             stepped("en", ENABLE_AT, supply).strip(),
             "xbias ref en icp iamp iline vpre vdd 0 bias"]
    for name, device in LOADS.items():
        lines += [f"v{name}_meter {name} {name}_load 0", f"n{name}_load {name}_load {name}_load 0 0 {device}"]
    lines += [f"cw_{net} {net} 0 {{cwire*cscale}}" for net in ["ref", "en", "icp", "iamp", "iline", "vpre"]]

    lines += [".options method=trap", f".tran {step} {cycles * PERIOD:.6g} 0 {step}", ".control", "set noaskquit",
              "set wr_singlescale", "set wr_vecnames", "run",
              "let reached = time[length(time)-1]", "print reached",
              "wrdata bias.txt v(en) i(vicp_meter) i(viamp_meter) i(viline_meter) v(vpre)",
              "let last = length(time) - 1"]

    # final state of every inner net, for a later deck's .ic
    for net in nets:
        lines += [f"let final = v(xbias.{net})[last]", f"echo state xbias.{net} $&final"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cycle_means(time, wave, starts, period):
    """Mean of wave over each window [start, start + period), by the trapezoid rule."""
    means = []
    for start in starts:
        inside = (time >= start) & (time <= start + period)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"no samples in the cycle at {start:.4g} s")
        means.append(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return np.array(means)


def settling(starts, period, series, since, tolerance=TOLERANCE, final_cycles=FINAL_CYCLES):
    """Final values (mean of the last cycles) and the time from since until every series stays within tolerance."""
    finals = {name: values[-final_cycles:].mean() for name, values in series.items()}
    outside = np.zeros(len(starts), dtype=bool)
    for name, values in series.items():
        outside |= np.abs(values - finals[name]) > tolerance * abs(finals[name])
    if outside[-final_cycles:].any():
        raise MeasurementError("still outside the settling band in the final cycles")
    late = np.flatnonzero(outside)
    settled = starts[late[-1]] + period if len(late) else starts[0]
    return finals, max(settled - since, 0.0)


def simulate(header, netlist, folder, cycles=CYCLES, step=STEP):
    """Run the bench in folder: figures, final inner-net voltages {"xbias.net": volts}, nA drawn with en low."""
    folder = Path(folder)
    log = ngspice.run(deck(header, netlist, cycles, step), folder, "bias", stop=cycles * PERIOD)
    state = {name: float(value) for name, value in re.findall(r"(?m)^state (\S+) (\S+)\s*$", log)}
    expected = len(internal_nets(subcircuit(netlist, "bias")))
    if len(state) != expected:
        raise MeasurementError(f"{len(state)} of {expected} inner nets in the log")
    (folder / STATE_FILE).write_text("".join(f"{name} {value:.6g}\n" for name, value in state.items()))

    waves = read_waveforms(folder / "bias.txt", ["v(en)", "i(vicp_meter)", "i(viamp_meter)", "i(viline_meter)", "v(vpre)"])
    t = waves["time"]
    supply = ngspice.vdd(header)
    enabled = t[np.argmax(waves["v(en)"] > supply / 2)]
    starts = np.arange(FIRST_EDGE, t[-1] - PERIOD, PERIOD)
    series = {"icp": cycle_means(t, waves["i(vicp_meter)"], starts, PERIOD),
              "iamp": cycle_means(t, waves["i(viamp_meter)"], starts, PERIOD),
              "iline": cycle_means(t, waves["i(viline_meter)"], starts, PERIOD),
              "vpre": cycle_means(t, waves["v(vpre)"], starts, PERIOD)}
    finals, settle = settling(starts[starts > enabled], PERIOD,
                              {name: values[starts > enabled] for name, values in series.items()}, enabled)
    disabled = (starts + PERIOD < enabled) & (starts > FIRST_EDGE)
    figures = {"icp_ua": finals["icp"] * 1e6, "iamp_ua": finals["iamp"] * 1e6, "iline_ua": finals["iline"] * 1e6,
               "vpre_v": finals["vpre"],
               "settle_ns": settle * 1e9}
    leakage = {name: series[name][disabled].mean() * 1e9 for name in ("icp", "iamp", "iline")}
    return figures, state, leakage


def settled_state(header, netlist, folder):
    """Inner-net voltages of the enabled block after settling, as {"xbias.net": volts}; also in bias_state.txt."""
    return simulate(header, netlist, folder)[1]


def main():
    parser = argparse.ArgumentParser(description="Bias generator: output currents, vpre and settling after enable.")
    parser.add_argument("--folder", default="/tmp/runs/bias/bench", help="run folder when SIGNOFF_DIR is unset")
    parser.add_argument("--corner", help="corner of the limits file, in place of SIGNOFF_HEADER")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of SIGNOFF_TEMP")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder)
    temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    started = time.process_time()
    try:
        header = ngspice.header(args.corner, temp=temp)
        figures, _, leakage = simulate(header, ngspice.netlist(), folder)
    except (ngspice.SimulationError, MeasurementError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    cpu = time.process_time() - started + sum(os.times()[2:4])

    print(f"cpu time {cpu:.0f} s, schematic")
    print(f"with en low: icp {leakage['icp']:.2f} nA, iamp {leakage['iamp']:.2f} nA, iline {leakage['iline']:.2f} nA")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
