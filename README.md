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

Every figure below comes from the rehearsals of CI on commits 9bdd072 and 48e17c3 (`.ci/run` from a clean
clone with an empty HOME, `signoff run signoff/mdll.toml` whole), both of which ended `SIGNOFF OPEN`,
except the static error under mismatch, whose bench runs outside CI, and the duty rows, which 9bdd072
ran inside CI and 48e17c3 outside it. The two commits carry the same circuits; 48e17c3 runs the loop at
N = 14 and 16 without the phase step and the noise pairs at 0.9 ps. The column "from" says whether a
figure comes from the schematic (transistor benches; no layout exists), from the phase-domain model
fitted to the schematic blocks at the same corner, or from the logic simulated in Icarus. The loop
figures are at N = 18 unless a row says otherwise. The margin at 2x wire load comes from `make wire2`
(`signoff run` with every wire load doubled, the stand-in for layout), run on addb703, whose circuits are those of 48e17c3 (`signoff run ... -D wire=2 --only spec`, which ends `SIGNOFF FAIL` because the pending list is kept for 1x). Rows that miss, and rows
without a figure, are listed with their reasons in `signoff/pending`.

| row | limit | figure at 1x wire load (worst corner) | from (bench) | status | figure at 2x wire load |
|---|---|---|---|---|---|
| lowest frequency over all bands, ±20 mV about `vpre` | at most 3.4 GHz | 2.99 GHz (ff, 125 °C) | schematic (`line`) | met | 2.97 GHz (ff, 125 °C), met |
| highest frequency over all bands, ±20 mV about `vpre` | at least 4.6 GHz | 5.88 GHz (ss, 125 °C) | schematic (`line`) | met | 5.53 GHz (ss, 125 °C), met |
| least overlap of adjacent bands | at least 3 % | 7.21 % (ss, 125 °C) | schematic (`line`) | met | 7.10 % (ss, 125 °C), met |
| duty cycle, worst of 20 seeds, low | at least 47 % | 46.22 % (ss, 125 °C) | schematic (`duty`) | missed | not run |
| duty cycle, worst of 20 seeds, high | at most 53 % | 53.55 % (ss, -40 °C) | schematic (`duty`) | missed | not run |
| prescaler divide ratio, 3.3 to 4.8 GHz | 7.99 to 8.01 | 8 at every corner and temperature end | schematic (`prescaler`) | met | 8 at every corner and temperature end, met |
| static error, 3 sigma of 20 dies | at most 5 ps | 8.77 ps (tt, 125 °C) before the trim and the select changes | schematic (`offset`, outside CI) | missed | not run |
| bandwidth, least over N and bands in use | at least 8 MHz | 9.79 MHz (tt); 10.54 (ss), 10.13 (ff) | model (`model`) | met | 3.82 MHz (ss, N = 14, band 9, where the cold start ended on code 1), missed |
| bandwidth, most over N and bands in use | at most 20 MHz | 12.49 MHz (ss) | model (`model`) | met | 11.54 MHz (ss), met |
| peaking of the jitter transfer on all edges | at most 1 dB | 0.88 dB (ss); 0.79 (tt, ff) | model (`model`) | met | 0.83 dB (ss), met |
| lock from preset codes, longest N | at most 4 µs | 3.74 µs (ss); 3.61 (tt), 3.68 (ff) | model with the logic in Icarus (`model`) | met | no figure: the cold start at ff, N = 18 ended without lock, missed; 3.93 µs at ss |
| random jitter, 10 kHz to 125 MHz | at most 3.5 ps rms | 1.91 ps rms (tt), an estimate from `.noise` and sensitivities | model (`model`) | met (stretch 2.8 ps met) | 1.90 ps rms (tt), met |
| lock at typical, N = 14, 16 and 18 | locked | locked at each | schematic (`loop`) | met | locked at each, met |
| lock at every corner | locked | locked at tt, ss and ff | schematic (`loop`) | met | locked at tt, ss and ff, met |
| static error of the injected edge | ±5 ps | +4.16 ps (ff); +2.54 (tt), +1.22 (ss) | schematic (`loop`) | met | +3.65 ps (ff); +3.42 (tt), +2.26 (ss), met |
| reference spur | at most -35 dBc | -34.82 dBc (ff); -41.5 (tt), -48.5 (ss) | schematic (`loop`) | missed at ff | -35.63 dBc (ff); -38.6 (tt), -44.1 (ss), met |
| power | at most 9 mW | 1.08 mW (tt) | schematic (`loop`) | met | 1.08 mW (tt), met |
| model against the loop, phase step | at most 20 % | 36.0 % (ss); 20.5 (tt), 23.3 (ff) | schematic and model (`loop`) | missed | 32.9 % (ss); 18.0 (tt), 16.4 (ff), missed at ss |
| logic bench failures | 0 | 0 of the checks, and 3 stress misses listed apart | logic (`logic`) | met | same |
| unknown outputs after reset | 0 | 0 | logic (`logic`) | met | same |
| monitor misses of ±1 % | 0 | 0 | logic (`logic`) | met | same |
| monitor flags of ±0.25 % | 0 | 0 | logic (`logic`) | met | same |

The three planted faults were each caught: a lock detector that ignores `late` (by the logic bench),
a pump whose bias resistor is halved (by the pump's own gain check at tt), and an output buffer whose
third pull-up is drawn for one edge only (by the duty bench's nominal check at tt). The whole of
`.ci/run` took 159.8 CPU-minutes on 9bdd072, over the 150 allowed, and 143.9 CPU-minutes on 48e17c3. One transistor
loop run took 720 to 1,246 CPU-seconds on 48e17c3, over the 20 CPU-minutes that one run may take at ff (listed as `loop-cpu`). `doc/tuning_tt.png` shows the sixteen tuning curves at tt about `vpre`,
`doc/lock_tt_n18.png` a closed run at tt, N = 18 (both schematic, drawn on 78da0f7, before the trim,
the select-window changes and the 40 ns tail filter, not redrawn since), and
`doc/phase_noise_tt_n18.png` the phase noise by source at tt, N = 18 (model, estimated from `.noise`
and sensitivities, drawn on the same commit). All three are made by `doc/plots.py`.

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
logic bench's plant at tt, `tests/cases/plant_tt.json`, measured on the blocks), `make duty` and
`make offset` (the mismatch benches at tt, 125 °C, which run outside CI for their CPU time), `make trim`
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
