#!/usr/bin/env python3

import argparse
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jalousie import ngspice, plant  # noqa: E402
from jalousie.deck import DRIVER, pwl_clock, reference_edges, stepped  # noqa: E402
from jalousie.measure import MeasurementError, crossings, read_waveforms  # noqa: E402
from jalousie.netlist import SIGMA, with_instance_mismatch  # noqa: E402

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
LOADS = {"icp": "nmos_rvt l=42n nfin=2", "iamp": "nmos_lvt l=42n nfin=8", "iline": "nmos_slvt l=168n nfin=8"}
OUTPUTS = {"icp": "i(vicp_meter)", "iamp": "i(viamp_meter)", "iline": "i(viline_meter)"}

# the output follows T·cscale from 5 uA at 25 C; an output that stays under a tenth of that after
# enable has not started
DESIGN_CURRENT = 5e-6
START_SHARE = 0.1

# mismatch runs: a 40 ps step keeps every figure within 0.02 % of a 2 ps run at tt, 25 C, at a
# twentieth of its CPU
SEED_STEPS = ("40p", "20p", "10p")
FIGURES = ("icp_ua", "iline_ua", "iamp_ua", "vpre_v", "start_ns", "settle_ns")

# loop gain from the measured plant at the corner
F_REF = 1 / PERIOD
MULTS = (14, 16, 18)
G_TARGET = 0.234
G_RANGE = (0.182, 0.30)
CODES = range(16)
PLANTS = ROOT / "tests" / "cases"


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


def mismatched(block, seed, sigma=SIGMA):
    """The bias subcircuit with a threshold offset on every transistor instance for a die.

    Each instance draws from its own seed, made from the die's seed and its name, so that splitting a
    device leaves the other instances' offsets on every die as they were.
    """
    return with_instance_mismatch(block, seed, sigma)


def deck(header, netlist, cycles=CYCLES, step=STEP, seed=None):
    supply = ngspice.vdd(header)
    block = subcircuit(netlist, "bias")
    nets = internal_nets(block)
    if seed is not None:
        block = mismatched(block, seed)
    title = "* bias generator, enabled at 10 ns with the reference running" + ("" if seed is None else f", seed {seed}")
    lines = [title, header.strip(), DRIVER, block, "",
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


def design_current(header):
    """The bias output that the design sets at the header's temperature and cscale."""
    temperature = re.search(r"(?m)^\.temp (\S+)", header)
    cscale = re.search(r"(?m)^\.param cscale=(\S+)", header)
    if not temperature or not cscale:
        raise ngspice.SimulationError("the header sets no .temp or no cscale")
    return DESIGN_CURRENT * (float(temperature[1]) + 273.15) / 298.15 * float(cscale[1])


def start_up(time, current, enabled, floor):
    """Time from enable until the current first rises through half its final value.

    A current whose final value stays under floor, or that never rises through that level after
    enable, has not started.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    after = time >= enabled
    if np.count_nonzero(after) < 2 or not np.all(np.isfinite(current[after])):
        raise MeasurementError("no finite samples after enable")
    final = current[after][-1]
    if not final >= floor:
        raise MeasurementError(f"no start: {final * 1e6:.3g} uA at the end, under {floor * 1e6:.3g} uA")
    rises = crossings(time[after], current[after], final / 2, "rise")
    if not len(rises):
        raise MeasurementError(f"no start: never rises through {final / 2 * 1e6:.3g} uA after enable")
    return float(rises[0] - enabled)


def simulate(header, netlist, folder, cycles=CYCLES, step=STEP, seed=None):
    """Run the bench in folder: figures, final inner-net voltages {"xbias.net": volts}, nA drawn with en low.

    With seed, every transistor instance of the bias block has its own threshold offset.
    """
    folder = Path(folder)
    log = ngspice.run(deck(header, netlist, cycles, step, seed), folder, "bias", stop=cycles * PERIOD)
    state = {name: float(value) for name, value in re.findall(r"(?m)^state (\S+) (\S+)\s*$", log)}
    expected = len(internal_nets(subcircuit(netlist, "bias")))
    if len(state) != expected:
        raise MeasurementError(f"{len(state)} of {expected} inner nets in the log")
    (folder / STATE_FILE).write_text("".join(f"{name} {value:.6g}\n" for name, value in state.items()))

    waves = read_waveforms(folder / "bias.txt", ["v(en)", "i(vicp_meter)", "i(viamp_meter)", "i(viline_meter)", "v(vpre)"])
    t = waves["time"]
    supply = ngspice.vdd(header)
    enabled = t[np.argmax(waves["v(en)"] > supply / 2)]
    floor = START_SHARE * design_current(header)
    start = max(start_up(t, waves[probe], enabled, floor) for probe in OUTPUTS.values())
    starts = np.arange(FIRST_EDGE, t[-1] - PERIOD, PERIOD)
    series = {"icp": cycle_means(t, waves["i(vicp_meter)"], starts, PERIOD),
              "iamp": cycle_means(t, waves["i(viamp_meter)"], starts, PERIOD),
              "iline": cycle_means(t, waves["i(viline_meter)"], starts, PERIOD),
              "vpre": cycle_means(t, waves["v(vpre)"], starts, PERIOD)}
    finals, settle = settling(starts[starts > enabled], PERIOD,
                              {name: values[starts > enabled] for name, values in series.items()}, enabled)
    disabled = (starts + PERIOD < enabled) & (starts > FIRST_EDGE)
    figures = {"icp_ua": finals["icp"] * 1e6, "iamp_ua": finals["iamp"] * 1e6, "iline_ua": finals["iline"] * 1e6,
               "vpre_v": finals["vpre"], "start_ns": start * 1e9, "settle_ns": settle * 1e9}
    leakage = {name: series[name][disabled].mean() * 1e9 for name in ("icp", "iamp", "iline")}
    return figures, state, leakage


def settled_state(header, netlist, folder):
    """Inner-net voltages of the enabled block after settling, as {"xbias.net": volts}; also in bias_state.txt."""
    return simulate(header, netlist, folder)[1]


def cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def die(header, netlist, folder, seed, steps=SEED_STEPS):
    """Figures of one die (seed None for the block without offsets) and the run's CPU seconds.

    A run that stalls with a timestep too small is repeated at the next smaller step.
    """
    started = cpu()
    for step in steps:
        try:
            figures, _, _ = simulate(header, netlist, folder, step=step, seed=seed)
            return figures, cpu() - started
        except ngspice.SimulationError as error:
            if "Timestep too small" not in str(error) or step == steps[-1]:
                raise
            print(f"seed {seed}: timestep too small with a {step} step, run again")


def statistics(values):
    """Mean, sample sigma, least and most of a list of figures."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"statistics need two or more finite values, got {values.tolist()}")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "least": float(values.min()), "most": float(values.max())}


def extremes(figures, key="icp_ua"):
    """Seeds of the least and the most value of key, from {seed: figures}."""
    values = {seed: row[key] for seed, row in figures.items()}
    if not values or not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError(f"no finite {key} to choose from")
    return min(values, key=values.get), max(values, key=values.get)


def load_plant(corner, path=None):
    if corner is None and path is None:
        raise plant.ParameterError("a plant needs --corner or --plant")
    path = Path(path) if path else PLANTS / f"plant_{corner}.json"
    return plant.Parameters.load(path), path


def trim(gain):
    """The code nearest G_TARGET for a G at code 1, its G, whether that lies inside G_RANGE, and the
    span of the rest of G (K_D, as a factor) over which some code still holds G inside it.

    Adjacent codes are at most 4/3 apart, less than the range's ratio, so the nearest code is inside
    the range wherever any code is.
    """
    code = plant.nearest_code(gain, G_TARGET)
    trimmed = [gain * plant.trim_scale(each) for each in CODES]
    return {"code": code, "gain": trimmed[code], "held": G_RANGE[0] <= trimmed[code] <= G_RANGE[1],
            "reach": (G_RANGE[0] / max(trimmed), G_RANGE[1] / min(trimmed))}


def plant_gains(parameters, scale):
    """G at code 1 over N and the bands in use at the plant's lock points, its Icp scaled by scale."""
    import model as model_bench

    if not (np.isfinite(scale) and scale > 0):
        raise MeasurementError(f"pump current scale {scale} is not positive")
    rows = []
    for n in MULTS:
        target = n * F_REF
        for band in model_bench.bands_in_use(parameters, parameters.vpre, n):
            vctrl = model_bench.lock_point(parameters, band, target)
            if vctrl is None:
                raise MeasurementError(f"band {band} does not reach {target / 1e9:.2f} GHz in the plant's table")
            rows.append({"n": n, "band": band, "vctrl": vctrl, "untrimmed": parameters.gain(n, band, vctrl) * scale})
    return rows


class BandsAtLevel:
    """Band frequencies at one vctrl, in the form that the model bench's band choice reads."""

    def __init__(self, frequencies):
        self.frequency = [frequencies[band] for band in sorted(frequencies)]

    def ring_frequency(self, band, vctrl):
        return self.frequency[band]


def lock_estimate(parameters, band, frequency, vpre, target):
    """vctrl where the band meets the target, from its frequency at vpre and the plant's slope there."""
    slope = -parameters.kd(band, vpre) * frequency ** 2
    if not slope > 0:
        raise MeasurementError(f"band {band}: frequency does not rise with vctrl in the plant")
    return vpre + (target - frequency) / slope


def measured_gains(header, netlist, folder, parameters, figures, plant_current):
    """G at code 1 of the block without offsets, with the delay line's bands and slopes at this point.

    The bands in use come from every band's frequency at vpre here, and each lock point and slope from
    the model bench's refine(). Icp is the plant's, scaled by this point's icp over plant_current, the
    bias output at the plant's own corner and temperature.
    """
    import line
    import model as model_bench
    from jalousie import model
    from jalousie.netlist import merge_parallel

    cells = merge_parallel(netlist)
    level = line.Bias(figures["vpre_v"], figures["iline_ua"] * 1e-6)
    found = line.band_frequencies(header, cells, folder, [level.vpre], line.BANDS, level, "bands",
                                  cycle_steps=line.CYCLE_STEPS)
    bands = BandsAtLevel({band: found[(band, level.vpre)] for band in line.BANDS})
    icp = parameters.icp * figures["icp_ua"] * 1e-6 / plant_current
    rows = []
    for n in MULTS:
        target = n * F_REF
        for band in model_bench.bands_in_use(bands, level.vpre, n):
            estimate = lock_estimate(parameters, band, bands.frequency[band], level.vpre, target)
            vctrl, slope = model_bench.refine(header, cells, folder, band, estimate, target, f"slope_{n}_{band}", level)
            rows.append({"n": n, "band": band, "vctrl": vctrl, "untrimmed": model.gain(n, slope, icp, parameters.c_int)})
    return rows


def trim_table(title, dies, rows_of):
    """Print G and the trim for each die, rows_of(die's icp scale) giving its rows; True where every row holds."""
    held = True
    print(title)
    print(f"{'die':12} {'icp (uA)':>8} {'N':>3} {'band':>4} {'vctrl':>7} {'G code 1':>8} {'code':>4} {'G':>6} "
          f"{'held':>4} {'K_D factor':>11}")
    for name, current, scale in dies:
        for row in rows_of(scale):
            row |= trim(row["untrimmed"])
            held &= row["held"]
            print(f"{name:12} {current:8.4f} {row['n']:3d} {row['band']:4d} {row['vctrl']:7.4f} "
                  f"{row['untrimmed']:8.4f} {row['code']:4d} {row['gain']:6.4f} {'yes' if row['held'] else 'no':>4} "
                  f"{row['reach'][0]:5.2f}-{row['reach'][1]:.2f}")
    return held


def mismatch(header, netlist, folder, seeds, parameters, plant_path, plant_header=None):
    """Every seed and the block without offsets at one point; False where a die failed.

    With plant_header, the corner at the plant's own temperature, G is also taken with the delay
    line's bands and slopes measured at this point.
    """
    nominal, spent = die(header, netlist, folder / "nominal", None)
    print(f"no offsets: {row_text(nominal)}, cpu {spent:.1f} s")

    figures, failed = {}, []
    for seed in seeds:
        try:
            figures[seed], spent = die(header, netlist, folder / f"seed{seed}", seed)
        except (ngspice.SimulationError, MeasurementError) as error:
            print(f"seed {seed:2d}: FAILED, {error}")
            failed.append(seed)
            continue
        print(f"seed {seed:2d}: {row_text(figures[seed])}, cpu {spent:.1f} s")
    if failed:
        print(f"{len(failed)} of {len(seeds)} seeds failed: {', '.join(map(str, failed))}")
    if len(figures) < 2:
        return False

    summary = {key: statistics([row[key] for row in figures.values()]) for key in FIGURES}
    print(f"over {len(figures)} seeds, {SIGMA * 1e3:g} mV on every transistor instance of the bias block (schematic):")
    print(f"{'figure':10} {'mean':>9} {'sigma':>9} {'least':>9} {'most':>9}")
    for key, row in summary.items():
        print(f"{key:10} " + " ".join(f"{row[part]:9.4f}" for part in ("mean", "sigma", "least", "most")))
    icp = summary["icp_ua"]
    print(f"icp_sigma_pct = {100 * icp['sigma'] / icp['mean']:.2f}")
    for key in FIGURES:
        print(f"{key}_least = {summary[key]['least']:.4f}")
        print(f"{key}_most = {summary[key]['most']:.4f}")

    # the pump's Icp follows each die's icp over that of the block without offsets
    dies = [(f"{name} {seed}", figures[seed]["icp_ua"], figures[seed]["icp_ua"] / nominal["icp_ua"])
            for name, seed in zip(("least icp", "most icp"), extremes(figures))]
    held = trim_table(f"G from {plant_path.name} (model), Icp scaled by each die's icp over {nominal['icp_ua']:.4f} uA:",
                      dies, lambda scale: plant_gains(parameters, scale))
    print(f"g_held_plant = {int(held)}")

    if plant_header is not None:
        started = cpu()
        at_plant, _ = die(plant_header, netlist, folder / "plant_point", None)
        rows = measured_gains(header, netlist, folder / "slopes", parameters, nominal, at_plant["icp_ua"] * 1e-6)
        print(f"icp {at_plant['icp_ua']:.4f} uA at the plant's own temperature, bands and slopes at this point "
              f"(schematic), cpu {cpu() - started:.1f} s")
        held = trim_table("G with the delay line's bands and slopes at this point, Icp scaled the same way:", dies,
                          lambda scale: [row | {"untrimmed": row["untrimmed"] * scale} for row in rows])
        print(f"g_held_measured = {int(held)}")
    return not failed


def row_text(figures):
    return (f"icp {figures['icp_ua']:.4f} uA, iline {figures['iline_ua']:.4f} uA, iamp {figures['iamp_ua']:.4f} uA, "
            f"vpre {figures['vpre_v']:.4f} V, started {figures['start_ns']:.2f} ns, settled {figures['settle_ns']:.2f} ns "
            "after enable")


def main():
    parser = argparse.ArgumentParser(description="Bias generator: output currents, vpre and settling after enable.")
    parser.add_argument("--folder", default="/tmp/runs/bias/bench", help="run folder when SIGNOFF_DIR is unset")
    parser.add_argument("--corner", help="corner of the limits file, in place of SIGNOFF_HEADER")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of SIGNOFF_TEMP")
    parser.add_argument("--seeds", type=int, help="mismatch seeds 1 to SEEDS, with G and the pump code from the plant")
    parser.add_argument("--plant", help="plant parameters for G, in place of tests/cases/plant_CORNER.json")
    parser.add_argument("--slopes", action="store_true",
                        help="with --seeds, G also from the delay line's bands and slopes at this temperature; the "
                             "plant must come from the corner at its own temperature")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder)
    temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    started = time.process_time() + cpu()
    try:
        header = ngspice.header(args.corner, temp=temp)
        if args.seeds is not None:
            if args.seeds < 2:
                raise MeasurementError("--seeds needs two or more seeds")
            if args.slopes and (args.corner is None or args.plant):
                raise MeasurementError("--slopes needs --corner and the corner's own plant")
            parameters, plant_path = load_plant(args.corner, args.plant)
            temperature = re.search(r"(?m)^\.temp (\S+)", header)[1]
            print(f"bias at {args.corner or 'the signoff corner'}, {temperature} C, seeds 1 to {args.seeds}")
            plant_header = ngspice.header(args.corner) if args.slopes else None
            passed = mismatch(header, ngspice.netlist(), folder, range(1, args.seeds + 1), parameters, plant_path,
                              plant_header)
            print(f"cpu_s = {time.process_time() + cpu() - started:.1f}")
            return 0 if passed else 1
        figures, _, leakage = simulate(header, ngspice.netlist(), folder)
    except (ngspice.SimulationError, MeasurementError, plant.ParameterError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    cpu_seconds = time.process_time() + cpu() - started

    print(f"cpu time {cpu_seconds:.0f} s, schematic")
    print(f"with en low: icp {leakage['icp']:.2f} nA, iamp {leakage['iamp']:.2f} nA, iline {leakage['iline']:.2f} nA")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
