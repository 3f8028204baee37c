* Junctions of the comparator's two input wells

* Each sampling switch of the comparator sits with its dummy in an n-well on
* its own input, 4.7 x 5.87 um as layout/comparator.tcl draws it. Magic's
* extraction for the kit holds no n-well junction, so a testbench that holds
* the comparator on its own adds one on each input, as the macro's netlist
* does. The kit's n-well diode of that size (ddnwpsub) gives 14.0 fF at 0.6 V
* of reverse bias and 27 C, 13.1 fF at -40 C, and passes below 1 pA; a linear
* capacitor of 14 fF stands in for it, because the diode's model stopped the
* comparator testbench with 'timestep too small' on the schematic at typical.
.subckt comparator_wells INP INN VSS
CWELLP INP VSS 14f
CWELLN INN VSS 14f
.ends comparator_wells
