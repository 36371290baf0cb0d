Offset bench: every added instance drew new dies
================================================

The first offset bench drew the threshold offsets of all path cells in netlist order from one
seed per die. Splitting a device into more instances moved every later draw, so each design change
ran on 20 new dies. The first three changes, each of which removed mismatch, read 8.05, 8.82 and
9.95 ps at 3 sigma at tt, 25 °C in the order they were made, and the figure moved by more than the
changes could explain (20 seeds leave about 16 % of sampling error on sigma).

Each instance now draws from its own seed, made from the die's seed, its cell and its name, through
``with_mismatch``. An instance that a change leaves in place keeps its offset on every die, so the
attempts are compared on the same dies. On those dies the three changes read 9.82, 9.03 and
8.55 ps against 10.16 ps before them (the third without the amplifier loads that it first carried).
