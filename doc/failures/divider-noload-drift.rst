Divider speed-up capacitors left a slow tail
============================================

At fast_hot the no-load valleys of the load_step testbench climbed about 10 mV over five skip cycles. The trim sees a static output, so an error that depends on the time since the last pump cycle is not trimmed out.

A 100 mV step of VOUT on the divider testbench (schematic, typical, selector and comparator as the load) showed the cause. 100 ns after the step the tap stood 3.5 to 4.5 % of the step above its static ratio, referred to the output, and relaxed with a time constant of about 400 ns, which is the Thevenin resistance of the divider (about 117 kOhm) against all the capacitance on the tap string. The bottom capacitors at T0 and T15 had been reduced until the tap lag met its row, and the lead came from this excess ratio. A ratio error that relaxes that slowly also lifts each valley by a different amount depending on the time since the last burst.

The capacitance on the string nodes is now balanced against the capacitance from VOUT at the resistive ratio, with the rppd body capacitance, the selector junctions and the tap wiring counted. What remains is a fast mode of 20 to 50 ns between the ends of the string and the bodies of the top units, which is gone long before the next skip cycle. Its sign and size set the tap lag, so the lag is centred by the split of the bottom capacitance between T0 and T15 and not by the total. The capacitors are about 1.4 times larger than before, which reduces the effect of the fixed loads, and each bottom capacitor is now a pair of cap_cmim devices because one may not exceed 30 um on a side.

============================= ========== ========== ==========
Step error at 100 ns (output) Code 0     Code 8     Code 15
============================= ========== ========== ==========
Before                        3.5 %      4.0 %      4.5 %
After                         -0.5 %     0.0 %      0.4 %
============================= ========== ========== ==========

The step figures come from a scratch step testbench on the schematic at typical. The extracted divider gives a tap lag from -0.87 to +0.69 ns over the three corners, with the selector's 28 um PMOS in two fingers. The load_step testbench at fast_hot (schematic divider, extracted selector) gives a no-load drift of 3.8 mV against the row's 5 mV.

Note that the balance holds at typical only. The MIM capacitance moves with the cap corner while the rppd body and junction capacitances do not, so at fast_hot the same step leaves the taps 1.4 to 2.2 % low at 100 ns, relaxing over about 600 ns, and that residue is most of the 3.8 mV. Larger capacitors against the same fixed loads would reduce it in proportion.
