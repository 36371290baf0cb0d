Behavioural loop: measured errors rounded to 0.1 ps
===================================================

The per-cycle errors printed by the behavioural deck fell on steps of 0.1 ps late in the run, while the
same crossings taken from the written waveforms varied smoothly.

The ngspice ``meas ... when`` result is an absolute time with seven significant digits, which is
0.1 to 0.2 ps at 200 ns. The difference of two such times kept that rounding.

The deck now takes each error in one ``meas`` with ``trig`` on the reference edge and ``targ`` on the
next ``line`` rise, so the small difference itself is printed to seven digits.
