Design review
=============

The plan of the macro was reviewed before design work by reading and arithmetic, with no simulation. Each finding below is a failing case that the plan had, the fix that the design carries, and the row, bench or run that now covers it. Cases 1 to 12 come from the first review of the plan, cases A1 to A3 from a reading of the first schematic, and cases 13 to 18 from the second review, which covered the drawn core, the model, the logic, the planted faults and the CI time. Cases 19 to 23 come from the third review, which covered the margins and power, the CI budget, the drawn power path, the macro cell and the erase variant, cases 24 and 25 are faults of the testbenches themselves, and cases 26 to 29 are faults of the circuits that the closed-loop and trim testbenches showed. Where a fix belongs to work that is not built yet, the last column names the run that will cover it. Cases whose cover is still missed stand on the pending list in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At fast_hot with 40 uA on 27 pF the output falls 1.64 mV/ns. A pump cycle that started a whole clock period after the decision gave 24 to 29 ns of latency, a post-trim worst case near -58 mV and a load step of up to 43 mV.
     - blocker
     - The skip_driver starts the pump cycle at the CLK falling edge after the decision, with the output transfer (CK1) first, and the tap path stays under 1 ns.
     - row driver_delay (skip_driver bench, CLK falling to CK1), rows load_step and post_trim_valley_error at every corner
   * - 2
     - In a three-stage PGI pump two charge-transfer devices conduct in each phase, so an idle state with every device off does not exist, and idling in the wrong phase delays the output transfer by half a period.
     - major
     - The idle state is CK1 low and CK2 high, where the output device is off and the conducting devices only finish the refill.
     - pump bench (idle_charge_pc), rows ripple and load_step
   * - 3
     - At slow_cold the output device's gate driver sees only 0.64 to 0.94 V of drive when CK1 falls, so the output device conducts backwards while it turns off.
     - major
     - A dead time between the phases turns the output device off before the top node falls.
     - row pump_reverse_charge (pump bench at slow_cold), rows settle and regulation
   * - 4
     - With the comparator clock tied to EN, a trim with EN low saw a frozen decision and returned 0000 or 1111.
     - major
     - CMPCLK runs when EN or TEST is high, and the pump is idle whenever TEST is high.
     - cosim bench with EN low (row trim_cosim)
   * - 5
     - With SEL equal to TRIM, all-zero fuses selected code 0, whose valley lies near 2.88 V, below the regulation limit.
     - major
     - SEL is TRIM XOR 1000 and CODE is the result XOR 1000, so blank fuses select the centre tap 8.
     - rows regulation_typical and regulation with TRIM 0000
   * - 6
     - A plain successive approximation returns the largest code below 3.000 V, so the threshold lies up to 15 mV low and the post-trim error reaches -62 mV.
     - major
     - The controller tests the trial code minus one and returns the smallest code whose threshold is at or above 3.000 V, saturating at 15.
     - row trim_cosim, controller smoke bench
   * - 7
     - Code rounding, driver delay and the speed-up capacitor ratio together used up the post-trim margin (about -51 mV).
     - major
     - The lower latency of case 1 and the rounding of case 6 restore the budget. A half-step test tap was not taken because the divider has 16 taps.
     - row post_trim_valley_error at both loads and every corner
   * - 8
     - The trim bench kept the 40 uA sink on in test mode, so the tester's source impedance moved the forced level by 44 mV at 1 kOhm.
     - major
     - The load is off in test mode, and the tester forces 3.000 V through 100 Ohm with 100 pF at the pin.
     - trim and cosim benches
   * - 9
     - A no-load skip cycle at fast_hot lasts up to 2 us, so a no-load window did not fit in the run, and the CI time was under-counted.
     - major
     - The closed-loop check starts just above the no-load valley, the divider runs at 4 uA, and the CPU time of the whole macro is measured.
     - trim bench windows, CPU time and CI wall time in the README and in the verification guide (section Simulation cost)
   * - 10
     - An ideal load current source pulled the output below ground before enable.
     - minor
     - The load is a kit sg13_hv NMOS mirror, which collapses near 0 V.
     - settle bench
   * - 11
     - The pump current bound at fast_hot (240 uA) gave an 89 mV step on 27 pF, against 80 mV.
     - minor
     - The bound is 216 uA.
     - rows pump_current_fast and pump_step (pump bench at fast_hot), row ripple
   * - 12
     - The efficiency sum was wrong (43%, not 46%), and the driver term grows with pump activity.
     - minor
     - The controller clock stops outside test mode, and the driver and comparator currents are held to their terms.
     - stretch row efficiency, printed as measured
   * - A1
     - Nothing defined when a search starts. A search started by TEST ends in 640 ns, before a tester supply settles, and a second TEST pulse is never seen by the stopped clock, so DONE stays high with a stale code.
     - major
     - RST_N low clears DONE and the search state, and a search starts on the first controller clock after RST_N rises with TEST high. The tester pulses RST_N after the forced level settles, before every search.
     - cosim and trim benches (reset released after settling), controller smoke bench with a second search, and rows logic_bench and logic_bench_cases (the self-checking testbench around the model, with a second and a third search after new RST_N pulses and TEST falling mid-search; 25 cases and 0 failed checks in the CI run of commit c14ef5b)
   * - A2
     - No bench reported device stress. At fast_hot the top pump node can overshoot to about 3.9 V at the next CK1 rise, above the 3.3 V limit of sg13_hv, across gate-driver devices whose bulk is the substrate.
     - major
     - The pump bench prints the largest voltage between any two terminals of every pump device, bulk included, over a start-up from 0 V with no load and a run at 40 uA. The pull-downs of the lifted gate inverters are isolated NMOS with each p-well on its own source. The first cut measured 2.71 V at fast_hot (schematic, pump bench).
     - row pump_stress (pump bench at fast_hot)
   * - A3
     - The post-trim row judged the mean of the valleys of a window, so a mean error of -45 mV passed while single valleys lay 54 mV low.
     - major
     - The trim bench prints, for each window, the error of the single valley furthest from 3.000 V. The load term of the post-trim budget is 29 mV (the lowest single minimum at fast_hot and 40 uA) in place of the 20 mV of the window mean, which gives a worst total of -48 mV.
     - row post_trim_valley_error, valley finder tests
   * - 13
     - The CI budget could not close as planned. The first whole run used 347 CPU minutes (44 minutes on 8 cores), 223 of them in the trim testbench, which simulates 100 us at about 2.2 CPU minutes per us, and the model bench, the drawn-block configurations, the comparator samples, the flow and four faults add 60 to 80 more.
     - major
     - A whole-run budget of 200 CPU minutes. KLU in every simulation, a divider of 71 rppd in place of 305, a predecoded selector with one NAND2 and inverter a leaf (184 extracted MOS in place of 232, and 424 before its pass PMOS was drawn in two fingers), no kit buffers on the bench pins that reach only the controller, a trim search simulated once for each sample and shared by the three corners (since removed, see case 24), a check that runs loaded first (1.6 us in place of 2.2 us), shorter settle and untrimmed runs, and faults aimed at block testbenches. One extracted deck was timed before the trim bench moved to the extracted core.
     - CI wall time in the README, and CPU minutes per testbench in the verification guide (section Simulation cost)
   * - 14
     - Planted faults that no check can catch. A comparator input pair with one finger less shifts the offset that the model bench extracts from the same faulty comparator, so model_agreement holds, and a swapped input-pair finger in the layout is invisible to LVS, to capacitance-only extraction and to per-device mismatch.
     - major
     - No fault is aimed at model_agreement. The layout fault swaps two tap lines of the selector, which LVS sees.
     - fault tap_lines_swapped in the selector's configuration (LVS), and in the macro's configuration the faults pump_flying_capacitor_small (row pump_open_circuit at slow_cold, 3.835 V against 3.9 V when the patch was applied by hand to a copy), driver_output_stage_small (row driver_edges, 2.84 ns against 1.5 ns at typical) and keep_bit_on_high_decide (row logic_bench, 900 failed checks). The figures come from runs by hand on patched copies, and signoff's faults check caught all four in the CI run of commit c14ef5b (three in the macro's configuration and tap_lines_swapped in the selector's).
   * - 15
     - Pre-trim sigma had little margin, and extraction redraws the samples. A ten-sample sigma of 28.0 mV is uncertain by about 23 %, and at a true 28 mV it passes 35 mV with a probability near 12 %.
     - major
     - The contributors are measured one by one with fixed-seed samples. The divider's share fell from 4.1 to 1.7 mV at the output with 1 um units. The comparator's share is set by its offset sigma.
     - rows divider_ratio_sigma and comparator_offset_sigma, row pre_trim_valley_sigma on the extracted core, and the table Pre-trim valley sigma by device family of `make sigma-study` (lv MOS 22.6 mV, resistors 2.7 mV, hv MOS 1.2 mV, capacitors 0.04 mV, 22.8 mV in all)
   * - 16
     - The divider's layout instruction contradicted its schematic. Identical units would fail LVS on 13 of 15 graded segments, and the speed-up capacitors listed VOUT first, which makes VOUT their top plate in extraction, while the comment put the bottom plate there.
     - minor
     - The layout script reads every resistor and capacitor from the netlist, so the graded segment lengths come from one table. The capacitors' top plates (first pin, TopMetal1) sit on the taps and their bottom plates on VOUT and VSS, as the layout draws them.
     - divider configuration (DRC, LVS, extracted lag row)
   * - 17
     - The 500-instance model trim had no corner parameters from CI, so the make target would have had to simulate outside CI or type in numbers.
     - minor
     - The model bench prints its parameters at every corner, and the comparator and divider benches run fixed-seed samples.
     - model bench rows model_v_oc to model_vth_15 at every corner, rows comparator_offset_sigma and divider_ratio_sigma with their slow_cold and fast_hot companions, rows comparator_offset_each and divider_vth8_each, which list every sample at every corner in the run's values, and `make model-trim` (sweeps/model_trim.rst), which reads them from a CI run (on the values of the CI run of commit c14ef5b, 0 of 3000 checks of 500 instances outside +-50 mV)
   * - 18
     - The line testbench ran both supplies in one deck with alterparam and reset. In the second run the d_cosim controller's outputs stayed at zero, SEL was 0000, and the valley fell by about 115 mV, a false line figure.
     - major
     - The supply steps from 1.08 V to 1.32 V within one transient, with a window on each side. No deck runs d_cosim twice.
     - row line_high_supply (2.95 to 3.05 V after the step, every corner), stretch row line_regulation
   * - 19
     - The macro cell's own configuration could not pass. Its schematic included none of the block files, so extraction and LVS stop on a missing subcircuit. LVS refuses ideal elements, while nine estimated wire capacitors stood in circuits/chargepump.spice, three in skip_driver.spice and thirteen in pump.spice. A ring joining the four supply straps shorts four schematic ports.
     - blocker
     - The macro's schematic holds no ideal element and takes the five block files with it. The wire estimates leave the circuits, and the benches of the macro's configuration get the inter-block capacitances of the macro extraction from a generated include. VSS is a ring, and the four straps stay four labelled pins.
     - not built yet. The macro cell's configuration of kind analog (DRC, LVS, and one row at typical, the regulation valley at 20 uA) will cover it.
   * - 20
     - The CI budget could not close. Priced from the per-deck costs of the CI run of commit c14ef5b, the erase rows as first planned add about 134 CPU minutes and the drawn power path 10 to 20, about 300 in all, or 150 minutes on a 2-core machine. A two-level selector tree needs four fingers a switch to stay within 5 kOhm, so it saves about 28 of 184 MOS, not half. One deck for each corner covering regulation, supply and efficiency cannot be used, because the locked rows name the three testbenches.
     - major
     - A total of 200 CPU minutes, split into 150 for the present content, 15 for the drawn power path and 35 for the erase variant. The erase variant's closed-loop rows at the outer corners and over mismatch samples run as a make target with committed results, and CI keeps its block rows, its regulation at three corners and its closed-loop rows at typical. The levers are restated from measured costs.
     - the CI budget: the CPU minutes of every CI run, recorded in the README and in the verification guide (section Simulation cost), and the ci_time row of signoff/pending while a run takes over 150
   * - 21
     - The erase pump on the same skip_driver overloads CK2. With the top capacitor on CK1, CK2 drives two flying capacitors and the 1 pF bootstrap capacitor (about 8.1 pF against 4.6 pF) through a final stage of 36 and 14 um, so its edge passes 1.5 ns at slow_cold and its lead over CK1 is lost, which brings back the reverse charge that the lead removed.
     - major
     - The erase variant has its own driver block with a CK2 final stage sized like that of CK1 and a re-picked delay cell, run into pump4 with the delay, edge, lead and reverse-charge rows.
     - not built yet. The skip_driver4 testbench rows at the three corners will cover it.
   * - 22
     - Extracting the pump drops its well and isolation-box capacitance. Magic's extraction rules for the kit hold area and perimeter capacitance for poly and metal only, and LVS refuses the schematic's ideal junction capacitors, so the extracted pump would have neither. Removing the 2 x 30 fF on N2 and N3 alone raises the open-circuit level by about 19 mV, against 12 mV of margin at slow_cold.
     - major
     - The pump is signed off on the project's own netlist, which is Magic's netlist with the n-well and box junction capacitances added from the drawn areas and perimeters by a committed script.
     - not built yet. The pump's configuration (LVS of that netlist, and the pump rows on it) will cover it.
   * - 23
     - The power targets did not add up to 45 %. Comparator 15 uA and driver 30 uA use 45 of the 46 uA that 45 % leaves above the pump's 176 uA, and the pump strap already draws 5.9 uA above load and divider. With the load sink corrected from 46.9 to 40 uA, the 37.0 % of the CI run of commit c14ef5b became 35.9 % (efficiency testbench, CI run of commit 2f3c523), close to the 35.8 % estimated.
     - minor
     - The 46 uA is split into comparator 15 uA, driver and CTM gate charge 23 uA, pump strap 6 uA and the rest 1.2 uA.
     - the efficiency figures by block that the efficiency testbench prints (pump, driver, comparator and the rest, with the divider current and the driver's and pump strap's excess over their terms), the stretch row efficiency, and the rows comparator_supply (at most 15 uA at typical) and supply_current_budget (at most 150 uA at 20 uA and typical)
   * - 24
     - The trim testbench simulated the code search of each sample at one corner and gave it to the other two corners through a search cache, which breaks the rule that testbenches share no results.
     - major
     - Every corner's run simulates its own search at typical. The cache and its tests are removed.
     - the trim testbench (row post_trim_valley_error, and each run's search log)
   * - 25
     - The harness's load sink (two 20/1 um sg13_hv NMOS) drew 46.9 uA at 3.0 V when set to 40 uA and 24.5 uA when set to 20 uA (CI run of commit c14ef5b, and an operating point of the sink alone at typical for the 24.5 uA). Its reference side sat near 0.6 V and its output at 3.0 V, so every 40 uA row ran at 17 % more load.
     - major
     - A cascoded sg13_hv mirror in the harness and in the pump testbench.
     - rows named sink_* on the figure sink_error_pct, within 2 % of the setting at the three corners (sink_pump at the pump testbench's two corners). In the CI run of commit 2f3c523 the worst errors were 0.042 % in the closed-loop testbenches, -0.385 % over the trim samples and 0.652 % in the pump testbench.
   * - 26
     - After an idle with EN low, N2 and N3 stand below their level, and the first CK1 edge lifts N3 only to about 2.86 V against 3.0 V on VOUT at slow_cold. The output CTM's gate inverter compared N3 with N2 and not with VOUT, so it turned the CTM on and VOUT filled C3 backwards. The output fell 12.2 mV on the first burst (first-burst testbench, schematic), and the first no-load valley in the load_step testbench lay 11.9 mV below the next one at slow_cold.
     - major
     - The gate pull-down of the output CTM is enabled by a latch that compares N3 with a copy of VOUT moved by CK1 through a capacitor, powered when CK2 falls, so it decides on the settled N3 before CK1 rises. The CTM turns on only while N3 stands above VOUT. Nine earlier gate drives that were tried and withdrawn are in the failure note on the output CTM gate drive.
     - row pump_first_burst (first-burst testbench, at most 2 mV at the three corners), row noload_drift (load_step testbench, within +-5 mV at the three corners), row pump_idle_stress
   * - 27
     - A supply step of 240 mV in 100 ns kicked the taps through the selector, whose pass PMOS wells, decode supply and off gates sat on VDD (about 24 mV at TAP at typical: 49 % through the decode supply and off gates, 35 % through the wells, 14 % through VDD wiring beside the tap lines). The pump stopped for about 150 ns, the valley dipped 112 to 128 mV, and the tap string recovered with about 0.6 us, so the line testbench's high window had to start 2.2 us after the step.
     - major
     - The selector's leaves, their n-well and their rings run from VREF, a quiet node, so an off pass PMOS gate rests within 25 mV of its own source's level. Each leaf keeps a transmission gate with an NMOS pair gated by the predecode lines, which sit at VSS in most off leaves. The divider's top capacitors are fed through short rppd. The line testbench ends at 1.4 us.
     - row line_step_dip (line testbench, within +-50 mV at the three corners) and the specification's line rows
   * - 28
     - Code changes drew gate charge from T0 and charged TAP's load from the tap string, so the search stopped one or two codes low.
     - major
     - Leaves run from VREF, and a mirror dummy swings the other way.
     - rows trim_settled_flip, post_trim_high_supply_cold
   * - 29
     - Switches with their body on the comparator's supply lagged a falling TAP at ss, -40 C, 1.32 V; loaded valleys fell 12 to 21 mV.
     - major
     - Each switch sits with its dummy in a well on its input.
     - row post_trim_high_supply_cold
