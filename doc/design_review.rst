Design review
=============

The plan was given to reviewers with no part in it, together with the specification and its locked
limits. They worked concrete cases through it by hand and reported only faults that they could show.
The table keeps each fault with its severity, the fix that the design now carries, and the test or run
that covers it. Where that test or run is not built yet, the table says so and the item stands in
``signoff/pending`` under a key without a colon.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - critical
     - Peaking read from ``G/(z - 1 + G)`` is 0 dB at every G, so the row could never fail. Over all
       output edges the reference-to-output transfer crosses 1 dB near G = 0.30, and the first
       spread (0.21 to 0.34) broke it at the top.
     - Peaking is taken from the jitter transfer over every output edge. G is centred at 0.234 and
       must stay within 0.182 to 0.30 over corners, bands and N.
     - ``tests/test_model.py`` compares the transfer over all edges with edge times simulated cycle
       by cycle, and checks 0.78 dB at G = 0.234 and 0.99 dB at G = 0.30. The ``model`` bench
       prints ``bw_min_mhz``, ``bw_max_mhz`` and ``peaking_db`` over N and the bands in use at every
       corner.
   * - R2
     - critical
     - Enabling injection and the PFD after a rising reference edge lets ``x = !ref`` rise at the
       falling edge and the PFD pump down for 1.9 ns, so the ring ends up 13 % slow.
     - ``inj_en`` is launched on a falling reference edge, the counter holds ``sel`` high until the
       next rising edge restarts the ring, and the PFD is enabled one falling edge later.
     - The logic bench checks at every cold start that ``inj_en``, ``free_run`` and ``pfd_en`` change
       only on falling reference edges and that ``vctrl`` moves less than one acquisition step across
       the hand-over. The behavioural loop and the ``loop`` bench start with this hand-over at ``tt``.
       The transistor hand-over at every corner, with ``inj_en`` launched as the logic launches it, is
       not built yet (key ``handover``).
   * - R3
     - critical
     - A select window one ring period wide opens and closes on ``line`` transitions. It stalls the
       ring, gives a false ``fb`` edge 192 ps early, or stretches the next period by about 25 ps.
     - ``sel`` is half a ring period wide, with edges a quarter period either side of the replaced
       edge, clocked from delay-line taps ahead of ``x``. ``fben`` gates ``fb`` and switches only
       while ``line`` is low.
     - ``benches/select_window.py`` at ``tt``: delay line, mux and counter with the reference edge
       swept over ±T/4. With the first-cut counter only the centred edge keeps every other period
       within 1 ps, and the misses are listed (key ``select-window``). The same sweep at the other
       corners and temperature ends is not built yet (key ``select-corners``).
   * - R4
     - critical
     - A start 20 mV off lock is about 20 % in frequency, far outside the ±40 ps injection range,
       and a longer run breaks the 30-minute limit of one bench run.
     - The loop starts at the searched band with ``vctrl`` within 0.5 mV of lock, taken from the
       delay line's curve in the same run and the ring's own edge with the pump idle, and with a
       30 ps phase error. The closed run is bounded as R17 says.
     - The ``loop`` bench prints ``start_offset_mv``, ``capture_cycle`` and ``cpu_s`` and runs at
       every corner in ``signoff run``. At tt the start is 0.03 to 0.05 mV from lock and at ff
       0.28 mV.
   * - R5
     - critical
     - The replica amplifier corrects only systematic mismatch. With 15 mV per device the up and
       down currents differ by about 30 % sigma, which is 12 ps sigma of static error through a
       40 ps reset overlap.
     - Pump compliance is 0.30 to 0.50 V, the freed headroom goes to resistor degeneration, the
       sources, replica and amplifier inputs are split into 16 or more instances, and the reset
       overlap is 15 to 20 ps. The row ``static_error_mismatch`` holds the result.
     - Not built yet: the ``offset`` bench over fixed seeds (key ``offset``). The pump's own
       bench over 40 seeds at tt gives 1.5 ps sigma of static error from the amplifier's offset alone
       (4.4 ps at 3 sigma, about 9 ps at ff), so the first-cut pump misses this budget
       (``benches/pump.py``, schematic).
   * - R6
     - major
     - A 15 mV offset on one starved edge moves it by about 3.4 ps, a duty error of 2.1 % sigma
       before the buffer.
     - Every starving device is split into 8 or more instances. The ``duty`` bench drives the mux
       and buffer from the free-running delay line.
     - Not built yet: the ``duty`` bench over fixed seeds (key ``duty``).
   * - R7
     - major
     - A 64-cycle acquisition window resolves only 0.69 % at N = 18, against a capture range
       near 1 %.
     - Acquisition uses ``Icp/128``, computes its drive from each count and ends with a 256-cycle
       window that must land within ±2 counts of 32N.
     - Logic bench cases with ±1.3 % and ±2.0 % left by the search, random window phase and hot
       leakage, checking that ``inj_en`` rises only inside 1 % and that lock comes within 4 µs. The
       ``lock_time`` row from the cold start at every corner.
   * - R8
     - major
     - A stopped reference leaves ``lock`` asserted, stops the ring and lets ``dn`` pull ``vctrl``
       far down.
     - ``refdet`` clears ``lock``, ``inj_en`` and the PFD enable asynchronously and presets
       ``vctrl``. The logic reruns the whole start-up when the reference returns.
     - ``refdet`` is built and checked at ``tt`` by ``benches/refdet_check.py``. Logic bench cases
       hold ``ref`` low and high for 2 µs while locked: ``lock`` falls within 16 ns and returns within
       4 µs. The ``refdet`` run at the crossings is still open (key ``refdet-crossing``).
   * - R9
     - major
     - Writing ``mult`` from 16 to 18 while locked closes the counter 500 ps late, and a band step
       of 2 % exceeds the injection range.
     - A write to ``mult``, ``band`` or ``band_override`` drops injection and the PFD in the same
       cycle and restarts from the bias step. ``mult`` reaches the counter only while it is held.
     - Logic bench cases write ``mult`` 16 to 18 and 18 to 14 and the band up and down by one while
       locked, and check that both enables drop on one edge, that no comparison comes before the new
       hand-over, that ``mult`` changes only with ``inj_en`` low and that lock returns within 4 µs.
   * - R10
     - major
     - In strong inversion the beta multiplier's current follows the square of ``f_ref·C_sw`` and
       brings back a 1.5 to 1 spread from the capacitors alone.
     - The beta multiplier runs in weak inversion. ``vpre`` comes from a replica starving device
       fed from the same bias.
     - ``benches/bias.py`` prints ``Icp`` and ``vpre`` at each corner, and the ``model`` bench the
       ``bandwidth_*`` rows from them.

Second review
-------------

The second review found five cases by reading the plan and the specification. Each held for the
plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R11
     - major
     - A relock skipped the control-voltage preset. One missing reference pulse leaves ``dn`` on for
       4 ns, which slows the ring by about 23 %, and the band search then runs from that voltage and
       can stop in ``cal_fail`` with a healthy reference.
     - After loss of lock the logic drops ``inj_en`` and the PFD enable, presets ``vctrl`` to
       ``vpre`` and only then searches (see the logic description in the reference manual).
     - A logic bench case drops one reference pulse while locked and checks the relock from the
       preset within 4 µs without ``cal_fail``.
   * - R12
     - major
     - At 125 °C the leakage drift of an idle ring moves the 256-cycle count by about 4 counts
       between windows, against an exit band of ±2, so acquisition retries and can exceed 4 µs
       with nothing to end it.
     - Final windows of 128 cycles with an exit band of ±1 count, the expected leakage drift added
       to each trim, a budget of retries, and ``cal_fail`` on a timeout. The lock model includes
       leakage.
     - Logic bench cases at 5 nA and 20 nA of discharging leakage, N = 14 and 18: exit within one
       count, lock within 4 µs, no ``cal_fail``. The plant carries the leakage measured by the pump
       bench into the ``lock_time`` cold start at every corner. The first cut exited on the first
       final window and handed over outside capture, and its drift estimate absorbed the trim's gain
       error; both are mended (failure notes on the logic).
   * - R13
     - major
     - A threshold offset in the weak-inversion beta multiplier adds directly to ``n·U_T·ln(K)``.
       With one device against eight, 3 sigma leaves almost no bias, and even 16 instances give
       ±35 % in ``Icp``, which pushes G out of its range.
     - The bias carries a mismatch budget inside the G range, met with its ratio ``K`` and repeated
       instances of the pair (see the bias section of the reference manual).
     - Still open: over 20 fixed seeds at tt the first-cut bias spreads 39 % at 3 sigma, mostly from
       its output mirror (``benches/bias.py``, schematic). The run at both temperature ends and the
       fix are not built yet (key ``bias-mismatch``).
   * - R14
     - major
     - A phase step is removed at once by injection, so the step response hardly depends on G. A
       model with G = 0.234 agrees within 20 % with a loop at G = 0.36, which peaks above 1 dB.
     - The step is applied after settling, and only the response after the first corrected edge is
       compared, with the settled baseline removed and the difference scaled to that response's
       own peak.
     - The ``loop`` bench prints ``agreement_pct``: the gap between the response after the first
       corrected edge, less a baseline fitted over the last 8 cycles, and the model's response at the
       G fitted from the blocks, scaled to the response's peak (``jalousie/measure.py``, with tests
       that a G wrong by a quarter reads 25 %).
   * - R15
     - major
     - The band search runs the prescaler with the ring free at ``vpre``, which at 125 °C can
       exceed the 4.8 GHz where the prescaler rows stop. A dropped edge reads low and drives the
       search the wrong way.
     - The ``prescaler`` bench drives the prescaler through the output buffer and also checks
       exact division at 6.4 GHz, the top of the monitor clock's range.
     - ``benches/prescaler.py`` prints ``ratio_min_fast`` and ``ratio_max_fast`` at every corner
       and both temperature ends in ``signoff run``.

Review of the first transistor loop
-----------------------------------

The first landed loop was read as netlists, waveforms, the pending list and the failure notes, and
two runs were added to check causes (the whole loop with the replica nodes saved, and the pump with
its amplifier alone). Items R18 and R20 to R23 belong to the work on corners and are open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R16
     - critical
     - The loop missed lock at tt because it started with the pump's replica loop far from its
       operating point (``rep`` at 3 mV and ``vbp`` at 695 mV with ``vctrl`` at 390 mV), taken from a
       DC solution of the stalled loop. For about 14 reference cycles the pump sank more than it
       sourced and the error grew from 6 to 36 ps. An unbalanced pulse does not disturb a settled
       replica.
     - Every loop run starts from a held transient in which the ring is stalled by ``inj_en`` low,
       ``vctrl`` is held by a bench switch and the bias and the replica loop settle. The start-up
       sequence waits for the replica loop after bias enable and after each preset before the PFD
       is enabled.
     - The ``loop`` bench prints ``rep`` less ``vctrl`` and ``vbp`` when the PFD is enabled and fails
       beyond 1 mV. At tt it reads +0.15 to +0.17 mV and the loop locks from the first corrected
       cycle. ``benches/pump.py`` presets ``vctrl`` from each end of its range and prints the
       replica's settling time (25 ns at tt, 38 ns at ss, 27 ns at ff). At ss, 0.50 V it never comes
       within 1 mV, which belongs to R18.
   * - R17
     - critical
     - One loop run cost 36 to 49 CPU-minutes, CI ran five of them after an 18-minute select test,
       and the whole of CI took about 80 minutes on 8 cores. A 2-core machine would pass the 120
       minutes at which CI is stopped.
     - The closed run holds 29 reference cycles: the restart, 10 to settle from a 30 ps error, a
       30 ps phase step, 10 to settle again and 8 measured, with a 2 ps step. The held stretch runs
       with a 10 ps step, the block benches merge repeated instances, and the select test runs
       beside the sign-off.
     - The ``loop`` bench prints the CPU of each stage. In the rehearsal of CI on d7dff00 it took 957
       to 965 s at tt and 1,205 s at ff, N = 18, 5 s over the limit with the machine shared (key
       ``loop-cpu``). ``.ci/run`` prints its total CPU against 150 CPU-minutes.
   * - R18
     - critical
     - The lock point follows ``vpre`` to both ends of the 0.30 to 0.50 V compliance (0.32 V at
       ff, -40 °C, 0.50 V at ss, 125 °C), and at ss, 125 °C the bands reach 4.6 GHz only at the top
       of the compliance.
     - Keep the lock point at least 40 mV inside the compliance at every corner and crossing, with
       the bands carrying the corner spread.
     - Not built yet (keys ``compliance``, ``pump-compliance-replica``). The loop bench stops at ss
       because of it.
   * - R19
     - major
     - The loop's start depended on a DC solution of the stalled loop with the switched-capacitor
       bias held by ``.ic``. It failed at ff and once at tt, N = 14, and it is no state that the
       circuit passes through.
     - The held transient starts with ``uic`` from the settled bias, ``vctrl``, ``rep`` and the bench's
       ties and drivers. The later runs start from every node voltage at its end, held by ``.ic``
       while ngspice solves only the devices' inner nodes, so no node starts at zero.
     - The ``loop`` bench at every corner and N in CI. It ran at tt (N = 14, 16, 18) and ff; at ss
       it stops on R18.
   * - R20
     - major
     - Amplifier offset sets the random static error, 4.4 ps at 3 sigma at tt and about 9 ps at ff
       in the pump bench, mostly from charge that the steering nodes share at the replica's level.
     - Not chosen yet.
     - Not built yet: the ``offset`` bench (key ``offset``).
   * - R21
     - major
     - The PFD reset overlap (13.7 to 25.1 ps) and the lock window (10.7 to 20.8 ps) are gate
       delays that spread 2 to 1 over corners.
     - Not chosen yet.
     - Still open (key ``pfd-corners``).
   * - R22
     - major
     - G sits near 0.2 at tt and is expected near 0.15 to 0.19 at ss, 125 °C, under the 0.182 that
       8 MHz needs. Early reference edges stretch a period or lose ``fb``.
     - ``Icp/C_int`` must track the delay line's gain at the lock point, and the select window's
       early side must widen.
     - The ``model`` bench prints G over N and the bands in use at every corner. C_int of 2.6 pF
       centres tt (G 0.21 to 0.26 expected from the run at 2.5 pF), but ss, 125 °C gives 0.057 to
       0.093 and ff, -40 °C 0.44 to 0.49, because ``N·K_D`` at the lock point moves 5 to 1 while
       ``Icp/C_int`` follows only the temperature. ``Icp/C_int`` does not yet track the delay line's
       gain, and the bandwidth and peaking rows miss at ss and ff (``signoff/pending``). The select
       test at every corner is not built yet (key ``select-corners``).
   * - R23
     - major
     - The period that ends just before the injected edge was 3.1 ps short and the one ending on it
       4.1 ps long at tt, N = 18, which set the spur at -36.3 dBc rather than the static error.
     - Keep the select window's switching off the ring's timing nodes.
     - The ``loop`` bench prints the period deviation by position after the injected edge. From the
       held start the tt pattern is +0.86 and +0.97 ps on the periods ending on and after the
       injected edge (-37.1 dBc), and at ff +0.93 and +2.96 ps with a 0.6 ps odd-even alternation
       (-32.1 dBc, a missed row). The fix is not built yet (key ``select-doublet``).

Found while building the logic
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R24
     - critical
     - The plan runs the band search and the acquisition with ``inj_en`` low and the ring free, but
       ``inj_en`` low holds ``sel`` high, so the ring follows the reference and every search would
       count 250 MHz and end in ``cal_fail``. A counter held at zero also loads the taps unlike a
       counting one, so a ring measured with it held runs 0.86 % slower than in lock at tt.
     - The select counter has a ``free`` input that holds ``sel`` low. The controller runs the search
       and the acquisition with ``inj_en`` and ``free_run`` both high, so the counter counts as in
       lock, and drops both for the hand-over wait (the select counter's failure note).
     - The search-mode case of ``benches/select_window.py`` (period within 1 ps of the counting
       ring's, ``sel`` quiet) at tt. The logic bench's plant follows the reference with both low and
       injects nothing with ``free_run`` high, so the cold starts fail in the wrong mode. The
       transistor hand-over from this mode at every corner is not built yet (key ``handover``).
   * - R25
     - major
     - The acquisition trim assumed 0.21 % of frequency a trim cycle, while the measured plant gives
       about G/128: 0.045 % at ss, 125 °C and 0.38 % at ff, -40 °C. The cold start ran out of its
       retries and ended in ``cal_fail`` at N = 14 and 18 at both corners.
     - The controller learns the trim gain from the windows it measures, within 0.75 to 10 cycles a
       count, and the trim cap is 127 cycles (the logic's failure notes).
     - The logic bench's cold starts on the plants measured at ss and ff, and the ``lock_time`` row
       from the cold start at every corner.

