Duty cycle: 53.1 % at the slow process and -40 °C
=================================================

The ``duty`` bench at ss, 0.665 V, -40 °C with rscale and cscale at 1.2 gave 48.90 to 53.13 % at
``clk_out`` over the 20 seeds at N = 18, so the upper duty row misses by 0.13 % (crossings run on
commit 2d27cb8, schematic). N = 14 and 16 reached 52.68 and 52.83 %. This header is also the ss
corner at the row's own -40 °C, so the sign-off run judges the same point.

The nominal ring gives 51.14 % at ``clk_out`` there at N = 18, against 50.51 % at ff, 125 °C,
0.665 V and 49.79 % at ss, 125 °C with the passives at 0.8. The seeds add up to 2.0 % to it, while
``x`` stays within 49.64 to 51.30 %, so the offsets of the buffer set most of the spread. At ff,
-40 °C with the passives at 1.2 the nominal 51.26 % and the same spread reach 52.85 %, 0.15 % inside
the row.

Open. The block is not changed, and the miss is listed.
