Transistor loop: a slow tail after the 30 ps step once the pump's gain matches the model
========================================================================================

With the pump's pulsed charge brought within 7 % of its DC current (failure note on the pulsed
gain), the loop bench at N = 18 met the model's G on the 5 ps step within 10 % at tt and ff, but the
agreement on the 30 ps step got worse: 28.4 % at tt and 36.7 % at ff, from 20.7 and 19.2 % before,
and 22.4 % at ss, from 34.1 % (runs of ``benches/model.py --loop --corner C`` on the circuits of
233fb92, schematic).

After the 30 ps step at tt the compared error runs -31.21, +4.97, +4.44, +3.77, +3.13 and +2.54 ps,
so each cycle keeps 0.81 to 0.89 of the last, where the model's G of 0.220 keeps 0.78. The start from
-30 ps shows the same tail (-4.25, -3.64, -3.20, -2.81 ps). At ff the error rises again to -1.1 ps
over the last cycles before the small step. The 5 ps step, about 0.8 ns long, decays faster.

The cause is inferred, not shown. 0.85 a cycle is a time constant of about 25 ns, of the order of
the 32 ns of the delay line's tail filter, and the review of the corners work measured a reference step
turning into a ring frequency change through the switched-capacitor bias with the pump idle (review
R40). Before the pump's mend the loop's G was two to three times larger, and it covered that tail.

The landed design shows the same in the rehearsal of CI on efbba32: 29.3, 22.5 and 36.8 % on the
30 ps step at tt, ss and ff. At ff the error after the step runs +5.44, +5.34, +4.81, +4.44 and
+3.91 ps, slower than the model for four cycles, and at ss the first cycle after either step carries
about 6 % of the step beyond the model's G, which takes the first correction of the 5 ps step to
0.303 against 0.240.

The open-loop step of R40 was then built (``make feedthrough``; Transistor loop, Reference
feedthrough in the reference manual). With the pump idle a reference step leaves a one-cycle kick
and a slow part of 4.5 to 11 % of the step. Carried in the model's step response, the transfer
explains the ss excess on the 5 ps step but makes the 30 ps step agree worse at every corner, so the
tail in the closed loop has another cause besides it. The delay line's own ``vctrl`` step, with an
ideal tail feed, settles within 0.41 ns at tt, ss and ff (``benches/line.py --step --corner C``), so
it is not that. Nor is it the pump's replica loop: with ``vctrl`` held, one 30 ps cycle among equal
ones leaves 4.4 to 9 aC in the pump's next cycle, at most 0.8 % of the pulse's charge, at tt, ss and
ff. The bias's tail feed, which the delay line's step deck leaves out, is left, inferred.

Not mended. A run of the bias and the delay line together after a ``vctrl`` step is the next step
(key ``reference-feedthrough``).
