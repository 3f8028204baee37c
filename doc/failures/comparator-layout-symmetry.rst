Comparator layout turns wiring into offset
==========================================

The first drawn comparator placed every device in three rows (input stage, NMOS latch and clock, PMOS) and joined each net that left its channel on a Metal2 spine at the left edge of the cell. It passed DRC and LVS. On the extracted netlist at typical, the comparator testbench gave 10 wrong decisions at 1 mV, no flip within the 25 mV offset ramp, 2.68 ns resolution and 63 uA of supply current. The clock nets carried 50 to 70 fF of wiring each (EVAL 70 fF, HOLD 62 fF, EB 58 fF, CLKB 53 fF), mostly on tracks that ran from the devices at the right end to the spines at the left, and adjacent clock spines coupled about 20 fF to each other.

A second layout placed each spine in the free column nearest to its net's devices and let nets share a track where their spans do not overlap. The wiring fell to 15 to 26 fF per net, and the extracted testbench gave 1.59 ns at typical and 2.17 ns at slow_cold, but an offset of -7.9 mV and 33.7 uA at typical. Giving DP and DN (and the other pairs) tracks of equal length balanced their total capacitance within 0.5 fF and made the offset worse, -20.9 mV.

Cause
-----

The totals were not the problem, the coupling to switching nets was. GP and GN float while the comparator evaluates, with about 50 fF each, so a coupling capacitance to EVAL that differs by only 0.06 fF between them moves the input by about 1.4 mV when EVAL rises. The second layout had 2.3 fF from EVAL to GP and none to GN, and 2.9 fF from DP to EVAL against 0.1 fF from DN. DP and DN integrate the input on a few tens of femtofarads, so they are nearly as sensitive. Routing that only balances lengths cannot control this.

Fix
---

The core is now drawn as two mirror images. You list the left half of each core row, and the script places its mirror on the right with the two sides of every differential net exchanged (DP with DN, GP with GN, OUTP with OUTN, INP with INN). Each net of a pair then sees exactly the wiring of its partner. Devices that serve both sides (the tail, the latch tail and the inverter that drives it) are split into two halves, one in each image. The two halves of a differential net are joined on Metal4 over a row, and the pair swaps sides at the axis (one net hops over the other on Metal5), so neither net runs nearer to the row's centre line than the other. The clock generator sits in two rows of its own below the core, centred on the axis.

The input pair reads D A B B A B A A B D across its row (A for XINP, B for XINN, D for a shorted dummy), which is common-centroid. The hold, latch NMOS and latch PMOS pairs read D A B A B D, interdigitated and symmetric. Terminals on a device's own bulk net go to its guard ring on Metal1, and the rings of a row are bridged, so only the end devices of a row take a track for VSS or VDD.

Two circuit changes came with the layout. The latch tail got its own inverter from CLK (XCKLP, XCKLN, net CLKL) placed beside the latch, so that CLKB no longer runs the height of the cell. XCKP, XCKN, XEVP, XEVN and XHLP1 were doubled to drive the drawn wiring, which had made the resolution 3.08 ns at slow_cold.

Results
-------

Extracted netlist, comparator testbench, no mismatch, with the input pair later doubled as described in Comparator offset sigma above its budget:

========== ============== ================ ========= ========
Corner     resolve_ns     wrong_decisions  offset_mv idd_ua
========== ============== ================ ========= ========
typical    1.64           0                0.13      41.7
slow_cold  2.32           0                0.41      35.3
fast_hot   1.30           0                0.13      49.3
========== ============== ================ ========= ========

Between the mirrored halves the extracted coupling capacitances agree within 0.05 fF, and the residual offset is close to the schematic's (0.01 to 0.02 mV). The resolution at slow_cold keeps only 0.18 ns of margin, and the supply current remains more than twice the schematic's, as described in Comparator supply current.
