Delay line slower than its sizing deck
======================================

The first schematic of the delay line ran at 3.0 GHz in band 8 at ``vctrl`` = 0.40 V (tt, 25 °C,
``line`` bench), while the hand-written deck used to size it had given 4.1 GHz with the same
devices. Band 0 at 0.50 V reached only 4.8 GHz, which left no margin for the slow corner.

The sizing deck carried no junction areas. The schematic symbols add them on every fin, and the
output of each stage carries the drains of 48 inverter fins and 30 bank-switch fins. Together they
loaded each output about as much as the 5.4 fF fixed capacitor that the stage then carried.

The stage was resized on the schematic netlist itself. The fixed load capacitor was removed and
the bank switches were halved to 1, 2, 4 and 8 fins. With the bottom-plate switch described in
"Delay line taps far from 50 % duty" and a bank unit of 1.55 fF, band 6 runs at 4.05 GHz at 0.40 V
(tt, 25 °C) and band 0 at 0.50 V reaches 5.12 GHz at ss, 125 °C.
