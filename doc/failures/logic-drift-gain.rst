Logic: the drift estimate took up the trim's gain error
=======================================================

On the tt band table at 20 nA of leakage, 3 of 20 seeds at N = 18 ran out of their 4 final windows
and set ``cal_fail`` (run ``/tmp/runs/logic/sweep/t20``). In the failing seeds the learnt drift grew
from -8.0 to -12.7 steps over two windows and the fourth window overshot by +3.3 steps
(run ``/tmp/runs/logic/sweep/tr1``).

The plant's acquisition step at ``vpre`` in the band that the search picks is 0.163 % at N = 18,
against the 0.21 % that the trim assumes, so a trim of 16 cycles moves the ring by only about 12 of
the assumed steps. The difference between a window and its prediction holds that shortfall as well
as the drift. Taking each difference whole made the learnt drift an integrator that rings with a
loop gain below one.

The first difference is still taken whole, and later ones at half weight. A model of the final
windows with count quantisation, gains from 0.75 to 1.15 and drifts up to 12 steps a window cut the
failures from 3,352 to 1,380 in 32,000 trials (``/tmp/runs/logic/acq_model2.py``), and the tt table
then locked in 90 of 90 seeds at 20 nA (run ``/tmp/runs/logic/sweep/u20``).
