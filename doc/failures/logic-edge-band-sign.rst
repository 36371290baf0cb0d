Logic: an edge band failed on an error that the acquisition could trim
======================================================================

With the delay line driven through the pair, the cold start at ff, -40 °C, N = 18 ended in
``cal_fail`` 916 ns after reset on the plant measured by the ``model`` bench. The target sits at the
fast end of the bank there: band 0 runs 3.5 % fast at ``vpre`` and band 1 2.6 % slow. The search
tries bands 8, 4, 2 and 1, all slow, and ends on band 0 without having measured it. Band 0 was then
flagged as an edge band, and the first acquisition window failed the capture because its error
exceeded 1 %, although a fast ring on the fastest band is within reach of ``vctrl``.

The capture check now fails an edge band only when its error points past the bank: band 0 still
slow, or band 15 still fast. The cold start at ff, N = 18 locks in 2.39 µs, and the cases with every
band 10 % fast or 10 % slow still end in ``cal_fail`` (logic bench).
