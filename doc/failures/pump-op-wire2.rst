Pump bench: no operating point at twice the wire load at tt and ss
==================================================================

With every wire load doubled (``make wire2`` on commit 6e8d39e, schematic), the pump deck that the
loop bench runs before the loop (``acq_up``) stopped at tt and ss with "trouble with node icp": the
operating point failed and the transient that ngspice falls back to for it ended on a timestep too
small. The loop bench then stops, so ``lock_typical``, ``lock``, ``static_error``, ``spur``,
``power`` and ``model_agreement`` have no figure at tt and ss in that run. At ff the same deck
solved and the loop locked.

The wire loads are capacitors, which do not enter the operating point, so the decks at 1x and 2x
should solve alike, unless the solution comes from the transient fallback, where they do count. Why
only the 2x deck failed was not found. The split and degenerated bias mirror and the pump drivers in
units changed the deck since the last 2x run, which solved at every corner. Not mended.
