* Tap selector

* The code is predecoded once, so each leaf needs only a NAND2, because every
* extracted MOS costs CPU time in each macro transient.
* The leaves run from VREF and not from VDD. Their wells and the gates of the
* off pass PMOS then sit on a quiet node, so a supply step does not kick the
* taps, and the gate charge of a code change comes from the reference, which
* recovers through its source within some 20 ns, and not from the tap string,
* which would take 0.6 us. With the body within 25 mV of the taps the pass
* PMOS has no body effect and one 10 um finger meets the resistance limit alone.
* Each code change moves TAP to another tap, and the string must charge TAP's
* load (the comparator's sampled gate, the junctions and the wiring) by the
* step. That charge leaves the string's common mode, which recovers with 0.6 us,
* so every tap would read off for many decisions of the search. Each leaf
* therefore also connects the mirror tap (15 - k) to a dummy load of the same
* size, which swings the other way. The string's net charge stays the same, and
* the tilt that is left settles within some 20 ns.
* The NMOS half of each transmission gate is two small devices in series,
* gated straight from the leaf's A and B lines. It conducts only in the
* selected leaf and needs no inverter, and an off gate rests at VSS or on one
* predecode line, so its overlap couples little of a supply step into the taps.
* IHP's MOS subcircuits compute as, ad, ps and pd from w and ng when they are zero.
* The wire loads come from the extracted layout, because LVS refuses ideal capacitors.
.subckt tap_leaf RAIL VSS TK TM TAP MIRROR A B
* decode
XNA ENB A RAIL RAIL sg13_lv_pmos w=0.3u l=0.13u ; static decode, minimum size, off with its gate at VDD above VREF
XNB ENB B RAIL RAIL sg13_lv_pmos w=0.3u l=0.13u
XSA ENB A S1 VSS sg13_lv_nmos w=0.5u l=0.13u ; two in series
XSB S1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* transmission gate
XTP TK ENB TAP RAIL sg13_lv_pmos w=10u l=0.13u ; about 3.2 kOhm at 0.58 V and slow_cold with the body at VREF
XTB TK B M VSS sg13_lv_nmos w=0.5u l=0.13u ; two in series, on only when A and B are high
XTA M A TAP VSS sg13_lv_nmos w=0.5u l=0.13u ; helps only at the fast corners, so kept small

* mirror switch
XTM TM ENB MIRROR RAIL sg13_lv_pmos w=2u l=0.13u ; a few ns with the dummy load, little junction on the taps
.ends tap_leaf

.subckt tap_predecode VDD VSS Y LOW HIGH
XPH M HIGH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; two in series, four NAND2 inputs per line
XPL Y LOW M VDD sg13_lv_pmos w=0.6u l=0.13u
XNL Y LOW VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNH Y HIGH VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends tap_predecode

.subckt tap_selector VDD VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 SEL0 SEL1 SEL2 SEL3 TAP VREF VOUT
* complement the code
XBP0 SB0 SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ; two NOR2 inputs per line
XBN0 SB0 SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBP1 SB1 SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XBN1 SB1 SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBP2 SB2 SEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XBN2 SB2 SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBP3 SB3 SEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XBN3 SB3 SEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* predecode SEL1 SEL0 into A0..A3 and SEL3 SEL2 into B0..B3
XA0 VDD VSS A0 SEL0 SEL1 tap_predecode
XA1 VDD VSS A1 SB0 SEL1 tap_predecode
XA2 VDD VSS A2 SEL0 SB1 tap_predecode
XA3 VDD VSS A3 SB0 SB1 tap_predecode
XB0 VDD VSS B0 SEL2 SEL3 tap_predecode
XB1 VDD VSS B1 SB2 SEL3 tap_predecode
XB2 VDD VSS B2 SEL2 SB3 tap_predecode
XB3 VDD VSS B3 SB2 SB3 tap_predecode

* one leaf per tap, code k selects Tk
XL0 VREF VSS T0 T15 TAP MIRROR A0 B0 tap_leaf
XL1 VREF VSS T1 T14 TAP MIRROR A1 B0 tap_leaf
XL2 VREF VSS T2 T13 TAP MIRROR A2 B0 tap_leaf
XL3 VREF VSS T3 T12 TAP MIRROR A3 B0 tap_leaf
XL4 VREF VSS T4 T11 TAP MIRROR A0 B1 tap_leaf
XL5 VREF VSS T5 T10 TAP MIRROR A1 B1 tap_leaf
XL6 VREF VSS T6 T9 TAP MIRROR A2 B1 tap_leaf
XL7 VREF VSS T7 T8 TAP MIRROR A3 B1 tap_leaf
XL8 VREF VSS T8 T7 TAP MIRROR A0 B2 tap_leaf
XL9 VREF VSS T9 T6 TAP MIRROR A1 B2 tap_leaf
XL10 VREF VSS T10 T5 TAP MIRROR A2 B2 tap_leaf
XL11 VREF VSS T11 T4 TAP MIRROR A3 B2 tap_leaf
XL12 VREF VSS T12 T3 TAP MIRROR A0 B3 tap_leaf
XL13 VREF VSS T13 T2 TAP MIRROR A1 B3 tap_leaf
XL14 VREF VSS T14 T1 TAP MIRROR A2 B3 tap_leaf
XL15 VREF VSS T15 T0 TAP MIRROR A3 B3 tap_leaf

* dummy load of the mirror taps
* About a fifth of it comes from VOUT, as the taps' share of VOUT, so in
* regulation the dummy follows VOUT on its own and draws nothing from the
* mirror tap. In test mode VOUT is held, and both capacitors load the mirror
* tap alike. layout/tap_selector.tcl reads these two lines, so keep their form.
XDB MIRROR VSS cap_cmim w=10.5u l=10.5u ; with XDT, the wiring and the junctions, about TAP's load at typical
XDT MIRROR VOUT cap_cmim w=5u l=5u ; bottom plate on VOUT, whose 30 pF hides its parasitic
.ends tap_selector
