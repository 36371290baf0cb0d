Charge pump: steered replica left vrep floating in the reset overlap
====================================================================

The pump dumps the off current of its up source and down sink into ``vrep``. With the replica
switches always on, a steady up-alone or down-alone state leaves the full pump current unbalanced in
``vrep``, and the amplifier answers by moving ``vpg``. A variant that turned each replica half off
while the opposite side pumped kept those states balanced, but in the reset overlap it left ``vrep``
with no device on it. In the pulse deck (up and dn both 20 ps at 250 MHz, tt, 25 °C) the switch edges
kicked ``vrep`` by 17 mV, the kick reached ``vpg`` through the compensation, and the up sources lost
current during the pulse. The net charge was -47 to -64 aC a cycle (1.2 to 1.6 ps at 39 µA).

The replica switches are always on again. With only 100 fF from ``vpg`` to ``vrep`` the same deck
still gave -27 aC at 0.50 V from a 6 mV kick, so ``vrep`` now carries 1 pF and the compensation is
300 fF, and a pulse moves ``vrep`` by well under 1 mV. The pump bench gives -17 to +4 aC a cycle at
every corner.

A steady single-sided state still unbalances ``vrep``. The PFD never holds one side on for more than
tens of picoseconds while the loop runs, so the pump bench opens the loop and holds ``vpg`` and
``vrep`` at their idle values to measure up alone and down alone. A bench that measures the two
currents with the loop closed reads the replica's correction, not the pump.
