Comparator decision noise at the input, estimate from .noise

.include circuits/comparator.spice
.include benches/include/comparator_wells.sp
.include sg13g2_stdcell.spice

* KLU returns no noise vectors, so this deck runs on ngspice's Sparse solver.
* The log then reads "Using SPARSE 1.3 as Direct Linear Solver".
.option sparse

* supplies, the comparator and its clock buffer on their own source
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* clock, 100 MHz with 100 ps edges through a kit buffer
* The dc value sets the phase of each operating point below.
Vck ckin 0 dc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
XCKBUF clk ckin vdd 0 sg13g2_buf_1

* reference and tap inputs as in the comparator testbench
* Their resistors are noiseless because the reference is outside the macro and
* the divider's noise is the tap noise testbench's figure.
Vref refsrc 0 {vref}
Rref refsrc inp 10k noisy=0
XCREF inp 0 cap_cmim w=25.8u l=25.8u
Vtap tapsrc 0 {vref - 1m}
Rdiv tapsrc tapnode 120k noisy=0
XCTAP tapnode 0 cap_cmim w=31.6u l=31.6u
Rsel tapnode inn 5k noisy=0
Cjunction inn 0 230f

XDUT vdd 0 clk inp inn outp outn comparator
XWELLS inp inn 0 comparator_wells

* SR latch of kit NOR gates as the load
XSET q outp qb vload 0 sg13g2_nor2_1
XRST qb outn q vload 0 sg13g2_nor2_1
.nodeset v(q)=0

* bias of the integrating state, open in the transient
* While EVAL is high the pair's gates float and DP and DN have no dc path, so
* the .noise operating point holds the gates at the input levels and the
* drains near VDD through these resistors. They are noiseless, and the
* input-referred density does not depend on the drains' load.
Vgate inp gatedrive dc 0 ac 1
Rgatep gatedrive xdut.gp 1e12 noisy=0
Rgaten inn xdut.gn 1e12 noisy=0
Rdrainp vdd xdut.dp 1e12 noisy=0
Rdrainn vdd xdut.dn 1e12 noisy=0

.control
let vhalf = 0.5*@vdd[dc]
let vlow = 0.1*@vdd[dc]

* integration time from the transient, INN 1 mV below INP
* It runs from EVAL rising through VDD/2 to the first latch output rising
* through 10 % of VDD, where the hold devices let go of the latch.
echo "transient, integration time of the fourth cycle"
tran 10p 35n
meas tran teval when v(xdut.eval)=$&vhalf rise=1 td=30.5n > /dev/null
meas tran toutp when v(outp)=$&vlow rise=1 td=30.5n > /dev/null
meas tran toutn when v(outn)=$&vlow rise=1 td=30.5n > /dev/null
let ttrip = toutp
if toutn lt toutp
  let ttrip = toutn
end
meas tran vtripp find v(xdut.dp) at=$&ttrip > /dev/null
meas tran vtripn find v(xdut.dn) at=$&ttrip > /dev/null
let integration = ttrip - teval
if integration le 0 or integration gt 5n
  echo "error: no integration time between EVAL rising and the latch letting go"
  quit 1
end
let tripmv = 500*(vtripp + vtripn)
let integrationns = integration*1e9
let tripgain = (vtripn - vtripp)/1m
set integration = "$&integration"
set integrationns = "$&integrationns"
set tripmv = "$&tripmv"
set tripgain = "$&tripgain"
echo "integration time $integrationns ns, DP and DN at $tripmv mV at the trip, DN - DP $tripgain times the input"

* sampled noise of the gates in reset
* The held charge is the sampling switch's kT/C, which is the single pole of
* the gate spectrum: pi/2 times its low-frequency density times its corner.
* The tail above the corner is coupled through the pair's gate-drain
* capacitance and the gate resistance of the gate capacitors, which the
* floating gate does not hold.
echo "noise of GP - GN in reset, switches on"
op
noise v(xdut.gp, xdut.gn) vgate dec 20 10k 100g
echo "whole band 10 kHz to 100 GHz: $&onoise_total V"
setplot previous
wrdata sampled_spectrum.data onoise_spectrum
let density = onoise_spectrum*onoise_spectrum
let flat = density[0]
let corner = 0
let k = 1
while k lt length(frequency)
  if corner eq 0
    if density[k] lt flat/2
      let above = flat/2 - density[k]
      let below = density[k-1] - flat/2
      let corner = frequency[k-1]*(frequency[k]/frequency[k-1])^(below/(below + above))
    end
  end
  let k = k + 1
end
if corner eq 0
  echo "error: the gate spectrum has no corner below 100 GHz"
  quit 1
end
let sampled = sqrt(pi/2*flat*corner)
set sampled = "$&sampled"
let cornermhz = corner/1e6
let flatnv = sqrt(flat)*1e9
echo "gate density $&flatnv nV/rtHz, corner $&cornermhz MHz"

* integrating state, EVAL high and the pair at its starting point
echo "noise of DP - DN while EVAL is high, referred to GP - GN"
alter vck dc = $&@vdd[dc]
alter rgatep = 1
alter rgaten = 1
alter rdrainp = 100
alter rdrainn = 100
op
print v(xdut.eval) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn) v(xdut.foot)
noise v(xdut.dp, xdut.dn) vgate dec 50 1 100g
setplot previous
wrdata integrator_spectrum.data inoise_spectrum

* weight with the integrator's window over the integration time
* sinc^2 holds in the main lobe, and its mean 1/(2x^2) beyond, so the
* log-spaced points need not follow each lobe. For a flat density the
* weighted band is 1/(2T).
let window = $integration
let x = pi*frequency*window
let weight = (sin(x)/x)^2
let k = 0
while k lt length(frequency)
  if frequency[k] gt 1/window
    let weight[k] = 1/(2*x[k]^2)
  end
  let k = k + 1
end
let weighted = inoise_spectrum*inoise_spectrum*weight
let variance = 0
let k = 1
while k lt length(frequency)
  let variance = variance + (frequency[k] - frequency[k-1])*(weighted[k] + weighted[k-1])/2
  let k = k + 1
end
let integrated = sqrt(variance)
let whitenv = inoise_spectrum[400]*1e9
let whitefreq = frequency[400]/1e6
echo "input density $&whitenv nV/rtHz at $&whitefreq MHz"

let total = sqrt($sampled^2 + integrated^2)*1e6
let sampleduv = $sampled*1e6
let integrateduv = integrated*1e6
echo "noise_uv = $&total"
echo "sampled_uv = $&sampleduv"
echo "integrated_uv = $&integrateduv"
echo "integration_ns = $integrationns"
echo "trip_mv = $tripmv"
echo "trip_gain = $tripgain"
.endc
.end
