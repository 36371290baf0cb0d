Bias: pump current under mismatch beyond the loop-gain trim at ff and at tt, -40 °C
===================================================================================

The ``bias`` bench over 20 fixed seeds, with a threshold offset of 15 mV sigma on every transistor
instance of the bias block, spread ``icp`` by 9.4 to 30.6 % sigma of its mean over tt, ss and ff at
-40 and 125 °C (``make bias-mismatch``, schematic of commit 9aac751, run ``mismatch`` of the work on commit db8c37f).
Every seed started at every point. At each corner the spread at -40 °C was about twice that at
125 °C:

.. list-table::
   :header-rows: 1

   * - corner
     - sigma at -40 °C (%)
     - sigma at 125 °C (%)
     - most ``icp`` over the block without offsets, -40 and 125 °C
   * - tt
     - 25.7
     - 12.5
     - 1.61, 1.27
   * - ss
     - 21.4
     - 9.4
     - 1.49, 1.19
   * - ff
     - 30.6
     - 15.6
     - 1.76, 1.35

The pump current was scaled from the corner's measured plant by the bias output, and G was taken
with the delay line's bands and slopes measured at each point (model). For the die with the most
current (seed 11), G was then above 0.30 even at code 0, the lowest code. It reached 0.394 to 0.421
on every band in use at ff, -40 °C, 0.306 to 0.336 on four of the five at tt, -40 °C and 0.306 at
N = 14, band 15 at ff, 125 °C. At ff the block without offsets already takes code 0, with G of
0.224 to 0.239 at -40 °C, so a die with about 25 % more current leaves the range.

Cause
-----

The bench was run at ff, -40 °C with the offsets of seeds 1 to 5 and 11 applied to one group of
instances at a time and the rest left without offsets (bench functions driven from
a group-by-group script outside the project, schematic of commit db8c37f, run ``groups/ff-40`` of the work on commit 3ab8cd4,
254 CPU-s). The spread is the root mean square of ``icp`` over the block without offsets, less one.

.. list-table::
   :header-rows: 1

   * - offsets on
     - instances
     - spread of ``icp`` (%)
     - ``icp`` over the block without offsets
   * - the pair, ``NM1`` and ``NM2``
     - 16
     - 4.9
     - 0.900 to 1.028
   * - the pair's p-device ``NP1``
     - 1
     - 5.9
     - 0.900 to 1.060
   * - the mirror diode ``NP2``
     - 4
     - 24.5
     - 0.916 to 1.585
   * - the ``icp`` mirror ``NPC``
     - 4
     - 19.8
     - 0.854 to 1.399

Seed 3 of the ``NPC`` row did not find its operating point and is left out of it. The output mirror
and its diode make most of the spread, and seed 11's diode alone gives 1.59 of its 1.76. The
diode's offset enters twice, in the pair's p-ratio and in the output ratio, and both move ``icp``
the same way. The mean offset of ``NPC`` on seed 4 (14.4 mV) and its 1.40 give an ``I/g_m`` of
about 43 mV for the 84 nm units at that point, so the units sit in moderate inversion.

Degeneration alone
------------------

Source resistors on every p-branch (``NP1``, the diode and the three outputs), with the same drop
on each, and wider units to win back the drop were tried on an edited netlist of the schematic
(run ``trial`` of the work on commit 3ab8cd4, seeds 1, 2, 4, 5 and 11). They did not bring the spread down far enough:

.. list-table::
   :header-rows: 1

   * - units, resistor on four units
     - spread at ff, -40 °C (%)
     - most ``icp`` over the block without offsets
     - ``icp`` without offsets at ss, 125 °C (µA)
   * - 4 × 1 fin, none (schematic of commit db8c37f)
     - 30.6 (20 seeds, sigma)
     - 1.76
     - 7.335
   * - 4 × 3 fins, 16 kΩ
     - 24.1
     - 1.41
     - 7.112
   * - 4 × 4 fins, 12 kΩ
     - 28.5
     - 1.49
     - 7.494

With 16 kΩ the log-error of seed 4's ``NPC`` and seed 11's diode fell only by a factor of 1.6 to
1.7. The drop is set at ss, 125 °C, where the largest current meets the largest ``rscale`` and the
least room for the diode's drain and that of ``NM2``. It is 3.8 times smaller at ff, -40 °C
(``T``, ``cscale`` and ``rscale`` together), about 40 mV there against the units' 43 mV of
``I/g_m``. So degeneration that the hot corner allows gives less than a factor of two where the
spread is largest. A larger drop at ss, 125 °C took ``icp`` and ``iamp`` out of a 2 % window around
their former values (16 units with 18 kΩ gave -3.3 and -3.6 %).

Fix
---

The diode and the ``icp`` mirror are now 16 one-fin units each, so their offsets average over 16
instances, and every p-branch carries the same source drop: 12.6 kΩ on each four-unit branch
(``NP1`` of 16 fins, the diode, ``icp`` and ``iamp``, whose four units have four fins each) and
8.4 kΩ on the six-unit ``iline`` branch. The drop is 50 mV at tt, -40 °C. The resistor was chosen
between 12 kΩ, which put ``icp`` 2.2 % above its former value at ss, 125 °C, and 13 kΩ, which put
``iamp`` 2.0 % below it (run ``trial`` of the work on commit 3ab8cd4, 40 ps step). The pair and the switched capacitor
are unchanged, so the core stays in weak inversion. The block now holds 72 transistor instances
against 48.

On the mended schematic, the runs of ``make bias-mismatch`` (all six points, 20 seeds, ``--slopes``,
run ``mismatch`` of the work on commit 3ab8cd4, 2,168 CPU-s against 1,768 before) gives:

.. list-table::
   :header-rows: 1

   * - point
     - ``icp`` sigma before, after (%)
     - most ``icp`` over the block without offsets
     - G of the most ``icp``, measured slopes
     - every die held
   * - tt, -40 °C
     - 25.7, 10.5
     - 1.15
     - 0.216 to 0.236
     - yes
   * - tt, 125 °C
     - 12.5, 5.6
     - 1.09
     - 0.224 to 0.252
     - yes
   * - ss, -40 °C
     - 21.4, 9.6
     - 1.15
     - 0.208 to 0.253
     - yes
   * - ss, 125 °C
     - 9.4, 4.3
     - 1.06
     - 0.224 to 0.237
     - yes
   * - ff, -40 °C
     - 30.6, 12.0
     - 1.21
     - 0.277 to 0.299
     - yes
   * - ff, 125 °C
     - 15.6, 6.5
     - 1.12
     - 0.205 to 0.245
     - yes

Every die starts at every point, and every die is held inside 0.182 to 0.30 at every point, with the
plant's slopes as well as the measured ones. The margin at ff, -40 °C is small. Seed 6 needs code 0
there and gives G of 0.299 at N = 14, band 4.

Without offsets, ``icp`` stays within 1.9 % of its former value at every point. ``iamp`` and
``iline`` fall by 3.4 and 2.6 % at tt, 125 °C and by 3.3 and 3.0 % at ff, 125 °C, and stay within
2 % elsewhere. The pair's current did not fall there (``tail`` moved by -0.6 % at tt, 125 °C). The
former outputs ran above their share by their loads' drain voltage (``iamp`` 4.8 % above ``icp``
at tt, 125 °C, now 1.8 %), and the degenerated branches follow that voltage less. Restoring the two
values would take a smaller drop on their branches than on the diode's, which this fix does not do.
That is open.

