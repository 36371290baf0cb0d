Behavioural loop: mux delay depended on the input edge
======================================================

In the behavioural loop at N = 18 the injected ``x`` edge followed the reference by 6.1 ps while
ordinary ``x`` edges followed ``line`` by 7.9 ps. The injected output period was therefore 1.8 ps short
at zero error, a spur near -42 dBc that came from the model alone.

The mux stage switched over the same 100 mV input range as the line stages. Across that range its
pull-up and pull-down fight for a time set by the input slope, which is 20 ps for the reference and
about 50 ps for ``line``.

The mux input range is now 20 mV, which keeps the ring edges smooth enough for the time step. The
injected edge lies 0.36, 0.44 and 0.55 ps from a ring edge at N = 18, 16 and 14.
