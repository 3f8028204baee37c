* Trim controller in d_cosim

* The library comes from make logic. signoff replaces $ROOT with the project's
* root when it reads this file, so the path holds in any clone.
.model trim_controller_logic d_cosim simulation="$ROOT/build/logic/trim_controller_cosim.so"
+ delay=200p

* pin thresholds at half supply
.model trim_controller_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=20p fall_delay=20p
.model trim_controller_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

.subckt trim_controller CLK RST_N TEST DECIDE TRIM0 TRIM1 TRIM2 TRIM3
+ SEL0 SEL1 SEL2 SEL3 CODE0 CODE1 CODE2 CODE3 DONE VDD VSS

* inputs
AIN [CLK RST_N TEST DECIDE TRIM3 TRIM2 TRIM1 TRIM0]
+ [dclk drst_n dtest ddecide dtrim3 dtrim2 dtrim1 dtrim0] trim_controller_in

* logic, one instance per deck
* The vlnggen shim keeps its output history in static storage, so a second
* instance of the same library in one deck would corrupt the first one's outputs.
ALOGIC [dclk drst_n dtest ddecide dtrim3 dtrim2 dtrim1 dtrim0]
+ [dsel3 dsel2 dsel1 dsel0 dcode3 dcode2 dcode1 dcode0 ddone] trim_controller_logic

* outputs
* Only SEL drives the analog, through kit buffers. CODE and DONE are merely
* observed, so they come straight from the bridge, which saves 20 MOS in every
* closed-loop run.
AOUT [dsel3 dsel2 dsel1 dsel0 dcode3 dcode2 dcode1 dcode0 ddone]
+ [asel3 asel2 asel1 asel0 CODE3 CODE2 CODE1 CODE0 DONE] trim_controller_out
XSEL0 SEL0 asel0 VDD VSS sg13g2_buf_1
XSEL1 SEL1 asel1 VDD VSS sg13g2_buf_1
XSEL2 SEL2 asel2 VDD VSS sg13g2_buf_1
XSEL3 SEL3 asel3 VDD VSS sg13g2_buf_1

* estimated wire loads, pins about 3 fF of gate and short wire, outputs
* about 60 um of Metal2 to the selector or the pin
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
CWCODE0 CODE0 VSS 10f
CWCODE1 CODE1 VSS 10f
CWCODE2 CODE2 VSS 10f
CWCODE3 CODE3 VSS 10f
CWDONE DONE VSS 10f

.ends trim_controller

XCONTROLLER ctrlclk rst_n test decide trim0 trim1 trim2 trim3
+ sel0 sel1 sel2 sel3 code0 code1 code2 code3 done vdd 0 trim_controller
