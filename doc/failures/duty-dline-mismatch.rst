Duty cycle: offsets in the delay line take ss out of the window
===============================================================

The ``duty`` bench gives threshold offsets to every transistor instance of ``injmux`` and
``outbuf`` only. Twenty seeds at N = 18 with offsets on every instance of ``dline`` as well, run once
outside the bench, gave 48.46 to 53.27 % at ss, -40 °C and 46.88 to 52.43 % at ss, 125 °C at
``clk_out``, so both duty rows miss at ss (schematic). At tt, 25 °C the same run gave 48.92 to
52.38 %.

Within the ring the high time of ``x`` is the sum of one edge delay of each stage, so a starved edge
of the delay line moves the duty of ``x`` as an edge of the mux does. At tt the spread of ``x`` grew from 0.38 % to
0.71 % (one sigma) with the delay line's offsets, and at ``clk_out`` from 0.83 % to 1.02 %. The
buffer sets most of the spread at ``clk_out``. The nominal duty at N = 18 is 50.8 % at ss, -40 °C
and 49.5 % at ss, 125 °C, 2.2 % from the upper limit and 2.5 % from the lower.

Open. The bench leaves the delay line without offsets, because its 96 instances unmerged about
double the CPU of every seed.
