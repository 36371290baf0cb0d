Charge pump: shared steering switches bent the trim ratio at ss, 125 °C
=======================================================================

The first trim layout kept one steering set for the whole pump, sized for the current of code 15
(9 × 8 lvt fins up, 9 × 3 slvt fins down, each dump the same). At ss, 125 °C, ``icp`` 8.0 µA, the
DC sweep of the trim bench gave code 15 at 0.889, 0.916 and 0.931 of 4.5 times code 1 at 0.34, 0.40
and 0.46 V, against the ±5 % the trim needs (schematic). tt, 25 °C stayed within 1 %.

Code 1 then ran through switches 4.5 times too large for it and code 15 through switches of today's
drop. The down switch passes a mid-rail voltage with about 0.3 V of gate drive at 0.665 V. At code 1,
0.40 V its 27 fins dropped 38 mV at 62 µA, and code 15 sends 4.5 times that current through them
into sinks that sit on 0.185 V of degeneration. Code 1 also came out 9 % above the pump without the
trim at 0.40 V, from the smaller drop.

Each group now has its own steering set on its own nodes, 4 lvt fins up and 2 slvt fins down a
quarter (the pump without the trim had 1.5 a quarter down), and its own replica switches. Every
code sees the drop of code 1, and the ratio error is under 0.2 % at every corner and both
temperature ends (trim bench).
