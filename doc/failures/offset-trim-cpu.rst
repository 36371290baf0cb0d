Offset bench: CPU beyond 90 s with the trimmed pump
===================================================

Before the loop-gain trim one ``offset`` run took 66 to 89 CPU-seconds. With the trim it took 159 to
246 CPU-seconds over the six points, and 183 to 285 after the PFD, the pump's line drivers and the
amplifier were split into 74 more instances (machine shared, schematic). A run inside ``signoff run``
may take about 90.

The pump held 430 of the deck's 600 transistor instances, and nearly all of the CPU is spent loading
the device equations (5.85 of 6.3 s in one run at tt, 125 °C). A compared run takes 5 to 7.5
CPU-seconds against about 3.5 before. The wider spread of the zeros and the kinked charge also send
5 to 13 of the 20 dies into a second or third run, and at ss, 125 °C ten runs went again with gear
integration ("Offset bench: runs stopped on a time step too small").

Looser numerics did not help. On one die at tt, -40 °C a run took 7.4 CPU-seconds and put the zero
at -11.29 ps, against -10.45 ps from a run at 1 aC and 2 ps steps. ``trtol=14`` and ``reltol=2e-3``
stopped with a time step too small, ``method=gear`` took 9.0 s, and a charge tolerance of 140 aC took
5.0 s but moved the zero to -11.74 ps.

This is not resolved. A run inside ``signoff run`` needs either a first guess of each die's zero
from a deck without the pump, which would save most second runs, or a pump whose charge follows its
DC current (design review, R35), which removes the kinks.
