jalousie-clock reference manual
===============================

Design
------

jalousie-clock is a multiplying delay-locked loop on ASAP7 that turns a 250 MHz reference into the
3.5, 4.0 or 4.5 GHz forwarded clock of a die-to-die link (N = 14, 16 or 18). A ring of five
inverting stages runs at N times the reference. Four of the stages are the current-starved delay
line ``dline``, and the fifth is the inverting injection mux ``injmux``. ``vctrl`` sets the starving
current through a differential pair against a fixed preset level, so the lock point stays at that
level whatever the threshold voltage, and the capacitor bank's sixteen bands carry the corner spread. Once every N ring cycles the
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
     - reference receiver, and the copy of the mux's reference path ahead of the PFD
     - ``ref_pad ref ref_pfd``
     - 23
   * - ``pfd``
     - tri-state NAND phase-frequency detector with enable
     - ``ref fb en up upb dn dnb``
     - 88
   * - ``cp``
     - replica-biased pump with steering switches, a 4-bit loop-gain trim, acquisition current
       ``Icp/128`` and preset switch
     - ``up upb dn dnb acq_up acq_dn preset trim0..trim3 icp vpre vctrl vrep vpg``
     - 442
   * - ``opamp``
     - single-stage amplifier of the replica loop
     - ``inp inn out ibias``
     - 44
   * - ``bias``
     - weak-inversion beta multiplier with a switched-capacitor resistor clocked by ``ref``, start-up,
       the delay line's tail feed, and the preset level from a divider of the supply
     - ``ref en icp iamp iline vpre``
     - 72
   * - ``dline``
     - differential pair against the preset level, four current-starved stages with a 4-bit bank on
       each output
     - ``x line t1 t2 t3 vctrl vpre itail preset band0..band3``
     - 550
   * - ``injmux``
     - inverting mux, ``x = !line`` or ``x = !ref``, both paths alike
     - ``line ref sel selb x``
     - 34
   * - ``selcnt``
     - TSPC counter clocked from the delay-line taps, ``sel``, ``fben``, and ``fb`` from a copy of
       the mux's line path
     - ``t1 t2 t3 line mult0 mult1 inj_en free sel selb fb``
     - 136
   * - ``lockwin``
     - two flip-flops with 15 ps delays that flag an error outside ±15 ps
     - ``up dn early late``
     - 48
   * - ``refdet``
     - one-shot retriggered by ``ref``, flags a missing reference
     - ``ref ref_lost``
     - 14
   * - ``outbuf``
     - four tapered inverters of repeated unit instances into the link clock load
     - ``x clk_out``
     - 81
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
   * - ``free_run``
     - high holds ``sel`` low, so nothing is injected and the ring runs on ``line``; the band search
       and the acquisition run with ``free_run`` and ``inj_en`` both high, so that the counter loads
       the taps as it does in lock
   * - ``pfd_en``
     - low holds ``up`` and ``dn`` low
   * - ``preset``
     - high ties ``vctrl`` to ``vpre`` and bypasses the delay line's reference filter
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
     - 39.2 µA at the lock points, a mirror of 8 on the bias current of 5.0 µA
     - ``model`` bench (bias and pump decks)
   * - C_int
     - 7.8 pF
     - chosen for G near 0.234 at tt from the model bench, below
   * - ``N·K_D``
     - 41.3 to 49.2 ps/mV at the lock points of the bands in use
     - ``model`` bench (delay-line decks)
   * - G
     - 0.207 to 0.247 over N = 14, 16, 18 and the bands in use
     - ``model`` bench
   * - ``vpre``
     - 0.400 V
     - ``model`` bench (bias deck)
   * - lock points
     - 0.3974 to 0.4019 V
     - ``model`` bench

These figures come from the model bench at tt on the schematic, in the rehearsal of CI on commit
d738c93.
With the delay line driven through the pair, ``N·K_D = T_ref·α/(2·n·U_T)``, where α is the share of
the ring's delay that the starving current sets. α is near 0.65 at tt, near 1 at ff, -40 °C, where
the ring is fully starved, and near 0.3 at ss, 125 °C, where even the unstarved ring reaches only
5.5 to 6 GHz on band 0. Without the loop-gain trim of the control path, G therefore spreads about
3 to 1 between ff and ss (Control path), against 8.6 to 1 when ``vctrl`` drove the starving gates.

The attempts on G over the corners so far are:

#. C_int from 3 pF to 2.6 pF. It centres tt (G 0.21 to 0.26) and leaves the ratio of ss and ff to tt
   as it was (``model`` bench in the rehearsal of CI).
#. The control path with a differential pair and a divider preset level (Control path), built
   without its loop-gain trim. It removes the threshold from the lock point and the temperature
   from ``K·Icp``, and leaves α, which spreads G about 3 to 1 between ff, -40 °C and ss, 125 °C
   (``line`` bench gains of 2.0 and 0.38 %/mV at band 8 against 1.17 at tt).
#. The loop-gain trim (Control path and Sequence). The pump's ``Icp`` follows a 4-bit code, and the
   controller picks the code from a gain calibration during the acquisition. At the model bench's
   lock points G then lies within 0.198 to 0.26 at every corner, N and band in use, from 0.075 to
   0.335 untrimmed (``model`` bench at ss, ff and tt on the schematic, runs of the trimmed pump
   outside CI; the CI figures are in Model bench).

Control path
------------

``vctrl`` drives one gate of an slvt NMOS differential pair in the delay line, 16 instances of 36
fins a side at l = 42 nm, and the other gate sits at the filtered preset level ``vref``. The tail is a
mirror of 16 on the bias block's tail feed ``iline`` (7.5 µA at tt, following ``T·cscale`` like
``Icp``), 120 µA at tt, so the pair runs at about 0.1 µA a fin, deep in weak inversion. The drain
current on the ``vctrl`` side, ``I1 = I_T/(1 + exp(-(vctrl - vref)/(n·U_T)))``, feeds a slvt PMOS
diode ``vm`` of 32 fins at a low density, and a matching diode sits on the other drain, so the pair
keeps about 0.1 V across it at ss, 125 °C, 0.665 V (review R26). A mirror of ``vm`` feeds the NMOS
diode ``vn`` of the starving NMOS devices, and a mirror of ``vn`` feeds the PMOS diode ``vp`` of the
starving PMOS devices. Both diodes have a third of the fins of one stage's starving devices.

Every device of this path is made of repeated 1-fin units, except the pair and the tail mirror, so
that threshold offsets average down. The tail diode is eight 1-fin units and the tail mirror 32
units of 4 fins, both at l = 168 nm, which keeps the ratio and the density. A single 2-fin tail diode
at 42 nm ran at a gm/I of 22.5 /V, so its offset alone spread the ring's frequency at ``vpre`` by
0.271 in ln f (one sigma) at ff, -40 °C, and with offsets on every instance two of 20 dies ran at 1.47
and 1.12 GHz against 3.47 GHz and could not be pulled in within the pump's compliance. With the units
the spread falls from 0.341 to 0.189 in ln f, and every die of the duty bench is held at its
frequency at ff and ss, -40 °C (failure note on mismatched dies out of reach, schematic, commit
0771ba4). The tail still sets the largest share (0.159), so the spread stays well above the ±10 % at
3 sigma that would let every die lock on the band that the nominal search takes. The bands at
``vpre`` moved by +0.2 to +0.6 % with the change.

``vpre`` is 4/7 of the supply from a divider of 6 kΩ and 8 kΩ in the bias block, a ratio with no
process or temperature term, so 0.380 to 0.420 V over the supply (review R27). The preset switch
charges C_int from it through the divider's 3.4 kΩ, well within the 48 reference cycles (192 ns)
that the sequence holds the preset before the first search window (R34). The pair's reference gate
is filtered from ``vpre`` by 10 MΩ and 2 pF, and a transmission gate closed while ``preset`` is high
bypasses the filter, so the reference follows a new preset at once and supply ripple stays off the
ring afterwards (R32). The tail mirror's gate is filtered from ``iline`` by 20 kΩ and 1.6 pF
(40 ns). The bias current comes from a capacitor switched once a reference period, so a late
reference edge lowers it for several cycles, and with a 4 ns filter the tail passed that dip to the
ring whole, lengthening its period by up to 0.20 ps and lagging the loop's phase-step response by
about a cycle (failure note on the step lag). The slow filter spreads the dip over more than ten
cycles and cuts the 250 MHz ripple further. The same ``preset`` bypasses it. The ring's period
follows ``vctrl`` within a ring period: a 0.2 mV step reaches 90 % of its change within 0.42 to
0.48 ns at every corner and temperature end (``line`` bench with ``--step``, schematic, outside
CI).

The band search runs with ``vctrl`` held at ``vpre``, so the lock point sits within the trim of half a
band step of ``vpre``: 0.3974 to 0.4019 V at tt (``model`` bench). Half the largest band step, 3.6 %,
at the least gain of the delay line, 0.38 %/mV at band 8 at ss, 125 °C, is 9 mV (``line`` bench), so
the lock point stays within 0.37 to 0.43 V at every corner, 40 mV inside the pump's compliance.
On an edge band the acquisition may take ``vctrl`` up to 20 mV from ``vpre`` (Sequence), 0.36 to
0.44 V, which leaves 60 mV to either end of the compliance.

With ``K = d ln f/d vctrl = α/(2·n·U_T)`` at balance, where ``α = d ln f/d ln I1``, and
``N·T_ring = T_ref`` at lock,

``G = T_ref·K·Icp/C_int = 4·ln(K_bias)·α·C_sw/C_int``

for a mirror of 8 in the pump, so ``n·U_T`` and the capacitor spread cancel and only α is left. α is
low where the ring runs close to its unstarved speed, which at ss, 125 °C it must to reach 4.6 GHz.

The loop-gain trim takes up that spread (review R29 to R31). The pump sets ``Icp`` to
``Icp1·(3 + code)/4``, sixteen linear steps of a quarter of code 1 over 6 to 1, where code 1 is the
pump of 16 units that the figures above describe (Charge pump). The controller measures the loop's
gain during the acquisition and sets the code as it hands the ring over (Sequence). The review
planned geometric steps of 13 % and a measurement with one reference cycle of the full up current.
Linear steps of a quarter are within 8 % of each other from code 5 up, where ss lands, and the
measurement uses the acquisition current, so the PFD and the main sources play no part in it. C_int
stays 7.8 pF, so code 0 gives about 0.25 at ff, -40 °C, near the 0.234 that R30 set for it.

The noise of the control path is common to the four starved stages. The model bench adds its parts
through ``vn`` and ``vp`` as fully correlated, which bounds it from above: the ring's white jitter
at tt, N = 18 is 1.96 ps rms of the 1.98 ps total (``model`` bench in the rehearsal of CI on commit
d738c93, an estimate from ``.noise`` and sensitivities with the kit's default noise parameters),
against 0.65 ps when ``vctrl`` drove the starving gates. The mirrors are not degenerated yet (R33).

Delay line and bands
--------------------

Each stage is an slvt inverter of 24 fins a side in eight 3-fin units, starved by 24 one-fin slvt
units (NMOS, gate on ``vn``) and 48 (PMOS, gate on ``vp``), at the minimum length so that the ring is
still starved at 4.6 GHz at ss, 125 °C. The units average the threshold offsets that set the duty of
``x`` (Duty and static error under mismatch); a run without mismatch merges them into one device
each. The bank hangs 0.9, 1.8, 3.6 and 7.2 fF from each stage
output, with the switch at the capacitor's bottom plate so that an open switch leaves no floating
plate.

The ``line`` bench runs the bias block for the corner's ``vpre`` and tail feed, closes the delay line
through the mux and measures the free-running frequency in every band at ``vpre`` and 20 mV either
side of it. The range and overlap rows are judged over that window. The table gives the free-running
frequencies at ``vpre`` that the ``model`` bench measures for its plant on the same decks (schematic,
commit a140435): at each corner's own temperature (``benches/model.py --corner C --parameters``), and
at 125 °C at both supply ends of every process (``make plant-hot``). The steps exceed 5 % only between the fastest bands.

.. list-table::
   :header-rows: 1

   * - point
     - ``vpre`` (V)
     - band 0 at ``vpre`` (GHz)
     - band 15 at ``vpre`` (GHz)
     - band steps at ``vpre`` (%)
     - bands nearest 3.5, 4.0 and 4.5 GHz
   * - tt, 25 °C, 0.70 V
     - 0.400
     - 5.841
     - 2.853
     - 3.3 to 6.9
     - 10, 7, 5
   * - ss, 125 °C, 0.665 V
     - 0.380
     - 5.661
     - 2.890
     - 3.3 to 6.7
     - 10, 7, 5
   * - ff, -40 °C, 0.735 V
     - 0.420
     - 4.549
     - 2.283
     - 3.1 to 6.5
     - 5, 2, 0
   * - tt, 125 °C, 0.665 V
     - 0.380
     - 6.233
     - 3.381
     - 3.0 to 5.9
     - 14, 10, 7
   * - tt, 125 °C, 0.735 V
     - 0.420
     - 6.546
     - 3.497
     - 3.0 to 6.0
     - 15, 11, 8
   * - ss, 125 °C, 0.735 V
     - 0.420
     - 6.106
     - 3.086
     - 3.3 to 6.9
     - 12, 8, 6
   * - ff, 125 °C, 0.665 V
     - 0.380
     - 6.295
     - 3.664
     - 2.6 to 5.0
     - 15, 12, 8
   * - ff, 125 °C, 0.735 V
     - 0.420
     - 6.383
     - 3.669
     - 2.7 to 5.1
     - 15, 12, 9

At ff, 125 °C band 15 sits 4.7 to 4.8 % above 3.5 GHz at ``vpre``, and at tt, 125 °C, 0.735 V it
sits at the target, so N = 14 locks on band 15 with ``vctrl`` up to about 5 mV below ``vpre``
(Sequence). There the bank reaches 3.5 GHz only below ``vpre``, inside the window of the range
rows. At ff, -40 °C band 0 sits 1.1 % above 4.5 GHz.

Charge pump
-----------

The pump is built of quarters, each of four 1-fin rvt sinks on 10 kΩ and four 2-fin slvt sources on
2 kΩ. A base of three quarters is always on, and groups of 1, 2, 4 and 8 quarters follow ``trim0`` to
``trim3``, so ``Icp = Icp1·(3 + code)/4`` and code 1 is the pump of 16 units without the trim. The
replica branches are grouped the same way. A group is switched at its gates only: a transmission
gate ties its gates to ``icp`` or ``vpg`` while its bit is high, and a pull-down or pull-up turns it
off. The drop in each resistor, the current density and the headroom of every unit are the same at
every code. Each group has its own steering pair, dump switch and replica switch on its own nodes
(4 lvt fins up and 2 slvt fins down a quarter), so every code sees the switch drop of code 1. Two
lvt inverters buffer each of ``up``, ``upb``, ``dn`` and ``dnb``, which leaves the PFD about its old
load. The off slvt groups leak at 125 °C and move ``vpg`` by up to 12 mV between codes 0 and 15, so
the acquisition source takes its gate from a diode fed by a copy of the acquisition sink, and both
acquisition currents follow ``icp`` alone.

The trim bench (``benches/trim.py``, ``make trim``, outside CI) sweeps every code at 0.34, 0.40 and
0.46 V with the replica loop closed, then up alone and down alone with ``vpg`` and ``vrep`` held, and
takes the acquisition currents at codes 0 and 15. The worst of -40 and 125 °C at each corner
(schematic, on the circuit of commit ca741f6):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ratio of each code to code 1, worst error (%)
     - 0.078
     - 0.123
     - 0.114
   * - up against down, worst (%)
     - 0.067
     - 0.254
     - 0.028
   * - acquisition current, change from code 0 to 15 (%)
     - 0.001
     - 0.005
     - 0.004
   * - ``vrep`` less ``vctrl``, worst (mV)
     - 0.75
     - 1.14
     - 0.40
   * - idle current into ``vctrl``, worst (nA)
     - 0.53
     - 3.25
     - 0.33

Code 1 gives 39.33 µA at 0.40 V at tt, 25 °C, against 39.22 µA before the trim.

Pulsed charge
~~~~~~~~~~~~~

The loop's gain follows the charge that a PFD pulse delivers for each picosecond of ``up`` less
``dn``, and that charge equals ``Icp`` per picosecond only if the pump's currents settle inside the
PFD's reset overlap. The steering gates take 8 to 10 ps an edge after the line drivers, and the
switches' sources sit between the rails (0.35 V below, 0.44 V above), so, by inference from their
thresholds, they conduct only near the far rail. With the plan's overlap of 14 to 26 ps over the corners the sink and source drains
left their levels for about 25 ps at every pulse edge, the charge grew 2.05 to 2.65 times faster
than the DC current, and the loop ran at two to three times the modelled G (review R35). The
lagging pulse also shrank as the lead grew, so the PFD alone moved the width difference 1.16 ps for
each picosecond of lead at tt.

Four 1-fin slvt inverters between the PFD's reset gate and the devices that it resets now hold the
overlap at 33.7 to 67.0 ps, long enough for the currents to settle, and the charge follows the DC
current within 7 %. Drives that switch the steering and dump pairs make-before-break, and
capacitors on the drains, were tried first and left the charge at 1.71 to 2.25 times the DC current
inside a 20 ps pulse. The lock window's first stage was rebuilt to hold its sample through the
longer pulses (failure notes on the pulsed gain and on the lock window with the longer overlap).

The pump bench's pulsed case (``benches/pump.py --pulsed --corner C --temp T --codes ...``, ``make
pump-pulsed``) drives the pump, its amplifier and the lock-window load from the ``pfd`` cell with
``fb`` at -10, -5, 0, +5 and +10 ps from ``ref``, holds ``vctrl`` through 100 Ω on C_int at the
corner's lock point, and takes the net charge of each cycle, C_int's share included. The
least-squares slope is divided by the mean of the up and down currents at the same point and code,
and a ratio outside 0.9 to 1.1 is printed as a miss. Each code costs about 60 CPU-s. A start for the
bias diode (``.nodeset``) lets ss, -40 °C find its operating point at codes 7 and 9. Every code from
0 to 15 at both temperature ends of every corner, on the schematic of commit a2ef0cd (pump bench;
the tt, 25 °C row from the model bench in the rehearsal of CI), beside the plan's overlap (commit
6e9de49, codes 0, 1, 7 and 15):

.. list-table::
   :header-rows: 1

   * - point
     - ``vctrl`` (V)
     - plan's overlap (ps)
     - ratio then
     - overlap (ps)
     - ratio, codes 0 to 15
     - slope between neighbouring offsets against DC
   * - tt, -40 °C
     - 0.40
     - 18.0
     - 2.08 to 2.09
     - 43.1
     - 1.026 to 1.052
     - 1.021 to 1.056
   * - tt, 25 °C (code 1)
     - 0.40
     - 19.2
     - 2.18
     - 46.7
     - 1.034
     - -
   * - tt, 125 °C
     - 0.40
     - 20.2
     - 2.55 to 2.57
     - 50.7
     - 1.030 to 1.065
     - 1.016 to 1.069
   * - ss, -40 °C
     - 0.38
     - 23.2
     - 2.07 to 2.17
     - 56.8
     - 1.022 to 1.050
     - 1.007 to 1.053
   * - ss, 125 °C
     - 0.38
     - 26.1
     - 2.61 to 2.65
     - 67.0
     - 1.025 to 1.057
     - 1.011 to 1.060
   * - ff, -40 °C
     - 0.42
     - 14.4
     - 2.05 to 2.25
     - 33.7
     - 1.036 to 1.055
     - 1.004 to 1.088
   * - ff, 125 °C
     - 0.42
     - 16.1
     - 2.49 to 2.54
     - 39.5
     - 1.039 to 1.067
     - 1.027 to 1.071

The codes that the loop settles on give 1.034 at tt (code 1, 25 °C, model bench), 1.048 at ss,
125 °C (code 10) and 1.055 at ff, -40 °C (code 0). A run at tt, 25 °C, code 1 with ``fb`` from -30
to +30 ps gives 39.2 to 40.3 aC for each picosecond between neighbouring offsets, straight within
3 % (commit e0eb7c7). The model takes ``Icp`` from the fitted slope at ``vpre`` and, in the loop
bench, at the loop's own code and lock point (Model bench). The pump's up and down mismatch now
acts for two to three times longer, and the static error under mismatch that it leaves is no longer
divided by a steep slope (Duty and static error under mismatch).

The pump bench's offset case (``benches/pump.py --amplifier-offset``) forces +3 and -3 mV in series
with the amplifier's input at equal edges and prints the charge per millivolt that reaches
``vctrl``. Every group's switches toggle at every code, so it is 39.3 to 42.7 aC/mV at tt, 125 °C
and 40.4 to 45.1 aC/mV at ff, -40 °C over codes 0, 1, 10 and 15 (schematic, commit ae864fd), about
31 aC/mV more than the quarters that conduct at code 1 would share (review R41, failure note on
the parked trim groups).

Select window
-------------

The select counter ``selcnt`` counts ring periods from the delay line's taps. A TSPC toggle on ``t3``
halves the ring frequency, a chain of five stages counts N/2 of its periods, and the decode ``z`` is
high for the last ring period of the count. ``sel`` opens a fixed number of gates after ``z`` rises
and closes once ``arm`` is cleared, which happens when ``t1`` and ``line`` are both high after the
injected edge. ``fben`` enables the copy of the mux's line path that makes ``fb`` for the replaced
edge only.

The counter's gates never sit on the ring. ``t1``, ``t3`` and ``line`` reach them through two lvt
inverters each (2 fins, then 4), so the load on each tap is the same in every state of the count.
Before, the ``arm`` stack and the toggle loaded the taps according to the count, and the ring
periods alternated by 0.3 ps and ran long in the counter's last state (review R23). The copy of
the mux's line path that makes ``fb`` stays on ``line`` itself (Paths into the PFD).

The mux ``injmux`` is two gated inverters on ``x`` with their select devices next to ``x``. Every
device is four equal units (``Nml5`` two), so that one unit is the size of the copies ahead of the
PFD (Paths into the PFD) and the offsets average. Its other devices are:

.. list-table::
   :header-rows: 1

   * - device
     - fins
     - function
   * - ``line`` and ``ref`` n-devices, and their select devices
     - 12 each
     - the injected fall and the ring's own fall, built alike
   * - ``line`` path pull-up
     - 16 and 16
     - the ring's rising edge of ``x``
   * - ``ref`` path pull-up
     - 4 and 4
     - holds ``x`` high from the opening of the window until ``ref`` rises
   * - ``Nml5``, from ``pl`` to ``x``, gate ``selb``
     - 2
     - drains the line pull-up's inner node ``pl`` while ``sel`` is high

Without ``Nml5``, ``pl`` charged to the supply through the window and emptied into ``x`` when ``sel``
fell, so the next rise of ``x`` came early. At 16 fins the reference pull-up's inner node slowed the
tail of the injected fall. Moving the ``line`` device of the pull-up next to ``x`` instead was tried
and undone, because it broke the balance that sets the static error (below).

Paths into the PFD
~~~~~~~~~~~~~~~~~~

The loop holds ``fb`` on ``ref_pfd``, while the static error is where the mux puts the injected edge
against the ring's own edge. The two agree only if each PFD input follows its source as ``x`` does.
The mux's delay grows by about 0.2 ps for each picosecond of input ramp, and ``line`` ramps two to
four times slower than ``ref``, so any other gate between ``line`` or ``ref`` and the PFD leaves a
skew that moves with the corner (review R36). Both PFD inputs are therefore made by copies of the
mux's own gated inverters at a quarter of its size, driven from ``line`` and ``ref`` themselves.

The copy in ``selcnt`` is the mux's line path with ``fben`` on the device where ``selb`` sits in the
mux, so ``fb`` carries the replaced edge alone. The copy in ``refin`` is the mux's reference path as
it stands in the window, enabled permanently. Each copy carries a quarter of the mux's idle drains on
its copy of ``x`` and drives its PFD input through an slvt inverter, which stands in for the delay
line's input stage. The devices that conduct are 1-fin instances, repeated to average their offsets.

.. list-table::
   :header-rows: 1

   * - mux device
     - fins
     - copy in ``selcnt``
     - copy in ``refin``
   * - ``Nml1``, ``Nml2`` (line pull-up)
     - 16, 16
     - ``Nfml1``, ``Nfml2``, 4 each, conducting
     - ``Nrml2``, 4, off
   * - ``Nml3``, ``Nml4`` (line pull-down)
     - 12, 12
     - ``Nfml3`` (gate ``fben``), ``Nfml4``, 3 each, conducting
     - ``Nrml3``, 3, off
   * - ``Nmr1``, ``Nmr2`` (reference pull-up)
     - 4, 4
     - ``Nfmr1``, ``Nfmr2`` (gate ``fben``), 1 each, hold the copy of ``x`` high while ``fben`` is low
     - ``Nrmr1``, ``Nrmr2``, 1 each, conducting
   * - ``Nmr3``, ``Nmr4`` (reference pull-down)
     - 12, 12
     - ``Nfmr3``, 3, off
     - ``Nrmr3``, ``Nrmr4``, 3 each, conducting
   * - ``Nml5``
     - 2
     - none
     - none
   * - load on ``x`` (the delay line's input stage)
     - 24, 24 slvt
     - ``Nfxp``, ``Nfxn``, 6 and 3 slvt, drive ``fb``
     - ``Nrxp``, ``Nrxn``, 6 and 3 slvt, drive ``ref_pfd``

``Nml5`` has no copy. One fin is twice its quarter, and with it the reference copy took 4 ps longer
at ss than without it (failure note on the copy of ``Nml5``). The load inverter's p-side is twice its
n-side, which raises its threshold so that the slow fall of the line copy costs little more than the
sharp fall of the reference copy. The copies put 7 lvt fins on ``line`` and 4 on ``ref``, where the
``fb`` gate pair and its copy put 4 rvt fins on each. The extra load on ``line`` lengthens the
free-running period by 0.69, 0.92 and 1.54 ps at ss, tt and ff.

The select-window bench prints the skew at its zero-offset case: the mux's lead from ``ref`` over
``line`` less the same lead at the PFD inputs, which is where the injected edge lands from the ring's
own edge when ``fb`` meets ``ref_pfd``. At N = 18 it was +1.05, +3.12 and +3.91 ps at ss, tt and ff
with the gate pair and is -0.57, +1.39 and +1.23 ps with the copies (select-window bench, zero
offset, on the circuits before and after commit 0c16463, schematic). The reference copy slows by
45 % from tt to ss where the mux's reference path slows by 33 %, which leaves that spread. The delay
line's current-starved input stage, which the plain inverter does not reproduce, is the likely
cause. That is an inference (failure note on the copies' corner spread).

In the loop bench at N = 18 on commit 0c16463 (schematic, ``benches/loop.py --corner C --mult 18
--trim CODE`` with the codes that the model bench picks):

.. list-table::
   :header-rows: 1

   * - corner, pump code
     - ss, 11
     - tt, 1
     - ff, 0
   * - locked
     - yes
     - yes
     - yes
   * - static error (ps)
     - +0.07
     - +1.30
     - +2.52
   * - compared error at the PFD (ps)
     - -1.19
     - -0.57
     - -0.15
   * - period ending on the injected edge, deviation (ps)
     - +0.07
     - +1.23
     - +2.38
   * - period after it, deviation (ps)
     - -2.16
     - -0.77
     - -0.39
   * - reference spur (dBc)
     - -40.47
     - -53.94
     - -41.15
   * - power (mW)
     - 1.277
     - 1.079
     - 0.978

With the gate pair the static error was +1.22, +2.54 and +4.16 ps and the spur at ff -34.82 dBc. The
later periods deviate by 0.3 ps or less. The -2.16 ps period after the injected edge at ss was there
before the copies (-2.15 ps in the select-window bench at ss).

Select-window bench
~~~~~~~~~~~~~~~~~~~

``benches/select_window.py`` runs the delay line, the mux, the counter and ``refin`` on
transistors at one corner, at ``vpre`` in the fastest band at or below 4.6 GHz. It first runs the
search mode for 10 ns and takes the control path's mean levels over the last 2 ns as the start of
every later run. The control path still moves at the end of that run, because the preset switches
hang the tail filter's capacitor on the tail diode, and a ring restarted from those levels runs
about 0.5 ps shorter than the settled search mode and drifts by about 0.03 ps a period (failure
note on the select bench's restart). So a second search-mode run starts from the same restart as
every case, checks that ``sel`` stays low and that its periods match those of a run with the
counter counting over the same periods after the restart, and gives the period as the mean over the
periods that the cases check. Every case runs from the hold state, injects once without checking it and then checks the following
injections. A first case at zero offset measures ``fb`` less ``ref_pfd``, and every case moves its
references by that amount, so the offsets are taken from where the phase detector sees no error,
as the loop holds it. The bench prints, for each case, the times of ``sel`` and ``fben`` against the
replaced ``line`` edge, the deviation of that ``line`` edge (the ``fb`` edge), ``fb`` less ``ref_pfd``,
and the deviation of every ring period by its position, the one ending on the injected edge first,
less the intended offset. A case misses when the ``fb`` edge or a period after the injection is off
by more than 1 ps, or the injected edge's delay after ``ref`` moves by more than 2 ps from the restart.

At tt, N = 18 with the reference centred (runs ``sweep-before`` and
``sweep-after``, before and on the circuit of b363ef4, schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - now
   * - free-running period, band 5 (ps)
     - 227.58
     - 223.37
   * - ``sel`` opens, closes, against the replaced edge (ps)
     - -87, +82
     - -73, +91
   * - ``fb`` edge (ps)
     - -2.20
     - -0.66
   * - period ending on the injected edge (ps)
     - +2.79
     - +2.80
   * - the two periods after it (ps)
     - +1.23, +0.24
     - -0.60, -0.15
   * - the other periods (ps)
     - -0.46 to +0.08, alternating
     - -0.01 to +0.02

The period ending on the injected edge is the static error, which the bench predicts within about
1 ps of the loop. With the same alignment the bench gives +2.79 and +1.23 ps before the change, where
the loop bench gave +2.2 and +1.0 ps, and the alternation of 0.3 ps.

The bench runs outside CI (``make select`` at tt, 420 CPU-seconds, and at ss and ff at both
temperature ends), each time with the 14 cases of the table below (seven offsets of the reference at
N = 18, and -T/4, 0 and +T/4 at N = 16 and 14). It ran in CI until the flow bench joined it (review
R44), and its last CI run, on commit 99c58bb, met the same 4 of 14 cases at tt with the same misses
as the run below. With the PFD's inputs from copies of the mux (Paths into the PFD) it gave these
results, at tt in the rehearsal of CI on commit 6e9de49 and elsewhere with ``benches/select_window.py
--corner C --temp T`` on commit 1151669, before the delay line and the mux were built from units
and before the bench took its period from its own restart (schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - cases met
     - skew at zero offset, N = 18 (ps)
     - periods at zero offset, N = 18 (ps)
     - misses
     - CPU (s)
   * - tt, 25 °C
     - 4 of 14
     - +1.37
     - -0.89 to +0.22
     - early references at N = 18 (-7.29 to -2.10 ps), late ones (-1.36 to -1.64 ps), ``fb`` edge
       1.03 to 1.24 ps off at N = 14 and at -T/4
     - 422
   * - ss, -40 °C
     - 5 of 14
     - +1.36
     - -0.93 to -0.03
     - early and late references (-4.30 to -1.03 ps), ``fb`` lost at -T/4, N = 18 and 14
     - 497
   * - ss, 125 °C
     - 3 of 14
     - -0.57
     - -2.28 to +0.12
     - every offset at N = 18, zero offset at every N (-2.27 to -2.29 ps), ``fb`` lost at -T/4,
       N = 18
     - 456
   * - ff, -40 °C
     - 6 of 14
     - +1.23
     - -0.38 to -0.03
     - early and late references (-5.73 to -1.43 ps), ``fb`` lost at -T/4, N = 18 and 16
     - 453
   * - ff, 125 °C
     - 6 of 14
     - +1.01
     - -0.81 to -0.07
     - early and late references (-4.34 to -1.02 ps), ``fb`` lost at -T/4, N = 16 and 14
     - 623

Every miss is listed (key ``select-window``). The loop holds the reference within a few
picoseconds of zero offset once it has captured, so the early and late cases bound the capture of a
large phase step rather than the locked loop. The period after the injected edge at ss, 125 °C is the
-2.16 ps that the loop bench shows there.

Bias
----

The beta multiplier is an rvt pair (l = 42 nm) with a ratio K of 64 and eight instances a side, whose
resistor is a 180 fF capacitor switched by two non-overlapping phases made from ``ref``. It runs in
weak inversion, so its output follows ``T·cscale`` within about 2 % over the corners and
``Icp/C_int`` holds its ratio while the capacitors spread. The p-mirror is made of 84 nm slvt
devices. Its diode and the ``icp`` output are 16 one-fin units each, ``iamp`` is four units of four
fins and ``iline``, the delay line's tail feed, six units of four fins. Every p-branch, the pair's
own included, carries a source resistor with the same drop (12.6 kΩ on a branch of 16 fins, 8.4 kΩ
on the 24 fins of ``iline``), 50 mV at tt, -40 °C. A divider of the supply makes ``vpre`` (Control
path).

The mirror sets the spread of ``icp`` under mismatch. With four units a side and no degeneration,
the diode and the ``icp`` mirror gave 25 and 20 % of spread at ff, -40 °C against 5 to 6 % from the
pair and its p-device. Degeneration alone cannot close that gap, because the drop that ss, 125 °C
leaves is 3.8 times smaller at ff, -40 °C and there only matches the units' ``I/g_m`` of about 43 mV
(failure note on the bias under mismatch). The 16 units each in the diode and in ``icp`` supply the
rest of the reduction.

Bias under mismatch
~~~~~~~~~~~~~~~~~~~

The ``bias`` bench with ``--seeds 20`` runs the block without offsets and then 20 fixed dies at one
corner and temperature. Every transistor instance of the block carries its own threshold offset of
15 mV sigma, drawn from a seed made from the die and the instance name, so a die keeps its offsets
when a device is split. Each output feeds the same diode load as in the single run. A die has
started when each of ``icp``, ``iamp`` and ``iline`` rises through half its final value after
``en`` rises and ends above a tenth of the design current (5 µA at 25 °C, following ``T·cscale``).
A die that does not start fails the bench. The settling time is taken where the cycle mean of every
output stays within 1 % of its final value, so it moves in steps of one reference period. The runs
use a 40 ps maximum step, which keeps every figure within 0.02 % of a 2 ps run at tt, 25 °C.
``make bias-mismatch`` runs the six points outside CI.

Every die starts at every point. ``vpre`` is 0.400, 0.380 and 0.420 V at tt, ss and ff on every
die, because the divider carries no mismatch. Times are counted from the rise of ``en``.

.. list-table::
   :header-rows: 1

   * - point
     - ``icp`` without offsets (µA)
     - ``icp`` mean (µA)
     - ``icp`` sigma (%)
     - ``icp`` least, most (µA)
     - ``iline`` least, most (µA)
     - ``iamp`` least, most (µA)
     - started (ns)
     - settled (ns)
     - CPU (s)
   * - tt, -40 °C
     - 3.8857
     - 3.92
     - 10.52
     - 2.97, 4.46
     - 4.21, 6.81
     - 2.72, 4.88
     - 11.5 to 14.4
     - 27 to 63
     - 373.2
   * - tt, 125 °C
     - 6.7067
     - 6.73
     - 5.64
     - 5.92, 7.30
     - 8.68, 11.16
     - 5.73, 7.73
     - 13.9 to 25.4
     - 55 to 75
     - 346.5
   * - ss, -40 °C
     - 4.5779
     - 4.63
     - 9.57
     - 3.60, 5.28
     - 5.19, 7.87
     - 3.38, 5.73
     - 20.0 to 25.0
     - 71 to 95
     - 370.5
   * - ss, 125 °C
     - 7.4616
     - 7.47
     - 4.34
     - 6.76, 7.90
     - 10.20, 12.60
     - 6.79, 8.87
     - 23.1 to 31.9
     - 91 to 103
     - 334.9
   * - ff, -40 °C
     - 3.1708
     - 3.19
     - 12.00
     - 2.33, 3.82
     - 3.26, 5.72
     - 2.08, 4.00
     - 6.9 to 7.8
     - 39 to 47
     - 396.6
   * - ff, 125 °C
     - 5.5806
     - 5.61
     - 6.51
     - 4.84, 6.27
     - 7.00, 9.42
     - 4.59, 6.42
     - 6.6 to 19.6
     - 19 to 47
     - 346.0

At each corner the spread at -40 °C is still about twice that at 125 °C. Seed 12 holds the least
current at every point, and seed 6 (seed 17 at ss) the most.

For those two dies the bench turns ``icp`` into G (Loop gain and bandwidth). The pump's ``Icp`` is the
corner's measured plant (``tests/cases``) scaled by the die's ``icp`` over the bias output at the
plant's own temperature. With ``--slopes`` the bench measures every band's frequency at ``vpre`` at
the run's temperature, takes the bands in use at N = 14, 16 and 18 as the model bench does, and finds
each lock point and slope on the delay line itself. The code is the one that brings G nearest 0.234.
The table gives the measured bands and slopes, and the last column whether the plant's own bands and
slopes also hold every die.

.. list-table::
   :header-rows: 1

   * - point
     - least ``icp``, codes (G)
     - most ``icp``, codes (G)
     - G inside 0.182 to 0.30
     - with the plant's slopes
   * - tt, -40 °C
     - 1 to 2 (0.210 to 0.243)
     - 0 (0.216 to 0.236)
     - yes
     - yes
   * - tt, 125 °C
     - 3 to 4 (0.218 to 0.245)
     - 2 to 3 (0.224 to 0.252)
     - yes
     - yes
   * - ss, -40 °C
     - 3 to 4 (0.234 to 0.248)
     - 1 to 2 (0.208 to 0.253)
     - yes
     - yes
   * - ss, 125 °C
     - 8 to 12 (0.230 to 0.242)
     - 6 to 10 (0.224 to 0.237)
     - yes
     - yes
   * - ff, -40 °C
     - 1 (0.225 to 0.244)
     - 0 (0.277 to 0.299)
     - yes
     - yes
   * - ff, 125 °C
     - 1 (0.211 to 0.252)
     - 0 (0.205 to 0.245)
     - yes
     - yes

Every die is held at every point. The die with the most current at ff, -40 °C takes code 0 and
reaches G of 0.299 at N = 14, band 4, so that point has almost no margin left. These figures come
from ``make bias-mismatch`` on the schematic of commit 3ab8cd4, whose bench still loaded ``iline``
with a 2-fin tail diode (2,168 CPU-s for the six points). The delay line's unit tail diode, which the
bench loads since, raises ``iline`` by about 1.3 % at ss, 125 °C. G is a model figure from those
measurements.

Without offsets, ``icp`` is within 1.9 % of the block before the split at every point. ``iamp`` and
``iline`` are within 2 % except at 125 °C at tt and ff, where they are 2.6 to 3.4 % lower, because
the degenerated branches follow their loads' drain voltage less (failure note on the bias under
mismatch).

Controller
----------

The controller ``mdll_ctrl`` is synchronous SystemVerilog in ``rtl/``, one module a file. It runs on
``ref`` (250 MHz), except the monitor counter, which runs on ``mon_clk`` (the output clock divided by
8, up to 800 MHz). The two domains are joined only by a 12-bit Gray count and a two-flop
synchroniser. The controller presets the loop, searches the band, trims ``vctrl`` to the target
frequency, hands the ring over to injection and the PFD, declares lock and watches the output
frequency.

``inj_en``, ``free_run``, ``pfd_en`` and the sampling of ``early`` and ``late`` are clocked on the
falling edge of ``ref``. Every other flop is clocked on the rising edge. Synthesis with yosys infers no latch.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - ``ref``
     - in
     - 1
     - reference clock, 4 ns, clock of the controller
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``mon_clk``
     - in
     - 1
     - prescaler output, the output clock divided by 8
   * - ``ref_lost``
     - in
     - 1
     - missing-reference detector, asynchronous
   * - ``early``, ``late``
     - in
     - 1
     - lock-window flags of the last comparison, sampled on the falling edge of ``ref``
   * - ``reg_wr``
     - in
     - 1
     - register write strobe, sampled on the rising edge of ``ref``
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
     - read data of ``reg_addr``, combinational
   * - ``bias_en``
     - out
     - 1
     - runs the bias generator, low only during reset
   * - ``preset``
     - out
     - 1
     - ties ``vctrl`` to ``vpre``
   * - ``acq_up``, ``acq_dn``
     - out
     - 1
     - acquisition current ``Icp/128`` into or out of ``vctrl``, never both
   * - ``inj_en``
     - out
     - 1
     - launched on a falling edge of ``ref``, low holds the select counter in its injection state
   * - ``free_run``
     - out
     - 1
     - launched on a falling edge of ``ref``, high during the band search and acquisition, lets the
       ring run on its own line with the select counter held
   * - ``pfd_en``
     - out
     - 1
     - launched on the falling edge after the one that raised ``inj_en``
   * - ``band``
     - out
     - 4
     - capacitor bank code, 0 is the fastest band
   * - ``icp_trim``
     - out
     - 4
     - pump code, ``Icp`` is (3 + code)/4 of the pump at code 1; 1 after reset, set as the
       acquisition ends
   * - ``mult``
     - out
     - 2
     - 0 gives N = 14, 1 gives 16, 2 and 3 give 18, changes only while ``inj_en`` is low
   * - ``lock``
     - out
     - 1
     - locked
   * - ``cal_fail``
     - out
     - 1
     - calibration failed, held until reset, ``ref_lost`` or a restarting write
   * - ``mon_err``
     - out
     - 1
     - the last monitor window was outside ±0.6 %

Registers
~~~~~~~~~

The registers are 16 bits wide. Bits not listed read as zero.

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
     - [1:0] ``mult``, [2] ``relock``, [3] ``band_override``, [4] ``monitor_en``
     - ``0x0015`` (N = 16, ``relock``, ``monitor_en``)
   * - 1
     - ``band``
     - RW
     - [3:0] forced band when written and band in use when read, [7:4] forced band, [11:8]
       ``icp_trim`` (read only)
     - forced band 8, ``icp_trim`` 1
   * - 2
     - ``status``
     - R, bit 1 W1C
     - [0] ``lock``, [1] ``lol``, [2] ``cal_fail``, [3] ``ref_lost`` (synchronised), [4] ``mon_err``,
       [7:5] state
     - 0
   * - 3
     - ``mon_count``
     - R
     - [11:0] count of the last monitor window, [15] a window has completed
     - 0

A write to ``ctrl`` that changes ``mult`` or ``band_override``, and every write to ``band``, restarts
the sequence at the preset. Writes that change only ``relock`` or ``monitor_en`` take effect without
a restart. ``lol`` is set by a loss of lock and by a lock that ``ref_lost`` cleared, and a write of 1
to bit 1 of ``status`` clears it. A loss of lock in the same cycle as the clearing write wins.

.. list-table::
   :header-rows: 1

   * - state code
     - state
   * - 0
     - reset (also while ``ref_lost`` holds the sequence)
   * - 1
     - preset
   * - 2
     - band search
   * - 3
     - acquisition
   * - 4
     - hand-over
   * - 5
     - track, injecting, with ``lock`` once declared
   * - 6
     - fail

Clocks and resets
~~~~~~~~~~~~~~~~~

``rst_n`` is released through a two-flop synchroniser in each domain. The registers, the monitor and
the synchronisers in the ``ref`` domain are reset by ``rst_n`` alone. The sequence and the lock
detector are reset by ``rst_n`` and by ``ref_lost`` through a third synchroniser, so ``ref_lost``
clears ``lock``, ``inj_en``, ``pfd_en`` and ``cal_fail`` and raises ``preset`` at once, without a
clock, and the sequence restarts at the preset two rising ``ref`` edges after ``ref_lost`` falls.
The register contents and ``bias_en`` are kept through ``ref_lost``.

The ``mon_clk`` domain holds a 12-bit binary counter and its Gray code in a register, which changes one
bit per ``mon_clk`` edge. The ``ref`` domain samples the Gray code through two flops and converts it
back, so every window count of the search, the acquisition and the monitor is a difference of two
synchronised counts, correct to one count and two ``ref`` cycles late.

Sequence
~~~~~~~~

All cycle counts are ``ref`` cycles.

#. Preset. After reset, ``ref_lost``, a loss of lock with ``relock`` set, a failed attempt or a
   restarting write, ``inj_en`` and ``pfd_en`` are low, ``preset`` is high and the sequence waits 48
   cycles for the bias and ``vctrl`` to settle.
#. Band search. ``inj_en`` and ``free_run`` rise together, so the select counter counts as it does in
   lock while ``sel`` stays low and the ring runs on its own line. With ``band_override`` clear, a
   binary search sets each trial band from bit 3 down to bit 0 with ``preset`` still high. After each trial band it waits 2 cycles and counts ``mon_clk``
   over 32 cycles. A count above 4·N (56, 64 or 72) means the ring is too fast, so the bit is kept
   and the band code rises. With ``band_override`` set the forced band is used and the search is
   skipped.
#. Acquisition. ``preset`` falls. The acquisition starts on the band that the search ended on, or on
   the slow band above it when the search's count of that band lay nearer the target. Each window
   counts ``mon_clk`` and gives the error ``e = count - W·N/8``. The first two windows are 32 cycles
   long and the later (final) windows 128 cycles, and errors are taken in counts of a final window,
   so a count of a short window weighs 4. After each window ``acq_dn`` (``e`` > 0) or ``acq_up``
   (``e`` < 0) is driven for ``round(k·|e|)`` cycles plus the learnt drift, at most 127 cycles, and
   the next window starts 2 cycles after the last pulse. The gain ``k`` starts at 2.13, 1.86 and
   1.65 cycles a count for N = 14, 16 and 18, which is 0.21 % of frequency a cycle, and is held
   between 0.75 and 10.

   The gain is learnt by a 16-step division that delays the trim by 17 cycles, first in the
   calibration below and then from the third final window on. When the trims of the last two window intervals
   differ by at least 8 cycles and the difference of their changes in error is at least 8 counts (6
   when both intervals lie between final windows), whether measured or expected at the gain in use,
   ``k`` becomes the ratio of the two differences.
   The drift is then set to the whole part of the last change that this gain does not explain.
   Otherwise a single trim of at least 8 cycles, net of the drift, that should have moved the error
   by 8 counts after a short window or 6 after a final one, or any trim of at least 2 cycles that
   moved it by 6 counts or more between final windows, gives ``k`` as the trim over the change. That
   value replaces ``k`` only outside 5/8 to 8/5 of it, and a change against the trim doubles ``k``.
   Pairs of final windows that teach no gain teach the drift of the idle ring, the first difference
   whole and later ones at half weight.

   The loop gain is calibrated in the same windows (review R31). The trim after the second short
   window carries 32 cycles more of ``acq_dn``, the first final window gets no trim of its own, the
   second final window opens with 64 cycles of ``acq_up``, and 32 cycles of ``acq_dn`` follow it. The
   ramp is centred on the lock point because the delay line's gain falls as ``vctrl`` rises, most at
   ss. The second final window sees 48 of the 64 cycles and the third the other 16, and the two
   trims around the second window then give ``k`` without the drift, from a change of 9 or more
   counts at every corner (``N·G/8`` counts a cycle of trim). No other window learns ``k`` before
   this, the second and third final windows teach no drift, and no later pair whose older trim is
   the restoring one solves ``k`` again, because the ramp's split between the windows is only
   approximate. The ``k`` solved there sets the pump code as the acquisition ends:
   ``3 + icp_trim = N·256·k/2381`` rounded, held to 0 to 15, so that ``G = 512·(3 + icp_trim)/(256·k·N)``
   lies near 0.215 by the calibration's own reading, which reads about 9 % high, and near 0.234 on the
   plant.

   The acquisition ends when a final window from the third one on has ``|e|`` ≤ 1 count, unless a
   single trim has just changed ``k`` before any drift was learnt. A last trim then removes that
   window's error and the drift expected until the hand-over (0.625 of a window interval). After 5
   final windows without an exit, the calibration's one included, ``cal_fail`` is set.

   On an edge band, the band 0 or 15 that the search ended on without a nearer slow band, the
   acquisition may move ``vctrl`` across the 20 mV either side of ``vpre`` over which the range rows
   are judged. The sequencer counts the net acquisition cycles since ``preset`` fell, ``acq_dn``
   counting up. When a window finds band 0 still slow, or band 15 still fast, by more than 1 % and
   that count has reached 90 cycles towards the target, ``cal_fail`` is set at once. 90 cycles are
   20 mV at the largest acquisition step of the measured plants (0.222 mV a cycle at ff, 0.735 V,
   125 °C) and 11.4 mV at the smallest (0.127 mV at ff, -40 °C).
#. Hand-over. ``inj_en`` and ``free_run`` fall as the acquisition ends, so the counter is held at
   zero with ``sel`` high, the ring follows ``ref``, and no edge of its own is in flight when the
   counter is released. At least 16 cycles after ``preset`` fell or
   after the last acquisition pulse, so that the pump's replica has settled, ``inj_en`` rises on a
   falling ``ref`` edge. The next rising edge
   restarts the ring, and ``pfd_en`` rises on the falling edge after it, so the first comparison is
   against the ring's own edge.
#. Track. ``lock`` is declared after 32 consecutive compared cycles with neither ``early`` nor
   ``late``. Once locked, 4 flagged cycles among the last 16 compared cycles are a loss of lock,
   which clears ``lock`` and sets ``lol``. With ``relock`` set the sequence restarts at the preset,
   never at the band search, because a missing reference pulse can leave ``vctrl`` far from
   ``vpre``. Without ``relock`` the loop keeps tracking and may declare lock again.

If ``lock`` is not declared within 256 cycles of ``pfd_en`` rising, the attempt fails. With
``relock`` set the sequence restarts at the preset, at most 3 attempts in a row, and then sets
``cal_fail``. Without ``relock`` the first failed attempt sets ``cal_fail``. While ``cal_fail`` is
set, ``inj_en``, ``free_run``, ``pfd_en``, ``acq_up``, ``acq_dn`` and ``lock`` are low and ``preset`` is
high.

A restarting write drops ``inj_en`` and ``pfd_en`` on the same falling edge, half a cycle after the
rising edge that took the write, and clears ``lock`` on that rising edge. ``mult`` follows ``ctrl``
only while ``inj_en`` and its request are both low.

The replica's wait was measured by ``benches/pump.py``, which presets ``vctrl`` through the pump's
own switch from one end of the compliance to the other, starting settled at the first end. It times
the edge until ``rep`` stays within 1 mV of ``vctrl`` and ``vctrl`` within 1 mV of ``vpre`` (C_int of
7.8 pF scaled by ``cscale``, ideal ``vpre``, pump at code 1 before the trim, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - 0.30 to 0.50 V (ns)
     - 0.50 to 0.30 V (ns)
   * - tt, -40 °C
     - 28.9
     - 34.8
   * - tt, 125 °C
     - 34.1
     - 33.8
   * - ss, -40 °C
     - 39.1
     - 58.1
   * - ss, 125 °C
     - never within 1 mV
     - 52.6
   * - ff, -40 °C
     - 25.6
     - 28.0
   * - ff, 125 °C
     - 24.2
     - 24.7

The amplifier's loads are four 1-fin slvt devices a side on 21 kΩ, which put its mirror node at the
``vpg`` that the pump needs at ss, 125 °C. Its gain is only 15 to 29 when hot, so the drain
difference between its two halves sets ``rep`` less ``vctrl``. The pump bench holds that within
0.23 mV from 0.34 to 0.46 V at every corner and temperature end. At ss, 125 °C, 0.50 V the up
sources leave saturation, the replica loop has 16.9 dB of gain, and ``rep`` stays 2.89 mV below
``vctrl``, which is the compliance edge of R18. In the chip ``vpre`` comes from the bias block's
divider, whose 3.4 kΩ lengthens the preset, and this bench does not include it. The controller
waits 16 reference cycles (64 ns) after the last preset or acquisition pulse before it raises
``inj_en``, which covers 58.1 ns at ss, -40 °C.

Frequency monitor
~~~~~~~~~~~~~~~~~

The monitor's counter is part of the controller. Its design and figures are in Frequency monitor,
below.

Verification
~~~~~~~~~~~~

``benches/logic.py`` (``make logic``) synthesises the RTL with yosys and fails on any latch, then
runs the cocotb cases in ``benches/logic_cases.py`` on Icarus, closed around the phase-domain plant
``jalousie/plant.py`` with the band table of ``tests/cases/plant_tt.json``. The testbench
(``benches/logic_world.py``) steps the plant once a reference period with the controls as they stood
at the rising edge. It sets ``early`` and ``late`` 0.1 ns after the edge, raises ``ref_lost`` 12 ns
after the last rising edge, and makes ``mon_clk`` toggle every 4 output cycles, with each period's
output cycles spread evenly and the fraction carried on. The phase of ``mon_clk`` at the start comes
from a fixed seed for each run. With ``--cold-start PARAMETERS.json --mult N`` the bench runs one
cold start and prints ``lock_us``, the time from the release of ``rst_n`` to ``lock``.

.. list-table::
   :header-rows: 1

   * - case
     - what is checked
   * - reset
     - every input driven to X and then Z, reset asserted and released with the clocks running, then no
       output bit X or Z at any ``reg_addr``
   * - cold start, N = 14, 16 and 18
     - lock within 4 µs of the release of reset, no ``cal_fail``, ``inj_en`` rising only with the
       free-running error within 1 %, ``vctrl`` moving at most one acquisition step across the
       hand-over, ``pfd_en`` rising at least 16 cycles after the last ``preset`` or acquisition pulse,
       ``inj_en``, ``free_run`` and ``pfd_en`` changing only on falling ``ref`` edges, lock only after 32 clean
       compared cycles, register contents
   * - bands out of reach
     - ``cal_fail``, never ``lock`` and ``inj_en`` held low, with every band 10 % fast and with every band
       10 % slow
   * - no lock
     - three attempts and then ``cal_fail`` with ``relock``, one without, for a lock window of zero
   * - search errors
     - the cold-start rules and an exit within one count, with tables shifted to leave ±1.3 % and
       ±2.0 % at the band nearest the target, searched and forced, cold and at 5 nA of leakage
   * - reference held
     - ``lock`` falling within 16 ns of the last edge and returning within 4 µs of the reference, with
       ``ref`` held low and then high for 2 µs while locked
   * - writes while locked
     - ``inj_en`` and ``pfd_en`` dropping on the same edge, no comparison before the new hand-over,
       ``mult`` changing only with ``inj_en`` low and lock within 4 µs, for ``mult`` 16 to 18 and 18 to
       14 and the band up and down by one
   * - missing pulse
     - lock held through reference steps of +20 ps and -20 ps, then loss of lock, relock from the preset
       within 4 µs without ``cal_fail``, and ``lol`` set and then cleared by a write of 1, for one
       reference pulse missing while locked
   * - cold start at ss and ff
     - the cold-start rules at N = 14, 16 and 18 on the plants measured at ss, 125 °C and ff, -40 °C
       (``tests/cases/plant_ss.json`` and ``plant_ff.json``)
   * - cold start at 125 °C
     - the cold-start rules at N = 14, 16 and 18 on the plants measured at 125 °C at 0.665 and
       0.735 V for tt, ss and ff (``tests/cases/plant_hot_*.json``, ``make plant-hot``), where band 15
       runs 4.7 to 4.8 % fast at ``vpre`` at ff
   * - hot leakage
     - exit within one count, lock within 4 µs and no ``cal_fail``, at 5 nA and 20 nA discharging,
       N = 14 and 18, on the tt plant, and at 20 nA on the ss plant at N = 14 and 18
   * - monitor
     - ±1 % and ±0.25 % output frequency errors while locked at every N

The cold starts at 125 °C all lock within 4 µs (logic bench on commit c9c645a, plants from the
schematic blocks). Band 15 at ff is the edge band of the Sequence, and it locks about 5 mV below
``vpre``:

.. list-table::
   :header-rows: 1

   * - point
     - N = 14: lock (µs), band, ``vctrl`` less ``vpre`` (mV)
     - N = 16
     - N = 18
   * - tt, 0.665 V, 125 °C
     - 3.15, 14, +0.9
     - 3.14, 10, -0.7
     - 3.13, 7, -3.2
   * - tt, 0.735 V, 125 °C
     - 3.15, 15, +0.1
     - 3.17, 11, -1.0
     - 3.15, 8, +0.1
   * - ss, 0.665 V, 125 °C
     - 3.16, 10, +0.4
     - 3.21, 7, -3.6
     - 3.69, 5, +4.0
   * - ss, 0.735 V, 125 °C
     - 3.69, 12, +4.3
     - 3.20, 8, -3.7
     - 3.10, 6, -1.8
   * - ff, 0.665 V, 125 °C
     - 3.25, 15, -5.3
     - 3.67, 12, +0.4
     - 3.10, 8, -1.5
   * - ff, 0.735 V, 125 °C
     - 3.76, 15, -4.9
     - 3.07, 12, +0.0
     - 3.10, 8, -1.9

The plan's hot leakage is 5 nA at 125 °C, and the pump bench measures 0.86 nA at ss, 125 °C. Cases
at 20 nA are stress cases. Their misses are printed as ``stress_misses`` and would be listed in
``signoff/pending``, and only the other checks count into ``failures``. Three stress checks miss on
the tt plant at 20 nA: N = 18 hands over 2.2 % off and never locks, and N = 14 locks in 4.45 µs
(key ``logic-stress``). With ``inj_en`` and
``free_run`` both low the plant's ring follows the reference, and with ``free_run`` high nothing is
injected, so a search or an acquisition in the wrong mode fails the cold-start checks.

Frequency monitor
-----------------

The monitor checks the output frequency while the loop is locked. The transistor prescaler
``prescaler``, a TSPC divide-by-8 on ``clk_out``, makes ``mon_clk``. In the controller a 12-bit
counter on ``mon_clk`` is kept with its Gray code, which the ``ref`` domain samples through two flops
(Controller, Clocks and resets). While ``monitor_en`` and ``lock`` are set, the monitor takes the
difference of two synchronised counts 1,024 reference cycles apart, back to back. The expected count
is 128·N (1,792, 2,048 or 2,304), and ``mon_err`` is set when the count differs from it by more than
10, 12 or 13 counts, the largest whole count within 0.6 %. An error of ±1 % is 18 to 23 counts and
±0.25 % is 5 to 6 counts, so both are decided with margin against the one count of quantisation.
``mon_err`` and ``mon_count`` hold the last completed window while the monitor is stopped. The same
counter serves the band search and the acquisition, over windows of 32 and 128 cycles.

Prescaler
~~~~~~~~~

The ``prescaler`` bench drives the prescaler through ``outbuf`` into the link load from an ideal
clock with real edges, starts it from a drawn power-up state, and counts its output over ten
divided periods at 3.3, 3.8, 4.3 and 4.8 GHz (the rows ``prescaler_low`` and ``prescaler_high``) and
at 6.4 GHz. It divides by exactly 8 at every frequency at both temperature ends of every corner. Its
supply current at 4.5 GHz is 18.5 to 24.1 µA (14 to 15 µW at tt). These figures come from the rehearsal of
CI on commit 89cc261 (schematic).

The band search runs the prescaler with the ring free at ``vpre``, where the ring can run above the
rows' 4.8 GHz (review R15). The search tries the bands from the middle of the bank, one bit at a time,
and the fastest band it can try at a point is the fastest band one step faster than a band that was
too slow. Worked from the band tables at ``vpre`` that the ``line`` bench printed in the same run, the
highest frequency that any search presents to the prescaler is:

.. list-table::
   :header-rows: 1

   * - point
     - N = 14 (GHz)
     - N = 16 (GHz)
     - N = 18 (GHz)
     - band 0 at ``vpre`` (GHz)
   * - tt, -40 °C
     - 4.00
     - 4.00
     - 4.57
     - 5.23
   * - tt, 125 °C
     - 4.43
     - 4.43
     - 5.30
     - 6.41
   * - ss, -40 °C
     - 3.97
     - 4.57
     - 4.57
     - 5.22
   * - ss, 125 °C
     - 3.80
     - 4.64
     - 4.64
     - 5.66
   * - ff, -40 °C
     - 3.61
     - 4.04
     - 4.30
     - 4.55
   * - ff, 125 °C
     - 4.58
     - 4.58
     - 4.58
     - 6.38

The highest, 5.30 GHz at tt, 125 °C, lies inside the 6.4 GHz check with 21 % to spare. Band 0 at
``vpre`` reaches 6.41 GHz at tt, 125 °C, but no search tries it there, because band 1 is already
faster than every target. A die's bands move with mismatch (about 0.19 in ln f, one sigma, at ff,
-40 °C), which the 6.4 GHz check does not cover for every die.

Decision
~~~~~~~~

The logic bench's monitor case locks the controller around the phase-domain plant at N = 14, 16 and
18 and then moves the output frequency by +1 %, -1 %, +0.25 % and -0.25 % for two windows each. Every
1 % error is flagged and no 0.25 % error is (``monitor_missed`` and ``monitor_false`` are 0), and
lock is held through every case. The bench's ``mon_clk`` carries the count of output cycles with the
fraction carried on, and its phase at the start comes from a fixed seed, so the one count of
quantisation is exercised. The figures come from the rehearsal of CI on commit 89cc261.

Power
~~~~~

The prescaler runs inside the transistor loop, so the loop's ``power_mw`` (1.085 mW at tt, N = 18)
includes it together with the buffer and the link load. The monitor's counter, its synchroniser and
the rest of the controller are logic and are not in that figure. OpenSTA's estimate for the routed
logic is given in Logic through the OpenROAD flow.

Registers
~~~~~~~~~

``ctrl`` bit 4 (``monitor_en``) runs the monitor, and it is set after reset. ``status`` bit 4 is
``mon_err``, and ``mon_count`` (address 3) holds the count of the last completed window in bits
[11:0] with bit 15 set once a window has completed. The output ``mon_err`` follows the status bit.

Logic through the OpenROAD flow
-------------------------------

The controller goes through the stock OpenROAD-flow-scripts flow on the asap7 platform by one
script, ``benches/flow.py`` (``make flow``, and the ``flow`` bench of the sign-off, which has no
corner). It runs the flow of ``$FLOW_HOME`` with the project's ``flow/config.mk`` and
``flow/constraint.sdc``, leaves the flow's own files as they are, works in the bench's run folder and
runs every step on one thread, because CI counts CPU and the router's threads cost more CPU than they
save. OpenSTA (``flow/sta.tcl``) then loads the routed database with the flow's extraction of its
wires and both library corners, slow (the SS libraries) and fast (the FF libraries), and reads the
project's SDC with its 5 % derate. The bench prints ``setup_slack_ns`` and ``hold_slack_ns``, the worst
slack over both corners and every path group, recovery and removal checks included, and
``violations``, the detailed router's final count with the antenna check's net and pin violations.
It fails when a register's clock pin has no clock, when a step of the flow fails, and when a report
or a figure is missing.

.. list-table::
   :header-rows: 1

   * - constraint
     - value
     - reason
   * - ``ref``
     - 4 ns
     - the 250 MHz reference, clock of the controller
   * - ``mon_clk``
     - 1.25 ns
     - the prescaler's output at 6.4 GHz, the top of the band search's range (review R15)
   * - uncertainty
     - 20 ps
     -
   * - derate
     - 0.95 early, 1.05 late
     - on-chip variation
   * - ``mon_clk`` to ``ref``
     - 1.25 ns at most, hold not checked
     - the count crosses in Gray code, so only the spread of its bits matters
   * - ``rst_n``, ``ref_lost``
     - false paths
     - each enters a reset synchroniser or a two-flop synchroniser
   * - ``early``, ``late``
     - 0.4 ns after the rising ``ref`` edge
     - the lock window decides within a few gate delays, and the flags are sampled on the falling edge
   * - register port and outputs
     - 0.8 ns after the rising ``ref`` edge
     - a fifth of a period for the host and the analog blocks
   * - loads and drivers
     - 2 fF on every output, ``BUFx2`` on every input
     -

Synthesis runs on the slow library (``CORNER = WC``) through the flow's slang front end, and the
repairs of the flow run over both corners (``CORNERS = slow fast``) with 20 ps of setup and hold
margin. The core is placed at 40 % utilisation and a placement density of 0.6, with two sites of
padding either side of each cell in global placement and one in detailed placement, which cuts the
router's pin access on asap7 from 80 to 105 CPU-seconds to 11 and 14 in its two runs. ABC maps for
area, since the slow corner keeps about 1 ns of setup slack after synthesis either way. Yosys's own
parallel-prefix adders replace the platform's full-adder chains (``ADDER_MAP_FILE`` left empty), and
the trim arithmetic of the acquisition is registered, without a cycle more in any phase. Neither
change alone closes 250 MHz at the slow corner (failure note on the trim arithmetic's timing).

In the rehearsal of CI on commit 68ea96a the flow bench gave:

.. list-table::
   :header-rows: 1

   * - figure
     - slow corner
     - fast corner
   * - setup slack, worst group (ns)
     - +0.651 (``mon_clk``; ``ref`` +0.713)
     - +0.968
   * - hold slack, worst group (ns)
     - +0.064
     - +0.017
   * - routing and antenna violations
     - 0
     -
   * - cells after synthesis, of them flops
     - 7,354, 478
     -
   * - design area
     - 907 µm² at 42 % utilisation
     -
   * - power of the clock tree and the flops' clock pins (mW)
     -
     - 0.358
   * - CPU of the bench
     - 791 s, of which 585 s detailed routing
     -

The flow's repair aims for 20 ps of hold margin on its estimated wires, and with the extracted wires
the fast corner keeps 17 ps. The power figure is OpenSTA's with the clocks running and every data
input held (``mon_clk`` at 800 MHz), which leaves only the clock tree and the flops' clock pins. It is
a floor for the locked controller, whose monitor counter and synchroniser also toggle. OpenSTA's
default activity, which keeps every register output switching, gave 11 to 19 mW on the first routed
design, far above what this mostly idle logic draws, and serves as no estimate. An estimate with the
logic bench's own activity is not built (key ``logic-power``).

The detailed router takes most of the flow's CPU, four to five CPU-minutes in each of its first two
iterations. Three other floorplans were tried on the same logic, mapped for speed, and none made
those iterations shorter: 30 % utilisation with a density of 0.35 (5.9 CPU-minutes for the first iteration), 55 % with
0.70 (6.4) and the global router's layer adjustment at 0.5 in place of the platform's 0.25 (4.9),
each run once beside other simulations. The flow therefore keeps the settings above, and the
select-window test, whose cases are listed misses and which gates nothing, runs outside CI to pay for
it (review R44).

The layout fault ``sdc_without_mon_clk`` is an SDC that constrains only the reference clock, as a
designer would write it who forgot the monitor's clock. The monitor counter and its crossing are then
neither timed nor repaired. Because a fault reruns its bench, it is caught by the flow bench's clock
check after synthesis alone (``benches/flow.py --synthesis``, about 50 CPU-seconds), which reports 25
register clock pins without a clock and fails. The whole flow bench applies the same check to the
routed design.

Phase-domain model
------------------

The loop is modelled one reference cycle at a time in the phase domain. ``jalousie/model.py`` holds
the loop's transfers, its step response and the random-jitter estimate, and ``jalousie/plant.py``
holds the plant that the controller's testbench closes its loops around. Both are NumPy and SciPy,
take SI units and use fixed seeds.

Loop gain and bandwidth
~~~~~~~~~~~~~~~~~~~~~~~

An error ``e`` of the compared edge (ring edge minus reference edge) moves ``vctrl`` by
``Icp·e/C_int`` and each of the next N ring periods by ``K_D`` times that, so the ring's error
after N periods changes by ``-G·e`` with

    G = N·\|K_D\|·Icp/C_int

where ``K_D`` is the slope of the ring period against ``vctrl`` (s/V). The compared errors follow
``H(z) = G/(z - 1 + G)`` at ``z = exp(j2πf/f_ref)``. The bandwidth is the frequency at which
``|H|`` falls to ``1/√2``, found by root search. For small G it tends to
``f_ref·G/(2π·sqrt(1 - G))``, which is 0.3 % low at G = 0.234.

A reference that steps later by ``s`` at compared cycle 0 is injected at once, so the ring's own
edge arrives ``s`` early there and its period is then corrected. The compared errors are

    e_0 = -s,    e_k = G·s·(1 - G)^(k-1) for k >= 1

and their sum from k = 1 on is ``s``. The plant gives the same sequence within 0.2 % of the step.

Jitter transfer and peaking
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``H(z)`` never peaks, so peaking is judged on the transfer from the reference phase to all output
edges. For a reference phase ``x_m = A·z^m`` the compared error is
``e_(m+1) = x_m - x_(m+1) + N·δ_m`` and the period deviation follows
``N·δ_(m+1) = N·δ_m - G·e_(m+1)``, so ``N·δ_m = D·z^m`` with

    D = G·A·(z - 1)/(z - 1 + G)

Edge k of cycle m (k = 0 is the injected edge) deviates by ``x_m + (k/N)·D·z^m``. Referred to its
own time ``(m + k/N)/f_ref``, its transfer is

    T_k(f) = (1 + (k/N)·G·(z - 1)/(z - 1 + G))·exp(-j2πf·k/(N·f_ref))

and the transfer over all edges is the mean of ``T_k`` over k, which is the amplitude that a sine
fitted to the whole edge sequence would give. A unit test compares it with edge times simulated
cycle by cycle for a sinusoidal reference. Peaking is the largest ``20·log10|T|`` up to
``f_ref/2``, taken on a grid of 2,000 points and refined around the largest point by a bounded
search.

.. list-table::
   :header-rows: 1

   * - G
     - bandwidth (MHz)
     - peaking at N = 14, 16, 18 (dB)
     - peak near (MHz)
   * - 0.182
     - 8.02
     - 0.61, 0.61, 0.62
     - 20
   * - 0.234
     - 10.67
     - 0.77, 0.78, 0.78
     - 24
   * - 0.30
     - 14.34
     - 0.98, 0.99, 0.99
     - 29

The range of G from 0.182 to 0.30 therefore keeps the bandwidth at 8 MHz or more and the peaking
under 1 dB at every N.

Random jitter
~~~~~~~~~~~~~

Jitter is estimated by simulating the deviations of the output edges over 2^18 reference cycles
(1.05 ms, so that the Welch segments resolve 7.6 kHz, below the band's 10 kHz) with seeded
Gaussian noise. The ring restarts on the injected edge, so edge k of a cycle carries the
injected edge's deviation, k/N of the loop's correction, and the sum of the first k ring period
deviations of that cycle. The sources and their units are:

.. list-table::
   :header-rows: 1

   * - key
     - unit
     - enters as
   * - ``ring_white``
     - s²
     - variance of each ring period's white deviation
   * - ``ring_flicker``
     - s²
     - h in ``S(f) = h/f``, the one-sided PSD of the sequence of ring period deviations, continuous
       over the injected edges
   * - ``pump_charge``
     - C
     - rms charge on C_int each reference cycle, equal to an error of ``q/Icp`` seconds (``icp``, or
       ``kd`` and ``c_int``, must be given)
   * - ``reference_path``
     - s
     - white jitter of the injected edge, which the ring carries through its cycle
   * - ``buffer``
     - s
     - white jitter added on every output edge

The edge deviations form a sequence at ``N·f_ref``. Its one-sided PSD ``S(f)`` in s²/Hz is
estimated by Welch with Hann segments of an eighth of the record overlapped by half. The output
phase noise is ``L(f) = (2π·N·f_ref)²·S(f)/2`` in dBc/Hz, and the random jitter is

    σ = sqrt(2·∫L(f) df)/(2π·N·f_ref) = sqrt(∫S(f) df),  from 10 kHz to 125 MHz

Each source is also run alone with its own random stream, so the parts add in squares to the total
within the estimate's scatter and doubling a source doubles its part exactly. Note that white
jitter on every edge spreads up to ``N·f_ref/2``, so only ``125 MHz/(N·f_ref/2)`` of its variance
falls in the band (about a quarter of the rms at N = 18). The absolute jitter of each part, the rms of
the whole edge sequence, is reported beside it. For white ring noise alone it is

    σ_abs² = σ_w²·((N - 1)/2 + G·N/(2 - G)·(N - 1)(2N - 1)/(6N²))

or 3.04·σ_w at N = 18 and G = 0.234, because the deviation grows for N periods and is reset at the
injected edge.

Plant
~~~~~

The plant advances one reference period for each rising reference edge, with the controls as
sampled at that edge, and returns the cycle's output cycles, flags, compared error and ``vctrl``.
The ring's frequency is interpolated linearly in ``vctrl`` from the band table and held at the
table's ends. ``K_D`` is the slope of the ring period on the table segment that holds ``vctrl``.

.. list-table::
   :header-rows: 1

   * - condition
     - effect on ``vctrl`` and the ring
   * - ``preset`` high
     - ``vctrl`` relaxes towards ``vpre`` with ``preset_tau``
   * - ``acq_up`` or ``acq_dn`` high
     - ``vctrl`` moves by ``±Icp/128·T_ref/C_int`` in the period
   * - every period
     - ``vctrl`` moves by ``leakage·T_ref/C_int``
   * - ``inj_en`` low, ``free_run`` high
     - the counter is held and the ring runs free, ``output_cycles`` is ``f_ring·T_ref``
   * - ``inj_en`` and ``free_run`` low
     - the counter holds ``sel`` high and the ring follows the reference, one output cycle a period
   * - ``free_run`` high with ``inj_en`` high
     - ``sel`` stays low, so nothing is injected
   * - first edge with ``inj_en`` high
     - the ring restarts on the reference with no comparison; with ``pfd_en`` already high the PFD
       pumps half a ring period late (R2)
   * - later edges, ``pfd_en`` high
     - ``e = N/f_ring - T_ref`` plus any carried phase is compared, ``vctrl`` moves by ``Icp·e/C_int``,
       and ``early`` or ``late`` is set outside ±``window``
   * - later edges, ``|e| <= capture``
     - the ring restarts on the reference and makes exactly N cycles
   * - later edges, ``|e| > capture``
     - the injection is missed and the ring keeps its phase, wrapped into ±``T_ref/2``
   * - missing reference edge, ``pfd_en`` high
     - no injection, ``dn`` is held from ``fb`` to the next edge, ``vctrl`` falls by
       ``Icp·(T_ref - e)/C_int`` and ``early`` is set
   * - ``pfd_en`` high with ``inj_en`` low
     - ``fb`` is gated off, so ``up`` is held for the whole period
   * - ``bias_en`` low
     - no pump or acquisition current, and ``vpre`` is 0 V

``ref_shift`` makes the edge arrive that much later than one period after the last edge, and every
later edge keeps the shift, so a single call with ``ref_shift`` is a reference phase step. The
plant keeps ``vctrl`` between the rails and draws no random numbers. Its parameters are read from
and written to JSON with every field, and a missing, garbled or incomplete file raises
``ParameterError``.

Random jitter estimate
----------------------

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the random
jitter of the loop is estimated. ``benches/noise.py`` measures how much each noisy node of the ring,
the reference path and the output buffer moves an edge per coulomb, takes the noise current into that
node from ``.noise`` at bias points of the cycle, and combines the two. It also takes the output
current noise of the pump. The five figures it returns are the noise inputs of the phase-domain model
(``jalousie/model.py``, ``jitter``). Every figure is an estimate from ``.noise`` and simulated
sensitivities with the kit's default noise parameters. The ASAP7 model cards carry no noise
parameters, so the BSIM-CMG defaults apply.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
     - unit
   * - ``ring_white``
     - variance of one output period of the free-running ring (two passes of its five stages)
     - s²
   * - ``ring_flicker``
     - h in S_τ(f) = h/f, the one-sided spectrum of the sequence of period deviations
     - s²
   * - ``pump_charge``
     - rms noise charge that the pump puts on C_int in one reference cycle
     - C
   * - ``reference_path``
     - rms white jitter that ``refin`` and the mux's reference path add to the injected edge
     - s
   * - ``buffer``
     - rms white jitter that ``outbuf`` adds to every edge at the far end of the link load
     - s

Spectra are one-sided. A white current of level S (A²/Hz) therefore has the autocorrelation
(S/2)·δ(t). The spectrum of the period deviations is scaled so that a white sequence of variance σ²
has the level 2σ²T, with T the output period.

Method
~~~~~~

Impulse sensitivity
^^^^^^^^^^^^^^^^^^^

The ring is the ``line`` bench's deck (``dline`` closed through ``injmux``, the same drivers and loads,
merged instances) at the band and ``vctrl`` that ``line.search`` finds, with the cells flattened so that
every inner net can be named. One transient carries 46 kicks of 0.1 fC, each a 2 ps trapezoid of
current. Thirty-two go into ``t2`` and fourteen into ``x``, two periods apart, at phases that crowd
around the node's two transitions and still cover the whole period. A kick-free run of the same deck
carries the same sources at zero amplitude, so both runs share every breakpoint and time step. The
offset of the kicked run's ``line`` edges against the kick-free ones, averaged over the last rising
and falling edge before each kick, steps at each kick. That step per coulomb is the impulse
sensitivity h(τ) in s/C, at the phase τ of the kick on the kick-free cycle less the offset already
gathered. A 47th kick of 0.2 fC just ahead of the rising edge of ``t2`` is compared with the 0.1 fC
kicks interpolated to its phase.

The reference path and the buffer are driven, so a kick moves only the next observed edge, and its
shift per coulomb is h there. The reference deck is ``refin`` and the mux with ``sel`` high, driving
the delay line, with the reference fed through the loop bench's two-inverter driver at a 0.3 ns
period. It kicks ``pad_b``, ``ref`` and ``x`` (12 each, one a cycle) and observes ``t1``. The buffer deck
is the prescaler bench's driver, ``outbuf``, the 100 fF, 100 Ω, 100 fF link load and the prescaler's
input inverter at the ring frequency. It kicks ``s1``, ``s2``, ``s3`` and ``clk_out`` (20 each) and observes
the far end.

Noise at the cycle's bias points
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A short kick-free run gives the voltages of every net at 20 instants of one cycle (16 for the driven
paths), placed like the kicks. At each instant a ``.noise`` deck holds every kicked node and every port
net of the cells with a voltage source at its value, and forces every inner net to its value through
a 1 GH inductor, so that each device sits at its bias in the cycle while its noise still moves the
inner nets. The noise current into each held kicked node is read through a sense source and a
current-controlled source from 10 kHz to 10 GHz. Its white level W and flicker coefficient F of
W + F/f are solved at 1 GHz and 10 kHz. The default solver is kept, because KLU breaks ``.noise``.

The shared PMOS bias ``vp`` of the four starved stages is held in that deck, and an ac run gives the
current into ``t2`` per volt on it. A second deck leaves ``vp`` free and takes its noise voltage up to
100 GHz.

Combination
^^^^^^^^^^^

The white period variance is

  σ² = 4 ∫ h_t2(τ)² S_t2(τ)/2 dτ + ∫ h_x(τ)² S_x(τ)/2 dτ + σ²_vp

over one period, with h and S interpolated linearly between kicks and instants. ``t2`` stands for the
four starved stage outputs and ``x`` for the mux output, each integral holding both edges of its node.
Because ``vp`` moves the four starved stages at once, its part is taken from s(τ), the sum over the
stages of h·g, with g the current per volt on ``vp`` and each stage a fifth of a period after the one
before it. With C_k the Fourier coefficients of s over a period and S_vp the noise spectrum of ``vp``,
σ²_vp = Σ_k \|C_k\|² S_vp(\|k\|/T) / (2T). The noise of ``vp`` is 3 dB down at about 3.4 GHz, so its higher
harmonics count only in part.

The flicker coefficient takes the period-averaged sensitivity over each half of the cycle, the half
nearest a node's falling edge and the half nearest its rising edge. Each side of a stage conducts
around its own edge, and the two sides' flicker sources are independent, so

  h = 4 Σ_halves (∫ h_t2 √F_t2 dτ)² + Σ_halves (∫ h_x √F_x dτ)² + C_0² F_vp.

The pump deck holds ``up`` and ``dn`` on through drivers with the amplifier closing the replica loop,
holds ``vctrl`` at the lock point through a sense source, and feeds ``icp`` and ``iamp`` from ideal
currents of 5 µA at tt. With W its white level at 1 GHz, the charge of one overlap of 47 ps (the PFD's
reset overlap at tt) is √(W/2 · 47 ps). The flicker part over 10 kHz to 125 MHz is printed beside it.

For the two driven paths the white variance of each observed edge is the sum of ∫ h² S/2 dτ over the
kicks that moved that edge, with τ counted back from that edge, so that an edge near the end of the
input cycle keeps one axis. ``reference_path`` is the edge that follows the rising reference edge,
which is the injected one. ``buffer`` is the rms of the rising and falling far-end edges. The kick method
is used for both, rather than a noise voltage over the slew, because a held DC point mid-transition
puts an inverter at its highest gain, which the real edge never sees.

Assumptions
~~~~~~~~~~~

* The four starved stages are alike, so ``t2`` stands for ``t1``, ``t3`` and ``line``, and the stages are a
  fifth of a period apart in the ``vp`` sum. ``line`` drives the mux where the other three drive a
  stage and a counter clock, which this neglects.
* Device noise at a bias point is taken as quasi-static, with the nets forced to their transient
  voltages. The gate-to-drain coupling of the loads into a held node is left out.
* The ring's own device noise is taken at its 1 GHz level. From 1 to 10 GHz the noise power into ``t2``
  rises by 10 to 24 % and that into ``x`` moves by less than 5 %, so the white variance of the stages
  may read up to about a tenth low.
* The pump's current noise is taken as white over the 47 ps overlap. Near 56 MHz the replica loop
  raises it by up to 2.3 times in power, which added 1.4 aC rms to the charge of one overlap against
  18.1 aC when the overlap was 18 ps; that was not run again. The bias generator is outside the pump deck (ideal ``icp``), and so are the select counter
  and the PFD.
* Every figure uses the BSIM-CMG default noise parameters. The check below shows that they give a
  plausible thermal level, not that they match a process.

Device check
~~~~~~~~~~~~

An lvt NMOS of 4 fins at 0.45 V gate and 0.7 V drain has g_m = 426 µS and a white drain current noise
of 6.97e-24 A²/Hz, which is 4kT·γ·g_m with γ = 0.99. Its flicker corner is 4.6 MHz. A device of
m = 4 gives the same noise as four separate instances, which the merged instances rely on.

Figures at tt
~~~~~~~~~~~~~

tt, 25 °C, N = 18. ``line.search`` from a preset of 0.390 V gives band 4 and a free-running ``vctrl`` of
0.3895 V, and the ring period there is 222.8 ps. The loop bench's lock point is 0.3904 V, which
shortens the period by 0.7 ps. Run folder ``/tmp/runs/noise/tt`` (search in
``search``, kicks and noise decks beside it, printed figures in ``/tmp/runs/noise/tt.out``).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ``ring_white``
     - 8.18e-26 s² (0.286 ps rms per period)
   * - ``ring_flicker``
     - 1.69e-29 s²
   * - ``pump_charge``
     - 1.81e-17 C
   * - ``reference_path``
     - 86.5 fs
   * - ``buffer``
     - 67.1 fs (72.0 fs rising, 61.9 fs falling)

The parts of the ring figures are:

.. list-table::
   :header-rows: 1

   * - part
     - white (s²)
     - flicker (s²)
   * - one starved stage (``t2``)
     - 1.24e-26
     - 5.9e-31
   * - mux (``x``)
     - 8.05e-27
     - 1.67e-30
   * - ``vp``, four stages together
     - 2.43e-26
     - 1.29e-29

The bias of the starved stages sets most of the flicker and almost a third of the white variance. The
largest sensitivities are 4.67 ps/fC at ``t2`` and 3.95 ps/fC at ``x``.

The pump's white level is 3.65e-23 A²/Hz, and its flicker part over the band adds 0.08 aC against
18.1 aC. The estimate took 178.8 CPU-seconds with two ngspice processes, and the search before it
36.5 (215.3 in all). An earlier run (``/tmp/runs/noise/tt18``), with 12 kicks a node in the buffer
and no junction areas on the bench's own inverters, took 205.7 and 48.4. The machine is shared, and
CPU time moves between runs.

Checks
~~~~~~

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - 0.2 fC kick against the 0.1 fC kicks at the same phase
     - ratio 1.010
   * - offset spread over the last edges before each kick (recovery)
     - at most 5.6 fs, against shifts of up to 0.47 ps
   * - 40 instants instead of 20 (``/tmp/runs/noise/check/dense40``)
     - ``t2`` white 0.9 % lower, flicker 0.1 % lower, ``x`` white 0.5 % lower, flicker 7 % lower
   * - seeded white current into ``t2`` in a transient, against ∫ h² S/2 dτ
     - measured over predicted 0.97 (one period), 0.99 (two), 1.11 (five), 1.18 (ten), 1.03 (twenty)

The last check (``/tmp/runs/noise/check/injected.py``) drives ``t2`` of the free-running ring with a
seeded PWL current (seed 11) of 3.3e-22 A²/Hz sampled every 2 ps for 300 periods, which the kicks
predict to add 0.443 ps rms to each period. The variance of the edge-to-edge time over m periods,
divided by m, is compared with that prediction. Its statistical error is about 8 % at one period and
grows with m as fewer spans are independent. A factor of 2 in the spectrum convention or in h would
show as 0.5 or 2. The checks used the ring runs of ``/tmp/runs/noise/tt18``, whose ring deck is the
same as the final run's.

``tests/test_noise.py`` checks the arithmetic: shifts recovered from synthetic edge lists, a seeded
white current through a known sensitivity against ∫ h² S/2 dτ, the harmonic sum against the direct
integral, the split of the flicker halves, the spectrum fit and the pump charge, and garbled or
missing input.

Model bench
-----------

``benches/model.py`` is the ``model`` bench. At each corner it measures the blocks on their own
decks through the corner's header and netlist, fits the model and prints its figures. Run with
``--loop`` it is the ``loop`` bench, which goes on to the whole transistor loop and compares the loop's
phase-step response with the model's at the same corner.

#. The bias alone (48 reference cycles, ``benches/bias.py``) gives ``vpre``, the tail feed and the bias
   current.
#. The pump with that bias current (``benches/pump.py``) gives the up and down currents from 0.30 to
   0.50 V, whose mean is the DC current that the acquisition uses, and the idle current into
   ``vctrl``, which the plant takes as its leakage. The pump's pulsed case at ``vpre`` on code 1
   (three offsets, -5, 0 and +5 ps) gives the charge per picosecond of PFD pulse (Pulsed charge).
   The plant carries it as ``icp_pulsed``, and the loop's ``Icp`` at each level is the DC current
   there times the ratio of the two at ``vpre``.
#. The delay line closed through the mux gives the frequency of every band at ``vpre`` and 40 mV
   either side. That table is the plant's ring.
#. For each N the bands that the search can end on are the band nearest N·250 MHz at ``vpre`` and any
   other within one count of a 32-cycle window. On each, the lock point and the slope of the ring
   period are measured on the delay line 2 mV either side of the table's estimate, moved at most
   twice until the secant's lock point lies within 0.5 mV of the centre.
#. ``G = N·|K_D|·Icp/C_int`` at each lock point gives the bandwidth and the peaking, and the figures
   are the least and most over N and those bands.
#. The controller's cold start around the plant at N = 14, 16 and 18 (``benches/logic.py
   --cold-start``) gives the lock time from reset. A corner where a cold start ends without lock
   prints no ``lock_us``, so its row reads as missed.
#. At tt the noise of the ring, pump, reference path and buffer (``benches/noise.py``) feeds the
   jitter estimate at N = 18 and its searched band. The other corners print no jitter, because the
   row binds at tt only.

``tests/cases/plant_tt.json``, ``plant_ss.json`` and ``plant_ff.json``, the plants of the logic
bench, are written by the same bench (``make plant-case``, which runs ``benches/model.py --corner C
--parameters`` at tt, ss and ff). The committed plants are those of commit a095453, measured before
the pulsed case, so they carry no ``icp_pulsed`` and take the DC current for pulses as well; the
logic bench fails four cases on plants measured on the present circuits, which is the controller's
work (review R37, key ``controller-perturbed``).

The ``loop`` bench takes ``Icp`` from the pump's pulsed case at its own lock point and code (three
offsets) and ``K_D`` from its own search,
and prints ``model_gain`` and ``agreement_pct``. Injection removes a reference phase step at once, so
only the cycles after the first corrected edge are compared. A baseline fitted over the last 8
cycles is removed, the model is driven by the step that the run itself shows, and the largest gap is
taken as a share of the response's own peak (``jalousie/measure.py``, ``step_agreement``). Each of
the two steps is compared over its own 28 cycles, and the row takes the worse.

The rehearsal of CI on commit 48e17c3 gave these model figures (``signoff run``, ``model`` bench, from the
schematic blocks, with the loop-gain trim on the codes that the controller picked around the plant,
and C_int at 7.8 pF):

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt, 25 °C
     - ss, 125 °C
     - ff, -40 °C
   * - G untrimmed (code 1) over N and the bands in use
     -
     - 0.217 to 0.237
     - 0.068 to 0.093
     - 0.298 to 0.319
   * - pump codes picked
     -
     - 1
     - 7 to 11
     - 0
   * - G trimmed
     - 0.182 to 0.30 (design range)
     - 0.217 to 0.237
     - 0.232 to 0.267
     - 0.224 to 0.239
   * - ``bw_min_mhz``
     - at least 8
     - 9.79
     - 10.54
     - 10.13
   * - ``bw_max_mhz``
     - at most 20
     - 10.83
     - 12.49
     - 10.94
   * - ``peaking_db``
     - at most 1
     - 0.79
     - 0.88
     - 0.79
   * - ``lock_us``, longest of N = 14, 16, 18
     - at most 4
     - 3.61
     - 3.74
     - 3.68
   * - ``jitter_ps`` (estimate), N = 18
     - at most 3.5
     - 1.91
     - not run
     - not run
   * - ``cpu_s``
     -
     - 493
     - 230
     - 275

The calibration adds about 0.8 µs to the lock from preset codes (2.36 to 2.88 µs before the trim).
The rehearsals on 0c2c9cd and d738c93, before the trim, gave G 0.207 to 0.247 at tt, 0.072 to 0.097 at
ss (bandwidth 2.98 MHz, a missed row) and 0.303 to 0.331 at ff (peaking 1.08 dB, a missed row).

Before the control path (commit d7dff00, C_int 2.6 pF) G was 0.209 to 0.264 at tt, 0.057 to 0.093 at
ss and 0.442 to 0.486 at ff, with a jitter estimate of 0.66 ps at tt. The noise bench runs the delay
line with ``preset`` high, so its estimate carries the tail feed and the reference without their
filters, and it adds the noise of ``vn`` and ``vp`` as fully correlated, both of which bound the
control path's part from above. ``doc/phase_noise_tt_n18.png`` shows the parts as phase noise
(``doc/plots.py``, from the model bench's run at tt).

Duty and static error under mismatch
------------------------------------

The ``duty`` bench measures the duty cycle at the far end of the link load. The bias block gives
``vpre`` and the tail feed, and for each N the band whose free-running frequency at ``vpre`` is
nearest N·250 MHz is taken, as the band search takes it. The ring runs with ``sel`` low and drives
``outbuf`` into the 100 fF, 100 Ω, 100 fF π load. Each of 20 fixed seeds gives every transistor
instance of ``dline``, ``injmux`` and ``outbuf`` its own threshold offset of 15 mV sigma.

A seed starts from the state of the ring without offsets half a period before a rising ``clk_out``
edge. The ring nodes are held there while the operating point solves every node that moves by less
than 5 % of the supply, which leaves each seed on its own bias. Offsets in the delay line's control
path move a seed's ring at ``vpre`` far from the nominal ring (Control path), while the loop holds
every die at N times the reference. Each seed's ``vctrl`` is therefore trimmed until its ring is
within 1 % of the nominal ring's frequency in the same band, inside the pump's compliance of 0.30 to
0.50 V. A seed that can't be held there is listed, and the bench fails. The duty is the high time
over the period at half the supply over three whole cycles, which must agree within 0.25 %. The
bench prints the least and greatest value over the seeds and N = 14, 16 and 18, with the duty of
``x`` beside each seed. It runs in ``signoff run`` at both temperature ends of every corner. With
``--nominal`` it runs the ring without offsets only and fails outside 47 to 53 %, which judges the
planted buffer fault.

Against a 2 ps run of eight cycles from the same start and ``vctrl``, the bench's 5 ps step read up
to 0.10 % high at ss, -40 °C, N = 18 and within 0.02 % at tt, -40 °C, N = 14 (three seeds each), and
cycles six to eight lay within 0.03 % of the first three. Between trim runs of one seed under 2 %
apart in frequency the duty moved by at most 0.08 %.

The rehearsal of CI on commit 6e9de49 gave (schematic):

.. list-table::
   :header-rows: 1

   * - point
     - least (%)
     - greatest (%)
     - CPU (s)
   * - tt, -40 °C
     - 48.41
     - 51.54
     - 293
   * - tt, 125 °C
     - 48.78
     - 50.82
     - 255
   * - ss, -40 °C
     - 48.48
     - 51.28
     - 282
   * - ss, 125 °C
     - 48.07
     - 50.79
     - 249
   * - ff, -40 °C
     - 47.88
     - 51.96
     - 470
   * - ff, 125 °C
     - 48.64
     - 51.02
     - 321

Both rows are met at every point, with 0.88 % left at ff, -40 °C. Within the ring the high time of
``x`` is one edge delay of each stage, so the delay line's starvers and inverters set most of the
spread of ``x``, and every one of their devices is built from units (failure note on the starver
units). The n starvers, at one fin a unit, are now the largest share. The buffer, 81 unit
instances, adds a sigma of 0.36 % at tt and 0.13 % at ff, -40 °C (runs of the failure note on the
starver units) and gives 49.77 to 50.56 % without offsets (failure note on the buffer's offsets).

The ``offset`` bench holds the reference receiver, the PFD, the pump with its amplifier, the injection
mux and the select counter's copy of the mux's line path that makes ``fb``. The pump is tied to the
code that the loop settles on at the corner, which the bench reads from the corner's model file.
Every instance carries its own offset of 15 mV sigma over 20 fixed dies, each drawn from a seed made
from the die, the cell and the instance name, so a die keeps its offsets across design changes.
``vctrl`` is held at ``vpre`` from the bias cell's divider. Each die is compared at two offsets of
``line`` against ``ref``, 3 ps either side of a centre that starts at the nominal die's zero, and a
line through the two pump charges gives the offset of zero charge. The compared cycles are 2 ns
apart, and each run leads with one more cycle at the first offset that is not compared, so that both
compared cycles follow a pulse as in the loop. A pulse at code 10, ss, 125 °C lifts ``rep`` by
2 mV, which the replica loop takes back with a time constant of about 250 ps, and the first pulse
after the operating point read 24 aC above the settled cycles at ff, -40 °C (failure note on the
offset bench's replica recovery). Before the longer reset overlap
(Pulsed charge) the charge rose up to four times faster around the overlap than 5 ps away, so a
zero is taken only where that line crosses within 1 ps of the pair. The charge is now straight
within 3 % from -30 to +30 ps at tt, 25 °C, code 1 (pump bench's pulsed run at those offsets on
commit e0eb7c7), and the rule stays. Otherwise the pair steps along its own slope until charges of both signs
are known, and then goes to the line through the closest of them. A die without a zero within five
runs fails the bench, as does a charge that does not rise with the offset. The static error is the
reference path's delay to ``x`` less that zero and the line path's delay, each path measured in its
own short run on the die's cells. The node between the PFD's reset pull-ups floats between resets,
so every run starts it at the nominal die's value after a reset.

Parallel units with the same terminals run as one device at the mean of their offsets, which is the
sum of their currents to first order and cuts a run's CPU to about a quarter. Every unit keeps its
own draw, so the merge does not change a die. At tt, 125 °C the merged bench gave a 3-sigma die of
11.24 ps (mean +1.77 ps, sigma 3.16 ps) against 11.19 ps (+2.02, 3.06) with every unit its own
device, and the dies' errors differed by 0.73 ps rms and at most 1.55 ps (``--units``, commit
ee77343 with the amplifier of 64 input units, schematic). For that amplifier's weak-inversion input
pair the left-out second-order term is about 0.8 mV sigma against its 2.65 mV, an estimate.

The bench prints the mean, sigma, the worst die and ``error_3sigma_ps``, the static error of a
3-sigma die, which is the mean's magnitude plus three sigma. With 20 dies sigma carries about 16 % of
sampling error. The rehearsal of CI on commit 90bc70b gave (schematic, parallel units merged),
beside the same bench with the amplifier of 64 input units, which was not kept (rehearsal of CI on
cfa738b):

.. list-table::
   :header-rows: 1

   * - point
     - pump code
     - mean (ps)
     - sigma (ps)
     - worst die (ps)
     - 3-sigma die (ps)
     - 64 units (ps)
     - CPU (s)
   * - tt, -40 °C
     - 1
     - +4.33
     - 7.87
     - +19.72
     - 27.94
     - 15.29
     - 98
   * - tt, 125 °C
     - 1
     - +3.34
     - 4.83
     - +12.99
     - 17.83
     - 11.24
     - 75
   * - ss, -40 °C
     - 10
     - +3.59
     - 2.98
     - +8.37
     - 12.54
     - 11.17
     - 87
   * - ss, 125 °C
     - 10
     - +3.89
     - 2.97
     - +8.80
     - 12.81
     - 11.94
     - 66
   * - ff, -40 °C
     - 0
     - +8.80
     - 16.02
     - +34.67
     - 56.86
     - 30.22
     - 146
   * - ff, 125 °C
     - 0
     - +6.27
     - 8.91
     - +24.53
     - 32.99
     - 16.89
     - 92

Every point now gives a figure. ss, 125 °C had none while the compared cycles were 400 ps apart
(failure note on the offset bench's replica recovery).

A die's error is its charge at the nominal zero divided by the slope of its charge about its own
zero, so each block's share can be estimated. The amplifier's share is the charge that its offset
moves into ``vctrl`` at each pulse over ``Icp``: 39.3 aC/mV times 7.36 mV over 52 µA is 5.6 ps at tt,
125 °C, code 1, and 40.5 aC/mV times 8.71 mV over about 19 µA is 18.6 ps at ff, -40 °C, code 0, and
with the 64-unit amplifier's 2.97 and 3.41 mV, 2.2 and 7.3 ps. The
pump's own sources and sinks act through the reset overlap, t_ov times their mismatch ΔI/Icp, and
the PFD, the mux, the receiver and the ``fb`` gate through the spread of their path delays. The
``offset`` bench with each block mismatched alone over the same 20 dies (``make offset-shares``,
outside CI for its time) gave these sigmas on the design (commit 48704fb, every unit its own
device, cycles 400 ps apart), with the amplifier of 64 input units (commit ed38196, parallel units
merged) and with that amplifier and the off groups parked (commit b20b4b7), neither of them kept
(Attempts on the mismatch rows):

.. list-table::
   :header-rows: 1

   * - block mismatched
     - tt, 125 °C, design (ps)
     - tt, 125 °C, 64 units (ps)
     - tt, 125 °C, parked (ps)
     - ff, -40 °C, design (ps)
     - ff, -40 °C, 64 units (ps)
     - ff, -40 °C, parked (ps)
   * - every block
     - 4.84
     - 3.16
     - 2.48
     - 18.51
     - 8.78
     - 3.29
   * - amplifier
     - 5.09
     - 2.18
     - 0.46
     - 16.62
     - 7.56
     - 1.11
   * - pump sources and sinks
     - 1.21
     - 1.52
     - 1.48
     - 2.31
     - 2.04
     - 2.64
   * - pump switches and drivers
     - 0.70
     - 0.80
     - 1.13
     - 1.22
     - 1.41
     - 0.79
   * - PFD
     - 1.10
     - 1.24
     - 1.14
     - 2.02
     - 2.32
     - 0.73
   * - mux
     - 0.88
     - 0.95
     - 0.99
     - 1.33
     - no figure
     - 0.62
   * - receiver
     - 0.42
     - 0.47
     - 0.39
     - 0.86
     - 0.75
     - 0.28
   * - ``fb`` gate
     - 0.84
     - 0.92
     - 0.88
     - 1.15
     - 1.04
     - 0.66

With the mux alone at ff, -40 °C one die's charge read 40 aC apart between two runs at nearly the
same offset, about 2 ps of its slope at code 0, and the bench stopped without a figure. The
amplifier's share follows the estimate within 12 %. Through the 50.7 and 33.7 ps overlaps the pump's
sources and sinks stand for a ΔI/Icp of 3.0 % sigma at tt, 125 °C (code 1, 16 units a side) and
6.1 % at ff, -40 °C (code 0, 12 units). The amplifier is the share to take, 16.6 ps at ff, -40 °C
on the design. The larger amplifier leaves 7.6 ps there, where the shared drive turns its 3.4 mV
into charge at 19 µA. Parking the off groups takes it to 1.1 ps, and then the pump's own sources and
sinks lead at every point.

Attempts on the mismatch rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``duty_low`` and ``duty_high`` took four attempts, and the fourth meets both:

#. Every buffer stage with 1.3 times as many p-fins as n-fins, which recentred the nominal duty at
   every corner (failure note on the buffer's duty at the slow, hot corner).
#. Offsets on the delay line as well, each die held at the nominal ring's frequency, and the buffer
   rebuilt from 81 unit instances (failure notes on the delay line's offsets and on the buffer's
   offsets). ``duty_high`` still missed at -40 °C at every corner.
#. The delay line's control path in units, so that every die can be held at frequency (failure note
   on mismatched dies out of reach). 46.25 to 54.47 % at ff, -40 °C (rehearsal of CI on 3fc4ada).
#. The delay line's inverters and starvers and the mux's devices in units (failure note on the
   starver units). 47.88 to 51.96 % at the worst point (rehearsal of CI on 6e9de49).

``static_error_mismatch`` is still missed after nine attempts:

#. The receiver's gate copy, the PFD's reset and evaluate devices and the pump's steering switches in
   units (failure note on static error under mismatch beyond 5 ps). 6.8 to 12.6 ps on e9ffad9, when
   the row took the worse of the mean and 3 sigma.
#. The PFD's output chain and the pump's line drivers in units, and the amplifier's input pair in
   32 units, which was undone (failure note on the 32-unit input pair).
#. The PFD's inputs from copies of the mux (Paths into the PFD), which took most of the mean away.
#. Each die's zero searched on a bracketed line, and each corner's own pump code held (rehearsal of
   CI on 3fc4ada: 9.15 to 31.54 ps).
#. The mux's devices in four units: 7.38 ps at tt, 125 °C and 7.36 ps at ss, -40 °C, from 9.15 and
   9.81 ps (rehearsal of CI on 6e9de49).
#. The pump's pulsed charge brought to its DC current by the longer reset overlap (Pulsed charge),
   which was expected to take away the dies whose charge rises slowly with the offset. It made
   the slope honest and the figure larger: 12.45 to 63.55 ps (rehearsal of CI on efbba32).
#. The amplifier's input pair in 64 lvt units a side and its loads in 32 slvt units, all at 168 nm
   (commit 7b5560f). Its offset fell from 7.4 to 8.7 mV sigma to 3.0 to 3.4 mV, and the figure to
   11.17 to 30.22 ps at the six points (rehearsal of CI on cfa738b). The model bench's cold start at
   ss, N = 16 then ended without lock, so it was not kept (failure note on the 64-unit amplifier's
   cold start).
#. The off trim groups parked, with every quarter's gated second stage behind the shared first
   inverter of each line. The charge per millivolt of the amplifier's offset fell from about 40 to
   6 to 9 aC at codes 0 and 1, and the figure to 8.17 ps at tt, 125 °C and 10.12 ps at ff, -40 °C
   (commit fa77b2b with the new amplifier, every unit its own device). An enabled gate loads the
   shared inverter more than a disabled one, so dQ/dw reached 1.19 times the DC current at codes 10
   and 15, and it was not kept (failure note on the gated drive's load).
#. The same with a buffer a quarter on each group's own node (commit 6d8bac7). dQ/dw stays within
   1.027 to 1.081 of the DC current at every code tried, and the figure is 7.49 to 10.67 ps at the
   six points (commit b20b4b7). Its equal-edge charge spreads from -0.3 ps of ``Icp`` at ff to
   -4.2 ps at ss, -40 °C, which moved the ss loop's injected edge to -1.77 ps and its spur to
   -34.79 dBc against -35 dBc, so it was not kept (failure note on the parked trim groups).

``static_error_mismatch`` stays missed. On the design it is 12.54 to 56.86 ps at the six points
(rehearsal of CI on 90bc70b). Its best figure is 7.49 to 10.67 ps on the parked pump with the
64-unit amplifier, which loses the ss spur, and 11.17 to 30.22 ps with that amplifier alone, which
loses the cold start at ss.

For 5 ps a 3-sigma die needs its mean within about 0.5 ps and a sigma of 1.5 ps, about 0.55 ps for
each of the seven blocks in the shares table. On the parked pump the sigma is 2.48 ps at tt, 125 °C
and 3.29 ps at ff, -40 °C. Offsets fall with the square root of the area. Through today's overlaps
the pump's sources and sinks need their ΔI/Icp at 1.1 % at tt and 1.6 % at ff, against 2.9 and
7.8 %, which is seven and twenty-four times their units. With an overlap near 20 ps they need 2.75 %,
about once and eight times, but R35 allows that overlap only if the currents still settle inside
it. The PFD and the pump's switches and drivers need about four times their area, the mux about
three times, which adds the same factor to the load on ``line`` and ``ref`` and slows the ring, and
the ``fb`` gate about two and a half times. The amplifier's share at ff halves with twice the pump
current in the same units and twice C_int (15.6 pF) for the same G. The equal-edge charge must also
follow the corner within about 1 ps at the loop's code, which neither drive of the parked groups
did. The pump's current and power need not change otherwise, but every added gate lengthens the
drive's edges, which the pulsed charge must still follow.

Crossings
---------

Each block's shortest testbench is run once, outside CI, at four crossings of the corners
(``make crossings``, ``benches/crossings.py``). A crossing keeps a corner of the limits file and moves
only what the table names, and ``cwire`` stays at 0.15 fF. The script writes the corner header, runs
each bench on it in a folder of its own, and judges the figures that a row names. A bench that exits
non-zero fails. ``pump_gain`` runs at tt alone and is not part of the set.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - temperature
     - supply
     - rscale and cscale
   * - ``ss_cold``
     - ss
     - -40 °C
     - 0.665 V
     - 1.2
   * - ``ff_hot_low``
     - ff
     - 125 °C
     - 0.665 V
     - 0.8
   * - ``ss_fast_rc``
     - ss
     - 125 °C
     - 0.665 V
     - 0.8
   * - ``ff_slow_rc``
     - ff
     - -40 °C
     - 0.735 V
     - 1.2

The run on commit 6e8d39e (``make crossings``, the circuits of 3fc4ada, schematic) gave these
figures, every bench at every crossing, in 68.8 CPU-minutes:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ``ss_cold``
     - ``ff_hot_low``
     - ``ss_fast_rc``
     - ``ff_slow_rc``
   * - ``line.fmin_ghz``
     - at most 3.4
     - 1.50
     - 3.00
     - 2.67
     - 1.51
   * - ``line.fmax_ghz``
     - at least 4.6
     - 6.03
     - 6.97
     - 5.65
     - 7.29
   * - ``line.overlap_pct``
     - at least 3
     - 47.6
     - 25.7
     - 14.6
     - 81.0
   * - ``line.step_max_pct``
     -
     - 8.46
     - 4.99
     -
     -
   * - ``prescaler.ratio_min``, ``ratio_max``
     - 7.99 to 8.01
     - 8, 8
     - 8, 8
     - 8, 8
     - 8, 8
   * - ``duty.min_pct``
     - at least 47
     - 48.48
     - 48.68
     - 48.61
     - 48.46
   * - ``duty.max_pct``
     - at most 53
     - 51.28
     - 51.06
     - 50.97
     - 51.75
   * - ``pfd.overlap_ps``
     -
     - 22.76
     - 17.15
     - 24.31
     - 14.76
   * - ``pfd.early_threshold_ps``, ``late_threshold_ps``
     -
     - +18.05, -19.95
     - +12.44, -11.56
     - +17.19, -17.81
     - +10.90, -11.11
   * - ``refdet.timeout_ns``
     -
     - bench fails
     - 6.10
     - 9.33
     - 12.83
   * - ``bias.settle_ns``
     -
     - 87.0
     - 35.0
     - 39.0
     - 79.0

The duty rows come from ``benches/crossings.py --bench duty`` on the circuits of 6e9de49, with the
delay line and the mux built from units (20.5 CPU-minutes), and every other row from the whole run
on 6e8d39e. Before the units the upper duty row missed at ``ss_cold`` (53.29 %) and ``ff_slow_rc``
(53.91 %). At ``ss_cold`` the reference detector's bench fails, because
``ref_lost`` does not rise within the 60 ns that the reference is held high (key ``refdet-crossing``).
The pump bench ran at every crossing. Its replica settles after a preset within 58 ns at ``ss_cold``
and within 32 ns elsewhere, except at ``ss_fast_rc`` from 0.30 to 0.50 V, where ``rep`` ends 1.30 mV
from ``vctrl`` at the top of the compliance, the same limit as at ss, 125 °C (key
``pump-compliance-replica``). The PFD's overlap spreads from 14.8 to 24.3 ps and its lock window
from ±11 to ±20 ps over the crossings, as over the corners (key ``pfd-corners``). Every other judged
row is met.

Transistor loop
---------------

The ``loop`` bench runs the whole loop on transistors at one corner and one N. No run starts from a
DC solution of the whole stalled loop (reviews R16 and R19). The runs are:

#. The bias alone runs 60 reference cycles with a 10 ps maximum step, which gives ``vpre`` and the
   settled voltages of its inner nodes.
#. The band search runs the delay line closed through the mux at ``vctrl`` equal to ``vpre`` in every
   band, picks the band nearest N·250 MHz, and finds the free-running ``vctrl`` that meets it and the
   slope of the ring period there (``line`` decks).
#. The held run starts from every node at the level it holds at time zero, each held by ``.ic``
   while ngspice solves only the devices' inner nodes. The levels come from an operating point of
   the held loop without the select counter, lock window, reference detector and prescaler, whose
   outputs are tied as ``inj_en`` and ``pfd_en`` low hold them (``sel`` high, the rest low), with the
   bias block's inner nodes held at the end of its own run, because its switched-capacitor resistor
   is open at DC. A 0.9 ns run of the whole loop from that point with ``uic`` gives the nodes of the
   four blocks left out. A start with ``uic`` alone disturbed the bias for about 20 ns, because the
   models' inner nodes always start at zero, and a 40 ns tail filter then carried the disturbance
   through the whole hold (failure note on the held run and the slow tail filter). The ring is
   stalled by ``inj_en`` low, the PFD is off, a bench switch of two kit transistors holds ``vctrl``
   and the reference runs. After 80 ns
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
   compared edge on, steps 30 ps late at compared cycle 10 and 5 ps later again at cycle 28. At
   N = 18 the run holds 47 reference cycles: the restart, 10 cycles to settle, the large step,
   18 cycles to settle, the small step, 10 cycles to settle and 8 measured cycles. The other N run
   without the steps. The small step shows the pump's gain just past the reset overlap, where its
   charge per picosecond of pulse width is least like its DC current (review R35).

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
   * - ``up_before_compare``, ``dn_before_compare``
     - ``up`` and ``dn`` pulses that begin before the first compared edge, the earlier of that
       reference edge and its ``fb`` edge, which shows the hand-over of review R2 at the corner: the
       pump must not act before the first comparison
   * - ``static_error_ps``
     - the period ending on the injected edge less the free-running periods, over the last 8 cycles
       (positive when the injected edge is late)
   * - ``final_error_ps``
     - mean error at the PFD inputs over the last 8 cycles
   * - ``spur_dbc``
     - 250 MHz component of the output edge times at the far end of the link load
   * - ``power_mw``
     - supply power of the core over the last 8 cycles, buffer and prescaler included
   * - ``model_gain``
     - G of the model at the run's own lock point, from the pump's ``Icp`` and the search's ``K_D``
   * - ``measured_gain_30ps``, ``measured_gain_5ps``
     - the first correction of each step as a share of the step, the error of the cycle after it less
       the mean of the step's last four cycles, over the step; beside ``model_gain`` it is the loop's
       measured G
   * - ``agreement_pct``
     - the larger gap between the run's response to either step and the model's, as described under
       the model bench
   * - ``cpu_s``, ``cpu_STAGE_s``
     - CPU time of the whole bench and of each stage

The bench also prints the error of every compared cycle and the mean deviation of each output period
from the mean period by its position after the injected edge.

The rehearsal of CI on commit efbba32 gave these figures (``signoff run``, schematic, with the PFD's
inputs from copies of the mux, the delay line's control path, the bias mirror, the delay line's
stages and the mux in units, the reset overlap of four inverters, and C_int at 7.8 pF; the runs at
N = 14 and 16 run without the phase steps):

.. list-table::
   :header-rows: 1

   * - figure
     - tt, N = 14
     - tt, N = 16
     - tt, N = 18
     - ss, N = 18
     - ff, N = 18
   * - ``locked``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``capture_cycle``, ``recapture_cycles``
     - 1, no step
     - 1, no step
     - 1, 1
     - 2, 1
     - 1, 1
   * - pump code (``trim``)
     - 1
     - 1
     - 1
     - 10
     - 0
   * - ``start_offset_mv``
     - -0.01
     - -0.01
     - -0.03
     - -0.29
     - -0.14
   * - ``replica_offset_mv``
     - +0.04
     - +0.04
     - +0.04
     - +0.91
     - -0.03
   * - ``up_before_compare``, ``dn_before_compare``
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ``vctrl_lock_v``
     - 0.4013
     - 0.3998
     - 0.4017
     - 0.3823
     - 0.4199
   * - ``static_error_ps``
     - +3.07
     - +1.84
     - +1.17
     - +1.24
     - +3.27
   * - compared error at the PFD (ps)
     - -0.71
     - -0.66
     - -0.46
     - -2.35
     - -1.07
   * - ``spur_dbc``
     - -41.5
     - -46.7
     - -55.2
     - -48.0
     - -37.5
   * - ``power_mw``
     - 0.95
     - 1.01
     - 1.08
     - 1.27
     - 0.98
   * - ``model_gain``
     - -
     - -
     - 0.221
     - 0.240
     - 0.248
   * - ``measured_gain_30ps``, ``measured_gain_5ps``
     - -
     - -
     - 0.168, 0.242
     - 0.221, 0.303
     - 0.220, 0.230
   * - agreement on the 30 ps and 5 ps steps (%)
     - -
     - -
     - 29.3, 10.8
     - 22.5, 21.4
     - 36.8, 11.4
   * - ``cpu_s``
     - 341
     - 350
     - 693
     - 668
     - 755

The lock points sit within 3 mV of ``vpre`` (0.400 V at tt, 0.380 V at ss, 0.420 V at ff), 60 mV or
more inside the pump's compliance. The pump code comes from the loop's own G at code 1 with the DC
current, the code nearest 0.234, as the controller's calibration picks it. At ss the replica stands
0.91 mV from ``vctrl`` when the PFD is enabled, inside the 1 mV that the start needs. No ``up`` or
``dn`` pulse comes before the first compared edge at any corner (review R2). The static error and
the spur follow the skew between the mux's paths and the PFD's (Paths into the PFD); with the longer
reset overlap the compared error at the PFD settles at -0.46 to -2.35 ps, and the spur misses the
-40 dBc stretch row at ff. With the pump's pulsed charge at its DC current (Pulsed charge) the first
correction of the 5 ps step is within 10 % of the model's G at tt and ff, and 26 % above it at ss.
At ss the first cycle after either step carries about 6 % of the step beyond G, and after the 30 ps
step the error decays by 0.81 to 0.90 a cycle at tt and 0.90 to 0.98 over the first cycles at ff,
against the model's 0.78 and 0.75 (failure note on the loop's slow tail). Both are inferred to come
from the reference's transfer into the ring through the bias and the delay line's filtered tail feed
(review R40, key ``reference-feedthrough``), which the model lacks, so the row misses on the 30 ps
step at every corner. Every run took under the 20 CPU-minutes that one run may take.

The rehearsal of CI on commit d0751c5, before the longer overlap, gave static errors of +1.29, +0.06
and +2.43 ps and spurs of -53.8, -40.4 and -41.0 dBc at tt, ss and ff (N = 18), and first corrections
of the 5 ps step of 0.518, 0.731 and 0.751 against the model's 0.214, 0.229 and 0.228, with
agreements of 60.2 to 70.5 %.

Before the control path (commit d7dff00, C_int 2.6 pF) the loop locked at tt and ff with static
errors of +1.05 to +2.11 ps, spurs of -35.7 to -36.5 dBc at tt and -31.2 dBc at ff, and agreements
of 13 to 15 %.

Reference feedthrough
~~~~~~~~~~~~~~~~~~~~~

``benches/loop.py --feedthrough`` (``make feedthrough``, outside CI, 470 to 530 CPU-s a corner)
runs the bench's bias, band search, held start and open-loop lock point, and then, in place of the
closed run, 27 reference cycles with the pump idle and ``vctrl`` left on C_int at the lock point. The
reference steps +10 ps at cycle 4 and back by -10 ps at cycle 16. Injection removes each step at
once, so what the compared error does over the next ten cycles, less its value in the cycle before
the step (``jalousie/measure.py``, ``feedthrough``), is the step's transfer into the ring through
other paths (review R40). At N = 18 on commit 7917497's circuits (schematic), in ps:

.. list-table::
   :header-rows: 1

   * - corner, code
     - after +10 ps, cycles 1 to 4
     - after +10 ps, cycle 10
     - after -10 ps, cycles 1 to 4
     - after -10 ps, cycle 10
   * - tt, 1
     - +0.14, +0.16, +0.29, +0.39
     - +0.57
     - -0.53, -0.11, -0.23, -0.33
     - -0.45
   * - ss, 10
     - +0.79, +0.22, +0.36, +0.44
     - +0.71
     - -1.05, +0.12, +0.01, +0.01
     - -0.02
   * - ff, 0
     - +0.71, +0.21, +0.53, +0.67
     - +0.61
     - -1.90, -0.21, -0.69, -0.90
     - -1.02

Each step leaves a one-cycle kick in the first cycle after it, 1 to 19 % of the step and larger
after the earlier reference, and then a slow part that grows over six to eight cycles to 4.5 to
11 % of the step, which at ff falls again after the sixth cycle and at ss does not come back after
the -10 ps step. Before the steps the error drifted by +0.03 ps a cycle at tt, and at ff it sat at
+9.5 ps, because the lock point comes from one open-loop cycle; neither is taken out.

Carried linearly in the model's step response (``measure.step_model``, the transfer after the
+10 ps step per unit of the error that it left, held at its tenth value), the transfer brings the
agreement on the 5 ps step to 8.1 % at tt and 4.4 % at ss from 11.1 and 21.2 %, but takes ff to
31.5 % from 11.5 %, and the 30 ps step to 31.2, 36.8 and 54.2 % from 29.3, 22.6 and 36.8 %
(``benches/transfer_check.py`` on the logs of the rehearsal of CI on efbba32 and these runs, whose
errors are printed to 0.01 ps). So the first-cycle kick accounts for the ss excess of the 5 ps step's
first correction, but the closed loop holds another slow term that the open loop, with ``vctrl``
still, lacks. It is not the delay line's own response to ``vctrl``: its step bench (``benches/line.py
--step --corner C``, a 0.2 mV step with the tail feed from an ideal source, about 30 CPU-s) settles
within 0.41 ns at tt, ss and ff and moves by less than 3.5 % of the final change over the next 5 ns.
Nor is it the pump's replica loop: with ``vctrl`` held, one cycle of +30 ps among equal ones in the
pump's pulsed run (``pump.pulsed_run`` at each corner's code and lock point) leaves 4.4 to 9 aC in
the next cycle, at most 0.8 % of the pulse's charge and 0.17 ps of the pulsed slope at tt, and under
2 aC after three cycles. What remains untested is the bias's tail feed, which the delay line's step
deck leaves out, and the whole loop with ``vctrl`` free; both are inferences. The model does not carry the transfer, and ``model_agreement`` misses (key
``reference-feedthrough``).

Doubled wire load
-----------------

``make wire2`` runs every bench of the sign-off with every estimated wire load doubled, the stand-in
for layout on this kit. On commit 68ea96a (schematic) the range, prescaler, peaking, jitter,
``bandwidth_high``, ``lock_time`` and logic rows hold, and the loop locks at every corner with a
static error of +0.61 to +1.28 ps and a spur of -48.52 dBc at worst. The duty rows hold at five
points (48.08 to 51.53 %), and at ff, -40 °C the duty bench stops because one die's duty moves
0.259 % over its three cycles against the 0.25 % that it needs. The 3-sigma die under mismatch reads
15.05 to 59.09 ps. At ss the controller's cold start around the plant ends on a code that gives
2.78 MHz (review R37). At ff, -40 °C band 0 runs 3.3 % slow at ``vpre``, and the cold start at
N = 18 locks on it with ``vctrl`` 1.9 mV above ``vpre`` (Sequence). The model's agreement reads
20.9 to 124.1 %, the largest on the 5 ps step at ff, which was not looked into. The README gives
every row at 1x and 2x.

Not built yet
-------------

The pump, PFD and prescaler benches at three of the crossings are not built yet, and neither is an
estimate of the logic's power with its own activity. The controller's starts on plants off its fit
(review R37), the reference feedthrough in the model (R40) and the faults of the review of the
loop-gain work other than R44 (R41 to R43 and R45 to R47) are open. The transistor hand-over as the
controller drives it is not run at any corner. ``signoff/pending`` lists each of them and every row
that they judge.
