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
commit 80a80c7 (`signoff run signoff/mdll.toml`, benches `line`, `prescaler` and `loop`). The loop
figures are at N = 18 unless a row says otherwise. Rows without a figure are listed, with their
reasons, in `signoff/pending`.

| row | limit | figure | corner | status |
|---|---|---|---|---|
| lowest frequency over all bands | at most 3.4 GHz | 2.05 GHz (highest of the corners) | ff, 125 °C | met |
| highest frequency over all bands | at least 4.6 GHz | 5.12 GHz (lowest of the corners) | ss, 125 °C | met |
| least overlap of adjacent bands | at least 3 % | 47.0 % | ss, 125 °C | met |
| prescaler divide ratio, 3.3 to 4.8 GHz | 7.99 to 8.01 | 8 at every corner and temperature end | all | met |
| prescaler divide ratio at 6.4 GHz | 8 | 8 at every corner and temperature end | all | project's own check |
| lock at typical, N = 18 | locked | not locked: error inside ±15 ps from cycle 12, lock declared at cycle 44, after cycle 40 | tt | missed |
| lock at typical, N = 16 | locked | not locked: inside ±15 ps from cycle 12, lock declared at cycle 44 | tt | missed |
| lock at typical, N = 14 | locked | no figure: the operating point failed in this run; the bench has a fallback since, checked as far as the lock point | tt | not run |
| lock at every corner | locked | locked at cycle 33 at ss; tt as above; no figure at ff, where no operating point of the stalled loop converges | all | missed |
| static error of the injected edge | ±5 ps | +1.24 ps (tt), -0.67 ps (ss) | tt, ss | met where run |
| reference spur | at most -35 dBc | -36.3 dBc (tt), -36.4 dBc (ss) | tt, ss | met where run |
| power | at most 9 mW | 0.88 mW | tt | met |

The whole transistor loop took 2,164 s of CPU at tt and 2,161 s at ss for one run (bias settling,
band search, operating point, two open-loop runs and 56 closed-loop reference cycles), with five such
runs sharing the machine. That is over the 30 minutes that one corner may take, and the two-run form
that replaces it is not built yet. `doc/tuning_tt.png` shows the sixteen tuning curves at tt from the
`line` bench's deck, and `doc/lock_tt_n18.png` the lock transient at tt, N = 18, from the rehearsal's
loop run (both from the schematic, made by `doc/plots.py`). A two-cycle slice of the closed loop alone, timed at tt on an
earlier netlist, projected 2,654 s. The slice at ss was not run.

## Commands

`make loop` builds the netlists from the xschem schematics and runs the whole transistor loop at the
typical corner (`MULT=14`, `16` or `18`, default 18). It prints lock, the cycle of lock, the start
offset, the static error, the spur, the power and the CPU time.

`make test` builds from source, runs the unit tests, the select-window test, the behavioural loop
check and `signoff run signoff/mdll.toml` whole, and prints `signoff/pending`. This is the command
that CI runs (`.ci/run`, which installs the Python packages of `requirements.txt` in a virtual
environment first).

Other targets: `make netlist`, `make slice` (the timed two-cycle slice of the closed loop at the slow
corner), `make plots` (the PNG plots in `doc/`).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machines and is
not part of this repository. It judges every row of the specification from the project's benches at
the typical, slow and fast corners. Only a run whose last line is `SIGNOFF PASS` is signed off.
Until every row is met, the last line is `SIGNOFF OPEN`, and every open item stands with its reason
in `signoff/pending`, which CI prints.

The tools used in place are ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem, and Python 3 with
NumPy, SciPy, Matplotlib and pytest.
