Offset bench: runs stopped on a time step too small
===================================================

The line path's run found no transient at ff, 125 °C for seed 3 (time step too small at 11 fs)
after gmin stepping had given its operating point. With source stepping alone, as the compared runs
use it, the same deck ran through.

After the PFD, the pump's line drivers and the amplifier were split into more instances, three
compared runs at tt, 125 °C (seeds 7, 8 and 19), one at tt, 25 °C (seed 19) and the nominal die's
at ss, 125 °C stopped at 835 to 870 ps with a time step too small at ``tie_hi``. The same decks ran
through with gear integration, with a 20 ps maximum step or with a 50 aC charge tolerance. A wire
load on ``tie_hi`` and ``tie_lo`` made seed 8 stop earlier, at 434 ps. The cause is not found.

Every run of the bench now goes through the same list: trapezoidal integration with source
stepping, then gear integration, then each of them with gmin stepping. On one die at tt, -40 °C gear
put the zero at -11.00 ps, against -11.29 ps with trapezoidal integration and -10.45 ps at 1 aC, and
took 9.0 CPU-seconds against 7.4.
