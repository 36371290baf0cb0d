"""Datasheet plots: tuning curves and the lock transient at tt, N = 18 (schematic), and the phase noise by
source at tt, N = 18 (model, estimated from .noise and sensitivities)."""

import json
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from jalousie import model, ngspice  # noqa: E402

import line  # noqa: E402
import loop  # noqa: E402

RUNS = ROOT / "build" / "runs"


def tuning_curves():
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
    axes.set_title("delay line, 16 bands, tt 0.70 V 25 C (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_tt.png")


def lock_transient():
    folder = RUNS / "loop-tt-18" / "closed"
    waves = loop.read(folder)
    edges = loop.edges_of(waves, ngspice.vdd(ngspice.header("tt")))
    errors = loop.errors_after_restart(edges)
    cycles = np.arange(len(errors))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.4), dpi=110)
    top.plot((waves["time"] - loop.RESTART) / loop.T_REF - 1, waves["v(vctrl)"] * 1e3, lw=1)
    top.set_ylabel("vctrl (mV)")
    bottom.plot(cycles, errors * 1e12, "o-", ms=3, lw=1)
    bottom.axhspan(-15, 15, color="0.9", zorder=0)
    bottom.axvline(loop.STEP_CYCLE, color="0.6", lw=0.8, ls="--")
    bottom.set_ylim(-35, 35)
    bottom.set_ylabel("error at the PFD (ps)")
    bottom.set_xlabel("compared reference cycle")
    top.set_title("30 ps start error and 30 ps step, N = 18, tt (schematic, loop bench)", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_tt_n18.png")


def phase_noise(measure=True):
    folder = RUNS / "model-tt"
    if measure:
        subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--corner", "tt", "--folder", str(folder)],
                       check=True)
    fitted = json.loads((folder / "jitter.json").read_text())
    sources = {key: fitted["sources"][key] for key in model.SOURCES}
    total, parts = model.jitter(fitted["gain"], 18, loop.F_REF, sources, kd=fitted["kd"], icp=fitted["icp"],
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
    axes.set_title(f"4.5 GHz, tt, estimate from .noise and sensitivities: {total * 1e12:.2f} ps rms", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "phase_noise_tt_n18.png")


if __name__ == "__main__":
    tuning_curves()
    lock_transient()
    phase_noise()
