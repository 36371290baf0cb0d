Duty bench: CPU time over the 90 s of one run
=============================================

The first cut took 90.1 CPU-seconds at ff, 125 °C and 102.4 s at ff, -40 °C, against the 90 s that
one run of the bench may take (20 seeds for each of N = 14, 16 and 18, schematic).

All twenty seeded rings of one N shared one deck, so Newton iterated until the slowest ring had
converged. At ff, 125 °C that took 7.0 iterations for each 5 ps step, against 4.2 at ss, 125 °C.
At ff, -40 °C the 5 ps step stalled in 24 runs, and each was repeated at 3 ps.

Each seed now runs in its own deck (13.9 s for the twenty seeds of ff, 125 °C, N = 18, against
17.9 s in one deck, both at 4 ps). A run that stalls sets the step for the rest of the bench, so
ff, -40 °C goes on at 3 ps after its first stall, and the seeds start 0.35 periods before a rising
edge rather than 0.6. One run now takes 52.8 to 60.7 s, and 78.5 s at ff, -40 °C.
