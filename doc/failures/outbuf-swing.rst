Output buffer: far end lost its swing at the slow corner
========================================================

The first buffer used regular-threshold devices with equal fins, sized 3, 9, 27 and 81 on each side.
It was run from the schematic as a transient of the buffer alone, behind a two-inverter driver, into
the spine π load. It ran at tt and ff. At ss, 0.665 V, 125 °C, the far end no longer crossed 80 % of
the supply at 4.5 GHz, so no rise or fall time could be read, and at 3.4 GHz the 20 to 80 % rise took
97 ps.

The spine and its 120 Ω at that corner leave too little of the half period for an 81-fin stage of
slow regular-threshold devices.

The buffer now uses low-threshold devices and ends in a stage of 110 n-fins and 145 p-fins (taper about
3.3). In the prescaler testbench at ss, 125 °C and 4.5 GHz, the far end now rises from 20 to 80 % in
52 ps and falls in 49 ps, and the buffer draws 0.83 mA.
