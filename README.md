# jalousie-clock

jalousie-clock is a multiplying delay-locked loop (MDLL) on the ASAP7 predictive FinFET PDK. It makes
the forwarded clock of a die-to-die link from a 250 MHz reference, multiplying it by 14, 16 or 18 to
3.5, 4.0 or 4.5 GHz, and carries a frequency monitor. A ring of five inverting stages (four
current-starved delay stages and the injection mux) runs at N times the reference, and once every N
ring cycles the mux replaces the ring's own edge with the clean reference edge. A replica-biased
charge pump trims the ring delay until the ring's own edge meets the reference edge, so the injected
edge carries no static error without any trim. The loop is type 1, and its only filter is the
integrating capacitor on the control node. The control node drives the delay line through a
differential pair against a preset level of 4/7 of the supply, so the lock point stays at that level
at every corner and the capacitor bank's sixteen bands carry the spread of the ring. The controller
measures the loop's gain during the acquisition and sets a 4-bit code of the pump current, so the
loop bandwidth stays near 10 MHz at every corner.

```
            +--------+ up/dn +------------+  vctrl  +--------------------------------------+
 ref ->refin| pfd    |------>| cp + opamp |----+--->| dline: 4 starved stages + cap bank   |
        |   +--------+       +------------+    |    +--------------------------------------+
        |      ^ fb              ^ icp        C_int    |taps  |line                  ^ x
        |      |                 |                     v      v                      |
        |   selcnt (TSPC /N) <---+----------------  injmux (inverting NAND) --------+
        |      | sel, fben                                  |
        +------+------------------------------------------->+--> outbuf --> link clock load
  bias (SC beta multiplier, tail feed, vpre divider)  refdet  lockwin (early/late)  prescaler /8 --> logic
```

The design is described in the reference manual under `doc/`, which starts with `doc/design.rst`.
The review of the plan and the test or run that covers each fault are in `doc/design_review.rst`.

## Results

Every figure below comes from the rehearsal of CI on commit efbba32 (`.ci/run` from a clean clone
with an empty HOME, `signoff run signoff/mdll.toml` whole), which ended `SIGNOFF OPEN`. The column
"from" says whether a figure comes from the schematic (transistor benches; no layout exists), from the
phase-domain model fitted to the schematic blocks at the same corner, or from the logic simulated in
Icarus. The loop figures are at N = 18 unless a row says otherwise. The column at 2x wire load comes
from `make wire2` (`signoff run ... -D wire=2 --only spec`, every wire load doubled, the stand-in for
layout) on commit 6e8d39e, whose circuits are those of 3fc4ada, before the delay line and the mux were built
from units; the duty and static-error rows at 2x come from the benches run with `JALOUSIE_WIRE=2` on 6e9de49,
before the PFD's longer reset overlap. No figure at 2x was run again on the circuits of efbba32.
Rows that miss, and rows without a figure,
are listed with their reasons in `signoff/pending`.

| row | limit | figure at 1x wire load (worst corner) | from (bench) | status | figure at 2x wire load |
|---|---|---|---|---|---|
| lowest frequency over all bands, ±20 mV about `vpre` | at most 3.4 GHz | 2.94 GHz (ff, 125 °C) | schematic (`line`) | met | 2.92 GHz (ff, 125 °C), met |
| highest frequency over all bands, ±20 mV about `vpre` | at least 4.6 GHz | 5.89 GHz (ss, 125 °C) | schematic (`line`) | met | 5.54 GHz (ss, 125 °C), met |
| least overlap of adjacent bands | at least 3 % | 6.77 % (ss, 125 °C) | schematic (`line`) | met | 6.61 % (ss, 125 °C), met |
| duty cycle, worst of 20 dies, low | at least 47 % | 47.88 % (ff, -40 °C); 48.41 (tt, -40 °C), 48.07 (ss, 125 °C) | schematic (`duty`) | met | 48.08 % (ss, 125 °C), met; no figure at ff, -40 °C (not settled within 0.25 %) |
| duty cycle, worst of 20 dies, high | at most 53 % | 51.96 % (ff, -40 °C); 51.54 (tt, -40 °C), 51.28 (ss, -40 °C) | schematic (`duty`) | met | 51.53 % (tt, -40 °C), met; no figure at ff, -40 °C |
| prescaler divide ratio, 3.3 to 4.8 GHz | 7.99 to 8.01 | 8 at every corner and temperature end | schematic (`prescaler`) | met | 8 at every corner and temperature end, met |
| static error of a 3-sigma die, 20 dies | at most 5 ps | 63.55 ps (ff, -40 °C); 12.45 to 34.63 elsewhere, no figure at ss, 125 °C | schematic (`offset`) | missed | 16.79 ps (tt, -40 °C), missed; no figure at ff, -40 °C (a die without a zero) or ss, 125 °C |
| bandwidth, least over N and bands in use | at least 8 MHz | 9.45 MHz (ss); 9.97 (tt), 11.20 (ff) | model (`model`) | met | 2.69 MHz (ss), missed |
| bandwidth, most over N and bands in use | at most 20 MHz | 12.28 MHz (ff) | model (`model`) | met | 11.09 MHz (ff), met |
| peaking of the jitter transfer on all edges | at most 1 dB | 0.86 dB (ff); 0.80 (tt), 0.74 (ss) | model (`model`) | met | 0.80 dB (ff), met |
| lock from preset codes, longest N | at most 4 µs | 3.80 µs (ss); 3.76 (tt), 3.64 (ff) | model with the logic in Icarus (`model`) | met | 3.82 µs (ss); no figure at ff, where a cold start ended without lock |
| random jitter, 10 kHz to 125 MHz | at most 3.5 ps rms | 1.90 ps rms (tt), an estimate from `.noise` and sensitivities | model (`model`) | met (stretch 2.8 ps met) | 1.90 ps rms (tt), met |
| lock at typical, N = 14, 16 and 18 | locked | locked at each | schematic (`loop`) | met | no figure: the pump bench's operating point failed at tt |
| lock at every corner | locked | locked at tt, ss and ff | schematic (`loop`) | met | locked at ff; no figure at tt and ss (same failure) |
| static error of the injected edge | ±5 ps | +3.27 ps (ff); +1.17 (tt), +1.24 (ss) | schematic (`loop`) | met | +1.10 ps (ff); no figure at tt and ss |
| reference spur | at most -35 dBc | -37.50 dBc (ff); -55.2 (tt), -48.0 (ss) | schematic (`loop`) | met (stretch -40 dBc missed at ff) | -48.39 dBc (ff); no figure at tt and ss |
| power | at most 9 mW | 1.08 mW (tt) | schematic (`loop`) | met | no figure (tt) |
| model against the loop, worse of a 30 ps and a 5 ps step | at most 20 % | 36.8 % (ff); 29.3 (tt), 22.5 (ss), all on the 30 ps step; on the 5 ps step 10.8 to 21.4 %, where the loop's first correction is 0.93 to 1.26 times the model's G | schematic and model (`loop`) | missed | 15.1 % (ff, 30 ps step alone, before the 5 ps step); no figure at tt and ss |
| logic bench failures | 0 | 0 | logic (`logic`) | met | same |
| unknown outputs after reset | 0 | 0 | logic (`logic`) | met | same |
| monitor misses of ±1 % | 0 | 0 | logic (`logic`) | met | same |
| monitor flags of ±0.25 % | 0 | 0 | logic (`logic`) | met | same |

The three planted faults were each caught: a lock detector that ignores `late` (by the logic bench),
a pump whose bias resistor is halved (by the pump's own gain check at tt), and an output buffer whose
third-stage pull-up units are drawn with one fin for three (by the duty bench's nominal check at tt).
The whole of `.ci/run` took 130.4 CPU-minutes (29.3 minutes wall on 8 cores, the machine otherwise
idle) on efbba32, against the 150 allowed. One transistor loop run took 341 to 755 CPU-seconds
there. A rehearsal of a2ef0cd, with the same circuits, took 166.1 CPU-minutes while a second
rehearsal and other simulations ran beside it, so the margin holds on a machine that runs CI alone. `doc/tuning_tt.png` shows the sixteen tuning curves at tt about
`vpre`, `doc/lock_tt_n18.png` a closed run at tt, N = 18 (both schematic, drawn on 78da0f7, before
the trim, the select-window changes, the copies of the mux ahead of the PFD and the units of the
control path, not redrawn since), and `doc/phase_noise_tt_n18.png` the phase noise by source at tt,
N = 18 (model, estimated from `.noise` and sensitivities, drawn on the same commit). All three are
made by `doc/plots.py`.

## Commands

`make loop` builds the netlists from the xschem schematics and runs the whole transistor loop at the
typical corner (`MULT=14`, `16` or `18`, default 18). `make model` runs the model bench at tt, which
measures the blocks, fits the phase-domain model and prints bandwidth, peaking, lock time and the
jitter estimate. `make logic` synthesises the controller with Yosys and runs its cocotb bench on
Icarus around the phase-domain plant.

`make test` builds from source, runs the unit tests, the pump's gain check and the behavioural loop
check, then the select-window test beside `signoff run signoff/mdll.toml` whole, and prints
`signoff/pending`. This is
the command that CI runs (`.ci/run`, which installs the Python packages of `requirements.txt` in a
virtual environment first and prints its own CPU time at the end).

Other targets: `make netlist`, `make select` (the select-window test alone), `make plant-case` (the
logic bench's plants at tt, ss and ff, `tests/cases/plant_*.json`, measured on the blocks), `make pump-pulsed`
(the pump's charge per picosecond of PFD pulse against its DC current at every code, every corner and
both temperature ends, outside CI for its time), `make feedthrough` (reference steps with the pump idle
at tt, ss and ff, review R40, outside CI for its time), `make duty` and
`make offset` (the mismatch benches at tt, 125 °C, which also run in the sign-off at every corner), `make bias-mismatch` (the bias over 20 mismatch dies at both temperature ends of every corner, outside CI for its CPU), `make trim`
(the pump at every trim code at tt), `make line-step` (the ring's period after a `vctrl` step at tt),
`make crossings` (each block's shortest bench at the crossings of the corners), `make wire2` (the
whole sign-off with every wire load doubled, standing in for layout), and `make plots` (the PNG
plots in `doc/`).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machines and is
not part of this repository. It judges every row of the specification from the project's benches at
the typical, slow and fast corners. Only a run whose last line is `SIGNOFF PASS` is signed off.
Until every row is met, the last line is `SIGNOFF OPEN`, and every open item stands with its reason
in `signoff/pending`, which CI prints.

The tools used in place are ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, Yosys, Icarus
Verilog, and Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb.
