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

The table is spec/table.md of the whole `signoff run signoff/chargepump.toml` in the CI run of commit 2f3c523 (`.ci/run` on a fresh clone with an empty HOME, this machine, 8 cores), with ten fixed-seed mismatch samples for the trim and sigma rows. That run ended SIGNOFF OPEN for the macro, whose one failed item, the drift row at slow_cold, stands in signoff/pending, and SIGNOFF PASS for the three drawn blocks. The Netlist column names what each row ran on. "Extracted core" means the whole macro with the comparator, the divider and the tap selector simulated from their layouts (capacitance only) and the pump and skip_driver as schematics. "Extracted block" means a block testbench on the drawn block, and "schematic" a block testbench on the hand-written SPICE. signoff's own status says "on the schematic" for every row, because each run also holds cells without a layout (the pump, the skip_driver or the kit's standard cells).

Every closed-loop row ran with the cascoded load sink, which drew its setting within 0.05 % in the closed-loop testbenches and within 0.4 % in every trim sample (rows sink_*), and every corner's trim run simulated its own search. Earlier CI runs, up to that of commit 26016a8, had a plain mirror that drew 46.9 uA when set to 40 uA, so their 40 uA figures differ from these.

<!-- results table: begin -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Post-trim valley error, each sample trimmed at typical and 27 C, at 40 uA and at no load | at least -50, at most 50 | -36.95 | mV | slow_cold iload=4e-05 sample 1 | -36.95 | 11.555 | extracted core | met |
| Pre-trim valley sigma with the untrimmed code at 40 uA | at most 35 | 18.473 | mV | typical iload=4e-05, sigma of 10 samples | 18.473 | 18.473 | extracted core | met |
| Peak-to-peak output ripple at 1.32 V and 40 uA | at most 200 | 109.19 | mV | slow_cold iload=4e-05 vdd=1.32 | 73.399 | 109.19 | extracted core | met |
| Time from enable until the valley stays within 50 mV of its final value, 1.08 V, -40 C, 40 uA | at most 3 | 1.297 | us | slow_cold iload=4e-05 temp=-40 vdd=1.08 | 0.9167 | 1.297 | extracted core | met |
| Valley change for a load step from 0 to 40 uA | at least -40, at most 40 | -28.975 | mV | slow_cold iload=4e-05 | -28.975 | -23.307 | extracted core | met |
| Supply current with a 20 uA load | at most 300 | 174.22 | uA | typical iload=2e-05 | 174.22 | 174.22 | extracted core | met |
| Steady valley with the untrimmed code at 20 uA, typical corner | at least 2.95, at most 3.05 | 2.9873 | V | typical iload=2e-05 | 2.9873 | 2.9873 | extracted core | met |
| Steady valley with the untrimmed code at 20 uA, every corner | at least 2.95, at most 3.05 | 2.9811 | V | slow_cold iload=2e-05 | 2.9811 | 2.9873 | extracted core | met |
| Forced-output level at which the comparator flips with the code that the controller found, minus 3.000 V | at least -15, at most 15 | 12.583 | mV | typical | 12.583 | 12.583 | extracted core | met |
| Model mean output minus transistor mean output at 20 uA | at least -25, at most 25 | 1.305 | mV | typical iload=2e-05 | 1.305 | 1.305 | model and extracted core | met |
| Failed checks in the self-checking bench of the trim controller around the model | at most 0 | 0 |  | typical | 0 | 0 | logic in Icarus | met |
| Trim cases that the self-checking bench ran | at least 16 | 25 |  | typical | 25 | 25 | logic in Icarus | met |
| Trim controller outputs that are unknown after reset, in Icarus | at most 0 | 0 |  | typical | 0 | 0 | logic in Icarus | met |
| Worst setup and hold slack of the routed controller at the slow corner with a 5% derate | at least 0 | 0.1933 | ns | typical | 0.1933 | 0.1933 | routed controller | met |
| Worst setup and hold slack of the routed controller at the fast corner with a 5% derate | at least 0 | 0.102 | ns | typical | 0.102 | 0.102 | routed controller | met |
| Routing and design-rule violations of the routed controller | at most 0 | 0 |  | typical | 0 | 0 | routed controller | met |
| Efficiency at 40 uA, typical corner | at least 45 | 35.892 | % | typical iload=4e-05 | 35.892 | 35.892 | extracted core | missed (stretch) |
| Valley change across the supply range 1.08 to 1.32 V at 20 uA | at least -20, at most 20 | -8.639 | mV | slow_cold iload=2e-05 | -8.639 | 0.609 | extracted core | met (stretch) |
| Steady valley with the untrimmed code at 20 uA after the supply steps to 1.32 V within the run | at least 2.95, at most 3.05 | 2.9714 | V | slow_cold iload=2e-05 | 2.9714 | 2.9862 | extracted core | met |
| Last minus first valley of the no-load window before the load step | at least -5, at most 5 | 1.261 | mV | typical iload=4e-05 | -0.397 | 1.261 | extracted core | met |
| Last minus first valley of the no-load window before the load step, at slow_cold | at least -5, at most 5 | 11.88 | mV | slow_cold iload=4e-05 | 11.88 | 11.88 | extracted core | missed |
| Load sink current minus its setting, the regulation testbench at 20 uA | at least -2, at most 2 | 0.0416 | % | fast_hot iload=2e-05 | 0.02555 | 0.0416 | extracted core | met |
| Load sink current minus its setting, the ripple testbench at 1.32 V and 40 uA | at least -2, at most 2 | 0.019 | % | fast_hot iload=4e-05 vdd=1.32 | 0.0131 | 0.019 | extracted core | met |
| Load sink current minus its setting, the settle testbench's final window at 1.08 V, -40 C and 40 uA | at least -2, at most 2 | 0.020575 | % | fast_hot iload=4e-05 temp=-40 vdd=1.08 | 0.01275 | 0.020575 | extracted core | met |
| Load sink current minus its setting, the load_step testbench's loaded window at 40 uA | at least -2, at most 2 | 0.0173 | % | fast_hot iload=4e-05 | 0.0103 | 0.0173 | extracted core | met |
| Load sink current minus its setting, the supply testbench at 20 uA | at least -2, at most 2 | 0.0322 | % | typical iload=2e-05 | 0.0322 | 0.0322 | extracted core | met |
| Load sink current minus its setting, the efficiency testbench at 40 uA | at least -2, at most 2 | 0.01585 | % | typical iload=4e-05 | 0.01585 | 0.01585 | extracted core | met |
| Load sink current minus its setting, the line testbench's low-supply window at 20 uA | at least -2, at most 2 | 0.03835 | % | fast_hot iload=2e-05 | 0.0161 | 0.03835 | extracted core | met |
| Load sink current minus its setting, the trim testbench's loaded window at 40 uA, every sample | at least -2, at most 2 | -0.3846 | % | typical iload=4e-05 sample 3 | -0.3846 | 0.3775 | extracted core | met |
| Load sink current minus its setting, the pump testbench's start-up into 40 uA over its last 0.2 us | at least -2, at most 2 | 0.65175 | % | fast_hot | 0.102 | 0.65175 | schematic | met |
| Pump open-circuit output with the 30 pF load alone | at least 3.9 | 3.9124 | V | slow_cold | 3.9124 | 3.9124 | schematic | met |
| Pump output resistance from two held output levels | at most 12 | 11.646 | kOhm | slow_cold | 11.646 | 11.646 | schematic | met |
| Pump current into 3.0 V | at least 65 | 88.334 | uA | slow_cold | 88.334 | 88.334 | schematic | met |
| Pump current into 3.0 V | at most 216 | 168.62 | uA | fast_hot | 168.62 | 168.62 | schematic | met |
| Output step per pump cycle on 27 pF | at most 80 | 62.452 | mV | fast_hot | 62.452 | 62.452 | schematic | met |
| Charge flowing back from VOUT per cycle, share of the forward charge | at most 5 | 3.3774 | % | slow_cold | 3.3774 | 3.3774 | schematic | met |
| Largest voltage between any two terminals of a pump device, bulk included, over start-up, no load and 40 uA | at most 3.3 | 2.8453 | V | fast_hot | 2.8453 | 2.8453 | schematic | met |
| Delay from CLK falling to CK1 rising | at most 2 | 0.8226 | ns | slow_cold | 0.3804 | 0.8226 | schematic | met |
| Worst 10 to 90% rise of CK1 and CK2 into the pump | at most 1.5 | 0.98662 | ns | slow_cold | 0.11163 | 0.98662 | schematic | met |
| Pump cycles missed or added against the captured decisions | at most 0 | 0 |  | typical | 0 | 0 | schematic | met |
| Time from CMPCLK rising to a resolved 1 mV decision | at most 2.5 | 2.3562 | ns | slow_cold | 1.3164 | 2.3562 | extracted block | met |
| Wrong decisions at 1 mV of input, both signs | at most 0 | 0 |  | typical | 0 | 0 | extracted block | met |
| Comparator offset sigma at the input, INP minus INN at the flip of a 0.5 mV per cycle ramp | at most 4 | 2.727 | mV | typical, sigma of 10 samples | 2.727 | 2.727 | extracted block | met |
| Selector resistance from the selected tap to TAP, worst code | at most 5 | 4.1599 | kOhm | slow_cold | 0.2295 | 4.1599 | extracted block | met |
| Codes whose TAP is not the intended tap | at most 0 | 0 |  | typical | 0 | 0 | extracted block | met |
| Lag of the tap behind a 1.64 mV/ns output ramp, worst code | at least -1, at most 1 | 0.7018 | ns | slow_cold | -0.6321 | 0.7018 | extracted block | met |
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
| Comparator decision noise at its input, the sampled kT/C of the pair's gates and the pair's noise over its integration time, estimate from .noise | at most 500 | 452.96 | uV | typical | 409.08 | 452.96 | extracted block | met |
| Noise at TAP from the divider and the selector at code 8, as the comparator's gate holds it through its sampling switch, estimate from .noise | at most 200 | 72.564 | uV | typical | 58.047 | 72.564 | extracted block | met |

<!-- results table: end -->

The three drawn blocks pass their own configurations (signoff/comparator.toml, signoff/divider.toml and signoff/tap_selector.toml: DRC, LVS, one row each on the extracted block, and the layout rule script) with SIGNOFF PASS in the same CI run. The block testbenches were also run once at four crossings of the specification's ranges (`make crossings`, sweeps/crossings.rst). The pump misses its open-circuit row at fast_low_supply (3.854 V) and its output resistance row at slow_mos_fast_passives (13.84 kOhm), and these two stand in signoff/pending. Three resized pumps met both rows and were withdrawn, because each failed the closed loop at slow_cold (doc/failures, "Open-circuit level and output resistance at the crossings"). The divider's speed-up capacitors were re-split for the crossings, and the tap lag now lies within -0.783 and 0.701 ns at the three corners and the four crossings ("Divider tap lag left the window at the crossings").

## Running it

You need the `signoff` command, which is the project's sign-off, together with ngspice 45, Verilator, Yosys, Magic, KLayout's Python module and the IHP SG13G2 kit under `$PDK_ROOT`.

Build the logic and the layouts first:

    make all

`make all` runs `make logic`, which builds the controller's d_cosim library with ngspice's vlnggen script and Verilator into build/logic/, and `make layout`, which runs the Magic script of each drawn block (layout/) and writes its GDS into build/layout/. The divider's GDS also gets the EXTBlock layer that Magic leaves out on rppd. Every closed-loop deck loads the d_cosim library, and the macro's configuration simulates the comparator, the divider and the tap selector from these layouts, so both must be built before any `signoff sim` or `signoff run`.

Run every configuration through the sign-off (the main job):

    signoff run signoff/chargepump.toml
    signoff run signoff/comparator.toml
    signoff run signoff/divider.toml
    signoff run signoff/tap_selector.toml

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in signoff/pending. To run one testbench at one corner while you work, use `signoff sim signoff/chargepump.toml BENCH --corner typical --samples 0`.

Run the project's own tests of its measurements and scripts:

    make test

The continuous integration script `.ci/run` builds the logic and the layouts, runs `make test`, then `signoff run` whole on every configuration in signoff/, and prints signoff/pending. The CI run of commit 2f3c523 took 29 minutes 47 seconds of wall time and 196.9 CPU minutes (11,759 s of user time and 57 s of system time, from `/usr/bin/time -v`) on 8 cores, within the budget of 200. The CI run of commit 5695268, which changed documents alone and printed the same table, took 32 minutes 56 seconds and 217.1 CPU minutes (12,970 s of user time and 58 s of system time), and the run of commit 584d8da, whose testbenches differed only in two short cuts worth about 4 CPU minutes, took 226. The CI run of commit 43c3c97, which moved two measurement helpers without changing a figure and printed the same table, took 26 minutes 16 seconds and 170.2 CPU minutes (10,163 s of user time and 49 s of system time). The same work therefore varies by up to 25 % between runs on this machine, and the budget of 200 is met in two of the three runs of the present testbenches. The figure stays in signoff/pending as ci_time until a run meets the 150 CPU minutes that the next change of the circuits aims at. The CPU minutes of the macro's run folders (the span of each folder's files, one ngspice thread a run), added up by testbench:

| Testbench | Runs in 2f3c523 | CI run of c14ef5b | CI run of 2f3c523 |
|---|---|---|---|
| trim | 30 | 136.0 | 90.3 |
| line | 3 | 21.0 | 18.4 |
| settle | 3 | 21.9 | 13.5 |
| load_step | 3 | 16.5 | 11.1 |
| pump | 2 | 10.3 | 9.2 |
| ripple | 3 | 11.3 | 8.3 |
| regulation | 3 | 9.4 | 8.3 |
| comparator_offset | 30 | 8.9 | 7.2 |
| model | 3 | 6.4 | 5.6 |
| cosim | 1 | 4.8 | 4.1 |
| efficiency, supply, comparator, skip_driver, flow, controller, divider, tap_selector, divider_ratio, logic_bench, reset_test | 1 to 30 each | 17.5 | 12.0 |
| comparator_noise, tap_noise | 2 each | not present | 0.2 |
| all run folders | | 264 | 188.0 |
| whole `.ci/run` | | 268 | 196.9 |

The verification guide (section Simulation cost) gives what changed for each testbench and the levers that were measured and not taken.

The sweeps and plots below are make targets that CI does not run, and their results are committed:

| Target | Job | Result |
|---|---|---|
| `make crossings` | block testbenches at four crossings of the specification's ranges (sweeps/crossings.toml) | sweeps/crossings.rst |
| `make sigma-study` | pre-trim sigma split by device family, ten fixed seeds for each family | sweeps/sigma_study.rst |
| `make model-trim` | trim of 500 model instances on the values of a CI run (needs matplotlib on `PYTHONPATH`) | sweeps/model_trim.rst, doc/plots/model_trim.png |
| `make flow-plot`, `make layout-plots` | layout pictures of the routed controller and of the drawn blocks | doc/plots/ |

`make flow` places and routes the controller with ORFS into build/flow/ and checks its timing at both corners. It runs the same script as the flow bench of the macro's configuration.

The testbenches, the real-number model and its trim, the controller's testbench, reset test and flow, and the CPU time of every bench are described in the user guide "Charge pump regulator verification" in doc/.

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
| scripts/ | valley finder, the closed-loop bench figures, the trim bench, the layout rule script (LU.b and wide-line spacing), the EXTBlock step, the crossing table, the sigma study by device family, the model bench, the controller's testbench and reset-test runners, the flow script, the results-table generator and the datasheet plots (scripts/plot_datasheet.py writes doc/plots/ from a run's waveforms and needs matplotlib) |
| tests/ | tests of the project's own measurements and scripts; tests/faults/ holds the planted faults |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet with its plots, the verification guide, the design review table, and one note for each design failure met (doc/failures/) |
