Loop bench: no operating point with the bias held settled
=========================================================

At tt, N = 14 and 16, the second open-loop run of the ``loop`` bench stopped with "Transient op
failed, timestep too small" after gmin and source stepping, while the first run, 4 mV lower in
``vctrl``, had converged (schematic).

The switched-capacitor resistor of the bias is open at DC, so the settled bias voltages that the
bench holds with ``.ic`` are not a DC solution of the block. Whether Newton finds an operating point
around them depends on small changes elsewhere. Without those initial conditions the operating
point converges, but the bias then starts far from its settled state.

The bench now solves one operating point of the stalled loop, trying a few nearby ``vctrl`` values
until it converges, and starts every later run from all of that solution's node voltages, with
``vctrl`` and the settled bias set over them.

At ff, -40 °C, neither form converges (checked at N = 18 after the rehearsal of CI on commit
80a80c7), so the loop has no figure there yet. That stays open in ``signoff/pending``.
