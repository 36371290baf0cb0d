PFD: runt pulses with a short reset loop
========================================

With the reset taken from the ``b`` nodes, tuning runs of the ``pfd_check`` deck at tt that
shortened the loop below about 17 ps left the later of ``up`` and ``dn`` at 450 to 640 mV, and at
some leads it did not cross mid-supply at all. The pump would then miss small phase errors.

The loop closes before the output path of three inverters has finished its edge, so the short pulse
is cut before it reaches the rail. The rvt output stages were slow enough at ss that the same
happened there with the nominal loop.

The output path now uses lvt inverters sized for the pump switches, and the loop is kept at about
18 ps at tt. Both pulses reach 705 mV at tt and 662 mV at ss at zero lead.
