Duty cycle: single inverters and eight starver units set the spread of x
=========================================================================

The ``duty`` bench missed ``duty_low`` at ff, -40 °C (46.25 %) and ``duty_high`` at -40 °C at every
corner (53.29 to 54.47 %) over 20 dies (rehearsal of CI on 3fc4ada, schematic).

Cause
-----

The bench was run at tt, -40 °C, N = 18 with offsets on one group of instances at a time, each
instance's offset drawn from the die, the cell and the instance name (runs outside the bench on
2223538, 20 dies, schematic). Sigma of the duty at the far end:

.. list-table::
   :header-rows: 1

   * - offsets on
     - sigma (%)
   * - every instance of the delay line, the mux and the buffer
     - 1.66
   * - the delay line
     - 1.38
   * - its starvers, eight units a side in each stage
     - 1.03
   * - its inverters, one 24-fin instance a side in each stage
     - 0.88
   * - its control path
     - 0.05
   * - the mux
     - 0.43
   * - the buffer
     - 0.36

Within the ring the high time of ``x`` is one edge delay of each stage, so a starver or inverter
offset moves the duty as much as an offset of the mux does, and a whole 15 mV on one inverter
instance outweighs the averaged starvers.

Fix
---

Every device of those groups is now split into units of the same total size: each inverter into
eight 3-fin units, the n starvers into 24 one-fin units and the p starvers into 48, and every mux
device into four units (``Nml5`` into two). A run without mismatch merges them back, and the nominal
duty and the tt loop's figures came out unchanged to the printed digit. With the inverters and
starvers split (24 p units of 2 fins at first), sigma at tt, -40 °C, N = 18 fell to 0.88 %. At ff,
-40 °C the groups then gave, over seven dies at N = 18, 0.68 % for the p starvers, 0.78 % for the n
starvers, 0.19 % for the inverters, 0.13 % for the buffer and 0.07 % for the split mux, and that
point read 47.66 to 53.18 %, so the p starvers went to 48 one-fin units.

With every split the bench gave (``benches/duty.py --corner C --temp T``, 20 dies, N = 14, 16 and 18,
schematic, on the circuits of 628359d):

.. list-table::
   :header-rows: 1

   * - point
     - least (%)
     - greatest (%)
   * - tt, -40 °C
     - 48.41
     - 51.54
   * - ss, -40 °C
     - 48.48
     - 51.28
   * - ff, -40 °C
     - 47.88
     - 51.96
   * - ff, 125 °C
     - 48.64
     - 51.02

The n starvers, at one fin a unit, can't be split further without changing their current; they are
now the largest share.
