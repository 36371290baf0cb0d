Replica amplifier: tail mirror mismatch latched the replica loop
================================================================

In the first mismatch run (60 seeds at 15 mV, tt, 25 °C, idle operating point at ``vctrl`` 0.40 V)
three seeds ended with ``vrep`` at 0.45, 0.62 and 0.63 V, the last two with ``vpg`` near 0.2 V.
Power-up transients of those seeds ended in the same states.

The ``ibias`` diode and the tail were single weakly inverted devices (lvt 42n, 16 fins), so their
offset moved the tail current by a factor of 0.6 to 3.4. At 17 µA the load resistors took the mirror
node down to 0.14 V, the input device on that side left saturation and the amplifier lost its gain.

The diode and the tail are now two 1-fin units each of lvt at 84n. The lower gm/Id keeps the tail
current within about 20 % (one sigma), and the tail still gives about 70 % of its current at the
70 mV it keeps with 0.30 V at the inputs at ff. 100 seeds at each of tt, ss and ff, with the corner's
bias current, settle with ``vrep`` within 22.5 mV of ``vctrl``, and power-up transients of ten seeds
at ss settle where the DC solution lies.
