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
