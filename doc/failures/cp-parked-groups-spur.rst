Charge pump: parked trim groups moved the ss loop's spur over its limit
=======================================================================

Parking the trim groups that are off takes their steering nodes out of the pulse, so the charge
that the amplifier's offset moves into ``vctrl`` follows the code (review R41). Two drives were
built on the pump and are not kept.

The first gave every quarter its own gated second stage behind the shared first inverter of each
line (commit fa77b2b). An enabled gate swings its output against its input and loads the shared
inverter more than a disabled one, so the edges moved by up to 9.7 ps between codes 0 and 15 and
dQ/dw reached 1.08 to 1.19 times the DC current at codes 10 and 15 (failure note on the gated
drive's load). The second put one 1p/1n buffer a quarter on each group's own node between the
shared inverter and the gated stages (commit 6d8bac7). Every drive net then lies within 0.33 ps of
its code-0 edge at code 15, and dQ/dw stays within 1.027 to 1.081 of the DC current at codes 0, 1,
10 and 15 at both temperature ends of every corner (pump bench's pulsed case, schematic).

The charge per millivolt at the amplifier's input, at equal edges (pump bench's offset case, ±3 mV):

.. list-table::
   :header-rows: 1

   * - point, drive
     - code 0 (aC/mV)
     - code 1 (aC/mV)
     - code 10 (aC/mV)
     - code 15 (aC/mV)
   * - tt, 125 °C, every group toggling
     - 39.5
     - 39.3
     - 42.1
     - 42.7
   * - tt, 125 °C, groups parked and buffered
     - 5.84
     - 8.22
     - 30.88
     - 42.84
   * - ff, -40 °C, every group toggling
     - 40.5
     - 40.4
     - 44.0
     - 45.1
   * - ff, -40 °C, groups parked and buffered
     - 6.58
     - 9.18
     - 32.83
     - 45.60

With the amplifier of 64 input units the offset bench then gave a 3-sigma die of 9.61, 8.08, 10.67,
7.96, 9.97 and 7.49 ps at tt, ss and ff, -40 and 125 °C (commit b20b4b7, parallel units merged). The
equal-edge charge, though, moved with the corner: -0.49 ps of ``Icp`` at tt, 125 °C, code 1, -0.29 and
-0.96 ps at ff, code 0 (125 and -40 °C), and -0.93 and -4.19 ps at ss, code 10, where the down steering conducts about
4 ps less than its pulse. Three rounds of sizing the gated stages did not close that spread. In the
transistor loop at ss, N = 18 (``signoff sim ... loop --corner ss``, schematic) the injected edge
moved from +1.24 to -1.77 ps from the ring's own, in the same direction as the -2.14 ps period
that follows it, and the reference spur rose from -47.5 to -34.79 dBc against the -35 dBc limit. tt
(-0.37 ps, -44.58 dBc) and ff (+2.13 ps, -42.68 dBc) stayed met.

The pump keeps the shared drive. Parking needs a drive whose equal-edge charge follows the corner
within about 1 ps, or a static error at ss that does not add to the period after the injected edge.
