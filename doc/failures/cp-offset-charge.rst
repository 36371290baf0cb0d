Charge pump: amplifier offset sets most of the random static error
==================================================================

The pulse deck with 15 mV of threshold mismatch on every instance (up and dn both 20 ps at 250 MHz,
``vctrl`` 0.40 V, each corner's bias current, schematic) gives a net charge of 58 aC sigma a cycle
at tt (40 seeds, 1.5 ps at 39 µA) and 74 aC sigma at ff, -40 °C (12 seeds, 3.0 ps at 25 µA). Three
sigma is 4.4 ps at tt and 9 ps at ff, against 5 ps for the whole ``static_error_mismatch`` row and
1.8 ps that the static-error table gives the pump.

The off current is dumped into ``vrep``, which the amplifier holds at ``vctrl`` plus its offset.
Every pulse moves the steering nodes from ``vrep`` to ``vctrl`` and shares their charge with
``vctrl``. Offsetting the amplifier input of the nominal circuit by ±3 mV moves the pulse charge by
7.2 aC/mV at tt, of which about 0.5 aC/mV comes through the sources' output conductance and the rest
from the 8.8 fF on the two steering nodes, which the moving switch gates partly supply. The offset
is 6.9 mV sigma at tt and 8.2 mV at ff (100 seeds), of which the 16 input instances a side give 5.3
mV. The up and down currents differ by 3.8 % sigma at tt and 6.3 % at ff, which adds 0.8 and 1.3 ps
through the 20 ps overlap.

Two changes were tried. One fin per up source and switches of half the size bring the sensitivity to
3.9 aC/mV but lose the top of the range at ss (``cp-ss-bias``). Switches on the source side leave
``vctrl`` free of the offset (0.3 aC/mV) but the floating source node keeps discharging into
``vctrl`` through the off source, which gave +500 to +660 aC a cycle at tt. Neither was kept. The
error falls with the pump current, the offset and the steering node capacitance, and the device
budgets hold the amplifier at 16 input instances a side.
