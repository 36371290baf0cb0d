Bias: pump current under mismatch beyond the loop-gain trim at ff and at tt, -40 °C
===================================================================================

The ``bias`` bench over 20 fixed seeds, with a threshold offset of 15 mV sigma on every transistor
instance of the bias block, spreads ``icp`` by 9.4 to 30.6 % sigma of its mean over tt, ss and ff at
-40 and 125 °C (``make bias-mismatch``, schematic of commit 9aac751, ``/tmp/runs/bias/mismatch``).
Every seed starts at every point. At each corner the spread at -40 °C is about twice that at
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
current (seed 11), G is then above 0.30 even at code 0, the lowest code. It reaches 0.394 to 0.421
on every band in use at ff, -40 °C, 0.306 to 0.336 on four of the five at tt, -40 °C and 0.306 at
N = 14, band 15 at ff, 125 °C. The die with the least current (seed 12) is held at every point with
codes 1 to 12, and every die is held at ss. With the plant's own slopes at every temperature the
misses fall at ff at both ends and at N = 14, band 9 at tt, -40 °C.

At ff the block without offsets already takes code 0, with G of 0.224 to 0.239 at -40 °C, so a die
with about 25 % more current leaves the range. That is under 1 sigma there. The causes inside the
block were not run. The spread grows as ``n·U_T`` falls, and the earlier run at tt, 25 °C found most
of it in the output mirror, so a weak-inversion output mirror is the likely cause. That is an
inference.

Open. No schematic was changed. Either the bias spread must come down (more or larger instances in
the output mirror and its diode) or the trim must reach below 3/4 of code 1. G does not hold at ff
or at tt, -40 °C under mismatch until one of these is done.
