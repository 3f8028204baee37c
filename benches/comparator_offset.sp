Comparator offset testbench, the offset run of the comparator testbench alone

* The mismatch samples need only the flip level, so this deck leaves out the
* comparator testbench's two 1 mV decision runs (resolve time, wrong decisions,
* supply and kickback), which cost about 60 % of its CPU time. The circuit
* around the comparator is the same as in the comparator testbench.

.include circuits/comparator.spice
.include benches/include/comparator_wells.sp
.include sg13g2_stdcell.spice

* supplies, the comparator and its clock buffer on their own source
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* clock, 100 MHz with 100 ps edges through a kit buffer
Vck ckin 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
XCKBUF clk ckin vdd 0 sg13g2_buf_1

* reference input, as a bandgap buffer would drive it; 20 ns of settling at
* +15 mV, then 0.5 mV per cycle down to -15 mV and back up
Vref refsrc 0 {vref}
Vramp refbase refsrc pwl(0 15m 20n 15m 620n -15m 1220n 15m)
Rref refbase inp 10k
XCREF inp 0 cap_cmim w=25.8u l=25.8u

* tap input, divider Thevenin with its speed-up capacitance, then the selector
Vtap tapsrc 0 {vref}
Rdiv tapsrc tapnode 120k
XCTAP tapnode 0 cap_cmim w=31.6u l=31.6u
Rsel tapnode inn 5k
Cjunction inn 0 230f

XDUT vdd 0 clk inp inn outp outn comparator
XWELLS inp inn 0 comparator_wells

* SR latch of kit NOR gates as the load
XSET q outp qb vload 0 sg13g2_nor2_1
XRST qb outn q vload 0 sg13g2_nor2_1

.save v(clk) v(outp) v(outn) v(refbase) v(tapnode)

.control
* Each flip level is the mean of the INP - INN source difference at the last
* cycle before and the first cycle after the change, so a cycle that toggles
* near balance widens the bracket instead of adding a flip. A direction that
* starts on the new decision has no bracket and counts no flip. INP lags its
* source by about 0.5 mV on the ramp, and the mean of both directions cancels
* the lag. Only decisions are judged, but a 200 ps step moved the flip of two
* of ten samples by half a ramp step, so the step stays at 100 ps.
echo "offset run, INP ramped from +15 mV to -15 mV and back"
tran 100p 1186n
let lastkept = 0
let firstnew = 0
let flipsum = 0
let flips = 0
let direction = 0
* cycle n has its rising edge at 1 ns + n * 10 ns; cycles 4 to 58 fall, 64 to
* 118 rise, each after a few cycles on the ramp, and the run stops 1 ns after
* the last check at 1185 ns
while direction lt 2
  let n = 4 + direction*60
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
echo "offset_mv = $&offset"
.endc
.end
