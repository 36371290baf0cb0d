Delay line: the tail feed carried the bias ripple into the ring
===============================================================

The first closed loop with the pair-driven delay line locked at tt, N = 18 with a static error of
+1.98 ps, but the spur rose to -30.7 dBc from -36.5 dBc. ``vctrl`` was flat within 2 µV over the
cycle, while the ring's period deviation fell steadily from +1.9 to -0.8 ps between injected edges.

The bias current comes from a capacitor switched at the reference, and its output mirror carries a
0.68 % peak-to-peak ripple at 250 MHz after the bias block's own 6 ns filter (``bias`` deck at tt).
The pump never saw it, because it conducts for tens of ps a cycle. The tail of the pair does, and
the starving current follows the tail, so the ring's frequency moved with the ripple.

The tail mirror's gate is now filtered inside the delay line, and a transmission gate closed while
``preset`` is high bypasses the filter, as it does for the reference. With 100 kΩ and 200 fF (20 ns)
the steady ramp was gone and the spur read -33.5 dBc (tt, N = 18), but the filter node recovered so
slowly from the start of the held run that the tail was still moving 128 µV a reference cycle when
the loop closed. 20 kΩ (4 ns) still cuts the ripple about sixfold (an estimate from the time
constant, not a run) and settled within the held run (9 µV a cycle at tt). The lag of the
phase-step response stayed with either filter (the failure note on the step lag).
