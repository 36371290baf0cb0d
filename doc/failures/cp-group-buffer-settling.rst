Charge pump: a strong dnb group buffer left dnbmid unsettled within a pulse
===========================================================================

The pump described here, with its off trim groups parked, was built on commits fa77b2b to 6d8bac7 and not kept, because it moved the ss loop's spur over its limit (failure note on the parked trim groups). Each trim group had its own buffer behind the shared first stage of each line, one inverter a
quarter, and the gated stages of a side take their input from the other line's buffers because the
added stage inverts. With every buffer at 1p/1n a quarter, the edges of the drive nets at tt, 125 °C
agreed within 0.33 ps between codes 0 and 15 at equal edges, but the equal-edge charge was -184 aC at
code 0, most of it from the down steering turning off late.

The first sizing put 2 and then 3 p fins a quarter on the ``dnbbuf`` buffers. At 3p/1n the equal-edge
charge at tt, 125 °C, code 1 came to +30 aC, but the pulsed case then gave dQ/dw at 1.11 to 1.21 times
the DC current at every code and corner run (schematic, commit e5e0feb):

.. list-table::
   :header-rows: 1

   * - point
     - ratio, codes 0, 1, 10, 15
   * - tt, 125 °C
     - 1.165, 1.170, 1.184, 1.191
   * - ss, -40 °C
     - 1.088, 1.093, 1.109, 1.117
   * - ff, 125 °C
     - 1.191, 1.195, 1.206, 1.211

The PFD's pulses had the same widths as on commit fa77b2b at every offset, and fa77b2b with the new
amplifier gave 1.033 at tt, 125 °C, code 1, so the drive itself stretched the pulse. The 3-fin pull-ups
put 72 fins on ``dnbmid``, which the 5-fin first stage could not settle within a pulse (it peaked at
0.61 V at equal edges). A longer pulse let the node swing further, so the down steering's conduction
grew faster than the pulse.

Every group buffer was then made 1p/1n, which leaves 36 fins on each shared node. The charge is set on the
gated stages instead, with 2 n fins a quarter on ``dndrive`` and 1 p fin on ``upbdrive``. At tt,
125 °C, code 1 this gave a ratio of 1.046 and -25.7 aC at equal edges (the 1-fin ``dnbbuf`` alone gave
1.045 and -244 aC).
