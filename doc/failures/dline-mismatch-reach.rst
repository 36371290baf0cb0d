Delay line: mismatched dies out of reach at ff, -40 °C
======================================================

With its own offset on every delay-line instance, seeds 2 and 14 of the ``duty`` bench at ff,
-40 °C ran at 1.47 and 1.12 GHz at ``vpre`` in band 5, against 3.47 GHz for the nominal ring, and
reached only 3.13 and 3.14 GHz with ``vctrl`` at 0.50 V, the top of the pump's compliance
(``/tmp/runs/duty/ff--40``, N = 14, schematic). Run without that bound, seed 2 reached 3.30 GHz at
0.70 V and no more. At tt, -40 °C the same seeds were held at 0.46 and 0.47 V.

Seed 2 carries +16.9 mV on the single tail diode ``Ntd``, and its ``vn`` diodes (``Nmna`` to
``Nmnd``) average +14.7 mV against -13.0 mV on the ``vp`` sinks (``Nmva`` to ``Nmvd``), so the
mirror from ``vn`` to ``vp`` sees about 28 mV between its halves. This is an inference from the
offsets, not a run with them taken away. Deep in weak inversion at -40 °C such an offset moves the
starving current severalfold, which the folded pair can't take back.

Open. Whether the band search would find such a die a faster band at N = 14, and whether it
reaches 4.5 GHz at N = 18 in any band, has not been run. The ``duty`` bench lists these seeds and
fails at ff, -40 °C.
