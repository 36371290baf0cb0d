Logic: no lock on the slow plant at N = 18 with 20 nA of leakage
=================================================================

The ``hot_leakage_ss`` case of the logic bench, the ss table with 20 nA of discharging leakage, locks
at N = 14 and ends in ``cal_fail`` at N = 18 (run ``/tmp/runs/acq/final``). It failed in 6 of 6
seeds (run ``/tmp/runs/acq/s11``). This failure is open.

The search leaves the ring at -1.05 %, 3 counts of a final window. At the 0.21 % prior the trims are
5 to 12 cycles, while the plant needs about 8.5 cycles a count and the leakage takes back about 6
cycles in every window interval. Every final window reads -3 counts. The trims never differ by the 8
cycles that the gain needs, so the difference is taken as drift at half weight, and the 4 final
windows run out (run ``/tmp/runs/acq/final_trace_ss18``).

Doubling a trim that left its error no smaller locked all 6 seeds here. But it failed 2 of 6 cold
starts at ss, N = 16, without leakage and 1 of 6 at tt, N = 18, at 20 nA (run ``/tmp/runs/acq/s12``),
so it was not kept.
