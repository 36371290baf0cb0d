Select bench: the centred reference was not centred
===================================================

The select-window bench placed its references N free-running periods after the restart edge. Two
things moved them off the ring's own edge at tt, N = 18, band 5 (runs under
``/tmp/doublet-runs``, schematic):

- The free-running period came from 3.6 ns after a restart from the hold state, 226.87 ps, while the
  ring settled to about 227.5 ps over the next 8 ns. Its control path moved by under 1 mV (``vn``
  and ``vm``), and the floating bottom plates of the open bank switches by about 40 mV (``s3``). The
  second reference came 11 ps early (``base``).
- The first period after the restart carries the stages' memory of the long hold. With a settled
  period the references still came 15 to 25 ps after the replaced ``line`` edge (``sel-C``), where
  the loop bench holds them 10.3 ps after it (``loop-tt-C``).

The bench now runs the search mode for 10 ns first, starts every later run from the control path's
mean levels over the last 2 ns of it, and takes the period from its last 18 periods, which include
the counter's load in its last state. Each case runs one injection that is not checked. A first
case at zero offset measures ``fb`` less ``ref_pfd``, with ``refin`` in the deck as in the core, and
every case moves its references by that amount, so the offsets are taken from the point where the
phase detector sees no error, as the loop holds it. Worked by hand on the second injection of
``sel-C``, that correction predicts +0.39 ps for the period ending on the injected edge (less the
0.45 ps that the loop leaves at the phase detector), against +0.18 ps in ``loop-tt-C`` for the same
circuit, and the bench gave -2.41 ps for the period after it against -2.26 ps in the loop.
