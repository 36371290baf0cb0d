Delay line operating point with open bank switches
==================================================

The DC operating point of the first delay line failed at the ff corner at -40 °C whenever a bank bit
was low. ngspice reported that gmin stepping and source stepping both failed. The run was an
operating point of the delay line alone with ``x`` held low and band 0, and the same failure stopped
the transient of the injection mux path deck at that corner.

In that version the switch sat between the stage output and the top plate of its capacitor. An open
plate was then held only by the leakage of the off switch towards the output and by its junction
towards ``vss``. At -40 °C both are too small for the Newton iteration to settle the node.

The switch now connects the bottom plate to ``vss`` and the capacitor hangs from the stage output, so
an open plate reaches only ``vss`` through the switch and its junction. The operating point converges
at tt, 25 °C, at ss and ff at -40 °C and 125 °C, for band 0 with ``x`` high and low and for bands
8 and 15. A 10 MΩ resistor from each plate to ``vss`` also cured the failure in the first version, but it is
not needed with the bottom-plate switch.
