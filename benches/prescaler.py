#!/usr/bin/env python3
"""Prescaler bench: divide ratio from 3.3 to 6.4 GHz, and duty, delay and current at 4.5 GHz behind outbuf."""

import argparse
import os
import random
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jalousie import netlist as netlists
from jalousie import ngspice
from jalousie.measure import MeasurementError, average_power, crossings, read_waveforms

RATIO_GHZ = (3.3, 3.8, 4.3, 4.8)
FAST_GHZ = 6.4
DUTY_GHZ = 4.5
SETTLE = 2
COUNTED = 10
PROBES = ["v(x)", "v(clk_out)", "v(far)", "v(mon_clk)", "i(vbuf)", "i(vpre)"]

# maximum time step. The ratio runs only count edges: they take the kit's 50 steps a cycle, up to
# 4 ps (the delay line's ring aborted at 5.1 ps). The duty run keeps 1 ps for its timing figures.
RATIO_CYCLE_STEPS = 50
RATIO_STEP = 4e-12
DUTY_STEP = 1e-12

# prescaler nets whose power-up value is drawn for each run
STATE_NETS = ["clkb", "div2", "div4", "div8", "monb"] + [
    f"{net}{stage}" for stage in (1, 2, 3) for net in ("pa", "a", "b", "nb", "nq")]


def kit_inverter(name, a, z, supply, nfin_n, nfin_p):
    return "\n".join(
        f"N{kind}{name} {z} {a} {rail} {rail} {kind}mos_lvt l=21n nfin={nfin} "
        f"asej={{{nfin}*1.46e-15}} adej={{{nfin}*1.46e-15}} psej={{{nfin}*1.62e-7}} pdej={{{nfin}*1.62e-7}}"
        for kind, nfin, rail in (("n", nfin_n, "vss"), ("p", nfin_p, supply)))


def check_state_nets(cells):
    """ngspice drops an .ic on a net that does not exist, so a renamed net must stop the bench."""
    body = cells.split(".subckt prescaler ", 1)[-1].split(".ends", 1)[0].split()
    missing = [net for net in STATE_NETS if net not in body]
    if ".subckt prescaler " not in cells or missing:
        raise ngspice.SimulationError(f"prescaler netlist lacks the nets {' '.join(missing) or 'all'}")


def power_up_state(seed):
    draw = random.Random(seed)
    levels = ("0", "{vdd}", "{vdd/2}")
    return ".ic " + " ".join(f"v(xpre.{net})={draw.choice(levels)}" for net in STATE_NETS)


def deck(header, cells, ghz, cycles, seed, data, step=DUTY_STEP):
    period = 1e-9 / ghz
    edge = 15e-12
    return f"""prescaler behind outbuf at {ghz} GHz
{header}
{cells}

Vdrv vdrv 0 {{vdd}}
Vbuf vbuf 0 {{vdd}}
Vpre vpre 0 {{vdd}}
Vload vload 0 {{vdd}}
Vss vss 0 0

* clock source and two-inverter driver standing in for the mux
* the driver's p/n ratios hold x itself within 0.25 % of 50 % duty at every corner
Vsrc src 0 pulse(0 {{vdd}} 0 {edge:g} {edge:g} {period / 2 - edge:.6g} {period:.6g})
{kit_inverter("d1", "src", "mid", "vdrv", 2, 3)}
{kit_inverter("d2", "mid", "x", "vdrv", 4, 6)}
Cwmid mid vss {{cwire*cscale}}
Cwx x vss {{cwire*cscale}}

Xbuf x clk_out vbuf vss outbuf
Cwclk clk_out vss {{cwire*cscale}}

* clock spine pi model
Cnear clk_out vss {{100f*cscale}}
Rspine clk_out far {{100*rscale}}
Cfar far vss {{100f*cscale}}

Xpre clk_out mon_clk vpre vss prescaler
Cwmon mon_clk vss {{cwire*cscale}}

* clock pin of the monitor counter
{kit_inverter("load", "mon_clk", "sink", "vload", 2, 2)}
Cwsink sink vss {{cwire*cscale}}

{power_up_state(seed)}

.options method=trap
.tran 1p {cycles * period:.6g} 0 {step:g}
.control
run
let reached = time[length(time)-1]
print reached
set wr_singlescale
set wr_vecnames
wrdata {data} {" ".join(PROBES)}
.endc
.end
"""


def ratio_step(ghz):
    return min(1e-9 / ghz / RATIO_CYCLE_STEPS, RATIO_STEP)


def simulate(folder, header, cells, ghz, cycles, seed, step=DUTY_STEP):
    name = f"prescaler_{ghz:g}ghz".replace(".", "p")
    data = f"{name}.txt"
    text = deck(header, cells, ghz, cycles, seed, data, step)
    ngspice.run(text, folder, name, stop=cycles * 1e-9 / ghz)
    return read_waveforms(Path(folder) / data, PROBES)


def divide_ratios(waves, vdd, ghz):
    """Input edges in every output period after start-up.

    The stretches before the first and after the last output edge are added where they hold more input
    edges than eight and than any whole output period, so a prescaler that stalls fails the upper row.
    """
    time = waves["time"]
    start = SETTLE * 8e-9 / ghz
    inputs = crossings(time, waves["v(clk_out)"], vdd / 2, "rise")
    outputs = crossings(time, waves["v(mon_clk)"], vdd / 2, "rise")
    inputs = inputs[inputs > start]
    outputs = outputs[outputs > start]
    if len(inputs) < 8 * COUNTED:
        raise MeasurementError(f"{ghz} GHz: {len(inputs)} input edges after start-up, expected {8 * COUNTED} or more")
    if len(outputs) < 2:
        return np.array([len(inputs)])

    index = np.searchsorted(inputs, outputs)
    whole = np.diff(index)
    ends = np.array([index[0], len(inputs) - index[-1]])
    return np.concatenate((whole, ends[ends > max(8, whole.max(initial=0))]))


def far_end(waves, vdd, ghz):
    time = waves["time"]
    start = SETTLE * 8e-9 / ghz

    def late(edges):
        return edges[edges > start]

    rise = late(crossings(time, waves["v(far)"], vdd / 2, "rise"))
    fall = late(crossings(time, waves["v(far)"], vdd / 2, "fall"))
    if len(rise) < 4 or len(fall) < 4:
        raise MeasurementError(f"{ghz} GHz: the far end of the spine does not toggle")
    fall = fall[fall > rise[0]]
    cycles = min(len(rise) - 1, len(fall))
    high = fall[:cycles] - rise[:cycles]
    duty = 100 * high.mean() / np.diff(rise[:cycles + 1]).mean()

    def after(source, target):
        return np.array([target[target > edge][0] - edge for edge in source if np.any(target > edge)])

    x_rise = late(crossings(time, waves["v(x)"], vdd / 2, "rise"))
    x_fall = late(crossings(time, waves["v(x)"], vdd / 2, "fall"))
    delay = (after(x_rise, rise).mean() + after(x_fall, fall).mean()) / 2
    near_rise = crossings(time, waves["v(clk_out)"], vdd / 2, "rise")
    near_fall = crossings(time, waves["v(clk_out)"], vdd / 2, "fall")
    near = (after(x_rise, near_rise).mean() + after(x_fall, near_fall).mean()) / 2

    low_rise = late(crossings(time, waves["v(far)"], 0.2 * vdd, "rise"))
    high_rise = crossings(time, waves["v(far)"], 0.8 * vdd, "rise")
    high_fall = late(crossings(time, waves["v(far)"], 0.8 * vdd, "fall"))
    low_fall = crossings(time, waves["v(far)"], 0.2 * vdd, "fall")
    return duty, near, delay, after(low_rise, high_rise).mean(), after(high_fall, low_fall).mean()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", help="corner of the limits file, in place of SIGNOFF_HEADER")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of SIGNOFF_TEMP")
    parser.add_argument("--folder", default="/tmp/runs/prescaler", help="run folder when SIGNOFF_DIR is unset")
    args = parser.parse_args()

    corner = args.corner
    if os.environ.get("SIGNOFF_HEADER") and corner is None:
        header = ngspice.header(temp=args.temp)
    else:
        temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
        header = ngspice.header(corner or os.environ.get("SIGNOFF_CORNER", "tt"), temp=temp)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    cells = netlists.merge_parallel(ngspice.netlist())
    check_state_nets(cells)
    vdd = ngspice.vdd(header)
    cycles = 8 * (SETTLE + COUNTED + 1)

    # each run starts the prescaler from its own drawn state
    ratios = {}
    for seed, ghz in enumerate(RATIO_GHZ + (FAST_GHZ,), start=1):
        waves = simulate(folder, header, cells, ghz, cycles, seed, ratio_step(ghz))
        ratios[ghz] = divide_ratios(waves, vdd, ghz)
    counted = np.concatenate([ratios[ghz] for ghz in RATIO_GHZ])

    waves = simulate(folder, header, cells, DUTY_GHZ, 8 * (SETTLE + 2), 0, DUTY_STEP)
    duty, near, delay, rise, fall = far_end(waves, vdd, DUTY_GHZ)
    start, stop = SETTLE * 8e-9 / DUTY_GHZ, waves["time"][-1]
    current = {block: average_power(waves["time"], waves[f"i({source})"], vdd, start, stop) / vdd
               for block, source in (("outbuf", "vbuf"), ("prescaler", "vpre"))}
    cpu = time.process_time() - started + sum(os.times()[2:4])

    print(f"ratio_min = {counted.min():g}")
    print(f"ratio_max = {counted.max():g}")
    print(f"ratio_min_fast = {ratios[FAST_GHZ].min():g}")
    print(f"ratio_max_fast = {ratios[FAST_GHZ].max():g}")
    print(f"duty_pct = {duty:.3f}")
    print(f"at {DUTY_GHZ} GHz: x to clk_out {near * 1e12:.1f} ps, x to far end {delay * 1e12:.1f} ps, "
          f"far end 20 to 80 % rise {rise * 1e12:.1f} ps and fall {fall * 1e12:.1f} ps")
    print(f"supply current at {DUTY_GHZ} GHz: outbuf {current['outbuf'] * 1e3:.3f} mA, "
          f"prescaler {current['prescaler'] * 1e3:.4f} mA")
    print(f"cpu time {cpu:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        sys.exit(f"prescaler: {error}")
