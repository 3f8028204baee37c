Trim search in d_cosim with EN low
.include circuits/chargepump.spice
.include sg13g2_stdcell.spice
.include benches/include/harness.sp
.include benches/include/supply.sp
.include benches/include/controller.sp

* pins: test mode with EN low, reset released after the forced level settles
VEN ensource 0 0
VTEST testsource 0 {vdd}
VRST rstsource 0 PWL(0 0 300n 0 300.1n {vdd})
VTRIM0 trimsource0 0 0
VTRIM1 trimsource1 0 0
VTRIM2 trimsource2 0 0
VTRIM3 trimsource3 0 0

* start at the forced level
.param vstart={vforce}

* load idle in test mode
ILOAD vdd loadref 0

* tester: 3.000 V through 100 Ohm with 100 pF at the pin, then a slow ramp down
* through the threshold of the code found
VFORCE force 0 PWL(0 {vforce} 1.0u {vforce} 1.01u {vforce+0.03} 1.1u {vforce+0.03} 2.3u {vforce-0.03})
RFORCE force vout 100
CPIN vout 0 100p

.csparam forcelevel={vforce}

.control
save v(vout) v(decide) v(done) v(code0) v(code1) v(code2) v(code3) v(sel0) v(sel1) v(sel2) v(sel3) v(xdut.tap)
tran 0.1n 2.3u
meas tran donetime WHEN v(done)=0.6 RISE=1 > /dev/null
meas tran flip WHEN v(decide)=0.6 RISE=1 FROM=1.15u > /dev/null
meas tran vflip FIND v(vout) AT=flip > /dev/null
let code = (v(code0)[length(time)-1] gt 0.6) + 2 * (v(code1)[length(time)-1] gt 0.6) + 4 * (v(code2)[length(time)-1] gt 0.6) + 8 * (v(code3)[length(time)-1] gt 0.6)
let error = 1e3 * (vflip - forcelevel)
let done_ns = 1e9 * donetime
echo "flip_error_mv = $&error"
echo "code = $&code"
echo "done_ns = $&done_ns"

* keep the search for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wave.data v(vout) v(decide) v(done) v(sel0) v(sel1) v(sel2) v(sel3) v(xdut.tap)
.endc
.end
