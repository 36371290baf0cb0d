Delay-line decks: a start with uic left the control path at zero
================================================================

With the tail filter in place, the search deck of the loop bench and the duty bench's search found
no period on their first point. Those decks started with ``uic``, which starts every node not named
by ``.ic`` at zero. The tail diode then charged its 200 fF filter and the mirror gates from 7.5 µA for
about 8 ns, and the reference filter's 2 pF through the bypass gate for longer, while the first point
stops after 1.5 ns.

The delay-line decks now start from the operating point with the ring nodes held at their ``.ic``
levels, which settles the control path and both filters before the ring is released. The
select-window test keeps ``uic`` because the counter's dynamic nodes leave its operating point
unsolvable at -40 °C, and takes the control path's levels from an operating point of the delay line
alone (``line.control_state``).
