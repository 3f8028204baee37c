* Skip-clock gate and pump driver

.subckt skip_driver VDD VSS CLK EN TEST OUTP OUTN CMPCLK DECIDE CK1 CK2

* IHP's MOS subcircuits compute as, ad, ps and pd themselves when they are
* left at zero, and the hand-sized driver devices rely on that.

* gate the comparator clock
XRUN RUN EN TEST VDD VSS sg13g2_or2_1
XGATE CMPCLK CLK RUN VDD VSS sg13g2_lgcp_1

* hold the decision
XSET DECIDE OUTN DECIDEB VDD VSS sg13g2_nor2_1
XRESET DECIDEB OUTP DECIDE VDD VSS sg13g2_nor2_1

* qualify and capture at the falling edge
* EN and TEST are folded in ahead of the latch, so a change of either while
* CLK is low can never cut a pump pulse short.
XTESTB TESTB TEST VDD VSS sg13g2_inv_1
XQUAL WANT DECIDE EN TESTB VDD VSS sg13g2_and3_1
XCAPTURE CAPTURED WANT CLK VDD VSS sg13g2_dlhq_1
XCAPTUREB CAPTUREDB CAPTURED VDD VSS sg13g2_inv_1

* form the transfer pulse
* PULSE is high for the CLK-low half after a captured 1. It has a single
* gate from CLK to keep the delay to CK1 under 1 ns.
XPULSE PULSE CLK CAPTUREDB VDD VSS sg13g2_nor2_2

* CK2 chain, three inversions
* CK2 must lead CK1 at both edges. Leading at the rising edge of CK1 stops
* CTM1 and CTM3 before the output transfer starts, and leading at its falling
* edge lifts the output inverter's bootstrapped rail, which turns the output
* CTM off before the top node falls.
XA2 A2 PULSE VDD VSS sg13g2_inv_4
XPB2 B2 A2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XNB2 B2 A2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u
XPC2 CK2 B2 VDD VDD sg13_lv_pmos w=36u l=0.13u ng=8
XNC2 CK2 B2 VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4

* CK1 chain, two inversions after a buffer
* The delay cell sets the lead of CK2, 0.2 ns to 0.4 ns. The last stage drives
* two flying capacitors, but their top plates float between transfers, so
* the edge sees far less than the 7 pF of the plates, except for the last
* part of the rising edge while the transfer current flows. The stages are
* sized for that tail at slow_cold and no further, because their own gate
* and junction charge is most of the driver's supply current.
XA1 A1 PULSE VDD VSS sg13g2_dlygate4sd2_1
XPB1 B1 A1 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XNB1 B1 A1 VSS VSS sg13_lv_nmos w=4u l=0.13u
XPC1 CK1 B1 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=16
XNC1 CK1 B1 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6

* estimated wire loads
CWB1 B1 VSS 10f
CWB2 B2 VSS 10f
CWPULSE PULSE VSS 3f

.ends skip_driver
