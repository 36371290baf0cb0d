CI: the flow bench takes CI over its CPU budget
===============================================

The first rehearsal of CI with the flow bench inside (commit 24752d5, ``.ci/run`` from a clean clone,
the machine otherwise idle) printed 168.6 CPU-minutes against the 150 allowed. The flow bench took
1,184 CPU-seconds, 840 of them in detailed routing and 135 in global routing, of which the router's
pin access alone took 105 and 103 seconds in its two runs. Every other bench also took 18 to 51 %
more CPU than in the rehearsal on 99c58bb (121.1 CPU-minutes, with the select-window test), although
each printed the same figures. The same work thus cost more or less CPU from one run to the next,
which suggests that the host's speed varies; that cause is inferred, not shown. Three floorplans that were tried did not shorten the router's first two iterations
(Logic through the OpenROAD flow).

That run already synthesised for area (6,739 cells, against 7,597 when mapped for speed). The flow
now also pads every cell by two sites in global placement and one in detailed placement, which brings
pin access to 11 and 14 CPU-seconds in its two runs and a whole run of the flow to 874 CPU-seconds, with one
other flow beside it. The select-window test, whose cases are all listed misses and which gates nothing, runs outside CI (``make select``). The rehearsal of CI on
89cc261 printed 134.4 CPU-minutes, of which the flow bench took 823 CPU-seconds.
