Line regulation across the supply range at 20 uA
.include circuits/chargepump.spice
.include sg13g2_stdcell.spice
.include benches/include/harness.sp
.include benches/include/controller.sp

* supplies stepped from 1.08 V to 1.32 V in 100 ns within the run
* A second run after an ngspice reset left the d_cosim controller's outputs at
* zero, so both supply levels are measured in one transient. The selector's
* wells and off gates sit on VREF, so the step no longer kicks the taps, and
* the valleys settle into their high-supply pattern within about 0.3 us of the
* step's start (0.33 us at slow_cold). The high window starts there.
VDDA vdda 0 PWL(0 1.08 0.6u 1.08 0.7u 1.32)
VDDB vdd 0 PWL(0 1.08 0.6u 1.08 0.7u 1.32)
XDUT vdda vdda vdda vdda 0 clk vref en test ctrlclk decide sel0 sel1 sel2 sel3 vout chargepump

* pins: enabled at 20 ns, fuses all zero
VEN ensource 0 PWL(0 0 20n 0 20.1n {vdd})
VTEST testsource 0 0
VRST rstsource 0 PWL(0 0 10n 0 10.1n {vdd})
VTRIM0 trimsource0 0 0
VTRIM1 trimsource1 0 0
VTRIM2 trimsource2 0 0
VTRIM3 trimsource3 0 0

* start just below the regulated level
.param vstart=2.95

* load
ILOAD vdd loadref {iload}

.csparam loadsetting={iload}

.control
save v(vout) v(xdut.ck1) v(vdda) i(vsense)
tran 0.1n 1.4u
set wr_singlescale
set wr_vecnames
wrdata wave.data v(vout) v(xdut.ck1) v(vdda)

* measure the sink in the window
meas tran sinkmean AVG i(vsense) FROM=0.3u TO=0.6u > /dev/null
let sink_ua = 1e6 * sinkmean
let sink_error_pct = 100 * (sinkmean / loadsetting - 1)
echo "sink_ua = $&sink_ua"
echo "sink_error_pct = $&sink_error_pct"
.endc
.end
