Delay line: mismatched dies out of reach at ff, -40 °C
======================================================

With its own offset on every delay-line instance, seeds 2 and 14 of the ``duty`` bench at ff,
-40 °C ran at 1.47 and 1.12 GHz at ``vpre`` in band 5, against 3.47 GHz for the nominal ring, and
reached only 3.13 and 3.14 GHz with ``vctrl`` at 0.50 V, the top of the pump's compliance
(run ``ff--40`` of the work on commit 4978268, N = 14, schematic). Run without that bound, seed 2 reached 3.30 GHz at
0.70 V and no more. At tt, -40 °C the same seeds were held at 0.46 and 0.47 V.

Cause
-----

The ring was run free at ``vpre`` in band 5 at ff, -40 °C with seeds 1 to 20 of the ``duty`` bench,
each seed drawing its offsets as the bench does, and every offset outside one group of instances
then set to zero (run ``g-ff-40`` of the work on commit 0771ba4, schematic). The groups add in variance, 0.353
against 0.341 for all offsets together, so each figure below is that group's own share.

.. list-table::
   :header-rows: 1

   * - offsets on
     - instances
     - sigma of ln f
     - seed 2 (GHz)
     - seed 14 (GHz)
   * - every instance
     - all
     - 0.341
     - 1.467
     - 1.123
   * - tail diode and tail mirror
     - ``Ntd``, ``Ntla`` to ``Ntlp``
     - 0.271
     - 2.320
     - 2.252
   * - pair
     - ``Npaa`` to ``Npbh``
     - 0.150
     - 3.425
     - 2.590
   * - ``vn`` and its mirror
     - ``Nmna`` to ``Nmvd``
     - 0.121
     - 2.427
     - 2.957
   * - ``vm``, its match and its mirror
     - ``Nrma`` to ``Nmmh``
     - 0.107
     - 3.345
     - 2.866
   * - ``vp``
     - ``Nrpa`` to ``Nrph``
     - 0.041
     - 3.480
     - 3.571
   * - starving devices
     - ``Np1a`` to ``Nn4h``
     - 0.032
     - (failed)
     - 3.581
   * - inverters
     - ``Ni1p`` to ``Ni4n``
     - 0.009
     - 3.473
     - 3.509

The nominal ring ran at 3.467 GHz. The bank switches, the filter bypass gates and the mux each gave
0.005 or less. The operating point failed for seeds 2 and 12 with offsets on the starving devices
alone, and for seed 1 with offsets on the bank and bypass switches alone.

The single tail diode ``Ntd`` sets most of the spread. Its offset scales the whole tail, and at ff,
-40 °C it runs at a gm/I of 22.5 /V (operating point of the nominal ring), so 15 mV moves the tail
by about 40 %. The mirror from ``vn`` to ``vp`` is second with the pair and ``vm``, not first.

Fix
---

The control path was split into more units. Every group but the tail keeps its total fins and
length, and the diode that matches ``vm`` stays at 8 units of 4 fins.

.. list-table::
   :header-rows: 1

   * - group
     - before
     - now
   * - tail diode
     - 1 of 2 fins, 42 nm
     - 8 of 1 fin, 168 nm
   * - tail mirror
     - 16 of 2 fins, 42 nm
     - 32 of 4 fins, 168 nm
   * - pair, each side
     - 8 of 72 fins
     - 16 of 36 fins
   * - ``vm`` diode, mirror to ``vn``
     - 8 of 4 fins each
     - 32 of 1 fin each
   * - ``vn`` diode, sink to ``vp``
     - 4 of 2 fins each
     - 8 of 1 fin each
   * - ``vp`` diode
     - 8 of 2 fins
     - 16 of 1 fin

The tail keeps its ratio of 16 and its density. A first split at 42 nm, with 32 one-fin diode units,
put the diode at a sixteenth of the old density. The ring then ran 3.1 % fast at ff, -40 °C with
32 mirror units of 16 fins, and with 61 units of 8 fins (a ratio of 15.25) the bands at ``vpre``
still moved by -1.0 to +1.6 % over the three corners (run ``line-f61-*`` of the work on commit 0771ba4). The diode
also sat at 0.161 V instead of 0.341 V at ss, 125 °C, and the bias block then fed 6.0 % more current
into it (``bias`` testbench with a 32-fin diode load, 12.43 against 11.73 µA). At 168 nm the diode
sits at 0.312 V there, and the feed rises by 1.3 % (11.87 µA). The ``bias`` bench still loads
``iline`` with the old 2-fin diode.

Every band at ``vpre`` now runs within +0.23 to +0.61 % of its frequency before, and within
+0.20 to +0.97 % at 20 mV either side (``line`` bench at ss, 125 °C, tt, 25 °C and ff, -40 °C,
run ``line-L168-*`` of the work on commit 0771ba4 against ``line-base-*``, schematic). At ss, 125 °C, 0.665 V the
pair keeps 0.114 V between ``vm`` and the tail at ``vctrl`` = ``vpre``, against 0.115 V before.

With the split, seeds 1 to 20 run at 2.389 to 4.814 GHz at ``vpre`` in band 5 against 3.476 GHz,
a sigma of 0.189 in ln f (run ``L168-ff-40`` of the work on commit 0771ba4, schematic). The offsets are drawn in
netlist order, so these dies are not the ones above. Run one group at a time as before
(run ``m-ff-40`` of the work on commit 0771ba4, schematic), they give:

.. list-table::
   :header-rows: 1

   * - offsets on
     - sigma of ln f before
     - sigma of ln f now
   * - tail diode and tail mirror
     - 0.271
     - 0.159
   * - pair
     - 0.150
     - 0.095
   * - ``vm``, its match and its mirror
     - 0.107
     - 0.087
   * - ``vn`` and its mirror
     - 0.121
     - 0.050
   * - ``vp``
     - 0.041
     - 0.031
   * - starving devices
     - 0.032
     - 0.029

The diode that matches ``vm`` gave 0.001 alone (seeds 1 to 9). The starving devices' row has 19
seeds, since the operating point of seed 20 failed. With 20 seeds each figure carries a sampling
error of about 16 %.

The ``duty`` bench now holds every seed at every N at both cold corners. At ff, -40 °C ``vctrl`` ends
within 0.403 to 0.442 V and the far-end duty spans 46.297 to 54.451 %, outside 47 to 53 % for seeds
15, 17, 18 and 20 (run ``duty-ff-40`` of the work on commit 0771ba4, 429 CPU-seconds). At ss, -40 °C ``vctrl`` ends
within 0.365 to 0.399 V and the duty spans 48.254 to 53.306 %, with seed 18 above 53 % at every N
(run ``duty-ss-40`` of the work on commit 0771ba4, 264 CPU-seconds). Which offsets set that duty has not been run.

Open
----

A spread that the band search and a lock point inside 0.30 to 0.50 V could take at 3 sigma within
±10 % would need a sigma near 0.033 in ln f, more than five times smaller. The pair alone gives
0.095. Its offset shifts the pair's sigmoid along ``vctrl`` rather than scaling the current, so the
loop takes most of it up within the compliance, which is an inference and has not been run. The
tail still leads, so more diode units are the next step. Degenerating the mirrors (review R33) was
not tried. At ss, 125 °C the tail node sits at 0.25 V, and a resistor under the tail diode would
raise the bias feed's output voltage, where it loses current (failure note on the bias output
compliance). The mirror from ``vn`` to the starving devices can't be degenerated without them.
