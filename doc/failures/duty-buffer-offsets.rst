Duty cycle: the buffer's offsets and its drift over temperature
===============================================================

With offsets on every instance of the delay line, the mux and the buffer, and each seed held at the
nominal ring's frequency, the first buffer (four tapered lvt inverters, one instance a device) gave
46.24 to 55.81 % at ss, -40 °C and 44.69 to 53.79 % at ss, 125 °C at the far end over 20 seeds and
N = 14, 16 and 18 (run ``dl-ss-40`` of the work on commit 4978268 and ``dl-ss125``, schematic, with the trim at 0.5 %).
``x`` stayed within 47.84 to 52.59 %. The buffer's own share, the far end less ``x``, had a sigma of
1.2 to 2.0 %, because each of its eight devices carried a whole 15 mV offset.

Without offsets the buffer added +0.85 % to the duty of ``x`` at ss, -40 °C and -0.52 % at ss,
125 °C (N = 18). With the buffer split into units at the same sizes, the last stage's rising edge led
its falling edge by 1.45 ps at -40 °C and trailed it by 0.39 ps at 125 °C, and the first stage's
skew moved by 1.28 ps in the same sense, so the buffer drifted by 1.43 % between the two ends at ss.

The buffer is now 81 instances:

=========  =====================  =====================
stage      pull-up                pull-down
=========  =====================  =====================
1          4 x 1 fin, lvt         3 x 1 fin, lvt
2          13 x 1 fin, lvt        12 x 1 fin, rvt
3          9 x 3 fins, rvt        8 x 2 fins, lvt
4          16 x 12 fins, rvt      10 x 7 and 6 x 8 fins, lvt
=========  =====================  =====================

The first stage keeps the 7 fins that load ``x``. In what follows the drift is the duty that the
buffer adds to ``x`` at -40 °C less that at 125 °C, at ss and N = 18. Halving the third stage cut
the drift from 1.43 to 0.88 %, and the rvt pull-up of the last stage, whose drive grows faster with
temperature than the lvt pull-down's, to 0.29 % with it. The rvt pull-down of the second stage
raises the duty by 0.73 to 0.99 % at ss and by 0.22 to 0.28 % at ff, and the rvt pull-up of the
third stage lowers it by 0.33 to 0.37 % at ff and by up to 0.14 % at ss, which brings the corners
together. The last stage's 118 pull-down fins centre the far end between 49.77 and 50.56 % over the
six points without offsets, with a drift of 0.35 % (nominal runs, schematic).

These attempts failed (nominal runs at ss and ff, the duty that the buffer adds to ``x`` at
N = 18):

* slvt pull-down in the last stage, 80 fins: +3.02 and +1.87 % at ss, -40 and 125 °C, and with 96
  fins and the half third stage, a drift of 0.48 % against 0.29 %.
* first stage 3p/4n: +3.76 and +4.86 % at ss, 1.72 to 3.04 % at ff.
* first stage with rvt pull-ups or slvt pull-downs: the drift turns over (-0.55 and -0.52 %), but
  the duty rises by 2.4 to 3.5 %.
* third stage pull-down in rvt, 16 fins (-1.56 and -2.29 % at ss) or 24 fins (+2.57 and +2.40 %).
* last stage pull-up cut to 176 fins: a drift of 0.63 %.
* the last stage in 32 units a side with 119 pull-down fins: 46.80 to 52.26 % at ss, 125 °C and
  47.71 to 53.22 % at ss, -40 °C over the seeds (run ``final_k2`` of the work on commit 4978268), no better than 16
  units within what 20 seeds can tell, for 32 more instances.

Over the seeds the far end now reads 47.60 to 53.20 % at ss, -40 °C, 47.28 to 52.48 % at ss,
125 °C, 47.31 to 53.80 % at tt, -40 °C, 48.15 to 52.11 % at tt, 125 °C and 47.87 to 52.58 % at ff,
125 °C, and 46.40 to 54.88 % over the 54 runs held at ff, -40 °C (run ``ss--40`` of the work on commit 4978268 to
``ff-125``, schematic). The buffer's share has a sigma of 0.36 to 0.69 % at ss and 0.19 to 0.32 %
at tt and ff, -40 °C, where ``x`` itself spreads over 47.70 to 53.62 % and 46.89 to 54.92 %. At tt,
25 °C and 4.5 GHz the prescaler bench gives 0.820 mA for the buffer against 0.812 mA before, far-end
edges of 29.9 and 30.2 ps (20 to 80 %) and 58.6 ps from ``x`` to the far end against 52.7 ps.

Open at -40 °C. At tt and ff the spread of ``x`` alone passes 53 % (see "Duty cycle: offsets in
the delay line take the output out of the window"), and at ss seed 18 reaches 53.20 % from 52.33 %
at ``x``.

A least-squares fit of the buffer's share over the 60 runs at ss, 125 °C puts 0.45 and 0.33 % (one
sigma) in the first stage's pull-down and pull-up, 0.33 % in the last stage's pull-up, 0.22 % in its
pull-down and about 0.22 % in each side of the third stage. The first stage can't take more units
without loading ``x`` further beyond the 3 + 3 rvt fins that the line bench puts there.
