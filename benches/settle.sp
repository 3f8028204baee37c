Settling from enable at 40 uA
.include circuits/chargepump.spice
.include sg13g2_stdcell.spice
.include benches/include/harness.sp
.include benches/include/supply.sp
.include benches/include/controller.sp

* pins: enabled at 200 ns, fuses all zero
VEN ensource 0 PWL(0 0 200n 0 200.1n {vdd})
VTEST testsource 0 0
VRST rstsource 0 PWL(0 0 10n 0 10.1n {vdd})
VTRIM0 trimsource0 0 0
VTRIM1 trimsource1 0 0
VTRIM2 trimsource2 0 0
VTRIM3 trimsource3 0 0

* start discharged
.param vstart=0

* load
ILOAD vdd loadref {iload}

.csparam loadsetting={iload}

.control
save v(vout) v(xdut.ck1) i(vsense)

* The slowest corner settles about 1.3 us after enable (1.5 us), so the final
* level is taken from 1.7 us on. The band is 50 mV wide, and the last few mV of
* relaxation of the divider's speed-up capacitors do not move the settling time.
tran 0.1n 2.0u
set wr_singlescale
set wr_vecnames
wrdata wave.data v(vout) v(xdut.ck1)

* measure the sink in the window
meas tran sinkmean AVG i(vsense) FROM=1.7u TO=2.0u > /dev/null
let sink_ua = 1e6 * sinkmean
let sink_error_pct = 100 * (sinkmean / loadsetting - 1)
echo "sink_ua = $&sink_ua"
echo "sink_error_pct = $&sink_error_pct"
.endc
.end
