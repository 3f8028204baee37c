* Charge pump regulator top level

* The pump, the driver and the comparator have supply straps of their own, which
* the macro's VDD ring joins. The efficiency testbench feeds them apart.
.subckt chargepump VDDPUMP VDDDRIVER VDDCOMPARE VDD VSS CLK VREF EN TEST CTRLCLK DECIDE
+ SEL0 SEL1 SEL2 SEL3 VOUT

* power path
XDRIVER VDDDRIVER VSS CLK EN TEST OUTP OUTN CMPCLK DECIDE CK1 CK2 skip_driver
XPUMP VDDPUMP VSS CK1 CK2 VOUT pump

* matching core
XDIVIDER VOUT VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 divider
XSELECT VDD VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 SEL0 SEL1 SEL2 SEL3 TAP VREF VOUT tap_selector
XCOMPARE VDDCOMPARE VSS CMPCLK VREF TAP OUTP OUTN comparator

* controller clock, stopped outside test mode
XCLOCKGATE CTRLCLK CLK TEST VDD VSS sg13g2_lgcp_1

* estimated wire loads between the blocks
CWVOUT VOUT VSS 60f
CWTAP TAP VSS 8f
CWVREF VREF VSS 10f
CWCK1 CK1 VSS 40f
CWCK2 CK2 VSS 40f
CWCMPCLK CMPCLK VSS 8f
CWOUTP OUTP VSS 3f
CWOUTN OUTN VSS 3f
CWDECIDE DECIDE VSS 10f

* n-well junctions to the substrate, which Magic does not extract: the
* selector's well on VREF (64 x 22.6 um as drawn) as the kit's diode, and
* the comparator's two input wells (4.7 x 5.87 um each) as the 14 fF that
* the kit's diode of that size gives at 0.6 V, as in the comparator's
* testbench
XWELL VREF VSS ddnwpsub w=22.6u l=64u
CWELLCP VREF VSS 14f
CWELLCN TAP VSS 14f

.ends chargepump
