Behavioural loop: select counter counted the settling edge at hand-over
=======================================================================

At N = 14 and 16 the behavioural loop missed its first eight injections and did not declare lock
before cycle 51 (runs ``loop_n14`` and ``loop_n16`` of the behavioural check, first version of the
behavioural select counter). The first compared error was 65 to 73 ps, outside the ``sel`` window,
and ``sel`` was already low when the rising reference edge at the restart arrived.

``inj_en`` rises 60 ps after the falling reference edge, as a flop on that edge would launch it.
With ``sel`` held high the ring still follows that edge, and ``t2`` rises about
``tmux + 2·td`` after it, which is 66 ps at band 8. The counter, released directly by ``inj_en``,
counted this rise as its first edge and dropped ``sel``, so the ring ran free through the restart.
At band 3 (N = 18) the tap rose before ``inj_en`` and the fault did not show.

The counter now starts on the ``t2`` fall of the restart: ``inj_en`` is sampled by a flop clocked on
the falling tap, and that flop, not ``inj_en`` itself, releases the count and the window flops.
``inj_en`` can then rise at any time while the reference is low. The transistor ``selcnt`` needs
the same synchronisation, or else ``inj_en`` must wait more than half a ring period (143 ps at
N = 14) after the falling reference edge.
