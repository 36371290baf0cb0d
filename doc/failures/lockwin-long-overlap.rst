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
window sweep found no clean threshold for ``late``. Neither is in the schematic. The lock window
needs flip-flops that hold their state for a clock pulse of up to about 95 ps before the longer
overlap can stay.
