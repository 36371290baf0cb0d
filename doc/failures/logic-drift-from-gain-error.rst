Logic: a drift learnt from a trim with the wrong gain
======================================================

With the gain learnt only from large trims, the fast plant at N = 14 failed 3 of 6 seeds without
leakage (run ``/tmp/runs/acq/s9``). In seed 101 the first final window read +3 counts and a trim of
6 cycles at the 0.21 % prior took the ring to -2 counts. That trim was too small to teach a gain, so
the difference became a drift of -4.6 cycles a window, and the next trim of 9 cycles overshot to
+2.35 % (run ``/tmp/runs/acq/t9``). The same happened at tt, N = 16, seed 41, on the upper side of
``vpre`` where the gain is 1.5 times below the prior (run ``/tmp/runs/acq/v7_full``).

One pair of windows cannot tell a gain error from drift. Two consecutive pairs can, because drift
adds the same change to both. When their trims differ by at least 8 cycles and the difference in
change is clear of the quantisation, the gain is taken as the ratio of the two differences and the
drift as the whole remainder of the later pair. The fast plant at N = 14 then locked in 6 of 6 seeds
and the tt tables stayed at 54 of 54 (run ``/tmp/runs/acq/s11``).
