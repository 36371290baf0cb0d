#!/usr/bin/env python3
"""Closed-loop check of the behavioural reference deck at N = 14, 16 and 18."""

import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jalousie.measure import crossings, cycles_per_reference, injected_errors, lock, read_waveforms  # noqa: E402
from jalousie.ngspice import run  # noqa: E402

RUNS = Path("/tmp/runs/behavioural")
DECK = ROOT / "benches" / "behavioural_loop.sp"
MODELS = ROOT / "spice" / "behavioural.spice"
VDD = 0.7
TREF = 4e-9
ICP = 40e-6
CINT = 6.8e-12
STOP = 229.5e-9
MULT = {14: 0, 16: 1, 18: 2}
BAND = {14: 15, 16: 8, 18: 3}
NAMES = ["ref", "line", "x", "sel", "fb", "up", "dn", "vctrl", "xsel.fben"]

OPEN_LOOP = """open-loop behavioural ring, band {band}
.param vdd={vdd} band={band}
.include {models}
vdd vdd 0 {{vdd}}
vss vss 0 0
vctrl vctrl 0 0.4
vsel sel 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.52n 0)
vselb selb 0 0
vref ref 0 0
vband0 band0 0 {{vdd*(band-2*floor(band/2))}}
vband1 band1 0 {{vdd*(floor(band/2)-2*floor(band/4))}}
vband2 band2 0 {{vdd*(floor(band/4)-2*floor(band/8))}}
vband3 band3 0 {{vdd*floor(band/8)}}
xline x line t1 t2 t3 vctrl band0 band1 band2 band3 vdd vss dline_b
xmux line ref sel selb x vdd vss injmux_b
.control
foreach level {levels}
  alter vctrl dc=$level
  tran 1p 12n 0 2p
  meas tran early when v(line)=0.35 rise=5
  meas tran late when v(line)=0.35 rise=35
  let period = (late - early)/30
  echo "vctrl $level period $&period"
end
.endc
.end
"""


def open_loop(n):
    """Free-running ring period against vctrl at the band used for n, fitted as a quadratic in log period."""
    levels = 0.400 + np.array([-4e-3, 0.0, 4e-3])
    deck = OPEN_LOOP.format(band=BAND[n], vdd=VDD, models=MODELS, levels=" ".join(f"{v:.4f}" for v in levels))
    log = run(deck, RUNS, f"open_n{n}")
    found = re.findall(r"(?m)^vctrl (\S+) period (\S+)", log)
    if len(found) != len(levels):
        raise RuntimeError(f"open_n{n}: {len(found)} periods in the log, expected {len(levels)}")
    voltages = np.array([float(v) for v, _ in found])
    periods = np.array([float(p) for _, p in found])
    fit = np.polyfit(voltages, np.log(periods), 2)

    target = fit.copy()
    target[-1] -= math.log(TREF / n)
    roots = [r.real for r in np.roots(target) if abs(r.imag) < 1e-12]
    vlock = min(roots, key=lambda r: abs(r - 0.4))
    slope = np.polyval(np.polyder(fit), vlock) * TREF / n
    return {"fit": fit, "vlock": vlock, "kd": slope, "gain": n * abs(slope) * ICP / CINT}


def free_period(curve, vctrl):
    return math.exp(np.polyval(curve["fit"], vctrl))


def loop_deck(case):
    n = case["n"]
    text = DECK.read_text()
    text = re.sub(r"(?m)^(jalousie-clock behavioural loop), N = \d+", rf"\1, N = {n}", text)
    text = re.sub(r"(?m)^\.param mult=.*$",
                  f".param mult={MULT[n]} band={BAND[n]} vlock={case['vlock']:.6f} offset={case['offset']:g}", text)
    text = re.sub(r"(?m)^\.include \S+", f".include {MODELS}", text)
    return text.replace("wrdata behavioural_loop.txt", f"wrdata {case['name']}.txt")


def deck_vlock():
    return float(re.search(r"(?m)^\.param mult=.*\bvlock=(\S+)", DECK.read_text())[1])


def simulate(case):
    log = run(loop_deck(case), RUNS, case["name"], stop=STOP)
    figures = {key: float(value) for key, value in
               re.findall(r"(?m)^(first_error_ps|capture_cycle|final_error_ps|cycles_per_reference) (\S+)", log)}
    return figures, read_waveforms(RUNS / f"{case['name']}.txt", NAMES)


def within(edges, start, stop):
    return edges[(edges >= start) & (edges < stop)]


def analyse(case, waves, curve):
    n = case["n"]
    t = waves["time"]
    half = VDD / 2

    def edges(name, kind):
        return crossings(t, waves[name], half, kind)

    ref = edges("ref", "rise")[2:]
    line_rise, line_fall = edges("line", "rise"), edges("line", "fall")
    x_fall = edges("x", "fall")
    sel_rise, sel_fall = edges("sel", "rise"), edges("sel", "fall")
    fben = np.concatenate([edges("xsel.fben", "rise"), edges("xsel.fben", "fall")])
    fb = edges("fb", "rise")
    pulses = np.concatenate([edges("up", "rise"), edges("dn", "rise")])

    errors = injected_errors(ref, line_rise, TREF / n)
    state = lock(errors, cycles_per_reference(ref, edges("x", "rise"), 0.0), n)
    result = {"errors": errors, "lock": state, "checks": [], "timing": ""}

    def check(name, passed, detail):
        result["checks"].append((f"N = {n} {name}", bool(passed), detail))

    if "R2" in case["checks"]:
        first = min(ref[0], fb[np.argmin(abs(fb - ref[0]))])
        early = pulses[pulses < first - 1e-12]
        check("R2", len(early) == 0, f"{len(early)} pump pulses before the first compared edge")

    if "R3" in case["checks"]:
        ordinary = x_fall[(x_fall > ref[0]) & (x_fall < ref[-1])]
        mux = np.median(ordinary - line_rise[np.searchsorted(line_rise, ordinary) - 1])
        wrong, opening, closing, skew = [], [], [], []
        for cycle, edge in enumerate(ref, start=1):
            start, stop = edge - TREF / 2, edge + TREF / 2
            opened, closed = within(sel_rise, start, stop), within(sel_fall, start, stop)
            if len(opened) != 1 or len(closed) != 1:
                wrong.append(f"cycle {cycle}: {len(opened)} sel pulses")
                continue
            injected = within(x_fall, opened[0], closed[0])
            if len(injected) != 1:
                wrong.append(f"cycle {cycle}: {len(injected)} injected edges")
                continue
            skew.append(injected[0] - edge - mux)
            if len(within(fb, start, stop)) != 1:
                wrong.append(f"cycle {cycle}: {len(within(fb, start, stop))} fb edges")
            opening.append(line_rise[np.argmin(abs(line_rise - edge))] - opened[0])
            closing.append(closed[0] - edge)

        transitions = np.sort(np.concatenate([line_rise, line_fall]))
        margin = min(abs(transitions - gate).min() for gate in fben[fben > ref[0] - TREF / 2])
        late = [gate for gate in fben[fben > ref[0] - TREF / 2]
                if np.interp(gate, t, waves["line"]) > half]

        worst = 0.0
        for begin, end in zip(x_fall[:-1], x_fall[1:]):
            if begin < ref[0] or end > ref[-1] or len(within(ref, begin, end + 10e-12)):
                continue
            worst = max(worst, abs(end - begin - free_period(curve, np.interp((begin + end) / 2, t, waves["vctrl"]))))

        skew = np.array(skew)
        passed = not wrong and not late and worst < 1e-12 and len(skew) and abs(skew).max() < 1e-12
        check("R3", passed, "; ".join(wrong[:3]) or
              f"one sel, injection and fb edge a cycle, fben {len(late)} switchings with line high, "
              f"injected edge {abs(skew).max() * 1e12:.2f} ps from a ring edge, other periods within {worst * 1e12:.2f} ps")
        ring = TREF / n
        result["timing"] = (f"sel opens {np.median(opening) * 1e12:.1f} ps before the replaced edge and closes "
                            f"{np.median(closing) * 1e12:.1f} ps after ref (T/4 {ring / 4 * 1e12:.1f} ps), "
                            f"fben switches at least {margin * 1e12:.1f} ps from a line edge")

    if "R4" in case["checks"]:
        capture = state["capture_cycle"]
        check("R4", capture is not None and capture + 1 <= 8,
              f"offset {case['offset'] * 1e3:+.1f} mV, step {case['step'] * 1e12:.0f} ps, "
              f"inside 15 ps from cycle {capture + 1 if capture is not None else 'never'}")
        check("lock", state["locked"], "steady over the last 8 cycles, N output cycles in every cycle after capture")

    if "polarity" in case["checks"]:
        before, after = np.interp([ref[0] - 200e-12, ref[0] + 200e-12], t, waves["vctrl"])
        check("polarity", after > before and abs(errors[1]) < abs(errors[0]),
              f"vctrl {(after - before) * 1e3:+.3f} mV, error {errors[0] * 1e12:.1f} then {errors[1] * 1e12:.1f} ps")
    return result


def main():
    began = time.time()
    RUNS.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        curves = dict(zip(MULT, pool.map(open_loop, MULT)))
        cases = [{"name": f"loop_n{n}", "n": n, "offset": 0.5e-3, "checks": ("R2", "R3", "R4")}
                 for n in sorted(MULT, reverse=True)]
        cases += [{"name": "polarity_n18", "n": 18, "offset": 0.0, "checks": ("polarity",)},
                  {"name": "slow_n18", "n": 18, "offset": -0.5e-3, "checks": ("R4",)}]
        for case in cases:
            case.update(vlock=curves[case["n"]]["vlock"], step=30e-12)
        outcomes = list(pool.map(simulate, cases))

    results = []
    stated = deck_vlock()
    results.append(("deck vlock", abs(stated - curves[18]["vlock"]) < 0.05e-3,
                    f"{stated * 1e3:.3f} mV in the deck, {curves[18]['vlock'] * 1e3:.3f} mV from the open loop"))
    for n, curve in sorted(curves.items()):
        print(f"N = {n}: band {BAND[n]}, vlock {curve['vlock'] * 1e3:.3f} mV, "
              f"K_D {curve['kd'] * 1e9:.2f} ps/mV, G {curve['gain']:.3f}")

    for case, (figures, waves) in zip(cases, outcomes):
        result = analyse(case, waves, curves[case["n"]])
        print(f"\n{case['name']}: {'locks' if result['lock']['locked'] else 'does not lock'}, "
              f"first error {figures['first_error_ps']:.1f} ps, inside 15 ps from cycle {figures['capture_cycle']:.0f}, "
              f"final error {figures['final_error_ps']:.2f} ps, "
              f"{figures['cycles_per_reference']:g} output cycles a reference cycle")
        errors = result["errors"] * 1e12
        for row in range(0, len(errors), 14):
            print("  " + " ".join(f"{e:6.1f}" for e in errors[row:row + 14]))
        if result["timing"]:
            print("  " + result["timing"])
        results += result["checks"]

    print()
    for name, passed, detail in results:
        print(f"{'pass' if passed else 'FAIL'} {name}: {detail}")
    failed = sum(not passed for _, passed, _ in results)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"\n{len(results) - failed} passed, {failed} failed "
          f"({used.ru_utime + used.ru_stime:.0f} s ngspice CPU, {time.time() - began:.0f} s wall)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
