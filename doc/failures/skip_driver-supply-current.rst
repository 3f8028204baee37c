Driver supply current
=====================

The first skip_driver bench run at typical took 171 uA from the driver's own
supply over sixteen cycles with four pump cycles, with edges of 0.05 ns to
0.18 ns against the 1.5 ns allowed. With the pump replaced by its
bottom-plate capacitance alone (a scratch copy of the same deck), the driver
still took 39 uA, against the 12 uA to 20 uA of the supply budget.

The final stages had been sized for the full 7 pF of the plates on CK1. The
top plates float between transfers, so the edges see far less, and the gate
and junction charge of the oversized stages made up most of the current.

The final and pre-driver stages were cut to about 40 % of their width.

That cut went too far for slow_cold. The next slow_cold run gave a worst
10-90 % rise of 1.59 ns against 1.5 ns. The bench prints only the worst of
both phases, so the slow phase was not recorded. The likely cause is the
transfer current that a rising edge carries in its last part. The CK1 stage was widened again to 64 um
and 24 um, and the CK2 stage to 36 um and 14 um.

A pump bench run at slow_cold with the original wide stages and the shorter
delay cell gave the same pump figures as the narrower stages (reverse charge
5.37 % against 5.43 %, current at 3.0 V 84.7 uA against 81.7 uA), so the
narrower stages were kept.
