Offset bench: no zero at ss, 125 °C from cycles 400 ps apart
============================================================

At ss, 125 °C the nominal die's charge fell between the two compared cycles of every run, by 634 to
716 aC, more than the 6 ps between them raises it, and the bench stopped without a figure.

Two causes were found in the nominal run with ``rep``, ``vbp``, ``up`` and ``dn`` probed (schematic,
commit 48704fb). The last window ended 220 ps after its reference edge, while a pulse at code 10
ends 225 ps after it there, so the second cycle lost the end of its up pulse. With the window as
long as the others the second cycle still read 600 to 700 aC low. Each pulse at code 10 lifts
``rep`` by 2 mV through the dump switches, and the replica loop brings it back with a time constant
of about 250 ps, so 400 ps later ``rep`` and ``vbp`` still stood 0.5 and 0.6 mV off and the second
up pulse was weaker. In the loop the replica has a whole reference period to recover.

The compared cycles are now 2 ns apart with windows of equal length. Against a whole period between
them, the second cycle's charge of one die (seed 4) moved by 14 aC at ss, 125 °C (0.07 ps), 1.3 aC
at tt, 125 °C and 0.3 aC at ff, -40 °C, and the bench gives ss, 125 °C a figure (12.73 ps for the
3-sigma die on commit 6081a38, schematic).

With the cycles 2 ns apart, one die at ff, -40 °C then had no zero: each run's first cycle read
about 50 aC above the second cycle of the run before at nearly the same offset. Five cycles at one
offset gave -30.5, -54.3, -54.7, -54.9 and -54.9 aC (seed 18, amplifier mismatched alone), so the
first pulse after the operating point differs from the settled ones. Each run now leads with one
more cycle at its first offset that is not compared. At tt, 125 °C, seed 4, cycles 400 ps apart
without it read the second cycle 27 aC (0.45 ps) below the same cycle 2 ns after a lead cycle.
