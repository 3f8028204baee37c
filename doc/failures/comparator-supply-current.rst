Comparator supply current
=========================

The plan gives the comparator and its clock buffering 10 uA at typical. The comparator testbench measured 15.0 uA on the schematic at typical, and the drawn layout raised it to 41.7 uA on the extracted netlist.

Schematic
---------

A copy of the testbench that fed each group of devices from its own source gave the split below (schematic, typical, no mismatch, before the layout changes).

=============================================== ============
Devices                                         Current (uA)
=============================================== ============
Latch tail (output charge and crowbar)          6.1
Precharge of DP and DN                          4.5
Clock inverters, HOLD and HOLDB                 3.1
Testbench clock buffer                          1.3
=============================================== ============

Most of it charges nodes whose devices were sized for matching, as described in Comparator offset under mismatch. The hold gates (0.75 um2 each) load DP and DN, which swing fully in every cycle, and the cross-coupled PMOS load the outputs. A latch tail of 0.3 um instead of 0.5 um saved about 1 uA (14.0 uA at typical) but raised the offset sigma from 3.94 mV to 4.11 mV over the same 10 samples, above the 4 mV budget, so it was not kept. No cut was found that leaves the offset sigma within its budget, because that budget was already used up.

Layout
------

The drawn comparator carries 10 to 30 fF of wiring on each switching net (EVAL about 30 fF, CLKL 22 fF, FOOT 19 fF, DP, DN, OUTP and OUTN about 14 fF each). The clock inverters were doubled to keep the resolution within 2.5 ns at slow_cold on that load, and the input pair was doubled for matching, which together raised the schematic to 16.8 uA at typical. The extracted netlist draws 41.7 uA at typical, 35.3 uA at slow_cold and 49.3 uA at fast_hot.

The excess over the 10 uA term is about 32 uA at typical. The plan's estimate of the macro's supply current at typical and 20 uA is about 120 uA against the specification's 300 uA, so the supply row keeps its margin. The plan's efficiency estimate at 40 uA, however, falls from about 49 % to about 42 %, below the 45 % stretch row. A smaller layout is the remedy. The core is two mirror images and the clock generator has rows of its own, so the cell is 43 um by 57 um, and most of the wiring is spent on spines that cross the core's rows.
