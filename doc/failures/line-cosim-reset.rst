Line figure from a second run after reset
=========================================

The first line testbench ran the macro at 1.08 V, then changed the supply with
``alterparam`` and ``reset`` and ran it again at 1.32 V. It printed a valley
change of -113 to -117 mV, while two separate regulation runs at typical with
1.08 V and 1.32 V gave 2.9861 V and 2.9877 V, a change of +1.6 mV.

A probe of that deck at typical, with both runs cut to 0.3 us and SEL saved,
showed SEL at 1000 (the fuse mapping of TRIM = 0000) from the start of the
first run and SEL at 0000 throughout the second, from before RST_N rose to the
end. The d_cosim controller's outputs are not driven again after ngspice's
reset, so the dac bridges hold zero and the selector picks tap 0, eight code
steps (about 115 mV) low.

The testbench now runs one transient in which the supply steps from 1.08 V to
1.32 V in 100 ns at 1.4 us, and measures a window on each side. No deck of the
project runs d_cosim twice. The valley after the step is held by the row
line_high_supply (2.95 to 3.05 V at every corner), which a controller that
stopped driving SEL would fail by about 115 mV.
