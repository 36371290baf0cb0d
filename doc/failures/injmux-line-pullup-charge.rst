Injection mux: the line path's pull-up dumped charge into x
===========================================================

With the counter's taps buffered, ``sel`` closed about 14 ps later, and the ring period after each
injected edge came out 1.2 ps short at tt, N = 18, with the reference centred (run
``/tmp/doublet-runs/c2``, schematic). With the reference pull-up cut to 4 fins the loop bench gave
-2.26 ps for that period and a spur of -38.1 dBc (``loop-tt-C``).

In the line path's pull-up the ``sel`` device sits on ``x`` and the ``line`` device at the supply.
Through the window the node ``pl`` between them charges to the supply while ``line`` is low. When
``sel`` falls, that charge flows into ``x``, which is low, and drains only slowly, so the next rise of
``x`` comes early. The later ``sel`` closes, the less of it has drained when ``line`` falls.

The first attempt swapped the two devices, so that ``pl`` stayed at the supply. The select-window
bench then met its periods, but the loop's static error rose to +8.4 ps and the spur to -28.1 dBc
(``loop-tt``). The static error is the difference of two slow-input delays, which nearly cancel: the
``fb`` gate pair takes 33.2 ps from ``line`` against 22.3 ps for its copy from ``ref``, and the mux
takes 23.0 ps from ``line`` against 13.3 ps from ``ref`` (``loop-tt-C``). With the ``line`` device on
``x`` the mux took only 20.4 ps from ``line``, and the balance was lost. The swap was undone.

A 2-fin p-device from ``pl`` to ``x``, gated by ``selb``, now drains ``pl`` while ``sel`` is high, as the
``sel`` device does outside the window. The period after the injected edge is -0.60 ps in the
select-window bench (``sel-F2``) and -0.72 ps in the loop, whose spur is -49.7 dBc (``loop-tt-F``).
The device also feeds ``pl`` into ``x`` through the injected fall, and the mux takes 15.5 ps from
``ref`` against 13.3 ps without it, which raised the static error from +0.2 to +1.8 ps.
