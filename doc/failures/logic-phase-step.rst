Logic bench: a reference phase step applied as a frequency offset
=================================================================

A check of the logic bench, that a -20 ps reference phase step while locked is flagged and does not
drop lock, failed once the band table at tt was measured again with C_int at 2.6 pF (run
``/tmp/runs/lead/logic3``). Two faults of the testbench lay behind it, none of the controller.

The world passed the accumulated shift of the reference to the plant at every period, while the
plant takes ``ref_shift`` as the step of that one edge. Every step therefore became a shift of every
later edge, a frequency offset, which the +20 ps case had hidden by flagging anyway. The world now
passes the change of the shift at each period. The case also took the time of the step before
applying it, so the flagged period of a step to an earlier edge fell 20 ps before that time and was
not counted. The time is now taken after the step. With both mended the case passes at +20 and
-20 ps (run ``/tmp/runs/lead/logic5``).
