Loop gain low with the planned integrating capacitor
====================================================

With C_int at the planned 6.8 pF, the first closed-loop runs at tt (``loop`` bench, N = 14, 16 and
18, schematic) removed only about a tenth of each error per reference cycle, where the design
centre is G = 0.234.

The plan sized C_int for a ring period that moves about 1 % per mV. The drawn delay line moves
0.75 to 1.0 ps/mV per ring period (``line`` bench, tt, band 8, 1018 ps/V), which is a third of that,
so the same pump current and capacitor give a third of the gain.

C_int is now 3 pF. The later runs at tt show an error that shrinks by 0.78 to 0.81 a cycle after
the first correction, G of about 0.21.
