Charge pump: up switch leakage at ss, 125 °C
============================================

With slvt up switches the idle current into ``vctrl`` at ss, 125 °C reached 5.9 nA at 0.50 V with
8 fins (pump bench, ``icp`` 5 µA, ``vpre`` 0.40 V) and 10 nA with the 12 fins that the corner's bias
current needs. That is above the 5 nA that the static-error table allows for leakage on the control
node, and at 0.50 V it added 39 aC a cycle to the pulse charge.

The off up switch has the dump switch's drop, about 50 mV, across it and only 0.11 V of reverse gate
drive at the top of the range. The preset switch adds about 2 nA when ``vpre`` is 60 mV above
``vctrl``.

The up switches are now 16 lvt fins, which give the same drop. The pump bench gives 1.2 nA at 0.50 V
and 0.5 nA at 0.46 V at ss. lvt steers later at the low end of the range, which shows as -16 and
-17 aC a cycle (0.41 and 0.30 ps) at 0.30 V at tt and ss.
