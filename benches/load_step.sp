Load step from 0 to 40 uA
.include circuits/chargepump.spice
.include sg13g2_stdcell.spice
.include benches/include/harness.sp
.include benches/include/supply.sp
.include benches/include/controller.sp

* pins: enabled at 20 ns, fuses all zero
VEN ensource 0 PWL(0 0 20n 0 20.1n {vdd})
VTEST testsource 0 0
VRST rstsource 0 PWL(0 0 10n 0 10.1n {vdd})
VTRIM0 trimsource0 0 0
VTRIM1 trimsource1 0 0
VTRIM2 trimsource2 0 0
VTRIM3 trimsource3 0 0

* load
* start just above the no-load valley
.param vstart=3.02

* The step stays at 1.4 us because the no-load window holds only two valleys
* at fast_hot and slow_cold, the fewest that the drift row can read.
ILOAD vdd loadref PWL(0 0 1.4u 0 1.41u {iload})

.csparam loadsetting={iload}

.control
save v(vout) v(xdut.ck1) i(vsense)
tran 0.1n 2.0u
set wr_singlescale
set wr_vecnames
wrdata wave.data v(vout) v(xdut.ck1)

* measure the sink in the window
meas tran sinkmean AVG i(vsense) FROM=1.6u TO=2.0u > /dev/null
let sink_ua = 1e6 * sinkmean
let sink_error_pct = 100 * (sinkmean / loadsetting - 1)
echo "sink_ua = $&sink_ua"
echo "sink_error_pct = $&sink_error_pct"
.endc
.end
