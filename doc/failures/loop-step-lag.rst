Loop: the phase-step response lags the first-order model by a cycle
===================================================================

With the pair-driven delay line the loop locks at tt, N = 18, but its response to the 30 ps
reference step no longer follows the model at its own G of 0.208. After the step the error reads
+8.28, +8.29, +7.64, +6.18, +4.31, +2.63 and +1.43 ps, where a first-order loop would give about
+5.9 and then decay by 0.79 a cycle. The model agreement reads 47 % against the 20 % row, from 13 to
15 % when ``vctrl`` drove the starving gates (``model`` bench with ``--loop``,
``/tmp/lead-runs/mloop-tt``). The start shows the same lag: +29.5, -9.1, -5.5, -5.0, -3.7 and -1.9
ps.

The lag is not between ``vctrl`` and the ring. Stepped by 0.2 mV at 0.400 V (band 4, preset low, so
both filters are in the path), the ring's period reaches 97.6 % of its change in the first whole
period after the step and 90 % within 0.42 ns, with the tail and reference filters in place or
shorted alike (``line`` bench with ``--step``, tt, schematic). The mean period of each reference
cycle in the loop run tells the same: the period follows ``vctrl`` at -2.15 ps/mV, plus a second
term that the step starts.

That term comes from the reference itself. The bias current is made by a capacitor switched once a
reference cycle, so the 30 ps step, one period 0.75 % long, lowers the current for the following
cycles: ``iline`` falls by 0.09, 0.18, 0.19, 0.14, 0.09 and 0.05 % on the cycles after the long
period (bias deck with the step against one without, tt). The tail follows ``iline``, and the ring's
period moves by -132 ps for each unit of relative tail current (α = 0.59). Through the 4 ns tail
filter this lengthens the ring's period by up to 0.20 ps (3.6 ps of error at N = 18), peaking on the
fourth cycle after the long period and decaying by about 0.7 a cycle (bias block and delay line with
``vctrl`` held, the stepped reference against a twin without the step, tt, schematic). The loop run
shows the same extra term, peaking at 0.22 ps, and a fit of its periods to ``vctrl`` and this term
leaves 3.4 fs rms over 26 cycles. The start step of -30 ps does the opposite.

A tail filter of 40 ns (``Ctail`` 1.6 pF with the same 20 kΩ) spreads the term over more than ten cycles and
lowers its peak to 0.064 ps (1.1 ps at N = 18) in the same twin deck. With it the loop reads +6.93,
+6.02, +5.00, +4.17, +3.41 and +2.75 ps after the step and a model agreement of 9.3 % (tt, N = 18, a
copy of the loop bench with a held run of 100 reference cycles), and a static error of +1.78 ps.

The loop bench's own held run of 20 cycles settles that filter once its start leaves the bias
undisturbed (the failure note on the held run and the slow tail filter), and the delay line now
takes the 40 ns filter. The loop bench then reads +6.78, +4.32, +2.40, +1.35 and +0.74 ps after the
step, settling at -0.47 ps, a model agreement of 19.5 % and a static error of +3.20 ps (tt, N = 18,
``/tmp/hold-runs/loop-tt``). The response now decays by about 0.6 a cycle, faster than the model's
0.79, where the copy with the long held run followed the model more closely. That difference has not
been traced.

With the loop-gain trim the ss loop runs at code 11 (G 0.241 in the model at its lock point). In
the rehearsal of CI on 9bdd072 its error after the 30 ps step reads +10.15, +2.74, +1.31, +0.20 and
-0.28 ps, falling by about 0.27 a cycle after the first correction against the model's 0.76, and the
agreement reads 36.0 %. tt (code 1) reads 20.5 % and ff (code 0) 23.3 %. The fast decay at ss is not
traced; the pump at code 11 carries 3.5 times the current of code 1 through groups whose switches
all toggle (failure note on the trim's switch drive).
