Offset bench: pump charge moved with the time step and the first edge
=====================================================================

With ngspice's default charge tolerance (10 fC) the time step is set by the maximum step alone,
because no node in the deck holds that much charge. At tt, 25 °C the nominal die's compared
charges were -166 and 128 aC a cycle with a 5 ps maximum step, -272 and 336 aC with 10 ps, and the
run stopped at 20 ps. Against a 0.5 ps run a seed less the nominal die was 0.26 ps off at 5 ps. A
step of 2 ps was close enough but cost 7 to 9 CPU-seconds a run.

A charge tolerance of 70 aC lets the step grow between edges and shrink on them. Six seeds at tt,
-40 °C came within 0.64 ps of a run at 1 aC (0.3 ps rms) at 40 % of its CPU. The numerical error
adds under 1 % to sigma.

The first compared edge after the operating point came out 11 aC from the next ones at tt, 25 °C,
and 27 aC in an earlier deck, while its ``ref_pfd`` and ``fb`` edges matched within 0.03 ps. The
PFD's outputs switched 0.2 to 0.4 ps early on that edge, and holding the PFD's nodes at their
running values with ``.ic`` did not remove it. The deck now starts with ``ref`` and ``line`` high
and lets them fall before the first compared edge, which then lands within 1.5 aC of the next.

The first complete bench took 87.5 CPU-seconds at tt and 96 at tt, -40 °C, over the 90 that one
run may take. Stopping before the last falling edges, the start from high, the line path on its own
small deck and the wider charge tolerance bring the runs to 66 to 86 CPU-seconds with the machine
shared, the cold corners the most.
