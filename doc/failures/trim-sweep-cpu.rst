Trim bench: CPU time over the 90 s of one run
=============================================

The first trim bench ran all 48 cases (16 codes at three points) in one dc sweep a state, the code
stepping through ramps of the trim inputs. It took 95.5 CPU-seconds at tt, -40 °C, against the 90 s
that one run may take, and the first version, with whole steps, stopped with the operating point
lost at a change of code.

The idle sweep alone took 34,010 Newton iterations for its 95 points at tt, -40 °C, with gmin
stepping started 24 times, at the changes of code.

Each code now has its own dc sweep over the points, starting from a fresh operating point, and the
acquisition decks run at codes 0 and 15 only. The same corner takes 34.3 s with the same figures.
10 TΩ from every node to ground (``rshunt``) lets the first point converge at tt and ff.
