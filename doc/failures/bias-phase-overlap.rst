Bias generator: switched-capacitor phases overlapped on the rising reference edge
=================================================================================

The first phase generator of the bias was a single inverter with a low threshold (a strong
super-low-threshold n-device against a weak p-device). Its output drove the switch that empties
``Csw``, and ``ref`` itself drove the switch that connects ``Csw`` to ``tail``. In a transient of
that first netlist of the bias, at ss, 0.665 V, 125 °C and at ff, 0.735 V, -40 °C, both switches
had more than 0.3 V of gate drive at once for 3 to 8 ps on every rising reference edge, so charge
from ``tail`` went straight to ground and the resistor value depended on edge rates.

After the previous falling edge ``Csw`` is empty, so the switch to ``tail`` has its source at ground
and turns on as soon as ``ref`` passes its threshold. The inverter had not yet pulled its output
down at that point, because a low switching threshold only helps on the falling edge of ``ref``.

``phi2`` is now ``nor(ref, phi1)`` and ``phi1`` comes from ``ref`` through two inverters, the second
with a 42 nm pull-up. ``phi2`` can only rise after ``phi1`` has fallen, and on the rising edge
``ref`` pulls ``phi2`` down two gate delays before ``phi1`` rises. Transients of the schematic at
both corners show no interval with both gates above 0.2 V. The generator costs eight transistors
instead of two.
