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

With the trimmed pump
---------------------

The row's figure is now the static error of a 3-sigma die, the mean's magnitude plus three sigma,
and the bench holds the pump at the loop's code at each corner (1 at tt, 11 at ss, 0 at ff). On the
design with the loop-gain trim it gave 15.08 ps at tt, 25 °C (mean +3.39 ps, sigma 3.90 ps,
run ``before/tt-25`` of the work on commit 07a17ba, schematic).

One instance at a time was offset by 15 mV on the nominal die at tt, 25 °C
(run ``scan-tt25`` of the work on commit 07a17ba, about 0.1 ps of numerical noise a run). The largest moves were:

.. list-table::
   :header-rows: 1

   * - instance
     - static error moved (ps)
   * - ``NPq_dn`` (pfd, 4 fins)
     - -0.61
   * - ``NNq_dn`` (pfd, 4 fins)
     - +0.43
   * - ``NPmid_dn`` (pfd, 4 fins)
     - +0.40
   * - ``Nmirrora`` (opamp, one of 4 units)
     - +0.39
   * - ``NPq_up`` (pfd, 4 fins)
     - +0.38
   * - ``Ninna`` (opamp, one of 16 units)
     - +0.37
   * - ``NPeval_dn`` (pfd, 5 fins)
     - +0.32
   * - ``Nbufdn1n`` (cp, 2 fins)
     - -0.30
   * - ``Nloada`` (opamp, one of 4 units)
     - -0.28
   * - ``Nbufdn2n`` (cp, 9 fins)
     - +0.26
   * - ``Ninpa`` (opamp, one of 16 units)
     - -0.23

Summed over every instance this gives about 2.0 ps sigma from the amplifier, 1.4 ps from the PFD and
0.6 ps from the pump's line drivers. The amplifier gave 0.75 ps before the trim. The inferred cause
of the rise is the trim's larger steering pairs, which share more charge with ``vctrl`` for each
millivolt between ``rep`` and ``vctrl``.

Three changes were made, each into repeated instances of the same total size:

* ``pfd``: ``NPq``, ``NNq`` and ``NPmid`` as four 1-fin units a side, ``NNmid`` as three and
  ``NPeval`` as five (30 instances more).
* ``cp``: the ``dn`` line drivers as 1-fin units in the first stage and three units in the second,
  and the drivers on the steering side of ``up`` and ``upb`` as two or three units (12 more).
* ``opamp``: 32 input units a side in place of 16 (32 more). Each unit carries half the current, so
  the gain stays. Longer units (84n inputs and 42n loads, twice as many at the same W/L) raised the
  amplifier's gain by 3.9 dB in the pump bench and were taken out again.

The pump bench at tt gives the currents within 3 nA of before, the match and ``vrep - vctrl`` moved
by under 0.01 % and 0.15 mV, replica settling of 32.3 ns against 33.4 ns, amplifier gain 34.3 dB against 34.0 dB,
unity 36.1 MHz against 32.5 MHz and phase margin 73.1° against 75.1° at 0.30 V
(run ``pump-before`` of the work on commit 07a17ba and ``pump-after2``). At tt, 25 °C the offset bench then gave
13.84 ps (mean +3.31 ps, sigma 3.51 ps, run ``after2-tt-25`` of the work on commit 07a17ba) on the same dies.

With one block mismatched at a time on the changed design (tt, 25 °C, the first 10 dies,
run ``only-BLOCK-tt-25`` of the work on commit 07a17ba) the spread is:

.. list-table::
   :header-rows: 1

   * - mismatched block
     - sigma (ps)
   * - ``opamp``
     - 1.48
   * - ``injmux``
     - 1.35
   * - ``fb`` gate pair of ``selcnt``
     - 1.08
   * - ``pfd``
     - 0.86
   * - ``refin``
     - 0.65
   * - ``cp``
     - 0.56

Their root sum of squares is 2.6 ps against 3.5 ps with every block mismatched. The kinked charge
makes the shares add more than in quadrature, and 10 dies leave about 22 % of sampling error.

At the six points the changed design gives (schematic, 20 dies):

.. list-table::
   :header-rows: 1

   * - corner
     - before (ps)
     - after (ps)
     - source
   * - tt, -40 °C
     - 18.87
     - 16.06
     - run ``tt--40`` of the work on commit 07a17ba
   * - tt, 125 °C
     - 13.20
     - 12.88
     - run ``tt-125`` of the work on commit 07a17ba
   * - ss, -40 °C
     - 16.69
     - 15.05
     - run ``ss--40`` of the work on commit 07a17ba
   * - ss, 125 °C
     - 16.25
     - 15.30
     - run ``ss-125`` of the work on commit 07a17ba
   * - ff, -40 °C
     - 33.89
     - 25.26
     - run ``ff--40`` of the work on commit 07a17ba
   * - ff, 125 °C
     - 13.23
     - 12.24
     - run ``ff-125`` of the work on commit 07a17ba

The row stays open. At ff, -40 °C two dies lie 15 to 30 ps from the nominal zero, where the pump's
charge follows its DC current (see "Offset bench: no zero for seed 19 on the trimmed pump"), and they
set that corner's figure. The amplifier, the mux and the ``fb`` gate pair are now the largest
shares.
