Logic: a gain learnt from changes that the quantisation hides
==============================================================

Learning the gain from every trim of 8 cycles or more, the first short pair included, failed 4 of
the 24 tt cold starts at 5 and 20 nA of leakage in a sweep of 4 seeds (run ``/tmp/runs/acq/s2``). At tt,
N = 14, 5 nA, the two short windows read +2 and +1 counts, so a trim of 17 cycles seemed to move the
ring by a quarter of its 8 counts. The gain became 4.25 cycles a count against about 2, and the next
trim overshot to -3.5 % (run ``/tmp/runs/acq/t2``).

A short window counts to one part in 4·N, four counts of a final window, so a change between
short windows is mostly quantisation. Drift at 20 nA moves the ring by about 4 counts of a final
window in each window interval as well. The gain is now learnt from a single trim only from the
first final window on, only when the trim should have moved the error by 8 counts (after a short
window) or 6 (after a final one), and only when the new gain lies outside 5/8 to 8/5 of the one in
use. The tt tables at 0, 5 and 20 nA then locked in 54 of 54 cold starts (run
``/tmp/runs/acq/s8``).
