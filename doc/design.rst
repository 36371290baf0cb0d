jalousie-clock reference manual
===============================

Design
------

jalousie-clock is a multiplying delay-locked loop on ASAP7 that turns a 250 MHz reference into the
3.5, 4.0 or 4.5 GHz forwarded clock of a die-to-die link (N = 14, 16 or 18). A ring of five
inverting stages runs at N times the reference. Four of the stages are the current-starved delay
line ``dline``, and the fifth is the inverting injection mux ``injmux``. Once every N ring cycles the
select counter ``selcnt`` raises ``sel`` for half a ring period, and the mux replaces the ring's own
rising ``line`` edge with the clean reference edge, so ring noise never builds up for longer than
one reference period.

The phase detector compares the reference with the ring edge that was replaced (``fb``). The
replica-biased charge pump moves ``vctrl`` on the integrating capacitor C_int until the ring's own
edge meets the reference. The pump's amplifier holds the replica branch at ``vctrl``, so the up and
down currents match wherever ``vctrl`` sits and the injected edge needs no trim. The loop is type 1.
An error ``e`` moves ``vctrl`` by ``Icp·e/C_int`` and the next N ring periods by ``N·K_D`` times that,
so each reference cycle removes the share ``G = N·K_D·Icp/C_int`` of the error.

The supply is 0.7 V ±5 % from -40 to 125 °C. Every figure in this manual comes from schematic
simulations in ngspice with the ASAP7 BSIM-CMG models, junction areas on every fin and 0.15 fF of
wire load on every net, and names the bench that made it. No layout exists yet.

Blocks
------

Each leaf block is an xschem schematic in ``xschem/``. The level above, ``spice/mdll.spice``, is
hand-written SPICE and holds C_int and the wire load of the nets between blocks.

.. list-table::
   :header-rows: 1

   * - block
     - function
     - ports
     - devices
   * - ``refin``
     - reference receiver, and the copy of the ``fb`` gate pair ahead of the PFD
     - ``ref_pad ref ref_pfd``
     - 10
   * - ``pfd``
     - tri-state NAND phase-frequency detector with enable
     - ``ref fb en up upb dn dnb``
     - 40
   * - ``cp``
     - replica-biased pump with steering switches, acquisition current ``Icp/128`` and preset switch
     - ``up upb dn dnb acq_up acq_dn preset icp vpre vctrl vrep vpg``
     - 80
   * - ``opamp``
     - single-stage amplifier of the replica loop
     - ``inp inn out ibias``
     - 40
   * - ``bias``
     - weak-inversion beta multiplier with a switched-capacitor resistor clocked by ``ref``, start-up,
       and the ``vpre`` replica
     - ``ref en icp iamp vpre``
     - 44
   * - ``dline``
     - four current-starved stages with a 4-bit bank on each output
     - ``x line t1 t2 t3 vctrl band0..band3``
     - 96
   * - ``injmux``
     - inverting mux, ``x = !line`` or ``x = !ref``, both paths alike
     - ``line ref sel selb x``
     - 8
   * - ``selcnt``
     - TSPC counter clocked from the delay-line taps, ``sel``, ``fben`` and the gated ``fb``
     - ``t1 t2 t3 line mult0 mult1 inj_en sel selb fb``
     - 100
   * - ``lockwin``
     - two flip-flops with 15 ps delays that flag an error outside ±15 ps
     - ``up dn early late``
     - 34
   * - ``refdet``
     - one-shot retriggered by ``ref``, flags a missing reference
     - ``ref ref_lost``
     - 14
   * - ``outbuf``
     - four tapered lvt inverters into the link clock load
     - ``x clk_out``
     - 8
   * - ``prescaler``
     - TSPC divide-by-8 for the monitor and the band search
     - ``clk_out mon_clk``
     - 33

Every block also has ``vdd`` and ``vss``. The amplifier is connected with ``inp`` on ``vrep``,
``inn`` on ``vctrl`` and ``out`` on ``vpg``, the gate of the pump's up sources. The link clock load is
a π model of 100 fF, 100 Ω and 100 fF, scaled by ``cscale`` and ``rscale``.

The control inputs, and their codes, are:

.. list-table::
   :header-rows: 1

   * - input
     - meaning
   * - ``mult[1:0]``
     - 0 gives N = 14, 1 gives 16, 2 and 3 give 18
   * - ``band[3:0]``
     - bank code, 0 is the fastest band and 15 the slowest
   * - ``inj_en``
     - low holds the counter in its injection state (count zero, ``sel`` high, ``fben`` low)
   * - ``pfd_en``
     - low holds ``up`` and ``dn`` low
   * - ``preset``
     - high ties ``vctrl`` to ``vpre``
   * - ``acq_up``, ``acq_dn``
     - high source or sink ``Icp/128``
   * - ``bias_en``
     - high runs the bias generator

Loop design
-----------

The loop constants at tt, 25 °C, are:

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - source
   * - ``Icp``
     - 40 µA, a mirror of 8 on the bias current of 5 µA
     - ``benches/bias.py`` and ``benches/pump.py``
   * - C_int
     - 3 pF
     - chosen from the loop runs below
   * - ``K_D``
     - 1018 ps/V of ring period at band 8, 0.40 V
     - ``line`` bench
   * - G
     - about 0.23, from the decay of the error by about 0.77 a cycle after the 30 ps step, whose
       first correction is 0.24 of the step; N·K_D at the lock point is 14 ps/mV
     - ``loop`` bench, tt, N = 18, in the rehearsal of CI on commit 2fe124a
   * - ``vpre``
     - 0.390 V
     - ``benches/bias.py``

The plan sized C_int at 7 pF for a ring period that moves 1 % per mV. The drawn delay line moves a
third of that, so C_int is 3 pF. The spread of G over corners is not measured yet. The delay line
alone gives ``N·K_D`` from 0.52 to 0.68 of its typical value at ss, 125 °C and from 1.19 to 1.30 at
ff, -40 °C (``line`` bench), against a bias current that follows ``T·cscale``, so the bandwidth rows
will need the model to confirm the range 0.182 to 0.30.

Delay line and bands
--------------------

Each stage is an lvt inverter of 24 fins a side, starved by eight slvt instances of 3 fins (NMOS,
gate on ``vctrl``) and eight of 6 fins (PMOS, gate from an internal replica), with l = 42 nm for lower
flicker noise. The bank hangs 1.55, 3.1, 6.2 and 12.4 fF from each stage output, with the switch at
the capacitor's bottom plate so that an open switch leaves no floating plate.

The ``line`` bench closes the delay line through the mux and measures the free-running frequency in
every band at ``vctrl`` = 0.30 and 0.50 V, the ends of the pump's compliance.

.. list-table::
   :header-rows: 1

   * - corner
     - fmin (GHz)
     - fmax (GHz)
     - least overlap (%)
   * - tt, 25 °C
     - 1.216
     - 7.179
     - 71.8
   * - tt, -40 °C
     - 1.112
     - 7.768
     - 93.3
   * - tt, 125 °C
     - 1.402
     - 6.630
     - 49.8
   * - ss, 125 °C
     - 0.941
     - 5.121
     - 47.0
   * - ss, -40 °C
     - 0.709
     - 5.933
     - 94.5
   * - ff, -40 °C
     - 1.716
     - 9.885
     - 95.6
   * - ff, 125 °C
     - 2.047
     - 8.344
     - 55.1

Bias
----

The beta multiplier is an rvt pair (l = 42 nm) with a ratio K of 64 and eight instances a side, whose
resistor is a 180 fF capacitor switched by two non-overlapping phases made from ``ref``. Its output
follows ``T·cscale`` within about 2 % over the corners, so ``Icp/C_int`` holds its ratio while the
capacitors spread. ``vpre`` is the gate voltage of a one-fin copy of the delay line's NMOS starving
device fed from the same bias.

Over 20 fixed mismatch seeds at tt, 25 °C, the bias current spread is 13 % sigma, 39 % at 3 sigma,
mostly from the output mirror (``benches/bias.py``, schematic). That is beyond the room that the G
range leaves, and it stays open until the bias is split further (second review, R13).

Start-up and logic
------------------

The SystemVerilog controller is not built yet. It must follow this sequence:

#. After reset, ``ref_lost`` or loss of lock, ``inj_en`` and ``pfd_en`` are dropped, the bias is
   enabled and settles, and ``vctrl`` is preset to ``vpre``. A relock always starts here, never at
   the band search, because a missing reference pulse can leave ``vctrl`` far from ``vpre``. The
   PFD must never be enabled before the pump's replica loop has followed the last preset or
   acquisition step (first review of the transistor loop, R16).
#. The band search runs with the ring free and the pump idle. It counts ``mon_clk`` over 32
   reference cycles a step. The prescaler must divide exactly at every free-running frequency that
   the search meets, which the ``prescaler`` bench checks up to 6.4 GHz.
#. Acquisition drives ``acq_up`` or ``acq_dn`` for a number of cycles computed from each count. Its
   final windows are 128 cycles long with an exit band of ±1 count, each trim includes the expected
   leakage drift of the idle ring, the retries have a budget, and running out of it sets
   ``cal_fail``.
#. ``inj_en`` rises while ``ref`` is low. The counter starts counting at the rising reference edge
   that restarts the ring, so ``inj_en`` must not rise within half a ring period of the falling
   reference edge, or the counter must synchronise it to the ring, because a late ring edge after
   the falling edge would otherwise be counted (behavioural loop). ``pfd_en`` rises on the next
   falling edge.
#. Lock is declared after 32 consecutive cycles with neither ``early`` nor ``late``.

The transistor ``loop`` bench drives this hand-over itself through inverter drivers.

The replica's wait was measured by ``benches/pump.py``, which presets ``vctrl`` through the pump's
own switch from one end of the compliance to the other, starting settled at the first end, and
times the edge until ``rep`` stays within 1 mV of ``vctrl`` and ``vctrl`` within 1 mV of ``vpre``
(C_int of 3 pF scaled by ``cscale``, ideal ``vpre``, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - 0.30 to 0.50 V (ns)
     - 0.50 to 0.30 V (ns)
   * - tt, 25 °C
     - 21.9
     - 25.3
   * - ss, 125 °C
     - never within 1 mV
     - 37.8
   * - ff, -40 °C
     - 24.7
     - 26.9

At ss, 0.50 V the replica loop has 15.8 dB of gain and holds ``rep`` 1.13 mV below ``vctrl`` however
long it waits. That is the compliance problem of R18, and it stays open. In the chip ``vpre`` comes
from the bias replica, whose output resistance lengthens the preset, which this bench does not
include. The logic, not built yet, must wait longer than these figures after each preset before it
enables the PFD. Sixteen reference cycles (64 ns) cover them with some margin.

Transistor loop
---------------

The ``loop`` bench runs the whole loop on transistors at one corner and one N. No run starts from a
DC solution of the stalled loop (reviews R16 and R19). The runs are:

#. The bias alone runs 60 reference cycles with a 10 ps maximum step, which gives ``vpre`` and the
   settled voltages of its inner nodes.
#. The band search runs the delay line closed through the mux at ``vctrl`` equal to ``vpre`` in every
   band, picks the band nearest N·250 MHz, and finds the free-running ``vctrl`` that meets it and the
   slope of the ring period there (``line`` decks).
#. The held run starts with ``uic`` from the settled bias, with ``vctrl`` and ``rep`` at that
   ``vctrl`` and every tie and driver at its level. The ring is stalled by ``inj_en`` low, the PFD
   is off, a bench switch of two kit transistors holds ``vctrl`` and the reference runs. After 80 ns
   with a 10 ps maximum step it writes every node voltage a quarter period before a rising
   reference edge. Where ``rep`` is not yet within 0.5 mV of ``vctrl`` and still, the hold is carried
   on for 32 ns, at most twice. The bench fails when ``rep`` then stands more than 1 mV from ``vctrl``.
#. The open-loop run starts from all those node voltages, each held by ``.ic`` while ngspice solves
   only the devices' inner nodes, so no node starts at zero. The switch lets go at 0.3 ns, ``inj_en``
   rises at 0.5 ns and the rising reference edge at 1 ns restarts the ring. The error of the second
   cycle with the pump idle, divided by N times the slope of the ring period, gives the lock point.
#. The closed run starts from the same node voltages with ``vctrl`` and ``rep`` moved to the lock
   point and the same hand-over, and ``pfd_en`` rises after the next falling reference edge, so the
   first comparison is against the ring's own edge. The reference is 30 ps early from the first
   compared edge on, and steps 30 ps late at compared cycle 10. The run holds 29 reference cycles:
   the restart, 10 cycles to settle, the step, 10 cycles to settle and 8 measured cycles.

The held stretch takes a 10 ps step because nothing in it is faster than the reference edges. A run
that stalls with a timestep too small is repeated at the next smaller step (5 and 2 ps for the hold,
1 ps for the others); at ff, -40 °C the hold needs 5 ps. The runs with the ring running take a 2 ps
step, which is 111 steps a period at 4.5 GHz. Against a 1 ps step it lengthened every free-running
period by about 0.09 ps and moved the open-loop error of 18 periods by 0.8 ps, or 0.05 mV of
``vctrl`` (tt, N = 18, open-loop runs ``/tmp/exp/A`` and ``/tmp/exp/B``). The closed run was not
repeated at 1 ps.

Repeated instances only average mismatch, and this run carries none, so the bench merges instances
that share every terminal, model and size into one device with a multiplier. BSIM-CMG scales every
current and charge by the multiplier, and a unit test compares both forms.

The figures it prints are:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``locked``
     - 1 when the error at the PFD inputs is inside ±15 ps within 12 cycles of the start (so before
       the step) and within 8 cycles of the step, every cycle after capture holds exactly N output
       cycles, and the last 8 cycles change by less than 0.5 ps a cycle
   * - ``capture_cycle``, ``recapture_cycles``
     - first compared cycle from which the error stays inside ±15 ps up to the step, and the cycles
       after the step until it stays inside to the end
   * - ``start_offset_mv``
     - start ``vctrl`` less its mean over the last 8 cycles
   * - ``replica_offset_mv``, ``vbp_v``
     - ``rep`` less ``vctrl``, and ``vbp``, when ``pfd_en`` rises
   * - ``static_error_ps``
     - the period ending on the injected edge less the free-running periods, over the last 8 cycles
       (positive when the injected edge is late)
   * - ``final_error_ps``
     - mean error at the PFD inputs over the last 8 cycles
   * - ``spur_dbc``
     - 250 MHz component of the output edge times at the far end of the link load
   * - ``power_mw``
     - supply power of the core over the last 8 cycles, buffer and prescaler included
   * - ``cpu_s``, ``cpu_STAGE_s``
     - CPU time of the whole bench and of each stage

The bench also prints the error of every compared cycle and the mean deviation of each output period
from the mean period by its position after the injected edge.

The rehearsal of CI on commit 2fe124a gave these figures (``signoff run``, schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - tt, N = 14
     - tt, N = 16
     - tt, N = 18
     - ff, N = 18
   * - ``locked``
     - 1
     - 1
     - 1
     - 1
   * - ``capture_cycle``, ``recapture_cycles``
     - 1, 1
     - 1, 1
     - 1, 1
     - 2, 1
   * - ``start_offset_mv``
     - -0.03
     - -0.05
     - -0.04
     - -0.28
   * - ``replica_offset_mv``
     - +0.17
     - +0.16
     - +0.15
     - -0.08
   * - ``static_error_ps``
     - +0.94
     - +1.47
     - +0.91
     - +0.99
   * - ``spur_dbc``
     - -37.4
     - -36.4
     - -37.1
     - -32.1
   * - ``power_mw``
     - 0.76
     - 0.82
     - 0.88
     - 0.83
   * - ``cpu_s``
     - 930
     - 929
     - 908
     - 1130

The five loop runs shared the machine with the select test. At tt and ff the hold was carried on
once, at tt because ``rep`` still moved about 60 µV a cycle after 80 ns. At ss it was carried on
twice and the bench stopped.

At ss, 125 °C the lock point is 0.499 V, at the top of the pump's compliance. The replica loop then
holds ``rep`` 2.4 mV above ``vctrl`` however long the hold lasts, and the bench stops there. That is
review R18, which the work on corners takes up.

At tt the period ending on the injected edge is 0.86 ps long and the one after it 0.97 ps long, and
every other period lies within 0.43 ps, alternating by about 0.3 ps between odd and even periods
(N = 18). At ff, -40 °C the period after the injected edge is 2.96 ps long and the alternation
0.6 ps, which puts the spur at -32.1 dBc. Both come with the select counter's switching (review R23),
not with the static error, which is +0.99 ps there.

Not built yet
-------------

The phase-domain model, the logic, the ``duty`` and ``offset`` benches, the runs at the crossings,
the doubled wire load and the four planted faults are not built yet. ``signoff/pending`` lists each
of them and every row that they judge.
