Select counter: its state changed the load on the taps
======================================================

With ``free`` high, so that ``sel`` never switched, the ring's periods still moved with the count at
tt, N = 18, band 5. The two periods of the counter's last state ran +0.9 and +2.5 ps long, and odd
and even periods alternated by 0.34 ps (run ``/tmp/doublet-runs/s1``, schematic). The loop bench
shows the same doublet and alternation around the injected edge.

The counter's gates sat on the ring. The ``arm`` stack's ``t1`` and ``line`` devices (10 fins each)
reach ground only while ``z`` is high, so their gate load on the taps is larger in the last state.
The toggle's four ``t3`` gates see a different state of ``half`` every other period.

``t1``, ``t3`` and ``line`` now reach those gates through buffers of two lvt inverters (2 fins, then
4), whose load on the taps does not depend on the count. The alternation fell to ±0.003 ps, and
the last state's two periods to +0.37 and +0.18 ps (``s2``). Most of the second comes from the
``fb`` gate pair on ``line``, which is enabled only in the window and stays on ``line`` because
``refin`` holds an exact copy of it (the same run with that pair always enabled left +0.32 and
+0.03 ps, ``s4``).
