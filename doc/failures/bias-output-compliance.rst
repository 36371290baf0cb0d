Bias generator: output current low at the slow, hot corner
==========================================================

With the p-mirror units made super-low-threshold devices of 168 nm length and one fin, a first
netlist of the bias gave 5.0 µA at tt, 25 °C but only 6.86 µA at ss, 0.665 V, 125 °C (transient of
the bias with diode loads, before the schematic was drawn). The current should follow
``T·cscale``, which gives 8.0 µA there, so the output was 14 % low. The core itself was within 4 %
of that scaling.

The units needed 0.41 V of gate drive at that corner, so the mirror diode sat at 0.41 V source to
drain while each output, feeding a bias diode at 0.44 V, had only 0.23 V. That is near the edge of
saturation for those devices, and the output lost current against the diode.

The units are now 84 nm long. Their gate drive is 0.29 V at tt and 0.33 V at ss, 125 °C, which also
leaves the big side of the pair 0.2 V of drain voltage there. The bias testbench on the schematic
gives 7.33 µA into the 0.44 V diode and 8.05 µA into the amplifier's 0.27 V diode at that corner.
The remaining error follows the voltage of the diode that ``icp`` feeds. At ss, 125 °C the output
falls 5 % below its value at 0.30 V when that diode reaches 0.40 V, and 10 % at 0.45 V.
