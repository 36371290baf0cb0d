Offset bench: no zero for seed 19 on the trimmed pump
=====================================================

With the loop-gain trim in the pump, the ``offset`` bench stopped at tt, 125 °C with no zero of the
charge for seed 19 within three searches. It also held the pump at code 1 at every corner, while the
loop runs code 11 at ss and code 0 at ff.

The compared charge is far from a line in the offset. A sweep of seed 19 in 2 ps steps (tt,
125 °C, code 1, schematic) rose by 70 aC/ps below -12 ps, by 316 aC/ps from -12 to -8 ps and by 90
to 190 aC/ps above, and a sweep in 0.5 ps steps put the zero at -9.5 ps. The first pair (-20.0 and
-14.0 ps) gave -1426 and -1007 aC, whose line crosses zero at +0.4 ps. The pair there gave +1300 and
+1798 aC and sent the search back to -21 ps, where the third search ended. The slope at the zero is
three to five times the pump's DC current, which is taken to be the excess charge near the reset
overlap that the design review names (R35).

At ff, -40 °C the charge of seeds 4 and 8 stays positive through the steep part and then falls by
only 10 to 17 aC/ps, about the pump's DC current at code 0. Their zeros lie at -43 and -31 ps against
-12 ps for the nominal die. A step bounded by the nominal slope did not reach seed 4 within four runs.

The bench now reads the code from the corner's model file (1 at tt, 11 at ss, 0 at ff). A die's zero
is taken only from a pair whose line crosses zero within 1 ps of it. Until charges of both signs are
known the pair steps along its own slope by at most 20 ps, and after that it goes to the line through
the closest charges of either sign. A charge that does not rise with the offset, or no zero within
five runs, fails the bench with every charge of that die.

Five dies at tt, 125 °C were run again at 1 aC and 2 ps steps with the pair 1 ps either side of the
bench's zero (run ``fine-tt125`` of the work on commit 07a17ba):

.. list-table::
   :header-rows: 1

   * - die
     - runs
     - zero, bench (ps)
     - zero, fine run (ps)
   * - nominal
     - 1
     - -17.02
     - -17.11
   * - 1
     - 1
     - -17.67
     - -18.68
   * - 4
     - 2
     - -23.36
     - -23.87
   * - 7
     - 3
     - -10.57
     - -11.86
   * - 19
     - 3
     - -8.79
     - -9.67

Every die found its zero, but a die's zero can sit up to 1.3 ps later than the fine run's, while the
nominal die's sits within 0.1 ps. About 0.4 ps of that comes from the charge tolerance (seed 1 with the
bench's pair at 1 aC), and the rest is inferred to come from the pair's 6 ps width across the kinked
charge. The dies'
errors came out 0.5 to 1.3 ps low, 0.9 ps on average, so the bench's mean is likely low by about
that much.
