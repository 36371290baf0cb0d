Replica amplifier: 64 short input units lost the gain at the top of the compliance
==================================================================================

The amplifiers with 64 input units described here, tried up to commit 7b5560f, were not kept (failure note on the 64-unit amplifier's cold start). The input pair was first split into 64 one-fin lvt units a side at 42 nm, as before, with 16 slvt
load units a side at 42 nm on 30 kΩ. Over 40 seeds at tt, -40 °C the offset fell from 7.97 to 3.57
mV sigma, but at ss, 125 °C, 0.50 V ``rep`` ended 5.14 mV below ``vctrl``, against 2.60 mV with the
16-unit pair (pump's idle replica loop, schematic, on ae864fd and a scratch copy of the amplifier).

Four times the units at the same current lower the gate drive by about 45 mV, so the tail rose from
0.289 to 0.334 V there while ``vpg`` sat at 0.381 V. The input device on the output side was left with
under 50 mV across it and the amplifier lost its gain. Load units of pmos_lvt, tried with longer
input units, moved the mirror 27 to 37 mV against ``vpg`` between -40 and 125 °C, because the pump's
sources are slvt.

The input units are now 168 nm long, which gives back the gate drive (tail 0.295 V at that point),
and the loads are slvt units at 168 nm, whose mirror follows ``vpg`` over the corners.
