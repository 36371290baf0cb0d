Replica amplifier: drain offset at the slow, hot corner stopped the loop's start
=================================================================================

The loop bench at ss, N = 18, stopped at the end of its held start with ``rep`` 1.30 mV above
``vctrl`` (0.378 V), over the 1 mV that the start needs (rehearsal of CI on d738c93). The pump bench
at ss, 125 °C gave +0.42, +0.84 and +0.89 mV at 0.34, 0.40 and 0.46 V (schematic).

The operating point of the idle replica loop at ss, 125 °C (``icp`` and ``iamp`` 8.01 µA) puts
``vpg`` 12, 21 and 14 mV above the amplifier's mirror node at those three points. The amplifier
alone, without the pump and with its output held at the ``vpg`` that the pump needs, gives the same
+0.42, +0.84 and +0.89 mV, at a DC gain of 26, 22 and 15. The pump therefore only sets the output
level, and the error is the systematic offset of the unequal drain voltages of the two halves
divided by the amplifier's gain. The gain is low when hot because the loads work with a source-drain
voltage equal to their gate drive, about 0.14 V, where the PMOS models give a gm/gds near 8. Input
devices of 84 nm left the gain where it was. At tt and ff the two drains differ by -5 to +8 mV, and
at ss, -40 °C the gain is 56 or more, so ``rep`` stays within 0.36 mV there. The pump's up sources
spend nearly all of their drop in gate drive, which grows most at ss, 125 °C, while the 30 kΩ loads
spent half of theirs in the resistors, so the gap opened at that corner alone. The earlier attempt
with 42 nm loads and mirror lowered the mirror node further and gave 2.24 mV.

The loop's bias generator adds to the gap. In the loop's held run at ss the pump's bias input sits
at 0.52 V and takes about 6.1 µA, while the amplifier takes about 7.4 µA, against 8.01 µA for both
in the pump bench. The pump bench's idle deck with those two currents reproduces the held run
(``vpg`` 0.4435 V, ``rep`` 1.24 mV above ``vctrl`` at 0.378 V).

The loads are now four 1-fin slvt devices a side on 21 kΩ. They take a larger share of the drop in
their gate drive, like the pump's up sources, which raises the mirror node to the ``vpg`` that the
pump needs at ss, 125 °C and leaves the gain, the tail and the power as they were. The pump bench at
ss, 125 °C gives -0.02, +0.17 and -0.23 mV at 0.34, 0.40 and 0.46 V, and its idle deck with the
loop's bias currents +0.68 mV at 0.378 V. The pump bench holds ``rep`` within 0.23 mV of ``vctrl``
from 0.34 to 0.46 V at tt, ss and ff at both temperature ends, and the replica settles after a
preset as fast as before. The loop bench at ss, N = 18, now starts with ``rep`` 0.72 mV above
``vctrl`` at the end of the held run and 0.84 mV when ``pfd_en`` rises, and locks. The amplifier's
offset at tt, 25 °C over 40 seeds (amplifier instances only) is 7.0 mV sigma, against 7.1 mV before.
At ss, 125 °C, 0.50 V, where the up sources leave saturation and the gain falls to 7, ``rep`` now
ends 2.89 mV below ``vctrl`` (1.13 mV before), and up and down differ by -1.15 % (-0.46 % before).
