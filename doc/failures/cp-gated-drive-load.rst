Charge pump: gated quarter drivers load the shared first stage by the code
==========================================================================

The pump described here, with its off trim groups parked, was built on commits fa77b2b to 6d8bac7 and not kept, because it moved the ss loop's spur over its limit (failure note on the parked trim groups). Each trim group that is off holds its steering, dump and replica switches open, with its up
nodes parked at ``vss`` and its down nodes at ``vdd`` by 1-fin rvt devices. Every quarter has its
own second stage behind the shared first inverter of each line: a nand2 on ``updrive`` and
``upbdrive`` and a nor2 on ``dndrive`` and ``dnbdrive``, enabled by the group's bit and tied on in
the base. The trim bench's DC figures stay within those of the shared drive (schematic, commit
fa77b2b). The charge that an offset at the amplifier's input moves into ``vctrl`` at equal edges
(pump bench, ``--amplifier-offset``, ±3 mV) now depends on the code:

.. list-table::
   :header-rows: 1

   * - point
     - code 0 (aC/mV)
     - code 1 (aC/mV)
     - code 10 (aC/mV)
     - code 15 (aC/mV)
   * - tt, 125 °C, shared drive
     - 39.5
     - 39.3
     - 42.1
     - 42.7
   * - tt, 125 °C, gated drive
     - 5.7
     - 8.1
     - 33.6
     - 50.3
   * - ff, -40 °C, shared drive
     - 40.5
     - 40.4
     - 44.0
     - 45.1
   * - ff, -40 °C, gated drive
     - 6.3
     - 8.9
     - 32.7
     - 47.3

Codes 10 and 15 lie above the share of the quarters that conduct (13 and 18 of 3 at code 0), which
the slower edges at high codes below would explain.

This does not yet hold the pulsed charge. At codes 10 and 15 the pulsed case of the pump bench
gives dQ/dw at 1.08 to 1.19 times the DC current, against 1.03 to 1.04 at codes 0 and 1 on the same
circuit and 1.065 at code 15, tt, 125 °C with the shared drive. The equal-edge charge moves with the
code in the same way, -97 aC at code 1 and +255 aC at code 15 at tt, 125 °C.

.. list-table::
   :header-rows: 1

   * - point
     - ratio, codes 0, 1, 10, 15
     - Q at 0, codes 0, 1, 10, 15 (aC)
   * - tt, -40 °C
     - 1.029, 1.035, 1.081, 1.124
     - +4, +7, +87, +265
   * - tt, 125 °C
     - 1.026, 1.033, 1.113, 1.186
     - -78, -97, -119, +255
   * - ss, -40 °C
     - 1.028, 1.033, 1.063, 1.090
     - +49, +66, +233, +453
   * - ss, 125 °C
     - 1.023, 1.030, 1.086, 1.140
     - -83, -105, -267, -9
   * - ff, -40 °C
     - 1.033, 1.039, 1.110, 1.173
     - -16, -20, +5, +158
   * - ff, 125 °C
     - 1.028, 1.037, 1.145, no figure
     - -66, -82, -38, no figure

At ff, 125 °C, code 15 the DC sweep that the pulsed case takes its current from found no operating
point, with or without the start for the bias diode.

The cause is in the first stage. A gate that is enabled swings its output against its input, so its
input carries the gate-drain capacitance about twice, while a gate that is disabled holds its
output still. The load on ``upmid``, ``upbmid``, ``dnmid`` and ``dnbmid`` therefore grows with the
number of quarters that are on. At tt, 125 °C with equal edges, ``dnbmid`` rises 9.7 ps later at
code 15 than at code 0 and ``dndrive`` falls 7.5 ps later, so every quarter's edge moves with the
code. The sizing runs compared codes 0 and 1 only, which differ by one quarter in 18, and agreed
within 0.05 ps. The first sizes tried (1-fin input devices) and the sizes of the second round give
1.150 and 1.168 at code 15 as well, so no second-stage size tried avoids it.

Three rounds of sizing were run on the equal-edge charge at code 1 against the DC current, each
from two cycles at equal edges with the PFD's own pulses:

#. 1-fin input devices a quarter (2-fin n stacks on the up side) gave +5.25 ps at tt, 125 °C. The
   down steering's pull-up was the strongest control (2 fins moved it by -6.0 ps). The best of six
   sizes gave +0.12 ps there, but +4.82 ps at ss, 125 °C.
#. Enable devices twice the input devices in every stack left ss 4.8 ps above ff at 125 °C. With the
   steering currents sensed, the up pair conducted 1.4 to 1.6 ps less than the up pulse at ss, tt
   and ff, and the down pair 4.0 ps less at ss, 0.1 ps less at tt and 0.5 ps more at ff. The sink
   drain fell to 0.15 V at ss and to 0.25 V at ff while neither down switch conducted, since both
   need a gate near ``vdd``.
#. A down steering pull-up of 3 fins a quarter with a third fin on ``dnmid``'s pull-down brought ss
   and ff at 125 °C within 0.17 ps of each other, and the dump's pull-up and the up side's sizes
   then moved the level. ss, -40 °C stayed 3.5 to 4.1 ps above ff, 125 °C with every change tried.

In the pulsed case the sizes kept give -1.8 to -2.1 ps at codes 0 and 1 at 125 °C at every corner,
-0.8 ps at ff, -40 °C, +0.2 ps at tt, -40 °C and +1.8 ps at ss, -40 °C, against an aim of 0.5 ps. The shared drive gave
+3.4 ps at ss, 125 °C, code 1.

A first stage whose load does not depend on the code is needed before the sizes can be set. A
first stage for each group, or a third stage that buffers the shared one, would do it, and neither
was tried.

Group buffers
-------------

The shared first stages then drove only a buffer for each group, one 1p/1n inverter a quarter on the
group's own node, and the gated stages of each group take their input from that node. An inverter
swings its output at every code, so the load on ``upmid``, ``upbmid``, ``dnmid`` and ``dnbmid`` (36
fins each) no longer follows the enables, and a group's gated stages load only their own buffer. The
PFD's load is unchanged. Since the buffer inverts, the up steering is now driven from the ``up`` line
and the up dump from ``upb``, and the down steering from ``dnb`` and the down dump from ``dn``. The
gated stages are 1p/2n on ``updrive`` and ``upbdrive``, 3p/2n on ``dndrive`` and 4p/1n on
``dnbdrive``.

At tt, 125 °C with equal edges, every drive net's edges at code 15 lie within 0.33 ps of those at
code 0. The pulsed case gives the following (schematic, commit 6d8bac7, 86 to 127 CPU-s a code):

.. list-table::
   :header-rows: 1

   * - point
     - ratio, codes 0, 1, 10, 15
     - Q at 0, codes 0, 1, 10, 15 (aC)
   * - tt, -40 °C
     - 1.029, 1.034, 1.050, 1.059
     - -46, -62, -223, -301
   * - tt, 125 °C
     - 1.041, 1.046, 1.065, 1.076
     - -20, -26, -100, -117
   * - ss, -40 °C
     - 1.027, 1.032, 1.047, 1.055
     - -105, -142, -499, -680
   * - ss, 125 °C
     - 1.035, 1.039, 1.056, 1.065
     - -36, -48, -176, -218
   * - ff, -40 °C
     - 1.033, 1.036, 1.053, 1.062
     - -18, -24, -93, -124
   * - ff, 125 °C
     - 1.047, 1.051, 1.070, 1.081
     - -9, -12, -51, -57

The DC sweep at ff, 125 °C, code 15 solved without a start for the bias diode. The equal-edge
charge over the DC current is the same at every code of a point to within 0.2 ps. At the codes the
loop settles on it is -0.49 ps at tt, 125 °C (code 1), -0.29 and -0.96 ps at ff (code 0) and -0.93
and -4.19 ps at ss, 125 °C and -40 °C (code 10), against an aim of 0.5 ps. The spread over the
corners is not resolved by the two rounds of sizing that were run.

The charge per mV at the amplifier's input (``--amplifier-offset``, ±3 mV, 86 to 101 CPU-s a code)
follows the number of conducting quarters to within about 15 %:

.. list-table::
   :header-rows: 1

   * - point
     - code 0 (aC/mV)
     - code 1 (aC/mV)
     - code 10 (aC/mV)
     - code 15 (aC/mV)
   * - tt, 125 °C
     - 5.84
     - 8.22
     - 30.88
     - 42.84
   * - ff, -40 °C
     - 6.58
     - 9.18
     - 32.83
     - 45.60

The trim bench (40 to 110 CPU-s a point) stays within the figures of fa77b2b. At tt, -40 °C its idle
sweep first settled in a wrong state at code 10, and the row below is from the sweep that runs it
again with a start for the bias diode (failure note on the trim bench's idle state).

.. list-table::
   :header-rows: 1

   * - point
     - ratio error (%)
     - up against down (%)
     - vrep less vctrl (mV)
     - idle (nA)
   * - tt, -40 °C
     - 0.004
     - 0.004
     - 0.05
     - 0.05
   * - tt, 125 °C
     - 0.006
     - 0.020
     - 0.25
     - 0.55
   * - ss, -40 °C
     - 0.005
     - 0.006
     - 0.09
     - 0.04
   * - ss, 125 °C
     - 0.004
     - 0.127
     - 0.56
     - 3.15
   * - ff, -40 °C
     - 0.007
     - 0.008
     - 0.05
     - 0.08
   * - ff, 125 °C
     - 0.007
     - 0.027
     - 0.34
     - 0.50
