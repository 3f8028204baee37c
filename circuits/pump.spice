* Three-stage PGI charge pump

.subckt pump VDD VSS CK1 CK2 VOUT

* IHP's MOS subcircuits compute as, ad, ps and pd themselves when they are
* left at zero, and every device here relies on that.

* flying capacitors, top plate (PLUS) on the pump node
* The kit leaves the bottom-plate parasitic to extraction, so about 2 % of
* each plate (Metal5 over field plus the feed) is added on its bottom plate,
* with 20 fF of wiring on each top plate. The plates are unequal because CK1
* drives two of them and its rise is the slow driver edge, while CK2 has
* edges to spare.
XC1 N1 CK1 cap_cmim w=48u l=48u
XC2 N2 CK2 cap_cmim w=58u l=58u ; 5.0 pF, most open-circuit level per uA added at fast_hot
XC3 N3 CK1 cap_cmim w=52u l=52u ; 4.1 pF, open-circuit level at fast_low_supply
CB1 CK1 VSS 60f
CB2 CK2 VSS 88f ; scaled with XC2
CB3 CK1 VSS 70f ; scaled with XC3
CT1 N1 VSS 20f
CT2 N2 VSS 20f
CT3 N3 VSS 20f

* charge-transfer devices, bulk on the downstream node
* The devices are at the kit's shortest 0.4 um, which gives the conductance
* of 0.45 um for about a fifth less gate charge. CTM2 and CTM3 stay on
* backwards through the phase overlap and gap while their gate inverters
* have only VDD to turn them off, and that charge grows with their width.
* CTM1 has only VDD of gate drive, so it is the wide one.
XM1 N1 G1 VDD N1 sg13_hv_pmos w=28u l=0.4u ng=8 ; less gate charge and less backflow as CK1 rises
XM2 N2 G2 N1 N2 sg13_hv_pmos w=7u l=0.4u ng=2 ; conductance of the former 8 um
XM3 N3 G3 N2 N3 sg13_hv_pmos w=11.6u l=0.4u ng=2 ; N2 to N3 transfer settles at slow_mos_fast_passives
XMO VOUT GO N3 VOUT sg13_hv_pmos w=14u l=0.4u ng=4 ; its gate charge goes from N3 to N2

* gate inverters, powered from the neighbouring pump nodes
* The pull-up turns a CTM off and is three to four times wider than the
* pull-down. A wider pull-up does not help, because in the phase gap and
* overlap it has only VDD of drive. At 0.4 um instead of 0.45 um the
* pull-ups gained 2 uA at 3.9 V at fast_low_supply. XN1 is wider because it
* turns CTM1 on, and its delay left N1 short of VDD.
XP1 G1 CK2 N1 N1 sg13_hv_pmos w=12u l=0.4u ; G1 keeps up with N1 as CK1 rises
XN1 G1 CK2 VSS VSS sg13_hv_nmos w=4u l=0.45u
XP2 G2 N1 N2 N2 sg13_hv_pmos w=6u l=0.4u ; shorter, CTM2 off sooner in the overlap
XP3 G3 N2 N3 N3 sg13_hv_pmos w=6u l=0.4u ; shorter, CTM3 off sooner in the gap
XN3 G3 N2 N1 N1 sg13_hv_nmos w=1.5u l=0.45u
XPO GO N3 VB VB sg13_hv_pmos w=6u l=0.4u ; shorter, output CTM off sooner
XNO GO N3 N2 N2 sg13_hv_nmos w=1.5u l=0.45u

* CTM2 pull-down returns to CK2
* With its source on VDD, CTM2 got only VDD of gate drive and starved the
* second stage at slow_cold. CK2 is low exactly while CTM2 conducts and
* high while the gate sits at N2, so the swing stays within 2 x VDD.
XN2 G2 N1 CK2 CK2 sg13_hv_nmos w=1.5u l=0.45u

* bootstrapped rail of the output inverter
* Held at VOUT, the pull-up saw only VOUT - N3 (about 0.5 V at slow_cold)
* and left the output CTM conducting backwards through the refill. VB is
* refreshed from N3 while CK1 is high and lifted by CK2, so it sits about
* VDD above VOUT when the output CTM must be off (measured at slow_cold). The refresh device is
* 1 um because VB needs only the charge of the output inverter.
XCB VB CK2 cap_cmim w=26u l=26u
CBB CK2 VSS 20f
XPB VB GO N3 VB sg13_hv_pmos w=1u l=0.4u ; shortest length, as for every PMOS here

* isolated p-wells for the lifted pull-downs
* On the grounded substrate these would see up to 4 x VDD from drain to
* bulk at open circuit, so each sits in an isolation box with its p-well on
* its own source and the n-well on a node above it. The output pull-down's
* box has its n-well on VB rather than VOUT, which keeps the well junction's
* displacement current off the output. The kit's isolbox model
* stopped the start-up transients at slow_cold and fast_hot with "timestep
* too small" where its junction went forward, so the box is stood in for by
* its junction capacitance (25 fF p-well to n-well, 30 fF n-well to
* substrate for a 6 um square box). Its forward conduction during start-up
* is not simulated.
CI2 CK2 N2 25f
CI3 N1 N3 25f
CIO N2 VB 25f
CS2 N2 VSS 30f
CS3 N3 VSS 30f
CSO VB VSS 30f

.ends pump
