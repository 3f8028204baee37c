Divider tap ratios at 3.0 V

.include circuits/divider.spice
.include circuits/tap_selector.spice
.include circuits/comparator.spice
.include benches/include/comparator_wells.sp
.include sg13g2_stdcell.spice

Vdd vdd 0 {vdd}

* output held at 3.0 V through 100 Ohm
Vout outsrc 0 3.0
Rout outsrc vout 100

XDIV vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 divider

* selector at code 0 and comparator in reset as the load
XB0 sel0 low vdd 0 sg13g2_buf_1
XB1 sel1 low vdd 0 sg13g2_buf_1
XB2 sel2 low vdd 0 sg13g2_buf_1
XB3 sel3 low vdd 0 sg13g2_buf_1
XSEL vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sel0 sel1 sel2 sel3 tap vrefin vout tap_selector
XLOW low vdd 0 sg13g2_tielo
Vrefsrc refsrc 0 {vref}
Rref refsrc vrefin 10k
XCMP vdd 0 low vrefin tap outp outn comparator
XWELLS vrefin tap 0 comparator_wells

.control
* The ratios are static, so an operating point stands in for the divider
* testbench's transient, which holds the same 3.0 V from its own operating
* point until 300 ns.
op
let vref = @vrefsrc[dc]
let vo = v(vout)
let current = -i(vout)*1e6
echo "current_ua = $&current"
let k = 0
while k lt 16
  let ratio = v(t$&k)/vo
  echo "ratio$&k = $&ratio"
  let k = k + 1
end
let vth8mv = vref*vo/v(t8)*1e3
echo "vth8_mv = $&vth8mv"
let tapratio = v(tap)/vo
echo "tap_ratio = $&tapratio"
.endc
.end
