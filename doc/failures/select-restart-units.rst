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

The loop bench starts from every node of a held run, and the loop locked at every corner with the
units (static error +0.02 to +2.48 ps). The select test's misses at tt are listed, not mended.
