Sampled gates fell behind TAP at slow, cold devices and 1.32 V
==============================================================

In the CI run of commit 8f3825c the trim testbench's second check (each
sample trimmed at typical, then run at ss, 1.32 V and -40 C) gave -56.9 mV
for sample 10 with the right code, below the -50 mV of the row
post_trim_high_supply_cold, and the other nine lay down to -49.9 mV. From
1.08 to 1.32 V at ss and -40 C the loaded valleys of every sample fell by 12
to 21 mV, so the supply alone moved the regulated level.

Cause
-----

The comparator samples TAP and VREF onto its pair's gates through 1 um PMOS
switches (XSAP, XSAN) whose gate swings to 0 V and whose source sits at the
0.6 V input. Their body was on the comparator's supply, so at 1.32 V the
source saw 0.72 V of body bias against 0.48 V at 1.08 V. At slow, cold
devices the switch is then barely on, the sampled gate settles only part of
the way in each 5 ns sampling phase, and on a falling TAP the decision that
fires the pump comes late. The later decision lowers every loaded valley.

A scratch testbench held the extracted comparator with its inputs driven as
the comparator testbench drives them (VREF through 10 kOhm and 1 pF, TAP
through 3 kOhm and 230 fF) and ramped TAP down at 0.294 mV/ns, the fall at
the tap of 1.47 mV/ns at the output. It read GN - GP against INN - INP at each
rising clock edge, less the same difference on a still input. The sampled
difference lagged the input by:

================================ ============== ============== ==============
Comparator                       tt, 1.2 V,     ss, 1.08 V,    ss, 1.32 V,
                                 27 C           -40 C          -40 C
================================ ============== ============== ==============
Commit 8f3825c, body on VDD      1.02 mV        3.74 mV        6.12 mV
Kept, body on its own input      0.44 mV        1.66 mV        1.23 mV
================================ ============== ============== ==============

The kept comparator ran with its 14 fF well junctions on both inputs (see
below).

Fix (attempt 1)
---------------

Each switch and its half-size dummy now sit in an n-well of their own on
their own input (XSAP and XDMP on INP, XSAN and XDMN on INN), so the switch's
threshold carries no body effect and no longer rises with the supply. The
layout script gives each pair of them a well within the PMOS row, 1.85 um
clear of the VDD wells on either side (NW.b1 asks for 1.8 um), and bridges
rings only between neighbours on the same body. DRC, LVS and the layout
rules pass.

Each input well is 4.7 x 5.87 um. Magic's extraction for the kit holds no
n-well junction, so the macro's netlist and every testbench that holds the
comparator add 14 fF on each input, the kit's n-well diode of that size at
0.6 V of reverse bias and 27 C (13.1 fF at -40 C). The diode itself stopped
the comparator testbench on the schematic at typical with 'timestep too
small' in its 500 kOhm series branch, so a linear capacitor stands in; its
leakage is below 1 pA.

With the body on the input and the pair unchanged, the comparator
testbench's resolution time at slow_cold fell from 2.45 to 2.19 ns (extracted
block), its supply current at typical rose from 25.8 to 26.9 uA, mostly the
longer clock wiring to the wells, and the kick on the inputs grew at typical
from 9.1 to 10.9 mV, because the switch's gate now couples to its well.

Offset sigma after the redraw
-----------------------------

The redrawn comparator extracts its devices in another order, so the same
seeds draw other mismatch. The row comparator_offset_sigma_fast (ten
samples at fast_hot, at most 4 mV) then gave 4.53 mV, against 3.79 mV before.
Thirty samples of the same layout gave 3.26 mV, and the schematic, whose
device order did not change, gave 1.91 mV with the new body against 1.98 mV
with the old over the same ten seeds, so the change of body did not make the
comparator less matched: the ten samples drawn were a high set of a sigma
that lies near the budget.

To find where the sigma comes from, the extracted comparator at fast_hot
without mismatch was run with a 10 mV source in the gate of one side's
devices of each group. Multiplied by the kit's threshold sigma of the pair's
difference, the input pair gives 2.42 mV, the latch's series PMOS 0.82 mV,
the hold devices 0.64 mV, the cross-coupled NMOS 0.50 mV, the precharge
devices about 0.4 mV and the cross-coupled PMOS 0.20 mV; the switches and
the gate capacitors moved the offset by less than the ramp resolves. In
root sum of squares that is 2.72 mV, so the pair holds four fifths of the
variance.

Three pair sizes were run (extracted block, comparator testbench, and the
offset testbench at fast_hot with 30 samples):

================================ ========= ========= ========= ============
Pair, tail                       slow_cold typical   sigma,    sigma, first
                                 resolve   current   30        ten
================================ ========= ========= ========= ============
16 um, 1.5 um                    2.19 ns   26.9 uA   3.26 mV   4.53 mV
32 um, 3 um                      2.23 ns   32.3 uA   2.44 mV   2.50 mV
24 um, 2.25 um (kept)            2.13 ns   29.6 uA   3.29 mV   2.90 mV
================================ ========= ========= ========= ============

The current is the comparator testbench's supply current at typical.

The tail scales with the pair, so the pair keeps its current density and
its speed. The 32 um pair doubled the kick on the inputs (18.1 mV at
typical) and moved the offset of the part without mismatch between corners
by 1.3 mV at the input, and it adds 5 uA to a comparator current that
already misses its share. The 24 um pair is kept: by the kit's figures its
pair term falls to 2.06 mV, which puts the sigma near 2.4 mV by the gate
sources and near 2.9 mV scaled by the ratio of the 30-sample figure to them.
Thirty samples resolve a sigma to about 13 %, so its 3.29 mV does not tell
it from the 16 um pair's 3.26 mV; the improvement rests on the kit's
scaling, and the ten fixed samples of the kept layout gave 2.77, 3.43 and
2.90 mV at typical, slow_cold and fast_hot. The larger pair adds about 25 fF
to TAP through the closed switch, together with the well's 14 fF, and the tap
lag of the divider testbench at slow_cold grew from 0.625 to 0.808 ns
(row +-1 ns).

Result
------

Runs of single testbenches on the extracted core of the kept comparator
(``signoff sim signoff/chargepump.toml BENCH --corner CORNER``, ten samples
where the row has them; the post-trim error at typical and fast_hot from the
trim testbench's runs at those corners):

========================================== ===================== =====================
Figure                                     CI run of 8f3825c     Kept comparator
========================================== ===================== =====================
Post-trim valley error, ss, 1.32 V, -40 C  -56.9 to +16.2 mV     -28.8 to +13.5 mV
Post-trim valley error, three corners      -35.8 to +19.0 mV     -28.5 to +21.0 mV
Load step, slow_cold                       -36.4 mV              -26.0 mV
Ripple at 1.32 V, slow_cold                147.6 mV              104.9 mV
Settling time, slow_cold                   1.247 us              1.167 us
Valley change 1.08 to 1.32 V, slow_cold    -17.3 mV              -0.6 mV
Comparator strap current at 40 uA          24.67 uA              28.19 uA
========================================== ===================== =====================

The line figure comes from the CI run of commit dd98781, which gave the same
figures as the single runs for every other row of the table. With ten
fixed-seed samples and the untrimmed code at slow_cold (``--samples 10 --at
iload=4e-05``, for the ripple also ``--at vdd=1.32``), the ripple lay between
101.9 and 105.1 mV and the load step between -27.2 and -25.0 mV; CI runs both
on the nominal part only.

From 1.08 to 1.32 V at ss and -40 C each sample's worst loaded valley now
moves by -3.1 to +4.4 mV, except sample 3, which moves by -19.2 mV (+4.2 to
-15.1 mV) and by -10.3 mV at no load. That sample regulates highest of the
ten at 1.08 V (+21.0 mV at no load), and its waveform at 1.32 V shows fewer,
larger bursts whose valleys reach about 15 mV below 3.000 V. The whole CI
run's figures are in the README and the datasheet.
