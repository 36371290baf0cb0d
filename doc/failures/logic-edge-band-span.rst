Logic: band 15 at ff, 125 °C was given up before ``vctrl`` could reach 3.5 GHz
==============================================================================

On the plants measured at ff, 125 °C (``make plant-hot``, schematic) the cold start at N = 14 ended
in ``cal_fail`` 0.92 µs after reset at 0.735 V and at 0.665 V, and never locked. Band 15 runs
3.669 GHz at ``vpre`` at 0.735 V and 3.664 GHz at 0.665 V, 4.8 and 4.7 % above 3.5 GHz, so every
search trial read fast and the search ended on band 15 as an edge band. The first acquisition window
found it still fast by more than 1 %, and the capture rule set ``cal_fail`` at once. The ring meets
3.5 GHz about 5 mV below ``vpre`` in that band, well inside the 20 mV either side of ``vpre`` over
which the range rows are judged. The cold starts at tt, 25 °C, ss, 125 °C and ff, -40 °C never reach
this edge, and no cold start had run on a plant measured at ff and 125 °C.

The rule now lets the acquisition move ``vctrl`` across that span first. The sequencer counts the net
acquisition cycles since ``preset`` fell, and an edge band fails only when its error still points
past the bank by more than 1 % after 90 cycles towards the target, which is 20 mV at the largest
acquisition step of the measured plants (0.222 mV a cycle at ff, 0.735 V, 125 °C). N = 14 then locks
in 3.25 µs at 0.665 V and 3.76 µs at 0.735 V with ``vctrl`` 5.3 and 4.9 mV below ``vpre``, and the
cases with every band 10 % fast or slow still end in ``cal_fail`` (logic bench). The cold starts at
N = 14, 16 and 18 on the plants of tt, ss and ff at 125 °C and both supply ends stay in the logic bench.
At twice the wire load the cold start at ff, -40 °C, N = 18 now locks on band 0, which runs 3.3 %
slow at ``vpre`` there, with ``vctrl`` 1.9 mV above ``vpre`` (``make wire2`` on commit 68ea96a). It
had ended without lock on 99c58bb. That the old rule's first window caused that is inferred from the
band's error at ``vpre``; the old rule was not run again at twice the wire load.
