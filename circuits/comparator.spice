* Double-tail latch comparator

* IHP's MOS subcircuits compute as, ad, ps and pd from w and ng when they are zero.
.subckt comparator VDD VSS CLK INP INN OUTP OUTN

* clock phases
* EVAL also opens the sampling switches. A PMOS switch with its source near
* 0.6 V is off once EVAL has risen past about 0.25 V, before the tail conducts.
XCKP CLKB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; CLKB drives the EVAL inverter, the latch tail and the dummies
XCKN CLKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; pulls down the latch tail's gate too, 0.3 um gave 2.72 ns at slow_cold
XEVP EVAL CLKB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; drives the tail, the switches, the precharge devices and about 11 fF of drawn wiring
XEVN EVAL CLKB VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* input sampling
* The pair's gates are sampled while CLK is low and left floating while it
* evaluates, so the gate charge that the pair draws at each edge stays on GP
* and GN and is given back at reset. The pins only see the switches.
* Each switch and its dummy sit in an n-well of their own on their input, so
* the switch's threshold carries no body effect and does not rise with the
* supply, and the sampled gate follows a falling input at slow, cold devices
* and 1.32 V. Each well adds its junction to the pin (14 fF), which the
* extraction leaves out and the parent netlist and the testbenches add.
XSAP GP EVAL INP INP sg13_lv_pmos w=1u l=0.13u ; PMOS, the NMOS hardly conducts at 0.6 V when slow and cold
XSAN GN EVAL INN INN sg13_lv_pmos w=1u l=0.13u
XDMP INP CLKB INP INP sg13_lv_pmos w=0.5u l=0.13u ; half-size dummy on the switch's body, takes back the switch charge on the pin
XDMN INN CLKB INN INN sg13_lv_pmos w=0.5u l=0.13u
XCGP VSS GP VSS VSS sg13_lv_nmos w=2u l=1.5u ; about 40 fF, limits the droop of the floating gate
XCGN VSS GN VSS VSS sg13_lv_nmos w=2u l=1.5u

* input stage, integrating on DP and DN while EVAL is high
XTAIL FOOT EVAL VSS VSS sg13_lv_nmos w=2.25u l=0.5u ; scales with the pair, so the pair stays near weak inversion at the same speed
XINP DP GP FOOT VSS sg13_lv_nmos w=24u l=0.3u ng=4 ; 7.2 um2, about 2.1 mV of offset sigma on its own, most of the comparator's
XINN DN GN FOOT VSS sg13_lv_nmos w=24u l=0.3u ng=4
XRSP DP EVAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; precharge, small to keep DP light
XRSN DN EVAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* latch, held low by DP and DN until they fall
* The latch tail opens with CLKB, one stage ahead of the first stage's tail,
* and each side's pull-up runs on through a PMOS gated by its own first-stage
* output. No crowbar current flows while the hold devices keep the outputs low.
* The first stage gives a gain of only about 4 ahead of the latch, so the latch
* and hold devices are sized for matching as well as speed.
XLTAIL TOP CLKB VDD VDD sg13_lv_pmos w=3u l=0.13u ; wide, so it drops only about 30 mV as the latch flips at slow_cold
XLSP TOPP DP TOP VDD sg13_lv_pmos w=2.5u l=0.13u ; off until DP falls, 2 um gave 2.51 ns at slow_cold under the tail
XLSN TOPN DN TOP VDD sg13_lv_pmos w=2.5u l=0.13u
XLPP OUTP OUTN TOPP VDD sg13_lv_pmos w=2u l=0.3u ; 0.6 um2, their mismatch was the largest part
XLPN OUTN OUTP TOPN VDD sg13_lv_pmos w=2u l=0.3u
XLNP OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.3u ; off until the decision, matters less
XLNN OUTN OUTP VSS VSS sg13_lv_nmos w=1u l=0.3u
XHOLDP OUTP DP VSS VSS sg13_lv_nmos w=1.5u l=0.5u ; the side whose DP falls first is released first, 0.75 um2 for matching
XHOLDN OUTN DN VSS VSS sg13_lv_nmos w=1.5u l=0.5u

.ends comparator
