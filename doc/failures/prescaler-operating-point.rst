Prescaler: no operating point at the fast, cold corner
======================================================

The first deck of the prescaler behind the output buffer stopped at ff, 0.735 V, -40 °C before the
transient began. ngspice reported that the transient operating point had failed and that the time
step was too small. The same deck ran at ss, 125 °C, and the buffer alone ran at ff, -40 °C.

With the clock at a static level, the output node of each TSPC flop is held by neither of its
networks, and it feeds back to the flop's own input. The operating point then rests on leakage alone.
Setting initial voltages on the prescaler nets, and on nothing else, let the same deck converge, which
places the trouble in those nets. The present bench also converges without them, so the failure
depends on small changes in the deck.

The prescaler bench sets an initial voltage on every net of the prescaler, drawn from 0, half the
supply and the supply with a fixed seed for each input frequency. This gives the operating point a
start, and each run begins the divider from a different power-up state, which the ratio rows then
check. The bench stops when one of those nets is missing from the netlist, because ngspice ignores an
initial condition on a net that does not exist.
