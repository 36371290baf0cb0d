Charge pump: the acquisition source moved with the trim code at 125 °C
=======================================================================

With the acquisition source biased from ``vpg``, as it was before the trim, ``acq_up`` changed
between codes 0 and 15 by up to 6 % at ss, 8.6 % at tt and 14 % at ff, all at 125 °C and 0.34 V,
against the 3 % allowed (trim bench, schematic). ``acq_dn`` stayed within 0.1 %.

The up sources are slvt, and at 125 °C a switched group with its gate at ``vdd`` still leaks. The
off groups of the replica and of the pump leak into ``vrep``, and the amplifier lowers the current
of the groups that are on to balance it. At code 0, with 60 of the 72 units off, ``vpg`` sat 10 mV
above its value at code 15 at tt, 125 °C (0.504 against 0.494 V), and the weakly inverted
acquisition source followed it. The pump's own up current is not affected, because the pump and the
replica leak alike.

The acquisition source now takes its gate from its own diode, fed by a copy of the acquisition sink
on ``icp``, so both acquisition currents follow ``icp`` alone. ``acq_up`` changes by under 0.1 %
between the codes. The shift of ``vpg`` remains and adds up to 0.2 mV to ``vrep - vctrl`` at
code 0 at ss, 125 °C.
