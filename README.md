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

RESULTS_TABLE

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
