Loop: the phase-step response lags the first-order model by a cycle
===================================================================

With the pair-driven delay line the loop locks at tt, N = 18, but its response to the 30 ps
reference step no longer follows the model at its own G of 0.208. After the step the error reads
+8.28, +8.29, +7.64, +6.18, +4.31, +2.63 and +1.43 ps, where a first-order loop would give about
+5.9 and then decay by 0.79 a cycle. The model agreement reads 47 % against the 20 % row, from 13 to
15 % when ``vctrl`` drove the starving gates (``model`` bench with ``--loop``,
``/tmp/lead-runs/mloop-tt``). The start shows the same lag: +29.5, -9.1, -5.5, -5.0, -3.7 and
-1.9 ps.

``vctrl`` itself moves as the pump's charge says (0.18 mV on the step cycle), and the held run's
lock point agrees with the closed loop's within 0.3 mV, so the static gain is right and the lag lies
between ``vctrl`` and the ring's period. The first tail filter (100 kΩ) left the tail still moving
when the loop closed and was replaced (Delay line: the tail feed carried the bias ripple), but the
lag stayed with the 20 kΩ filter. The poles of ``vm``, ``vn``, ``vp`` and the tail estimated from
their capacitance and transconductance all lie under 0.1 ns, so none of them explains a lag of one
reference period. The cause is not found yet. The next runs save the control path's nodes through the
step, and the model gets the measured transfer from ``vctrl`` to the ring's period if the lag is the
circuit's own.
