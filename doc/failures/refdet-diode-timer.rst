Reference detector: diode-discharge timer too slow and too sensitive
=====================================================================

The first missing-reference detector discharged a 180 fF timing capacitor through a diode-connected
NMOS while ``ref`` was high and sensed it with a NAND gate. In the ``refdet_check`` bench at tt it
never timed out within 30 ns with ``ref`` stopped high.

A diode's current falls away as its node nears the threshold voltage, so the node crept towards
0.4 V and the gate, which trips near mid-supply, saw it late or not at all. The timeout also swung
by a factor of two for a 10 mV change of trip point, and the 2-fin precharge device needed the whole
low half-period to refill 180 fF.

Each of the two timers now drains or fills its capacitor with a constant current mirrored from a
two-diode bias stack, and the 2-fin reset devices restore 58 fF and 44 fF within 0.5 ns.
