Transistor loop: lock declared after cycle 40 at tt
===================================================

In the rehearsal of CI on commit 80a80c7 the whole transistor loop at tt did not lock by cycle 40
at N = 16 and 18 (``loop`` bench, schematic). The error came inside ±15 ps only at cycle 12, so lock
would be declared at cycle 44. At ss, N = 18, the same bench locked at cycle 33.

This note first blamed the 30 ps step, which makes one ``up`` pulse about 40 ps long with no
matching ``dn``, for disturbing the pump's replica node. That was inferred from ``vctrl`` alone and
was wrong. A run of the same loop with the replica nodes saved showed the start state instead:
the bench took its start from a DC solution of the stalled loop, in which ``rep`` sat at 3 mV and
``vbp`` at 695 mV while ``vctrl`` was at 390 mV, so the up sources were nearly off. The replica loop
needed about 55 ns to slew back, and until then every cycle pumped down against a positive error.
With the replica settled, the pump alone moves ``rep`` by 0.3 mV after the long ``up`` pulse and
shares 2 aC a cycle afterwards.

The bench now starts every closed run from a held transient in which the bias and the replica loop
have settled (see the transistor loop in the reference manual). In its first run at tt, N = 18,
``rep`` was 0.14 mV from ``vctrl`` when the PFD was enabled, the error came inside ±15 ps from the
first corrected cycle, and the loop locked (run ``/tmp/runs/loop2_tt18``, schematic).
