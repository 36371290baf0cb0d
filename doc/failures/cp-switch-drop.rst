Charge pump: steering switch drop at the top of the range
=========================================================

The first sizing used 2-fin slvt steering switches. In the DC sizing deck at tt, 25 °C (schematic
netlist, ``vctrl`` held from 0.30 to 0.50 V) up and down matched within 0.06 % up to 0.40 V, then
drifted to -0.7 % at 0.46 V and -10 % at 0.50 V.

Each switch dropped about 0.18 V at 38 µA, which left the up sources in triode. The amplifier drove
``vpg`` down to 0.27 V, below the floor its tail allows with 0.5 V at its inputs, and ``vrep`` fell
28 mV short of ``vctrl``.

The up switches are now 16 lvt fins and the down switches 6 slvt fins, which drop about 40 mV at
60 µA. The pump bench gives a match within 0.02 % over the range at tt and ff and within 0.46 % at
ss, 125 °C.
