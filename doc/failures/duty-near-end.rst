Duty bench: duty read at the buffer's pin
=========================================

The duty rows are judged at the far end of the link clock load, but the ``duty`` bench read
``clk_out``, the buffer's own pin at the near end of the π load. With the first buffer and no
offsets, the far end read 0.11 % lower than the pin at ss, -40 °C and 0.20 % lower at ss, 125 °C
(N = 18, schematic). The rising edge crossed the π load 0.26 ps and 0.47 ps slower than the falling
one there.

The bench now reads the far end (``clk_far``) for every seed and for the nominal ring. The start of
each seed is still placed by the rising edge at ``clk_out``.
