Unequal code steps of the divider
=================================

The first cosim run at typical (schematic) found code 9 and gave a flip error of
+15.15 mV, just outside the trim_cosim row's 15 mV. The divider bench had shown
code steps from 14.0 to 16.1 mV with equal tap segments.

The threshold of tap k is VREF divided by its ratio, so equal resistance steps
give threshold steps that grow with the square of the threshold. Near code 8 the
step was about 15.1 mV, and the search, which returns the smallest code at or
above 3.000 V, can then land up to one step above.

The tap segments are now cut to length so that every step is 14.7 mV, which
leaves a little margin under 15 mV for the tester's 0.4 mV drop and the
comparator's noise, and one top unit is cut to 0.56 of its length to keep code 8
at 3.000 V. The span is 220.5 mV.

Longer units
------------

The divider later moved from 305 rppd of 5.6 um to 71 rppd of 50.5 um by 1 um, because the whole-macro CPU time grows with the device count. The cut top unit had to go, so that the heads drop out of the ratio of the top and bottom resistors. With whole units the ratio of the unit counts fixes both halves of the tap span, and only 45 to 11 puts the steps between 14 and 15 mV with code 8 at 3.000 V (with 10 to 41, the steps below code 8 fall under 14 mV whenever those above it stay under 15 mV). The steps are now 14.5 mV below code 8 and 14.2 mV above it, and the divider testbench gives 14.19 to 14.55 mV on the extracted layout at typical.
