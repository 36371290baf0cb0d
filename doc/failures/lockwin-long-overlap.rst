Lock window: both flags raised at zero lead with the longer reset overlap
=========================================================================

With four inverters in the PFD's reset path (failure note on the pulsed gain) the PFD bench stops
at tt, ss and ff with wrong flags at a lead of 0 ps. ``early`` and ``late`` are both high when they
are read on the falling reference edge (``benches/pfd_check.py``, schematic, about 228 CPU-s a
corner).

A waveform run at tt, 25 °C with zero lead shows the cause. Each flag is a dynamic flip-flop
clocked by the other side's pulse, and its data is the own side's pulse delayed by about 15 ps.
While ``dn`` is high, the first stage's ``x_early`` is left floating high and the second stage's
``y_early`` follows it only through a p-device. In both runs ``early`` first falls correctly, by
about 70 ps after the reference edge. With the old 19 ps pulse, ``dn`` fell about 8 ps after the
delayed ``up`` began to rise, and by then ``x_early`` had sagged only to 0.51 V, so ``y_early``
peaked at 0.29 V and ``early`` stayed low. With the 47 ps pulse, the delayed ``up`` rises fully while
``dn`` is still high. ``x_early`` sags to 0.38 V and stays there for about 30 ps, ``y_early``
charges to 0.63 V, and that pulls ``qb_early`` to ground and raises ``early`` again as the pulse
ends. ``late`` rises at the same moment.

The old pulse held by a small margin. Two changes of the lock window were tried on a netlist edited
by hand, with the PFD bench at about 220 CPU-s a corner. A weak rvt p-device (l = 42 nm, 1 fin) from
``vdd`` to ``x``, gated by ``y``, on each side, held the flags right at tt and ff, with thresholds
of +17.5 and -17.0 ps at tt and +14.4 and -12.6 ps at ff (+14.0 and -14.5 ps before at tt). At ss,
where the pulses are 64 to 93 ps wide, both flags were raised at a lead of -30 ps. Adding a weak
n-device from ``y`` to ``vss``, gated by ``x``, passed the flags at 0, ±10 and ±30 ps at ss, but the
window sweep found no clean threshold for ``late``. Neither is in the schematic.

Fix
---

Three changes on each side of ``lockwin`` (PFD bench at tt, 25 °C, ss and ff at -40 and 125 °C,
schematic with the four inverters in the PFD, about 235 CPU-s a point):

#. The clock device of the first stage now sits next to ``x``, with the data device below it, so
   ``x`` is cut off from the stage's inner node for the whole pulse and keeps its sample. On its
   own, with a three-inverter window device (below), tt and ff, -40 °C passed (thresholds
   +21.0/-21.5 and +14.9/-14.6 ps), but the data device now empties the inner node as well, and at
   ss, 125 °C a -30 ps lead raised no ``late``.
#. A p-device in series with the second stage's pull-up, gated through three 1-fin lvt inverters
   from the clock, lets ``y`` follow ``x`` only for three inverter delays after the sampling edge.
   ``x`` falls when the pulse ends, and the pull-up is then already off, so it can't reach ``y``.
#. The inverter that delays the data and so sets the window has a 21 nm slvt pull-up in place of
   the 42 nm lvt one, which takes back the delay that the first change added. With a 21 nm lvt
   pull-up the ss, 125 °C window lay beyond the 24 ps that the bench sweeps.

The PFD bench then passed at every point:

.. list-table::
   :header-rows: 1

   * - point
     - overlap (ps)
     - early threshold (ps)
     - late threshold (ps)
   * - tt, 25 °C
     - 46.6
     - +16.0
     - -16.5
   * - ss, -40 °C
     - 56.8
     - +19.1
     - -21.5
   * - ss, 125 °C
     - 66.4
     - +21.3
     - -22.7
   * - ff, -40 °C
     - 33.6
     - +11.9
     - -11.6
   * - ff, 125 °C
     - 38.9
     - +12.9
     - -11.6

The window still spreads about 2 to 1 between ss and ff, as before the change (key
``pfd-corners``).
