Logic: the acquisition trimmed with the typical gain at every corner
=====================================================================

The cold start of the logic bench on the measured slow and fast plants
(``benches/logic.py --cold-start tests/cases/plant_ss.json`` and ``plant_ff.json``) ended in
``cal_fail`` at N = 14 and 18 at both corners and locked only at N = 16, in 3.03 µs at ss and 2.33 µs
at ff (runs ``/tmp/runs/acq/base_cold_ss`` and ``base_cold_ff``).

Every trim assumed 0.21 % of frequency a cycle. The plant's acquisition step in the band that the
search picks is 0.04 to 0.07 % at ss, 0.16 to 0.23 % at tt and 0.29 to 0.38 % at ff, depending on the
band, N and the side of ``vpre``. At ff, N = 18, a trim of 33 cycles took the ring from +7.7 % to
-4.8 %, and the later windows swung between +5.4 % and -4.8 % until the 4 final windows ran out
(run ``/tmp/runs/acq/trace0``). At ss each trim moved the ring by a quarter of the assumed step. The
drift estimate took up the rest, as in the failure note on the drift gain, and failed the same way.

The acquisition now learns its gain from the windows it measures. It starts from the 0.21 % prior
and replaces it where a trim was large enough for its effect to stand clear of the count
quantisation, or where two trims that differ by at least 8 cycles give the gain and the drift
together. The trim cap was raised from 63 to 127 cycles for the slow corner. The six cold starts
then locked in 2.30 to 3.15 µs (run ``/tmp/runs/acq/final_cold``).
