PFD: complement skew grew to 7.7 ps at the slow corner
======================================================

With rvt inverters and an rvt pass gate in the output paths, ``up`` against ``upb`` switched within
2 ps at tt but 7.7 ps apart at ss in tuning runs of the ``pfd_check`` deck. The skew depended on the
lead, because the short pulse had not settled at the outputs when the reset arrived.

The output stages now use lvt devices with a 2-fin pass gate. The drivers of each side are sized for
the pump switches that side drives, which are 16-fin lvt PMOS on ``up`` and ``upb`` and 6-fin slvt
NMOS on ``dn`` and ``dnb``. The worst skew over the leads of the bench is 1.4 ps at tt and 1.7 ps at
ss.

Sizing that matched the skew alone left ``up`` narrower than ``dn`` at zero lead by 0.6 ps, because
the two sides drive different loads. The ``up`` pull-down was kept at 5 fins while its pull-up grew
to 7, and the width difference is now 0.2 ps at tt and 0.4 ps at ss. The ``up`` edge still arrives
about 1.3 ps after ``dn`` for equal inputs, which moves both pulses alike and leaves the pump charge
balanced.
