Offset bench: static error under mismatch beyond 5 ps
=====================================================

The ``offset`` bench gives 6.8 to 12.6 ps at 3 sigma over 20 seeds at 15 mV against the 5 ps of
``static_error_mismatch`` (schematic, every corner at -40 and 125 °C, commit e9ffad9). The mean is
+2.1 to +4.3 ps and sigma 2.3 to 4.2 ps, so sigma sets the figure at every corner, and the slow
corner is the worst.

The review of the first loop took the amplifier's offset for the cause, from the pump bench alone.
With each block's instances mismatched on their own (tt, 25 °C, 10 to 12 seeds each, before the
changes below) the spread of the static error is:

.. list-table::
   :header-rows: 1

   * - mismatched block
     - sigma (ps)
   * - ``opamp``
     - 0.75
   * - ``cp``
     - 0.82
   * - ``pfd``
     - 1.37
   * - ``refin`` (the copy of the ``fb`` gate pair)
     - 0.87
   * - ``fb`` gate pair of ``selcnt``
     - 1.25
   * - ``injmux``
     - 1.45

The mux and the select counter's gate pair alone give 1.9 ps sigma, 5.7 ps at 3 sigma. A 15 mV
offset on one instance moves the static error by 0.72 ps for the PFD's reset pull-down
``NNarm_rst_up`` (5 fins), 0.51 ps for its evaluate clock device ``NNeval_clk_up``, 0.44 ps for the
up steering switch ``Nswup``, 0.39 ps for ``Nswdndump`` and 0.33 ps for one amplifier load
``Nmirrora`` (single runs, about 0.15 ps of numerical noise).

Three changes were made, each splitting a device into instances of the same total size, and each
was run on the same 20 dies at tt, 25 °C:

.. list-table::
   :header-rows: 1

   * - change
     - 3 sigma (ps)
     - sigma (ps)
     - mean (ps)
   * - none (the design before the bench)
     - 10.16
     - 3.39
     - +2.63
   * - ``refin``: the six devices of the gate copy as two 1-fin units each
     - 9.82
     - 3.27
     - +2.50
   * - ``pfd``: ``NNarm_rst`` as five 1-fin units and ``NNeval_clk`` as three, on both sides
     - 9.03
     - 3.01
     - +2.62
   * - ``cp``: the four steering switches as two units each
     - 8.55
     - 2.85
     - +2.79

The amplifier's loads as three 1-fin units a side were tried with the third change and taken out
again, because the eight instances took the bench to 89.5 CPU-seconds at ff, -40 °C against 90, for
about 0.2 ps² of the 8 to 11 ps² of variance at tt. The pump bench at tt gives the same currents, match, replica
settling (25.2 ns) and loop gain after the third change as before it.

The row stays open. Splitting the mux's inputs and the counter's ``fb`` gate pair in the same way,
which the work on those blocks owns, is the largest remaining share. Every added instance costs
about 0.4 % of the bench's CPU, which is within 10 % of its limit at the cold corners.
