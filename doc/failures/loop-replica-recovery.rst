Transistor loop: lock declared after cycle 40 at tt
===================================================

In the rehearsal of CI on commit 80a80c7 the whole transistor loop at tt did not lock by cycle 40
at N = 16 and 18 (``loop`` bench, schematic). The error came inside ±15 ps only at cycle 12, so lock
would be declared at cycle 44. At ss, N = 18, the same bench locked at cycle 33.

The 30 ps phase step makes one ``up`` pulse about 40 ps long with no matching ``dn``. The likely
cause is that the pump steers its off current into the replica node, so the pulse moves that node,
and the replica loop then takes several reference cycles to return while the down sinks outweigh
the up sources. The replica nodes were not saved in these runs, so this is inferred from ``vctrl``.
``vctrl`` fell by about 0.9 mV at the first compared edge itself, although that error asked for an up
correction, and by about 2.4 mV over the next four cycles, while the error grew from 6 ps back to
36 ps (``doc/lock_tt_n18.png``).

No fix is in yet. The pump needs a replica loop that settles within one reference cycle, or
steering that leaves the replica node alone. The row stands in ``signoff/pending``.
