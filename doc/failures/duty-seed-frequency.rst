Duty bench: seeds with the delay line's offsets off frequency and off their bias
================================================================================

With every delay-line instance given its own offset, the first runs of the ``duty`` bench stopped at
ss at both temperature ends with "3 rising edges after 0 s, 4 needed". Seed 2 at ss, -40 °C, N = 14
ran with periods of 354 and 365 ps against the nominal ring's 285 ps, still slowing from one cycle
to the next (schematic, first buffer).

Each seed started from the nominal ring's state, bias nodes included. The offsets in the delay
line's control path (tail mirror, folded pair and the mirrors from ``vm`` to ``vn`` and ``vp``) move
those nodes. An operating point of seed 2 put ``vn`` at 0.290 V against the nominal 0.331 V. The
tail gate, behind its 1.6 pF, then follows only slowly, which the drift from cycle to cycle
suggests. Every node that
moves by less than 5 % of the supply over the nominal ring's last cycles is now left to each seed's
operating point, with the nominal level as a ``.nodeset`` guess only. Without the guess the operating
point of seed 13 at ss, -40 °C failed ("trouble with node itail").

Settled on its own bias, a seed's ring at ``vpre`` ran from 1.70 to 4.08 GHz against the nominal
3.51 GHz (ss, -40 °C, N = 14), and seed 2 at ff, -40 °C at 1.47 GHz against 3.47 GHz. The loop
would hold every die at N times the reference, so each seed's ``vctrl`` is now trimmed, by a secant
in log frequency, until its ring is within 1 % of the nominal ring's frequency in the same band,
inside the pump's compliance of 0.30 to 0.50 V. A seed that can't be held there is listed and the
bench fails. Between trim runs of one seed under 2 % apart in frequency the far-end duty moved by
at most 0.08 %, with a median of 0.02 % for each 1 % (41 pairs at ss, both temperature ends), so the
1 % window costs under 0.1 % and mostly a few hundredths.

The new buffer is slower, and at ss, 125 °C the mux edge behind the first measured rise came at the
start itself, so ``x`` lacked its fourth rising edge. Seeds now start half a period before a rising
``clk_out`` edge rather than 0.35 periods.

One run with the delay line's offsets, the trim and the unit buffer takes 213 to 439 CPU-seconds
(runs ``ss--40`` to ``ff-125`` of the work on commit 4978268, the most at ff, -40 °C at a 3 ps step).
The trim's first run at ``vpre`` gives the frequency from one cycle and is
cut short, and a ring too slow for it runs once more for twice as long.
