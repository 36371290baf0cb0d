Replica amplifier: a 32-unit input pair took the slow, hot start over 1 mV
==========================================================================

With the amplifier's input pair split into 32 one-fin units a side (from 16), together with the
PFD's output chain and the pump's line drivers split into units, the loop bench at ss, N = 18 held
``rep`` 0.84 mV above ``vctrl`` at the end of its held start and 1.04 mV when ``pfd_en`` rose, over
the 1 mV that the start needs, and the bench stopped (rehearsal of CI on 9fa9e15, schematic). The loop
itself locked in that run, with a static error of +0.08 ps. On the circuits before the splits the
same start read 0.84 mV at ``pfd_en``.

The cause was not separated from the other splits. The amplifier's systematic offset at ss, 125 °C
is the difference of its drain voltages over a gain of about 22 (failure note on the drain offset),
and twice the units at the same current lower the input pair's gate drive and the tail node, so the
input pair is the likely cause. That is an inference.

The amplifier is back at 16 units a side. Its share of the static error under mismatch stays at about
2 ps sigma at tt, 25 °C (offset bench, one instance at a time).
