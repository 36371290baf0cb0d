Loop bench: the bias collapsed at the start of the held run
===========================================================

The held run of the ``loop`` bench starts with ``uic`` from the settled inner nodes of the bias,
``vctrl`` and ``rep``, and every other node at zero. In the first version ``vpre`` fell from 0.41 to
0.09 V within 5 ns and took about 60 ns to return, and ``rep`` stood 310 mV above ``vctrl`` until the
bias had recovered, so the replica loop settled only after about 70 ns of the 100 ns hold (tt,
N = 18, schematic, run ``/tmp/exp/hold``).

The tie drivers and the bench's inverter drivers also started at zero. ``bias_en`` comes from the
high tie, so the bias was disabled for the first picoseconds and restarted from its start-up
circuit.

The held run now also sets every tie and driver node to the level it holds at time zero. The bias
then dips only for about 5 ns, while its output nodes charge, and ``rep`` settles within 1 mV of
``vctrl`` after about 45 ns (run ``/tmp/exp/hold2``). The rest of that time is the amplifier
slewing ``vbp`` up from zero.
