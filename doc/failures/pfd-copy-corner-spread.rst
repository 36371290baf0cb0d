PFD input copies: the reference copy slows more than the mux at ss
==================================================================

With the quarter-size copies ahead of the PFD (no copy of ``Nml5``, a 4 and 3 fin slvt inverter as the
load), the select-window bench at zero offset, N = 18, gave a skew of -0.15, +1.61 and +1.39 ps at ss,
tt and ff (runs ``pH1-ss``, ``pH1-tt`` and ``pH1-ff``, schematic). The line copy follows the mux's line
path over the corners (26.9 and 21.5 ps against 28.1 and 22.1 ps at ss and tt), but the reference copy
takes 19.2 and 13.2 ps against 19.4 and 14.6 ps for the mux. It slows by 46 % from tt to ss where the
mux's reference path slows by 33 %.

Two changes did not narrow the spread. Copies at half the mux's size, which halve the share of the wire
loads on their nodes, gave +0.13 and +1.63 ps at ss and tt (``pJ-ss`` and ``pJ-tt``). With ``Nml5``
taken out of the mux, the mux's reference path slowed by 28 % and the skew moved to -3.06 and -0.13 ps
(``pM-ss`` and ``pM-tt``), so ``Nml5`` is not what keeps the mux's reference path fast at ss.

The likely cause, not yet checked, is the load on ``x``. The delay line's input stage is current
starved, and its sources follow its input, so its gate load differs from that of the plain inverter
on the copies of ``x`` and changes with the corner. A load inverter with a 6-fin p-side and a 3-fin
n-side, whose higher threshold makes the slow fall of the line copy cost less against the sharp fall
of the reference copy, moved the skew to -0.57, +1.39 and +1.23 ps (``pN-ss``, ``pN-tt`` and
``pN-ff``). That circuit is kept. A copy of the delay line's input stage with its own bias would need
the bias nets in ``refin`` and ``selcnt``.
