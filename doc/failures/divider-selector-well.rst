Taps ran ahead once the selector moved onto T0
===============================================

The selector's leaves now sit in an n-well on T0 (see "Supply step kicked the
taps through the selector"). Their junctions on the taps and on TAP, about a
third of a picofarad in all, used to load the string to VDD and now couple it
to T0 instead, and the n-well adds about 140 fF from T0 to the substrate. With
the old speed-up capacitors the divider testbench showed the tap 2.3 to 3.4 ns
ahead of the output ramp at typical and slow_cold (extracted core).

First retune
------------

The bottom capacitors were raised until the lag was centred (T0 pair of 23.8 um
and T15 pair of 28.64 um squares, lag -0.73 to +0.41 ns over the three
corners). A step of VOUT by 100 mV on the same netlist (scratch step testbench,
extracted core, code 8) then left the tap 6.2 % of the step low 100 ns later at
typical, relaxing over about 0.8 us. The line testbench at slow_cold on that
netlist showed the low-supply valleys still falling by 10 mV in their window,
and the same slow tail would have made the no-load valleys drift. The lag had
been bought with a ratio error, which "Divider speed-up capacitors left a slow
tail" already rules out.

Cause
-----

With the bottom capacitance balanced for the slow tail (step error under 1 %
at 100 ns), every code led by 1.3 to 2.3 ns. The step response showed why. The
top capacitors lift the taps at once by about 5 % of the step above their
resistive share, because they also make up for the body capacitance of the
45 top units, whose share arrives through 585 kOhm only some tens of ns later.
The junctions of the old selector and its 4 kOhm at slow_cold delayed TAP
enough to hide this, and the lighter selector does not.

Fix
---

Each top capacitor is now fed through an rppd of 11 um (XR0 and XR15, about
3 kOhm), which holds its charge back by about 1.5 ns. The bottom capacitors
were balanced for the slow tail, with the n-well of the selector counted, and
split for the lag. The divider testbench adds that n-well as the kit's n-well
diode, because Magic does not extract it.

The table gives the step error 100 ns after the step at code 8 (scratch step
testbench) and the worst tap lag of codes 0, 8 and 15 (divider testbench, run
by `signoff sim signoff/chargepump.toml divider --corner CORNER`), both on the
extracted core.

=========================== ========== ========== ==========
Figure                      typical    slow_cold  fast_hot
=========================== ========== ========== ==========
Step error, first retune    -6.2 %     not run    not run
Step error, final           +0.1 %     +1.4 %     -1.2 %
Tap lag, final              -0.16 ns   +0.24 ns   -0.39 ns
=========================== ========== ========== ==========

Replaced
--------

The selector's well is now on VREF, so its junctions load the taps rather than
couple them to T0, and the bottom capacitors were made smaller again (see
"Trim search returned codes one or two steps low").
