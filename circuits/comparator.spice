* Double-tail latch comparator

* IHP's MOS subcircuits compute as, ad, ps and pd from w and ng when they are zero.
.subckt comparator VDD VSS CLK INP INN OUTP OUTN

* clock phases
* HOLD and EVAL both switch one stage after CLKB, and the PMOS switches are off
* once HOLD has risen a few hundred millivolts, before the tail conducts. HOLD
* falls only after the slow EB inverter has seen EVAL fall, so DP and DN are
* nearly precharged again by the time the switches close.
XCKP CLKB CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; drives about 12 fF of drawn wiring on CLKB
XCKN CLKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XEVP EVAL CLKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; drives about 30 fF of drawn wiring to the tail and precharge devices
XEVN EVAL CLKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XEBP EB EVAL VDD VDD sg13_lv_pmos w=0.3u l=0.5u ; long, so HOLD falls a few tenths of a ns after EVAL
XEBN EB EVAL VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XHLP1 HOLD CLKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; widened with XEVP, so HOLD still rises with EVAL
XHLP2 HOLD EB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XHLN1 HOLD CLKB HLS VSS sg13_lv_nmos w=0.5u l=0.13u
XHLN2 HLS EB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XHBP HOLDB HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XHBN HOLDB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* The latch tail has its own clock inverter, placed beside the latch, so
* that CLKB stays within the clock generator.
XCKLP CLKL CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; drives the latch tail and about 20 fF of drawn wiring
XCKLN CLKL CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* input sampling
* The pair's gates are sampled while CLK is low and left floating while it
* evaluates, so the gate charge that the pair draws at each edge stays on GP
* and GN and is given back at reset. The pins only see the switches.
XSAP GP HOLD INP VDD sg13_lv_pmos w=1u l=0.13u ; PMOS, the NMOS hardly conducts at 0.6 V when slow and cold
XSAN GN HOLD INN VDD sg13_lv_pmos w=1u l=0.13u
XDMP INP HOLDB INP VDD sg13_lv_pmos w=0.5u l=0.13u ; half-size dummy, takes back the switch charge on the pin
XDMN INN HOLDB INN VDD sg13_lv_pmos w=0.5u l=0.13u
XCGP VSS GP VSS VSS sg13_lv_nmos w=2u l=1.5u ; about 40 fF, limits the droop of the floating gate
XCGN VSS GN VSS VSS sg13_lv_nmos w=2u l=1.5u

* input stage, integrating on DP and DN while EVAL is high
XTAIL FOOT EVAL VSS VSS sg13_lv_nmos w=1u l=0.5u ; weak, so the pair stays near weak inversion, and wide enough for the larger hold gates
XINP DP GP FOOT VSS sg13_lv_nmos w=16u l=0.3u ng=4 ; 4.8 um2, about 2.3 mV of offset sigma on its own
XINN DN GN FOOT VSS sg13_lv_nmos w=16u l=0.3u ng=4
XRSP DP EVAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; precharge, small to keep DP light
XRSN DN EVAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* latch, held low by DP and DN until they fall
* The first stage gives a gain of only about 4 ahead of the latch, so the latch
* and hold devices are sized for matching as well as speed. Minimum-length
* devices here gave about 8 mV of offset sigma at the input.
XLTAIL TOP CLKL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; narrow, it carries a crowbar current until DP and DN fall
XLPP OUTP OUTN TOP VDD sg13_lv_pmos w=2u l=0.3u ; 0.6 um2, their mismatch was the largest part
XLPN OUTN OUTP TOP VDD sg13_lv_pmos w=2u l=0.3u
XLNP OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.3u ; off until the decision, matters less
XLNN OUTN OUTP VSS VSS sg13_lv_nmos w=1u l=0.3u
XHOLDP OUTP DP VSS VSS sg13_lv_nmos w=1.5u l=0.5u ; the side whose DP falls first is released first, 0.75 um2 for matching
XHOLDN OUTN DN VSS VSS sg13_lv_nmos w=1.5u l=0.5u

.ends comparator
