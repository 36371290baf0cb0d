Select window: an early reference at -T/4 stalls the ring
=========================================================

With the copies of the mux ahead of the PFD, the select-window bench at tt gave "0 fb edges" for
N = 16 and N = 14 at d = -T/4 (-56.1 ps), where the circuit before the change missed the same cases
by a short period after the injection (-4.67 and -4.88 ps) (runs ``select-tt`` and ``select-orig-tt``,
schematic). In the failing cases ``x`` is high for only 26 ps (N = 14) and 46 ps (N = 16) before the
early reference pulls it down again. That pulse does not come through the delay line, so ``line``
never rises after the injected edge, ``arm`` is not cleared and ``sel`` stays high. ``x`` then
follows ``ref`` until ``ref`` falls, 1.5 to 1.8 ns later, and ``fb`` has no edge in the window.

The hazard was there before. The circuit before the change stalls in the same way 2 ps earlier
(N = 16, d = -57.8 and -59.8 ps), and the new circuit misses only by a short period 2 ps later
(d = -54.1 ps, -4.93 ps) (runs ``edge-orig`` and ``edge-new``). The new circuit's alignment moves the
reference by -1.02 ps against +1.14 ps before, and its period is 0.92 ps longer, which is likely what
moved the boundary onto the case.

Not mended. The window closes on a ``line`` edge after the injected one, and an injection that
swallows the ring's pulse leaves no such edge. Closing ``sel`` on the injected edge of ``x`` itself,
or on a count that runs out, would not depend on the ring's pulse.
