Lock window: thresholds outside 15 ± 4 ps at the slow and fast corners
======================================================================

The ``pfd_check`` bench on the schematic measures the lock-window thresholds at +15.2 and -12.8 ps
at tt, +20.8 and -17.3 ps at ss, and +10.7 and -8.8 ps at ff. The ±4 ps tolerance holds at tt only.

The window is a gate delay (one 42 nm lvt inverter and the flop's first stage), and gate delays
spread about 2 to 1 between the slow and fast corners, while 11 to 19 ps allows 1.7 to 1. A delay
difference between paths of two flavours narrows the spread only a little and needs more devices
than the 36 allowed.

The window is centred so that the misses at ss and ff are about equal. The early threshold sits 2 to
3.5 ps above the late one. The pump loads ``up`` with larger PMOS switches than the NMOS switches on
``dn``, so ``up`` arrives about 1.3 ps after ``dn`` for equal inputs and its edge has another shape.
