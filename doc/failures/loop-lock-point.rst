Loop bench: lock point read from the first cycle after the restart
==================================================================

The first version of the ``loop`` bench read the lock point of ``vctrl`` from the first reference
cycle after the ring was restarted from its stalled state, with the pump idle. The closed loop at
tt, N = 18 then settled 0.9 mV away from that start, against the 0.5 mV that the start allows
(``start_offset_mv`` of -0.96, -0.93 and -0.84 mV at N = 18, 16 and 14, schematic).

Two things moved the point. The first ring cycle after a long stall runs at other node voltages
than a cycle injected into a running ring, and the error was taken between ``line`` and ``ref`` at
the mux inputs, where their different edge rates move the crossing by about 8 ps, while the loop
nulls the error at the PFD inputs.

The bench now takes the error of the second cycle, the first one injected into a running ring, and
measures it between ``fb`` and ``ref_pfd``, the nodes that the PFD compares.
