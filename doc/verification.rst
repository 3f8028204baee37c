Charge pump regulator verification
==================================

The macro is signed off by the four configurations in signoff/. The macro's configuration (signoff/chargepump.toml, of kind models) holds every row of the specification and the rows of the project's own, and it runs each testbench at typical, slow_cold and fast_hot with the comparator, the divider and the tap selector extracted from their layouts and the pump and the skip_driver as schematics. The comparator, the divider and the tap selector each have a configuration of kind analog with DRC, LVS and one row on the extracted block. The README gives the commands and the table of results, and the datasheet gives the figures of the product.

Testbenches
-----------

The testbenches of the whole macro share one harness (benches/include/harness.sp). It feeds CLK through a kit buffer from a source with 100 ps edges, VREF from 0.600 V through 10 kOhm and 1 pF, and EN and TEST through kit buffers. RST_N and TRIM reach only the controller's input bridges, so they are tied straight to their sources to keep their buffers out of every closed-loop run. The output is loaded by four 70.7 um squares of cap_cmim (30 pF at typical) and a load sink set from {iload}.

The load sink is a cascoded mirror of kit sg13_hv NMOS, which draws its setting within 2 % at 3.0 V and collapses near 0 V as a real load would. The closed-loop testbenches print the sink's current error as the figure sink_error_pct, and the rows of the project's own named sink_* hold it within 2 % of the setting at the three corners.

The pump testbench uses the same mirror behind a 0 V source of its own. Its held runs carry no load, so it reads the sink over the last 0.2 us of its start-up into 40 uA, where the output stands at about 2.7 V (slow_cold) to 4.0 V (fast_hot), and prints that level as sink_level_v beside sink_error_pct. The row sink_pump judges it at slow_cold and fast_hot, the corners of the pump's other rows.

The earlier sink was a plain mirror of two 20/1 um sg13_hv NMOS. Its reference side sat near 0.6 V and its output at 3.0 V, so channel-length modulation made it draw 46.9 uA at 3.0 V when set to 40 uA (efficiency testbench, CI run of commit c14ef5b, typical) and 24.5 uA when set to 20 uA (operating point of the sink alone at typical). Every 40 uA row of the CI runs of commits c14ef5b and 4e3684f therefore ran with about 17 % more load than its setting.

The trim testbench (scripts/trim_bench.py, bench trim) runs one deck template twice for each sample. The search runs in test mode with the typical header (the corner's header with its tt, typ and mismatch sections, 27 C and 1.2 V) and finds the code. The check then runs in normal mode with the corner's header and that code. Both runs hold the same devices in the same order, pump included, so the seed draws the same mismatch in both. Every corner's run simulates its own search at typical, and no testbench reads the results of another run. Each run's search log records the search of that run. An earlier version simulated the search once for each sample and gave it to the other two corners through a search cache. The cache and its tests have been removed.

The check runs loaded first and then without load, and it prints post_error_mv for each window (see the datasheet, section Pre-trim and post-trim figures). The load is released at 0.45 us, and the no-load figure is the first valley at or after 0.48 us. The check halts at the first CK1 pulse after 0.5 us (an ngspice breakpoint) and runs on for 60 ns so that the burst closes that valley, which ends most checks between 0.6 and 0.75 us in place of the 1.0 us end time. Should the halt come inside a burst that began under load, so that no valley lies after 0.48 us, the testbench says so in its log and runs the check again to 1.0 us. The search releases RST_N at 20 ns and stops at 0.68 us, 30 ns after DONE rises. At typical the testbench also runs the untrimmed code and prints pre_valley_mv from its 40 uA window.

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

The datasheet's table holds the figures of the model bench in the CI run of commit c14ef5b. Three single runs of the bench, one a corner, made before the divider's bottom capacitors were re-split, gave the same block figures and a mean_error_mv of 3.61 mV.

V_OC is the end of a straight line through 2.9 and 3.1 V, so it lies above the pump's own open-circuit level (3.91 V at slow_cold in the pump testbench). R_OUT is the slope at the regulated level, which is steeper than the 3.0 to 3.4 V chord of the pump testbench (11.65 kOhm at slow_cold). Both pump testbench figures come from the schematic in the CI run of commit c14ef5b.

In the single agreement run at typical, both outputs regulated with single pump cycles about 55 ns apart. The model's step is instant at the falling edge, while the transistors' output rises over the 5 ns of CK1, and the transistors' droop was about 20 % faster. Most of that was the earlier load sink, which drew 24.5 uA when set to 20 uA while the model drains exactly 20 uA. The model's valleys sat about 7 mV higher than those of the transistors and its mean 3.6 mV higher. In the CI run of commit c14ef5b the mean was 3.87 mV higher (row model_agreement, model and extracted core).

The single runs took 59 to 62 s of CPU time at slow_cold and fast_hot and 206 s at typical (user time of ``signoff sim``). Of the typical run, the regulation deck took 145 s and the pump, capacitance, comparator and divider decks 23, 2, 31 and 1 s (spans of their files in the run folder).

The comparator's offset and the divider's code-8 threshold also run ten fixed-seed samples at each corner, for the sigma rows and for the model's trim. The sample runs use benches/comparator_offset.sp, which is the comparator testbench's offset ramp (+-15 mV at 0.5 mV a cycle) without its two decision runs, and benches/divider_ratio.sp, which takes the ratios from an operating point. A comparator sample takes about 20 s of CPU time, against 36 s for the whole comparator testbench, and a divider sample about 1 s. The rows comparator_offset_each and divider_vth8_each judge every sample at every corner, so that spec/values.csv lists each sample by number. The same sample number draws the same mismatch at every corner.

The sigmas of the CI run of commit c14ef5b stand in the sigma rows of the README's results table. No sample printed the no-flip value 99, and the offsets lay between -6.0 and 3.1 mV at typical. Over the ten samples, the offset shifted from typical by +0.05 mV at slow_cold and +0.16 mV at fast_hot on average, with 0.42 and 0.28 mV of spread between samples. The code-8 threshold shifted by +0.16 and -2.46 mV with under 0.01 mV of spread (sweeps/model_trim.rst, from the same run). The divider's sigma was 2.63 mV in the CI run of commit 947e732. The divider's bottom capacitors have been re-split since, which changed the layout and the order of the extracted devices, so the same seeds draw other mismatch for each resistor.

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

The CI run of commit c14ef5b (``.ci/run`` on a fresh clone with an empty HOME: build, tests and the four configurations, on this machine with 8 cores and nothing else running) took 40 minutes 17 seconds of wall time and 268 CPU minutes (16,003 s of user time and 71 s of system time, from ``/usr/bin/time -v``). Its verdicts were SIGNOFF PASS for the macro (66 of 66 rows, 3 of 3 faults) and for the three drawn blocks. That is 68 CPU minutes over the budget of 200, and a machine with 2 cores would need about 134 minutes, over the 120 in which CI must finish. It stands in signoff/pending as ci_time.

The CI run of commit 4e3684f (same circuits, benches and rows, with documents and signoff/pending changed) printed the same table and the same verdicts. It took 36 minutes 17 seconds of wall time and 243 CPU minutes (14,545 s of user time and 61 s of system time) with nothing else running, and a machine with 2 cores would need about 122 minutes.

Both runs predate the removal of the search cache and the cascoded load sink, so their trim testbench simulated one search for each sample and not one for each corner. In the run of commit c14ef5b the spans of the run folders of the macro's configuration add up to 264 CPU minutes:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Bench
     - Runs
     - CPU minutes
   * - trim
     - 31
     - 136.0
   * - settle
     - 3
     - 21.9
   * - line
     - 3
     - 21.0
   * - load_step
     - 3
     - 16.5
   * - ripple
     - 3
     - 11.3
   * - pump
     - 2
     - 10.3
   * - regulation
     - 3
     - 9.4
   * - comparator_offset
     - 30
     - 8.9
   * - model
     - 3
     - 6.4
   * - cosim
     - 1
     - 4.8
   * - efficiency, divider, supply, skip_driver, comparator, flow, controller, divider_ratio, tap_selector, logic_bench, reset_test
     - 1 to 30 each
     - 17.5 together

The faults took 323 s of wall time. The trim testbench holds more than half of the run. It took 110 CPU minutes in the CI run of commit e643bc2, whose trim decks differ only in the sizes of the divider's four bottom capacitors, and the model bench's typical run took 234 s in place of the 206 s measured before. This machine therefore ran about 15 to 24 % slower than in those runs, and at their speed the whole run would take about 220 CPU minutes, still over the budget. Since the run of commit e643bc2 the model bench (6.4 CPU minutes), the comparator and divider samples at every corner (9.5), the controller's flow (1.2) and the planted faults (323 s of wall time, CPU not measured apart) were added, as the model, controller and fault parts of the specification call for.

The CPU time of a whole-macro transient goes into the MOS models (PSP103 through OSDI, about 6 us for each device and Newton iteration), so it scales with the number of MOS and hardly with the time step. A 0.3 us untrimmed trim deck at typical spent 35.3 of its 40.5 s in the matrix load (16,028 Newton iterations, 2,259 equations). Setting a maximum time step of 0.5 or 1 ns removed 40 % of the time points but only 7 to 9 % of the CPU time, and it moved the mean valley by 1 to 2 mV, so the testbenches keep ngspice's default. Trapezoidal integration saved 4 %, and gear is kept.

The table gives the cost of the trim testbench at typical (one ngspice thread, extracted comparator, divider and tap selector, nominal sample) before and after the changes made for the CI budget. Both runs are ``signoff sim signoff/chargepump.toml trim --corner typical --samples 0`` on this machine while other simulations shared it, and the CPU times are the spans of each deck's files.

==================== ======================== =================== ======================= ==================
Deck                 Before: simulated, CPU   Before: CPU min/us  After: simulated, CPU   After: CPU min/us
==================== ======================== =================== ======================= ==================
search (test mode)   0.8 us, 103 s            2.15                0.8 us, 80 s            1.67
check at the corner  2.2 us, 300 s            2.27                1.6 us, 152 s           1.58
untrimmed check      1.0 us, 163 s            2.72                0.75 us, 77 s           1.71
==================== ======================== =================== ======================= ==================

The cost per microsecond fell by about 28 %, because the selector extracts to 184 MOS in place of 232 (predecoded, one NAND2 and one inverter a leaf) and the bench pins that reach only the controller (RST_N, TRIM, CODE, DONE) lost their kit buffers, 40 MOS in all. The simulated time fell because the check runs loaded first (eight loaded skip cycles, then two no-load cycles at fast_hot after the load is released) and the untrimmed window spans one 0.5 us pattern of its valleys. In those runs the search, which runs at typical in test mode whatever the corner, was simulated once for each sample and taken by the other two corners from the run's search cache when their deck was the same. Every corner's run now simulates its own search, so the trim testbench simulates one search for each check. The settle testbench stops at 2.6 us in place of 4.0 us.

Two earlier CI runs of commit e643bc2, before the model, the controller's benches and the faults were added, took 28 minutes 12 seconds and 26 minutes 34 seconds of wall time and 211 and 200 CPU minutes, with the trim testbench at 110 CPU minutes of run-folder spans. Its 30 checks simulate 1.6 us each at about 1.6 to 2.1 CPU minutes per us, bound by the MOS evaluations of the whole macro. Shorter windows were not taken, because the valleys still drift by a few mV while the tap string relaxes, so a window that ends earlier reads a slightly better figure.
