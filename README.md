# lawtrim-chargepump

A regulated 3.00 V charge pump for the program and read-boost supply of an embedded EEPROM on IHP SG13G2, with the production trim that sets it to within 50 mV. The macro runs from the 1.2 V core supply (1.08 to 1.32 V, -40 to 85 C), drives 30 pF of cap_cmim and 0 to 40 uA, and takes a 100 MHz clock and a 0.600 V reference.

A three-stage Pumping Gain Increase (PGI) charge pump runs only in the clock cycles that a clocked comparator asks for, so the output is a sawtooth. Its lowest point in each skip cycle (the valley) is the regulated level. The comparator compares VREF with one of 16 taps of an rppd divider. In test mode the tester holds the pump off, forces 3.000 V on the output, and a successive-approximation controller searches the tap code, which is then fused.

```
 CLK ──┬──────────────────────────────┐
       │          EN, TEST ─►┌────────┴─────┐  CK1, CK2   ┌──────────────┐
       │                     │ skip_driver  ├────────────►│ pump (PGI x3)├──┬── VOUT
       │             ┌───────┤              │             └──────────────┘  │
       │      CMPCLK │       └───▲──────┬───┘                        ┌──────┴───┐
       │             ▼   OUTP,   │      │ DECIDE                     │ divider  │
       │      ┌────────────┐ OUTN│      │                 ┌───────┐  │ T0..T15  │
 VREF ─┼─────►│ comparator ├─────┘      │         TAP     │ tap_  │◄─┤          │
       │      │            │◄───────────┼─────────────────┤ sel.  │  └──────────┘
       │      └────────────┘            ▼                 └───▲───┘
       └─────── CTRLCLK ───────► trim_controller ─────────────┘ SEL[3:0]
          TRIM[3:0], TEST, RST_N ─►  (SystemVerilog)  ──► CODE[3:0], DONE
```

## Results

The table is spec/table.md of the whole `signoff run signoff/chargepump.toml` in the CI run of commit c14ef5b (`.ci/run` on a fresh clone, this machine, 8 cores; the CI run of commit 4e3684f, whose changes from c14ef5b are in documents and signoff/pending alone, printed the same table), with ten fixed-seed mismatch samples for the trim and sigma rows. The Netlist column names what each row ran on. "Extracted core" means the whole macro with the comparator, the divider and the tap selector simulated from their layouts (capacitance only) and the pump and skip_driver as schematics. "Extracted block" means a block testbench on the drawn block, and "schematic" a block testbench on the hand-written SPICE. signoff's own status says "on the schematic" for every row, because each run also holds cells without a layout (the pump, the skip_driver or the kit's standard cells). Rows marked "not measured" have no testbench yet and stand in signoff/pending.

<!-- results table: begin -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Post-trim valley error, each sample trimmed at typical and 27 C, at 40 uA and at no load | at least -50, at most 50 | -40.69 | mV | fast_hot iload=4e-05 sample 8 | -40.69 | 14.577 | extracted core | met |
| Pre-trim valley sigma with the untrimmed code at 40 uA | at most 35 | 17.331 | mV | typical iload=4e-05, sigma of 10 samples | 17.331 | 17.331 | extracted core | met |
| Peak-to-peak output ripple at 1.32 V and 40 uA | at most 200 | 106.13 | mV | slow_cold iload=4e-05 vdd=1.32 | 74.383 | 106.13 | extracted core | met |
| Time from enable until the valley stays within 50 mV of its final value, 1.08 V, -40 C, 40 uA | at most 3 | 1.317 | us | slow_cold iload=4e-05 temp=-40 vdd=1.08 | 0.9567 | 1.317 | extracted core | met |
| Valley change for a load step from 0 to 40 uA | at least -40, at most 40 | -28.132 | mV | typical iload=4e-05 | -28.132 | -20.343 | extracted core | met |
| Supply current with a 20 uA load | at most 300 | 195.46 | uA | typical iload=2e-05 | 195.46 | 195.46 | extracted core | met |
| Steady valley with the untrimmed code at 20 uA, typical corner | at least 2.95, at most 3.05 | 2.9848 | V | typical iload=2e-05 | 2.9848 | 2.9848 | extracted core | met |
| Steady valley with the untrimmed code at 20 uA, every corner | at least 2.95, at most 3.05 | 2.979 | V | slow_cold iload=2e-05 | 2.979 | 2.9848 | extracted core | met |
| Forced-output level at which the comparator flips with the code that the controller found, minus 3.000 V | at least -15, at most 15 | 12.583 | mV | typical | 12.583 | 12.583 | extracted core | met |
| Model mean output minus transistor mean output at 20 uA | at least -25, at most 25 | 3.866 | mV | typical iload=2e-05 | 3.866 | 3.866 | model and extracted core | met |
| Failed checks in the self-checking bench of the trim controller around the model | at most 0 | 0 |  | typical | 0 | 0 | logic in Icarus | met |
| Trim cases that the self-checking bench ran | at least 16 | 25 |  | typical | 25 | 25 | logic in Icarus | met |
| Trim controller outputs that are unknown after reset, in Icarus | at most 0 | 0 |  | typical | 0 | 0 | logic in Icarus | met |
| Worst setup and hold slack of the routed controller at the slow corner with a 5% derate | at least 0 | 0.1933 | ns | typical | 0.1933 | 0.1933 | routed controller | met |
| Worst setup and hold slack of the routed controller at the fast corner with a 5% derate | at least 0 | 0.102 | ns | typical | 0.102 | 0.102 | routed controller | met |
| Routing and design-rule violations of the routed controller | at most 0 | 0 |  | typical | 0 | 0 | routed controller | met |
| Efficiency at 40 uA, typical corner | at least 45 | 36.988 | % | typical iload=4e-05 | 36.988 | 36.988 | extracted core | missed (stretch) |
| Valley change across the supply range 1.08 to 1.32 V at 20 uA | at least -20, at most 20 | -8.496 | mV | slow_cold iload=2e-05 | -8.496 | 2.031 | extracted core | met (stretch) |
| Steady valley with the untrimmed code at 20 uA after the supply steps to 1.32 V within the run | at least 2.95, at most 3.05 | 2.9656 | V | slow_cold iload=2e-05 | 2.9656 | 2.9852 | extracted core | met |
| Last minus first valley of the no-load window before the load step | at least -5, at most 5 | 1.181 | mV | fast_hot iload=4e-05 | 1.181 | 1.181 | extracted core | met |
| Pump open-circuit output with the 30 pF load alone | at least 3.9 | 3.9124 | V | slow_cold | 3.9124 | 3.9124 | schematic | met |
| Pump output resistance from two held output levels | at most 12 | 11.65 | kOhm | slow_cold | 11.65 | 11.65 | schematic | met |
| Pump current into 3.0 V | at least 65 | 88.191 | uA | slow_cold | 88.191 | 88.191 | schematic | met |
| Pump current into 3.0 V | at most 216 | 168.91 | uA | fast_hot | 168.91 | 168.91 | schematic | met |
| Output step per pump cycle on 27 pF | at most 80 | 62.56 | mV | fast_hot | 62.56 | 62.56 | schematic | met |
| Charge flowing back from VOUT per cycle, share of the forward charge | at most 5 | 3.3469 | % | slow_cold | 3.3469 | 3.3469 | schematic | met |
| Largest voltage between any two terminals of a pump device, bulk included, over start-up, no load and 40 uA | at most 3.3 | 2.8453 | V | fast_hot | 2.8453 | 2.8453 | schematic | met |
| Delay from CLK falling to CK1 rising | at most 2 | 0.8085 | ns | slow_cold | 0.3806 | 0.8085 | schematic | met |
| Worst 10 to 90% rise of CK1 and CK2 into the pump | at most 1.5 | 0.98322 | ns | slow_cold | 0.1126 | 0.98322 | schematic | met |
| Pump cycles missed or added against the captured decisions | at most 0 | 0 |  | typical | 0 | 0 | schematic | met |
| Time from CMPCLK rising to a resolved 1 mV decision | at most 2.5 | 2.3562 | ns | slow_cold | 1.3164 | 2.3562 | extracted block | met |
| Wrong decisions at 1 mV of input, both signs | at most 0 | 0 |  | typical | 0 | 0 | extracted block | met |
| Comparator offset sigma at the input, INP minus INN at the flip of a 0.5 mV per cycle ramp | at most 4 | 2.727 | mV | typical, sigma of 10 samples | 2.727 | 2.727 | extracted block | met |
| Selector resistance from the selected tap to TAP, worst code | at most 5 | 4.1599 | kOhm | slow_cold | 0.2295 | 4.1599 | extracted block | met |
| Codes whose TAP is not the intended tap | at most 0 | 0 |  | typical | 0 | 0 | extracted block | met |
| Lag of the tap behind a 1.64 mV/ns output ramp, worst code | at least -1, at most 1 | 0.701 | ns | slow_cold | -0.6327 | 0.701 | extracted block | met |
| Sigma of the code-8 threshold at the output from divider mismatch alone | at most 3 | 2.0434 | mV | typical, sigma of 10 samples | 2.0434 | 2.0434 | extracted block | met |
| Mismatches of the controller in d_cosim against three stand-in thresholds, with a second and third search after new reset pulses | at most 0 | 0 |  | typical | 0 | 0 | logic in d_cosim | met |
| Comparator offset sigma at the input, INP minus INN at the flip of a 0.5 mV per cycle ramp, slow_cold | at most 4 | 2.8111 | mV | slow_cold, sigma of 10 samples | 2.8111 | 2.8111 | extracted block | met |
| Comparator offset sigma at the input, INP minus INN at the flip of a 0.5 mV per cycle ramp, fast_hot | at most 4 | 2.7702 | mV | fast_hot, sigma of 10 samples | 2.7702 | 2.7702 | extracted block | met |
| Sigma of the code-8 threshold at the output from divider mismatch alone, slow_cold | at most 3 | 2.0425 | mV | slow_cold, sigma of 10 samples | 2.0425 | 2.0425 | extracted block | met |
| Sigma of the code-8 threshold at the output from divider mismatch alone, fast_hot | at most 3 | 2.0362 | mV | fast_hot, sigma of 10 samples | 2.0362 | 2.0362 | extracted block | met |
| Comparator offset of each mismatch sample, INP minus INN at the flip of a 0.5 mV per cycle ramp | at least -12, at most 12 | -6.2418 | mV | slow_cold sample 3 | -6.2418 | 3.4813 | extracted block | met |
| Code-8 threshold at the output of each mismatch sample, from divider mismatch alone | at least 2976, at most 3024 | 2993.9 | mV | fast_hot sample 7 | 2993.9 | 3003.6 | extracted block | met |
| Model open-circuit level, the pump's output current at 2.9 and 3.1 V extrapolated to zero | at least 3.9 | 4.138 | V | slow_cold iload=2e-05 | 4.138 | 5.313 | model and extracted core | met |
| Model slow-switching resistance, the sum of 1 / (f C) over the three flying capacitors simulated at the corner | at most 12 | 9.6252 | kOhm | fast_hot iload=2e-05 | 7.8822 | 9.6252 | model and extracted core | met |
| Model fast-switching resistance, the part of R_OUT beyond R_SSL in quadrature | at most 15 | 10.451 | kOhm | typical iload=2e-05 | 9.6227 | 10.451 | model and extracted core | met |
| Model output resistance, the slope of the pump's output current between 2.9 and 3.1 V | at most 15 | 13.61 | kOhm | fast_hot iload=2e-05 | 12.886 | 13.61 | model and extracted core | met |
| Model output capacitance, the 30 pF cap_cmim load, the divider's speed-up capacitors, the idle pump and the wire | at least 27, at most 35 | 34.16 | pF | slow_cold iload=2e-05 | 28.028 | 34.16 | model and extracted core | met |
| Model comparator offset, INP minus INN at the flip, nominal devices | at least -3, at most 3 | 0.4541 | mV | slow_cold iload=2e-05 | 0.1277 | 0.4541 | model and extracted core | met |
| Model comparator delay, from its clock rising to a resolved 1 mV decision | at most 2.5 | 2.3562 | ns | slow_cold iload=2e-05 | 1.3164 | 2.3562 | model and extracted core | met |
| Model divider current at 3.0 V, through the selector at code 0 | at least 3, at most 5 | 4.4448 | uA | fast_hot iload=2e-05 | 3.7154 | 4.4448 | model and extracted core | met |
| Model threshold of code 0, the output level at which tap 0 equals VREF | at least 2.869, at most 2.899 | 2.8811 | V | fast_hot iload=2e-05 | 2.8811 | 2.8841 | model and extracted core | met |
| Model threshold of code 1, the output level at which tap 1 equals VREF | at least 2.8835, at most 2.9135 | 2.8956 | V | fast_hot iload=2e-05 | 2.8956 | 2.8986 | model and extracted core | met |
| Model threshold of code 2, the output level at which tap 2 equals VREF | at least 2.898, at most 2.928 | 2.9102 | V | fast_hot iload=2e-05 | 2.9102 | 2.9132 | model and extracted core | met |
| Model threshold of code 3, the output level at which tap 3 equals VREF | at least 2.9125, at most 2.9425 | 2.9248 | V | fast_hot iload=2e-05 | 2.9248 | 2.9277 | model and extracted core | met |
| Model threshold of code 4, the output level at which tap 4 equals VREF | at least 2.927, at most 2.957 | 2.9393 | V | fast_hot iload=2e-05 | 2.9393 | 2.9422 | model and extracted core | met |
| Model threshold of code 5, the output level at which tap 5 equals VREF | at least 2.9415, at most 2.9715 | 2.9539 | V | fast_hot iload=2e-05 | 2.9539 | 2.9567 | model and extracted core | met |
| Model threshold of code 6, the output level at which tap 6 equals VREF | at least 2.956, at most 2.986 | 2.9684 | V | fast_hot iload=2e-05 | 2.9684 | 2.9712 | model and extracted core | met |
| Model threshold of code 7, the output level at which tap 7 equals VREF | at least 2.9705, at most 3.0005 | 2.983 | V | fast_hot iload=2e-05 | 2.983 | 2.9857 | model and extracted core | met |
| Model threshold of code 8, the output level at which tap 8 equals VREF | at least 2.985, at most 3.015 | 2.9976 | V | fast_hot iload=2e-05 | 2.9976 | 3.0002 | model and extracted core | met |
| Model threshold of code 9, the output level at which tap 9 equals VREF | at least 2.9992, at most 3.0292 | 3.0118 | V | fast_hot iload=2e-05 | 3.0118 | 3.0144 | model and extracted core | met |
| Model threshold of code 10, the output level at which tap 10 equals VREF | at least 3.0134, at most 3.0434 | 3.0261 | V | fast_hot iload=2e-05 | 3.0261 | 3.0286 | model and extracted core | met |
| Model threshold of code 11, the output level at which tap 11 equals VREF | at least 3.0276, at most 3.0576 | 3.0403 | V | fast_hot iload=2e-05 | 3.0403 | 3.0428 | model and extracted core | met |
| Model threshold of code 12, the output level at which tap 12 equals VREF | at least 3.0418, at most 3.0718 | 3.0546 | V | fast_hot iload=2e-05 | 3.0546 | 3.0569 | model and extracted core | met |
| Model threshold of code 13, the output level at which tap 13 equals VREF | at least 3.056, at most 3.086 | 3.0688 | V | fast_hot iload=2e-05 | 3.0688 | 3.0711 | model and extracted core | met |
| Model threshold of code 14, the output level at which tap 14 equals VREF | at least 3.0702, at most 3.1002 | 3.0831 | V | fast_hot iload=2e-05 | 3.0831 | 3.0853 | model and extracted core | met |
| Model threshold of code 15, the output level at which tap 15 equals VREF | at least 3.0844, at most 3.1144 | 3.0973 | V | fast_hot iload=2e-05 | 3.0973 | 3.0995 | model and extracted core | met |

<!-- results table: end -->

The three drawn blocks pass their own configurations (signoff/comparator.toml, signoff/divider.toml and signoff/tap_selector.toml: DRC, LVS, one row each on the extracted block, and the layout rule script) with SIGNOFF PASS in the same CI run. The block testbenches were also run once at four crossings of the specification's ranges (`make crossings`, sweeps/crossings.rst). The pump misses its open-circuit row at fast_low_supply (3.854 V) and its output resistance row at slow_mos_fast_passives (13.84 kOhm), and these two stand in signoff/pending. A resized pump met both, but it was withdrawn because its first cycle after a long idle pulled the output down by 22 mV at slow_cold (doc/failures, "Open-circuit level and output resistance at the crossings"). The divider's speed-up capacitors were re-split for the crossings, and the tap lag now lies within -0.783 and 0.701 ns at the three corners and the four crossings ("Divider tap lag left the window at the crossings").

## Running it

You need the `signoff` command, which is the project's sign-off, together with ngspice 45, Verilator, Yosys, Magic, KLayout's Python module and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in signoff/pending.

Build the logic and the layouts, then run every configuration through the sign-off (the main job):

    make all
    signoff run signoff/chargepump.toml
    signoff run signoff/comparator.toml
    signoff run signoff/divider.toml
    signoff run signoff/tap_selector.toml

Pass the project's own tests (the valley finder, the closed-loop figures, the layout rule script, the EXTBlock step, the trim bench's header and search cache, the crossing table and the sigma study):

    make test

The continuous integration script `.ci/run` builds the logic and the layouts, runs `make test`, then `signoff run` whole on every configuration in signoff/, and prints signoff/pending.

`make logic` builds the controller's d_cosim library with ngspice's vlnggen script and Verilator into build/logic/. Every closed-loop deck loads it, so run it before `signoff sim` or `signoff run`. `make layout` runs the Magic script of each drawn block (layout/) and writes its GDS into build/layout/, where the divider's GDS also gets the EXTBlock layer that Magic leaves out on rppd. The macro's configuration simulates the comparator, the divider and the tap selector from these layouts, extracted with capacitance only, so run it before any `signoff sim` too.

Four sweeps are make targets whose results are committed and which CI does not run, `make model-trim` (below) among them. `make crossings` runs the block testbenches at four crossings of the specification's ranges (sweeps/crossings.toml) and writes sweeps/crossings.rst. `make sigma-study` splits the pre-trim sigma by device family, with ten fixed seeds for each family, and writes sweeps/sigma_study.rst. `make layout-plots` redraws the layout pictures in doc/plots/.

## Controller testbench, reset test and model trim

The controller testbench (`python3 scripts/logic_bench.py`, bench logic_bench) compiles logic/tests/trim_controller_bench.sv with the controller and the model in Icarus, and runs it once for each case in a folder of its own. The script writes each case's model.params into that folder (the run folder of `signoff sim`, or a temporary one), and the testbench reads the same file to work out the expected code from the thresholds, never from the controller's outputs. The model runs in test mode with VOUT forced, and its comparator answers on DECIDE. Each case also checks SEL outside test mode (TRIM XOR 1000), CODE at DONE (the result XOR 1000), and SEL after CODE is fused into TRIM.

| Cases | Searches | What is checked |
|---|---|---|
| code_00 to code_15 | 16 | each code as the answer at 3.000 V, with uneven steps and offsets of -6 to +6 mV |
| code_00_edge | 1 | code 0 with its threshold 0.2 mV above 3.000 V |
| saturation | 1 | 15 when every threshold lies below 3.000 V |
| reset_again | 3 | a second and a third search, each after its own RST_N pulse, at 3.047 V and 2.930 V |
| test_falls | 1 | TEST low for 48 cycles from the second bit (SEL returns to TRIM XOR 1000, DONE stays low), then a full search after a new RST_N pulse |
| decision_before_edge, decision_after_edge, last_bit_before_edge | 3 | the answer changes 50 ps before or after the edge at which the controller samples it |

The testbench prints `cases = 25` and `failures = 0` on the controller (`signoff sim signoff/chargepump.toml logic_bench --corner typical --samples 0`). The reset test (`python3 scripts/reset_test.py`, bench reset_test) starts the controller with every register unknown, pulses RST_N, runs a search and changes TEST and TRIM, and counts the output bits that are X or Z at any time from 1 ns into the reset pulse. It prints `unknown_outputs = 0`. The tests in tests/test_logic_benches.py apply both scripts to copies of the controller with a register left out of the reset and with other slips. Both benches together take about 0.5 s of CPU time.

`make model-trim` trims 500 model instances and writes sweeps/model_trim.rst and doc/plots/model_trim.png. It reads every block figure of the model at each corner from the spec/values.csv of a CI run (`MODEL_TRIM_VALUES`, by default build/signoff/chargepump/spec/values.csv), and the comparator offset and code-8 threshold of each instance are drawn with seed 1 from the fixed-seed samples of the same run. Each instance is trimmed at typical with the controller RTL in test mode and then run closed-loop with its fused code at typical, slow_cold and fast_hot, at no load and at 40 uA, in one Icarus run. The plot needs matplotlib on `PYTHONPATH`. The target exits non-zero when any instance misses the specification's +-50 mV, after it has written the report. On the test input tests/cases/model_trim_values.csv (made-up figures) it took 21 s of wall time and 36 s of CPU time on two jobs. Note that the sample rows must list each sample in values.csv, so a row with a statistic (such as sigma) does not serve, and the script stops with a message that says so. On the values of the CI run of commit c14ef5b it took 19 s of wall time and 36 s of CPU time, and 0 of the 3000 checks (500 instances, three corners, two loads) fell outside +-50 mV; the post-trim error of the model lay between -27.9 and +17.3 mV (sweeps/model_trim.rst and the datasheet's section on the real-number model).

## Simulation cost

The CI run of commit c14ef5b (`.ci/run` on a fresh clone with an empty HOME: build, tests and the four configurations, on this machine with 8 cores and nothing else running) took 40 minutes 17 seconds of wall time and 268 CPU minutes (16,003 s of user time and 71 s of system time, from `/usr/bin/time -v`). Its verdicts were SIGNOFF PASS for the macro (66 of 66 rows, 3 of 3 faults) and for the three drawn blocks. That is 68 CPU minutes over the 200 of the budget, and a machine with 2 cores would need about 134 minutes, over the 120 in which CI must finish; it stands in signoff/pending as ci_time. The CI run of commit 4e3684f (same circuits, benches and rows; documents and signoff/pending changed) printed the same table and the same verdicts and took 36 minutes 17 seconds of wall time and 243 CPU minutes (14,545 s of user time and 61 s of system time), with nothing else running; a machine with 2 cores would need about 122 minutes. In the run of commit c14ef5b the spans of the run folders of the macro's configuration add up to 264 CPU minutes:

| Bench | Runs | CPU minutes |
|---|---|---|
| trim | 31 | 136.0 |
| settle | 3 | 21.9 |
| line | 3 | 21.0 |
| load_step | 3 | 16.5 |
| ripple | 3 | 11.3 |
| pump | 2 | 10.3 |
| regulation | 3 | 9.4 |
| comparator_offset | 30 | 8.9 |
| model | 3 | 6.4 |
| cosim | 1 | 4.8 |
| efficiency, divider, supply, skip_driver, comparator, flow, controller, divider_ratio, tap_selector, logic_bench, reset_test | 1 to 30 each | 17.5 together |

The faults took 323 s of wall time. The trim testbench holds more than half of the run. The trim testbench took 110 CPU minutes in the CI run of commit e643bc2, whose trim decks differ only in the sizes of the divider's four bottom capacitors, and the model bench's typical run took 234 s in place of the 206 s measured before, so this machine ran about 15 to 24 % slower than in those runs; at their speed the whole run would take about 220 CPU minutes, still over the budget. Since that run the model bench (6.4 CPU minutes), the comparator and divider samples at every corner (9.5), the controller's flow (1.2) and the planted faults (323 s of wall time, CPU not measured apart) were added, as the model, controller and fault parts of the specification call for.

The CPU time of a whole-macro transient goes into the MOS models (PSP103 through OSDI, about 6 us for each device and Newton iteration), so it scales with the number of MOS and hardly with the time step. A 0.3 us untrimmed trim deck at typical spent 35.3 of its 40.5 s in the matrix load (16,028 Newton iterations, 2,259 equations). Setting a maximum time step of 0.5 or 1 ns removed 40 % of the time points but only 7 to 9 % of the CPU time, and moved the mean valley by 1 to 2 mV, so the benches keep ngspice's default. Trapezoidal integration saved 4 %, and gear is kept.

The table gives the cost of the trim testbench at typical (one ngspice thread, extracted comparator, divider and tap selector, nominal sample) before and after the changes made for the CI budget. Both runs are `signoff sim signoff/chargepump.toml trim --corner typical --samples 0` on this machine while other simulations shared it, and the CPU times are the spans of each deck's files:

| Deck | Before: simulated, CPU | Before: CPU min/us | After: simulated, CPU | After: CPU min/us |
|---|---|---|---|---|
| search (test mode) | 0.8 us, 103 s | 2.15 | 0.8 us, 80 s | 1.67 |
| check at the corner | 2.2 us, 300 s | 2.27 | 1.6 us, 152 s | 1.58 |
| untrimmed check | 1.0 us, 163 s | 2.72 | 0.75 us, 77 s | 1.71 |

The cost per microsecond fell by about 28 % because the selector extracts to 184 MOS in place of 232 (predecoded, one NAND2 and one inverter a leaf) and the bench pins that reach only the controller (RST_N, TRIM, CODE, DONE) lost their kit buffers, 40 MOS in all. The simulated time fell because the check runs loaded first (eight loaded skip cycles, then two no-load cycles at fast_hot after the load is released), the untrimmed window spans one 0.5 us pattern of its valleys, and the search, which runs at typical in test mode whatever the corner, is simulated once for each sample and taken by the other two corners from the run's search cache when their deck is the same. The settle testbench stops at 2.6 us in place of 4.0 us.

Two earlier CI runs of commit e643bc2, before the model, the controller's benches and the faults were added, took 28 minutes 12 seconds and 26 minutes 34 seconds of wall time and 211 and 200 CPU minutes, with the trim testbench at 110 CPU minutes of run-folder spans. Its 30 checks simulate 1.6 us each at about 1.6 to 2.1 CPU minutes per us, bound by the MOS evaluations of the whole macro. Shorter windows were not taken, because the valleys still drift by a few mV while the tap string relaxes, so a window that ends earlier reads a slightly better figure.

## Real-number model

model/chargepump_model.sv is a real-number SystemVerilog model of the macro. It steps VOUT by (V_OC - VOUT) / (R_OUT f C_total) at the falling clock edge after each "low" decision, with R_OUT = sqrt(R_SSL^2 + R_FSL^2), and drains the load and the divider between events. It reads its block figures from a parameter file of "name = value" lines in SI units.

The command bench `model` (scripts/model_bench.py) writes that file at each corner from block simulations at the same corner, in its run folder as model.params, and prints each figure:

| Figure | How it is simulated |
|---|---|
| v_oc_v, r_out_kohm | pump with the real skip_driver, pumping every cycle, output held through 100 Ohm at 3.1 V and then 2.9 V; the mean output current over ten whole cycles at each level gives R_OUT as the slope and V_OC as the level of zero current on that line |
| r_ssl_kohm, r_fsl_kohm | R_SSL is the sum of 1 / (f C) over the three flying capacitors, each ramped at the corner with the sizes that the pump netlist gives; R_FSL = sqrt(R_OUT^2 - R_SSL^2), and the bench fails when R_SSL is not below R_OUT |
| c_total_pf | the four 70.7 um cap_cmim of the load, the divider with the selector and the comparator in reset and the 60 fF wire estimate, and the idle pump after it has pumped, each from a 100 mV ramp up and down |
| offset_mv, delay_ns | benches/comparator.sp on the comparator alone (offset and resolve time at 1 mV) |
| i_div_ua, vth0_v to vth15_v | benches/divider_ratio.sp, an operating point at 3.0 V with the selector and the comparator as the load; vthK_v = VREF / ratio K |

At typical the bench also runs benches/regulation.sp (untrimmed code, 20 uA, start at 2.95 V) and the model in Icarus under the same pins and load, and prints mean_error_mv, the model's mean output minus the transistors' over 0.4 to 1.4 us. Every figure has a row of the project's own at the three corners, so a trim of model instances can read them from spec/values.csv by row name.

Run it at one corner with

    signoff sim signoff/chargepump.toml model --corner typical --samples 0 -j 1

The table gives the figures of three such runs, one a corner, with the pump and skip_driver as schematics and the comparator, divider and tap selector extracted:

| Figure | typical | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| v_oc_v | 4.810 | 4.138 | 5.313 | V |
| r_ssl_kohm | 8.667 | 7.882 | 9.625 | kOhm |
| r_fsl_kohm | 10.45 | 10.19 | 9.62 | kOhm |
| r_out_kohm | 13.58 | 12.89 | 13.61 | kOhm |
| c_total_pf | 31.10 | 34.16 | 28.03 | pF |
| offset_mv | 0.190 | 0.454 | 0.128 | mV |
| delay_ns | 1.669 | 2.356 | 1.316 | ns |
| i_div_ua | 4.047 | 3.715 | 4.445 | uA |
| vth0_v | 2.8837 | 2.8841 | 2.8811 | V |
| vth8_v | 3.0000 | 3.0002 | 2.9976 | V |
| vth15_v | 3.0995 | 3.0994 | 3.0973 | V |
| mean_error_mv | 3.87 | | | mV |

V_OC is the end of a straight line through 2.9 and 3.1 V, so it lies above the pump's own open-circuit level (3.91 V at slow_cold in the pump testbench). R_OUT is the slope at the regulated level, which is steeper than the 3.0 to 3.4 V chord of the pump testbench (11.65 kOhm at slow_cold). In the agreement run both outputs regulate with single pump cycles about 55 ns apart. The model's step is instant at the falling edge, while the transistors' output rises over the 5 ns of CK1, and the transistors' droop is about 20 % faster. Most of that is the harness's sink, which drew 24.5 uA at 3.0 V when set to 20 uA in an operating point of the sink alone at typical, while the model drains exactly 20 uA. The model's valleys sit about 7 mV higher and its mean 3.9 mV higher (CI run of commit c14ef5b; 3.6 mV in single runs before the divider's bottom capacitors were re-split).

One run of the bench took 59 to 62 s of CPU time at slow_cold and fast_hot and 206 s at typical (user time of `signoff sim`), where the regulation deck takes 145 s and the pump, capacitance, comparator and divider decks 23, 2, 31 and 1 s (spans of their files in the typical run folder).

The comparator's offset and the divider's code-8 threshold also run ten fixed-seed samples at each corner, for the sigma rows and for the model's trim. The sample runs use benches/comparator_offset.sp, the comparator testbench's offset ramp (+-15 mV at 0.5 mV a cycle) without its two decision runs, about 20 s of CPU time a run against 36 s for the whole comparator testbench, and benches/divider_ratio.sp, which takes the ratios from an operating point in about 1 s a run. Rows comparator_offset_each and divider_vth8_each judge every sample at every corner, so that spec/values.csv lists each sample by number. The same sample number draws the same mismatch at every corner. In the CI run of commit c14ef5b the sigmas were:

| Sigma of 10 samples | typical | slow_cold | fast_hot |
|---|---|---|---|
| comparator_offset offset_mv | 2.73 mV | 2.81 mV | 2.77 mV |
| divider_ratio vth8_mv | 2.04 mV | 2.04 mV | 2.04 mV |

No sample printed the no-flip value 99, and the offsets lay between -6.0 and 3.1 mV at typical. The shifts from typical over the ten samples (sweeps/model_trim.rst, from the same run) were +0.05 and +0.16 mV on average with 0.42 and 0.28 mV of spread between samples for the offset at slow_cold and fast_hot, and +0.16 and -2.46 mV with under 0.01 mV of spread for the code-8 threshold. The divider's sigma was 2.63 mV in the CI run of commit 947e732; the bottom capacitors of the divider were re-split since, which changed the layout and the order of the extracted devices, so the same seeds draw other mismatch for each resistor.

## Controller flow

The trim controller is placed and routed by the stock OpenROAD-flow-scripts (ORFS) flow for ihp-sg13g2, which one script runs:

    make flow

`make flow` calls `python3 scripts/flow.py`, which empties build/flow/, runs the flow there on two threads with flow/config.mk and flow/trim_controller.sdc, and leaves `$FLOW_HOME` untouched. After the route it loads 6_final.odb again in OpenROAD (flow/timing.tcl), once for each corner with only that corner's Liberty, extracts the wires with the flow's OpenRCX rules, reads the committed SDC with its 5 % derate on cell and net delays, and checks that every path is constrained. It prints the worst of the setup and hold slack at each corner (recovery and removal included) and the sum of the detailed router's DRC violations, the antenna nets of the last antenna check, and the max slew, capacitance and fanout violations of the final report. A missing report, an unparsed line or a failed step ends the script with an error and no figure. The `flow` bench of signoff/chargepump.toml runs the same script in its own run folder. `make flow-plot` redraws doc/plots/layout_trim_controller.png from 6_final.gds.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast (1.08 V 125 C, 1.32 V -40 C) | the flow repairs setup and hold at both corners |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | covers the corner scaling of the extraction below |
| CTS_CLUSTER_SIZE, CTS_CLUSTER_DIAMETER, CTS_BUF_DISTANCE | 8, 60 um, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | Metal1 to Metal5 at 0.48 um in x and 0.42 um in y | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | shorter routing with the tracks above |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells after the detailed route |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 | 63 cells after synthesis fit a 59 x 57 um core |
| NUM_CORES | 2 | the machine is shared |

The flow's extraction rules hold one nominal model. The kit's min and max OpenRCX rule sets lie about 17 % from nominal in wire resistance and 11 % in capacitance, so the timing scales the nominal extraction up by these amounts at the slow corner and down at the fast corner.

The port delays count from the clock at the controller's clk pin, because the skip driver and the comparator take the same macro CLK net and not the controller's clock tree. The clock has 0.2 ns of setup and 0.05 ns of hold uncertainty.

| Port | Driver or load | Input or output delay (min, max) | Assumption |
|---|---|---|---|
| clk | sg13g2_buf_4 | | 100 MHz, gated outside test mode |
| decide | sg13g2_nor2_1 | 0.3, 3.0 ns | the skip driver's NOR2 latch sets DECIDE after the comparator resolves (2.5 ns at most) |
| rst_n, test, trim[3:0] | sg13g2_buf_4 | 0.1, 2.0 ns | macro pins, buffered |
| sel[3:0] | 15 fF | 0.0, 2.0 ns | the selector's inverter and two predecode inputs with a short wire, decoded and settled within 2 ns |
| code[3:0], done | 20 fF | 0.0, 2.0 ns | macro pins and the chip's wire |

One run of `signoff sim signoff/chargepump.toml flow --corner typical --samples 0 -j 1` on a fresh clone with an empty HOME gave these figures, the same as an earlier run in the working tree (the databases of every step had equal hashes in both runs):

| Figure | Value |
|---|---|
| flow.slow_slack_ns | 0.1933 ns, the removal check of rst_n (setup 4.96 ns, hold 0.31 ns) |
| flow.fast_slack_ns | 0.1020 ns, the removal check of rst_n (setup 5.45 ns, hold 0.13 ns) |
| flow.violations | 0 |

The whole bench took 52 to 69 s of wall time and 63 to 83 s of CPU time (user and system, flow and both timing runs) on this shared machine, about 1.4 CPU minutes at most in CI. The flow's own steps account for about 30 s of it, and the rest is ORFS's make and tool start-up for each step. The flow's `make lvs` fails as installed and is not run, nor is a KLayout DRC of 6_final.gds. The macro's configuration has no timing check of its own, so the slack figures come from this script alone.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply. Inside the macro the pump, the driver and the comparator have straps of their own, which the supply ring joins; the efficiency testbench feeds them apart. |
| CLK | input | 100 MHz clock |
| VREF | input | 0.600 V reference |
| EN | input | runs the regulator |
| TEST | input | test mode: pump idle, controller clock running, overrides EN |
| RST_N | input | clears the search and DONE; a search starts when it rises with TEST high |
| TRIM[3:0] | input | fused code; SEL = TRIM XOR 1000, so blank fuses select the centre tap |
| CODE[3:0] | output | code to fuse, valid when DONE is high |
| DONE | output | search finished |
| VOUT | output | regulated 3.00 V |

## Trim procedure

1. Raise TEST and force 3.000 V on VOUT through at most 100 Ohm, with the load idle.
2. Once VOUT has settled, pulse RST_N low. The search starts at the first clock after RST_N rises and takes 64 clock cycles (640 ns).
3. When DONE is high, read CODE[3:0] and fuse it into TRIM[3:0].

The search returns the smallest code whose threshold is at or above 3.000 V (15 when none is), so the trimmed threshold lies 0 to 15 mV above 3.000 V. A new search needs a new RST_N pulse.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; chargepump.spice connects them |
| layout/ | one Magic Tcl script for each drawn block (comparator, divider, tap selector) |
| sweeps/ | the crossing configuration and the committed result tables of the sweeps |
| logic/ | trim controller and its d_cosim wrapper; logic/tests/ holds its self-checking testbench around the model and the reset test, run in Icarus |
| model/ | the real-number SystemVerilog model of the macro and its Icarus testbench for the agreement run |
| flow/ | ORFS configuration, constraints and timing script of the controller, run by scripts/flow.py |
| benches/ | ngspice decks, the shared harness and the trim bench template |
| scripts/ | valley finder, the closed-loop bench figures, the trim bench and its search cache, the layout rule script (LU.b and wide-line spacing), the EXTBlock step, the crossing table, the sigma study by device family, the model bench, the controller's testbench and reset-test runners, the flow script, the results-table generator and the datasheet plots (scripts/plot_datasheet.py writes doc/plots/ from a run's waveforms and needs matplotlib) |
| tests/ | tests of the project's own measurements and scripts; tests/faults/ holds the planted faults |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet with its plots, the design review table, and one note for each design failure met (doc/failures/) |
