Replica amplifier: 64 input units lost the cold start at ss, N = 16
===================================================================

An amplifier with 64 lvt input units a side and 32 slvt load units a side, all at 168 nm on 24 kΩ
(commit 7b5560f), brought its random offset from 7.36 to 8.71 mV sigma to 2.97 to 3.41 mV (40 dies,
tt and ff, -40 and 125 °C) and held ``rep`` within 0.21 mV of ``vctrl`` from 0.34 to 0.46 V at
every corner and temperature end (pump bench, schematic). The static error of a 3-sigma die fell to
11.17 to 30.22 ps at the six points, from 12.17 to 62.92 ps (rehearsal of CI on cfa738b, offset
bench with parallel units merged), and the loop at ss locked at N = 14, 16 and 18 with its start
check at 0.67 mV.

The same rehearsal failed on two rows that the amplifier of 16 units meets. The model bench's cold
start at ss, N = 16 ended without lock, so ``lock_time`` had no figure at ss. The plant's idle
current read -0.018 nA against -0.014 to -0.016 nA before, and the pending key
``controller-perturbed`` records the same start failing on a 2 pA change, so the controller, not the
amplifier, is the likely cause (inferred, not shown). The held loop's operating point at ff, N = 18
failed at every stepping, which the loop bench now retries with 10 GΩ on every node and which then
gives the same point as a start for ``icp``.

The amplifier is back at 16 input units. The larger pair can return once the controller's cold
start holds on plants a few picoamperes apart (the work on the controller off its fit).
