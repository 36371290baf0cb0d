Charge pump: the trim's larger steering pairs unbalanced the pulse charge
=========================================================================

With the trim the steering pairs are 4.5 times their old size (72 lvt fins on each of ``up`` and
``upb``, 36 slvt fins on each of ``dn`` and ``dnb``). Driven straight from the lines, the pulse deck
of the pump bench (up and dn both 20 ps at 250 MHz through the bench's 4p/3n drivers, tt, 125 °C,
code 1) gave -118 aC a cycle at 0.40 V and -228 aC at 0.30 V, against -1.9 and -16.5 aC without the
trim (2.3 and 4.4 ps at 52 µA). The same deck with drivers six times stronger gave +16 aC at 0.40 V,
so the slow edges on the larger gates set most of it. The PFD's output stages (5 and 6 lvt fins)
would see the same load.

The pump now buffers each of the four lines with two lvt inverters, so the PFD keeps about its old
load (10 fins on each up line, 5 on each down line). The pulse charge follows the up side's output
stage steeply: +135, +105, +61, +3, -69 and -265 aC at 0.40 V for 16, 20, 24, 28, 32 and 40 pmos
fins (tt, 125 °C, code 1). 28p/21n is kept. It gives -105, +3 and +81 aC at 0.30, 0.40 and 0.50 V at
code 1, +5 aC at code 0 and +20 aC at code 15 at 0.40 V, but +95 aC at ss, 125 °C (1.6 ps at
59 µA), against +4 aC without the trim.

This is not resolved. The charge that the larger pairs share with ``vctrl`` scales with their size
at every code, while ``Icp`` falls to 0.75 of code 1 at code 0.

Gating the drivers of the groups that are off was tried and undone. Each group had its own gate and
inverter after the shared first inverter of each line, with its enable tied on in the base, so that
a group that is off held its steering switches off and its dump switches on. Sized for code 1 at tt,
125 °C, the pulse deck of the pump bench gave +18 aC at code 1, 0.40 V there, but -133, -91 and
-748 aC at codes 1, 0 and 15 at ss, 125 °C, against +95, +74 and +385 aC with the switches of every
group toggling. The trim bench at ss, 125 °C gave up 4.4 % below down at code 1 and 7.1 % at code 0
(0.25 % before), and at tt, 125 °C its idle operating point did not converge (schematic).

The up sources of a group that is off leak about 180 nA a quarter at ss, 125 °C (gate at ``vdd``,
slvt). With the shared drive that leakage reached ``vctrl`` during every up pulse, as the current of
the groups that are on does, and it reached ``vrep`` between pulses, so the replica loop balanced it
against the replica's own off groups. Held on the dump switch, it stays in ``vrep``, and the loop
lowers the current of the groups that are on by that much. With every switch of an off group open
and the replica switch of that group gated as well, the match came back to 0.55 %, but the floating
source node leaked 190 nA into ``vctrl`` at code 1 (trim bench, ss, 125 °C, schematic).

Parking the nodes of an off group away from both lines removed that leakage. With every switch of an
off group open, its up nodes held at ``vss`` and its down nodes at ``vdd`` by 1-fin rvt devices, and
the same in the replica, the trim bench at ss, 125 °C gave a ratio error of 0.009 %, a match of
0.13 %, ``vrep`` within 0.56 mV of ``vctrl`` and an idle current of at most 3.25 nA (0.12 %, 0.25 %,
1.14 mV and 3.25 nA before). The pulse charge did not follow. With the drivers sized for code 1 at
ss, 125 °C (-11 aC there and -13 aC at code 15), the same sizes gave -18 and -1730 aC at codes 1 and
15 at tt, 125 °C and -155 aC at code 1 at ss, -40 °C. The cause of that spread is not found yet. The
gated drivers add a stage, a nor2 on the up side and a nand2 on the down side, in place of the
second inverter. The schematic keeps the shared drive until a driver is found that holds the pulse
charge at every corner and code.
