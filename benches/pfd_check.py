"""Reference receiver, phase-frequency detector and lock-window detector on one bench."""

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
# the sweeps run at 1 ns a cycle to save time; the first cycles at 4 ns show that the flags hold
T_SWEEP = 1e-9
FIRST_EDGE = 2e-9
EDGE = 20e-12
FB_WIDTH = 125e-12
ENABLE_CYCLE = 2

NETS = ["ref_pad", "ref", "ref_pfd", "fb_pad", "line", "fb", "en", "up", "upb", "dn", "dnb", "early", "late", "ref_lost"]
PROBES = [f"v({name})" for name in NETS if name not in ("fb_pad", "line", "en", "ref_lost")]

LEADS = [0, 10, -10, 30, -30]
SMALL = [0.5, -0.5, 1, -1, 2, -2, 3, -3]
WINDOW = [round(8 + 0.5 * k, 1) for k in range(33)]

LOADS = """
.subckt line_stage a y vdd vss
Np1 m a vdd vdd pmos_rvt l=21n nfin=4
Nn1 m a vss vss nmos_rvt l=21n nfin=4
Np2 y m vdd vdd pmos_rvt l=21n nfin=12
Nn2 y m vss vss nmos_rvt l=21n nfin=12
Cw m vss {cwire*cscale}
.ends

.subckt line_input a vdd vss
Nn vss a vss vss nmos_lvt l=21n nfin=20
Np vdd a vdd vdd pmos_lvt l=21n nfin=16
.ends

.subckt fb_gate a y vdd vss
Np1 g a vdd vdd pmos_rvt l=21n nfin=2
Np2 g vdd vdd vdd pmos_rvt l=21n nfin=2
Nn1 g a s vss nmos_rvt l=21n nfin=2
Nn2 s vdd vss vss nmos_rvt l=21n nfin=2
Np3 y g vdd vdd pmos_rvt l=21n nfin=2
Nn3 y g vss vss nmos_rvt l=21n nfin=2
Cw1 g vss {cwire*cscale}
Cw2 s vss {cwire*cscale}
.ends

.subckt mux_input a vdd vss
Nn vss a vss vss nmos_lvt l=21n nfin=12
Np vdd a vdd vdd pmos_lvt l=21n nfin=12
.ends

.subckt bias_clock a vdd vss
Nn vss a vss vss nmos_rvt l=21n nfin=4
Np vdd a vdd vdd pmos_rvt l=21n nfin=3
.ends
"""


def junctions(text):
    """Junction areas on every kit transistor, as the schematic symbols add them."""
    lines = []
    for line in text.splitlines():
        fins = re.search(r"^N\S+ .*nfin=(\d+)$", line)
        if fins:
            line += f" asej={{{fins[1]} *1.46e-15}} adej={{{fins[1]} *1.46e-15}} psej={{{fins[1]} *1.62e-7}} pdej={{{fins[1]} *1.62e-7}}"
        lines.append(line)
    return "\n".join(lines)


def starts(periods):
    return FIRST_EDGE + np.concatenate([[0.0], np.cumsum(periods)])


def schedule(leads, periods, path):
    """Source edges for the reference and the feedback, one lead (ps, reference ahead) a cycle."""
    ref, fb = [], []
    for start, period, lead in zip(starts(periods), periods, leads):
        ref += [start, start + period / 2]
        edge = start + path + lead * 1e-12
        fb += [edge, edge + FB_WIDTH]
    return ref, fb


def testbench(cells, corner, leads, periods, path):
    level = vdd(corner)
    ref, fb = schedule(leads, periods, path)
    enable = FIRST_EDGE + (ENABLE_CYCLE - 0.5) * T_REF
    stop = starts(periods)[-1]
    lines = ["* reference receiver, pfd and lock window", corner, cells, deck.DRIVER, junctions(LOADS)]

    # supplies and sources
    lines += [f"vdd vdd 0 {level}", f"vdrv vdrv 0 {level}"]
    lines.append(f"vref ref_src 0 {deck.pwl_clock(ref, level, EDGE)}")
    lines.append(f"vfb fb_src 0 {deck.pwl_clock(fb, level, EDGE)}")
    lines.append("xdrv_ref ref_src ref_pad vdrv 0 drive")
    lines.append("xdrv_fb fb_src fb_pad vdrv 0 drive")
    lines.append("xline fb_pad line vdd 0 line_stage")
    lines.append(deck.stepped("en", enable, level))

    # blocks under test
    lines.append("xrefin ref_pad ref ref_pfd vdd 0 refin")
    lines.append("xgate line fb vdd 0 fb_gate")
    lines.append("xpfd ref_pfd fb en up upb dn dnb vdd 0 pfd")
    lines.append("xwin up dn early late vdd 0 lockwin")

    # next stages: mux, bias clock and refdet on ref, mux and counter on line, pump switches, logic inputs
    lines.append("xmux_load ref vdd 0 mux_input")
    lines.append("xline_load line vdd 0 line_input")
    lines.append("xbias_load ref vdd 0 bias_clock")
    lines.append("xdet ref ref_lost vdd 0 refdet")
    lines += [f"Nsw_{name} vdd {name} vdd vdd pmos_lvt l=21n nfin=16" for name in ("up", "upb")]
    lines += [f"Nsw_{name} 0 {name} 0 0 nmos_slvt l=21n nfin=6" for name in ("dn", "dnb")]
    lines.append("Nearly_load 0 early 0 0 nmos_rvt l=21n nfin=2")
    lines.append("Nlate_load 0 late 0 0 nmos_rvt l=21n nfin=2")
    lines += [f"Cw_{name} {name} 0 {{cwire*cscale}}" for name in NETS]

    saved = " ".join(PROBES)
    lines.append(f""".control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p {stop:.6e}
wrdata waves.txt {saved}
let reached = time[length(time)-1]
print reached
.endc
.end""")
    return "\n".join(lines), stop


def first(edges, start, stop):
    inside = edges[(edges >= start) & (edges < stop)]
    return inside[0] if len(inside) else np.nan


def cycles(waves, level, periods):
    """One row a cycle: lead at the pfd inputs, up and dn edges, skews and the flags read on the falling ref edge."""
    time = waves["time"]
    half = level / 2
    edge = {(name, direction): crossings(time, waves[f"v({name})"], half, "rise" if direction > 0 else "fall")
            for name in ("ref_pad", "ref", "ref_pfd", "fb", "up", "upb", "dn", "dnb")
            for direction in (1, -1)}
    rows = []
    for start, period in zip(starts(periods), periods):
        start, stop = start - period / 4, start + 3 * period / 4
        row = {name: first(edge[key], start, stop) for key, name in [
            (("ref_pad", 1), "pad_rise"), (("ref_pad", -1), "pad_fall"), (("ref", 1), "ref_rise"),
            (("ref", -1), "ref_fall"), (("ref_pfd", 1), "pfd_rise"), (("ref_pfd", -1), "pfd_fall"),
            (("fb", 1), "fb_rise"), (("up", 1), "up_rise"), (("up", -1), "up_fall"), (("upb", -1), "upb_fall"),
            (("upb", 1), "upb_rise"), (("dn", 1), "dn_rise"), (("dn", -1), "dn_fall"), (("dnb", -1), "dnb_fall"),
            (("dnb", 1), "dnb_rise")]}
        row["lead"] = row["fb_rise"] - row["pfd_rise"]
        read = row["ref_fall"]
        row["early"] = np.interp(read, time, waves["v(early)"]) > half
        row["late"] = np.interp(read, time, waves["v(late)"]) > half
        window = (time >= start) & (time < stop)
        row["up_peak"] = waves["v(up)"][window].max()
        row["dn_peak"] = waves["v(dn)"][window].max()
        rows.append(row)
    return rows


def threshold(rows, flag, sign):
    """Midpoint between the largest lead that leaves the flag low and the smallest that raises it."""
    side = [(sign * row["lead"], row[flag]) for row in rows if sign * row["lead"] > 0]
    low = [lead for lead, raised in side if not raised]
    high = [lead for lead, raised in side if raised]
    if not low or not high or max(low) > min(high):
        raise SimulationError(f"{flag}: no clean threshold in the sweep")
    return (max(low) + min(high)) / 2


def sweep():
    """Leads and periods of the main run: disabled cycles, set leads, small leads, then the window sweep."""
    leads = [0] * ENABLE_CYCLE + LEADS + SMALL + WINDOW + [-lead for lead in WINDOW]
    periods = [T_REF] * (ENABLE_CYCLE + len(LEADS)) + [T_SWEEP] * (len(leads) - ENABLE_CYCLE - len(LEADS))
    return leads, periods


def summarise(rows):
    idle, rows = rows[:ENABLE_CYCLE], rows[ENABLE_CYCLE:]
    figures = {}

    # enable held low
    figures["disabled_peak_mv"] = 1e3 * max(max(row["up_peak"], row["dn_peak"]) for row in idle)

    # reference receiver
    lock = rows[0]
    figures["refin_ref_rise_ps"] = 1e12 * (lock["ref_rise"] - lock["pad_rise"])
    figures["refin_ref_fall_ps"] = 1e12 * (lock["ref_fall"] - lock["pad_fall"])
    figures["refin_pfd_rise_ps"] = 1e12 * (lock["pfd_rise"] - lock["pad_rise"])
    figures["refin_pfd_fall_ps"] = 1e12 * (lock["pfd_fall"] - lock["pad_fall"])

    # overlap, widths and skews
    figures["overlap_ps"] = 1e12 * (min(lock["up_fall"], lock["dn_fall"]) - max(lock["up_rise"], lock["dn_rise"]))
    figures["lock_peak_mv"] = 1e3 * min(lock["up_peak"], lock["dn_peak"])
    for row in rows[:len(LEADS)]:
        tag = f"{round(1e12 * row['lead']):+d}".replace("+", "p").replace("-", "m")
        figures[f"lead_{tag}_ps"] = 1e12 * row["lead"]
        figures[f"up_width_{tag}_ps"] = 1e12 * (row["up_fall"] - row["up_rise"])
        figures[f"dn_width_{tag}_ps"] = 1e12 * (row["dn_fall"] - row["dn_rise"])
    skews = []
    for row in rows[:len(LEADS)]:
        skews += [row["up_rise"] - row["upb_fall"], row["up_fall"] - row["upb_rise"],
                  row["dn_rise"] - row["dnb_fall"], row["dn_fall"] - row["dnb_rise"]]
    figures["skew_max_ps"] = 1e12 * max(abs(value) for value in skews)

    # dead zone: the width difference, less its value at zero lead, against the lead
    def difference(row):
        return (row["up_fall"] - row["up_rise"]) - (row["dn_fall"] - row["dn_rise"])

    offset = difference(lock)
    gains = [(abs(row["lead"]), (difference(row) - offset) / row["lead"])
             for row in rows[len(LEADS):len(LEADS) + len(SMALL)]]
    failing = [lead for lead, gain in gains if gain < 0.5]
    figures["width_offset_ps"] = 1e12 * offset
    figures["dead_zone_ps"] = 1e12 * max(failing) if failing else 0.0
    figures["small_gain_min"] = min(gain for _, gain in gains)
    figures["small_gain_max"] = max(gain for _, gain in gains)
    figures["smallest_lead_ps"] = 1e12 * min(lead for lead, _ in gains)

    # lock window; at 4 ns a cycle the flags must be right at 0 and +-30 ps
    for row in rows[:len(LEADS)]:
        lead = 1e12 * row["lead"]
        if abs(lead) < 1 or abs(lead) > 25:
            if row["early"] != (lead > 25) or row["late"] != (lead < -25):
                raise SimulationError(f"lock window: wrong flags at a lead of {lead:.1f} ps")
    window = rows[len(LEADS) + len(SMALL):]
    figures["early_threshold_ps"] = 1e12 * threshold(window, "early", +1)
    figures["late_threshold_ps"] = -1e12 * threshold(window, "late", -1)
    figures["wrong_flags"] = sum(1 for row in rows if (row["early"] and row["lead"] < 0) or (row["late"] and row["lead"] > 0))
    return figures


def measure(corner, folder, cells):
    level = vdd(corner)

    # path difference of the two inputs, from one cycle at zero lead
    periods = [T_REF] * (ENABLE_CYCLE + 1)
    text, stop = testbench(cells, corner, [0] * len(periods), periods, 0.0)
    run(text, folder, "calibrate", stop=stop)
    rows = cycles(read_waveforms(Path(folder) / "waves.txt", PROBES), level, periods)
    path = -rows[-1]["lead"]

    leads, periods = sweep()
    text, stop = testbench(cells, corner, leads, periods, path)
    run(text, folder, "sweep", stop=stop)
    return summarise(cycles(read_waveforms(Path(folder) / "waves.txt", PROBES), level, periods))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", help="tt, ss or ff; the signoff header when left out")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float, help="supply in V, for the crossings outside the corners")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "/tmp/runs/pfd/check")
    args = parser.parse_args()
    corner = header(args.corner, temp=args.temp)
    if args.vdd is not None:
        corner = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={args.vdd}", corner)
    figures = measure(corner, Path(args.folder).resolve(), netlist())
    for name, value in figures.items():
        print(f"pfd.{name} = {value:.4g}")
    print(f"pfd.cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
