Output buffer: duty fell to 44 % at the slow, hot corner
========================================================

With equal n and p fins in every stage, the far end of the spine showed 44.6 % duty at 3.4 GHz and
ss, 0.665 V, 125 °C, with a clean 50 % input (transient of the regular-threshold buffer alone, from
the schematic). With low-threshold devices it was still 44.1 % at 4.5 GHz. Both miss the
specification's 47 % before any mismatch is added.

The rising output edges came 15 to 17 ps later than the falling ones at that corner, because the p
devices there are weaker against the n devices than at tt or ff, so the high phase shrank.

Each stage now has 1.3 times as many p-fins as n-fins. From 3.4 to 4.6 GHz at tt, ss and ff at their
own temperatures, and at ss, -40 °C and ff, 125 °C, the far end stays within 49.8 to 50.4 % when
``x`` is within 0.25 % of 50 %.

The testbench driver itself first skewed ``x`` to 49.5 %, so 0.5 % of the far-end error was not the
buffer's. Its p/n ratios were changed until ``x`` sat within 0.25 % of 50 % at every corner.
