jalousie-clock datasheet
========================

jalousie-clock is a multiplying delay-locked loop (MDLL) for the ASAP7 predictive FinFET PDK. It makes
the forwarded clock of a die-to-die link from a 250 MHz reference, multiplying it by 14, 16 or 18 to
3.5, 4.0 or 4.5 GHz, and it checks its own output frequency with a built-in monitor. A ring of four
current-starved delay stages and an inverting injection mux runs at N times the reference, and once
every N ring cycles the mux replaces the ring's own edge with the clean reference edge, so ring noise
is reset every reference period. A replica-biased charge pump trims the ring until its own edge meets
the reference edge, which holds the injected edge's static error without a trim. A synchronous
controller presets the loop, searches one of sixteen bands, calibrates the loop gain, hands the ring
over to injection, declares lock and runs the monitor.

The IP is a pre-layout design. Every analog figure below comes from ngspice simulations of the
schematic, or from the phase-domain model fitted to the schematic blocks at the same corner, and
says which. The controller is simulated in Icarus around the model and goes through the stock
OpenROAD flow. The design itself is described in the reference manual (Design).

Block diagram
-------------

::

              +--------+ up/dn +------------+  vctrl  +--------------------------------------+
   ref ->refin| pfd    |------>| cp + opamp |----+--->| dline: 4 starved stages + cap bank   |
          |   +--------+       +------------+    |    +--------------------------------------+
          |      ^ fb              ^ icp        C_int    |taps  |line                  ^ x
          |      |                 |                     v      v                      |
          |   selcnt (TSPC /N) <---+----------------  injmux (inverting NAND) --------+
          |      | sel, fben                                  |
          +------+------------------------------------------->+--> outbuf --> link clock load
    bias (SC beta multiplier, tail feed, vpre divider)  refdet  lockwin (early/late)  prescaler /8

    mdll_ctrl (logic on ref): preset, band search, gain calibration, hand-over, lock, registers,
    frequency monitor on mon_clk

Pins
----

The IP's pins are those of the analog core (``spice/mdll.spice``) and of the controller
(``rtl/mdll_ctrl.sv``) that leave the macro. The nets between the two (``band``, ``icp_trim``,
``mult``, ``preset``, ``acq_up``, ``acq_dn``, ``inj_en``, ``free_run``, ``pfd_en``, ``bias_en``,
``early``, ``late``, ``ref_lost`` and ``mon_clk``) are internal and listed in the manual (Controller,
Ports).

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - width
     - function
   * - ``ref_pad``
     - in
     - 1
     - 250 MHz reference clock
   * - ``clk_out``
     - out
     - 1
     - forwarded clock, 3.5, 4.0 or 4.5 GHz, into the link clock load
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``reg_wr``
     - in
     - 1
     - register write strobe, sampled on the rising reference edge
   * - ``reg_addr``
     - in
     - 2
     - register address
   * - ``reg_wdata``
     - in
     - 16
     - write data
   * - ``reg_rdata``
     - out
     - 16
     - read data of ``reg_addr``
   * - ``lock``
     - out
     - 1
     - locked
   * - ``cal_fail``
     - out
     - 1
     - the band search or the lock attempts failed
   * - ``mon_err``
     - out
     - 1
     - the last monitor window was more than 0.6 % off
   * - ``vdd``, ``vss``
     - supply
     - 1
     - 0.7 V supply and ground

Registers
---------

The registers are 16 bits wide and clocked by the reference. Bits not listed read as zero.

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - bits
     - reset
   * - 0
     - ``ctrl``
     - RW
     - [1:0] ``mult`` (0: N = 14, 1: 16, 2 and 3: 18), [2] ``relock``, [3] ``band_override``, [4]
       ``monitor_en``
     - ``0x0015``
   * - 1
     - ``band``
     - RW
     - [3:0] forced band when written and band in use when read, [7:4] forced band, [11:8]
       ``icp_trim`` (read only)
     - forced band 8
   * - 2
     - ``status``
     - R, bit 1 W1C
     - [0] ``lock``, [1] ``lol``, [2] ``cal_fail``, [3] ``ref_lost``, [4] ``mon_err``, [7:5] state
     - 0
   * - 3
     - ``mon_count``
     - R
     - [11:0] count of the last monitor window, [15] a window has completed
     - 0

A write to ``mult``, ``band_override`` or ``band`` restarts the loop from the preset. The state codes
and the sequence are in the manual (Controller).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - condition
   * - supply ``vdd``
     - 0.7 V ±5 %
   * - temperature
     - -40 to 125 °C
   * - reference
     - 250 MHz, through the receiver ``refin``
   * - multiplication
     - 14, 16 or 18
   * - output load
     - π model of the clock spine, 100 fF, 100 Ω, 100 fF, duty judged at its far end
   * - corners judged
     - tt (0.70 V, 25 °C, passives nominal), ss (0.665 V, 125 °C, passives +20 %), ff (0.735 V,
       -40 °C, passives -20 %); range, duty, prescaler and mismatch rows also at both temperature
       ends of each corner
   * - wire load
     - 0.15 fF on every local net (1x), and twice that as the stand-in for layout (2x)
   * - mismatch
     - 15 mV sigma of threshold on every transistor instance, 20 fixed dies

Results
-------

The table holds every row of the specification with its limit, its figure at each corner, the worst
over that corner's temperature ends and multiplication factors, and its margin at 1x and 2x wire
load, positive inside the limit. The figures at 1x come from the rehearsal of CI on commit 68ea96a
(``.ci/run`` from a clean clone, ``signoff run signoff/mdll.toml`` whole). The margins at 2x come
from ``make wire2`` (``signoff run signoff/mdll.toml -D wire=2``, every estimated wire load doubled)
on the same commit. The logic has no wire load of this kind, so its rows repeat at 2x. The last column
says whether a figure comes from the schematic, from the phase-domain model fitted to the schematic
blocks at the same corner, from the logic in Icarus around the model, or from the routed logic, and
names the bench. The table is generated by ``doc/datasheet.py`` (``make datasheet``) from the
figures kept in ``doc/results/``.

.. include:: datasheet_results.rst

Two binding rows miss at 1x. The static error of a 3-sigma die under mismatch is 12.5 to 56.9 ps
against 5 ps (review R41). The model agrees with the transistor loop within 22.5 to 36.8 % on the worse of a 30 ps and
a 5 ps phase step, against 20 % (reviews R42 and R47). Both are recorded with their attempts in the
manual and stand in ``signoff/pending``. The stretch spur of -40 dBc is missed at ff (-37.5 dBc), and
the stretch jitter of 2.8 ps is met.

At 2x wire load the loop locks at every corner with its static error and spur met, and the range,
prescaler, peaking, jitter, ``bandwidth_high`` and ``lock_time`` rows hold. The controller's cold
start around the plant measured at ss ends on a code that gives 2.78 MHz of bandwidth (review R37).
The duty bench gives no figure at ff, -40 °C, where one die's duty moves 0.26 % over its three cycles
against the 0.25 % that the bench needs. The model's agreement reads 124 % at ff there, which was
not looked into.

The ``lock_time`` row is judged at tt, 25 °C, ss, 125 °C and ff, -40 °C. The controller's cold
starts around plants measured at 125 °C at 0.665 and 0.735 V on tt, ss and ff blocks also lock at
N = 14, 16 and 18, in 3.07 to 3.76 µs (logic bench on commit c9c645a, model fitted to the schematic).
At ff, 125 °C the slowest band runs 4.7 to 4.8 % above 3.5 GHz at the preset level, and N = 14 locks
on it with ``vctrl`` about 5 mV below that level.

The power row counts the analog core, the output buffer into the link load and the monitor's
prescaler (1.085 mW at tt, N = 18). The controller's logic is outside it, and OpenSTA puts the clock
tree and the flops' clock pins of the routed logic at 0.358 mW at the fast corner (Logic).

Plots
-----

Every plot is made by ``doc/plots.py`` (``make plots``). The tuning curves, the lock transient, the
phase noise and the jitter transfer were drawn on the circuits of 99c58bb, which are those of 68ea96a,
and the model bench in the rehearsal of CI on 68ea96a fits the same G at N = 18 as the jitter transfer.

.. figure:: tuning_tt.png

   Ring frequency of the sixteen bands against ``vctrl`` about ``vpre`` at tt, 0.70 V, 25 °C
   (schematic, ``line`` bench decks). The grey band is the output range of 3.4 to 4.6 GHz.

.. figure:: lock_tt_n18.png

   Closed transistor loop at tt, N = 18: ``vctrl`` and the error at the PFD from a 30 ps start
   error, then a 30 ps and a 5 ps reference step (schematic, ``benches/loop.py --corner tt --mult
   18``). The grey band is the lock window.

.. figure:: phase_noise_tt_n18.png

   Phase noise of the 4.5 GHz output by source at tt (model). Random jitter is an estimate from
   ``.noise`` at the cycle's bias points and the ring's impulse sensitivity, with the BSIM-CMG
   defaults for noise because the ASAP7 cards carry none.

.. figure:: jitter_transfer_n18.png

   Reference-to-output jitter transfer on all output edges at N = 18, at the G that the model bench
   fits at tt (0.221), ss (0.216) and ff (0.244) (model). The loop's own first correction of a 5 ps
   step is larger than the model's G at ss (review R42), so the peaking at the loop's gain is higher
   than drawn there.

.. figure:: routed_logic.png

   The controller routed by the stock OpenROAD flow on asap7 (flow bench in the rehearsal of CI on
   68ea96a).

Logic
-----

The controller ``mdll_ctrl`` goes through the stock OpenROAD-flow-scripts flow on the asap7 platform
(``benches/flow.py``), timed by OpenSTA on the routed and extracted design at the slow and fast library
corners with a 5 % derate. The reference clock is 4 ns and ``mon_clk`` 1.25 ns, the prescaler's
output at 6.4 GHz. In the rehearsal of CI on 68ea96a the worst setup slack is +0.651 ns (slow corner,
``mon_clk``), the worst hold slack +0.017 ns (fast corner), and the routed design has no routing or
antenna violation. It holds 7,354 cells after synthesis, 478 of them flops, in 907 µm² at 42 %
utilisation. The
constraints and the flow's settings are in the manual (Logic through the OpenROAD flow).
