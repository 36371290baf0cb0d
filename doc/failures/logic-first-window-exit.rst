Logic: exit at the first final window handed over a leaky ring
===============================================================

With 20 nA of discharging leakage the controller handed the ring over at -1.05 % (N = 18) and
-1.15 % (N = 14) of free-running error, outside the 1 % that injection captures, and at N = 14 it
never locked (``benches/logic.py`` on a synthetic band table, run ``/tmp/runs/logic/dev1``, and 0
locks in 20 seeds at N = 14, run ``/tmp/runs/logic/sweep/a20``). In both runs the acquisition ended
on its first final window with an error of -1 count.

No drift had been learnt at that point, because the drift comes from two consecutive final windows.
The window's count is the average over its 128 cycles, and the hand-over comes about 85 cycles after
the middle of the window, over which 20 nA moves the ring by about 0.9 %. The traces of the
acquisition showed the ring at -1.19 % at the end of the window after a count of -1.

The acquisition now ends only from the second final window on, so every exit carries a learnt drift
into its last trim. At 20 nA all 60 seeds on the synthetic table then locked (run
``/tmp/runs/logic/sweep/b20``), and after the change to the drift estimate in
the failure note on the drift gain, so did 90 seeds on each table, with the hand-over within 0.6 % (runs
``s20`` and ``u20``). The cold start takes one final window longer, 2.2 to 2.5 µs against 1.7 to
1.9 µs.
