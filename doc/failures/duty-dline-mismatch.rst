Duty cycle: offsets in the delay line take the output out of the window
=======================================================================

The ``duty`` bench first gave threshold offsets to every transistor instance of ``injmux`` and
``outbuf`` only. Twenty seeds at N = 18 with offsets on every instance of ``dline`` as well, run once
outside the bench, gave 48.46 to 53.27 % at ss, -40 °C and 46.88 to 52.43 % at ss, 125 °C at
``clk_out``, so both duty rows missed at ss (schematic). At tt, 25 °C the same run gave 48.92 to
52.38 %.

Within the ring the high time of ``x`` is the sum of one edge delay of each stage, so a starved edge
of the delay line moves the duty of ``x`` as an edge of the mux does. At tt the spread of ``x`` grew
from 0.38 % to 0.71 % (one sigma) with the delay line's offsets, and at ``clk_out`` from 0.83 % to
1.02 %.

The bench now gives its own offset to every instance of the delay line too, holds each seed at the
nominal ring's frequency and reads the far end. With the buffer split into units and recentred,
``x`` alone spreads over 47.85 to 52.60 % at ss, -40 °C, 47.70 to 53.62 % at tt, -40 °C and 46.89
to 54.92 % at ff, -40 °C (one sigma 1.3 to 1.4, 1.6 to 1.7 and 2.3 to 2.4 %), while the buffer's own
share has a sigma of 0.2 to 0.7 % (run ``ss--40`` of the work on commit 4978268, ``tt--40`` and ``ff--40``, schematic).
At ff, -40 °C two seeds can't be held at the nominal ring's frequency at all (see "Delay line:
mismatched dies out of reach at ff, -40 °C").

Open. ``x`` passes 53 % at tt and ff, -40 °C before the buffer adds anything, so no inverter chain
behind the delay line and the mux as they are can meet the rows there.
