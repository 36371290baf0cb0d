"""Datasheet plots: tuning curves and the lock transient at tt, N = 18 (schematic), the phase noise by
source at tt, N = 18 (model, estimated from .noise and sensitivities), the jitter transfer at N = 18 at
each corner (model), and the flow's picture of the routed logic."""

import argparse
import functools
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from jalousie import model, ngspice  # noqa: E402

import line  # noqa: E402
import loop  # noqa: E402

RUNS = ROOT / "build" / "runs"
DOC = ROOT / "doc"
LOOP_RUN = RUNS / "plots-loop-tt-18"
ROUTED_LOGIC = ROOT / "build" / "flow" / "reports" / "asap7" / "mdll_ctrl" / "base" / "final_routing.webp.png"
CORNERS = ("tt", "ss", "ff")
MULT = 18


def corner_label(name):
    entry = ngspice.corner(name)
    return f"{name} {entry['vdd']:.3f} V {entry['temp']} C"


def tuning_curves(options):
    header, cells = ngspice.header("tt"), ngspice.netlist()
    bias, _ = line.bias_point(header, cells, RUNS / "plots-line" / "bias")
    controls = np.round(np.linspace(bias.vpre - 0.04, bias.vpre + 0.04, 5), 4)
    table = line.band_frequencies(header, cells, RUNS / "plots-line", list(controls), list(range(16)), bias,
                                  cycle_steps=line.CYCLE_STEPS)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band in range(16):
        axes.plot(controls, [table[band, control] / 1e9 for control in controls], color=plt.cm.viridis(band / 15), lw=1)
    axes.axhspan(3.4, 4.6, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"delay line, 16 bands, {corner_label('tt')} (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "tuning_tt.png")


def lock_transient(options):
    # made by benches/loop.py --corner tt --mult 18 --folder build/runs/plots-loop-tt-18
    waves = loop.read(LOOP_RUN / "closed")
    edges = loop.edges_of(waves, ngspice.vdd(ngspice.header("tt")))
    errors = loop.errors_after_restart(edges)
    cycles = np.arange(len(errors))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.4), dpi=110)
    top.plot((waves["time"] - loop.RESTART) / loop.T_REF - 1, waves["v(vctrl)"] * 1e3, lw=1)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(cycles, errors * 1e12, "o-", ms=3, lw=1)
    bottom.axhspan(-15, 15, color="0.9", zorder=0)
    for cycle in (loop.STEP_CYCLE, loop.SMALL_STEP_CYCLE):
        bottom.axvline(cycle, color="0.6", lw=0.8, ls="--")
    bottom.set_ylim(-35, 35)
    bottom.set_ylabel("error at the PFD (ps)")
    bottom.set_xlabel("compared reference cycle")
    top.set_title(f"{abs(loop.START_ERROR) * 1e12:.0f} ps start error, {loop.PHASE_STEP * 1e12:.0f} and "
                  f"{loop.SMALL_STEP * 1e12:.0f} ps steps, N = {MULT}, tt (schematic, loop bench)", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "lock_tt_n18.png")


@functools.cache
def model_run(corner, measure):
    """Folder of the model bench's run at the corner and its printed output, run anew when measure is set."""
    folder = RUNS / f"plots-model-{corner}"
    log = folder / "bench.log"
    if measure:
        folder.mkdir(parents=True, exist_ok=True)
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--corner", corner,
                               "--folder", str(folder)], capture_output=True, text=True, cwd=ROOT)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SystemExit(f"model bench failed at {corner}; see {log}")
    if not log.exists():
        raise SystemExit(f"no model bench run at {corner} in {folder}; run without --reuse")
    return folder, log.read_text()


def fitted_gain(corner, measure):
    """G at N = 18 from the model bench's table, on the first band in use, the one its jitter estimate takes."""
    _, text = model_run(corner, measure)
    rows = [words for words in (row.split() for row in text.splitlines())
            if len(words) == 10 and words[0] == str(MULT) and re.fullmatch(r"\d+", words[1])]
    if not rows:
        raise SystemExit(f"the model bench at {corner} printed no G at N = {MULT}")
    return float(rows[0][7])


def edge_bandwidth(G, top):
    """Where edge_transfer first falls to -3 dB, or None below top."""
    frequency = np.geomspace(1e3, top, 4001)
    below = np.flatnonzero(np.abs(model.edge_transfer(G, MULT, frequency, loop.F_REF)) ** 2 < 0.5)
    if not len(below):
        return None
    return brentq(lambda f: abs(model.edge_transfer(G, MULT, f, loop.F_REF)) ** 2 - 0.5,
                  frequency[below[0] - 1], frequency[below[0]])


def jitter_transfer(options):
    with open(ngspice.LIMITS, "rb") as handle:
        limit = next(spec["max"] for spec in tomllib.load(handle)["spec"] if spec["name"] == "peaking")
    frequency = np.geomspace(100e3, loop.F_REF / 2, 1501)
    figure, axes = plt.subplots(figsize=(5, 4.6), dpi=110)
    axes.axhline(limit, color="tab:red", lw=0.8, ls="--", label=f"peaking limit, {limit:g} dB")
    axes.axhline(-3, color="0.6", lw=0.8, ls=":", label="-3 dB")
    for corner, color in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        G = fitted_gain(corner, not options.reuse)
        level = 20 * np.log10(np.abs(model.edge_transfer(G, MULT, frequency, loop.F_REF)))
        peak, top = model.peaking_db(G, MULT, loop.F_REF), frequency[np.argmax(level)]
        loop_bandwidth, own = model.bandwidth(G, loop.F_REF), edge_bandwidth(G, frequency[-1])
        reach = f"above {frequency[-1] / 1e6:.0f} MHz" if own is None else f"at {own / 1e6:.1f} MHz"
        print(f"{corner}: G {G:.3f}, peak {peak:+.2f} dB at {top / 1e6:.1f} MHz, closed loop -3 dB at "
              f"{loop_bandwidth / 1e6:.2f} MHz, edges -3 dB {reach}")
        axes.semilogx(frequency, level, color=color, lw=1.2,
                      label=f"{corner}, G {G:.3f}: peak {peak:+.2f} dB at {top / 1e6:.1f} MHz (triangle), -3 dB of the "
                            f"closed loop\nat {loop_bandwidth / 1e6:.1f} MHz (dot), of the output edges {reach}")
        axes.plot(top, peak, "^", color=color, ms=5)
        axes.plot(loop_bandwidth, 20 * np.log10(abs(model.edge_transfer(G, MULT, loop_bandwidth, loop.F_REF))), "o",
                  color=color, ms=4)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-3.5, 1.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("reference to output (dB)")
    axes.legend(fontsize=6, frameon=False, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    axes.set_title(f"jitter transfer on all output edges, N = {MULT}, G fitted at each corner (model)", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "jitter_transfer_n18.png", bbox_inches="tight")


def phase_noise(options):
    folder, _ = model_run("tt", not options.reuse)
    fitted = json.loads((folder / "jitter.json").read_text())
    sources = {key: fitted["sources"][key] for key in model.SOURCES}
    total, parts = model.jitter(fitted["gain"], MULT, loop.F_REF, sources, kd=fitted["kd"], icp=fitted["icp"],
                                c_int=fitted["c_int"])
    figure, axes = plt.subplots(figsize=(5, 4.2), dpi=110)
    edges = np.geomspace(1e4, 125e6, 61)
    for name, part in parts.items():
        # mean power in log-spaced bins, because the Welch estimate scatters by several dB
        power = 10 ** (part["dbc_hz"] / 10)
        index = np.digitize(part["frequency"], edges)
        centres, levels = [], []
        for bin_index in range(1, len(edges)):
            inside = index == bin_index
            if inside.any():
                centres.append(np.sqrt(edges[bin_index - 1] * edges[bin_index]))
                levels.append(10 * np.log10(power[inside].mean()))
        axes.semilogx(centres, levels, lw=1.2, label=f"{name.replace('_', ' ')} {part['rms'] * 1e12:.2f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.legend(fontsize=7, frameon=False, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=3)
    low, high = model.JITTER_BAND
    axes.set_title(f"{MULT * loop.F_REF / 1e9:.1f} GHz, tt, N = {MULT}: {total * 1e12:.2f} ps rms from {low / 1e3:.0f} kHz "
                   f"to {high / 1e6:.0f} MHz\n(model, estimate from .noise and sensitivities)", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "phase_noise_tt_n18.png", bbox_inches="tight")


def routed_logic(options):
    source = Path(options.routing)
    if not source.exists():
        raise SystemExit(f"no picture of the routed logic at {source}; run the flow first")
    image = plt.imread(source)[..., :3]

    # shrink
    figure = plt.figure(figsize=(6, 6), dpi=100)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.imshow(image, interpolation="antialiased")
    axes.set_axis_off()
    figure.canvas.draw()
    small = np.asarray(figure.canvas.buffer_rgba())[..., :3] / 255
    plt.close(figure)

    # The flow's picture went through lossy WebP and has some 300 000 colours, so the copy keeps six
    # levels a channel, which brings it from 700 kB to about 200 kB.
    steps = 5
    small = np.round(small * steps) / steps
    figure = plt.figure(figsize=(6, 6), dpi=100)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.imshow(small, interpolation="nearest")
    axes.set_axis_off()
    figure.savefig(DOC / "routed_logic.png")
    plt.close(figure)


PLOTS = {plot.__name__: plot for plot in (tuning_curves, lock_transient, phase_noise, jitter_transfer, routed_logic)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="plot", help=f"any of {', '.join(PLOTS)}; all when none is named")
    parser.add_argument("--reuse", action="store_true", help="draw from the model bench's runs in build/runs/plots-model-*")
    parser.add_argument("--routing", default=str(ROUTED_LOGIC), help="the flow's picture of the routed logic")
    options = parser.parse_args()
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    for name in options.plots or PLOTS:
        PLOTS[name](options)


if __name__ == "__main__":
    main()
