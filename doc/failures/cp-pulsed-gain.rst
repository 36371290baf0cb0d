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

The fix is a reset overlap long enough for the currents to settle inside it. Chains of 2, 4 and 6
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
for little gain. The schematic now has the four stages with their junction areas. The overlap is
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

The longer pulses break the lock window, whose flags both read high at zero lead (failure note on
the lock window with the longer overlap), so the overlap can't stay until that is mended.
