Injection mux: the pl drain shortens the period after an early reference
========================================================================

With the drain device ``Nml5`` in the mux, the select-window bench at tt, N = 18 gave -2.73 ps for
the period after the injected edge at d = -T/8, against -0.49 ps before the change, and -1.25 ps at
d = +T/4 against +0.57 ps (runs ``/tmp/doublet-runs/sweep-after`` and ``sweep-before``, schematic).
The centred case and d = +T/8 meet the 1 ps limit.

The likely cause, not yet checked with probed nodes, is that an early reference pulls ``x`` down
while ``line`` is still low. ``Nml1`` then holds ``pl`` at the supply, and ``Nml5`` feeds that into ``x``
through the injected fall until ``line`` rises.

Not mended yet. A drain that conducts only while ``line`` is high, for example an n-device gated by
``line`` in series with ``Nml5``, would avoid it, at the cost of a small gate load on ``line``.
