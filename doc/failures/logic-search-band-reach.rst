Logic: the search left the slow plant in a band that cannot reach the target
=============================================================================

At ss, N = 18, the band search ended on band 1 at +6.5 % of free-running error. Every trim of the
acquisition went down, ``vctrl`` fell from 0.489 V to 0.427 V, and the error stayed at +1.09 %,
outside the 1 % that injection captures, until ``cal_fail`` (``benches/logic.py --cold-start
tests/cases/plant_ss.json --mult 18``, run ``/tmp/runs/acq/trace0``).

The table of band 1 at ss ends 50 mV below ``vpre`` at 4.549 GHz, and the plant holds the frequency
beyond the ends of its table, so 4.5 GHz lies out of reach in that band. A drawn ring would keep
slowing below the table. But ``vctrl`` 60 mV below ``vpre`` is outside the range that the table was
measured over and near the end of the pump's compliance. Band 2 sits at -1.05 % at ``vpre``.

The search keeps its rule, and a count above 4·N still keeps the bit. The slow band above the band
it ends on is always its last slow trial, so the sequencer keeps the counts of the last fast and last
slow trials and takes the slow band when its count lies nearer the target. At ss, N = 18, the
acquisition then starts on band 2 and locks in 2.89 µs (run ``/tmp/runs/acq/final_cold``).
