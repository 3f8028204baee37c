* Output divider

* Every rppd is 1 um wide. The top and bottom resistors are whole numbers of one
* 13.0 kOhm unit, so the heads and contacts scale with the body and drop out of
* their ratio. The tap segments are single devices cut to graded lengths, for
* 14.5 mV steps below code 8 and 14.2 mV above it, because the threshold goes as
* the inverse of the ratio. Only the 45 to 11 unit split puts both step sizes
* between 14 and 15 mV with code 8 at 3.000 V.
* layout/divider.tcl reads the rppd and cap_cmim lines below, so keep their form.
.subckt divider VOUT VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
* top resistor, 45 units
XT1 VOUT A1 VSS rppd w=1u l=50.5u ; 1 um for a ratio sigma of 1.7 mV at the output, 10 samples on the schematic
XT2 A1 A2 VSS rppd w=1u l=50.5u
XT3 A2 A3 VSS rppd w=1u l=50.5u
XT4 A3 A4 VSS rppd w=1u l=50.5u
XT5 A4 A5 VSS rppd w=1u l=50.5u
XT6 A5 A6 VSS rppd w=1u l=50.5u
XT7 A6 A7 VSS rppd w=1u l=50.5u
XT8 A7 A8 VSS rppd w=1u l=50.5u
XT9 A8 A9 VSS rppd w=1u l=50.5u
XT10 A9 A10 VSS rppd w=1u l=50.5u
XT11 A10 A11 VSS rppd w=1u l=50.5u
XT12 A11 A12 VSS rppd w=1u l=50.5u
XT13 A12 A13 VSS rppd w=1u l=50.5u
XT14 A13 A14 VSS rppd w=1u l=50.5u
XT15 A14 A15 VSS rppd w=1u l=50.5u
XT16 A15 A16 VSS rppd w=1u l=50.5u
XT17 A16 A17 VSS rppd w=1u l=50.5u
XT18 A17 A18 VSS rppd w=1u l=50.5u
XT19 A18 A19 VSS rppd w=1u l=50.5u
XT20 A19 A20 VSS rppd w=1u l=50.5u
XT21 A20 A21 VSS rppd w=1u l=50.5u
XT22 A21 A22 VSS rppd w=1u l=50.5u
XT23 A22 A23 VSS rppd w=1u l=50.5u
XT24 A23 A24 VSS rppd w=1u l=50.5u
XT25 A24 A25 VSS rppd w=1u l=50.5u
XT26 A25 A26 VSS rppd w=1u l=50.5u
XT27 A26 A27 VSS rppd w=1u l=50.5u
XT28 A27 A28 VSS rppd w=1u l=50.5u
XT29 A28 A29 VSS rppd w=1u l=50.5u
XT30 A29 A30 VSS rppd w=1u l=50.5u
XT31 A30 A31 VSS rppd w=1u l=50.5u
XT32 A31 A32 VSS rppd w=1u l=50.5u
XT33 A32 A33 VSS rppd w=1u l=50.5u
XT34 A33 A34 VSS rppd w=1u l=50.5u
XT35 A34 A35 VSS rppd w=1u l=50.5u
XT36 A35 A36 VSS rppd w=1u l=50.5u
XT37 A36 A37 VSS rppd w=1u l=50.5u
XT38 A37 A38 VSS rppd w=1u l=50.5u
XT39 A38 A39 VSS rppd w=1u l=50.5u
XT40 A39 A40 VSS rppd w=1u l=50.5u
XT41 A40 A41 VSS rppd w=1u l=50.5u
XT42 A41 A42 VSS rppd w=1u l=50.5u
XT43 A42 A43 VSS rppd w=1u l=50.5u
XT44 A43 A44 VSS rppd w=1u l=50.5u
XT45 A44 T0 VSS rppd w=1u l=50.5u

* tap string
XS0 T0 T1 VSS rppd w=1u l=2.735u ; lengths set the code steps
XS1 T1 T2 VSS rppd w=1u l=2.705u
XS2 T2 T3 VSS rppd w=1u l=2.675u
XS3 T3 T4 VSS rppd w=1u l=2.645u
XS4 T4 T5 VSS rppd w=1u l=2.620u
XS5 T5 T6 VSS rppd w=1u l=2.590u
XS6 T6 T7 VSS rppd w=1u l=2.560u
XS7 T7 T8 VSS rppd w=1u l=2.535u
XS8 T8 T9 VSS rppd w=1u l=2.445u
XS9 T9 T10 VSS rppd w=1u l=2.420u
XS10 T10 T11 VSS rppd w=1u l=2.395u
XS11 T11 T12 VSS rppd w=1u l=2.370u
XS12 T12 T13 VSS rppd w=1u l=2.345u
XS13 T13 T14 VSS rppd w=1u l=2.320u
XS14 T14 T15 VSS rppd w=1u l=2.300u

* bottom resistor, 11 units
XB1 T15 B1 VSS rppd w=1u l=50.5u
XB2 B1 B2 VSS rppd w=1u l=50.5u
XB3 B2 B3 VSS rppd w=1u l=50.5u
XB4 B3 B4 VSS rppd w=1u l=50.5u
XB5 B4 B5 VSS rppd w=1u l=50.5u
XB6 B5 B6 VSS rppd w=1u l=50.5u
XB7 B6 B7 VSS rppd w=1u l=50.5u
XB8 B7 B8 VSS rppd w=1u l=50.5u
XB9 B8 B9 VSS rppd w=1u l=50.5u
XB10 B9 B10 VSS rppd w=1u l=50.5u
XB11 B10 VSS VSS rppd w=1u l=50.5u

* speed-up dividers at both ends of the tap string
* Each pair divides VOUT in about the resistive ratio of its tap once the body
* capacitance of the rppd, the selector junctions and the tap wiring are
* counted. The selector's junctions sit in its n-well on VREF, a quiet node, so
* they load the taps and TAP much as the bottom capacitors do, which are sized
* smaller by that share. The T0 to T15 split of the bottom capacitance sets the
* lag of code 0 against code 15.
* The top capacitors reach the taps at once, while the share of the top units'
* body capacitance that they make up for arrives through 585 kOhm some tens of
* ns later, so the taps ran ahead of a VOUT ramp by about 1.5 ns. XR0 and XR15
* hold the top capacitors back by about that much.
* The first pin of a cap_cmim is its top plate (TopMetal1), which is on the tap
* here. The Metal5 bottom plates sit on P0, P15 and VSS, so their parasitic
* capacitance to the substrate loads no tap.
XCT0 T0 P0 cap_cmim w=19.2u l=19.2u ; 567 fF, large against the rppd body capacitance
XR0 VOUT P0 VSS rppd w=1u l=11u ; about 3 kOhm, 1.5 ns with the top capacitor
XCB0A T0 VSS cap_cmim w=21.6u l=21.6u ; about 715 fF, two make 1.43 pF
XCB0B T0 VSS cap_cmim w=21.6u l=21.6u
XCT15 T15 P15 cap_cmim w=19.2u l=19.2u ; 567 fF
XR15 VOUT P15 VSS rppd w=1u l=11u
XCB15A T15 VSS cap_cmim w=25.1u l=25.1u ; about 0.96 pF, two make 1.93 pF, under the 30 um side of one device
XCB15B T15 VSS cap_cmim w=25.1u l=25.1u

.ends divider
