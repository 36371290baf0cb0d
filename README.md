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
at every corner and the capacitor bank's sixteen bands carry the spread of the ring.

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

Every figure below comes from the rehearsals of CI on commits 0c2c9cd and d738c93 (`.ci/run` from a clean clone
with an empty HOME, `signoff run signoff/mdll.toml` whole), the second of which ended `SIGNOFF OPEN` (the first stopped on the `line` bench at ss, -40 °C,
mended in d738c93), except the duty and static-error rows, whose benches run outside CI (`make duty`, `make offset`) and
whose runs the manual names. The column "from" says whether a figure comes from the schematic
(transistor benches; no layout exists), from the phase-domain model fitted to the schematic blocks at
the same corner, or from the logic simulated in Icarus. The loop figures are at N = 18 unless a row
says otherwise. Rows that miss, and rows without a figure, are listed with their reasons in
`signoff/pending`.

| row | limit | figure | corner | from (bench) | status |
|---|---|---|---|---|---|
| lowest frequency over all bands, ±20 mV about `vpre` | at most 3.4 GHz | 2.96 GHz (highest of the corners) | ff, 125 °C | schematic (`line`) | met |
| highest frequency over all bands, ±20 mV about `vpre` | at least 4.6 GHz | 5.75 GHz (lowest of the corners) | ss, 125 °C | schematic (`line`) | met |
| least overlap of adjacent bands | at least 3 % | 7.05 % | ss, 125 °C | schematic (`line`) | met |
| prescaler divide ratio, 3.3 to 4.8 GHz | 7.99 to 8.01 | 8 at every corner and temperature end | all | schematic (`prescaler`) | met |
| bandwidth, least over N and bands in use | at least 8 MHz | 9.29 MHz (tt), 2.98 MHz (ss), 14.5 MHz (ff) | all | model (`model`) | missed at ss |
| bandwidth, most over N and bands in use | at most 20 MHz | 11.4 MHz (tt), 4.06 MHz (ss), 16.2 MHz (ff) | all | model (`model`) | met |
| peaking of the jitter transfer on all edges | at most 1 dB | 0.81 dB (tt), 0.34 dB (ss), 1.08 dB (ff) | all | model (`model`) | missed at ff |
| lock from preset codes, longest N | at most 4 µs | 2.36 µs (tt), 2.88 µs (ss), 2.37 µs (ff) | all | model with the logic in Icarus (`model`) | met |
| random jitter, 10 kHz to 125 MHz | at most 3.5 ps rms | 1.98 ps rms, an estimate from `.noise` and sensitivities | tt | model (`model`) | met (stretch 2.8 ps met) |
| lock at typical, N = 14, 16 and 18 | locked | locked at each | tt | schematic (`loop`) | met |
| lock at every corner | locked | locked at tt and ff; at ss the bench stops because the pump's replica holds `rep` 1.30 mV from `vctrl` | all | schematic (`loop`) | missed at ss |
| static error of the injected edge | ±5 ps | +2.32 ps (tt), +4.06 ps (ff); no figure at ss | tt, ff | schematic (`loop`) | met where run |
| reference spur | at most -35 dBc | -34.3 dBc (tt), -28.7 dBc (ff); no figure at ss | tt, ff | schematic (`loop`) | missed |
| power | at most 9 mW | 1.06 mW | tt | schematic (`loop`) | met |
| model against the loop, phase step | at most 20 % | 47.0 % (tt), 45.5 % (ff); no figure at ss | tt, ff | schematic and model (`loop`) | missed |
| duty cycle, worst of 20 seeds | 47 to 53 % | 47.12 % (ss, 125 °C) to 53.13 % (ss, -40 °C) | tt, ss | schematic (`duty`, outside CI) | missed at ss, -40 °C |
| static error, 3 sigma of 20 dies | at most 5 ps | 8.77 ps (tt, 125 °C); 6.8 to 12.6 ps over the corners before the control path | all | schematic (`offset`, outside CI) | missed |
| logic bench failures | 0 | 0 of the checks, and no stress miss | none | logic (`logic`) | met |
| unknown outputs after reset | 0 | 0 | none | logic (`logic`) | met |
| monitor misses of ±1 % | 0 | 0 | none | logic (`logic`) | met |
| monitor flags of ±0.25 % | 0 | 0 | none | logic (`logic`) | met |

The three planted faults were each caught: a lock detector that ignores `late` (by the logic bench),
a pump whose bias resistor is halved (by the pump's own gain check at tt), and an output buffer whose
third pull-up is drawn for one edge only (by the duty bench's nominal check at tt). The
whole of `.ci/run` took 154.2 CPU-minutes in the rehearsal on d738c93, over the 150 allowed, and
138.7 on 0c2c9cd, with the machine shared by other runs both times; the overrun is listed
(`ci-cpu`). One transistor loop run took 1,197 to 1,233 CPU-seconds at tt and 1,516 at ff there,
against the 20 CPU-minutes that one run may take, which stays listed (`loop-cpu`). `doc/tuning_tt.png` shows the sixteen
tuning curves at tt about `vpre`, `doc/lock_tt_n18.png` a closed run at tt, N = 18 (both schematic,
with the pair-driven delay line), and `doc/phase_noise_tt_n18.png` the phase noise by source at tt,
N = 18 (model, estimated from `.noise` and sensitivities). All three are made by `doc/plots.py`.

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
