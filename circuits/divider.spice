* Output divider

* The top and bottom resistors are whole numbers of identical rppd units, so the
* heads and contacts of the kit model scale with the body and drop out of their
* ratio. The tap segments and one top unit are cut to length. Equal segments
* gave code steps from 14.0 to 16.1 mV, because the threshold goes as the
* inverse of the ratio, and a step above 15 mV breaks the rounding of the trim.
.subckt divider_unit A B VSS
XR A B VSS rppd w=0.5u l=5.6u ; 2.98 kOhm at typical, 0.5 um width keeps the body capacitance low
.ends divider_unit

.subckt divider_six A B VSS
XU1 A N1 VSS divider_unit
XU2 N1 N2 VSS divider_unit
XU3 N2 N3 VSS divider_unit
XU4 N3 N4 VSS divider_unit
XU5 N4 N5 VSS divider_unit
XU6 N5 B VSS divider_unit
CW B VSS 1f ; Metal1 links of six units
.ends divider_six

.subckt divider_segment A B VSS length=5.6u
* four parallel units of graded length, so that every code step is 14.7 mV
XU1 A B VSS rppd w=0.5u l={length}
XU2 A B VSS rppd w=0.5u l={length}
XU3 A B VSS rppd w=0.5u l={length}
XU4 A B VSS rppd w=0.5u l={length}
.ends divider_segment

.subckt divider VOUT VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
* top resistor, 196.56 units
XT1 VOUT A1 VSS divider_six
XT2 A1 A2 VSS divider_six
XT3 A2 A3 VSS divider_six
XT4 A3 A4 VSS divider_six
XT5 A4 A5 VSS divider_six
XT6 A5 A6 VSS divider_six
XT7 A6 A7 VSS divider_six
XT8 A7 A8 VSS divider_six
XT9 A8 A9 VSS divider_six
XT10 A9 A10 VSS divider_six
XT11 A10 A11 VSS divider_six
XT12 A11 A12 VSS divider_six
XT13 A12 A13 VSS divider_six
XT14 A13 A14 VSS divider_six
XT15 A14 A15 VSS divider_six
XT16 A15 A16 VSS divider_six
XT17 A16 A17 VSS divider_six
XT18 A17 A18 VSS divider_six
XT19 A18 A19 VSS divider_six
XT20 A19 A20 VSS divider_six
XT21 A20 A21 VSS divider_six
XT22 A21 A22 VSS divider_six
XT23 A22 A23 VSS divider_six
XT24 A23 A24 VSS divider_six
XT25 A24 A25 VSS divider_six
XT26 A25 A26 VSS divider_six
XT27 A26 A27 VSS divider_six
XT28 A27 A28 VSS divider_six
XT29 A28 A29 VSS divider_six
XT30 A29 A30 VSS divider_six
XT31 A30 A31 VSS divider_six
XT32 A31 A32 VSS divider_six
XT33 A32 A33 VSS divider_unit
XT34 A33 A34 VSS divider_unit
XT35 A34 A35 VSS divider_unit
XT36 A35 A36 VSS divider_unit
XT37 A36 T0 VSS rppd w=0.5u l=3.016u ; 0.56 unit, sets the centre code at 3.000 V

* tap string
XS1 T0 T1 VSS divider_segment length=5.886u
XS2 T1 T2 VSS divider_segment length=5.824u
XS3 T2 T3 VSS divider_segment length=5.763u
XS4 T3 T4 VSS divider_segment length=5.702u
XS5 T4 T5 VSS divider_segment length=5.643u
XS6 T5 T6 VSS divider_segment length=5.585u
XS7 T6 T7 VSS divider_segment length=5.527u
XS8 T7 T8 VSS divider_segment length=5.47u
XS9 T8 T9 VSS divider_segment length=5.414u
XS10 T9 T10 VSS divider_segment length=5.359u
XS11 T10 T11 VSS divider_segment length=5.304u
XS12 T11 T12 VSS divider_segment length=5.251u
XS13 T12 T13 VSS divider_segment length=5.198u
XS14 T13 T14 VSS divider_segment length=5.146u
XS15 T14 T15 VSS divider_segment length=5.095u

* bottom resistor, 48 units
XB1 T15 B1 VSS divider_six
XB2 B1 B2 VSS divider_six
XB3 B2 B3 VSS divider_six
XB4 B3 B4 VSS divider_six
XB5 B4 B5 VSS divider_six
XB6 B5 B6 VSS divider_six
XB7 B6 B7 VSS divider_six
XB8 B7 VSS VSS divider_six

* wire loads, 5 fF on each tap line to the selector
CW0 T0 VSS 5f
CW1 T1 VSS 5f
CW2 T2 VSS 5f
CW3 T3 VSS 5f
CW4 T4 VSS 5f
CW5 T5 VSS 5f
CW6 T6 VSS 5f
CW7 T7 VSS 5f
CW8 T8 VSS 5f
CW9 T9 VSS 5f
CW10 T10 VSS 5f
CW11 T11 VSS 5f
CW12 T12 VSS 5f
CW13 T13 VSS 5f
CW14 T14 VSS 5f
CW15 T15 VSS 5f

* speed-up dividers at both ends of the tap string
* A capacitor across the string itself would have to be 52 times the top one,
* so each end gets its own divider instead and the string divides between them.
* The bottom sizes are trimmed in simulation to absorb the selector junctions,
* the comparator's sampling gates and the rppd body capacitance. T15 moves
* most between corners, so its lag sits between -0.45 and +0.7 ns.
XCT0 VOUT T0 cap_cmim w=16.28u l=16.28u ; 400 fF
XCB0 T0 VSS cap_cmim w=24.2u l=24.2u ; 882 fF
XCT15 VOUT T15 cap_cmim w=16.28u l=16.28u ; 400 fF
XCB15 T15 VSS cap_cmim w=28u l=28u ; 1.18 pF

* bottom plates, estimated at 3 % of the MIM capacitance for the Metal5 plate
* and its feed. The top capacitors have their bottom plate on VOUT and the
* bottom ones on VSS, so no plate parasitic lands on a tap.
CPT0 VOUT VSS 12f
CPT15 VOUT VSS 12f
.ends divider
