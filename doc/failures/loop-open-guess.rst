Loop bench: a free-running guess outside the select window's reach
==================================================================

At ff, -40 °C the loop bench took the lock point 27 mV below the search's guess, from an open-loop
error of -1879 ps. The ring in the whole loop ran 228.2 ps a period at the guess, 2.7 % slower than
the 222.2 ps target, because the search deck loads the taps with stand-in inverters rather than the
select counter and the buffer. Over 18 periods that is 108 ps, more than the quarter period that the
select window follows (review R3), so the replaced edge was taken from the wrong reference edge.

The open-loop run now also measures the ring's own period before the first replaced edge. Where
that period misses the target by more than a quarter period over N cycles, the guess is moved by
the measured period and the delay line's slope, and the open-loop error is taken again. At ff the
moved guess gave +8.1 ps and a lock point 1.7 mV above the search's guess.
