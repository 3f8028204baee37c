Supply step kicked the taps through the selector
================================================

The leaves of the selector now run from T0, the highest tap. Each leaf is a
NAND2 whose pull-ups, and the n-well that holds them and the pass PMOS, sit on
T0, so the gate of an off pass PMOS rests at T0 and its well at T0 as well.
An off pass PMOS then sees a gate between 0 and 43 mV above its source, and the
selected one has its body at its own source or up to 43 mV above it.

The line testbench steps both supplies from 1.08 to 1.32 V in 100 ns. With the
leaves on VDD, the pump stopped for about 150 ns after the step at every corner
and the valley fell by 112 to 128 mV, then recovered with the tap string's time
constant of about 0.6 us.

Coupling paths
--------------

A scratch deck held VOUT at 3.0 V through 100 Ohm on the extracted divider,
selector and comparator, with code 8 selected and the comparator clocked at
100 MHz, and stepped VDD by 240 mV in 100 ns. It gave each group of VDD
connections its own source, so that each path could be stepped alone. The
table gives the rise of TAP averaged over the first 10 ns after the step, at
typical. T0, T8 and T15 rose by the same amount, and the rise decayed with a
time constant of 0.64 us. VREF and the comparator's sampled gates moved
together and by less than 3 mV, which the comparator rejects as common mode.

==================================================== ========== ========
Path stepped alone                                   TAP, mV    Share
==================================================== ========== ========
Wells of the pass PMOS (junctions of tap and TAP)    8.34       35 %
VDD wiring beside the tap lines and TAP              3.30       14 %
Decode supply, and with it the off gates             11.74      49 %
Comparator supply and clock                          0.68       3 %
All together                                         23.93
==================================================== ========== ========

A kick of 23.9 mV at the tap is 120 mV at the output, the dip that the line
testbench showed.

Moving the wells alone to a quiet node is not enough. The gate of an off pass
PMOS at VDD lies in accumulation above a well on T0, and its full oxide
capacitance would then couple VDD into the taps instead of the junctions. The
wells and the off gates must therefore sit on the same quiet node.

Fix and result
--------------

Wells, rings and the NAND2 pull-ups of the leaves moved to T0, and the
predecoders stay on VDD. Without the body effect one pass PMOS finger of 10 um
gives 3.12 kOhm at slow_cold (extracted, signoff/tap_selector.toml), so the
pass NMOS and the inverter that drove it were removed. The same scratch deck
with the new selector (schematic) showed a TAP rise of 0.95 mV at slow_cold.

The closed loop confirms it. The table gives the line testbench on the
extracted core (`signoff sim signoff/chargepump.toml line --corner CORNER`),
with the step dip taken as the lowest valley after the step minus the
low-supply valley. Most of what remains is the line regulation itself, and the
row line_step_dip holds the dip at +-50 mV.

========== ============== ============== ============== ==============
Corner     Dip before, mV Dip after, mV  Change, mV     High valley, V
========== ============== ============== ============== ==============
typical    -116.7         -7.8           -5.3           2.9865
slow_cold  -115.1         -15.3          -13.2          2.9724
fast_hot   -128.4         -6.5           -2.7           2.9903
========== ============== ============== ============== ==============

The dips before the fix come from an earlier CI run, except the one at
slow_cold, which was run again on the same testbench. Change and high valley
come from the shortened testbench, whose high window runs from 0.9 to 1.4 us.

Other closed-loop testbenches were run once on the new core (extracted, one
corner each, `signoff sim signoff/chargepump.toml BENCH --corner CORNER`). The
regulation valley at typical rose from 2.9873 V to 2.9915 V, most likely
because TAP now carries far less capacitance, so the comparator's sampling
charge moves it more. The trim cancels such a shift, and the trim check in
d_cosim found a code whose flip level lies 4.6 mV above 3.000 V.

=============== ========== =============================== ==============
Testbench       Corner     Figures                         CPU time, s
=============== ========== =============================== ==============
regulation      typical    valley 2.9915 V                 110
regulation      typical    valley 2.9873 V, before the fix 126
settle          slow_cold  1.267 us, final valley 2.9569 V 190
load_step       typical    -26.2 mV, no-load drift 0.18 mV not timed
load_step       fast_hot   -24.0 mV, no-load drift -1.1 mV not timed
cosim           typical    flip error 4.6 mV               195
=============== ========== =============================== ==============

The leakage of the off leaves, whose gates sit within 43 mV of their sources,
is drawn from the taps. At fast_hot about 5 nA more leaves T0 than returns to
the other taps, through the NAND2 stacks to VSS, and the code-8 threshold rises
by 2.5 mV (3.0027 V against 3.0002 V at typical, divider testbench on the
extracted core). At typical and slow_cold the leakage is under 0.5 nA.

The n-well of the leaves, 64 x 17.6 um on T0, is not extracted by Magic. The
divider testbench adds it as the kit's n-well diode of that size, and the top
level now does the same for the closed-loop testbenches. The NMOS branch that
makes each switch a transmission gate again raised the step dip by 3 to 5 mV
(see "Selector devices took most of the macro's CPU time").

Shorter line testbench
----------------------

The high window of the line testbench used to start 2.2 us after the step,
only because the taps recovered so slowly. The testbench now stops at 1.4 us
with its high window from 0.9 to 1.4 us, and it prints high_settle_us, the time
from the step's start after which every valley lies within 2 mV of the range of
the high window's valleys. It was 0.05 us at typical, 0.27 us at slow_cold and
0.07 us at fast_hot.

A run to 3.4 us at slow_cold on the same netlist (scratch copy of the
testbench) showed that the valleys there still climb by about 1.6 mV per us
after the step, to 2.9760 V in the old window against 2.9724 V in the new one.
TAP, sampled 20 ns before each valley, climbs by 0.5 mV over the same 2 us
while the divider's ratio moves by only 0.03 %, so most of the climb is the
comparator's decision level settling at the new supply. The shorter window
therefore reads the high-supply valley lower and the line regulation larger
(-13.2 mV against -9.7 mV), which is the conservative side for both rows.

================ ==================== ==================== ==================
Run              Simulated time, us   CPU time, s          Corner
================ ==================== ==================== ==================
Old window       3.4                  303 (before the fix) slow_cold
Old window       3.4                  254                  slow_cold
Old window       3.4                  269                  typical
New window       1.4                  104                  slow_cold
New window       1.4                  108                  typical
New window       1.4                  102                  fast_hot
================ ==================== ==================== ==================

The CPU times are the user time of one `signoff sim` call with one ngspice
thread, on a machine that other simulations shared.

Replaced
--------

The leaves, their n-well and their rings now run from VREF, because every code
change of the trim search drew the gate charge of a pass PMOS from T0 (see
"Trim search returned codes one or two steps low"). The wells and the off
gates still share one quiet node, so the supply-step path described above
stays closed.
