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
       the hand-over. The behavioural loop and the ``loop`` bench start with this hand-over, and the
       ``loop`` bench counts the ``up`` and ``dn`` pulses before the first compared edge: none at tt
       (N = 14, 16 and 18), ss and ff (N = 18) in the rehearsal of CI on 6e9de49. The transistor
       hand-over with ``inj_en`` launched as the logic launches it is not built yet (key ``handover``).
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
     - The ``duty`` bench runs in ``signoff run`` over 20 dies at both temperature ends of every
       corner. The starvers are 24 (n) and 48 (p) one-fin units a stage, the inverters eight 3-fin
       units and every mux device four units, and both duty rows are met at every point, 47.88 to
       51.96 % at the worst (rehearsal of CI on 6e9de49, failure note on the starver units).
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
its amplifier alone). Items R18 and R20 to R23 belong to the work on corners. R18 and R23 are built,
R22 is built for G over the corners, and R20 and R21 are open.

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
     - Built as the pair-driven control path (review of the changed control path). The ``line``
       bench prints ``vpre`` and every band at ``vpre`` and 20 mV either side at every corner, and the
       loop bench locks within 2 mV of ``vpre`` at tt, ss and ff, N = 18 (rehearsal of CI on
       3fc4ada). At the four crossings the range rows hold with the bands at ``vpre`` ± 20 mV
       (``make crossings`` on 6e8d39e).
   * - R19
     - major
     - The loop's start depended on a DC solution of the stalled loop with the switched-capacitor
       bias held by ``.ic``. It failed at ff and once at tt, N = 14, and it is no state that the
       circuit passes through.
     - The held run starts from every node held by ``.ic``, from an operating point of the held loop
       without the four logic blocks (bias held) and a 0.9 ns run for those blocks. The later runs
       start from every node voltage at its end, held the same way, so no node starts at zero.
     - The ``loop`` bench at every corner and N in CI. The start's node movements over the first
       20 ns were checked at tt, ss and ff at -40 and 125 °C and at tt, 25 °C (failure note on the
       held run and the slow tail filter).
   * - R20
     - major
     - Amplifier offset sets the random static error, 4.4 ps at 3 sigma at tt and about 9 ps at ff
       in the pump bench, mostly from charge that the steering nodes share at the replica's level.
     - The ``offset`` bench found the amplifier a minor part: with one block mismatched at a time
       at tt, sigma is 1.45 ps from the injection mux, 1.37 ps from the PFD, 1.25 ps from the select
       counter's ``fb`` gate pair, 0.87 ps from the reference receiver's gate copy, 0.82 ps from the
       pump and 0.75 ps from the amplifier. The PFD's reset and evaluate devices, the gate copy and
       the pump's steering switches are split into instances.
     - The ``offset`` bench runs in ``signoff run`` at both temperature ends of every corner and prints
       the static error of a 3-sigma die, the mean's magnitude plus three sigma (R39). It misses at
       every point (key ``mdll:spec:static_error_mismatch``, which gives the figures). The PFD's
       output chain was split further. The amplifier's input pair split into 32 units was undone,
       because it took the loop's start at ss over its 1 mV check (failure note on the 32-unit input
       pair). With one block mismatched at a time at tt, 25 °C the amplifier (1.5 to 2.0 ps sigma)
       and the mux (1.35 ps) were the largest shares, and the mux is now four units a device, which
       took the 3-sigma die from 9.15 to 7.38 ps at tt, 125 °C (rehearsal of CI on 6e9de49). With
       the pump's pulsed charge brought to its DC current (R35) the figure is 12.45 to 63.55 ps
       (rehearsal of CI on efbba32), and the amplifier alone gives a 3-sigma die of 19.15 ps at tt,
       125 °C against 18.12 ps with every block mismatched, so the review's first reading holds
       again: the amplifier's offset sets the random static error (failure note on the pulsed gain).
   * - R21
     - major
     - The PFD reset overlap (13.7 to 25.1 ps) and the lock window (10.7 to 20.8 ps) are gate
       delays that spread 2 to 1 over corners. Since R35 the overlap is 33.7 to 67.0 ps.
     - Not chosen yet. The spread is listed with its effect on the rows: the longest overlap (ss)
       multiplies pump mismatch into static error, and the PFD's share of the mismatch figure is
       largest there, while the narrowest lock window (ff, +10.7 and -8.8 ps) still holds the
       loop's settled error (+2.52 ps at ff) with 6 ps to spare. With the longer overlap of R35 the
       window is +11.9/-11.6 ps at ff, -40 °C to +21.3/-22.7 ps at ss, 125 °C (PFD bench on
       233fb92), and it holds the settled error at ff (+3.27 ps, rehearsal of CI on efbba32) with
       8 ps to spare.
     - Still open (key ``pfd-corners``). The ``pfd_check`` bench prints the overlap and the window at
       a corner, and the crossings run it at ``ss_cold``.
   * - R22
     - major
     - G sits near 0.2 at tt and is expected near 0.15 to 0.19 at ss, 125 °C, under the 0.182 that
       8 MHz needs. Early reference edges stretch a period or lose ``fb``.
     - ``Icp/C_int`` must track the delay line's gain at the lock point, and the select window's
       early side must widen.
     - The ``model`` bench prints G over N and the bands in use at every corner. C_int of 2.6 pF
       centres tt (G 0.21 to 0.26 expected from the run at 2.5 pF), but ss, 125 °C gives 0.057 to
       0.093 and ff, -40 °C 0.44 to 0.49, because ``N·K_D`` at the lock point moves 5 to 1 while
       ``Icp/C_int`` follows only the temperature. With the pair-driven control path
       ``n·U_T`` cancels and G spreads only with the ring's starving share: 0.072 to 0.097 at ss,
       0.207 to 0.247 at tt and 0.303 to 0.331 at ff (C_int 7.8 pF). With the loop-gain trim
       (R29 to R31) the codes that the controller picks give G 0.217 to 0.237 at tt, 0.232 to 0.267
       at ss and 0.224 to 0.239 at ff, so ``bandwidth_low`` and ``peaking`` hold at every corner
       (``model`` bench on 9bdd072's circuit, schematic). Over 20 bias mismatch seeds the trim
       holds every die inside 0.182 to 0.30 at both temperature ends of every corner since the bias
       mirror was split and degenerated, with 0.299 at ff, -40 °C (``make bias-mismatch``, model from
       the schematic). The early side of the select window is not widened, and the select test at
       ss and ff at both temperature ends lists its misses (key ``select-window``).
   * - R23
     - major
     - The period that ends just before the injected edge was 3.1 ps short and the one ending on it
       4.1 ps long at tt, N = 18, which set the spur at -36.3 dBc rather than the static error.
     - Keep the select window's switching off the ring's timing nodes.
     - The ``loop`` bench prints the period deviation by position after the injected edge. From the
       held start the tt pattern is +0.86 and +0.97 ps on the periods ending on and after the
       injected edge (-37.1 dBc), and at ff +0.93 and +2.96 ps with a 0.6 ps odd-even alternation
       (-32.1 dBc, a missed row). The counter's taps now reach its gates through buffers and the mux
       drains its line pull-up node while ``sel`` is high (Select window). With the trimmed pump the
       loop gave -41.5 dBc at tt, -48.5 dBc at ss and -34.8 dBc at ff, where the +4.16 ps static
       error set it (``loop`` bench on 144a72d's circuit, schematic). With the PFD's inputs matched to
       the mux (R36) the spur is -40.47, -53.94 and -41.15 dBc at ss, tt and ff (commit 0c16463). At
       ss the period after the injected edge stays 2.16 ps short. With the longer reset overlap of
       R35 the spur is -48.05, -55.21 and -37.50 dBc at ss, tt and ff (rehearsal of CI on efbba32),
       so the stretch of -40 dBc is missed at ff, where the static error is +3.27 ps. The select test at zero offset holds
       every period within its 1 ps at tt, at ss, -40 °C and at ff at both ends, but not within the
       review's 0.3 ps, and at ss, 125 °C the period after the injected edge is 2.28 ps short (key
       ``select-window``).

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
   * - R48
     - critical
     - At ff, 125 °C band 15 runs 4.7 % fast at ``vpre``, so N = 14 ended in ``cal_fail``.
     - An edge band fails only after 20 mV of acquisition trim.
     - The logic bench's cold starts at 125 °C.

Review of the changed control path
----------------------------------

R18 and R22 change the architecture: ``vctrl`` drives the delay line through a differential pair
against a fixed preset level, and a loop-gain trim sets the pump current (Design, "Control path",
which gives the plan as it stands after this review). The first form of that plan went to a
reviewer with no part in it, together with the specification and the kit notes only. The reviewer
built benches from the plan's sizes and ran DC sweeps of the control path over every corner,
temperature end, supply end and capacitor scale, operating points of the preset cell, one
``.noise`` and AC run at tt and preset transients into C_int. The ring, the pump and the closed
loop were not run. Every fix below is in the plan. The control path is built without the loop-gain
trim (R29 to R31) and without degenerated mirrors (R33). Each test or run that is not built yet stands
under the key ``control-path`` in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R26
     - critical
     - With rvt diodes on the pair's drains at ss, 125 °C, 0.665 V, the pair keeps 42 to 48 mV
       across it at balance, its gain falls to 1.7 to 2.9 /V, and with α = 0.2 the line can speed up
       by 2 to 3 %, less than half a band step.
     - The pair is folded: its drains feed slvt PMOS diodes at a low current density (``vm`` and its
       match), and mirrors of ``vm`` make ``vn`` and then ``vp`` at the starving devices' own
       density. A schematic check of this form kept ``vm`` at 0.34 V at ss, 125 °C.
     - Built. The ``line`` bench reaches ±7 % of frequency from ``vpre`` within ±20 mV at ss,
       125 °C (band 8). The DC bench of the control path is not built.
   * - R27
     - major
     - ``vpre`` from self-biased inverters spreads from 0.3545 to 0.4459 V over corners,
       temperatures and supplies, because it follows the supply at 0.60 V/V.
     - ``vpre`` is 4/7 of the supply from a resistive divider, a ratio with no process or
       temperature term, so 0.380 to 0.420 V. The remaining spread is carried in the lock-point
       budget (R28).
     - Built. The ``line`` bench prints ``vpre`` from the bias block at every corner and temperature
       end (0.380, 0.400 and 0.420 V at ss, tt and ff).
   * - R28
     - major
     - At ss, 125 °C, 0.735 V and capacitor scale 1.2 the line's gain is 0.145 %/mV, and closing
       +4 % takes ``vctrl`` to 0.479 V, 21 mV from the 0.50 V limit.
     - Bank steps of at most 5 %, so the trim after the search is at most 2.5 % and
       ``vctrl`` stays within 17 mV of ``vpre`` where the gain is 0.15 %/mV. With R27 the lock point
       stays inside 0.363 to 0.437 V.
     - Steps of up to 7.1 % remain between the fastest bands, where no target falls at tt. The
       ``line`` bench prints each band at ``vpre`` and 20 mV either side and judges the range rows
       over that window, and the ``model`` and loop benches print ``vpre`` and the lock point. At the
       crossings the largest step at ``vpre`` is 8.46 % (``ss_cold``, ``make crossings`` on 6e8d39e).
   * - R29
     - major
     - The pair at 0.78 µA a fin is in moderate inversion (slope factor 1.35 to 1.70), so ``n·U_T``
       does not cancel between the pair and the bias. With α of 0.2 to 0.7 the untrimmed G spreads
       5.6 to 1 against the trim's 3.5 to 1, and ss, 125 °C, 0.665 V reaches only G = 0.146 at the
       top code (6.3 MHz).
     - The pair runs at about 0.1 µA a fin (slope factor 1.07 to 1.09 in the review's run), and the
       trim spans 6 to 1 in sixteen geometric steps of 13 %. The model is fitted from the measured
       gain against ``vctrl``, never from ``1/(2·n·U_T)``.
     - The pair is built at 0.1 µA a fin. The trim is built with sixteen linear steps of a quarter
       of code 1 (6 to 1), not geometric ones. The ``model`` bench fits G from the measured slope at
       each lock point and prints G before and after the trim, on the code that the controller
       picks around the plant with that band forced.
   * - R30
     - minor
     - The plan's budget gave untrimmed G as 0.13 to 0.36, while its own rule for C_int gives 0.067
       to 0.234, and a trim that only raises G could not lower 0.36.
     - C_int is set once, so that code 0 gives G = 0.234 at the largest gain (ff, -40 °C), and the
       budget is derived from it.
     - C_int stays 7.8 pF, which gives about 0.25 at code 0 at ff, -40 °C (Loop design).
   * - R31
     - major
     - The plan gave no way to measure G. The acquisition current moves the count by 2·W·G/128 a
       cycle in a window of W cycles, at most 1.05 counts at ss even for W = 1,000.
     - Between the last two 128-cycle acquisition windows the main up source is closed for one
       reference cycle, which moves the count by 2·128·G (about 11 counts at ss before the trim),
       and the controller picks the code from that. No window is added.
     - Built in another form. The measurement uses 64 cycles of the acquisition current, centred on
       the lock point, inside the second final window, with 32 cycles either side, and the pair of
       trims around that window gives the gain without the drift (Sequence). It adds one final window
       and 64 cycles to the acquisition. The logic bench checks that G after the trim lies within
       0.182 to 0.30 at every cold start on the measured plants.
   * - R32
     - major
     - ``vpre`` brings the supply into the ring: the starving current moves 0.70 %/mV of supply, and
       1 mV of ripple at 250 MHz gives sidebands of about -36.8 dBc.
     - The pair's reference gate is filtered from ``vpre`` (10 MΩ and 2 pF, 20 µs), and a switch
       closed while ``preset`` is high bypasses the filter, so the start-up is not slowed. The loop
       follows slow supply movement through ``vctrl``.
     - The filter and its bypass are built. The AC bench and the supply tone run are not built.
   * - R33
     - major
     - The control path puts 26 pA/√Hz into one stage's 150 µA starving current at tt, common to
       every stage, about 3.3 ps rms over a reference period against 0.2 ps from the starving devices.
     - The mirrors keep ratios of at most 3 and are degenerated, the pair runs at a larger current,
       and the path's ``.noise`` sources enter the model's jitter sum with a budget of 1 ps.
     - The ``model`` bench adds the noise of ``vn`` and ``vp`` to the ring's as fully correlated:
       1.98 ps rms at tt, N = 18, against the 3.5 ps row. The degeneration is not built.
   * - R34
     - major
     - Presetting 9 pF from ``vpre`` takes 121 to 135 ns to 1 mV at ss, -40 °C, 0.665 V, so ``vctrl``
       is still 10 to 15 mV off when the search starts 60 ns after the preset.
     - The sequence already holds the preset for 48 reference cycles (192 ns) before the first search
       window, and the divider's 3.4 kΩ presets 7.8 pF with a time constant of 27 ns.
     - The start-up bench at ss, -40 °C, 0.665 V is not built (key ``control-path``).

Review of the corners work
--------------------------

The design with the pair-driven control path, the loop-gain trim and the select-window changes was
read as netlists, waveforms, the pending list, the manual and the failure notes, and run from a clean
clone. Runs were added to check causes: the loop bench with small and large reference steps at tt
and ss, an open-loop step with the pump idle, the pump's pulse deck with ``up`` widened at three
points, and the controller in Icarus around the measured plants and around plants perturbed from
them. R36, R38 and R39 belong to the work on corners and are built, R35 is built, R40 is measured
but not carried in the model, and R37 is open.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R35
     - critical
     - The pump delivers more charge for each picosecond of pulse width than its DC current gives:
       1.34 times at tt, code 1, 2.27 times at ss, 125 °C, code 11 and 1.18 times at ff, -40 °C,
       code 0 for ``up`` 5 ps wider. The first correction of a 5 ps reference step in the tt loop is
       0.51 of the step against the model's G of 0.217, and 0.82 at ss against 0.241.
     - The pulsed charge must follow the DC current within ±10 % for ``up`` less ``dn`` from -10 to
       +10 ps at every code and corner, and the model takes ``Icp`` from pulses shaped like the
       PFD's. If the grouped pump can't, the trim leaves the switching path, after a fresh review.
       Built: four 1-fin slvt inverters in the PFD's reset path hold the overlap at 34 to 67 ps, long
       enough for the pump's currents to settle, and the lock window's first stage is rebuilt to hold
       its sample through the longer pulses. The plan's overlap of 15 to 20 ps no longer holds (key
       ``pfd-corners``). Make-before-break drives of the switches were tried first and could not
       settle the currents inside a 20 ps pulse (failure note on the pulsed gain).
     - The pump bench's pulsed case (``make pump-pulsed``) drives the pump from the PFD itself and
       fits the charge of a cycle against ``fb`` less ``ref`` from -10 to +10 ps. Before the mend it
       gave 2.05 to 2.65 times the DC current; now it gives 1.022 to 1.067 times at every code from 0 to
       15 at both temperature ends of every corner (circuits of commit a2ef0cd, which are those of efbba32, schematic). The model's ``Icp``
       comes from that fit at ``vpre`` and, in the loop bench, at the loop's own code and lock point.
       The loop's first correction of a 5 ps step is 0.242, 0.303 and 0.230 at tt, ss and ff against
       the model's 0.221, 0.240 and 0.248 (rehearsal of CI on efbba32), so it agrees within 10 % at
       tt and ff and is 26 % high at ss, where the first cycle after either step carries about 6 %
       of the step beyond G (key ``reference-feedthrough``). The static error of a 3-sigma die rose
       to 12.45 to 63.55 ps because the pump's slope no longer divides the amplifier's offset down
       (failure note on the pulsed gain).
   * - R36
     - major
     - The nominal static error was a path skew: the injected edge sat +1.22, +2.54 and +4.16 ps from
       the ring's own edge at ss, tt and ff while the PFD balanced within 0.8 ps, because the PFD's
       inputs passed through other gates than the mux's, whose delay follows the input ramp. It set
       the spur miss at ff (-34.82 dBc).
     - Both PFD inputs come through quarter-size copies of the mux's gated inverters fed from
       ``line`` and ``ref``, each loaded like ``x`` (Design, "Paths into the PFD").
     - The loop bench prints the injected edge's error beside the compared error, and the select
       test prints the skew at zero offset at every corner it runs. On commit 0c16463 the static
       error is +0.07, +1.30 and +2.52 ps at ss, tt and ff and the spur -40.47, -53.94 and
       -41.15 dBc (N = 18, schematic). The skew still spreads -0.57 to +1.39 ps over the corners.
   * - R37
     - critical
     - The controller is proven only on the plants that it was tuned on. At 2x wire load a cold
       start at ss, N = 14 ended in ``budget_spent`` and the bench still reported 3.82 MHz. The gain
       calibration reads up to 40 % off at ss, the edge-band rule rejects band 0 at ff, N = 18, and
       6 of 54 perturbed plants end outside G 0.182 to 0.30.
     - No figure from a start that does not lock, at least 20 counts of signal in the gain
       measurement, an edge-band tolerance of about 5 %, and a trim range over 0.7 to 1.4 times the
       fitted gain.
     - Not built, but for the edge-band rule (R48). The perturbed cold-start set of the logic bench
       is open.
   * - R38
     - major
     - The duty and offset benches ran outside CI for time, and the offset bench stopped at one seed
       at tt, 125 °C.
     - Both run inside ``signoff run`` at both temperature ends of every corner. The offset bench
       brackets each die's zero and fails plainly when it finds none.
     - ``signoff run`` in CI. The offset bench's search takes a zero only where the line through
       its pair crosses within 1 ps of the pair, and runs at most five times a die.
   * - R39
     - major
     - The mismatch figure took the worse of the mean and three sigma, which understates a 3-sigma
       die (8.55 ps read where the die lies at 11.3 ps).
     - The figure is the mean's magnitude plus three sigma, as the locked limits now say.
     - ``tests/test_offset.py`` checks the figure with known values, both signs and both orders.
   * - R40
     - minor
     - The switched-capacitor bias turns a reference phase step into a ring frequency change: with
       the pump idle, a +10 ps step leaves the compared error growing by up to 0.76 ps over five
       cycles.
     - Measure the transfer and carry it in the model, or shrink it in the bias.
     - ``make feedthrough`` (the loop bench with ``--feedthrough``, outside CI) steps the reference
       +10 and -10 ps with the pump idle at tt, ss and ff and prints ten cycles after each: a
       one-cycle kick of 1 to 19 % of the step, then a slow part of 4.5 to 11 % (Transistor loop,
       Reference feedthrough). Carried in the model's step response it mends the 5 ps step at tt and
       ss but not at ff or on the 30 ps step, so it is not carried, and the bias is not changed.

Review of the loop-gain work
----------------------------

The design at commit 99c58bb was read as netlists, the loop and offset logs at every corner, the
pending list, the manual and the failure notes, and run from a clean clone. The loop's jitter
transfer was computed at the loop's measured G with an edge-level reference written apart from the
project's code. R41, R46 and R47 rest on that reading and on the project's own figures, not on new
runs. R43 and R44 are built. The others are open and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R41
     - critical
     - Under 15 mV of threshold mismatch the injected edge of a 3-sigma die sat 12.17 to 62.92 ps
       from the ring's own edge, against 5 ps. Mismatched alone, the amplifier gave a sigma of
       5.09 ps at tt, 125 °C and 16.6 ps at ff, -40 °C, because its offset moves ``rep`` and every
       trim group's steering nodes carry that difference into ``vctrl`` at each pulse, about 40 aC
       per mV at every code.
     - Not built. An amplifier of 64 input units at 168 nm cut its offset from about 8 to 3 mV
       sigma, but the model bench's cold start at ss, N = 16 then ended without lock. Parking the
       off groups behind group buffers cut the charge to 6 to 9 aC per mV at codes 0 and 1 with
       dQ/dw held, but moved the ss loop's spur to -34.79 dBc. Neither was kept, and the row stays
       missed (row ``static_error_mismatch``, keys ``controller-perturbed``, ``cp-pulse-charge``,
       ``pfd-copy-load``).
     - The ``offset`` bench with each block mismatched alone at tt, 125 °C and ff, -40 °C
       (``make offset-shares``) and the pump bench's ``--amplifier-offset`` case at codes 0, 1, 10
       and 15 (Duty and static error under mismatch, failure note on the parked trim groups).
   * - R42
     - major
     - Peaking passes on the model's G, not on the loop's. The loop's first correction of a 5 ps step
       is 0.242, 0.303 and 0.230 at tt, ss and ff, and at G = 0.303 the all-edge peaking is 1.00 dB.
       The loop's gain also falls with the step size (0.168 to 0.221 on the 30 ps step).
     - Find the nonlinearity and remove it or carry it in the model, then judge peaking where the
       loop shows it. Not built (row ``model_agreement``, key ``reference-feedthrough``).
     - The transistor loop at ss with the reference phase modulated near the peak and near 3 MHz,
       and the pump's pulsed case from -30 to +30 ps. Not built.
   * - R43
     - major
     - At ss, 125 °C the offset bench found no zero for the nominal die. Its two compared cycles
       were 400 ps apart, the last window ended before the pulse did, and a pulse at code 10 lifts
       ``rep`` by 2 mV, which takes about 250 ps a time constant to recover.
     - The compared cycles are 2 ns apart with windows of equal length, and each run leads with a
       cycle that is not compared. A die without a zero still fails the bench.
     - The ``offset`` bench gives a figure at both temperature ends of every corner, ss, 125 °C
       included (failure note on the offset bench's replica recovery).
   * - R44
     - major
     - CI had 9 CPU-minutes left (141.1 of 150) with the flow bench, its fault and the datasheet's
       plots still to come.
     - The flow runs once, single-threaded, and its fault is caught by the flow bench's clock check
       after synthesis alone. The select-window test, whose cases are all listed misses and which
       gates nothing, runs outside CI (``make select``).
     - ``.ci/run`` prints its CPU: 134.4 CPU-minutes on commit 89cc261 with the flow inside, of which
       the flow bench took 823 CPU-seconds (Logic through the OpenROAD flow).
   * - R45
     - minor
     - Five benches import each other in a circle, so a bench is not a script over the library.
     - Move the shared deck builders and band helpers into ``jalousie/``. Not built (key
       ``bench-imports``).
     - A unit test that reads the benches' imports. Not built.
   * - R46
     - major
     - The dies' mean static error was +3.3 to +7.9 ps. The toggling steering pairs leave charge at
       equal edges that differs by corner and code, and the PFD's input copies drive a plain
       inverter where ``x`` drives the delay line's starved stage.
     - Not built. With the groups parked the equal-edge charge no longer depends on the code but
       still spreads from -0.3 ps of ``Icp`` at ff to -4.2 ps at ss, -40 °C. The copies' load is
       open (keys ``cp-pulse-charge``, ``pfd-copy-load``).
     - The pump's pulsed case prints the equal-edge charge at codes 0, 1, 10 and 15, and the loop
       bench prints ``static_error_ps`` at every corner.
   * - R47
     - major
     - The 30 ps step also measures the mux's injection error, 1.36 to 1.64 ps for late references,
       which alone is 25 % of the agreement.
     - Gate the mux's drain device ``Nml5``, fit the injection error into the model, and carry the
       feedthrough measured at each step size. Not built (keys ``select-early``,
       ``reference-feedthrough``).
     - The select-window test's ±T/8 cases within 1 ps, ``make feedthrough`` at ±5 and ±30 ps, and
       the loop bench's agreement on both steps.
