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
