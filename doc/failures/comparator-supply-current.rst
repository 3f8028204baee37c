Comparator supply current
=========================

The plan gives the comparator and its clock buffering 10 uA at typical. The comparator testbench measured 15.0 uA on the schematic at typical, and the drawn layout raised it to 41.7 uA on the extracted netlist.

Schematic
---------

A copy of the testbench that fed each group of devices from its own source gave the split below (schematic, typical, no mismatch, before the layout changes).

=============================================== ============
Devices                                         Current (uA)
=============================================== ============
Latch tail (output charge and crowbar)          6.1
Precharge of DP and DN                          4.5
Clock inverters, HOLD and HOLDB                 3.1
Testbench clock buffer                          1.3
=============================================== ============

Most of it charges nodes whose devices were sized for matching, as described in Comparator offset under mismatch. The hold gates (0.75 um2 each) load DP and DN, which swing fully in every cycle, and the cross-coupled PMOS load the outputs. A latch tail of 0.3 um instead of 0.5 um saved about 1 uA (14.0 uA at typical) but raised the offset sigma from 3.94 mV to 4.11 mV over the same 10 samples, above the 4 mV budget, so it was not kept. No cut was found that leaves the offset sigma within its budget, because that budget was already used up.

Layout
------

The drawn comparator carries 10 to 30 fF of wiring on each switching net (EVAL about 30 fF, CLKL 22 fF, FOOT 19 fF, DP, DN, OUTP and OUTN about 14 fF each). The clock inverters were doubled to keep the resolution within 2.5 ns at slow_cold on that load, and the input pair was doubled for matching, which together raised the schematic to 16.8 uA at typical. The extracted netlist draws 41.7 uA at typical, 35.3 uA at slow_cold and 49.3 uA at fast_hot.

The excess over the 10 uA term is about 32 uA at typical. The plan's estimate of the macro's supply current at typical and 20 uA is about 120 uA against the specification's 300 uA, so the supply row keeps its margin. The plan's efficiency estimate at 40 uA, however, falls from about 49 % to about 42 %, below the 45 % stretch row. A smaller layout is the remedy. The core is two mirror images and the clock generator has rows of its own, so the cell is 43 um by 57 um, and most of the wiring is spent on spines that cross the core's rows.

Split of the drawn comparator
-----------------------------

A scratch copy of the comparator testbench fed each PMOS pull-up of the extracted comparator from a source of its own, named after the net that it drives (``signoff sim signoff/comparator.toml comparator --corner typical``, extracted netlist, 1 mV input, mean over cycles 5 to 10). The comparator then drew 36.7 uA and its clock buffer 4.8 uA.

=============================================== ============ ===================
Net driven                                      Current (uA) Drawn wiring (fF)
=============================================== ============ ===================
TOP (latch tail, outputs and crowbar)           9.4          9.4, outputs 13.7
EVAL                                            6.3          30.9
DP and DN                                       8.8          15.6 each
CLKL                                            3.7          22.5
CLKB                                            2.5          12.3
HOLD                                            2.5          12.2
HOLDB                                           1.9          12.9
EB                                              1.6          9.1
=============================================== ============ ===================

About half of the current charges drawn wiring. Every device sits in a guard ring of its own and every net reaches its rows over Metal3 tracks and Metal2 spines, so a net that serves two rows carries 10 to 40 fF. The latch's crowbar (the tail turns on one stage before the first stage's tail, while the hold devices still keep both outputs low) is most of the rest.

Attempt 1, latch without a clocked tail
---------------------------------------

The latch tail and its inverter (XLTAIL, XCKLP, XCKLN) were replaced by one PMOS in each output's pull-up, with its gate on the first-stage output of its own side, and the HOLDB inverter was removed, with the dummies on EB. This takes four MOS out of the clock generator and removes the crowbar. On the schematic the comparator testbench gave 14.5 uA against 16.8 uA at typical (resolution 1.06 ns against 0.92 ns).

Drawn and extracted, it missed. The comparator testbench at typical gave 36.2 uA with the clock buffer (41.7 before), 2 wrong decisions at 1 mV and a resolution of 2.24 ns, and the comparator's configuration gave 2.48 ns at slow_cold against the 2.5 ns row. DP and DN now also reached the latch's PMOS row, and EB the sampling row, so their wiring grew (DP and DN 23.5 fF, EB 24.9 fF, EVAL 39.9 fF, HOLD 20.4 fF) and took back most of what the latch had saved. The series PMOS also made the pull-up weaker. The change was withdrawn.

Attempt 2, compact rows and a four-device clock generator
---------------------------------------------------------

The rows and the clock generator of this attempt are kept in the drawn comparator, whose latch is described in Attempt 8, clocked latch tail again. The latch of attempt 1 was kept (XLSP and XLSN in series with the cross-coupled PMOS, gates on DP and DN), and the clock generator was cut to the two inverters that make CLKB and EVAL. EVAL now also drives the sampling switches, since a PMOS switch with its source near 0.6 V is off once EVAL has passed about 0.25 V, before the tail conducts. CLKB drives the dummies. The circuit has 23 MOS in place of 32, and the clock generator 4 in place of 14.

The layout keeps the mirrored halves and the track router, but places every device in one of three rows (input stage, all PMOS, latch NMOS). The clock inverters and the tail sit unmirrored on the axis of the row that they serve, and the guard rings of a row overlap by 0.2 um (an overlap of 0.5 um breaks Act.b). The input pair keeps its common-centroid order with dummies at its ends, but the hold, latch and precharge pairs are now plain mirror images without dummies. The cell is 38.8 um by 27.5 um, against 43 um by 57 um, with 31 drawn MOS against 56. Between the mirrored halves the extracted coupling capacitances agree within 0.05 fF.

The series PMOS had to be made stronger for the resolution at slow_cold. The steps below were run with ``signoff run signoff/comparator.toml`` on the extracted netlist, and the current includes the testbench's clock buffer.

================================== ============ ================ ==================
Series PMOS, tail                  typical (uA) typical (ns)     slow_cold (ns)
================================== ============ ================ ==================
1 um by 0.3 um, tail 1 um          23.2         1.95             3.21
1 um by 0.13 um, tail 1 um         22.8         1.64             2.83
2 um by 0.13 um, tail 1.5 um       23.8         1.34             2.35
================================== ============ ================ ==================

On the schematic, with the first sizes of the table, the testbench gave 12.7 uA and 1.07 ns at typical and 1.67 ns at slow_cold. The design with the last sizes was kept, because it holds every comparator row.

========================================= ============== ==============
Figure (extracted)                        Before         Attempt 2
========================================= ============== ==============
comparator_ua, efficiency at 40 uA        37.24 uA       22.98 uA
efficiency_pct                            36.31 %        38.69 %
supply idd_ua at 20 uA                    167.88 uA      150.42 uA
ripple at fast_hot                        74.53 mV       75.16 mV
settle at slow_cold                       1.277 us       1.257 us
resolve_ns at slow_cold                   2.32 ns        2.38 ns
noise_uv at typical and slow_cold         453 and 409    421 and 378
offset sigma, typical                     2.73 mV        2.53 mV
offset sigma, slow_cold                   2.81 mV        2.28 mV
offset sigma, fast_hot                    2.77 mV        2.74 mV
========================================= ============== ==============

The closed-loop figures come from ``signoff sim signoff/chargepump.toml BENCH --corner CORNER --samples 0 -j 1`` (efficiency and supply at typical, ripple at fast_hot, settle at slow_cold), the offset sigmas from the bench comparator_offset with 10 samples at each corner, and the noise from comparator_noise. The figures before are those of the earlier runs on the same benches, and the offset sigmas before are those of the CI run of commit 2f3c523. The offsets lay between -3.6 and +6.7 mV. The model bench gave a delay of 2.38 ns at slow_cold and an agreement of 1.02 mV at typical. The comparator testbench gave 0 wrong decisions and 23.9, 19.6 and 29.7 uA at typical, slow_cold and fast_hot (clock buffer included).

Two side effects should be known. The kick on INN is larger than before (9.0 mV at typical and 12.7 mV at fast_hot, against 4.5 mV), because the switches now close while DP and DN are being precharged, and the testbench's residual offset without mismatch is 0.73 mV at typical. Neither has a row, and the closed-loop ripple and settle figures hardly moved.

The comparator still draws 8 uA more than its 15 uA row, and the supply row of at most 150 uA is missed by 0.42 uA.

Attempt 3, two rows
-------------------

All NMOS were placed in one row and all PMOS in the other, so that DP, DN, CLKB and FOOT stay in the channel between the rows. DP fell to 18.5 fF and CLKB to 10.1 fF, but the latch outputs now ran from the outer channel of one row to that of the other (OUTP and OUTN 23.4 fF) and EVAL rose to 16.5 fF. A first version also coupled 5.0 fF from the unmirrored CLK spine to OUTP and 0.1 fF to OUTN, which was cured by giving every net a spine on each side of the axis. The comparator testbench gave 26.3 uA and 1.75 ns at typical (``signoff sim signoff/comparator.toml comparator --corner typical``), worse than attempt 2 on both, so it was withdrawn.

Attempt 4, searched orientation and order
-----------------------------------------

A scratch script drew and extracted variants of attempt 2, each with one device flipped, one pair of devices exchanged, one device moved to another row of its type, or a crossing moved, and kept each change that lowered the wiring weighted by swing. With the latch NMOS row between the input row and the PMOS row it reached 24 % less weighted wiring (DP 18.6 fF, CLKB 10.1 fF, EVAL 10.9 fF). The comparator testbench gave 23.2 uA at typical, only 0.7 uA less, because the device junctions and the latch's own charge are most of what is left. The resolution at slow_cold became 3.27 ns. The waveform showed that the first cycle judged after the input step resolves in 3.26 ns and later cycles in 2.1 ns, as the inputs recover from the kick. It was withdrawn.

Attempt 5, smaller hold devices
-------------------------------

The hold devices were cut from 1.5 um to 1 um by 0.5 um on attempt 2. The configuration passed (22.9 uA at typical, 2.32 ns at slow_cold), but the offset sigma at typical rose from 2.53 mV to 3.41 mV over the same 10 samples (one sample at -7.7 mV). That leaves too little margin under 4 mV at the other corners, and it was withdrawn.

Attempt 6, smaller latch NMOS and EVAL inverter
-----------------------------------------------

The cross-coupled NMOS were cut from 1 um to 0.6 um and the EVAL inverter from 0.8 and 0.4 um to 0.6 and 0.3 um on attempt 2. The testbench gave 23.5 uA at typical and 2.38 ns at slow_cold, but the offset sigma at typical rose to 3.36 mV (offsets from -4.7 to +7.7 mV), so it was withdrawn for 0.3 uA of saving.

Attempt 7, smaller clock inverters
----------------------------------

The CLKB inverter was cut from 0.5 and 0.3 um to 0.4 and 0.2 um and the EVAL inverter from 0.8 and 0.4 um to 0.6 and 0.3 um on attempt 2. The testbench gave 23.7 uA at typical, only 0.16 uA less, because the clock nets' wiring and not the inverters' own capacitance sets their charge, and the resolution at slow_cold became 2.53 ns against the 2.5 ns row. It was withdrawn.

Remaining excess
----------------

A copy of the comparator testbench that fed each PMOS pull-up of the extracted comparator of attempt 2 from its own source gave the split below (typical, 1 mV input, mean over cycles 5 to 10). The comparator drew 22.3 uA and its clock buffer 1.5 uA.

=============================================== ============ ===================
Net driven                                      Current (uA) Drawn wiring (fF)
=============================================== ============ ===================
DP and DN                                       10.6         25.6 each
TOPP and TOPN (outputs, latch and crowbar)      6.2          3.6 each, outputs 13.1
EVAL                                            3.0          11.4
CLKB                                            2.5          16.2
=============================================== ============ ===================

DP and DN now take half of the current. By estimate each carries about 17 fF of devices (the pair's drains, the hold gate, the series PMOS) besides its wiring, and the extracted netlist gives every finger of the pair its own drain. Attempt 4 showed that shorter tracks alone gain little. A further cut needs the pair drawn as multi-finger devices with shared drains and the devices of a row abutted on shared diffusion, which the track router cannot do, and smaller latch and hold devices would need the offset sigma bought back elsewhere.

Attempt 8, clocked latch tail again
-----------------------------------

The latch of attempts 1 to 7 has no clocked tail, so the block was no longer the double-tail latch comparator that the specification names. That latch was withdrawn for this reason alone. Two latches with a clocked tail were drawn in the compact rows of attempt 2 with its two-inverter clock generator, and the one with the lower supply current that holds every comparator row was kept.

The earlier latch (a 0.5 um PMOS tail gated by CLKB into the cross-coupled PMOS, no series PMOS, its crowbar current accepted) gave 26.2 uA and 1.52 ns at typical, but 3.11 ns and 4 wrong decisions at slow_cold. A wider tail would add to the crowbar current, which already made it draw more than the other latch, so it was not pursued.

The kept latch places one PMOS tail (XLTAIL, gate on CLKB) between VDD and a node TOP that feeds the sources of XLSP and XLSN. CLKB falls one stage ahead of EVAL, so TOP is at VDD before DP and DN fall, and the series PMOS still block the crowbar current while the hold devices keep the outputs low. The tail sits on the axis of the PMOS row, between the two clock inverters.

The first drawing made 10 wrong decisions at every corner, and the offset run saw no flip within 15 mV. The tail on the axis left the CLK spine no free column near the axis, so it moved to 14.2 um left of it, and the spines of GN and GP moved next to the axis devices. GP then coupled 0.55 fF more to EVAL than GN did, which at each rising edge of EVAL kicks GP about 13 mV away from GN. CLK now has a spine on each side of the axis, and the spines of the differential nets are kept clear of the axis devices. The extracted coupling capacitances between the mirrored halves then agree within 0.04 fF.

The stack of three PMOS made the latch slower at slow_cold, and the steps below restored it (``signoff run signoff/comparator.toml``, extracted netlist, current with the testbench's clock buffer).

======================================== ============ ============ ==============
Tail 3 um by 0.13 um, with               typical (uA) typical (ns) slow_cold (ns)
======================================== ============ ============ ==============
XLSP 2 um, CLKB pull-down 0.3 um         25.4         1.54         2.72
XLSP 2 um, CLKB pull-down 0.6 um         25.5         1.44         2.51
XLSP 2.5 um, CLKB pull-down 0.6 um       25.8         1.41         2.45
======================================== ============ ============ ==============

With the second sizes, the waveform at slow_cold showed the first stage as fast as in attempt 2, and the latch about 0.15 ns slower from DP crossing half the supply to the output doing so. TOP stays within about 30 mV of VDD while the latch flips. The last sizes were kept, and the block's configuration gives SIGNOFF PASS. The circuit has 24 MOS and the layout 32, in a cell of 38.8 um by 27.5 um.

========================================= ============== ==============
Figure (extracted)                        Attempt 2      Attempt 8
========================================= ============== ==============
comparator_ua, efficiency at 40 uA        22.98 uA       24.76 uA
efficiency_pct                            38.69 %        38.40 %
supply idd_ua at 20 uA                    150.42 uA      152.41 uA
ripple at fast_hot                        75.16 mV       75.16 mV
settle at slow_cold                       1.257 us       1.257 us
resolve_ns at slow_cold                   2.38 ns        2.45 ns
noise_uv at typical and slow_cold         421 and 378    423 and 380
offset sigma, typical                     2.53 mV        3.62 mV
offset sigma, slow_cold                   2.28 mV        3.31 mV
offset sigma, fast_hot                    2.74 mV        3.79 mV
model agreement at typical                1.019 mV       1.10 mV
========================================= ============== ==============

The benches and corners are those of attempt 2. The offsets lay between -8.3 and +6.0 mV. The model bench gave an offset of 0.80 mV and a delay of 1.42 ns at typical. The comparator testbench gave 0 wrong decisions and 25.8, 21.4 and 31.5 uA at typical, slow_cold and fast_hot, with a kick on INN of 9.1, 5.1 and 12.9 mV.

Note that the offset sigma rose by about 1 mV at every corner and now stays within 0.21 mV of its 4 mV row at fast_hot. The part of it that comes from the series PMOS, which now carry the tail's current through TOP, has not been split yet. The comparator draws 9.8 uA more than its 15 uA row, and the supply row of at most 150 uA is missed by 2.41 uA.

The input pair was later made 24 um wide with a 2.25 um tail, and the sampling switches moved into wells on their own inputs; see "Sampled gates fell behind TAP at slow, cold devices and 1.32 V" for the figures of that comparator.
