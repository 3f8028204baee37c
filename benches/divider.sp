Divider testbench

.include circuits/divider.spice
.include circuits/tap_selector.spice
.include circuits/comparator.spice
.include benches/include/comparator_wells.sp
.include sg13g2_stdcell.spice

Vdd vdd 0 {vdd}

* output, held at 3.0 V, lifted 100 mV by a pump burst, then drooping at the
* fast_hot 40 uA rate of 1.64 mV/ns through 3.0 V again
Vout outsrc 0 pwl(0 3.0 300n 3.0 310n 3.1 450n 3.1 572n 2.9 600n 2.9)
Rout outsrc vout 100

XDIV vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 divider

* selector and comparator as the load, code from kit buffers
Vs0 s0src 0 0
Vs1 s1src 0 0
Vs2 s2src 0 0
Vs3 s3src 0 0
XB0 sel0 s0src vdd 0 sg13g2_buf_1
XB1 sel1 s1src vdd 0 sg13g2_buf_1
XB2 sel2 s2src vdd 0 sg13g2_buf_1
XB3 sel3 s3src vdd 0 sg13g2_buf_1
XSEL vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sel0 sel1 sel2 sel3 tap vrefin vout tap_selector
* The selector's leaves sit in one n-well on VREF, 64 x 22.6 um as drawn, whose
* junction to the substrate Magic does not extract. The kit's n-well diode
* of that size stands in for it.
XWELL vrefin 0 ddnwpsub w=22.6u l=64u
XLOW clklow vdd 0 sg13g2_tielo
Vrefsrc refsrc 0 {vref}
Rref refsrc vrefin 10k
XCMP vdd 0 clklow vrefin tap outp outn comparator
XWELLS vrefin tap 0 comparator_wells

.save v(vout) v(tap) i(vout) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

.control
let vref = 0.6
let vh = 0.5*@vdd[dc]
let lagworst = 0
let current = 0
let vth8 = 0
let top = 0
let middle = 0
let bottom = 0
let stepmin = 0
let stepmax = 0
let span = 0
let codes = vector(3)
let codes[1] = 8
let codes[2] = 15
let c = 0
while c lt 3
  let code = codes[c]
  let b0 = vh*2*(code - 2*floor(code/2))
  let b1 = vh*2*(floor(code/2) - 2*floor(code/4))
  let b2 = vh*2*(floor(code/4) - 2*floor(code/8))
  let b3 = vh*2*floor(code/8)
  alter vs0 dc = $&b0
  alter vs1 dc = $&b1
  alter vs2 dc = $&b2
  alter vs3 dc = $&b3

* the output crosses 3.0 V on the droop at about 511 ns, and the run stops
* once the tap has followed
  tran 0.5n 530n

* static figures from the first run, at 3.0 V after 290 ns of settling
  if c eq 0
    meas tran vo find v(vout) at=290n > /dev/null
    meas tran io find i(vout) at=290n > /dev/null
    let current = -io*1e6
    let vth = vector(16)
    let k = 0
    while k lt 16
      meas tran vk find v(t$&k) at=290n > /dev/null
      let vth[k] = vref*vo/vk
      let k = k + 1
    end
    let steps = (vth[1,15] - vth[0,14])*1e3
    let stepmin = vecmin(steps)
    let stepmax = vecmax(steps)
    let span = (vth[15] - vth[0])*1e3
    let vth8 = vth[8]
    meas tran vt0 find v(t0) at=290n > /dev/null
    meas tran vt15 find v(t15) at=290n > /dev/null
    let top = (vo - vt0)/current*1e3
    let middle = (vt0 - vt15)/current*1e3
    let bottom = vt15/current*1e3
  end

* lag, time from VOUT crossing 3.0 V to TAP crossing 3.0 V times the tap's
* static ratio on the droop, selector and comparator input included
  meas tran vtapdc find v(tap) at=290n > /dev/null
  meas tran vodc find v(vout) at=290n > /dev/null
  let level = 3.0*vtapdc/vodc
  meas tran tout when v(vout)=3.0 fall=1 > /dev/null
  meas tran ttap when v(tap)=$&level fall=1 > /dev/null
  let lag = (ttap - tout)*1e9
  echo "code $&code lag $&lag ns"
  if abs(lag) gt abs(lagworst)
    let lagworst = lag
  end
  let c = c + 1
end

echo "current_ua = $&current"
echo "vth8_v = $&vth8"
let vth8mv = vth8*1e3
echo "vth8_mv = $&vth8mv"
echo "top_kohm = $&top"
echo "string_kohm = $&middle"
echo "bottom_kohm = $&bottom"
echo "step_min_mv = $&stepmin"
echo "step_max_mv = $&stepmax"
echo "span_mv = $&span"
echo "lag_ns = $&lagworst"
.endc
.end
