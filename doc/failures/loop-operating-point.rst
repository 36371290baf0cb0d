Loop bench: no operating point with the bias held settled
=========================================================

At tt, N = 14 and 16, the second open-loop run of the ``loop`` bench stopped with "Transient op
failed, timestep too small" after gmin and source stepping, while the first run, 4 mV lower in
``vctrl``, had converged (schematic).

The switched-capacitor resistor of the bias is open at DC, so the settled bias voltages that the
bench holds with ``.ic`` are not a DC solution of the block. Whether Newton finds an operating point
around them depends on small changes elsewhere. Without those initial conditions the operating
point converges, but the bias then starts far from its settled state.

The bench then solved one operating point of the stalled loop, trying a few nearby ``vctrl`` values
until it converged, and started every later run from all of that solution's node voltages. At ff,
-40 °C, neither form converged (checked at N = 18 after the rehearsal of CI on commit 80a80c7), and
the solution itself was no state that the circuit passes through: it left the pump's replica far
from its operating point (see the note on lock at tt).

No DC solution of the stalled loop is used now. The held run starts with ``uic`` and settles in a
transient, and every later run starts from all of its node voltages (see the transistor loop in
the reference manual).
