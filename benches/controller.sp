Trim controller searches in d_cosim
* Run make logic first: the controller include loads the library that it builds.
.include sg13g2_stdcell.spice
.include benches/include/controller.sp

VDDB vdd 0 {vdd}

* clock through a kit buffer and the controller's clock gate
VCLK clksource 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
XCLKBUF clk clksource vdd 0 sg13g2_buf_4
XCLOCKGATE ctrlclk clk test vdd 0 sg13g2_lgcp_1
CWCLK clk 0 5f

* control pins through kit buffers
* TEST rises after 100 ns, and each search starts on its own reset pulse.
* SEARCHB and SEARCHC switch the stand-in comparator to the next case while
* the previous search is done.
VTEST testsource 0 PWL(0 0 100n 0 100.1n {vdd} 2500n {vdd} 2500.1n 0)
VRST rstsource 0 PWL(0 {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd}
+ 950n {vdd} 950.1n 0 1000n 0 1000.1n {vdd} 1750n {vdd} 1750.1n 0 1800n 0 1800.1n {vdd})
VSEARCHB searchbsource 0 PWL(0 0 900n 0 900.1n {vdd})
VSEARCHC searchcsource 0 PWL(0 0 1700n 0 1700.1n {vdd})
XTESTBUF test testsource vdd 0 sg13g2_buf_1
XRSTBUF rst_n rstsource vdd 0 sg13g2_buf_1
XSEARCHBBUF searchb searchbsource vdd 0 sg13g2_buf_1
XSEARCHCBUF searchc searchcsource vdd 0 sg13g2_buf_1

* fuses 0101, so SEL is 1101 outside test mode
XTRIM0 trim0 vdd 0 sg13g2_tiehi
XTRIM1 trim1 vdd 0 sg13g2_tielo
XTRIM2 trim2 vdd 0 sg13g2_tiehi
XTRIM3 trim3 vdd 0 sg13g2_tielo

* stand-in comparator
* DECIDE is high when the tap under test has its threshold above the forced
* output. The first search puts that boundary at code 11 (SEL >= 11), the
* second at code 0 (DECIDE always high) and the third above code 15 (DECIDE
* always low, so the search saturates).
XLOWBITS lowbits sel1 sel0 sel2 vdd 0 sg13g2_a21o_1
XFROM11 from11 sel3 lowbits vdd 0 sg13g2_and2_1
XHIGH high vdd 0 sg13g2_tiehi
XLOW low vdd 0 sg13g2_tielo
XPICKB from0 from11 high searchb vdd 0 sg13g2_mux2_1
XPICKC decide from0 low searchc vdd 0 sg13g2_mux2_1
CWDECIDE decide 0 5f

.csparam half={vdd/2}

.control
save v(rst_n) v(test) v(done) v(sel0) v(sel1) v(sel2) v(sel3) v(code0) v(code1) v(code2) v(code3)
* cap the step at 200 ps, so that each 1 ns level window below holds five
* samples or more
tran 50p 2592n 0 200p

* read levels and edges through vector masks
* meas would print each of its results as a figure, so levels are averaged
* over 1 ns after a time, and an edge is the first sample above half supply.
define levelat(x, t) mean(x * (time ge t) * (time lt (t + 1n))) / mean((time ge t) * (time lt (t + 1n)))
define firstrise(x, t) vecmin(time + (x le half) + (time lt t))
define codeat(t) (levelat(v(code0), t) gt half) + 2 * (levelat(v(code1), t) gt half) + 4 * (levelat(v(code2), t) gt half) + 8 * (levelat(v(code3), t) gt half)
define selat(t) (levelat(v(sel0), t) gt half) + 2 * (levelat(v(sel1), t) gt half) + 4 * (levelat(v(sel2), t) gt half) + 8 * (levelat(v(sel3), t) gt half)

* expected results and codes, and a time inside each reset pulse
compose results values 11 0 15
compose codes values 3 8 7
compose resets values 160n 960n 1760n
let errors = 0

* check the fuse mapping before test mode
let selnow = selat(90n)
echo "fuse mapping: SEL $&selnow outside test mode"
if selnow ne 13
  let errors = errors + 1
end

* check each search
let index = 0
repeat 3
  let search = index + 1
  let release = firstrise(v(rst_n), resets[index])
  let donetime = firstrise(v(done), release)
  let resetdone = levelat(v(done), release - 5n)
  let resetcode = codeat(release - 5n)
  if resetdone gt half or resetcode ne 8
    echo "search $&search: DONE or CODE not cleared by reset"
    let errors = errors + 1
  end
  let code = codeat(donetime + 20n)
  let selnow = selat(donetime + 20n)
  let expected = codes[index]
  let time_ns = 1e9 * (donetime - release)
  echo "search $&search: code $&code, SEL $&selnow, expected code $&expected"
  if donetime gt 2600n or code ne expected or selnow ne results[index]
    let errors = errors + 1
  end
  echo "code_result = $&code"
  echo "expected_code = $&expected"
  echo "done_time_ns = $&time_ns"
  let index = index + 1
end

* check that the result is held and SEL returns to the fuses after test mode
let donelevel = levelat(v(done), 2590n)
let code = codeat(2590n)
let selnow = selat(2590n)
echo "after test mode: DONE $&donelevel V, code $&code, SEL $&selnow"
if donelevel lt half or code ne 7 or selnow ne 13
  let errors = errors + 1
end

echo "errors = $&errors"
.endc
.end
