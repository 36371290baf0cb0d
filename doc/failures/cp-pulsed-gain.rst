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
current, at ff, -40 °C, code 0, between -5 and 0 ps. The pump's current noise now flows through
an overlap 2.3 to 2.6 times longer, which raises its noise power in proportion, and any difference of
the up and down currents acts for that much longer (below).

A waveform run of the new schematic at tt, 25 °C, code 1 shows the currents settling inside the
overlap. At equal edges ``ndn`` returns within 3 mV of its idle level and the net current into
``vctrl`` within 1 µA of zero about 25 ps after the steering gates move, and stays there for the
last 20 ps of the pulse. With ``fb`` 10 ps late the charge rises by 405.6 aC, 1.03 times 10 ps of
the DC current.

The longer pulses broke the lock window, whose flags both read high at zero lead. Its first stage
was rebuilt with the clock device next to its dynamic node, a window device on the second stage's
pull-up and a faster data inverter, and the PFD bench then passed at tt, 25 °C and at ss and ff at
both temperature ends, with windows of +11.9/-11.6 ps at ff, -40 °C to +21.3/-22.7 ps at ss, 125 °C.

The whole change, with the model's ``Icp`` taken from the pulsed slope, was first run through a
rehearsal of CI on commit 233fb92 (schematic). The loop's first correction of a 5 ps step came within
10 % of the model's G at tt and ff and 26 % above it at ss, but:

* the static error of a 3-sigma die under mismatch grew from 7.4 to 33.7 ps to 12.5 to 63.6 ps;
* at ff the nominal static error rose from +2.48 to +3.27 ps and the spur from -40.7 to -37.5 dBc;
* the agreement on the 30 ps step read 28.4, 22.4 and 36.7 % at tt, ss and ff, with a slow tail
  after the step (about 0.85 a cycle) that the model lacks (failure note on the loop's slow tail);
* the logic bench, on plants measured again on the circuits of that commit, failed four cases, so
  the planted lock-detector fault could no longer be caught;
* CI took 146.7 CPU-minutes against the 150 allowed.

It was held back, and make-before-break drives were tried first, on netlists edited by hand from the
schematic of commit 735dd07 (pump bench's pulsed case at tt, 25 °C, code 1, about 60 CPU-s a run):

.. list-table::
   :header-rows: 1

   * - change
     - overlap (ps)
     - dQ/dw against DC
   * - none
     - 19.2
     - 2.18
   * - second driver stages skewed so that each pair's gates cross where both switches conduct: 16
       p-fins and 4 n-fins into the down side's gates, 10 p-fins and 28 n-fins into the up side's
     - 19.2
     - 1.91
   * - the same skew further, 20 and 3 fins down, 6 and 32 fins up
     - 19.2
     - 1.91
   * - the down side's skew alone
     - 19.2
     - 1.95
   * - the up side's skew alone
     - 19.2
     - 2.15
   * - ideal 10 fF on every sink and source drain (``ndn``, ``nup`` and each trim group's)
     - 19.2
     - 2.25
   * - ideal 40 fF on the same nodes
     - 19.2
     - 2.05
   * - 20 fF with the first skew
     - 19.2
     - 1.71
   * - two inverters in the reset path
     - 30.4
     - 1.12
   * - two inverters with the first skew
     - 30.4
     - 1.14
   * - two inverters with 20 fF
     - 30.4
     - 1.20
   * - four inverters
     - 39.0
     - 1.04

A waveform run of the further skew at offset 0 shows the dump gates turning back at 0.28 and 0.30 V
and the sink and source drains at 0.35 and 0.44 V, between the rails. Why it fails is inferred from
that: the switches conduct only while their gates are within about a threshold, some 0.25 V, of the
far rail. With edges of 8 to 10 ps in a pulse of about 20 ps only
the top of each gate pulse is past that level, so the conducting time grows faster than the width
at half the supply, whatever the crossing. A skew that moves the crossing toward the conducting side
slows the other edge: the dump gates then turn back at 0.28 and 0.30 V instead of reaching the rail,
and part of each pulse's current stays in the dump. A capacitor on the drains holds them during the
crossing, but the charge that the source or sink takes from it is still returned by whichever switch
conducts next, so the error only moves. The pulse must be longer than the switches' edges, which is
what the reset overlap gives.

The four inverters were then landed with the rebuilt lock window and the model's pulsed ``Icp``
(commit e0eb7c7). The logic bench keeps its plants of commit a095453: the four cases that failed on
plants measured again are the controller's (review R37, key ``controller-perturbed``), and the plants
are measured again with that work. A plant file without ``icp_pulsed`` takes the DC current.

The mismatch figure grows because the pump no longer hides the mismatch behind a steep slope. The
offset bench at tt, 125 °C (20 dies, schematic) gives a 3-sigma die of 18.12 ps with the four
inverters (commit e0eb7c7) against 7.38 ps without (commit 735dd07). A die's error is its charge at
the nominal zero divided by the slope of its charge around its own zero. That slope was 105 to
271 aC/ps without the inverters, 2.0 to 5.2 times the DC current of about 52 µA, and is 47.5 to
65.8 aC/ps with them. Error times slope, the die's charge, spreads alike in both: a sigma of 308 aC
without and 270 aC with. With one block mismatched at a time at the same point, the amplifier alone
gives a sigma of 5.09 ps and a 3-sigma die of 19.15 ps, the pump alone 1.26 and 5.63 ps, the PFD
alone 1.10 and 5.07 ps. So the amplifier's offset, which the pump's output conductance turns into a
difference of the up and down currents while both flow in the overlap, is nearly all of it. That
the charge flows in the overlap is an inference from its size: 270 aC over a 50.7 ps overlap is
5.3 µA, about 10 % of the current.
