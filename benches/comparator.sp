Comparator testbench

.include circuits/comparator.spice
.include benches/include/comparator_wells.sp
.include sg13g2_stdcell.spice

* supplies, the comparator and its clock buffer on their own source
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* clock, 100 MHz with 100 ps edges through a kit buffer
Vck ckin 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
XCKBUF clk ckin vdd 0 sg13g2_buf_1

* reference input, as a bandgap buffer would drive it
* The ramp source is zero for the first 200 ns, so only the offset run sees it.
Vref refsrc 0 {vref}
Vramp refbase refsrc pwl(0 0 200n 0 210n 15m 810n -15m 1410n 15m)
Rref refbase inp 10k
XCREF inp 0 cap_cmim w=25.8u l=25.8u

* tap input, divider Thevenin with its speed-up capacitance, then the selector
Vtap tapsrc 0 {vref - 1m}
Rdiv tapsrc tapnode 120k
XCTAP tapnode 0 cap_cmim w=31.6u l=31.6u
Rsel tapnode inn 5k
Cjunction inn 0 230f

XDUT vdd 0 clk inp inn outp outn comparator
XWELLS inp inn 0 comparator_wells

* SR latch of kit NOR gates as the load
XSET q outp qb vload 0 sg13g2_nor2_1
XRST qb outn q vload 0 sg13g2_nor2_1

.save v(clk) v(outp) v(outn) v(inn) v(refbase) v(tapnode) i(vdd)

.control
let vhalf = 0.5*@vdd[dc]
let vr = @vref[dc]
let worst = 0
let wrong = 0
let kick = 0
let idd = 0
let sign = 1

* run INN 1 mV below and then 1 mV above INP, 10 settle cycles and 10 measured cycles each
while sign gt -2
  let vt = vr - sign*1m
  alter vtap dc = $&vt
  echo "INN - INP = $&sign mV with the sign flipped, 20 cycles"
  tran 20p 201n
  meas tran vmax max v(inn) from=101n to=201n > /dev/null
  meas tran vmin min v(inn) from=101n to=201n > /dev/null
  let pp = (vmax - vmin)*1e3
  if pp gt kick
    let kick = pp
  end
  meas tran iavg avg i(vdd) from=101n to=201n > /dev/null
  let idd = idd - iavg*1e6/2

* judge each cycle in its own window, from its rising edge to 4 ns later
  let n = 10
  while n lt 20
    let tedge = 1n + n*10n
    let tcheck = tedge + 4n
    let tstart = tedge - 0.5n
    meas tran vp find v(outp) at=$&tcheck > /dev/null
    meas tran vn find v(outn) at=$&tcheck > /dev/null
    if sign gt 0
      let good = (vp gt vhalf) & (vn lt vhalf)
    else
      let good = (vn gt vhalf) & (vp lt vhalf)
    end
    if good
      let tres = 1
      if sign gt 0
        meas tran tres trig v(clk) val=$&vhalf td=$&tstart rise=1 targ v(outp) val=$&vhalf td=$&tstart rise=1 > /dev/null
      else
        meas tran tres trig v(clk) val=$&vhalf td=$&tstart rise=1 targ v(outn) val=$&vhalf td=$&tstart rise=1 > /dev/null
      end
      if tres*1e9 gt worst
        let worst = tres*1e9
      end
    else
      let wrong = wrong + 1
    end
    let n = n + 1
  end
  let sign = sign - 2
end

* offset run, INP ramped 0.5 mV per cycle from +15 mV down through INN and back up
* Each flip level is the mean of the INP - INN source difference at the last
* cycle before and the first cycle after the change, so a cycle that toggles
* near balance widens the bracket instead of adding a flip. A direction that
* starts on the new decision has no bracket and counts no flip. INP lags its source
* by about 0.5 mV on the ramp, and the mean of both directions cancels the lag.
* Only decisions are judged here, so a 100 ps step is enough.
alter vtap dc = $&vr
echo "offset run, INP ramped from +15 mV to -15 mV and back"
tran 100p 1411n
let lastkept = 0
let firstnew = 0
let flipsum = 0
let flips = 0
let direction = 0
while direction lt 2
  let n = 26 + direction*60
  let nend = n + 55
  let seen = 0
  let kept = 0
  let valid = 0
  let lastkept = 0
  while n lt nend
    let tedge = 1n + n*10n
    let tcheck = tedge + 4n
    let tsample = tedge - 0.1n
    meas tran vp find v(outp) at=$&tcheck > /dev/null
    meas tran vn find v(outn) at=$&tcheck > /dev/null
    meas tran vin find v(refbase) at=$&tsample > /dev/null
    meas tran vtn find v(tapnode) at=$&tsample > /dev/null
    let level = (vin - vtn)*1e3
    let outp_won = vp gt vn
    let start = 1 - direction
    if outp_won eq start
      let lastkept = level
      let kept = 1
    else
      if seen eq 0
        let firstnew = level
        let seen = 1
        let valid = kept
      end
    end
    let n = n + 1
  end
  if valid
    echo "direction $&direction flips between $&lastkept and $&firstnew mV"
    let flipsum = flipsum + (lastkept + firstnew)/2
    let flips = flips + 1
  end
  let direction = direction + 1
end
let offset = 99
if flips eq 2
  let offset = flipsum/2
end
echo "$&flips flips in the offset run"

echo "resolve_ns = $&worst"
echo "wrong_decisions = $&wrong"
echo "offset_mv = $&offset"
echo "idd_ua = $&idd"
echo "kickback_mv = $&kick"
.endc
.end
