Loop bench: the held run left a slow tail filter unsettled
==========================================================

With the delay line's tail filter at 40 ns (``Ctail`` 1.6 pF), the held run of the ``loop`` bench
ended after 36 reference cycles with ``tgate`` 4.4 mV below its operating point and rising
0.40 mV a cycle, and the ring ran at 231.2 ps against 222.2 ps in the open-loop run (tt, N = 18,
schematic). The run was stopped there. With the 4 ns filter the same held run ended with ``tgate``
moving 9 µV a cycle.

The held run started with ``uic`` from the settled bias, ``vctrl``, ``rep``, the control path and
the bench's ties and drivers, and every other node started at zero. The supply, ``vset``, the bias
block's outputs and the pump's ``vbp`` were among them, so the bias block's capacitors began with the
wrong voltage across them. In the first 20 ns ``pmirror`` moved by 586 mV, ``pgate`` by 516 mV,
``iline`` by 223 mV and ``tgate`` by 99 mV (tt, 4 ns filter, a 25 ns copy of the held run). The
4 ns filter recovered from that within the held run, and a 40 ns one needed about 100 cycles. A
held run of 100 cycles took 429 CPU-seconds instead of 124.

Setting more nodes in the ``uic`` start cannot cure it. The inner nodes of the BSIM-CMG devices
cannot be named in ``.ic``, so they start at zero, and their first step still pulled ``pgate`` to
4 mV with every other node set to the levels below (tt, -40 °C). An operating point of the whole
held loop does not converge at tt, -40 °C, with or without the bias held (gmin and source stepping
both fail).

The held run now starts from every node at the level it holds at time zero, each held by ``.ic``
through the operating point, so ngspice solves only the devices' inner nodes. The levels come from
an operating point of the held loop without the select counter, lock window, reference detector and
prescaler, whose outputs are tied as ``inj_en`` and ``pfd_en`` low hold them, and with the bias
block's inner nodes held at the end of its own run. A 0.9 ns run of the whole loop from that point
gives the nodes of the four blocks left out. Over the first 20 ns of the held run the cycle means
of ``pmirror``, ``pgate``, ``iline`` and ``tgate`` move by at most 0.25 mV at tt, ss and ff, each
at -40 and 125 °C, and at tt, 25 °C (25 ns copies of the held run at N = 18, schematic). Within
each cycle ``pgate`` carries the switched-capacitor ripple of 3 to 9 mV, the same in the first cycle
as in the fifth.

With this start the held run of 20 cycles ends with ``tgate`` moving -3.0 µV a cycle at tt and
-1.8 µV at ff, N = 18, without an extension, and the delay line takes the 40 ns filter.
