"""Model bench: the blocks at one corner, the phase-domain model fitted from them, and its figures.

With --loop it goes on to the whole transistor loop at the corner (benches/loop.py) and compares its
response to a reference phase step with the model's.
"""

import argparse
import functools
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
if __name__ == "__main__":
    sys.path = [entry for entry in sys.path if Path(entry or ".").resolve() != HERE]
sys.path.insert(0, str(HERE.parent))
sys.path.append(str(HERE))

from jalousie import measure, model, ngspice, plant  # noqa: E402
from jalousie import netlist as netlists  # noqa: E402

import line  # noqa: E402
import pump  # noqa: E402

F_REF = 250e6
MULTS = (14, 16, 18)
GRID = (-0.02, -0.01, 0.0, 0.01, 0.02)
KD_SPREAD = 0.002
TOP = HERE.parent / "spice" / "mdll.spice"


def parameter(text, name):
    found = re.search(rf"(?m)^\.param {name}=(\S+)", text)
    if not found:
        raise ngspice.SimulationError(f"no .param {name}")
    return found[1]


def c_int(header):
    """C_int of the top level, scaled by the corner's cscale."""
    value = parameter(TOP.read_text(), "cint")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    farads = float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
    return farads * float(parameter(header, "cscale"))


@functools.lru_cache(maxsize=None)
def pump_current(header, folder, bias_current, trim=pump.TRIM):
    """Icp, the mean of up and down current, and the idle current into vctrl, each as a function of vctrl."""
    idle, _, _, held, _ = pump.currents(header, folder, f"{bias_current:.4g}", trim)
    points = np.array(pump.POINTS)
    icp = 0.5 * (np.array(held["up"]) - np.array(held["dn"]))
    if not np.all(icp > 0):
        raise ngspice.SimulationError(f"pump currents not positive: {icp}")
    return (lambda v: float(np.interp(v, points, icp))), (lambda v: float(np.interp(v, points, idle)))


# fb less ref of the model's pulsed runs, fewer than the pump bench's own case for time
PULSE_OFFSETS = (-5e-12, 5e-12, 0.0)


@functools.lru_cache(maxsize=None)
def pulsed_current(header, folder, bias_current, level, code):
    """dQ/dw of the pump driven by the PFD at level and code, and its ratio to the DC current there."""
    row = pump.pulsed_gain(header, folder, f"{bias_current:.4g}", level, code, offsets=PULSE_OFFSETS)
    print(f"pump from the PFD at {level:.4f} V, code {code}: dQ/dw {row['slope'] * 1e6:.2f} uA against "
          f"{row['current'] * 1e6:.2f} uA DC ({row['ratio']:.3f}), overlap {row['overlap'] * 1e12:.1f} ps")
    return row["slope"], row["ratio"]


def bands_in_use(table, vpre, n):
    """Bands that the search can end on: the nearest at vpre, and a neighbour within one count of 4N."""
    target = n * F_REF
    distance = {band: abs(math.log(table.ring_frequency(band, vpre) / target)) for band in range(len(table.frequency))}
    best = min(distance, key=distance.get)
    tolerance = math.log(1 + 1 / (4 * n))
    return sorted(band for band in distance if distance[band] <= distance[best] + tolerance)


def lock_point(table, band, target):
    """vctrl where the band's free-running frequency meets the target, on the table's straight
    segments; None outside the table. refine() corrects it on the delay line itself."""
    low, high = table.vctrl[0], table.vctrl[-1]
    f_low, f_high = table.ring_frequency(band, low), table.ring_frequency(band, high)
    if not min(f_low, f_high) <= target <= max(f_low, f_high):
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (table.ring_frequency(band, middle) - target) * (f_low - target) > 0:
            low, f_low = middle, table.ring_frequency(band, middle)
        else:
            high = middle
    return 0.5 * (low + high)


def refine(header, cells, folder, band, estimate, target, name, bias):
    """Lock point and d(ring period)/d(vctrl) in s/V from free-running points 2 mV either side,
    moved again, at most twice, where the secant's lock point lands over 0.5 mV from the centre."""
    centre = estimate
    for attempt in range(3):
        points = (centre - KD_SPREAD, centre + KD_SPREAD)
        frequency = line.band_frequencies(header, cells, folder, points, [band], bias, f"{name}_{attempt}",
                                          first_stop=line.STOP_PERIODS * 1.2 / target)
        (v0, f0), (v1, f1) = [(v, frequency[(band, v)]) for v in points]
        level = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
        slope = (1 / f1 - 1 / f0) / (v1 - v0)
        if abs(level - centre) <= 0.5e-3:
            break
        centre = level
    return level, slope


def measure_blocks(header, cells, folder):
    """Bias, pump and delay line at the corner, as plant parameters."""
    bias, figures = line.bias_point(header, cells, folder / "bias")
    vpre = bias.vpre
    current, idle = pump_current(header, folder / "pump", figures["icp_ua"] * 1e-6)

    # the loop's Icp is the charge per picosecond of PFD pulse, taken at vpre on code 1 and carried
    # over vctrl by the DC current's shape; the acquisition runs on the DC current
    pulsed, ratio = pulsed_current(header, folder / "pulsed", figures["icp_ua"] * 1e-6, vpre, plant.TRIM_MEASURED)

    def icp(level):
        return current(level) * ratio

    # the table spans the acquisition's reach around vpre; refine() finds each lock point on the line itself
    grid = [round(vpre + offset, 4) for offset in GRID]
    frequencies = line.band_frequencies(header, cells, folder / "line", grid, line.BANDS, bias, "table",
                                        cycle_steps=line.CYCLE_STEPS)
    table = [[frequencies[(band, vctrl)] for vctrl in grid] for band in line.BANDS]
    parameters = plant.Parameters(vctrl=grid, frequency=table, icp=current(vpre), c_int=c_int(header), vpre=vpre,
                                  leakage=idle(vpre), f_ref=F_REF, icp_pulsed=pulsed)
    return parameters, icp, idle, figures, bias


def loop_gains(header, cells, folder, parameters, icp, bias):
    """G at the lock point of every band in use at every N, with the slope measured there, on the pump
    code that the controller picks after a cold start with that band forced."""
    rows = []
    for n in MULTS:
        for band in bands_in_use(parameters, parameters.vpre, n):
            estimate = lock_point(parameters, band, n * F_REF)
            if estimate is None:
                rows.append({"n": n, "band": band, "vctrl": None})
                continue
            vctrl, slope = refine(header, cells, folder / "slope", band, estimate, n * F_REF, f"slope_{n}_{band}", bias)
            _, code = cold_start(parameters, folder, n, band)
            if code is None:
                raise ngspice.SimulationError(f"the cold start with band {band} forced at N = {n} picked no pump code")
            pumped = icp(vctrl) * plant.trim_scale(code)
            gain = model.gain(n, slope, pumped, parameters.c_int)
            rows.append({"n": n, "band": band, "vctrl": vctrl, "kd": slope, "code": code, "icp": pumped,
                         "untrimmed": model.gain(n, slope, icp(vctrl), parameters.c_int), "gain": gain,
                         "bandwidth": model.bandwidth(gain, F_REF), "peaking": model.peaking_db(gain, n, F_REF)})
    return rows


def cold_start(parameters, folder, n, band=None):
    """Lock time in seconds of the controller's cold start around the plant, from the logic bench, or
    None where the cold start ran to its end without lock, and the pump code that it picked."""
    path = folder / "plant.json"
    parameters.dump(path)
    name = f"cold_start_{n}" + ("" if band is None else f"_band{band}")
    command = [sys.executable, str(HERE / "logic.py"), "--cold-start", str(path), "--mult", str(n)]
    if band is not None:
        command += ["--band", str(band)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=HERE.parent)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"(?m)^lock_us\s*=\s*(\S+)\s*$", done.stdout)
    unlocked = re.findall(rf"(?m)^no lock at N = {n}$", done.stdout)
    codes = re.findall(r"(?m)^icp_trim\s*=\s*(\d+)\s*$", done.stdout)
    if done.returncode != 0 or len(found) + len(unlocked) != 1 or len(codes) > 1:
        raise ngspice.SimulationError(f"cold start at N = {n} did not run to its end; see {folder / f'{name}.log'}")
    return (float(found[0]) * 1e-6 if found else None), (int(codes[0]) if codes else None)


def random_jitter(header, cells, folder, parameters, gains, bias):
    """Random jitter estimate at N = 18 and its searched band, from .noise and sensitivities."""
    import noise

    row = next(row for row in gains if row["n"] == 18 and row["vctrl"] is not None)
    sources = noise.estimate(header, cells, folder / "noise", row["band"], row["vctrl"], bias)
    total, parts = model.jitter(row["gain"], 18, F_REF, {key: sources[key] for key in model.SOURCES},
                                kd=row["kd"], icp=row["icp"], c_int=parameters.c_int)
    return total, parts, sources


def choose_trim(header, cells, folder, bias_figures, n, level, slope):
    """The pump code nearest G = 0.234 at the loop's own start, from the pump's DC current at code 1 and
    the search's slope, as the controller's calibration measures the gain with the DC acquisition
    current; it picks within about one code of it on the plant."""
    current, _ = pump_current(header, folder / "pump", bias_figures["icp_ua"] * 1e-6)
    gain = model.gain(n, slope, current(level), c_int(header))
    code = plant.nearest_code(gain)
    print(f"pump code {code} from G {gain:.3f} at code 1 (DC Icp {current(level) * 1e6:.2f} uA)")
    return code


def compare(header, cells, folder, bias_figures, n, level, slope, trim, errors):
    """The model's G at the loop's own lock point, and its gap to the loop's phase-step response."""
    import loop

    pumped, _ = pulsed_current(header, folder / "pulsed", bias_figures["icp_ua"] * 1e-6, round(level, 4), trim)
    gain = model.gain(n, slope, pumped, c_int(header))
    agreements = {name: measure.step_agreement(segment, cycle, gain) for name, (segment, cycle) in loop.step_segments(errors).items()}
    print(f"model at the lock point: Icp {pumped * 1e6:.2f} uA at code {trim}, N*K_D {n * -slope * 1e9:.2f} ps/mV, "
          f"G {gain:.3f}")
    print("agreement with the model: " + ", ".join(f"{value:.1f} % on the {name} step" for name, value in agreements.items()))
    return {"model_gain": gain, "agreement_pct": max(agreements.values())}


def cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the limits file, in place of SIGNOFF_HEADER")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--loop", action="store_true", help="go on to the transistor loop and the comparison")
    parser.add_argument("--mult", type=int, default=int(os.environ.get("SIGNOFF_MULT", 18)))
    parser.add_argument("--parameters", type=Path, help="write the plant's parameters measured at the corner here and stop")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's, with --parameters")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's, with --parameters")
    options = parser.parse_args()
    if options.loop:
        import loop
        return loop.main(["--mult", str(options.mult)] + (["--corner", options.corner] if options.corner else [])
                         + (["--folder", options.folder] if options.folder else []), compare=compare,
                         choose_trim=choose_trim)

    corner = options.corner or os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(options.folder or ngspice.ROOT / "build" / "runs" / f"model-{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    if (options.temp is not None or options.vdd is not None) and not (options.parameters and options.corner):
        parser.error("--temp and --vdd move a plant's corner, so they need --corner and --parameters")
    header = ngspice.header(options.corner, temp=options.temp, vdd=options.vdd)
    cells = netlists.merge_parallel(ngspice.netlist())
    started = time.process_time()
    spent = {}

    # blocks
    mark = cpu()
    parameters, icp, idle, bias_figures, bias = measure_blocks(header, cells, folder)
    spent["blocks"], mark = cpu() - mark, cpu()
    if options.parameters:
        command = ["benches/model.py", "--corner", corner, "--parameters", str(options.parameters)]
        command += [f"--{name} {value:g}" for name, value in (("temp", options.temp), ("vdd", options.vdd)) if value is not None]
        parameters.dump(options.parameters, generator=f"written by {' '.join(command)} (schematic)")
        print(f"plant parameters at {corner} written to {options.parameters}")
        return 0
    gains = loop_gains(header, cells, folder, parameters, icp, bias)
    spent["slopes"], mark = cpu() - mark, cpu()

    print(f"corner {corner}: vpre {parameters.vpre:.4f} V, bias {bias_figures['icp_ua']:.3f} uA, "
          f"Icp at vpre {parameters.icp * 1e6:.2f} uA DC and {parameters.icp_pulsed * 1e6:.2f} uA from PFD pulses, idle current {parameters.leakage * 1e9:+.3f} nA, "
          f"C_int {parameters.c_int * 1e12:.2f} pF (schematic)")
    print("  N  band  lock vctrl (V)  N*K_D (ps/mV)  code  Icp (uA)  G untrimmed      G   bandwidth (MHz)  peaking (dB)")
    for row in gains:
        if row["vctrl"] is None:
            print(f" {row['n']:2d}  {row['band']:4d}  outside {parameters.vctrl[0]:.2f} to {parameters.vctrl[-1]:.2f} V")
            continue
        print(f" {row['n']:2d}  {row['band']:4d}  {row['vctrl']:14.4f}  {row['n'] * -row['kd'] * 1e9:13.2f}"
              f"  {row['code']:4d}  {row['icp'] * 1e6:8.2f}  {row['untrimmed']:11.3f}  {row['gain']:.3f}"
              f"  {row['bandwidth'] / 1e6:15.2f}  {row['peaking']:12.2f}")
    usable = [row for row in gains if row["vctrl"] is not None]
    missing = sorted({row["n"] for row in gains} - {row["n"] for row in usable})
    if missing:
        raise ngspice.SimulationError(f"no band meets the target inside the vctrl grid at N = {missing}")

    # lock from preset codes, the controller around the plant
    lock_times = {n: cold_start(parameters, folder, n)[0] for n in MULTS}
    spent["cold_start"], mark = cpu() - mark, cpu()
    print("lock from preset codes (us): " + ", ".join(
        f"N = {n} " + ("no lock" if value is None else f"{value * 1e6:.2f}") for n, value in lock_times.items()))

    figures = {
        "bw_min_mhz": min(row["bandwidth"] for row in usable) / 1e6,
        "bw_max_mhz": max(row["bandwidth"] for row in usable) / 1e6,
        "peaking_db": max(row["peaking"] for row in usable),
        "g_min": min(row["gain"] for row in usable),
        "g_max": max(row["gain"] for row in usable),
        "g_untrimmed_min": min(row["untrimmed"] for row in usable),
        "g_untrimmed_max": max(row["untrimmed"] for row in usable),
    }

    # a corner where a cold start never locks prints no lock time, so its row reads as missed
    if all(value is not None for value in lock_times.values()):
        figures["lock_us"] = max(lock_times.values()) * 1e6
    else:
        print("lock_us: none, a cold start ended without lock")

    # random jitter, bound at tt only
    if corner == "tt":
        total, parts, sources = random_jitter(header, cells, folder, parameters, gains, bias)
        spent["noise"] = cpu() - mark
        print("random jitter by source, 10 kHz to 125 MHz, N = 18 (estimate from .noise and sensitivities, "
              "default BSIM-CMG noise parameters):")
        for name, part in parts.items():
            print(f"  {name:15s} {part['rms'] * 1e12:.3f} ps rms")
        figures["jitter_ps"] = total * 1e12
        row = next(row for row in gains if row["n"] == 18 and row["vctrl"] is not None)
        (folder / "jitter.json").write_text(json.dumps(
            {"sources": {key: float(value) for key, value in sources.items()}, "total": total, "gain": row["gain"], "kd": row["kd"], "icp": row["icp"],
             "c_int": parameters.c_int}, indent=1))
    else:
        print(f"jitter: not estimated at {corner}; the row binds at tt only")

    figures |= {f"cpu_{stage}_s": value for stage, value in spent.items()}
    figures["cpu_s"] = time.process_time() - started + cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
