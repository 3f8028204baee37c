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
1.32 V in 100 ns, and measures a window on each side. No deck of the
project runs d_cosim twice. The valley after the step is held by the row
line_high_supply (2.95 to 3.05 V at every corner), which a controller that
stopped driving SEL would fail by about 115 mV.

High window inside the recovery
-------------------------------

The supply step couples into the tap string through the gate overlap of the
selector's pass devices. At slow_cold the valley dips by about 140 mV and the
tap string recovers with a time constant of about 0.5 us, set by the divider's
Thevenin resistance against the capacitance on the string. With the step at
0.9 us and the high window from 2.6 to 3.4 us, the window still held about
5 mV of the recovery (run line_sc, slow_cold, extracted core, -12.3 mV).
The step now comes at 0.6 us, after a low window from 0.3 to 0.6 us, and the
high window runs from 2.9 to 3.4 us, 2.2 us after the step. About 3 mV of the
recovery remains in it (run line3_slow_cold, slow_cold, extracted core,
-11.7 mV, with the means of the last three groups of valleys rising by 5.4
and 2.8 mV). The rest of the change, about -8 mV, is real: at 1.32 V each pump
cycle lifts the output more, so the valleys of a group spread over about 8 mV
instead of 4 mV.
