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

The table is spec/table.md of the whole `signoff run signoff/chargepump.toml` in the CI run of commit dd98781 (`.ci/run` on a fresh clone with an empty HOME, this machine, 8 cores), with ten fixed-seed mismatch samples for the trim and sigma rows. That run ended SIGNOFF OPEN for the macro, whose two failed items stand in signoff/pending: the comparator's supply current and the supply current at 20 uA against the project's own rows. It ended SIGNOFF PASS for the three drawn blocks. The Netlist column names what each row ran on. "Extracted core" means the whole macro with the comparator, the divider and the tap selector simulated from their layouts (capacitance only) and the pump and skip_driver as schematics. "Extracted block" means a block testbench on the drawn block, and "schematic" a block testbench on the hand-written SPICE. signoff's own status says "on the schematic" for every row, because each run also holds cells without a layout (the pump, the skip_driver or the kit's standard cells).

Every closed-loop row ran with the cascoded load sink, which drew its setting within 0.05 % in the closed-loop testbenches and within 0.4 % in every trim sample (rows sink_*), and every corner's trim run simulated its own search. The trim testbench also holds the code that each sample's search found with settled taps and ramps the forced output through its threshold, and every found code flips 0.3 to 13.3 mV above 3.000 V (row trim_settled_flip). Several rows are met with little margin (the flips of samples 2 and 6 at 0.28 mV against 0 mV, known to 0.5 mV, and the tap lag 0.81 ns against 1 ns); the datasheet's section Known shortfalls lists them.

<!-- results table: begin -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Post-trim valley error, each sample trimmed at typical and 27 C, at 40 uA and at no load | at least -50, at most 50 | -28.548 | mV | slow_cold iload=4e-05 sample 2 | -28.548 | 20.959 | extracted core | met |
| Pre-trim valley sigma with the untrimmed code at 40 uA | at most 35 | 14.685 | mV | typical iload=4e-05, sigma of 10 samples | 14.685 | 14.685 | extracted core | met |
| Peak-to-peak output ripple at 1.32 V and 40 uA | at most 200 | 104.92 | mV | slow_cold iload=4e-05 vdd=1.32 | 71.848 | 104.92 | extracted core | met |
| Time from enable until the valley stays within 50 mV of its final value, 1.08 V, -40 C, 40 uA | at most 3 | 1.1671 | us | slow_cold iload=4e-05 temp=-40 vdd=1.08 | 0.8768 | 1.1671 | extracted core | met |
| Valley change for a load step from 0 to 40 uA | at least -40, at most 40 | -28.012 | mV | fast_hot iload=4e-05 | -28.012 | -25.523 | extracted core | met |
| Supply current with a 20 uA load | at most 300 | 156.31 | uA | typical iload=2e-05 | 156.31 | 156.31 | extracted core | met |
| Steady valley with the untrimmed code at 20 uA, typical corner | at least 2.95, at most 3.05 | 2.9823 | V | typical iload=2e-05 | 2.9823 | 2.9823 | extracted core | met |
| Steady valley with the untrimmed code at 20 uA, every corner | at least 2.95, at most 3.05 | 2.9823 | V | typical iload=2e-05 | 2.9823 | 2.9849 | extracted core | met |
| Forced-output level at which the comparator flips with the code that the controller found, minus 3.000 V | at least -15, at most 15 | 8.579 | mV | typical | 8.579 | 8.579 | extracted core | met |
| Model mean output minus transistor mean output at 20 uA | at least -25, at most 25 | -0.212 | mV | typical iload=2e-05 | -0.212 | -0.212 | model and extracted core | met |
| Failed checks in the self-checking bench of the trim controller around the model | at most 0 | 0 |  | typical | 0 | 0 | logic in Icarus | met |
| Trim cases that the self-checking bench ran | at least 16 | 25 |  | typical | 25 | 25 | logic in Icarus | met |
| Trim controller outputs that are unknown after reset, in Icarus | at most 0 | 0 |  | typical | 0 | 0 | logic in Icarus | met |
| Worst setup and hold slack of the routed controller at the slow corner with a 5% derate | at least 0 | 0.1933 | ns | typical | 0.1933 | 0.1933 | routed controller | met |
| Worst setup and hold slack of the routed controller at the fast corner with a 5% derate | at least 0 | 0.102 | ns | typical | 0.102 | 0.102 | routed controller | met |
| Routing and design-rule violations of the routed controller | at most 0 | 0 |  | typical | 0 | 0 | routed controller | met |
| Efficiency at 40 uA, typical corner | at least 45 | 37.716 | % | typical iload=4e-05 | 37.716 | 37.716 | extracted core | missed (stretch) |
| Valley change across the supply range 1.08 to 1.32 V at 20 uA | at least -20, at most 20 | -3.321 | mV | fast_hot iload=2e-05 | -3.321 | 0.407 | extracted core | met (stretch) |
| Steady valley with the untrimmed code at 20 uA after the supply steps to 1.32 V within the run | at least 2.95, at most 3.05 | 2.9811 | V | slow_cold iload=2e-05 | 2.9811 | 2.9822 | extracted core | met |
| Lowest valley after the supply steps from 1.08 to 1.32 V in 100 ns, minus the low-supply valley, at 20 uA | at least -50, at most 50 | -6.058 | mV | fast_hot iload=2e-05 | -6.058 | -4.606 | extracted core | met |
| Last minus first valley of the no-load window before the load step | at least -5, at most 5 | -1.652 | mV | fast_hot iload=4e-05 | -1.652 | 0.315 | extracted core | met |
| Flip level of the code that the search found, held with settled taps on a slow ramp of the forced output, minus 3.000 V, every sample | at least 0, at most 15 | 0.281 | mV | typical iload=4e-05 sample 2 | 0.281 | 13.275 | extracted core | met |
| Post-trim valley error at ss, 1.32 V and -40 C, each sample trimmed at typical and 27 C, at 40 uA and at no load | at least -50, at most 50 | -28.826 | mV | slow_cold iload=4e-05 sample 6 | -28.826 | 13.495 | extracted core | met |
| Load sink current minus its setting, the regulation testbench at 20 uA | at least -2, at most 2 | 0.04275 | % | fast_hot iload=2e-05 | 0.024 | 0.04275 | extracted core | met |
| Load sink current minus its setting, the ripple testbench at 1.32 V and 40 uA | at least -2, at most 2 | 0.019525 | % | fast_hot iload=4e-05 vdd=1.32 | 0.01295 | 0.019525 | extracted core | met |
| Load sink current minus its setting, the settle testbench's final window at 1.08 V, -40 C and 40 uA | at least -2, at most 2 | 0.023625 | % | fast_hot iload=4e-05 temp=-40 vdd=1.08 | 0.013225 | 0.023625 | extracted core | met |
| Load sink current minus its setting, the load_step testbench's loaded window at 40 uA | at least -2, at most 2 | 0.017925 | % | fast_hot iload=4e-05 | 0.012925 | 0.017925 | extracted core | met |
| Load sink current minus its setting, the supply testbench at 20 uA | at least -2, at most 2 | 0.0292 | % | typical iload=2e-05 | 0.0292 | 0.0292 | extracted core | met |
| Load sink current minus its setting, the efficiency testbench at 40 uA | at least -2, at most 2 | 0.0155 | % | typical iload=4e-05 | 0.0155 | 0.0155 | extracted core | met |
| Comparator strap current in the efficiency testbench at 40 uA, extracted core | at most 15 | 28.188 | uA | typical iload=4e-05 | 28.188 | 28.188 | extracted core | missed |
| Supply current with a 20 uA load, within the power budget of the efficiency row | at most 150 | 156.31 | uA | typical iload=2e-05 | 156.31 | 156.31 | extracted core | missed |
| Load sink current minus its setting, the line testbench's low-supply window at 20 uA | at least -2, at most 2 | 0.04175 | % | fast_hot iload=2e-05 | 0.0237 | 0.04175 | extracted core | met |
| Load sink current minus its setting, the trim testbench's loaded window at 40 uA, every sample | at least -2, at most 2 | -0.3895 | % | typical iload=4e-05 sample 3 | -0.3895 | 0.374 | extracted core | met |
| Load sink current minus its setting, the pump testbench's start-up into 40 uA over its last 0.2 us | at least -2, at most 2 | 0.6245 | % | fast_hot | 0.103 | 0.6245 | schematic | met |
| Pump open-circuit output with the 30 pF load alone | at least 3.9 | 3.9028 | V | slow_cold | 3.9028 | 3.9028 | schematic | met |
| Pump output resistance from two held output levels | at most 12 | 11.621 | kOhm | slow_cold | 11.621 | 11.621 | schematic | met |
| Pump current into 3.0 V | at least 65 | 87.785 | uA | slow_cold | 87.785 | 87.785 | schematic | met |
| Pump current into 3.0 V | at most 216 | 169.27 | uA | fast_hot | 169.27 | 169.27 | schematic | met |
| Output step per pump cycle on 27 pF | at most 80 | 62.693 | mV | fast_hot | 62.693 | 62.693 | schematic | met |
| Charge flowing back from VOUT per cycle, share of the forward charge | at most 5 | 4.0694 | % | slow_cold | 4.0694 | 4.0694 | schematic | met |
| Fall of VOUT over the first ten pump cycles after 2 us with EN low and VOUT held at 3.0 V, into the load capacitor alone | at most 2 | 1.299 | mV | typical | 1.035 | 1.299 | schematic | met |
| Largest voltage between any two terminals of a pump device, bulk included, over start-up, no load and 40 uA | at most 3.3 | 2.7975 | V | fast_hot | 2.7975 | 2.7975 | schematic | met |
| Largest voltage between any two terminals of a pump device, bulk included, over the idle and the first burst after it | at most 3.3 | 2.6713 | V | fast_hot | 2.6713 | 2.6713 | schematic | met |
| Delay from CLK falling to CK1 rising | at most 2 | 0.7913 | ns | slow_cold | 0.3822 | 0.7913 | schematic | met |
| Worst 10 to 90% rise of CK1 and CK2 into the pump | at most 1.5 | 0.42064 | ns | fast_hot | 0.10685 | 0.42064 | schematic | met |
| Pump cycles missed or added against the captured decisions | at most 0 | 0 |  | typical | 0 | 0 | schematic | met |
| Time from CMPCLK rising to a resolved 1 mV decision | at most 2.5 | 2.1455 | ns | slow_cold | 1.1154 | 2.1455 | extracted block | met |
| Wrong decisions at 1 mV of input, both signs | at most 0 | 0 |  | typical | 0 | 0 | extracted block | met |
| Comparator offset sigma at the input, INP minus INN at the flip of a 0.5 mV per cycle ramp | at most 4 | 2.7681 | mV | typical, sigma of 10 samples | 2.7681 | 2.7681 | extracted block | met |
| Selector resistance from the selected tap to TAP, worst code | at most 5 | 2.9353 | kOhm | slow_cold | 0.68293 | 2.9353 | extracted block | met |
| Codes whose TAP is not the intended tap | at most 0 | 0 |  | typical | 0 | 0 | extracted block | met |
| Lag of the tap behind a 1.64 mV/ns output ramp, worst code | at least -1, at most 1 | 0.8075 | ns | slow_cold | -0.5158 | 0.8075 | extracted block | met |
| Sigma of the code-8 threshold at the output from divider mismatch alone | at most 3 | 1.8991 | mV | typical, sigma of 10 samples | 1.8991 | 1.8991 | extracted block | met |
| Mismatches of the controller in d_cosim against three stand-in thresholds, with a second and third search after new reset pulses | at most 0 | 0 |  | typical | 0 | 0 | logic in d_cosim | met |
| Comparator offset sigma at the input, INP minus INN at the flip of a 0.5 mV per cycle ramp, slow_cold | at most 4 | 3.4296 | mV | slow_cold, sigma of 10 samples | 3.4296 | 3.4296 | extracted block | met |
| Comparator offset sigma at the input, INP minus INN at the flip of a 0.5 mV per cycle ramp, fast_hot | at most 4 | 2.9024 | mV | fast_hot, sigma of 10 samples | 2.9024 | 2.9024 | extracted block | met |
| Sigma of the code-8 threshold at the output from divider mismatch alone, slow_cold | at most 3 | 1.8995 | mV | slow_cold, sigma of 10 samples | 1.8995 | 1.8995 | extracted block | met |
| Sigma of the code-8 threshold at the output from divider mismatch alone, fast_hot | at most 3 | 1.8905 | mV | fast_hot, sigma of 10 samples | 1.8905 | 1.8905 | extracted block | met |
| Comparator offset of each mismatch sample, INP minus INN at the flip of a 0.5 mV per cycle ramp | at least -12, at most 12 | -5.2044 | mV | fast_hot sample 9 | -5.2044 | 4.8752 | extracted block | met |
| Code-8 threshold at the output of each mismatch sample, from divider mismatch alone | at least 2976, at most 3024 | 3003.5 | mV | fast_hot sample 7 | 2997.6 | 3003.5 | extracted block | met |
| Model open-circuit level, the pump's output current at 2.9 and 3.1 V extrapolated to zero | at least 3.9 | 4.1204 | V | slow_cold iload=2e-05 | 4.1204 | 5.307 | model and extracted core | met |
| Model slow-switching resistance, the sum of 1 / (f C) over the three flying capacitors simulated at the corner | at most 12 | 9.6252 | kOhm | fast_hot iload=2e-05 | 7.8822 | 9.6252 | model and extracted core | met |
| Model fast-switching resistance, the part of R_OUT beyond R_SSL in quadrature | at most 15 | 10.346 | kOhm | typical iload=2e-05 | 9.6182 | 10.346 | model and extracted core | met |
| Model output resistance, the slope of the pump's output current between 2.9 and 3.1 V | at most 15 | 13.607 | kOhm | fast_hot iload=2e-05 | 12.814 | 13.607 | model and extracted core | met |
| Model output capacitance, the 30 pF cap_cmim load, the divider's speed-up capacitors, the idle pump and the wire | at least 27, at most 35 | 34.166 | pF | slow_cold iload=2e-05 | 28.046 | 34.166 | model and extracted core | met |
| Model comparator offset, INP minus INN at the flip, nominal devices | at least -3, at most 3 | 1.3779 | mV | typical iload=2e-05 | 0.4597 | 1.3779 | model and extracted core | met |
| Model comparator delay, from its clock rising to a resolved 1 mV decision | at most 2.5 | 2.1455 | ns | slow_cold iload=2e-05 | 1.1154 | 2.1455 | model and extracted core | met |
| Model divider current at 3.0 V, through the selector at code 0 | at least 3, at most 5 | 4.4473 | uA | fast_hot iload=2e-05 | 3.7154 | 4.4473 | model and extracted core | met |
| Model threshold of code 0, the output level at which tap 0 equals VREF | at least 2.869, at most 2.899 | 2.8874 | V | fast_hot iload=2e-05 | 2.8839 | 2.8874 | model and extracted core | met |
| Model threshold of code 1, the output level at which tap 1 equals VREF | at least 2.8835, at most 2.9135 | 2.9015 | V | fast_hot iload=2e-05 | 2.8984 | 2.9015 | model and extracted core | met |
| Model threshold of code 2, the output level at which tap 2 equals VREF | at least 2.898, at most 2.928 | 2.9156 | V | fast_hot iload=2e-05 | 2.9129 | 2.9156 | model and extracted core | met |
| Model threshold of code 3, the output level at which tap 3 equals VREF | at least 2.9125, at most 2.9425 | 2.9298 | V | fast_hot iload=2e-05 | 2.9275 | 2.9298 | model and extracted core | met |
| Model threshold of code 4, the output level at which tap 4 equals VREF | at least 2.927, at most 2.957 | 2.9439 | V | fast_hot iload=2e-05 | 2.942 | 2.9439 | model and extracted core | met |
| Model threshold of code 5, the output level at which tap 5 equals VREF | at least 2.9415, at most 2.9715 | 2.9581 | V | fast_hot iload=2e-05 | 2.9565 | 2.9581 | model and extracted core | met |
| Model threshold of code 6, the output level at which tap 6 equals VREF | at least 2.956, at most 2.986 | 2.9722 | V | fast_hot iload=2e-05 | 2.9711 | 2.9722 | model and extracted core | met |
| Model threshold of code 7, the output level at which tap 7 equals VREF | at least 2.9705, at most 3.0005 | 2.9864 | V | fast_hot iload=2e-05 | 2.9856 | 2.9864 | model and extracted core | met |
| Model threshold of code 8, the output level at which tap 8 equals VREF | at least 2.985, at most 3.015 | 3.0006 | V | fast_hot iload=2e-05 | 3.0001 | 3.0006 | model and extracted core | met |
| Model threshold of code 9, the output level at which tap 9 equals VREF | at least 2.9992, at most 3.0292 | 3.0145 | V | fast_hot iload=2e-05 | 3.0143 | 3.0145 | model and extracted core | met |
| Model threshold of code 10, the output level at which tap 10 equals VREF | at least 3.0134, at most 3.0434 | 3.0286 | V | slow_cold iload=2e-05 | 3.0285 | 3.0286 | model and extracted core | met |
| Model threshold of code 11, the output level at which tap 11 equals VREF | at least 3.0276, at most 3.0576 | 3.0428 | V | slow_cold iload=2e-05 | 3.0425 | 3.0428 | model and extracted core | met |
| Model threshold of code 12, the output level at which tap 12 equals VREF | at least 3.0418, at most 3.0718 | 3.0565 | V | fast_hot iload=2e-05 | 3.0565 | 3.0569 | model and extracted core | met |
| Model threshold of code 13, the output level at which tap 13 equals VREF | at least 3.056, at most 3.086 | 3.0706 | V | fast_hot iload=2e-05 | 3.0706 | 3.0712 | model and extracted core | met |
| Model threshold of code 14, the output level at which tap 14 equals VREF | at least 3.0702, at most 3.1002 | 3.0846 | V | fast_hot iload=2e-05 | 3.0846 | 3.0854 | model and extracted core | met |
| Model threshold of code 15, the output level at which tap 15 equals VREF | at least 3.0844, at most 3.1144 | 3.0988 | V | fast_hot iload=2e-05 | 3.0988 | 3.0996 | model and extracted core | met |
| Comparator decision noise at its input, the sampled kT/C of the pair's gates and the pair's noise over its integration time, estimate from .noise | at most 500 | 385.55 | uV | typical | 349.78 | 385.55 | extracted block | met |
| Noise at TAP from the divider and the selector at code 8, as the comparator's gate holds it through its sampling switch, estimate from .noise | at most 200 | 113.58 | uV | typical | 89.721 | 113.58 | extracted block | met |

<!-- results table: end -->

The three drawn blocks pass their own configurations (signoff/comparator.toml, signoff/divider.toml and signoff/tap_selector.toml: DRC, LVS, one row each on the extracted block, and the layout rule script) with SIGNOFF PASS in the same CI run. The block testbenches were also run once at four crossings of the specification's ranges (`make crossings`, sweeps/crossings.rst, made before the present selector, comparator and pump output stage and not run again as a whole). With the present pump, the pump testbench alone at two crossings (``signoff sim sweeps/crossings.toml pump --corner fast_low_supply,slow_mos_fast_passives``, schematic) misses its open-circuit row at fast_low_supply (3.843 V) and its output resistance row at slow_mos_fast_passives (13.75 kOhm), and these two stand in signoff/pending. Six resized pumps met both rows and were withdrawn, because each failed a closed-loop or first-burst row (doc/failures, "Open-circuit level and output resistance at the crossings"). The divider's speed-up capacitors were re-split for the crossings ("Divider tap lag left the window at the crossings") and made smaller once the selector's well moved to VREF, and with the present comparator on TAP the tap lag lies within -0.516 and 0.808 ns at the three corners and within -0.512 and 0.461 ns at the three crossings fast_low_supply, slow_mos_fast_passives and fast_mos_slow_passives, where the comparator resolves in at most 1.79 ns (divider and comparator testbenches, extracted blocks, ``signoff sim sweeps/crossings.toml comparator divider``).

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

The continuous integration script `.ci/run` builds the logic and the layouts, runs `make test`, then `signoff run` whole on every configuration in signoff/, and prints signoff/pending. The CI run of commit dd98781, whose figures the tables here give, took 22 minutes 41 seconds of wall time and 147.1 CPU minutes (8,783 s of user time and 46 s of system time, from `/usr/bin/time -v`) on 8 cores with nothing else running, within the 150 CPU minutes of this content's budget. The CI run of commit 8f3825c, with the same testbenches and runs, took 343.1 CPU minutes and 50 minutes 28 seconds a day earlier, when commit ecdb057 also took 267.9 CPU minutes against 164.6 recorded for it before, so this machine's speed moves by more than a factor of two between days, and ci_time stays in signoff/pending. The spans of the macro's run folders (wall time of each folder's files, one ngspice thread a run), added up by testbench, in CPU minutes:

| Testbench | Runs | CI run of ecdb057 | CI run of 8f3825c | CI run of dd98781 |
|---|---|---|---|---|
| trim | 30 | 121.5 | 208.3 | 83.9 |
| of which search, check, untrimmed | 30, 30, 10 | 47.2, 58.2, 15.9 | 57.9, 72.2, 18.1 | 24.9, 27.6, 8.3 |
| of which flip run, check at 1.32 V | 10, 10 | | 24.8, 35.2 | 9.2, 13.8 |
| settle | 3 | 15.9 | 21.4 | 9.7 |
| load_step | 3 | 12.6 | 17.6 | 7.2 |
| pump | 2 | 20.1 | 12.1 | 6.2 |
| ripple | 3 | 9.9 | 12.0 | 5.6 |
| regulation | 3 | 11.6 | 12.0 | 5.1 |
| line | 3 | 13.3 | 11.1 | 5.0 |
| comparator_offset | 30 | 13.1 | 7.3 | 3.8 |
| model | 3 | 9.6 | 6.9 | 3.4 |
| cosim | 1 | 6.8 | 5.9 | 2.6 |
| efficiency, supply, comparator, skip_driver, flow, controller, divider, tap_selector, divider_ratio, logic_bench, reset_test | 1 to 30 each | 20.3 | 16.3 | 7.6 |
| comparator_noise, tap_noise, pump_idle | 2 or 3 each | 0.9 | 0.6 | 0.4 |
| all run folders | | 255.4 | 331.7 | 140.5 |
| whole `.ci/run` (CPU time) | | 267.9 | 343.1 | 147.1 |

The first two runs were made on one day and the third on the next. Eight runs shared eight cores with signoff's own processes, and the same testbench moved by up to 40 % between two runs of one day (pump 20.1 against 12.1 minutes on the same netlist), so the spans rank the testbenches but do not measure them exactly, and runs of different days do not compare. A regulation testbench at typical run alone took 180 s of CPU time on commit ecdb057 and 188 s on commit 8f3825c.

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
| VREF | input | 0.600 V reference of the comparator, which also holds the tap selector's n-well and off gates and the n-well of the comparator's sampling switch on this input |
| EN | input | runs the regulator |
| TEST | input | test mode: pump idle, controller clock running, overrides EN |
| RST_N | input | clears the search and DONE; a search starts when it rises with TEST high |
| TRIM[3:0] | input | fused code; SEL = TRIM XOR 1000, so blank fuses select the centre tap |
| CODE[3:0] | output | code to fuse, valid when DONE is high |
| DONE | output | search finished |
| VOUT | output | regulated 3.00 V |

## Trim procedure

1. Raise TEST and force 3.000 V on VOUT through at most 100 Ohm, with the load idle.
2. Wait at least 3 us after TEST rises, so that the tap string settles from the comparator's first cycles, then pulse RST_N low. The search starts at the first clock after RST_N rises and takes 64 clock cycles (640 ns).
3. When DONE is high, read CODE[3:0] and fuse it into TRIM[3:0].

The search returns the smallest code whose threshold is at or above 3.000 V (15 when none is), so the trimmed threshold lies 0 to 15 mV above 3.000 V. The trim testbench checks this for every sample against the threshold of the found code with settled taps (row trim_settled_flip). A new search needs a new RST_N pulse.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; chargepump.spice connects them |
| layout/ | one Magic Tcl script for each drawn block (comparator, divider, tap selector) |
| sweeps/ | the crossing configuration and the committed result tables of the sweeps |
| logic/ | trim controller and its d_cosim wrapper; logic/tests/ holds its self-checking testbench around the model and the reset test, run in Icarus |
| model/ | the real-number SystemVerilog model of the macro and its Icarus testbench for the agreement run |
| flow/ | ORFS configuration, constraints and timing script of the controller, run by scripts/flow.py |
| benches/ | ngspice decks, the shared harness, the trim bench template and the fixed-code stand-in for the controller in its flip run |
| scripts/ | valley finder, the closed-loop bench figures, the trim bench, the layout rule script (LU.b and wide-line spacing), the EXTBlock step, the crossing table, the sigma study by device family, the model bench, the controller's testbench and reset-test runners, the flow script, the results-table generator and the datasheet plots (scripts/plot_datasheet.py writes doc/plots/ from a run's waveforms and needs matplotlib) |
| tests/ | tests of the project's own measurements and scripts; tests/faults/ holds the planted faults |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet with its plots, the verification guide, the design review table, and one note for each design failure met (doc/failures/) |
