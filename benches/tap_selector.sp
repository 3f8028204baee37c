Tap selector testbench

.include circuits/divider.spice
.include circuits/tap_selector.spice
.include circuits/comparator.spice
.include benches/include/comparator_wells.sp
.include sg13g2_stdcell.spice

Vdd vdd 0 {vdd}

* divider from a 3.0 V output
Vout outsrc 0 3.0
Rout outsrc vout 100
XDIV vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 divider

* code from kit buffers
Vs0 s0src 0 0
Vs1 s1src 0 0
Vs2 s2src 0 0
Vs3 s3src 0 0
XB0 sel0 s0src vdd 0 sg13g2_buf_1
XB1 sel1 s1src vdd 0 sg13g2_buf_1
XB2 sel2 s2src vdd 0 sg13g2_buf_1
XB3 sel3 s3src vdd 0 sg13g2_buf_1
XSEL vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sel0 sel1 sel2 sel3 tap vrefin vout tap_selector

* comparator input as the load, held in reset
XLOW clklow vdd 0 sg13g2_tielo
Vrefsrc refsrc 0 {vref}
Rref refsrc vrefin 10k
XCMP vdd 0 clklow vrefin tap outp outn comparator
XWELLS vrefin tap 0 comparator_wells

* test current into TAP, 10 nA when the probe is raised by 100 mV
Vprobe probe 0 0.6
Rprobe probe tap 10meg

.control
let vh = 0.5*@vdd[dc]
let ronworst = 0
let errors = 0
let code = 0
let vk = 0
let vt = 0
let vp = 0
let offset = 0
let iprobe0 = 0
let vk2 = 0
let vt2 = 0
let iprobe1 = 0
let ron = 0
while code lt 16
  let b0 = vh*2*(code - 2*floor(code/2))
  let b1 = vh*2*(floor(code/2) - 2*floor(code/4))
  let b2 = vh*2*(floor(code/4) - 2*floor(code/8))
  let b3 = vh*2*floor(code/8)
  alter vs0 dc = $&b0
  alter vs1 dc = $&b1
  alter vs2 dc = $&b2
  alter vs3 dc = $&b3

* static state with the probe at the tap level
  alter vprobe dc = 0.6
  op
  let vk = v(t$&code)
  let vt = v(tap)
  let vp = v(probe)
  let offset = vt - vk
  let iprobe0 = (vp - vt)/10e6
  if abs(offset) gt 0.1m
    let errors = errors + 1
  end

* raise the probe and take the resistance from the change
  alter vprobe dc = 0.7
  op
  let vk2 = v(t$&code)
  let vt2 = v(tap)
  let iprobe1 = (0.7 - vt2)/10e6
  let ron = ((vt2 - vk2) - offset)/(iprobe1 - iprobe0)/1e3
  echo "code $&code offset $&offset V ron $&ron kOhm"
  if ron gt ronworst
    let ronworst = ron
  end
  let code = code + 1
end

echo "ron_kohm = $&ronworst"
echo "select_errors = $&errors"
.endc
.end
