Delay line taps far from 50 % duty
==================================

With the bank switch between the stage output and the capacitor, the taps ``t1`` and ``t3`` ran at
43.0 % and 41.9 % duty in band 15 at ``vctrl`` = 0.40 V (tt, 25 °C, ring of the ``line`` bench
with its loads). With a mux of 12 p-fins, ``x`` itself ran at 47.1 % in band 9 and 42.4 % in
band 15, against the 50 % that the output buffer is sized for.

An n-channel pass switch lets the bank capacitor follow a rising output all the way through the
switching point, but on a falling output it holds the capacitor off until the output drops below the
level the capacitor reached, about ``vdd`` less a threshold. Every stage therefore rose later than it
fell, by some 25 ps in band 15. The mux added 7.8 ps of its own, because its stacked p-devices were
weaker than its n-devices.

The switch now connects the bottom plate to ``vss``, so a closed bit loads both edges alike, and the
mux p-devices have 16 fins against 12 n-fins. The ring of the ``line`` bench then gives these duty
cycles:

===========================  ======  ======  ======  ======  ========
case                         ``x``   ``t1``  ``t2``  ``t3``  ``line``
===========================  ======  ======  ======  ======  ========
tt, 25 °C, band 7, 0.40 V    50.0 %  49.6 %  49.9 %  49.5 %  49.9 %
tt, 25 °C, band 15, 0.40 V   50.0 %  49.6 %  49.8 %  49.4 %  49.9 %
ff, -40 °C, band 15, 0.30 V  50.3 %  51.3 %  49.0 %  50.6 %  49.1 %
===========================  ======  ======  ======  ======  ========
