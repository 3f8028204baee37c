Trim bench deck, search and check from one template
@HEADER@
@NETLIST@
.include @STDCELL@
.include @ROOT@/circuits/chargepump.spice
.include @ROOT@/benches/include/harness.sp
.include @ROOT@/benches/include/supply.sp
@CONTROLLER@

* run settings
@PARAMS@

* pins
VEN ensource 0 {enlevel*vdd}
VTEST testsource 0 {testlevel*vdd}
VRST rstsource 0 PWL(0 0 20n 0 20.1n {vdd})
VTRIM0 trimsource0 0 {trimbit0*vdd}
VTRIM1 trimsource1 0 {trimbit1*vdd}
VTRIM2 trimsource2 0 {trimbit2*vdd}
VTRIM3 trimsource3 0 {trimbit3*vdd}

* load, off in test mode, a pulse of iload in the check
ILOAD vdd loadref PWL(0 0 {loadon} 0 {loadon+1e-8} {iloadset} {loadoff} {iloadset} {loadoff+1e-8} 0)

* tester: forced level through 100 Ohm with its pin capacitance, ramped down
* through forceknee to forceto in the flip run
VFORCE force 0 PWL(0 {vforce+forcefrom} {rampstart} {vforce+forcefrom} {rampknee} {vforce+forceknee}
+ {rampstop} {vforce+forceto})
RFORCE force vout {rforce}
CPIN vout 0 {cpin}


.control
save v(vout) v(xdut.ck1) i(vsense) v(code0) v(code1) v(code2) v(code3) v(done)@PROBES@
@BREAK@tran 0.1n @TSTOP@
@RESUME@let last = length(time) - 1
let bit0 = v(code0)[last]
let bit1 = v(code1)[last]
let bit2 = v(code2)[last]
let bit3 = v(code3)[last]
let donelevel = v(done)[last]
echo "code_bit0 = $&bit0"
echo "code_bit1 = $&bit1"
echo "code_bit2 = $&bit2"
echo "code_bit3 = $&bit3"
echo "done_level = $&donelevel"
@SINK@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(vout) v(xdut.ck1)@PROBES@
.endc
.end
