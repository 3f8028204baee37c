Noise at TAP from the divider and the selector at code 8, estimate from .noise

.include circuits/divider.spice
.include circuits/tap_selector.spice
.include circuits/comparator.spice
.include benches/include/comparator_wells.sp
.include sg13g2_stdcell.spice

* KLU returns no noise vectors, so this deck runs on ngspice's Sparse solver.
* The log then reads "Using SPARSE 1.3 as Direct Linear Solver".
.option sparse

Vdd vdd 0 {vdd}

* tester's force, 3.0 V through 100 Ohm, on the output's 30 pF of cap_cmim
Vforce force 0 dc 3.0 ac 1
Rforce force vout 100
XCLOAD1 vout 0 cap_cmim w=70.7u l=70.7u
XCLOAD2 vout 0 cap_cmim w=70.7u l=70.7u
XCLOAD3 vout 0 cap_cmim w=70.7u l=70.7u
XCLOAD4 vout 0 cap_cmim w=70.7u l=70.7u

XDIV vout 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 divider

* code 8 from kit buffers
XLOW low vdd 0 sg13g2_tielo
XHIGH high vdd 0 sg13g2_tiehi
XB0 sel0 low vdd 0 sg13g2_buf_1
XB1 sel1 low vdd 0 sg13g2_buf_1
XB2 sel2 low vdd 0 sg13g2_buf_1
XB3 sel3 high vdd 0 sg13g2_buf_1
XSEL vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 sel0 sel1 sel2 sel3 tap vrefin vout tap_selector

* comparator in reset as the load, its switch on and tracking TAP
* The reference is outside the macro, so its resistor is noiseless.
Vrefsrc refsrc 0 {vref}
Rref refsrc vrefin 10k noisy=0
XCMP vdd 0 low vrefin tap outp outn comparator
XWELLS vrefin tap 0 comparator_wells

* lone rppd of one top unit for the 4kTR check, and its twin at 10 mV for R
Vlone lonesrc 0 dc 0 ac 0
XRLONE lonesrc lone 0 rppd w=1u l=50.5u
XCLONE lone 0 cap_cmim w=25.8u l=25.8u
Vtwin twinsrc 0 10m
XRTWIN twinsrc 0 0 rppd w=1u l=50.5u

.control
let kb = 1.380649e-23

* thermal noise of the lone rppd against 4kTR
* It carries no current, so its density at 1 kHz is thermal alone.
echo "lone rppd, density at 1 kHz against 4kTR"
op
let tk = @rref[temp] + 273.15
let resistance = -v(twinsrc)/i(vtwin)
let expected = 4*kb*tk*resistance
set expected = "$&expected"
let resistancek = resistance/1e3
echo "rppd w=1u l=50.5u is $&resistancek kOhm at $&tk K"
print v(vout) v(t8) v(tap) v(xcmp.gn)
noise v(lone) vforce dec 10 1k 10k
setplot previous
let ratio = onoise_spectrum[0]^2/$expected
echo "rppd_noise_ratio = $&ratio"
if abs(ratio - 1) gt 0.02
  echo "error: the lone rppd's density is not 4kTR, so the divider's figure cannot be trusted"
  quit 1
end

* transfer from TAP to the comparator's gate
* The comparator holds TAP on its gate through its own sampling switch, whose
* pole near 100 MHz ends the band that counts. The TAP spectrum is weighted
* with this transfer before it is integrated, because above the pole it holds
* the selector's noise on the local capacitance of TAP, which never reaches
* the gate. The switch's own kT/C is the comparator testbench's figure.
ac dec 20 1 10g
let held = mag(v(xcmp.gn)/v(tap))^2
set acplot = $curplot

* noise at TAP from 1 Hz to 10 GHz, held on the gate
echo "noise of TAP at code 8, VOUT forced through 100 Ohm"
noise v(tap) vforce dec 20 1 10g
let totaluv = onoise_total*1e6
set totaluv = "$&totaluv"
setplot previous
wrdata tap_spectrum.data onoise_spectrum inoise_spectrum
let weighted = onoise_spectrum^2*{$acplot}.held
let variance = 0
let k = 1
while k lt length(frequency)
  let variance = variance + (frequency[k] - frequency[k-1])*(weighted[k] + weighted[k-1])/2
  let k = k + 1
end
let helduv = sqrt(variance)*1e6
echo "whole band at TAP $totaluv uV, held on the gate $&helduv uV"
echo "tap_noise_uv = $&helduv"
.endc
.end
