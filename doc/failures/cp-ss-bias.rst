Charge pump: top of the range lost at the bias current of the slow, hot corner
==============================================================================

The first complete sizing (16 × 2 slvt fins up with 1 kΩ, 8-fin slvt up switches, 4-fin down
switches) matched within 1.2 % over 0.30 to 0.50 V at ss, 125 °C with ``icp`` held at 5 µA. The bias
generator scales ``icp`` with T·cscale, which gives 7.3 to 8.0 µA at that corner, and its ``vpre``
of 0.49 V there puts lock at the top of the range. With 8 µA the pump bench (``ss --icp 8u``) gave
-1.0 % at 0.46 V and -13.8 % at 0.50 V, and the pulse deck -162 aC a cycle (-3.2 ps) at 0.50 V.

At 64 µA the up side spent 83 mV in the switch and 65 mV in the resistor out of the 165 mV between
``vdd`` and 0.5 V. With an ideal amplifier ``vpg`` would have had to go below ground. The down
switches, 4 slvt fins at 125 °C, also dropped up to 0.26 V and cut the current to 45 to 54 µA.

The up degeneration is now 500 Ω, the up switches 16 lvt fins, the down switches 6 slvt fins and the
amplifier loads 30 kΩ, which keeps the amplifier's output range at 8 µA. The pump bench scales
``icp`` with T·cscale unless told otherwise. At ss, 125 °C it gives a match within 0.46 % over the
range, with 50 to 58 µA of pump current. The larger steering nodes raise the charge that each pulse
shares with ``vctrl`` per millivolt of amplifier offset from 5.4 to 7.2 aC, which
``cp-offset-charge`` covers.
