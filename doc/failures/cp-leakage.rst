Charge pump: up switch leakage at ss, 125 °C
============================================

In the pump bench at ss, 125 °C, with ``vpre`` at 0.40 V, the idle current into ``vctrl`` is 5.9 nA
at 0.50 V, 2.4 nA at 0.46 V and 0.5 nA at 0.40 V, against the 5 nA that the static-error table allows
for leakage on the control node.

The off up switch is slvt with its gate at ``vdd``. It has the dump switch's 50 mV across it and only
0.11 V of reverse gate drive at the top of the range. The preset switch adds about 2 nA when ``vpre``
is 60 mV above ``vctrl``.

lvt up switches cut the leakage to 1 nA, but the weaker lvt pair steers late at the low end of the
range and left -21 aC a cycle at ss, 0.30 V, so slvt stayed. The pulse deck integrates over the whole
cycle, leakage included, and stays within 8 aC at every corner.
