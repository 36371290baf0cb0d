Loop bench: CPU time of the whole transistor loop
=================================================

A timed two-cycle slice of the first whole transistor loop at tt projected 2,654 s of CPU for the 56
reference cycles, over the 30 minutes that one corner may take (``loop --slice``, schematic, with
eight other simulations sharing the machine). Every repeated instance that averages mismatch is an
exact copy in a run without mismatch, yet each costs a full BSIM-CMG evaluation at every Newton
iteration of every 1 ps step.

The bench merges instances that share every terminal, model and size into one device with a
multiplier, which the model scales exactly (a unit test compares both forms in ngspice), and the
held control inputs come from two tie drivers in place of one driver each. The delay line drops
from 96 to 34 evaluated devices, the pump from 80 to 19 and the amplifier from 40 to 6. The runs
with mismatch keep every instance.

With the pair-driven delay line the closed run alone took 874 to 954 CPU-seconds at a 2 ps largest
step, and the whole loop run up to 1,516 (rehearsal of CI on d738c93), over the 20 CPU-minutes that
one run may take. The open and closed runs now start at a 3 ps largest step and fall back to 2 ps
and 1 ps on a timestep failure. At tt, N = 18, from the same held start (``loop`` bench on f5ac59f,
schematic), every compared error moved by at most 0.05 ps against the 2 ps run, the static error
from +2.32 to +2.37 ps, the spur from -34.29 to -34.03 dBc and the period deviations by at most
0.05 ps, while the closed run fell from 876 to 548 CPU-seconds and the whole run to 806.
A 4 ps step stopped with a timestep too small and is not used.

In the rehearsal of CI on 9bdd072, with the trimmed pump, the 40 ns tail filter and several benches
sharing the machine, the five loop runs took 1,024 to 1,347 CPU-seconds, 95 of the 159.8 CPU-minutes
of the whole of ``.ci/run``. The model is compared on the phase step at N = 18 alone, so the runs at
N = 14 and 16 now stop 8 cycles after the start error has settled, without the step (18 compared
cycles in place of 28), and the noise bench's kicked pairs start at 0.9 ps, because the ring's pair
stopped on a timestep too small at 1 ps and ran again.
