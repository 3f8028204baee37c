Divider speed-up capacitors lagged behind the selector load
===========================================================

The first speed-up network put one capacitor across the top resistor, one across the whole tap string and one across the bottom resistor, each in inverse proportion to its resistance (150 fF, 7.9 pF and 616 fF). A VOUT droop of 1.64 mV/ns at typical, with the tap selector and a 20 fF comparator load on the taps, showed the tap crossing its threshold 46 to 48 ns after VOUT at codes 0, 8 and 15.

The network had no room for the selector. Every pass gate puts about 13 fF of junction on its tap and on TAP, about 430 fF in all, and that shunt against the 120 kOhm Thevenin resistance of the taps gives the lag. A capacitor across the string must also be 52 times the top one, so it could not be made large enough.

The string capacitor was removed and each end of the string got its own capacitive divider (400 fF from VOUT, and a bottom capacitor to VSS). The string then divides resistively between two nodes that already follow VOUT. The two bottom capacitors were trimmed in simulation with the selector, the tap wire loads and the comparator in place, to 991 fF at T0 and 1.40 pF at T15. The divider testbench then showed 0.57 ns at typical, 1.60 ns at slow_cold and 0.74 ns at fast_hot.

Retune after the selector and comparator changes
------------------------------------------------

The wider selector PMOS and the comparator's sampling switches (whose gate capacitance loads TAP while CLK is low) raised the lag to 1.66 ns at typical and 2.35 ns at slow_cold with the old capacitors. The lag is most sensitive at T15, where the selector resistance at slow_cold is highest, so the bottom capacitors were reduced until slow_cold came under 1 ns and the other corners lead by less than 0.5 ns. Note that the bench takes the worst magnitude, so a tap that leads counts as well.

The bottom capacitors are now 882 fF at T0 (XCB0) and 1.18 pF at T15 (XCB15). The table gives the lag in ns from the divider testbench, schematic, with the selector and comparator as the load.

====== ======== ========= ========
Code   typical  slow_cold fast_hot
====== ======== ========= ========
0      -0.20    -0.09     0.06
8      0.10     0.64      0.22
15     -0.45    0.69      -0.35
====== ======== ========= ========

Because the lag moves by about 1.1 ns between corners at T15, the margin is small at both ends of the range. A selector with a lower resistance at slow_cold would widen it.

Replaced
--------

Reducing the bottom capacitors below the resistive ratio bought the lead with a ratio error that relaxes over about 400 ns, and that error made the no-load valleys drift. The capacitors were rebalanced as described in "Divider speed-up capacitors left a slow tail", and the table above no longer applies.
