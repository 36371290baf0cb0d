Loop bench: the held run leaves a slow tail filter unsettled
============================================================

With the delay line's tail filter at 40 ns (``Ctail`` 1.6 pF), the held run of the ``loop`` bench
ended after 36 reference cycles with ``tgate`` 4.4 mV below its operating point and rising
0.40 mV a cycle, and the ring ran at 231.2 ps against 222.2 ps in the open-loop run (tt, N = 18,
schematic). The run was stopped there. With the 4 ns filter the same held run ends with ``tgate``
moving 9 µV a cycle.

The held run starts with ``uic``, and its first time step disturbs the bias. ``pgate`` falls from
0.414 V to 5 mV, ``pmirror`` jumps to 1.11 V through ``Cmirror`` because the supply itself starts
from zero, and ``iline`` stays off its level for tens of ns (the held deck saved from time zero).
With the supply also set in the start, ``pmirror`` still dips to 0.32 V and ``iline`` rises by
80 mV for about 20 ns. The 4 ns filter recovers from that within the held run, and a 40 ns one
needs about 100 cycles.

A copy of the loop bench with a held run of 100 cycles ends with ``tgate`` moving 1.5 µV a cycle and
locks with the 40 ns filter (model agreement 9.3 %). That held run takes 429 CPU-seconds instead of
124, so the loop run grows to 1,222 CPU-seconds. A start that does not disturb the bias, or a
longer held run within the CPU budget, has to come first. The delay line keeps its 4 ns filter
until then.
