* Trim controller held at one code

* Stands in for the controller of controller.sp in the trim testbench's flip
* run, so the taps start settled at the code that the search found. The kit
* buffers that drive SEL come in the same order as there, so a mismatch sample
* draws the same values for every device of the macro.
.subckt trim_controller CLK RST_N TEST DECIDE TRIM0 TRIM1 TRIM2 TRIM3
+ SEL0 SEL1 SEL2 SEL3 CODE0 CODE1 CODE2 CODE3 DONE VDD VSS

* code, set by the parameters selbit0 to selbit3
VSEL0 asel0 VSS {selbit0*vdd}
VSEL1 asel1 VSS {selbit1*vdd}
VSEL2 asel2 VSS {selbit2*vdd}
VSEL3 asel3 VSS {selbit3*vdd}
XSEL0 SEL0 asel0 VDD VSS sg13g2_buf_1
XSEL1 SEL1 asel1 VDD VSS sg13g2_buf_1
XSEL2 SEL2 asel2 VDD VSS sg13g2_buf_1
XSEL3 SEL3 asel3 VDD VSS sg13g2_buf_1

* observed outputs, held low
VCODE0 CODE0 VSS 0
VCODE1 CODE1 VSS 0
VCODE2 CODE2 VSS 0
VCODE3 CODE3 VSS 0
VDONE DONE VSS 0

* estimated wire loads, as in controller.sp
CWCLK CLK VSS 3f
CWRST RST_N VSS 3f
CWTEST TEST VSS 3f
CWDECIDE DECIDE VSS 3f
CWTRIM0 TRIM0 VSS 3f
CWTRIM1 TRIM1 VSS 3f
CWTRIM2 TRIM2 VSS 3f
CWTRIM3 TRIM3 VSS 3f
CWSEL0 SEL0 VSS 10f
CWSEL1 SEL1 VSS 10f
CWSEL2 SEL2 VSS 10f
CWSEL3 SEL3 VSS 10f

.ends trim_controller

XCONTROLLER ctrlclk rst_n test decide trim0 trim1 trim2 trim3
+ sel0 sel1 sel2 sel3 code0 code1 code2 code3 done vdd 0 trim_controller
