Output capacitance of the disabled macro
========================================

The model bench first took the capacitance on VOUT from the whole macro, disabled from the start, with VOUT ramped from 3.0 to 3.1 V and back by a source. At typical it read 1.08 pF beside the load. At slow_cold it read 5.74 pF, and the current into VOUT rose with a time constant of a few nanoseconds at each ramp, as if the third flying capacitor (3.8 pF at wcs) were charged through the output CTM. At fast_hot the operating point failed ("timestep too small" on the clock buffer and a singular matrix in the selector), so no figure came out.

A pump that has never run has no refreshed bootstrap rail (VB), so the operating point decides whether the output CTM is off. In regulation the pump runs every few cycles, and VB holds the output CTM off between bursts.

The capacitance is now taken in two parts. The pump deck, which already pumps into held output levels, disables the pump after its second level and ramps the held level once the last cycle is over, which gives the idle pump's own capacitance (30 to 38 fF over the three corners). The divider, the untrimmed selector, the comparator in reset and the 60 fF wire estimate on VOUT are ramped on their own in the capacitance deck (0.97 to 1.13 pF). Both read the difference of the mean currents of a rising and a falling ramp, so the divider's resistive current drops out.
