Charge pump regulator verification
==================================

The macro is signed off by the four configurations in signoff/. The macro's configuration (signoff/chargepump.toml, of kind models) holds every row of the specification and the rows of the project's own, and it runs each testbench at typical, slow_cold and fast_hot with the comparator, the divider and the tap selector extracted from their layouts and the pump and the skip_driver as schematics. The comparator, the divider and the tap selector each have a configuration of kind analog with DRC, LVS and one row on the extracted block. The README gives the commands and the table of results, and the datasheet gives the figures of the product.

Testbenches
-----------

The testbenches of the whole macro share one harness (benches/include/harness.sp). It feeds CLK through a kit buffer from a source with 100 ps edges, VREF from 0.600 V through 10 kOhm and 1 pF, and EN and TEST through kit buffers. RST_N and TRIM reach only the controller's input bridges, so they are tied straight to their sources to keep their buffers out of every closed-loop run. The output is loaded by four 70.7 um squares of cap_cmim (30 pF at typical) and a load sink set from {iload}.

The load sink is a cascoded mirror of kit sg13_hv NMOS, which draws its setting within 2 % at 3.0 V and collapses near 0 V as a real load would. The closed-loop testbenches print the sink's current error as the figure sink_error_pct, and the rows of the project's own named sink_* hold it within 2 % of the setting at the three corners.

The pump testbench uses the same mirror behind a 0 V source of its own. Its held runs carry no load, so it reads the sink over the last 0.2 us of its start-up into 40 uA, where the output stands at about 2.7 V (slow_cold) to 4.0 V (fast_hot), and prints that level as sink_level_v beside sink_error_pct. The row sink_pump judges it at slow_cold and fast_hot, the corners of the pump's other rows.

The first-burst testbench (benches/pump_idle.sp) holds VOUT at 3.0 V through 100 Ohm for 2 us with EN low and then releases it onto the load capacitor alone as EN rises. The clock starts 50 ns before EN, so the pump leaves the supply ramp with N2 and N3 sharing their charge, the state after a long idle, and the idle costs few time points (about 7 s of CPU time a corner). It prints first_burst_fall_mv, the output at the release minus its lowest level over the next ten cycles, for the row pump_first_burst at the three corners, and the largest voltage across any two terminals of a pump device for the row pump_idle_stress. The whole pump testbench no longer holds this run, so it is not run at typical for this row.

The line testbench steps both supplies from 1.08 to 1.32 V in 100 ns at 0.6 us and ends at 1.4 us. It prints step_dip_mv, the lowest valley from the low window to the end of the run minus the mean low-supply valley (row line_step_dip, within +-50 mV), and high_settle_us, the time after the step from which every valley stays within 2 mV of the high window's range. The high window runs from 0.9 to 1.4 us. Before the selector's leaves moved off VDD the step kicked the taps, the valley dipped 112 to 128 mV and recovered with about 0.6 us, and the run lasted 3.4 us with its high window from 2.9 us (failure note "Supply step kicked the taps through the selector").

The efficiency testbench feeds the pump, the driver, the comparator and the rest of the macro from four sources and prints each current. It also prints divider_ua, read from a second copy of the extracted divider that a unity-gain source holds at v(vout), because the divider has no pin of its own inside the macro. From these it prints driver_excess_ua, the driver's current minus three times the sink's and the divider's, and pump_excess_ua, the pump strap's current minus the sink's and the divider's, which the power budget of the architecture splits (the datasheet, section Supply current and efficiency, gives the figures).

The earlier sink was a plain mirror of two 20/1 um sg13_hv NMOS. Its reference side sat near 0.6 V and its output at 3.0 V, so channel-length modulation made it draw 46.9 uA at 3.0 V when set to 40 uA (efficiency testbench, CI run of commit c14ef5b, typical) and 24.5 uA when set to 20 uA (operating point of the sink alone at typical). Every 40 uA row of the CI runs of commits c14ef5b and 4e3684f therefore ran with about 17 % more load than its setting.

The trim testbench (scripts/trim_bench.py, bench trim) runs one deck template for each run of a sample. The search runs in test mode with the typical header (the corner's header with its tt, typ and mismatch sections, 27 C and 1.2 V) and finds the code. The check then runs in normal mode with the corner's header and that code. All runs hold the same devices in the same order, pump included, so the seed draws the same mismatch in all of them. Every corner's run simulates its own search at typical, and no testbench reads the results of another run. Each run's search log records the search of that run. An earlier version simulated the search once for each sample and gave it to the other two corners through a search cache. The cache and its tests have been removed.

The check runs loaded first and then without load, and it prints post_error_mv for each window (see the datasheet, section Pre-trim and post-trim figures). The load is released at 0.45 us, and the no-load figure is the first valley at or after 0.48 us. The check halts at the first CK1 pulse after 0.5 us (an ngspice breakpoint) and runs on for 60 ns so that the burst closes that valley, which ends most checks between 0.6 and 0.75 us in place of the 1.0 us end time. Should the halt come inside a burst that began under load, so that no valley lies after 0.48 us, the testbench says so in its log and runs the check again to 1.0 us. The search releases RST_N at 20 ns and stops at 0.68 us, 30 ns after DONE rises. A search, check or untrimmed run that stops with the time step too small is run once more at reltol=1e-4 and the log says so (see the failure note "Time step stall in a comparator decision of the trim check"). Any other ngspice failure stops the testbench. At typical the testbench also runs the untrimmed code with 40 uA throughout and prints pre_valley_mv, the mean valley from 0.15 to 0.65 us, which spans one 0.5 us pattern of its valleys.

At typical a flip run follows the search. It holds SEL at the found code from the operating point on, through the same kit buffers, which fixed levels drive in place of the controller (benches/include/fixed_code.sp). The tester stays 20 mV above 3.000 V until 0.4 us and then ramps down, at 0.1 mV/ns to 5 mV below 3.000 V and at 0.3 mV/ns to 40 mV below it. The testbench reads DECIDE at each falling edge of the comparator's clock and prints settled_flip_mv, the output halfway between its samples at the last low and the first high decision, minus 3.000 V. The row trim_settled_flip holds every sample within 0 and 15 mV, the trim statement of the datasheet. The samples lie 1 mV apart down to 5 mV below 3.000 V, so the figure is known to 0.5 mV there. The comparator's first cycles move the tap string, which settles with about 0.6 us and moves the thresholds by up to about 1.9 mV at the output, in the search and in the flip run alike. The ramp therefore waits until 0.4 us, so a flip between 0 and 15 mV falls at 0.45 to 0.6 us, beside the search's last decisions at 0.5 and 0.65 us. A search that started on a settled string would need about 2 us more in every run, which the CI budget does not hold.

At slow_cold the testbench checks the fused code a second time with the supply at 1.32 V (option --second-supply slow_cold=1.32 of the bench's command), which gives ss, 1.32 V and -40 C, and prints post_error_supply_mv for the row post_trim_high_supply_cold. The slow devices there take four or five pump cycles in each burst, so that check keeps the load until 0.6 us, reads its loaded valleys from 0.15 to 0.6 us and its no-load valley from 0.63 us, and halts at the first CK1 pulse after 0.65 us, or stops at 2 us.

The two noise testbenches, benches/comparator_noise.sp and benches/tap_noise.sp, run .noise around the operating point of the phase that decides, on ngspice's Sparse solver because KLU returns no noise vectors. Each prints its estimate at typical and slow_cold for the rows comparator_noise and tap_noise, and the datasheet (section Noise of the trim decision) describes how the spectra are weighted. The tap testbench first checks that a lone rppd resistor makes 4kTR and stops when it does not.

Real-number model
-----------------

The datasheet (section Real-number model) describes model/chargepump_model.sv and gives its block figures at the three corners. The model reads these figures from a parameter file of "name = value" lines in SI units. The command bench model (scripts/model_bench.py) writes that file at each corner from block simulations at the same corner, as model.params in its run folder, and prints each figure:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - How it is simulated
   * - v_oc_v, r_out_kohm
     - The pump runs with the real skip_driver and pumps every cycle, with its output held through 100 Ohm at 3.1 V and then at 2.9 V. The mean output current over ten whole cycles at each level gives R_OUT as the slope and V_OC as the level of zero current on that line.
   * - r_ssl_kohm, r_fsl_kohm
     - R_SSL is the sum of 1 / (f C) over the three flying capacitors, each ramped at the corner with the sizes that the pump netlist gives. R_FSL is sqrt(R_OUT^2 - R_SSL^2), and the bench fails when R_SSL is not below R_OUT.
   * - c_total_pf
     - The four 70.7 um cap_cmim of the load, the divider with the selector and the comparator in reset with the 60 fF wire estimate, and the idle pump after it has pumped, each from a 100 mV ramp up and down.
   * - offset_mv, delay_ns
     - benches/comparator.sp on the comparator alone (offset, and resolve time at 1 mV).
   * - i_div_ua, vth0_v to vth15_v
     - benches/divider_ratio.sp, an operating point at 3.0 V with the selector and the comparator as the load. vthK_v is VREF divided by the ratio of tap K.

At typical the bench also runs benches/regulation.sp (untrimmed code, 20 uA, start at 2.95 V) and the model in Icarus under the same pins and load, and prints mean_error_mv, the model's mean output minus that of the transistors over 0.4 to 1.4 us. Every figure has a row of the project's own at the three corners, so a trim of model instances can read them from spec/values.csv by row name. You can run the bench at one corner with

.. code-block:: sh

   signoff sim signoff/chargepump.toml model --corner typical --samples 0 -j 1

The datasheet's table holds the figures of the model bench in the CI run of commit dd98781, on the present comparator, selector, driver and pump. Earlier runs of the bench, on the earlier blocks, gave the figures that the datasheet of those runs holds.

V_OC is the end of a straight line through 2.9 and 3.1 V, so it lies above the pump's own open-circuit level (3.903 V at slow_cold in the pump testbench). R_OUT is the slope at the regulated level, which is steeper than the 3.0 to 3.4 V chord of the pump testbench (11.62 kOhm at slow_cold). Both pump testbench figures come from the schematic in the CI run of commit dd98781.

In the single agreement run at typical, both outputs regulated with single pump cycles about 55 ns apart. The model's step is instant at the falling edge, while the transistors' output rises over the 5 ns of CK1, and the transistors' droop was about 20 % faster. Most of that was the earlier load sink, which drew 24.5 uA when set to 20 uA while the model drains exactly 20 uA. The model's valleys sat about 7 mV higher than those of the transistors and its mean 3.6 mV higher. In the CI run of commit c14ef5b the mean was 3.87 mV higher, and with the cascoded sink in the CI run of commit 2f3c523 it was 1.31 mV higher, and in the CI run of commit 60aad33 1.07 mV lower. In the CI run of commit 8f3825c, with the selector's leaves on VREF and its mirror dummy, it was 2.82 mV higher, and in the CI run of commit dd98781, with the comparator's switches in wells on their inputs and its wider pair, 0.21 mV lower (row model_agreement, model and extracted core).

The single runs took 59 to 62 s of CPU time at slow_cold and fast_hot and 206 s at typical (user time of ``signoff sim``). Of the typical run, the regulation deck took 145 s and the pump, capacitance, comparator and divider decks 23, 2, 31 and 1 s (spans of their files in the run folder).

The comparator's offset and the divider's code-8 threshold also run ten fixed-seed samples at each corner, for the sigma rows and for the model's trim. The sample runs use benches/comparator_offset.sp, which is the comparator testbench's offset ramp (+-15 mV at 0.5 mV a cycle) without its two decision runs, and benches/divider_ratio.sp, which takes the ratios from an operating point. A comparator sample takes about 20 s of CPU time, against 36 s for the whole comparator testbench, and a divider sample about 1 s. The rows comparator_offset_each and divider_vth8_each judge every sample at every corner, so that spec/values.csv lists each sample by number. The same sample number draws the same mismatch at every corner.

The sigma rows of the README's results table come from the CI run of commit dd98781. The comparator's sigma rose from 2.73 to 3.62 mV at typical with the double-tail latch in its compact layout and was 2.77 mV with its 24 um pair and the switches in wells on their inputs, and the divider's code-8 sigma was 2.04 mV at the output before the selector moved to T0, 1.66 mV after it and 1.90 mV with the selector on VREF and its mirror switches, each on another draw. The same sample number draws the same mismatch at every corner, and a change of the devices or of their order draws other mismatch for every sample, so the samples of this run are not those of earlier runs.

Controller testbench and reset test
-----------------------------------

The controller testbench (``python3 scripts/logic_bench.py``, bench logic_bench) compiles logic/tests/trim_controller_bench.sv with the controller and the model in Icarus, and runs it once for each case in a folder of its own. The script writes each case's model.params into that folder (the run folder of ``signoff sim``, or a temporary one), and the testbench reads the same file to work out the expected code from the thresholds, never from the controller's outputs. The model runs in test mode with VOUT forced, and its comparator answers on DECIDE. Each case also checks SEL outside test mode (TRIM XOR 1000), CODE at DONE (the result XOR 1000), and SEL after CODE is fused into TRIM.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Cases
     - Searches
     - What is checked
   * - code_00 to code_15
     - 16
     - each code as the answer at 3.000 V, with uneven steps and offsets of -6 to +6 mV
   * - code_00_edge
     - 1
     - code 0 with its threshold 0.2 mV above 3.000 V
   * - saturation
     - 1
     - 15 when every threshold lies below 3.000 V
   * - reset_again
     - 3
     - a second and a third search, each after its own RST_N pulse, at 3.047 V and 2.930 V
   * - test_falls
     - 1
     - TEST low for 48 cycles from the second bit (SEL returns to TRIM XOR 1000 and DONE stays low), then a full search after a new RST_N pulse
   * - decision_before_edge, decision_after_edge, last_bit_before_edge
     - 3
     - the answer changes 50 ps before or after the edge at which the controller samples it

The testbench prints ``cases = 25`` and ``failures = 0`` on the controller (``signoff sim signoff/chargepump.toml logic_bench --corner typical --samples 0``).

The reset test (``python3 scripts/reset_test.py``, bench reset_test) starts the controller with every register unknown, pulses RST_N, runs a search, changes TEST and TRIM, and counts the output bits that are X or Z at any time from 1 ns into the reset pulse. It prints ``unknown_outputs = 0``. The tests in tests/test_logic_benches.py apply both scripts to copies of the controller with a register left out of the reset and with other slips. Both benches together take about 0.5 s of CPU time.

Model trim
----------

``make model-trim`` trims 500 model instances and writes sweeps/model_trim.rst and doc/plots/model_trim.png. It reads every block figure of the model at each corner from the spec/values.csv of a CI run (``MODEL_TRIM_VALUES``, by default build/signoff/chargepump/spec/values.csv). The comparator offset and the code-8 threshold of each instance are drawn with seed 1 from the fixed-seed samples of the same run. Each instance is trimmed at typical with the controller RTL in test mode and then run closed-loop with its fused code at typical, slow_cold and fast_hot, at no load and at 40 uA, all in one Icarus run. The plot needs matplotlib on ``PYTHONPATH``. The target exits non-zero when any instance misses the specification's +-50 mV, after it has written the report.

The sample rows must list each sample in values.csv, so a row with a statistic (such as sigma) does not serve, and the script stops with a message that says so. On the test input tests/cases/model_trim_values.csv (made-up figures) the target took 21 s of wall time and 36 s of CPU time on two jobs. On the values of the CI run of commit c14ef5b it took 19 s of wall time and 36 s of CPU time, and 0 of the 3000 checks (500 instances, three corners, two loads) fell outside +-50 mV. The datasheet (section Real-number model) gives the errors of that trim by corner and load.

Controller flow
---------------

The trim controller is placed and routed by the stock OpenROAD-flow-scripts (ORFS) flow for ihp-sg13g2, which one script runs:

.. code-block:: sh

   make flow

``make flow`` calls ``python3 scripts/flow.py``, which empties build/flow/, runs the flow there on two threads with flow/config.mk and flow/trim_controller.sdc, and leaves ``$FLOW_HOME`` untouched. After the route it loads 6_final.odb again in OpenROAD (flow/timing.tcl), once for each corner with only that corner's Liberty. It extracts the wires with the flow's OpenRCX rules, reads the committed SDC with its 5 % derate on cell and net delays, and checks that every path is constrained. It prints the worst of the setup and hold slack at each corner (recovery and removal included) and the sum of the detailed router's DRC violations, the antenna nets of the last antenna check, and the max slew, capacitance and fanout violations of the final report. A missing report, an unparsed line or a failed step ends the script with an error and no figure. The flow bench of signoff/chargepump.toml runs the same script in its own run folder. ``make flow-plot`` redraws doc/plots/layout_trim_controller.png from 6_final.gds.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast (1.08 V 125 C, 1.32 V -40 C)
     - the flow repairs setup and hold at both corners
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns
     - covers the corner scaling of the extraction below
   * - CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE
     - 8, 60 um, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS
     - Metal1 to Metal5 at 0.48 um in x and 0.42 um in y
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL
     - layer adjustment 0.3 on Metal2 to Metal5
     - shorter routing with the tracks above
   * - FILL_CELLS
     - sg13g2_fill_1 sg13g2_fill_2
     - no decap cells after the detailed route
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.60
     - 63 cells after synthesis fit a 59 x 57 um core
   * - NUM_CORES
     - 2
     - the machine is shared

The flow's extraction rules hold one nominal model. The kit's min and max OpenRCX rule sets lie about 17 % from nominal in wire resistance and 11 % in capacitance, so the timing scales the nominal extraction up by these amounts at the slow corner and down at the fast corner.

The port delays count from the clock at the controller's clk pin, because the skip driver and the comparator take the same macro CLK net and not the controller's clock tree. The clock has 0.2 ns of setup and 0.05 ns of hold uncertainty.

.. list-table::
   :header-rows: 1
   :widths: 18 16 18 48

   * - Port
     - Driver or load
     - Input or output delay (min, max)
     - Assumption
   * - clk
     - sg13g2_buf_4
     -
     - 100 MHz, gated outside test mode
   * - decide
     - sg13g2_nor2_1
     - 0.3, 3.0 ns
     - the skip driver's NOR2 latch sets DECIDE after the comparator resolves (2.5 ns at most)
   * - rst_n, test, trim[3:0]
     - sg13g2_buf_4
     - 0.1, 2.0 ns
     - macro pins, buffered
   * - sel[3:0]
     - 15 fF
     - 0.0, 2.0 ns
     - the selector's inverter and two predecode inputs with a short wire, decoded and settled within 2 ns
   * - code[3:0], done
     - 20 fF
     - 0.0, 2.0 ns
     - macro pins and the chip's wire

One run of ``signoff sim signoff/chargepump.toml flow --corner typical --samples 0 -j 1`` on a fresh clone with an empty HOME gave the slack and violation figures that the datasheet (section Controller) gives for the CI run of commit c14ef5b, and so did an earlier run in the working tree, whose databases of every step had equal hashes. At both corners the worst slack is the removal check of rst_n. The worst setup slack was 4.96 ns at the slow corner and 5.45 ns at the fast corner, and the worst hold slack 0.31 and 0.13 ns.

The whole bench took 52 to 69 s of wall time and 63 to 83 s of CPU time (user and system, the flow and both timing runs) on this shared machine, about 1.4 CPU minutes at most in CI. The flow's own steps account for about 30 s of it, and the rest is ORFS's make and tool start-up for each step. The flow's ``make lvs`` fails as installed and is not run, nor is a KLayout DRC of 6_final.gds. The macro's configuration has no timing check of its own, so the slack figures come from this script alone.

Simulation cost
---------------

The CI run of commit dd98781 (``.ci/run`` on a fresh clone with an empty HOME, 8 cores, nothing else running) took 22 minutes 41 seconds of wall time and 147.1 CPU minutes (8,783 s of user time and 46 s of system time), with the same testbenches and runs as the run of commit 8f3825c below. Its trim testbench's searches took 50 s, its checks 55 s, its untrimmed runs 50 s, its flip runs 55 s and its checks at 1.32 V 83 s each (spans of the files of each part in the run folders), against 116, 144, 109, 149 and 211 s a day earlier. The whole run thus took less than half the CPU time of the day before on the same testbenches, so this machine's speed moves by more than a factor of two between days, and one run within the 150 CPU minutes of this content's share does not show the budget held. ci_time stays in signoff/pending.

The CI run of commit 8f3825c (``.ci/run`` on a fresh clone with an empty HOME, 8 cores, nothing else running) took 50 minutes 28 seconds of wall time and 343.1 CPU minutes (20,482 s of user time and 101 s of system time). The same script on commit ecdb057, which holds neither the trim testbench's flip run and second check nor the selector's mirror dummy, took 267.9 CPU minutes and 45 minutes 43 seconds on the same machine on the same day. That commit was recorded at 164.6 CPU minutes earlier, so the machine ran about 1.6 times slower on that day, and the figures of the paragraphs below compare only within one day. In the run of commit 8f3825c the trim testbench's ten flip runs took 24.8 minutes of spans (149 s each) and its ten checks at 1.32 V 35.2 (211 s each), while its searches took 116 s, its checks 144 s and its untrimmed runs 109 s each, against 94, 116 and 95 s in the run of commit ecdb057. The rest of the macro's testbenches moved within the spread of the spans. A regulation testbench at typical run alone took 180 s of CPU time on commit ecdb057 and 188 s on the present circuits, which extract 16 more MOS in the selector. ci_time stays in signoff/pending. The paragraphs below describe the earlier runs.

The CI run of commit 2f76093 (``.ci/run`` on a fresh clone with an empty HOME, 8 cores, nothing else running) took 29 minutes 15 seconds of wall time and 163.7 CPU minutes (9,761 s of user time and 62 s of system time). The CI run of commit 60aad33, with the same testbenches and circuits and the same table, took 165.1 CPU minutes and 37 minutes 14 seconds while two other simulations ran on the machine. Against the CI run of commit 2f3c523 the line testbench fell from 18.4 to 7.5 minutes (its run ends at 1.4 us in place of 3.4 us), while the closed-loop testbenches gained only 2 to 5 % from 74 fewer MOS in the macro (selector 184 to 152 and comparator 56 to 32 extracted, skip_driver 86 to 60 with its kit cells, pump 13 to 21), and the trim testbench stayed at 89 minutes of spans. The pump's latch output stage switches in every cycle and adds time points to every transient, which takes back part of the saving. ci_time stood in signoff/pending with 163.7 CPU minutes against the 150 of this content.

The CI run of commit 2f3c523 (``.ci/run`` on a fresh clone with an empty HOME: build, tests and the four configurations, on this machine with 8 cores and nothing else running) took 29 minutes 47 seconds of wall time and 196.9 CPU minutes (11,759 s of user time and 57 s of system time, from ``/usr/bin/time -v``). It ended SIGNOFF OPEN for the macro (77 of 78 items of the specification table, the drift row at slow_cold standing in signoff/pending, and 3 of 3 faults) and SIGNOFF PASS for the three drawn blocks. A machine with 2 cores would need about 100 minutes. The README gives the CPU minutes by testbench against those of the CI run of commit c14ef5b (268 CPU minutes).

The run of commit 584d8da took 226 CPU minutes (13,521 s of user time and 62 s of system time) with the same testbenches except the untrimmed window and the settle end time below, which account for about 4 CPU minutes. Its trim testbench alone took 111 CPU minutes against 90 in the run of commit 2f3c523, so the same work varies by 10 to 20 % between runs on this machine. The CI run of commit 5695268, which changed documents alone and printed the same table, took 217.1 CPU minutes (12,970 s of user time and 58 s of system time) and 32 minutes 56 seconds, with 98.7 CPU minutes in the trim testbench. The CI run of commit 43c3c97 (two measurement helpers moved, the same table) took 170.2 CPU minutes (10,163 s of user time and 49 s of system time) and 26 minutes 16 seconds. The present testbenches therefore meet the budget of 200 in two of three runs, and ci_time stays in signoff/pending.

In the run of commit 2f3c523 the trim testbench's 30 searches took 36.7 CPU minutes (73 s each), its 30 checks 40.9 (82 s each) and its 10 untrimmed runs 12.7 (76 s each). Each corner's run simulates its own search, which costs about 24 CPU minutes more than one search for each sample did. The faults took 243 s of wall time, against 323 s in the run of commit c14ef5b.

Levers taken
~~~~~~~~~~~~

Each lever was first measured on one deck at one corner, with every figure of that deck compared before and after, and cuts of a window were checked on the waveforms of all three corners.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Testbench
     - Change
     - Measured on one deck
   * - trim, check
     - halts at the first CK1 pulse after 0.5 us and runs 60 ns on, in place of a 1.6 us run with two no-load cycles
     - fast_hot, nominal devices: 118 s for 1.0 us, 70 s halted at 0.646 us, both no-load +5.385 mV and loaded -20.081 mV. In the CI run the checks ended between 0.50 and 0.77 us.
   * - trim, search
     - RST_N released at 20 ns in place of 50 ns, run stopped at 0.68 us in place of 0.8 us
     - typical header, nominal devices: 124 s to 114 s, DONE at 651.5 ns, the same code
   * - trim, untrimmed
     - window 0.15 to 0.65 us, run stopped at 0.65 us, in place of 0.25 to 0.75 us
     - the ten typical waveforms of the run of commit 584d8da: pre-trim sigma 18.416 mV to 18.473 mV, mean valley 0.7 mV lower
   * - settle
     - stop at 2.0 us with the final window from 1.7 us, in place of 2.6 us and 2.0 us
     - typical: 396 s to 327 s for a stop at 2.2 us. On the waveforms of the three corners the settling times stay 1.0069, 1.297 and 0.9167 us, and the final valley moves up by 1.6 to 8.0 mV while the tap string relaxes
   * - load_step
     - stop at 2.0 us, loaded window 1.6 to 2.0 us in place of 1.6 to 2.4 us
     - typical: 301 s to 252 s, valley change -23.912 to -23.350 mV. At slow_cold -29.169 to -28.975 mV, at fast_hot unchanged
   * - skip_driver
     - 100 ps step in place of 20 ps, stop just after cycle 69, the last one judged
     - typical: 81.0 s to 30.6 s, delay 0.5338 to 0.5353 ns, rise 0.6495 to 0.6510 ns. At slow_cold the delay moved from 0.8085 to 0.8226 ns against its 2 ns row
   * - divider
     - 0.5 ns step and a stop at 530 ns in place of 0.1 ns and 600 ns (the tap crossing lies near 511 ns)
     - typical: 65.7 s to 19.9 s, static figures unchanged, lag -0.6327 to -0.6321 ns. At slow_cold lag 0.7010 to 0.7018 ns
   * - controller
     - print step 200 ps in place of 100 ps, stop at 2592 ns
     - typical: 69.8 s to 44.3 s, errors 0, codes 3, 8 and 7 unchanged
   * - pump
     - 200 ps steps in the runs after the open-circuit start-up, which keeps 50 ps
     - typical: 366 s to 291 s, voc 4.3348 V unchanged, rout 12.143 to 12.131 kOhm, reverse charge 2.157 to 2.173 %
   * - comparator_offset
     - stop 1 ns after the last check, 1186 ns in place of 1221 ns
     - the offsets of the three corners unchanged. The saving lies within the spread of the CPU time

Before, the check ran to 1.6 us and took its no-load figure from two skip cycles. It now takes the first no-load valley at or after 0.48 us alone, which the drift row allows: the last minus the first no-load valley of the load_step testbench is 1.261 mV at typical and -0.397 mV at fast_hot. The testbenches of the macro also got the cascoded load sink, which draws less current than the earlier mirror and so asks for fewer pump cycles in every loaded window.

Levers measured and not taken
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The load_step testbench's no-load window keeps its length. It holds only two valleys at fast_hot (0.786 and 1.266 us) and at slow_cold (1.057 and 1.367 us), the least that the drift rows read, so the load step stays at 1.4 us.
- The regulation testbench at 1.0 us in place of 1.4 us ran in 119 s against 133 s at typical (the start costs most of the run) and moved the mean valley by -0.6 mV at typical and -1.1 mV at slow_cold, with the model agreement window cut to match. It was not taken for 11 % of one deck.
- The ripple testbench with its window ending at 1.0 us in place of 1.4 us read 101.11 mV in place of 109.19 mV at slow_cold (waveform of a scratch run of the same deck), because the largest peak of its irregular skip pattern comes late. It was not taken.
- The pump's open-circuit start-up at a 200 ps step raised voc by 0.4 mV at typical and 0.6 mV at slow_cold, in the flattering direction, and was not taken.
- A 50 ps step in the comparator's two decision runs saved 20 % but moved kickback_mv from 4.55 to 4.40 mV, and a 200 ps step in comparator_offset saved 32 % but moved two samples by 0.25 and 0.28 mV and the sigma from 2.73 to 2.83 mV. Neither was taken.
- The three faults already run the shortest row that catches each (pump_open_circuit in the pump testbench at slow_cold, driver_edges in the skip_driver testbench, logic_bench in Icarus), by reading which testbench prints each figure. No other row reads the flying capacitor's size as directly, so no fault was moved.

Cost of a whole-macro transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CPU time of a whole-macro transient goes into the MOS models (PSP103 through OSDI, about 6 us for each device and Newton iteration), so it scales with the number of MOS and hardly with the time step. A 0.3 us untrimmed trim deck at typical spent 35.3 of its 40.5 s in the matrix load (16,028 Newton iterations, 2,259 equations). Setting a maximum time step of 0.5 or 1 ns removed 40 % of the time points but only 7 to 9 % of the CPU time, and it moved the mean valley by 1 to 2 mV, so the testbenches keep ngspice's default. Trapezoidal integration saved 4 %, and gear is kept. In test mode, with the pump idle, the search costs about as much per microsecond as a loaded check, because the comparator decides every cycle in both.
