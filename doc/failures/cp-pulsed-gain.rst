Charge pump: pulsed charge per picosecond well above the DC current
====================================================================

The pump bench's pulsed case drives the pump, its amplifier and the lock-window load from the
``pfd`` cell, so that ``up`` and ``dn`` have the PFD's own shape, and fits the net charge of a
reference cycle against ``fb`` less ``ref`` at -10, -5, 0, +5 and +10 ps (``benches/pump.py
--pulsed``, schematic, commit 6e9de49). With the reset overlap of that commit the slope dQ/dw was
2.05 to 2.65 times the DC current at every code, corner and temperature end that ran:

.. list-table::
   :header-rows: 1

   * - corner
     - overlap (ps)
     - codes
     - dQ/dw against DC
   * - tt, 25 °C
     - 19.2
     - 1
     - 2.18
   * - tt, -40 °C
     - 18.0
     - 0, 1, 7, 15
     - 2.08 to 2.09
   * - tt, 125 °C
     - 20.2
     - 0, 1, 7, 15
     - 2.55 to 2.57
   * - ss, -40 °C
     - 23.2
     - 0, 1, 7, 15
     - 2.07 to 2.17
   * - ss, 125 °C
     - 26.1
     - 0, 1, 7, 10, 11, 15
     - 2.61 to 2.65
   * - ff, -40 °C
     - 14.4
     - 0, 1, 7, 15
     - 2.05 to 2.25
   * - ff, 125 °C
     - 16.1
     - 0, 1, 7, 15
     - 2.49 to 2.54

A waveform run at tt, 25 °C, code 1 (0.25 ps step) shows why. At equal edges ``up`` and ``dn`` are
19.7 and 19.2 ps wide at half the supply, and each edge of the steering gates takes 8 to 10 ps after
the pump's line drivers. The current into ``vctrl`` never settles at the DC current inside a pulse.
It swings from -71 µA to +75 µA (the DC current is 39.3 µA) as the gates of the two sides move at
slightly different times, and the net is +32 aC. The gates of the down side's dump and steering
switches cross near 0.3 V, below the 0.35 V of the sink drain ``ndn``, so for a few picoseconds
neither n-switch conducts. ``ndn`` falls to 0.25 V and is still 70 to 120 mV low when the steering
switch opens again. The up side's ``nup`` rises 23 mV in the same way. With ``fb`` 10 ps late,
``up`` grows by 9.4 ps and ``dn`` shrinks by 2.5 ps, and the charge rises by 849 aC, which is 1.74
times 12.4 ps of the DC current. The amplifier's disturbance adds about 1 aC over the rest of the
cycle, so it plays no part.

Part of the excess is the PFD's own. The PFD bench at tt on the same commit (about 204 CPU-s) gives
``up`` and ``dn`` 29.93 and 16.98 ps wide at a 10 ps lead and 20.26 and 18.88 ps at zero lead, so
the lagging pulse shrinks as the lead grows and the width difference moves 1.16 ps for each
picosecond of lead (1.11 to 1.36 for leads under 3 ps). Even a pump that delivered exactly its DC
current per picosecond of width would miss ±10 % against the lead. With the longer overlap below,
the waveforms of the same bench give 1.01 and 1.02 at leads of +10 and -10 ps, though the bench
itself then stops at the lock window's flags.

The cause shown is that the pulses are shorter than the time the switches and their drain nodes need
to settle, so the charge of a pulse does not grow with its width at the DC current. That the excess
comes mostly from the drain node that a break-before-make transition leaves floating, and from how
much of that node's charge a short pulse returns, is an inference from the waveforms.

A pulse stretcher in the pump's line drivers was also tried, on a netlist edited by hand, to keep
the PFD as it was: each first driver stage became a two-input gate that also took its own line
through four 1-fin slvt inverters, so that the end of every steering and dump pulse would come later
by the same amount on both sides. It made things far worse, 6.30 times the DC current at tt, 25 °C,
code 1 and 5.06 times at ff, -40 °C, code 0. The inverters delay the line by more than the PFD's
pulse is wide, so the gate most likely passes two short pulses rather than one long one, but no
waveform of it was taken. It was dropped.

The mend tried is a reset overlap long enough for the currents to settle inside it. Chains of 2, 4 and 6
1-fin slvt inverters between the reset gate of the PFD and the devices that it resets were first
added to the netlist by hand, without the junction areas that the schematic symbols give, so each
stage was faster than it is in the schematic. At tt, 25 °C, code 1 they gave:

.. list-table::
   :header-rows: 1

   * - inverters
     - overlap (ps)
     - dQ/dw against DC
   * - none
     - 19.2
     - 2.18
   * - 2
     - 30.4
     - 1.12, a miss
   * - 4
     - 39.0
     - 1.04
   * - 6
     - 47.4
     - 1.03

The same four stages gave 1.080 at ff, -40 °C, code 0 with a 28.3 ps overlap, and 1.05 to 1.08 at
code 15 at ss and ff. Two stages already missed at tt, and six lengthen the overlap at ss further
for little gain. With the four stages drawn in the schematic, with their junction areas, the overlap is
46.7 ps at tt, 25 °C, 67.0 ps at ss, 125 °C and 33.7 ps at ff, -40 °C (2.4, 2.6 and 2.3 times
before), and dQ/dw is 1.022 to 1.067 times the DC current at codes 0, 1, 7 and 15 at every corner
and temperature end, at codes 10 and 11 at ss, 125 °C and at every code from 0 to 15 at ff, -40 °C
(pump bench, schematic). The largest slope between neighbouring offsets is 1.087 times the DC
current, at ff, -40 °C, code 0, between -5 and 0 ps. The pump's up and down mismatch now acts
through an overlap 2.3 to 2.6 times longer, which raises its share of static error by that factor
and its share of noise power in proportion.

A waveform run of the new schematic at tt, 25 °C, code 1 shows the currents settling inside the
overlap. At equal edges ``ndn`` returns within 3 mV of its idle level and the net current into
``vctrl`` within 1 µA of zero about 25 ps after the steering gates move, and stays there for the
last 20 ps of the pulse. With ``fb`` 10 ps late the charge rises by 405.6 aC, 1.03 times 10 ps of
the DC current.

The longer pulses broke the lock window, whose flags both read high at zero lead. Its first stage
was rebuilt with the clock device next to its dynamic node, a window device on the second stage's
pull-up and a faster data inverter, and the PFD bench then passed at tt, 25 °C and at ss and ff at
both temperature ends, with windows of +11.9/-11.6 ps at ff, -40 °C to +21.3/-22.7 ps at ss, 125 °C.

The whole change, with the model's ``Icp`` taken from the pulsed slope, was run through a rehearsal
of CI (commit 233fb92, not landed, schematic). The loop's first correction of a 5 ps step came within
10 % of the model's G at tt and ff and 26 % above it at ss, but:

* the static error of a 3-sigma die under mismatch grew from 7.4 to 33.7 ps to 12.5 to 63.6 ps,
  because the pump's and the amplifier's mismatch now act through the longer overlap;
* at ff the nominal static error rose from +2.48 to +3.27 ps and the spur from -40.7 to -37.5 dBc;
* the agreement on the 30 ps step read 28.4, 22.4 and 36.7 % at tt, ss and ff, with a slow tail
  after the step (about 0.85 a cycle) that the model lacks;
* the logic bench, on plants measured again on the current circuits, failed four cases, so the
  planted lock-detector fault could no longer be caught;
* CI took 146.7 CPU-minutes against the 150 allowed.

The longer overlap trades the loop's gain error for a static error under mismatch about twice as
large, so it is kept apart from the landed design. A make-before-break
drive of the steering and dump switches, which would let the currents settle without a longer
overlap, is the next attempt.
