Select counter: the band search would have counted the reference
================================================================

The start-up plan runs the band search and the acquisition with ``inj_en`` low and the ring
free-running. Writing the phase-domain plant for the logic bench showed that the circuit can't do
that. With ``inj_en`` low the select counter holds ``sel`` high, so the mux gives ``x = !ref`` and
the ring follows the reference. The prescaler would then count 250 MHz divided by 8, about 4
counts in a 32-cycle window at every band, and every search would end on the fastest band with
``cal_fail``. The transistor loop bench never saw this, because it starts from a held ring and
never searches.

The counter now has a ``free`` input, driven by the logic's ``free_run``. It holds ``selb`` high
through a small pull-up and opens a wide series foot in the ``selb`` pull-down, so ``sel`` stays
low and the ring runs on ``line``. A first version ran the search with ``inj_en`` low, the count held
at zero. The held counter loads the taps differently from a counting one, and the ring ran 0.86 %
slower than with the counter counting (216.82 against 214.96 ps, band 4, 0.40 V, tt, runs
``/tmp/runs/lead/freecheck2`` and ``freecheck3``). The acquisition would then have trimmed the ring
to a frequency 0.86 % off the one it has once injection starts, most of the 1 % that injection
captures. The search and the acquisition therefore run with ``inj_en`` and ``free_run`` both high,
so the counter counts as it does in lock and only ``sel`` is held low. The period then matches the
counting ring's within 0.02 ps. A search-mode case in ``benches/select_window.py`` checks that
``sel`` stays low and that the period matches within 1 ps. The open-loop error of the loop bench at tt, N = 18 moved from
+12.16 to +12.17 ps with the wider foot in the ``selb`` stack, so the select timing is unchanged
within the bench's resolution.
