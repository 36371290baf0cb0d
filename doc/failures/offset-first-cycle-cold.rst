Offset bench: first compared cycle off at -40 °C
================================================

At tt, -40 °C the bench failed on seed 1 with a charge that fell as the offset grew: 191 aC at
-16.93 ps in one run and -24 aC at -16.45 ps in another. The same die with three compared cycles at
one offset gave 207, -45 and -42 aC (schematic, code 1), so the first compared cycle sat about
250 aC above the others.

The node ``rst_p`` between the PFD's two reset pull-ups floats between resets. The operating point,
with ``ref`` and ``line`` high, leaves it at 0.36 V, and after the first reset it holds 0.67 V. The
preroll has no reset, so the first compared reset started from the wrong level. At tt, 125 °C the
first cycle of a sweep of seed 19 lay on the line of the others, which is taken to be the leakage
bringing the two levels together.

The nominal die's first run writes ``rst_p`` at its second compared edge, and every later run forces
it to that value while the operating point is found (``.ic``). The three cycles then gave -38, -38
and -40 aC.

The in-run reference delay failed for dies far from the nominal zero. At ff, -40 °C seed 4 crossed
zero with ``line`` 43 ps ahead of ``ref``, so ``line`` reached ``x`` through the mux before ``sel``
rose, and the bench read 8.7 ps for the reference path against 29.9 ps. The reference path now has
its own short run with ``line`` low, as the line path has one with ``sel`` low. Its delays sit
0.39 ps above the in-run ones at ff, -40 °C for every die, and the differences between dies agree
within 0.03 ps.
