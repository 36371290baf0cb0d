Delay-line decks: a start with uic left the control path at zero
================================================================

With the tail filter in place, the search deck of the loop bench and the duty bench's search found
no period on their first point. Those decks started with ``uic``, which starts every node not named
by ``.ic`` at zero. By its values, not by a saved waveform, the tail diode then charged its 200 fF filter and the mirror gates from 7.5 µA for
about 8 ns, and the reference filter's 2 pF through the bypass gate for longer, while the first point
stops after 1.5 ns.

The delay-line decks now start from the operating point with the ring nodes held at their ``.ic``
levels, which settles the control path and both filters before the ring is released. The
select-window test keeps ``uic`` because the counter's dynamic nodes leave its operating point
unsolvable at -40 °C, and takes the control path's levels from an operating point of the delay line
alone (``line.control_state``).

At ss, -40 °C the operating point with the ring nodes held failed for one point of the ``line``
bench's deck in the rehearsal of CI (``Transient op failed``), and the bench stopped. A deck whose run
fails now runs again with ``uic`` from the control path's own operating point (``control_state``),
which the delay line alone solves at every corner. At ss, -40 °C that run gives 1.50 to 5.97 GHz and
an overlap of 43.8 % (``line`` bench, 274 CPU-seconds with the failed first run).
