"""Missing-reference detector: timeout with the reference stopped high and low, and recovery."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jalousie import deck  # noqa: E402
from jalousie.measure import crossings, read_waveforms  # noqa: E402
from jalousie.ngspice import SimulationError, header, netlist, run, vdd  # noqa: E402

T_REF = 4e-9
FIRST_EDGE = 2e-9
EDGE = 20e-12
RUN_CYCLES = 6
STOPPED = 60e-9


def edges():
    """Rising and falling source edges: running, stopped high, running, stopped low, running."""
    rising, falling = [], []
    time = FIRST_EDGE
    for stop_level in (1, 0, None):
        for _ in range(RUN_CYCLES):
            rising.append(time)
            falling.append(time + T_REF / 2)
            time += T_REF
        if stop_level == 1:
            rising.append(time)
            time += STOPPED
            falling.append(time)
            time += T_REF / 2
        elif stop_level == 0:
            time += STOPPED
    return rising, falling, time


def testbench(cells, corner):
    level = vdd(corner)
    rising, falling, stop = edges()
    lines = ["* missing-reference detector", corner, cells, deck.DRIVER]
    lines += [f"vdd vdd 0 {level}", f"vdrv vdrv 0 {level}"]
    lines.append(f"vref ref_src 0 {deck.pwl_clock(sorted(rising + falling), level, EDGE)}")
    lines.append("xdrv ref_src ref vdrv 0 drive")
    lines.append("xdet ref ref_lost vdd 0 refdet")

    # next stage: a logic input
    lines.append("Nlost_n 0 ref_lost 0 0 nmos_rvt l=21n nfin=2")
    lines.append("Nlost_p vdd ref_lost vdd vdd pmos_rvt l=21n nfin=2")
    lines += [f"Cw_{name} {name} 0 {{cwire*cscale}}" for name in ("ref", "ref_lost")]
    lines.append(f""".control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5p {stop:.6e}
wrdata waves.txt v(ref) v(ref_lost)
let reached = time[length(time)-1]
print reached
.endc
.end""")
    return "\n".join(lines), stop, rising, falling


def measure(corner, folder, cells):
    level = vdd(corner)
    text, stop, rising, falling = testbench(cells, corner)
    run(text, folder, "refdet", stop=stop)
    waves = read_waveforms(Path(folder) / "waves.txt", ["v(ref)", "v(ref_lost)"])
    time, lost = waves["time"], waves["v(ref_lost)"]
    ref_rise = crossings(time, waves["v(ref)"], level / 2, "rise")
    ref_fall = crossings(time, waves["v(ref)"], level / 2, "fall")
    lost_rise = crossings(time, lost, level / 2, "rise")
    lost_fall = crossings(time, lost, level / 2, "fall")
    if len(ref_rise) != len(rising) or len(ref_fall) != len(falling):
        raise SimulationError("refdet: the reference edges at the detector are not those driven")

    # stopped high after rising edge RUN_CYCLES, low after rising edge 2 * RUN_CYCLES; either returning edge clears
    figures = {}
    last_high, last_low = ref_rise[RUN_CYCLES], ref_rise[2 * RUN_CYCLES]
    stops = [("high", last_high, ref_fall[ref_fall > last_high][0]),
             ("low", last_low, ref_rise[ref_rise > last_low][0])]
    for name, last, back in stops:
        raised = lost_rise[(lost_rise > last) & (lost_rise < back)]
        cleared = lost_fall[(lost_fall > back) & (lost_fall < back + T_REF)]
        if len(raised) != 1 or len(cleared) != 1:
            raise SimulationError(f"refdet: ref_lost did not rise once and clear within a period for ref stopped {name}")
        figures[f"timeout_{name}_ns"] = 1e9 * (raised[0] - last)
        figures[f"recovery_{name}_ns"] = 1e9 * (cleared[0] - back)

    # with the reference running, ref_lost stays low
    running = np.zeros_like(time, dtype=bool)
    for start, count in ((ref_rise[1], RUN_CYCLES - 1), (ref_rise[RUN_CYCLES + 2], RUN_CYCLES - 2),
                         (ref_rise[2 * RUN_CYCLES + 2], RUN_CYCLES - 2)):
        running |= (time > start) & (time < start + count * T_REF)
    figures["running_peak_mv"] = 1e3 * lost[running].max()
    figures["timeout_ns"] = max(figures["timeout_high_ns"], figures["timeout_low_ns"])
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", help="tt, ss or ff; the signoff header when left out")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float, help="supply in V, for the crossings outside the corners")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "/tmp/runs/pfd/refdet")
    args = parser.parse_args()
    corner = header(args.corner, temp=args.temp)
    if args.vdd is not None:
        corner = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={args.vdd}", corner)
    figures = measure(corner, Path(args.folder).resolve(), netlist())
    for name, value in figures.items():
        print(f"refdet.{name} = {value:.4g}")
    print(f"refdet.cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
