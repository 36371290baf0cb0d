PFD: reset overlap outside 15 to 20 ps at the slow and fast corners
====================================================================

The reset overlap comes from the gate delays of the reset loop, as planned. It measures 18.3 ps at
tt, 25.1 ps at ss (0.665 V, 125 °C) and 13.7 ps at ff (0.735 V, -40 °C) in the ``pfd_check`` bench
on the schematic, so the 15 to 20 ps window holds at tt only. At the crossings it is 22.4 ps (ss,
-40 °C) and 16.7 ps (ff, 125 °C, 0.665 V).

No gate chain can hold that window. A chain of fanout-one inverters simulated at the two corners
differs in delay by 2.15 to 1 for rvt and 1.9 to 1 for slvt, and the window allows 1.33 to 1.
Process, supply and temperature all move the same way at these corners, and ``cscale`` moves
passives with them, so neither an RC nor a mix of flavours cancels the spread.

The loop is built mostly from slvt devices, which spread least. It can't be shortened much below
18 ps at tt, because the later pulse then fails to reach the rail (see the note on runt pulses), so the
slow corner ends furthest outside the window, where the overlap adds static error through pump
mismatch. Pulses stay full at every corner (662 mV peak at ss) and no dead zone is found down to a
0.5 ps lead. The miss at ss and ff is listed, not mended.
