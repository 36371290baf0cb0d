Duty bench: settling limit inside the step's own scatter
========================================================

At tt at both temperature ends and at ss, -40 °C the bench stopped with "duty moves 0.100 % over
3 cycles, not settled" (0.146 % at tt, -40 °C), on seeds whose duty did not drift.

With a 5 ps step the duty of single cycles scatters by up to 0.15 %, while the mean of three cycles
stays within 0.03 % of a 3 ps run. The limit of 0.1 % on the spread of the three measured cycles lay
inside that scatter.

The limit is now 0.25 %. A seed started only 0.125 periods before a rising edge fails it, because
its first cycle then reads up to 0.6 % off the next ones.
