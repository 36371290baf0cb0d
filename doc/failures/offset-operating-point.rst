Offset bench: no operating point at -40 °C
==========================================

At -40 °C the bench's first deck found no operating point at tt, ss and ff. Dynamic gmin
stepping, true gmin stepping and source stepping all failed, and ngspice stopped with a time step
too small at ``tie_hi`` after up to three CPU-minutes. The same deck converged at 25 °C. The gate
loads, drawn as transistors with drain and source on a rail, left singular internal nodes.

At -40 °C the off devices leak too little to define the PFD's dynamic nodes and the stacks of the
gates. Every node now has 10 GΩ to ground (``rshunt``), which adds under 0.2 aC to the charge of a
reference period. 100 GΩ still left one seed at ff, -40 °C without a solution. The gate loads are
inverters with an output. The nominal deck writes its operating point, and every seed starts from
it with ``.nodeset`` and source stepping only, which converges in a few iterations. gmin stepping
is tried only after that has failed.

The ``vpre`` diode deck, which sets the lock point, converged from zero to a root at 2.95 V at tt
with the junction areas on. It now starts from half the supply and gives 0.3901 V, where the bias
bench gives 0.3903 V.
