Open-circuit output short of 3.9 V at slow_cold
===============================================

After the narrow charge-transfer devices of "Open-circuit output lost to gate charge", the pump testbench gave an open-circuit output of 3.842 V at slow_cold against the 3.9 V row, with an output resistance of 11.75 kOhm (schematic, run build/work/pump/base_slow_cold).

Cause
-----

A scratch copy of the slow_cold deck held VOUT at 3.9 V, where the pump took 2.5 uA from VOUT, and sensed the source of every pump device and every CTM gate (schematic, runs in build/work/pump/probe). The charge of one cycle, averaged over ten cycles, went as follows.

============================== ======================================== =====================
Path                           Net charge per cycle                     Backward part
============================== ======================================== =====================
CTM1, from VDD into N1         103 fC                                   80 fC as CK1 rises
CTM2, from N1 into N2          52 fC                                    270 fC in the overlap
CTM3, from N2 into N3          43 fC                                    229 fC in the gap
Output CTM, from N3 into VOUT  -24 fC                                   45 fC as CK1 falls
CTM1 gate inverter, N1 to VSS  87 fC (79 fC of it CTM1 gate charge)
CTM2 gate inverter, N2 to CK2  40 fC
CTM3 gate inverter, N3 to N1   37 fC
Output gate inverter, VB to N2 30 fC
============================== ======================================== =====================

CK2 leads CK1 by 0.37 ns at both edges (50 % points, edges of 0.12 to 0.16 ns), so both clocks are low for that time before the transfer (the gap) and both are high at its end (the overlap). The charge that flows backwards through CTM2 and CTM3 is larger than the gate charge and the shoot-through of the inverters. In the overlap N2 jumps to 3.0 V while N1 still sits at 2.1 V. The CTM2 gate follows CK2 only up to 1 V, because its pull-down is still on, and the pull-up sees about 0.9 V, which hardly turns a thick-oxide PMOS on at ss and -40 C. CTM2 then carries up to 600 uA backwards for about 0.5 ns, and CTM3 does the same in the gap. With an ideal gate drive in the scratch deck, the output current at 3.9 V rose by 14 uA for the CTM2 gate alone and by 14 uA for the CTM3 gate alone, against 3.5 uA each for CTM1 and the output CTM. With all four gates driven ideally, the open-circuit output extrapolated to 4.3 V.

The testbench also read the level too early. Its no-load start-up ran for 2 us and averaged VOUT over the last 0.2 us, where a 3 us scratch run showed VOUT still 35 mV below its settled level.

Attempts
--------

Unless a figure says otherwise, it comes from the pump testbench at slow_cold on the schematic, with the settled start-up.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - Attempt
     - Change
     - Figures
     - Why withdrawn or kept
   * - bench
     - start-up of 3.5 us, voc averaged over 3.3 to 3.5 us, where VOUT moves by less than 1 mV
     - 3.878 V with the unchanged pump (build/work/pump/base_settled_slow_cold)
     - kept, because the start-up had not settled
   * - 2
     - pull-downs of the CTM2, CTM3 and output gates 0.6 um, their pull-ups 10 um, CTM1 pull-up 12 um
     - voc_v 3.861, rout_kohm 11.94, iout3_ua 78.9 (build/work/pump/attempt2_slow_cold)
     - withdrawn. The pull-up has no drive to win the gap and the overlap with at any width, so the CTM2 gate still rose only to 1 V, and the narrow pull-downs turned the CTMs on later.
   * - 3
     - CTM2 and CTM3 8 um, output CTM 20 um, CTM1 pull-down 4 um, VB refresh device 1 um
     - voc_v 3.912, rout_kohm 11.65, iout3_ua 88.2 (build/work/pump/attempt3_slow_cold). CTM2 and CTM3 narrowed alone gave about 3.92 V and 13.0 kOhm (scratch deck, held levels). The reverse charge rose from 1.98 to 3.35 % (limit 5 %), and the stress at fast_hot from 2.71 to 2.85 V (limit 3.3 V, scratch start-ups in build/work/pump/stresscheck).
     - kept. Narrower CTM2 and CTM3 lose less charge backwards, and the wider output CTM, whose gate the bootstrapped rail lifts first in the overlap, restores the output resistance. The wider CTM1 pull-down brings the CTM1 gate to 0.1 V in 0.7 ns after CK1 falls, against 1.7 ns. The worst stress sits between GO and VB at the start of the overlap, where CK2 lifts VB while the wider output gate still lags.

Results
-------

The pump testbench was run once at each corner with attempt 3 (schematic). The output resistance row applies at slow_cold only. The regulation testbench at typical gave a valley of 2.9851 V, against 2.9856 V before the change (schematic pump, build/work/pump/final_regulation_typical).

========= ====== ========= ======== =========== ======= ======== ==============================
Corner    voc_v  rout_kohm iout3_ua reverse_pct step_mv stress_v Run
========= ====== ========= ======== =========== ======= ======== ==============================
typical   4.335  12.14     132.8    2.16        49.2    2.530    build/work/pump/final_typical
slow_cold 3.912  11.65     88.2     3.35        32.7    2.207    build/work/pump/final_slow_cold
fast_hot  4.715  12.31     168.9    1.67        62.6    2.845    build/work/pump/final_fast_hot
========= ====== ========= ======== =========== ======= ======== ==============================

The margin of 12 mV at slow_cold is thin. The larger cure is a gate drive that does not rely on VDD of overdrive in the gap and the overlap, which would change the driver's phases. The output stage relies on CK2 leading (see "Dead time at the end of the transfer phase"), so that change is not made.
