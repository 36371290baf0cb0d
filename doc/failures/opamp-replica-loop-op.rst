Replica amplifier: the pump bench's loop deck found no operating point at ss, -40 °C
====================================================================================

The amplifiers with 64 input units described here, tried up to commit 7b5560f, were not kept (failure note on the 64-unit amplifier's cold start). With the amplifier in 64 input units and 32 load units a side at 168 nm (commit 7b5560f), the pump
bench at ss, -40 °C stopped in its replica-loop case at 0.46 V. The AC deck's operating point failed
through gmin and source stepping and the transient fallback ("trouble with node icp"), and the bench
printed no loop figures there. Every other case at that point and the whole bench at the other five
corner and temperature points ran (schematic).

The failure is numerical, like the bias diode's start that the pump's other decks already carry
for ss, -40 °C at codes 7 and 9. The idle sweep at the same point solves, and the same deck with
``.nodeset v(icp)=0.3`` solves at every point, with 35.3 to 40.7 dB of amplifier gain and a phase margin of
66.7 to 72.7 degrees. The loop deck does not go through the bench's retry with that start. A scratch
copy of the amplifier with 21 kΩ loads solved the deck without it, which shows how narrow the
failure is rather than a cause.

Not mended in the amplifier. The loop deck now goes through the bench's retry with a start for
``icp`` like the other decks (commit e5e0feb). On the pump of commit 6d8bac7 it solved every point
at ss, -40 °C without the retry, so the retry is exercised only by its unit test.
