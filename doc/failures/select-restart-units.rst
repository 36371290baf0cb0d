Select-window bench: the restart runs short with the delay line in units
========================================================================

With the delay line's control path in units (tail diode and mirror at 168 nm, pair, ``vm``, ``vn``
and ``vp`` split), the select-window bench at tt, N = 18 failed its search-mode check: the ring ran at
225.05 ps in search mode and at 223.58 ps after a restart from the control path's mean levels, and
every later case moved its ``fb`` edge by about -1.3 ps and its periods by -0.25 to -0.5 ps, so none
of the 14 cases was met (rehearsal of CI on 3fc4ada, schematic). Before the units the two periods
agreed within 0.1 ps (224.19 and 224.12 ps on 9fa9e15).

A copy with the earlier delay line and the new bias passed the check (226.90 against 226.82 ps), and
one with the earlier bias and the new delay line failed it (222.00 against 220.61 ps), so the delay
line sets it. Longer settling runs of 20 and 30 ns in search mode left the gap at 1.55 ps while the
search-mode period itself still drifted by 0.5 and then 0.25 ps, so some node of the control path
settles over tens of nanoseconds and does not start where the search mode left it. Every net of the
control path is in the restart's list with the same names as before, and the node behind the gap was
not found.

Cause
-----

With every node of a 10 ns search-mode run written out (tt, N = 18, band 5, runs
outside the bench on 2223538, schematic), the control path was still moving at its end, nearly linearly: over the
last 9 ns ``vm`` rose by 0.31 mV and ``tgate`` and ``itail`` fell by 0.28 and 0.20 mV, because the
preset switches hang the tail filter's 1.6 pF on the tail diode. The ring's period rose by about
0.02 ps a period throughout. A restart from the stalled ring, whether from the control path's mean
levels, from its operating point or from the mean levels of every quasi-static node of the mux, the
counter and the receiver as well, began near 223.1 ps and rose by 0.03 ps a period again, so the
ring after a restart never runs at the period of a search-mode run that has been going for 10 ns.
The cases check periods 36 to 54 after the restart, where the ring ran about 0.5 ps faster than the
settled search mode.

Fix
---

The bench now compares like with like. The search-mode check runs the search mode from the same
restart as the counter-mode run and compares the same periods after it (223.50 against 223.58 ps,
pass). The cases take their period from a search-mode run from their own restart, over the periods
that they check (224.52 ps). With that the select test at tt met 4 of 14 cases, as before the units;
the misses are the early and late references and ``fb`` at N = 14 (``benches/select_window.py
--corner tt`` on 5daae96, 422 CPU-s, schematic).
