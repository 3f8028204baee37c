Divider share of the pre-trim sigma
===================================

The first whole-macro trim run gave a pre-trim valley sigma of 28.0 mV over 10 samples, against an estimate of about 21 mV. The comparator's input offset sigma of 3.2 mV accounts for about 16 mV of it at the output (VOUT/VTAP = 5), and the divider was suspected of most of the rest, because its rppd units were only 0.5 um wide and 5.6 um long.

The divider testbench was given the figure vth8_mv (the output level at which tap 8 equals 0.600 V) and a sigma row over 10 fixed-seed samples at typical. On the first divider it gave 4.13 mV. The kit's rppd mismatch has a sheet term of 1.5 %um over the square root of the area and a width term of 0.01 um^1.5 over the square root of the length, so the sigma of the ratio falls as the width to the power 1 to 1.5 for a fixed resistance. The bottom resistor (143 kOhm) dominates, because it has a quarter of the top resistor's area.

The units are now 1 um wide, which quadruples the area of each resistor. The table gives the vth8 sigma from the divider testbench at typical, schematic, 10 samples. For the 1 um units the terms follow from the sigmas of top_kohm, string_kohm and bottom_kohm in the same run. For the 0.5 um units they are estimates from the kit's mismatch parameters, since that run did not print them yet.

============== ========== ========== ========== ======
Divider        vth8 sigma Bottom     Top        Taps
============== ========== ========== ========== ======
0.5 um units   4.13 mV    4.2 mV     2.1 mV     0.1 mV
1 um units     1.68 mV    1.6 mV     0.7 mV     0.2 mV
============== ========== ========== ========== ======

The divider was therefore not the main term. With 16 mV from the comparator and 4.13 mV from the old divider, about 22.6 mV of the 28.0 mV remains for the other blocks, and the estimated total with the new divider is sqrt(16^2 + 1.68^2 + 22.6^2) = 27.7 mV. That is above the 25 mV target of the budget and under the specification's 35 mV. A wider divider cannot reach the target, and the remaining term must be found in the pump, the driver or the comparator's kickback.
