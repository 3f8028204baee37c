* Tap selector

* Each leaf is a NAND4 of the code literals and an inverter. The pass gate is a wide PMOS
* beside a small NMOS, because at 0.6 V and slow_cold the NMOS hardly conducts.
* IHP's MOS subcircuits compute as, ad, ps and pd from w and ng when they are zero.
* The wire loads come from the extracted layout, because LVS refuses ideal capacitors.
.subckt tap_leaf VDD VSS TK TAP A B C D
* decode
XNA1 ENB A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static decode, minimum size
XNA2 ENB B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNA3 ENB C VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNA4 ENB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNB1 ENB A S1 VSS sg13_lv_nmos w=0.5u l=0.13u ; four in series
XNB2 S1 B S2 VSS sg13_lv_nmos w=0.5u l=0.13u
XNB3 S2 C S3 VSS sg13_lv_nmos w=0.5u l=0.13u
XNB4 S3 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XIP EN ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; drives only the 4 um pass NMOS
XIN EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* pass gate
XTP TK ENB TAP VDD sg13_lv_pmos w=28u l=0.13u ng=2 ; about 4.1 kOhm at 0.58 V and slow_cold, two fingers to keep the extracted device count low
XTN TK EN TAP VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; helps at fast corners, adds little junction
.ends tap_leaf

.subckt tap_selector VDD VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 SEL0 SEL1 SEL2 SEL3 TAP
* complement the code
XBP0 SB0 SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ; eight NAND4 inputs per line
XBN0 SB0 SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBP1 SB1 SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XBN1 SB1 SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBP2 SB2 SEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XBN2 SB2 SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBP3 SB3 SEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XBN3 SB3 SEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* one leaf per tap, code k selects Tk
XL0 VDD VSS T0 TAP SB0 SB1 SB2 SB3 tap_leaf
XL1 VDD VSS T1 TAP SEL0 SB1 SB2 SB3 tap_leaf
XL2 VDD VSS T2 TAP SB0 SEL1 SB2 SB3 tap_leaf
XL3 VDD VSS T3 TAP SEL0 SEL1 SB2 SB3 tap_leaf
XL4 VDD VSS T4 TAP SB0 SB1 SEL2 SB3 tap_leaf
XL5 VDD VSS T5 TAP SEL0 SB1 SEL2 SB3 tap_leaf
XL6 VDD VSS T6 TAP SB0 SEL1 SEL2 SB3 tap_leaf
XL7 VDD VSS T7 TAP SEL0 SEL1 SEL2 SB3 tap_leaf
XL8 VDD VSS T8 TAP SB0 SB1 SB2 SEL3 tap_leaf
XL9 VDD VSS T9 TAP SEL0 SB1 SB2 SEL3 tap_leaf
XL10 VDD VSS T10 TAP SB0 SEL1 SB2 SEL3 tap_leaf
XL11 VDD VSS T11 TAP SEL0 SEL1 SB2 SEL3 tap_leaf
XL12 VDD VSS T12 TAP SB0 SB1 SEL2 SEL3 tap_leaf
XL13 VDD VSS T13 TAP SEL0 SB1 SEL2 SEL3 tap_leaf
XL14 VDD VSS T14 TAP SB0 SEL1 SEL2 SEL3 tap_leaf
XL15 VDD VSS T15 TAP SEL0 SEL1 SEL2 SEL3 tap_leaf
.ends tap_selector
