Trim search returned codes one or two steps low
===============================================

The trim testbench's flip run holds the code that the search found, starting
from an operating point at that code, and ramps the forced output down through
its threshold (see the verification guide). On the circuits of commit ecdb057
the found codes flipped 24.3 to 12.5 mV below 3.000 V in eight of the ten
samples at typical and 1.3 and 2.3 mV above it in the other two, against the
datasheet's statement of 0 to one code step above. The post-trim valleys at
40 uA came out one or two steps lower than the right code gives, and sample 1
gave -64.4 mV at ss, 1.32 V and -40 C. Those flip runs ramped from 20 ns, and
the ss run at 1.32 V used the check's windows at 1.08 V, which held no
no-load valley in two other samples.

Tap string sag
--------------

A scratch testbench held VOUT at 3.000 V through 100 Ohm in test mode (EN low,
comparator clocked, extracted core, typical) and drove SEL from kit buffers
through codes 7, 3, 5 and 4, 160 ns each, as the search does. TAP read 1.12,
2.35 and 3.07 mV below its settled tap 150 ns after the three changes, and T0
stood 3.8 mV low 150 ns after the last one, recovering with about 0.6 us. One
code step is about 2.9 mV at the taps.

The selector's leaves ran from T0, the top of the tap string, since the change
that moved them off VDD (see "Supply step kicked the taps through the
selector"). The gate of the leaf that turns off charges from T0, and the gate
of the leaf that turns on discharges to VSS, so every code change took the
gate charge of a pass PMOS out of the string. The string's common mode
recovers with its Thevenin resistance against the speed-up capacitors, about
0.6 us, and the controller decides each bit 15 cycles after its change, so the
sags of successive changes added up, every threshold read high, and the search
stopped low.

First fix
---------

The leaves, their wells and their rings now run from VREF, which the
reference's source holds. A code change then draws its gate charge from VREF,
which recovers within some 20 ns. The same scratch testbench on the schematic
with an ideal 0.6 V source in place of VREF gave the same taps as with VREF, so
the reference's 10 kOhm costs nothing here. The off gates and the wells still
sit on one quiet node, so the supply-step path stays closed.

With this alone, the ten samples at typical flipped 3.3 to 16.2 mV above
3.000 V, two of them above 15 mV. A part of the error was still there, now of
either sign.

TAP's load
----------

Each change moves TAP from one tap to another, and the string must charge
TAP's load (the comparator's sampled gate, the selector's junctions and the
wiring) by the step. That charge also leaves the string's common mode. Two
schematic runs of the scratch testbench show it: 200 fF more on TAP raised the
residue at T0 80 ns after the change from code 7 to 3 from -0.35 to -0.79 mV,
and with the comparator's clock stopped (its sampled gate then always on TAP)
the residue was -0.57 mV. TAP's load is therefore about 0.2 pF at typical.
Removing the NMOS halves of the transmission gates changed nothing.

Second fix
----------

Each leaf now also connects the mirror tap, 15 - k, to a dummy load of the
same size (MIRROR). When TAP steps up by some millivolts the mirror tap steps
down by as much, so the string's net charge is unchanged, and only a tilt
along the string is left, which settles through the string's 11 kOhm within
some 20 ns. The mirror switches are 2 um PMOS in the leaves' well, and the
dummy load is two cap_cmim, about 173 fF to VSS and 41 fF to VOUT. The share
from VOUT is the taps' share of VOUT, so in regulation the dummy follows VOUT
by itself and draws nothing from the mirror tap. An all-to-VSS dummy had moved
the tap lag of code 8 by +0.9 ns on the schematic.

The sizes were set on the scratch testbench on the extracted core at typical.
The table gives T0, sampled at the comparator's clock edges, minus T0 of the
same circuit held at code 4 from the start, 80 and 150 ns after the change
from code 7 to 3 (a TAP step of 12 mV). Before that change, at codes 7 and 4,
the two runs differed by -0.06 mV without the dummy and -0.08 mV with it.

=============================== ============ ============
Selector                        80 ns, mV    150 ns, mV
=============================== ============ ============
Leaves on VREF, no dummy        -0.53        -0.46
Leaves on VREF, with the dummy  -0.06        -0.05
=============================== ============ ============

A first dummy of 157 and 38 fF, compared with the held run of the selector
without the dummy, left about -0.05 mV at 80 ns, and the present one of 173
and 41 fF about -0.01 mV on the same comparison, so it was kept.

Divider
-------

The selector's junctions used to couple the taps to T0 and now load them to a
fixed node, and the mirror switches add their own. The divider's bottom
capacitors were made smaller, 2 x 21.6 um squares at T0 and 2 x 25.1 um at
T15 in place of 22.2 and 27.06 um. The tap lag (divider testbench, extracted
core) lies within -0.645 and +0.625 ns at the three corners (CI run of commit
8f3825c) and within -0.638 and +0.350 ns at the three crossings
fast_low_supply, slow_mos_fast_passives and fast_mos_slow_passives
(``signoff sim sweeps/crossings.toml divider``).

Start of the comparator's clock
-------------------------------

The comparator's sampled gates take a net charge from TAP and VREF in their
first cycles, and the tap string settles from it with the same 0.6 us. Held at
one code from the operating point (scratch testbench, extracted core,
typical), the threshold read 1.8 mV above its final level 0.1 us into the run,
0.7 mV at 0.66 us and 0.07 mV at 2 us, with the old and the new selector
alike. On the tester the clock runs long before the search, so the trim
procedure now waits 3 us after TEST rises. The trim testbench cannot afford
that wait in every search, so its flip run starts its ramp at 0.4 us and finds
a threshold between 0 and 15 mV at 0.45 to 0.6 us, beside the search's last
decisions.

Result
------

The table compares the CI run of commit 60aad33 with that of commit 8f3825c,
both on the extracted core with ten fixed-seed samples. The extracted selector
now holds other devices, so the same seeds draw other mismatch, and the
samples of the two runs are not the same parts.

========================================== ===================== =====================
Figure                                     Commit 60aad33        Commit 8f3825c
========================================== ===================== =====================
Found code's flip level minus 3.000 V      not run               +3.3 to +13.3 mV
Post-trim valley error, three corners      -47.9 to +9.6 mV      -35.8 to +19.0 mV
Post-trim valley error, ss, 1.32 V, -40 C  not run               -56.9 to +16.2 mV
Pre-trim valley sigma, typical             17.6 mV               10.0 mV
No-load drift, worst                       -4.83 mV              -1.61 mV
Load step, worst                           -32.6 mV              -36.4 mV
Supply-step dip, worst                     -18.3 mV              -17.9 mV
Selector resistance, worst code            3.12 kOhm             2.94 kOhm
Untrimmed valley at 20 uA                  2.985 to 2.989 V      2.981 to 2.982 V
========================================== ===================== =====================

At ss, 1.32 V and -40 C sample 10 misses the post-trim row with the right
code, -55.1, -48.7 and -56.9 mV in its three loaded skip cycles. From 1.08 to
1.32 V at ss and -40 C every sample's loaded valleys fall by 12 to 21 mV, and
that supply dependence came from the comparator's sampling switches; see
"Sampled gates fell behind TAP at slow, cold devices and 1.32 V".

You can repeat the trim figures from the project's root::

    make logic layout
    signoff sim signoff/chargepump.toml trim --corner typical,slow_cold --samples 10 -j 8
