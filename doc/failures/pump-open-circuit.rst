Open-circuit output short of 3.9 V at slow_cold
===============================================

After the narrow charge-transfer devices of "Open-circuit output lost to gate
charge", the pump bench gave an open-circuit output of 3.842 V at slow_cold
(schematic, run build/work/pump/base_slow_cold) against the 3.9 V row, with an
output resistance of 11.75 kOhm.

Where the charge goes
---------------------

A scratch copy of the slow_cold deck held VOUT at 3.9 V and put a sensor on the
source of every pump device and on every CTM gate (schematic, runs in
build/work/pump/probe). There the pump took 2.5 uA from VOUT. The charge of one
cycle, averaged over ten cycles, went as follows.

.. list-table::
   :header-rows: 1

   * - Path
     - Net charge per cycle
     - Backward part
   * - CTM1, from VDD into N1
     - 103 fC
     - 80 fC, as CK1 rises
   * - CTM2, from N1 into N2
     - 52 fC
     - 270 fC, in the overlap
   * - CTM3, from N2 into N3
     - 43 fC
     - 229 fC, in the gap
   * - Output CTM, from N3 into VOUT
     - -24 fC
     - 45 fC, as CK1 falls
   * - CTM1 gate inverter, N1 to VSS
     - 87 fC (79 fC of it CTM1 gate charge)
     -
   * - CTM2 gate inverter, N2 to CK2
     - 40 fC
     -
   * - CTM3 gate inverter, N3 to N1
     - 37 fC
     -
   * - Output gate inverter, VB to N2
     - 30 fC
     -

CK2 leads CK1 by 0.37 ns at both edges (50 % points, edges of 0.12 to 0.16 ns),
so both clocks are low for that time before the transfer (the gap) and both
are high at its end (the overlap). The gate charge and the shoot-through of the
inverters are smaller than the charge that flows backwards through CTM2 and
CTM3. When CK2 rises in the overlap, N2 jumps to 3.0 V while N1 still sits at
2.1 V. The pull-down of the CTM2 gate is still on, so G2 only follows CK2 up to
1 V, and the pull-up sees N2 minus N1, about 0.9 V, which hardly turns a
thick-oxide PMOS on at ss and -40 C. CTM2 then carries up to 600 uA backwards
for about 0.5 ns. CTM3 does the same in the gap, where N2 falls below N3 before
CK1 rises. With an ideal gate drive in the scratch deck, the output current at
3.9 V rose by 14 uA for the CTM2 gate alone and by 14 uA for the CTM3 gate
alone, against 3.5 uA each for CTM1 and the output CTM. With all four gates
driven ideally, the open-circuit output extrapolated to 4.3 V.

Settling of the bench
---------------------

The no-load start-up ran for 2 us and averaged VOUT over its last 0.2 us. A
3 us scratch run showed VOUT still rising there, 35 mV below its settled level.
The start-up now lasts 3.5 us and voc is averaged over 3.3 to 3.5 us, where
VOUT moves by less than 1 mV. The unchanged pump then gave 3.878 V (schematic,
pump bench, slow_cold, run build/work/pump/base_settled_slow_cold).

Attempts
--------

Both attempts were simulated with the settled bench at slow_cold (schematic).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - voc_v
     - rout_kohm
     - iout3_ua
     - Run
   * - 2
     - Pull-downs of the CTM2, CTM3 and output gates 0.6 um, their pull-ups
       10 um, CTM1 pull-up 12 um
     - 3.861
     - 11.94
     - 78.9
     - build/work/pump/attempt2_slow_cold
   * - 3
     - CTM2 and CTM3 8 um, output CTM 20 um, CTM1 pull-down 4 um, VB refresh
       device 1 um
     - 3.912
     - 11.65
     - 88.2
     - build/work/pump/attempt3_slow_cold

Attempt 2 aimed at the shoot-through, so that the pull-up would win in the gap
and the overlap. G2 still rose only to 1 V, because the pull-up has no drive to
win with at any width, and the narrow pull-downs turned the CTMs on later, so
the output fell.

Attempt 3 aimed at the backward charge itself, which scales with the width of
CTM2 and CTM3. Narrowing them alone gave about 3.92 V (extrapolated from held
levels) but 13.0 kOhm in the scratch deck. The output CTM loses little in the
overlap, because the bootstrapped rail lifts its gate first, so widening it
brought the output resistance back. The wider CTM1 pull-down brings the CTM1
gate to 0.1 V in 0.7 ns after CK1 falls, where it had taken 1.7 ns. The reverse
charge rose from 1.98 % to 3.35 % (limit 5 %). The stress at fast_hot rose from
2.71 V to 2.85 V (limit 3.3 V, schematic, no-load start-up in scratch runs
under build/work/pump/stresscheck). It sits between GO and VB at the start of
the overlap, where CK2 lifts VB while the wider output gate still lags. Attempt
3 is kept.

Results
-------

The pump bench was run once at each corner with attempt 3 (schematic). The
output resistance row applies at slow_cold only. The regulation bench at
typical gave a valley of 2.9851 V, against 2.9856 V before the change
(schematic pump, run build/work/pump/final_regulation_typical).

.. list-table::
   :header-rows: 1

   * - Corner
     - voc_v
     - rout_kohm
     - iout3_ua
     - reverse_pct
     - step_mv
     - stress_v
     - Run
   * - typical
     - 4.335
     - 12.14
     - 132.8
     - 2.16
     - 49.2
     - 2.530
     - build/work/pump/final_typical
   * - slow_cold
     - 3.912
     - 11.65
     - 88.2
     - 3.35
     - 32.7
     - 2.207
     - build/work/pump/final_slow_cold
   * - fast_hot
     - 4.715
     - 12.31
     - 168.9
     - 1.67
     - 62.6
     - 2.845
     - build/work/pump/final_fast_hot

The margin of 12 mV at slow_cold is thin. The larger cure is a gate drive that
does not rely on VDD of overdrive during the gap and the overlap, which would
take a change of the driver's phases. The output stage relies on CK2 leading
(see "Dead time at the end of the transfer phase"), so that change is not made
here.
