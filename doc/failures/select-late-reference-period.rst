Select window: the period after a late injection at +T/12
=========================================================

With the copies of the mux ahead of the PFD, the select-window bench at tt, N = 18, d = +T/12
(+18.7 ps) gave -1.00 ps for the period after the injected edge, just beyond the 1 ps limit, where
the circuit before the change gave -0.94 ps at +18.6 ps (runs ``select-tt`` and ``select-orig-tt``,
schematic). At d = 0, +T/6 and +T/4 that period moved by -0.19, +0.02 and -0.17 ps, and the later
periods are within 0.3 ps in both circuits.

The cause is not shown by a run. The copies do not touch the mux or the ring except for 3 more fins
of gate on ``line``, which lengthen the free-running period by 0.92 ps at tt. The slower rise of
``line`` that comes with them is the likely cause.

Not mended. The case is listed as a miss.
