Charge pump: the trim bench's idle sweep settled in a wrong state at tt, -40 °C, code 10
========================================================================================

The pump described here, with its off trim groups parked, was built on commits fa77b2b to 6d8bac7 and not kept, because it moved the ss loop's spur over its limit (failure note on the parked trim groups). With the group buffers (commit 6d8bac7), the trim bench at tt, -40 °C reported a ratio error of
99.99 %, a match of 200 % and ``vrep`` 33.8 mV from ``vctrl`` (schematic). Every code but 10 gave the
expected currents. At code 10 the idle sweep converged without an error to ``vpg`` at 0.68, 0.51 and
0.47 V for 0.34, 0.40 and 0.46 V (0.45 V at the codes on either side), and the up sweep then read
0.008 µA at 0.34 V with the sources held nearly off.

The same bench on commit fa77b2b with the new amplifier gives the correct state at code 10, so the
start depends on the drive, but the state is a start problem of the bias diode like the others. The
same idle deck with ``.nodeset v(icp)=0.3`` gives ``vpg`` at 0.449, 0.447 and 0.445 V at code 10 and
the same solution as before at the other codes. The bench's retry does not catch it, since the deck
does not fail.

The pump bench's sweep now runs the idle deck again with that start when ``vrep`` lies more than
10 mV from ``vctrl`` at any case. The trim bench at tt, -40 °C then gives a ratio error of 0.004 %, a
match of 0.004 %, ``vrep`` within 0.05 mV of ``vctrl`` and an idle current of at most 0.05 nA (110
CPU-s), and at ss, 125 °C, where no case strays, the same figures as before. Note that the check sees
only a state that moves ``vrep``. At 0.40 V the wrong state held ``vrep`` within 0.6 mV with ``vpg``
60 mV high, and it was caught only because the sweep had started at 0.34 V.
