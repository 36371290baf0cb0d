Behavioural loop: time-step noise on the ring edges
===================================================

The first closed-loop run of the behavioural deck at N = 18 never settled. The injected-edge error
jumped between -9 and +20 ps from one cycle to the next with ``vctrl`` nearly still, and ring periods
inside one reference cycle differed by up to 1.8 ps.

Each ring node held 1 fF, so its charge of 0.7 fC was below ``chgtol`` (10 fC) and truncation-error
control never limited the step. The stages switched over 10 mV and clamped within 20 mV of the rails,
and at the 2 ps maximum step every edge moved by up to 1 ps with the position of the steps around
its corners. Counter events and source corners changed that position from period to period, and the
error summed over the N periods of each cycle.

The stages now switch over 100 mV and round off 100 mV from the rails, so the edges span several
steps. Periods repeat within 0.15 ps and the error settles to 0.1 ps. The pfd latch, integrated at
the same 2 ps step, left a static error of -0.7 ps. Its nodes are now 1 pF, so that truncation-error
control shortens the step around each pulse, and the static error is within 0.1 ps.
