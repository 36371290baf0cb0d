Loop bench: static error read at the mux inputs
===============================================

The first closed loops at tt gave a static error of -8 to -11 ps (``loop`` bench, N = 14, 16 and 18,
schematic), taken between the ``line`` and ``ref`` crossings at the mux inputs, while the reference
spur from the same runs was -38 to -39 dBc, which allows no more than about 3 ps.

The mux delay grows by about 0.2 ps for each picosecond of input ramp, and ``line`` rises two to
four times slower than ``ref``. The crossings at the inputs therefore differ by more than the
edges that the mux makes from them.

The static error is now taken from the output itself. The period that ends on the injected edge
differs from the free-running periods that follow by exactly the injected edge's error, and the
bench averages that difference over the last eight reference cycles (1.2 to 1.7 ps in the same
runs).
