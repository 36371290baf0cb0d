Logic: the trim arithmetic misses 250 MHz on the slow library
=============================================================

The first run of the controller through the stock OpenROAD flow (asap7, slow and fast library corners,
5 % derate) ended with a setup slack of -1.740 ns at the slow corner on 27 endpoints, every one in the
sequencer: ``acq_dn``, ``acq_up``, ``remaining``, ``icp_trim``, ``state`` and ``previous_trim``. The
path starts at the window count, runs through the trim's error, its clamp, the 10 by 12 bit product
with the gain, the drift terms and the trim's magnitude, and ends on the trim registers, all in the
one cycle of the ``CALC`` phase (5.86 ns of data arrival against 4.12 ns required, timing report of
the routed design). The flow's repair could not recover it. The platform maps every adder onto chains
of full-adder cells, whose ripple runs through four or five 24-bit sums in series.

Two changes close it, each of which alone does not. On the synthesised netlist the slack at the slow
corner is -2.21 ns as it was, -0.13 ns with yosys's own parallel-prefix adders in place of the
full-adder chains (``ADDER_MAP_FILE`` left empty in the flow's configuration), -0.77 ns with the trim's
error, level and steps registered and the full-adder chains kept, and +1.04 ns with both.

A pipeline register that adds a cycle to each window moved the logic bench's lock times: the case
R7 at -2.0 % with hot leakage then locked in 4.31 µs against 3.75 µs and failed. The registers
now load, at the same edge as ``window_count`` and ``gain``, the values that these take: the count as
``MEASURE`` ends, the divided gain as ``DIVIDE`` ends and the doubled gain in ``CALC``, the only way in
which ``CALC`` follows itself. No phase gains a cycle, and the logic bench's 464 checks give the same
result and the same detail, lock times included, as before (``benches/logic.py`` on the working tree
against the rehearsal of CI on 99c58bb, compared check by check).
