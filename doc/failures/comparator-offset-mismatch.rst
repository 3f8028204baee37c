Comparator offset under mismatch
================================

The whole-macro trim bench (schematic, typical, the kit's mismatch libraries, seeds 1 and 2) found codes 3 and 11 for the two samples. At 14.7 mV per code and a divider ratio of 0.2, the two comparator offsets differ by about 24 mV at the input, against a budget of 4 mV offset sigma.

The offset was then measured at the comparator alone. The testbench's offset ramp spans only 2 mV either side of balance, so a deck with the same sources, clock and load was run with the kit's mismatch sections. It ramps INP by 40 mV either side at 1 mV per cycle to find the flip, then by 3 mV either side at 0.15 mV per cycle, down and back up, around it. The offset is INP minus INN at the source, averaged over both directions.

Cause
-----

At typical, seeds 1 to 9 gave offsets from -16.0 to +7.5 mV, a sigma of 7.7 mV. To find the source, the same seeds were run with the mismatch of every device switched off (mm_ok=0) except one group, using a single 2 mV-per-cycle ramp. The table gives the sigma of each group over seeds 1 to 8. Values near 1 mV are at the resolution of that ramp.

=================================================== ==============
Devices with mismatch                               Sigma (mV)
=================================================== ==============
Latch and hold devices                              8.6
Cross-coupled PMOS and latch tail                   5.2
Hold devices (gates on DP and DN)                   5.0
Cross-coupled NMOS                                  1.0
Input pair                                          3.3
Sampling switches, dummies and gate capacitors      0.9
Clock inverters, tail and precharge devices         0.7
=================================================== ==============

The sampling switches and the floating gates are therefore not the cause. The latch's own mismatch is. The two hold devices (0.5 um by 0.13 um) differ by about 21 mV in threshold sigma, and they gave 5.0 mV at the input, so the first stage has a gain of only about 4 ahead of the latch. The hold devices and the cross-coupled PMOS (1 um by 0.13 um) were minimum length, so their mismatch reached the input almost undivided. Note that the kit's length and width variation (2 nm and 4 nm) does not scale with area, which also penalises 0.13 um devices.

Fix
---

The latch and hold devices were made longer and larger.

=============================== ================= =================
Device                          Before            After
=============================== ================= =================
Hold devices (XHOLDP, XHOLDN)   0.5 um / 0.13 um  1.5 um / 0.5 um
Cross-coupled PMOS              1 um / 0.13 um    2 um / 0.3 um
Cross-coupled NMOS              0.5 um / 0.13 um  1 um / 0.3 um
First-stage tail (XTAIL)        0.5 um / 0.5 um   1 um / 0.5 um
=============================== ================= =================

The larger hold gates load DP and DN, so the tail was doubled to keep the resolution time. The input pair, the sampling switches and the floating-gate capacitors are unchanged. The input pair now takes most of the budget (3.3 mV of the total), so any further cut must come from a larger pair.

Results
-------

With the same deck and seeds, the offsets at typical after the change are given below, next to those before it.

==== ============== ==============
Seed Before (mV)    After (mV)
==== ============== ==============
1    -1.01          -0.38
2    -7.25          -4.08
3    -6.25          -3.47
4    -0.86          0.84
5    7.48           0.31
6    -12.25         -5.00
7    4.32           3.31
8    1.76           3.17
==== ============== ==============

The sigma over seeds 1 to 8 fell from 6.5 mV to 3.2 mV. Eight samples set the sigma only to within about 25 %, so you should run more seeds before the margin under 4 mV is relied on. Only the typical corner was run with mismatch.

The comparator testbench gave the figures below on the schematic without mismatch. The supply current rose from 10.0 uA to 15.0 uA at typical. Most of the rise comes from the larger hold gates on DP and DN, which swing fully in every cycle, and from the latch tail current that flows until the hold devices let go.

========== ============== ================ ========= ======== ===========
Corner     resolve_ns     wrong_decisions  offset_mv idd_ua   kickback_mv
========== ============== ================ ========= ======== ===========
typical    0.97           0                0.12      15.0     3.3
slow_cold  1.28           0                0.04      11.8     3.4
fast_hot   0.82           0                0.13      19.0     3.2
========== ============== ================ ========= ======== ===========

The input pair was later made 24 um wide with a 2.25 um tail, and the sampling switches moved into wells on their own inputs; see "Sampled gates fell behind TAP at slow, cold devices and 1.32 V" for the figures of that comparator.
