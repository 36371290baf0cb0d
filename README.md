# jalousie-clock

jalousie-clock is a multiplying delay-locked loop (MDLL) on the ASAP7 predictive FinFET PDK. It makes
the forwarded clock of a die-to-die link from a 250 MHz reference, multiplying it by 14, 16 or 18 to
3.5, 4.0 or 4.5 GHz, and carries a frequency monitor. A ring of five inverting stages (four
current-starved delay stages and the injection mux) runs at N times the reference, and once every N
ring cycles the mux replaces the ring's own edge with the clean reference edge. A replica-biased
charge pump trims the ring delay until the ring's own edge meets the reference edge, so the injected
edge carries no static error without any trim. The loop is type 1, and its only filter is the
integrating capacitor on the control node.

```
            +--------+ up/dn +------------+  vctrl  +--------------------------------------+
 ref ->refin| pfd    |------>| cp + opamp |----+--->| dline: 4 starved stages + cap bank   |
        |   +--------+       +------------+    |    +--------------------------------------+
        |      ^ fb              ^ icp        C_int    |taps  |line                  ^ x
        |      |                 |                     v      v                      |
        |   selcnt (TSPC /N) <---+----------------  injmux (inverting NAND) --------+
        |      | sel, fben                                  |
        +------+------------------------------------------->+--> outbuf --> link clock load
  bias (SC beta multiplier, vpre replica)  refdet  lockwin (early/late)  prescaler /8 --> logic
```

The design is described in the reference manual under `doc/`, which starts with `doc/design.rst`.
The review of the plan and the test or run that covers each fault are in `doc/design_review.rst`.

## Results

Every figure below comes from schematic simulations (no layout exists), in the rehearsal of CI on
commit 2fe124a (`.ci/run` from a clean clone with an empty HOME, `signoff run signoff/mdll.toml`
whole, benches `line`, `prescaler` and `loop`), whose last line was `SIGNOFF OPEN` and which took
98.4 CPU-minutes in all. The loop figures are at N = 18 unless a row says otherwise. Rows without a
figure are listed, with their reasons, in `signoff/pending`.

| row | limit | figure | corner | status |
|---|---|---|---|---|
| lowest frequency over all bands | at most 3.4 GHz | 2.05 GHz (highest of the corners) | ff, 125 °C | met |
| highest frequency over all bands | at least 4.6 GHz | 5.12 GHz (lowest of the corners) | ss, 125 °C | met |
| least overlap of adjacent bands | at least 3 % | 47.0 % | ss, 125 °C | met |
| prescaler divide ratio, 3.3 to 4.8 GHz | 7.99 to 8.01 | 8 at every corner and temperature end | all | met |
| prescaler divide ratio at 6.4 GHz | 8 | 8 at every corner and temperature end | all | project's own check |
| lock at typical, N = 14, 16 and 18 | locked | locked at each, inside ±15 ps from the first corrected cycle and within one cycle of the 30 ps step | tt | met |
| lock at every corner, N = 18 | locked | locked at tt and ff; at ss the bench stops because the pump's replica sits 2.4 mV from `vctrl` at the top of its compliance | all | missed at ss |
| static error of the injected edge | ±5 ps | +0.91 ps (tt), +0.99 ps (ff); no figure at ss | tt, ff | met where run |
| reference spur | at most -35 dBc | -37.1 dBc (tt), -32.1 dBc (ff); no figure at ss | tt, ff | missed at ff |
| power | at most 9 mW | 0.88 mW | tt | met |

One transistor loop run took 908 to 930 CPU-seconds at tt and 1,130 at ff, N = 18 (where the held
run needs a 5 ps step), with the five loop runs and the select test sharing the machine, against 20
CPU-minutes for one run. `doc/tuning_tt.png` shows the sixteen tuning curves at tt from the `line`
bench's deck, and `doc/lock_tt_n18.png` the closed run at tt, N = 18, with its 30 ps start error and
30 ps step. Both come from the schematic and are made by `doc/plots.py`. The lock plot was made from
a run of the loop bench before commit 2fe124a that differed only in a shorter hold, and whose static
error and spur agree with the rehearsal's within 0.001 ps and 0.001 dB.

## Commands

`make loop` builds the netlists from the xschem schematics and runs the whole transistor loop at the
typical corner (`MULT=14`, `16` or `18`, default 18). It prints lock, the cycles of capture, the start
offset, the static error, the spur, the power and the CPU time of each stage.

`make test` builds from source, runs the unit tests and the behavioural loop check, then the
select-window test beside `signoff run signoff/mdll.toml` whole, and prints `signoff/pending`. This is
the command that CI runs (`.ci/run`, which installs the Python packages of `requirements.txt` in a
virtual environment first and prints its own CPU time at the end).

Other targets: `make netlist`, `make select` (the select-window test alone), `make plots` (the PNG
plots in `doc/`).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machines and is
not part of this repository. It judges every row of the specification from the project's benches at
the typical, slow and fast corners. Only a run whose last line is `SIGNOFF PASS` is signed off.
Until every row is met, the last line is `SIGNOFF OPEN`, and every open item stands with its reason
in `signoff/pending`, which CI prints.

The tools used in place are ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, and Python 3 with
NumPy, SciPy, Matplotlib and pytest.
