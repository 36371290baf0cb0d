Injection mux: the reference path's pull-up slowed the injected edge
====================================================================

With 16 fins in the reference path's pull-up, the injected fall of ``x`` took 1.6 ps longer than the
ring's own fall to go from 35 % to 7 % of the supply, and the first stage's rising edge after it came
0.49 ps late, so the period after the injected edge was 0.5 ps long at tt, N = 18 (runs
``/tmp/doublet-runs/e1`` and ``sel-after``, schematic, with the line path's pull-up then swapped).

Through the window that pull-up is enabled, and the node between its ``ref`` and ``selb`` devices
sits at the supply while ``ref`` is low. When ``ref`` rises, that node empties into ``x`` through the
open ``selb`` device as ``x`` falls.

The pull-up only holds ``x`` high from the opening of the window until ``ref`` rises, so its two
devices are now 4 fins. In the same circuit the period after the injected edge moved to -0.12 ps
(``e7b``). The injected edge is faster, which the static error depends on (the failure note on the
line path's pull-up), and ``x`` carries less drain capacitance.
