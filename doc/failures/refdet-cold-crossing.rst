Reference detector: 63 ns timeout at the slow process and -40 °C
================================================================

At the three corners the ``refdet_check`` bench on the schematic times out after 8.5 to 13.5 ns. Run
once at the slow process with 0.665 V and -40 °C, a crossing outside the corners, ``ref_lost`` did
not rise within the 60 ns that the bench holds the reference high. A copy of the bench with a
400 ns stop measured 63 ns with ``ref`` stopped high and 51 ns with it stopped low.

The timing current comes from a bias stack of two rvt diodes that share the supply, so each runs
near its threshold voltage. There the current rises with temperature, which offsets the slow corner
at 125 °C and keeps the three corners within 8 to 16 ns, but at the slow process and -40 °C both
effects lower it and the current collapses. A stronger bias (lvt devices) shortened the crossing to
about 24 ns, but spread the three corners from 5.4 to 12.2 ns.

The rvt bias is kept, since the corners are the binding case. The slow-cold crossing is listed as a
miss, and the fast-hot crossing at 0.665 V (5.2 ns, with no false alarm while ``ref`` runs) as a
margin to watch.
