Selector devices took most of the macro's CPU time
==================================================

The whole-macro transient testbenches spend their CPU time in the MOS models
(PSP103 through OSDI, about 6 us per device and Newton iteration), while
resistors and capacitors cost little. The selector drawn with two-finger pass
PMOS still extracted to 232 of the macro's 443 MOS: each of its 16 leaves held a
NAND4 and an inverter to decode the code and a pass gate of a 28 um PMOS beside
a 4 um NMOS, and every finger extracts as its own device. All of these gates are
static in normal mode, yet each is evaluated at every iteration.

The code is now predecoded once. Two 2-to-4 predecoders of NOR2 gates, fed by
the code lines and their four inverters, drive eight one-hot lines (A0..A3 from
SEL1 SEL0, B0..B3 from SEL3 SEL2). Each leaf is a NAND2 of one A line and one B
line, an inverter and a transmission gate of a 28 um PMOS (two fingers of 14 um)
beside a 4 um NMOS of one finger. The extracted selector holds 184 MOS: 40 in
the inverters and predecoders and 9 in each leaf.

A PMOS alone would have served, because the NMOS hardly conducts at 0.6 V at
slow_cold (see "Pass gate NMOS does not conduct at 0.6 V when slow and cold"),
so the PMOS width is set there in any case. The transmission gate is kept
because the design in the specification (Specification, list of the five
analog blocks) names an sg13_lv transmission-gate tap selector. Its NMOS is a
single finger, because it only helps at the fast corners and every finger is
one more device in each transient. A PMOS-only leaf of 6 MOS (136 in all) was
drawn on the way and passed the selector's own configuration.

The regulation testbench at typical (1.4 us, one thread) was run from the same
deck with each extracted selector on the same machine, which other simulations
shared. It took 184 s of CPU time with the NAND4 selector (232 MOS, run folder
build/work/selector/cpu_old), 145 s with the PMOS-only selector (136 MOS,
build/work/selector/cpu_new) and 148 s with this one (184 MOS,
build/work/selector/cpu_tg). The valley was 2.9857 V with the two earlier
selectors and 2.985678 V with this one, extracted in the macro's configuration
(run folder build/work/selector/regulation_tg, from which the deck of cpu_tg was
copied).

A single 28 um finger would have saved one device per leaf, but the kit's PSP
model loses drive above about 14 um per finger. With one 28 um finger the
schematic showed 866 kOhm at code 15 at slow_cold and 15 wrong codes (run
folder build/work/selector/sch_ng1_slow_cold). The pass PMOS therefore keeps
two fingers of 14 um.

Tap lag after the redesign
--------------------------

The first compact drawing took about 100 fF off TAP (extracted wire
capacitance 77 fF against 175 fF) and halved the length of the tap lines. The
divider's bottom capacitors were trimmed against the old load, so with
PMOS-only leaves the tap led VOUT by 1.26 ns at typical and 1.22 ns at fast_hot
(code 15, divider testbench on the macro with the extracted selector, run
folders build/work/selector/v2_divider_typical and v2_divider_fast_hot).
Spreading the leaves back to the old length of the tap lines moved the lag by
only 0.07 ns. The PMOS-only selector needed a cap_cmim of about 80 fF from TAP
to VSS to bring the lag within the limit.

With the NMOS back, its junctions load TAP and the tap lines again, and the lag
is met without that capacitor, so it was removed. The table gives the final
figures from the macro's configuration with the extracted selector (run folders
build/work/selector/tg_tap_selector_CORNER and nocap_divider_CORNER). The lag
limit is +-1 ns and the resistance limit 5 kOhm. The lag is the worst of codes
0, 8 and 15.

========= ================ ============ ===========
Corner    Resistance, kOhm Wrong codes  Lag, ns
========= ================ ============ ===========
typical   0.561            0            -0.708
slow_cold 4.16             0            0.895
fast_hot  0.230            0            0.690
========= ================ ============ ===========

Note that the margin at slow_cold is 0.105 ns, set by code 8. Before the
redesign the same lag testbench gave 0.83 ns at slow_cold and 0.64 ns at
fast_hot (build/work/selector/base_divider_slow_cold and base_divider_fast_hot).

Leaves on T0
------------

With the leaves moved to T0 (see "Supply step kicked the taps through the
selector"), the pass PMOS has no body effect and one finger of 10 um gives
3.12 kOhm at slow_cold. The pass NMOS and the inverter that drove it were
removed, so each leaf holds a NAND2 and one pass PMOS, five MOS in all, and the
extracted selector holds 120 MOS against 184. Note that the selector is now a
set of PMOS pass switches and no longer the transmission gates that the
specification's list of blocks names.

A leaf of two decode devices was considered. With one-hot lines, two devices
cannot drive ENB to full levels in all four states of its A and B lines, so
one state is either left floating or pulled high through an NMOS to a level
near VDD minus its threshold, about 0.48 V at slow_cold, which follows VDD in
the line testbench. The NAND2 was kept.

Transmission gates again
------------------------

The specification's list of blocks names an sg13_lv transmission-gate tap
selector, so each leaf has its NMOS branch back, without the inverter that
drove it before. Two NMOS of 0.5 um in series lie parallel to the pass PMOS
and take their gates straight from the leaf's A and B lines, so the branch
conducts only in the selected leaf, where both lines are high. The device at
the tap is gated by the B line and the one at TAP by the A line. For every code
each of the two high lines is high in exactly three off leaves, so neither
order couples less by count. A leaf now holds seven MOS and the extracted
selector 152.

The NMOS pairs sit in a row of their own below the VSS rail, in the substrate
outside the T0 well, whose size (64 x 17.6 um) is unchanged. Their gates rise
to the A and B lines on Metal2, the tap side rises to the tap's line on the
Metal4 riser of the pass PMOS, and the TAP side joins a second TAP line under
the row, which one Metal4 riser ties to TAP. The top level now adds the n-well
as the kit's n-well diode beside its wire loads, as the divider testbench
does, so every closed-loop testbench below includes it.

The resistance and selection rows come from `signoff run
signoff/tap_selector.toml` (extracted). The NMOS conducts little at the taps'
0.6 V, so the resistance hardly moves.

========== ================= ================= ============
Corner     Before, kOhm      After, kOhm       Wrong codes
========== ================= ================= ============
typical    1.09              1.065             0
slow_cold  3.12              3.115             0
fast_hot   0.60              0.569             0
========== ================= ================= ============

The junctions of the NMOS and the second TAP line delay TAP a little more.
The divider testbench on the extracted core (`signoff sim
signoff/chargepump.toml divider --corner CORNER --samples 0 -j 1`) gives a
worst tap lag of +0.26 ns at typical, +0.43 ns at slow_cold and +0.46 ns at
fast_hot, against -0.16, +0.24 and -0.39 ns before, so the divider's
capacitors were left as they are. The code-8 threshold is unchanged (3.0002 V
at typical and slow_cold, 3.0027 V at fast_hot).

The scratch deck of "Supply step kicked the taps through the selector" (code
8, every supply stepped by 240 mV in 100 ns, extracted divider, selector and
comparator) gave a rise of TAP over the first 10 ns after the step of 1.70 mV
at typical and 1.60 mV at slow_cold, against 1.11 mV and 1.03 mV with the
extracted PMOS-only selector. All taps rose by about the same amount. The gate
capacitance of the NMOS on the two high lines reaches the string, and at about
0.6 mV of TAP the extra kick is some 3 mV at the output.

The line and regulation testbenches were run on the extracted core (`signoff
sim signoff/chargepump.toml BENCH --corner CORNER --samples 0 -j 1`), with the
PMOS-only figures of "Supply step kicked the taps through the selector" for
comparison. The limits are +-50 mV for the step dip and +-20 mV for the
change.

========== ================ ================ ================ ==============
Corner     Step dip, mV     Change, mV       High valley, V   CPU time, s
========== ================ ================ ================ ==============
typical    -10.7 (-7.8)     -7.4 (-5.3)      2.9862 (2.9865)  122 (108)
slow_cold  -18.4 (-15.3)    -15.9 (-13.2)    2.9718 (2.9724)  119 (104)
fast_hot   -11.4 (-6.5)     -6.1 (-2.7)      2.9885 (2.9903)  119 (102)
========== ================ ================ ================ ==============

The figures in parentheses are those of the PMOS-only selector. The
low-supply valley at slow_cold rose by 2.1 mV to 2.9877 V while the high one
fell by 0.6 mV, so most of the larger change comes from the low window, whose
valleys at slow_cold still settle from the start-up. The regulation valley at
typical is 2.9906 V (2.9915 V before) and took 119 s (110 s). The CPU times
are the user time of one `signoff sim` call with one ngspice thread, two at a
time on a machine that other simulations shared, so they are a guide only.
The selector adds 32 MOS to every macro transient.

Mirror switches
---------------

Each leaf now also holds a 2 um PMOS that connects the mirror tap to the dummy
load of the trim search (see "Trim search returned codes one or two steps
low"), so the extracted selector holds 168 MOS and two cap_cmim.
