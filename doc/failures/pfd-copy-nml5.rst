PFD input copies: the copy of Nml5 slowed the reference copy
============================================================

The first copies of the mux's two gated inverters ahead of the PFD were the whole mux at a quarter of
its size, one copy enabled on ``line`` and one on ``ref`` as in the window. The reference copy held a
1-fin ``Nml5`` fed by a 4-fin copy of ``Nml1``, and each copy drove a quarter of the load on ``x``
(6 and 6 slvt fins for the delay line's input stage, 1 and 1 lvt fins for the output buffer). In the
select-window bench at zero offset, N = 18, the skew between the mux's paths and the PFD's paths came
out at -4.36, -1.18 and -0.44 ps at ss, tt and ff (runs ``sel1-ss``, ``sel1-tt`` and ``sel1-ff``,
schematic). The reference copy took 26.1 ps from ``ref`` to its copy of ``x`` at ss against 19.3 ps
for the mux, while the line copy took 30.4 ps against 28.2 ps.

Gating the copy of ``Nml1`` with ``ref_pad``, so that it lets go before ``ref`` rises as ``Nml1`` does
when ``line`` rises ahead of ``ref``, changed the skew at ss by 0.05 ps (``probe2-ss``).

Leaving out both copies of ``Nml5`` took the reference copy from 23.8 to 19.7 ps at ss (``pA-ss`` and
``pD-ss``, with a 4 and 4 fin load inverter). One fin is twice the quarter of ``Nml5``, and its inner
node carries a whole wire load besides, so it empties more charge into the copy of ``x`` through the
fall than ``pl`` does into ``x``. A copy of ``Nml1`` of one fin with its own 1-fin ``Nml5`` still made
the skew -1.88 ps at ss (``pG-ss``).

The copies now have no ``Nml5`` and no copy of ``Nml1`` on the reference side, and the load on each
copy of ``x`` is one slvt inverter of 6 and 3 fins.
