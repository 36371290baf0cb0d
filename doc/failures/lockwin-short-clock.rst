Lock window: flops missed the short clock pulse
===============================================

The first lock-window detector sampled the delayed ``up`` with a true single-phase flop clocked
directly by ``dn``. In lock ``dn`` is high only for the reset overlap, about 19 ps at tt. In tuning
runs of the ``pfd_check`` deck the output node reached 0.34 V before the clock fell, the keeper
pulled it back, and the flag kept its old value. Once the output stage was fast enough, a second
fault showed at ff: ``early`` rose at leads of 5 ps, because the data input can still pull the first
stage low while the clock is high, which cuts the evaluation short.

The detector now inverts ``up`` and ``dn`` at its inputs (3 fins, so the PFD sees a small and equal
load) and samples with flops of the complementary type on the falling inverted edge. Their first
stage can no longer change after the sampling edge for a rising data input, and the 4-fin slvt
stacks settle within the pulse. The keepers are 84 nm long so that the output stage overrides them.
