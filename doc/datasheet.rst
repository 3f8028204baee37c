Charge pump regulator datasheet
===============================

The macro makes a regulated 3.00 V from the 1.08 to 1.32 V core supply of an IHP SG13G2 chip, for the program and read-boost supply of an embedded EEPROM. A three-stage Pumping Gain Increase charge pump on sg13_hv with cap_cmim flying capacitors runs only in the clock cycles in which a double-tail latch comparator finds the divided output below VREF. The output is a sawtooth, and its lowest point in each skip cycle (the valley) is the regulated level. The production tester trims the divider tap once, which cancels the divider error and the comparator offset together.

The comparator, the divider and the tap selector are drawn in Magic and simulated from their layouts, extracted with capacitance only (the extracted core). The pump and the skip_driver are hand-written SPICE with estimated wire loads and cap_cmim bottom-plate parasitics, and the controller runs in d_cosim. Every figure below was simulated in ngspice 45 with the kit's models, and each table names the run that made it and the netlist it ran on.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - core supply of every block (the pump, the skip_driver and the comparator have straps of their own, joined by the macro's ring)
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - CLK
     - input
     - 100 MHz, CMOS levels, edges of 100 ps at the source
     - pump, comparator and controller clock
   * - VREF
     - input
     - 0.600 V, source impedance up to 10 kOhm with 1 pF
     - comparator reference, which also holds the tap selector's n-well and off gates, whose leakage draws 0.13 nA at typical and 4.9 nA at fast_hot (an operating point of a copy of the selector testbench, extracted, run outside CI), and the n-well of the comparator's sampling switch on this input (about 14 fF)
   * - EN
     - input
     - CMOS levels
     - high enables regulation
   * - TEST
     - input
     - CMOS levels
     - high selects test mode and overrides EN
   * - RST_N
     - input
     - CMOS levels, low for at least one CLK period
     - asynchronous reset of the controller, low clears DONE and the search
   * - TRIM[3:0]
     - input
     - CMOS levels, from the fuses
     - fused code, all zero selects the centre tap
   * - CODE[3:0]
     - output
     - CMOS levels, valid while DONE is high
     - code for the fuses, found in test mode
   * - DONE
     - output
     - CMOS levels
     - high when the search has ended
   * - VOUT
     - output, and input in test mode
     - 3.00 V, 0 to 40 uA, 30 pF of cap_cmim on the pin
     - regulated output; the tester forces 3.000 V here in test mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Clock CLK
     - 100 MHz
   * - Reference VREF
     - 0.600 V through 10 kOhm and 1 pF
   * - Load
     - 30 pF of cap_cmim and 0 to 40 uA
   * - Tester in test mode
     - 3.000 V on VOUT through 100 Ohm, 100 pF at the pin, load idle

Modes
-----

.. list-table::
   :header-rows: 1

   * - EN
     - TEST
     - Mode
     - Behaviour
   * - 1
     - 0
     - regulation
     - The comparator samples TAP against VREF at every rising edge of CLK, and each "low" decision fires one pump cycle in the following clock period. SEL is TRIM XOR 1000.
   * - 0
     - 0
     - disabled
     - The comparator clock and the pump stop, and VOUT is left to the load and the divider.
   * - either
     - 1
     - test
     - The pump is idle whatever EN is. The controller's clock runs, and after RST_N rises the controller searches the code on the comparator's decisions against the forced VOUT.

In regulation the output is a sawtooth. The valley (the lowest point of each skip cycle) is the regulated level, and the ripple is stated separately. The threshold of tap k is VREF divided by the tap's ratio, and one code step moves it by about 14.5 mV, with code 0 the lowest.

Trim procedure
--------------

The trim cancels the divider's ratio error and the comparator's offset together, and it is run once on the tester at 27 C and typical supply.

1. Hold the load idle, set TEST high and force 3.000 V on VOUT through at most 100 Ohm.
2. Wait at least 3 us, so that the tap string settles from the comparator's first cycles, then pulse RST_N low for at least one CLK period while CLK runs at 100 MHz.
3. Wait for DONE to rise, 64 clock cycles after RST_N rises (about 0.64 us after the forced level has settled). The controller tests one bit every 16 cycles, MSB first.
4. Read CODE[3:0] and fuse it into TRIM[3:0].
5. Set TEST low and EN high. The part now regulates on the tap that the search found.

The search returns the smallest code whose threshold is at or above the forced 3.000 V, and 15 when every threshold is below it, so the threshold of the result lies 0 to one code step above 3.000 V. CODE is the result XOR 1000, because all-zero fuses must select the centre tap. A new RST_N pulse starts a new search, and TEST falling ends the search and returns SEL to the fused code.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Resistors, capacitors
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typ
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

Results
-------

The table is spec/table.md of the whole sign-off run (`signoff run signoff/chargepump.toml`) in the CI run of commit dd98781 on this machine (8 cores), with ten fixed-seed mismatch samples for the trim and sigma rows. The two missed rows of that run, the comparator's supply current and the supply current at 20 uA, are the project's own and stand in signoff/pending (see Known shortfalls). "Where" names the corner and sample of the worst value. In the Netlist column, "extracted core" is the whole macro with the drawn blocks extracted and the pump and skip_driver as schematics, "extracted block" a block testbench on its drawn block, and "schematic" a block testbench on hand-written SPICE.

.. results table: begin

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Netlist
     - Status
   * - Post-trim valley error, each sample trimmed at typical and 27 C, at 40 uA and at no load
     - at least -50, at most 50
     - -28.548
     - mV
     - slow_cold iload=4e-05 sample 2
     - extracted core
     - met
   * - Pre-trim valley sigma with the untrimmed code at 40 uA
     - at most 35
     - 14.685
     - mV
     - typical iload=4e-05, sigma of 10 samples
     - extracted core
     - met
   * - Peak-to-peak output ripple at 1.32 V and 40 uA
     - at most 200
     - 104.92
     - mV
     - slow_cold iload=4e-05 vdd=1.32
     - extracted core
     - met
   * - Time from enable until the valley stays within 50 mV of its final value, 1.08 V, -40 C, 40 uA
     - at most 3
     - 1.1671
     - us
     - slow_cold iload=4e-05 temp=-40 vdd=1.08
     - extracted core
     - met
   * - Valley change for a load step from 0 to 40 uA
     - at least -40, at most 40
     - -28.012
     - mV
     - fast_hot iload=4e-05
     - extracted core
     - met
   * - Supply current with a 20 uA load
     - at most 300
     - 156.31
     - uA
     - typical iload=2e-05
     - extracted core
     - met
   * - Steady valley with the untrimmed code at 20 uA, typical corner
     - at least 2.95, at most 3.05
     - 2.9823
     - V
     - typical iload=2e-05
     - extracted core
     - met
   * - Steady valley with the untrimmed code at 20 uA, every corner
     - at least 2.95, at most 3.05
     - 2.9823
     - V
     - typical iload=2e-05
     - extracted core
     - met
   * - Forced-output level at which the comparator flips with the code that the controller found, minus 3.000 V
     - at least -15, at most 15
     - 8.579
     - mV
     - typical
     - extracted core
     - met
   * - Model mean output minus transistor mean output at 20 uA
     - at least -25, at most 25
     - -0.212
     - mV
     - typical iload=2e-05
     - model and extracted core
     - met
   * - Failed checks in the self-checking bench of the trim controller around the model
     - at most 0
     - 0
     -
     - typical
     - logic in Icarus
     - met
   * - Trim cases that the self-checking bench ran
     - at least 16
     - 25
     -
     - typical
     - logic in Icarus
     - met
   * - Trim controller outputs that are unknown after reset, in Icarus
     - at most 0
     - 0
     -
     - typical
     - logic in Icarus
     - met
   * - Worst setup and hold slack of the routed controller at the slow corner with a 5% derate
     - at least 0
     - 0.1933
     - ns
     - typical
     - routed controller
     - met
   * - Worst setup and hold slack of the routed controller at the fast corner with a 5% derate
     - at least 0
     - 0.102
     - ns
     - typical
     - routed controller
     - met
   * - Routing and design-rule violations of the routed controller
     - at most 0
     - 0
     -
     - typical
     - routed controller
     - met
   * - Efficiency at 40 uA, typical corner
     - at least 45
     - 37.716
     - %
     - typical iload=4e-05
     - extracted core
     - missed (stretch)
   * - Valley change across the supply range 1.08 to 1.32 V at 20 uA
     - at least -20, at most 20
     - -3.321
     - mV
     - fast_hot iload=2e-05
     - extracted core
     - met (stretch)
   * - Steady valley with the untrimmed code at 20 uA after the supply steps to 1.32 V within the run
     - at least 2.95, at most 3.05
     - 2.9811
     - V
     - slow_cold iload=2e-05
     - extracted core
     - met
   * - Lowest valley after the supply steps from 1.08 to 1.32 V in 100 ns, minus the low-supply valley, at 20 uA
     - at least -50, at most 50
     - -6.058
     - mV
     - fast_hot iload=2e-05
     - extracted core
     - met
   * - Last minus first valley of the no-load window before the load step
     - at least -5, at most 5
     - -1.652
     - mV
     - fast_hot iload=4e-05
     - extracted core
     - met
   * - Flip level of the code that the search found, held with settled taps on a slow ramp of the forced output, minus 3.000 V, every sample
     - at least 0, at most 15
     - 0.281
     - mV
     - typical iload=4e-05 sample 2
     - extracted core
     - met
   * - Post-trim valley error at ss, 1.32 V and -40 C, each sample trimmed at typical and 27 C, at 40 uA and at no load
     - at least -50, at most 50
     - -28.826
     - mV
     - slow_cold iload=4e-05 sample 6
     - extracted core
     - met
   * - Load sink current minus its setting, the regulation testbench at 20 uA
     - at least -2, at most 2
     - 0.04275
     - %
     - fast_hot iload=2e-05
     - extracted core
     - met
   * - Load sink current minus its setting, the ripple testbench at 1.32 V and 40 uA
     - at least -2, at most 2
     - 0.019525
     - %
     - fast_hot iload=4e-05 vdd=1.32
     - extracted core
     - met
   * - Load sink current minus its setting, the settle testbench's final window at 1.08 V, -40 C and 40 uA
     - at least -2, at most 2
     - 0.023625
     - %
     - fast_hot iload=4e-05 temp=-40 vdd=1.08
     - extracted core
     - met
   * - Load sink current minus its setting, the load_step testbench's loaded window at 40 uA
     - at least -2, at most 2
     - 0.017925
     - %
     - fast_hot iload=4e-05
     - extracted core
     - met
   * - Load sink current minus its setting, the supply testbench at 20 uA
     - at least -2, at most 2
     - 0.0292
     - %
     - typical iload=2e-05
     - extracted core
     - met
   * - Load sink current minus its setting, the efficiency testbench at 40 uA
     - at least -2, at most 2
     - 0.0155
     - %
     - typical iload=4e-05
     - extracted core
     - met
   * - Comparator strap current in the efficiency testbench at 40 uA, extracted core
     - at most 15
     - 28.188
     - uA
     - typical iload=4e-05
     - extracted core
     - missed
   * - Supply current with a 20 uA load, within the power budget of the efficiency row
     - at most 150
     - 156.31
     - uA
     - typical iload=2e-05
     - extracted core
     - missed
   * - Load sink current minus its setting, the line testbench's low-supply window at 20 uA
     - at least -2, at most 2
     - 0.04175
     - %
     - fast_hot iload=2e-05
     - extracted core
     - met
   * - Load sink current minus its setting, the trim testbench's loaded window at 40 uA, every sample
     - at least -2, at most 2
     - -0.3895
     - %
     - typical iload=4e-05 sample 3
     - extracted core
     - met
   * - Load sink current minus its setting, the pump testbench's start-up into 40 uA over its last 0.2 us
     - at least -2, at most 2
     - 0.6245
     - %
     - fast_hot
     - schematic
     - met
   * - Pump open-circuit output with the 30 pF load alone
     - at least 3.9
     - 3.9028
     - V
     - slow_cold
     - schematic
     - met
   * - Pump output resistance from two held output levels
     - at most 12
     - 11.621
     - kOhm
     - slow_cold
     - schematic
     - met
   * - Pump current into 3.0 V
     - at least 65
     - 87.785
     - uA
     - slow_cold
     - schematic
     - met
   * - Pump current into 3.0 V
     - at most 216
     - 169.27
     - uA
     - fast_hot
     - schematic
     - met
   * - Output step per pump cycle on 27 pF
     - at most 80
     - 62.693
     - mV
     - fast_hot
     - schematic
     - met
   * - Charge flowing back from VOUT per cycle, share of the forward charge
     - at most 5
     - 4.0694
     - %
     - slow_cold
     - schematic
     - met
   * - Fall of VOUT over the first ten pump cycles after 2 us with EN low and VOUT held at 3.0 V, into the load capacitor alone
     - at most 2
     - 1.299
     - mV
     - typical
     - schematic
     - met
   * - Largest voltage between any two terminals of a pump device, bulk included, over start-up, no load and 40 uA
     - at most 3.3
     - 2.7975
     - V
     - fast_hot
     - schematic
     - met
   * - Largest voltage between any two terminals of a pump device, bulk included, over the idle and the first burst after it
     - at most 3.3
     - 2.6713
     - V
     - fast_hot
     - schematic
     - met
   * - Delay from CLK falling to CK1 rising
     - at most 2
     - 0.7913
     - ns
     - slow_cold
     - schematic
     - met
   * - Worst 10 to 90% rise of CK1 and CK2 into the pump
     - at most 1.5
     - 0.42064
     - ns
     - fast_hot
     - schematic
     - met
   * - Pump cycles missed or added against the captured decisions
     - at most 0
     - 0
     -
     - typical
     - schematic
     - met
   * - Time from CMPCLK rising to a resolved 1 mV decision
     - at most 2.5
     - 2.1455
     - ns
     - slow_cold
     - extracted block
     - met
   * - Wrong decisions at 1 mV of input, both signs
     - at most 0
     - 0
     -
     - typical
     - extracted block
     - met
   * - Comparator offset sigma at the input, INP minus INN at the flip of a 0.5 mV per cycle ramp
     - at most 4
     - 2.7681
     - mV
     - typical, sigma of 10 samples
     - extracted block
     - met
   * - Selector resistance from the selected tap to TAP, worst code
     - at most 5
     - 2.9353
     - kOhm
     - slow_cold
     - extracted block
     - met
   * - Codes whose TAP is not the intended tap
     - at most 0
     - 0
     -
     - typical
     - extracted block
     - met
   * - Lag of the tap behind a 1.64 mV/ns output ramp, worst code
     - at least -1, at most 1
     - 0.8075
     - ns
     - slow_cold
     - extracted block
     - met
   * - Sigma of the code-8 threshold at the output from divider mismatch alone
     - at most 3
     - 1.8991
     - mV
     - typical, sigma of 10 samples
     - extracted block
     - met
   * - Mismatches of the controller in d_cosim against three stand-in thresholds, with a second and third search after new reset pulses
     - at most 0
     - 0
     -
     - typical
     - logic in d_cosim
     - met
   * - Comparator offset sigma at the input, INP minus INN at the flip of a 0.5 mV per cycle ramp, slow_cold
     - at most 4
     - 3.4296
     - mV
     - slow_cold, sigma of 10 samples
     - extracted block
     - met
   * - Comparator offset sigma at the input, INP minus INN at the flip of a 0.5 mV per cycle ramp, fast_hot
     - at most 4
     - 2.9024
     - mV
     - fast_hot, sigma of 10 samples
     - extracted block
     - met
   * - Sigma of the code-8 threshold at the output from divider mismatch alone, slow_cold
     - at most 3
     - 1.8995
     - mV
     - slow_cold, sigma of 10 samples
     - extracted block
     - met
   * - Sigma of the code-8 threshold at the output from divider mismatch alone, fast_hot
     - at most 3
     - 1.8905
     - mV
     - fast_hot, sigma of 10 samples
     - extracted block
     - met
   * - Comparator offset of each mismatch sample, INP minus INN at the flip of a 0.5 mV per cycle ramp
     - at least -12, at most 12
     - -5.2044
     - mV
     - fast_hot sample 9
     - extracted block
     - met
   * - Code-8 threshold at the output of each mismatch sample, from divider mismatch alone
     - at least 2976, at most 3024
     - 3003.5
     - mV
     - fast_hot sample 7
     - extracted block
     - met
   * - Model open-circuit level, the pump's output current at 2.9 and 3.1 V extrapolated to zero
     - at least 3.9
     - 4.1204
     - V
     - slow_cold iload=2e-05
     - model and extracted core
     - met
   * - Model slow-switching resistance, the sum of 1 / (f C) over the three flying capacitors simulated at the corner
     - at most 12
     - 9.6252
     - kOhm
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model fast-switching resistance, the part of R_OUT beyond R_SSL in quadrature
     - at most 15
     - 10.346
     - kOhm
     - typical iload=2e-05
     - model and extracted core
     - met
   * - Model output resistance, the slope of the pump's output current between 2.9 and 3.1 V
     - at most 15
     - 13.607
     - kOhm
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model output capacitance, the 30 pF cap_cmim load, the divider's speed-up capacitors, the idle pump and the wire
     - at least 27, at most 35
     - 34.166
     - pF
     - slow_cold iload=2e-05
     - model and extracted core
     - met
   * - Model comparator offset, INP minus INN at the flip, nominal devices
     - at least -3, at most 3
     - 1.3779
     - mV
     - typical iload=2e-05
     - model and extracted core
     - met
   * - Model comparator delay, from its clock rising to a resolved 1 mV decision
     - at most 2.5
     - 2.1455
     - ns
     - slow_cold iload=2e-05
     - model and extracted core
     - met
   * - Model divider current at 3.0 V, through the selector at code 0
     - at least 3, at most 5
     - 4.4473
     - uA
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 0, the output level at which tap 0 equals VREF
     - at least 2.869, at most 2.899
     - 2.8874
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 1, the output level at which tap 1 equals VREF
     - at least 2.8835, at most 2.9135
     - 2.9015
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 2, the output level at which tap 2 equals VREF
     - at least 2.898, at most 2.928
     - 2.9156
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 3, the output level at which tap 3 equals VREF
     - at least 2.9125, at most 2.9425
     - 2.9298
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 4, the output level at which tap 4 equals VREF
     - at least 2.927, at most 2.957
     - 2.9439
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 5, the output level at which tap 5 equals VREF
     - at least 2.9415, at most 2.9715
     - 2.9581
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 6, the output level at which tap 6 equals VREF
     - at least 2.956, at most 2.986
     - 2.9722
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 7, the output level at which tap 7 equals VREF
     - at least 2.9705, at most 3.0005
     - 2.9864
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 8, the output level at which tap 8 equals VREF
     - at least 2.985, at most 3.015
     - 3.0006
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 9, the output level at which tap 9 equals VREF
     - at least 2.9992, at most 3.0292
     - 3.0145
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 10, the output level at which tap 10 equals VREF
     - at least 3.0134, at most 3.0434
     - 3.0286
     - V
     - slow_cold iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 11, the output level at which tap 11 equals VREF
     - at least 3.0276, at most 3.0576
     - 3.0428
     - V
     - slow_cold iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 12, the output level at which tap 12 equals VREF
     - at least 3.0418, at most 3.0718
     - 3.0565
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 13, the output level at which tap 13 equals VREF
     - at least 3.056, at most 3.086
     - 3.0706
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 14, the output level at which tap 14 equals VREF
     - at least 3.0702, at most 3.1002
     - 3.0846
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Model threshold of code 15, the output level at which tap 15 equals VREF
     - at least 3.0844, at most 3.1144
     - 3.0988
     - V
     - fast_hot iload=2e-05
     - model and extracted core
     - met
   * - Comparator decision noise at its input, the sampled kT/C of the pair's gates and the pair's noise over its integration time, estimate from .noise
     - at most 500
     - 385.55
     - uV
     - typical
     - extracted block
     - met
   * - Noise at TAP from the divider and the selector at code 8, as the comparator's gate holds it through its sampling switch, estimate from .noise
     - at most 200
     - 113.58
     - uV
     - typical
     - extracted block
     - met

.. results table: end

Pre-trim and post-trim figures
------------------------------

The untrimmed part (TRIM 0000, centre code 8) and the trimmed part are stated separately. Both come from the trim bench of the CI run of commit dd98781 on the extracted core, which draws the same mismatch in the search, the flip run and the checks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Pre-trim valley sigma at 40 uA, typical
     - 14.7 mV (limit 35 mV)
     - trim bench, 10 samples, extracted core
   * - Pre-trim valley range at 40 uA, typical
     - 2957.8 to 3008.4 mV
     - trim bench, 10 samples, extracted core
   * - Post-trim valley error, worst single valley of a window
     - -28.5 to +21.0 mV (limit +-50 mV)
     - trim bench, 10 samples at each of three corners, no load and 40 uA, extracted core
   * - Post-trim valley error at ss, 1.32 V and -40 C
     - -28.8 to +13.5 mV (limit +-50 mV)
     - trim bench at slow_cold with its check at 1.32 V, 10 samples, no load and 40 uA, extracted core
   * - Threshold of the found code with settled taps minus 3.000 V
     - +0.3 to +13.3 mV (limit 0 to +15 mV)
     - trim bench's flip run, typical, 10 samples, extracted core
   * - Untrimmed valley at 20 uA
     - 2.982 to 2.985 V
     - regulation bench, three corners, nominal devices, extracted core
   * - Flip level of the found code minus 3.000 V, ramp after the search in d_cosim
     - +8.6 mV (limit +-15 mV)
     - cosim bench, typical, nominal devices, extracted core

The search returns the smallest code whose threshold is at or above 3.000 V, and the code step is 14.2 to 14.6 mV, so the trimmed threshold lies 0 to 14.6 mV above 3.000 V. The trim bench checks this for each sample: its flip run holds the found code with settled taps and ramps the forced output down through the threshold, which it finds to 0.5 mV. The valley then sits below the threshold by the loop latency, more at 40 uA than at no load. Each code change of the search moves TAP to another tap, and the string must charge TAP's load by the step. A mirror switch in each leaf moves a dummy load of the same size the other way on the mirror tap, so the tap string keeps its charge and every bit is decided on taps within about 0.3 mV of their settled level at the output (see the failure note on the trim search in doc/failures).

The trim check runs loaded first, from 0.15 to 0.45 us, and its no-load figure is the first valley at or after 0.48 us, after which the run halts. The tap string is still relaxing from the start of the run in the loaded window, with a time constant of about 0.5 us, so the loaded valleys there read up to 8 mV lower than after 2 us (typical, nominal devices, a 2 us scratch run of the check deck). The loaded post-trim figures are therefore conservative by up to that amount.

The pre-trim sigma split by device family as follows on the design before the present selector, comparator and pump output stage (`make sigma-study`, ten fixed seeds for each family, untrimmed check at typical on the extracted core, each family drawn alone). The study has not been run again on the present design, whose pre-trim sigma is 14.7 mV.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Sigma at the output
   * - lv MOS (comparator, selector, skip_driver, standard cells)
     - 22.6 mV
   * - resistors (divider)
     - 2.7 mV
   * - hv MOS (pump)
     - 1.2 mV
   * - capacitors
     - 0.04 mV

The root sum of squares is 22.8 mV. The comparator's offset (2.73 mV at its input in the comparator_offset_sigma row, about 14 mV at the output) is the largest known part of the lv MOS term, and the rest of that term has not been split further. Each family's ten seeds are a fresh draw, and a ten-sample sigma is uncertain by about 23 %, so the all-family row (17.3 mV in the CI run of commit c14ef5b) and the sum of the families differ within that uncertainty. The study ran before the divider's bottom capacitors were re-split; the re-split changed the divider's layout and so the order of its extracted devices, which draw other mismatch from the same seeds, and the divider's ten-sample sigma moved from 2.63 to 2.04 mV at the code-8 threshold (comparator_offset and divider_ratio sample rows).

Noise of the trim decision
--------------------------

The search decides each bit of the code on one comparison, and ngspice's devices are silent in a transient, so the decision noise is estimated from .noise in two testbenches. Both run without KLU, whose noise analysis returns no vectors. Their figures are estimates, and each row is a row of the project's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - Row
   * - Comparator decision noise at its input (comparator_noise)
     - 386 uV
     - 350 uV
     - at most 500 uV
   * - of which the sampled charge on the pair's gates
     - 362 uV
     - 337 uV
     -
   * - of which the pair's noise over its integration time
     - 131 uV
     - 93 uV
     -
   * - Integration time, EVAL rising to the latch letting go
     - 0.62 ns
     - 0.94 ns
     -
   * - Noise at TAP at code 8, as the comparator's gate holds it (tap_noise)
     - 113.6 uV
     - 89.7 uV
     - at most 200 uV

The comparator samples its inputs onto the pair's gates in reset, so the first term is the sampling switch's kT/C, taken as pi/2 times the low-frequency density of the gate difference times its corner frequency. The second term is the input-referred density of the pair in the integrating state (gates held, EVAL high), weighted by the sinc squared of an integrator over the integration time that the testbench's own transient measures at 1 mV of input. The TAP figure integrates the noise of the divider and the selector at code 8, with the output forced at 3.0 V through 100 Ohm, weighted by the transfer from TAP to the comparator's gate, whose sampling switch ends the band near 100 MHz. Before that figure is trusted, the testbench checks that a lone rppd resistor of the divider's top unit makes 4kTR (ratio 1.000 at both corners). In quadrature the two add to 402 uV at typical, below a sixth of the code step at the comparator's input (2.9 mV there, so 480 uV), which is what the comparator's row of 500 uV stands for. The figures come from the CI run named in the Results section.

The model trim (``make model-trim``, sweeps/model_trim.rst) draws a Gaussian noise of that sum at each decision of a second search of every instance, and records how often the code differs from the noiseless search.

Supply current and efficiency
-----------------------------

The specification states the efficiency at 40 uA and the line regulation as stretch rows, which are printed and gate nothing. The efficiency testbench feeds the pump, the skip_driver, the comparator and the rest of the macro (divider, selector, controller buffers) from straps of their own, so the supply current splits by block. All figures below come from the CI run of commit dd98781 at typical, on the extracted core, untrimmed code, in the window from 0.4 to 1.4 us, with the cascoded load sink drawing 40.006 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Source
   * - Efficiency at 40 uA (stretch)
     - 37.7 %
     - at least 45 %, missed
     - efficiency testbench
   * - Valley change from 1.08 to 1.32 V at 20 uA (stretch)
     - -0.6 mV at slow_cold, +0.4 mV at typical, -3.3 mV at fast_hot
     - within +-20 mV, met
     - line testbench
   * - Supply current at 20 uA
     - 156.3 uA
     - at most 300 uA, met; at most 150 uA (supply_current_budget), missed
     - supply testbench
   * - Comparator strap at 40 uA
     - 28.2 uA
     - at most 15 uA (comparator_supply), missed
     - efficiency testbench

.. list-table::
   :header-rows: 1

   * - Block at 40 uA
     - Supply current
     - Budget for 45 %
   * - pump
     - 48.0 uA, 4.0 uA above load and divider
     - 6 uA above load and divider
   * - skip_driver (CK1 and CK2 drivers, skip latch)
     - 187.9 uA, 55.7 uA above 3 x (load + divider)
     - 23 uA above 3 x (load + divider)
   * - comparator
     - 28.2 uA
     - 15 uA
   * - rest (divider, selector, buffers)
     - 1.2 uA
     - 1.2 uA
   * - whole macro
     - 265.3 uA
     - 222 uA
   * - divider (from a copy of the extracted divider held at VOUT)
     - 4.04 uA
     -

The efficiency counts the power that VOUT delivers into the load sink. The skip_driver's share holds the charge that CK1 and CK2 push into the flying capacitors, which is part of the pumped charge, together with the bottom-plate parasitics, the CTM gate charge and the driver's own gate and junction charge. Its excess over three times the load and divider current grows with the number of pump cycles. About 21 uA of it is the driver's own chains, which cannot narrow while the pump's output resistance at slow_cold depends on their edges, and most of the rest is the pump's CTM gate charge and bottom plates. The comparator's current goes mostly into its first-stage outputs DP and DN and their drawn wiring, and its 24 um input pair adds to it. The failure notes on the efficiency budget and on the comparator's supply current give the attempts.

Real-number model
-----------------

model/chargepump_model.sv is the macro's real-number SystemVerilog model for system simulation. On each enabled clock with a "low" decision it steps VOUT by (V_OC - VOUT) / (R_OUT f C_total), with R_OUT = sqrt(R_SSL^2 + R_FSL^2), and between pump cycles the load and the divider current drain C_total. Its comparator sees VOUT times the ratio of the selected tap against VREF plus its offset, and decides after its delay. In test mode VOUT is forced and the model's comparator answers the controller, so the same model runs the trim. It reads its figures from a parameter file of "name = value" lines, which the model bench writes from block simulations of the transistors at the same corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - V_OC
     - 4.790 V
     - 4.120 V
     - 5.307 V
   * - R_SSL
     - 8.67 kOhm
     - 7.88 kOhm
     - 9.63 kOhm
   * - R_FSL
     - 10.35 kOhm
     - 10.10 kOhm
     - 9.62 kOhm
   * - R_OUT
     - 13.50 kOhm
     - 12.81 kOhm
     - 13.61 kOhm
   * - C_total
     - 31.11 pF
     - 34.17 pF
     - 28.05 pF
   * - comparator offset, nominal devices
     - 1.38 mV
     - 0.92 mV
     - 0.46 mV
   * - comparator delay
     - 1.50 ns
     - 2.15 ns
     - 1.12 ns
   * - divider current
     - 4.05 uA
     - 3.72 uA
     - 4.45 uA
   * - threshold of code 0, 8 and 15
     - 2.8839, 3.0001, 3.0996 V
     - 2.8841, 3.0002, 3.0994 V
     - 2.8874, 3.0006, 3.0988 V

The figures come from the model bench of the CI run of commit dd98781 (pump and skip_driver schematics, comparator, divider and selector extracted). V_OC and R_OUT are the line through the pump's output current at 2.9 and 3.1 V, so V_OC lies above the pump's own open-circuit level and R_OUT is the slope at the regulated level. At typical and 20 uA the model's mean output lies 0.21 mV below that of the transistor macro over 0.4 to 1.4 us (row model_agreement, at most 25 mV either way). In the CI run of commit 8f3825c, before the comparator's switches moved into wells on their inputs, it lay 2.82 mV above, in the CI run of commit 60aad33, before the selector's leaves moved to VREF, 1.07 mV below, and with the earlier load sink of the testbench 3.87 mV above (CI run of commit c14ef5b).

The model's trim of 500 instances (`make model-trim`, generated report sweeps/model_trim.rst) reads every block figure above and the ten fixed-seed samples of the comparator's offset and of the divider's code-8 threshold at each corner from the values of the CI run of commit dd98781. Each instance draws its offset and threshold at typical from those samples (sigma 2.77 mV at the comparator's input, 1.90 mV at the output) and a shift from typical to each corner from the samples' own shifts, is trimmed at typical by the controller RTL in test mode, and then regulates with its fused code at each corner, at no load and at 40 uA, for 3 us. The error is the valley furthest from 3.000 V in the last 2 us. All figures of this table come from the real-number model:

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Mean
     - Sigma
     - Range
   * - typical
     - no load
     - +5.7 mV
     - 4.4 mV
     - -2.2 to +13.4 mV
   * - typical
     - 40 uA
     - -12.3 mV
     - 8.2 mV
     - -21.3 to +4.3 mV
   * - slow_cold
     - no load
     - +5.2 mV
     - 7.1 mV
     - -20.8 to +27.2 mV
   * - slow_cold
     - 40 uA
     - -8.6 mV
     - 10.3 mV
     - -38.9 to +21.2 mV
   * - fast_hot
     - no load
     - +11.8 mV
     - 5.5 mV
     - -4.8 to +24.9 mV
   * - fast_hot
     - 40 uA
     - -6.0 mV
     - 11.8 mV
     - -25.7 to +17.6 mV

No instance lies outside +-50 mV at any corner and load (0 of 3000 checks). The model decides every bit of the search on settled taps, and the transistors' search now does too, within about 0.3 mV at the output, so both find the smallest code whose threshold is at or above 3.000 V. The trim testbench on the transistors gives -28.5 to +21.0 mV at the three corners over its ten samples. A second search of every instance with a Gaussian decision noise of 402 uV at the comparator's input (the two noise rows at typical) found another code in 56 of the 500 instances, 30 one code lower and 26 one code higher, and with the noisy code no instance lies outside +-50 mV either (sweeps/model_trim.rst).

Controller
----------

trim_controller is synthesisable SystemVerilog, placed and routed by the kit's OpenROAD flow. A self-checking testbench runs it around the model in test mode and judges every search against thresholds that it sets itself, never against the controller's own output. It covers each code from 0 to 15 as the answer, code 0 with its threshold just above 3.000 V, saturation at 15 when every threshold lies below, a second and a third search after new RST_N pulses, TEST falling mid-search, and a decision that changes on the sampling cycle. In the CI run of commit 8f3825c it ran 25 cases with 0 failed checks, and the Icarus reset test found 0 outputs unknown after reset.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Worst setup, hold, recovery and removal slack at the slow corner (1.08 V, 125 C, 5 % derate)
     - 0.193 ns
     - at least 0 ns
   * - The same at the fast corner (1.32 V, -40 C, 5 % derate)
     - 0.102 ns
     - at least 0 ns
   * - Routing, antenna and electrical rule violations
     - 0
     - 0

The slack figures come from the routed database of the same CI run, with wires extracted by the flow's rules and scaled to each corner. The routed controller is shown below (`make flow-plot`).

.. image:: plots/layout_trim_controller.png

Known shortfalls
----------------

- The efficiency at 40 uA is 37.7 % against the 45 % stretch row, the comparator draws 28.2 uA against its share of 15 uA, and the supply current at 20 uA is 156.3 uA against the project's row of 150 uA (see Supply current and efficiency). The last two stand in signoff/pending.
- At four crossings of the specification's ranges the pump's open-circuit output is 3.843 V at ff, 1.08 V and 85 C (row 3.9 V), and its output resistance 13.75 kOhm at ss MOS with bcs capacitors (row 12 kOhm), pump testbench on the schematic (``signoff sim sweeps/crossings.toml pump``). These stand in signoff/pending. Six resized pumps met both and were withdrawn for the closed loop (see the note on the crossings in doc/failures). sweeps/crossings.rst still holds the last whole sweep, made with the earlier output stage, selector and comparator; the present comparator and divider at the four crossings give a resolution time of at most 2.15 ns and a tap lag within -0.51 and +0.81 ns (``signoff sim sweeps/crossings.toml comparator divider``, extracted blocks).
- Several rows are met with little margin in the CI run of commit dd98781: the flip levels of the found codes of samples 2 and 6 at +0.28 mV (row 0 to 15 mV, each figure known to 0.5 mV), the tap lag at 0.81 ns (slow_cold, row +-1 ns), the comparator's offset sigma at 3.43 mV (slow_cold, row 4 mV, ten samples whose sigma is known to about 23 %) and the pump's open-circuit output at 3.903 V (slow_cold, row 3.9 V).
- The kit's isolbox stops the pump's start-up transient at fast_hot, so the pump models each isolation box by its junction capacitance.

Plots
-----

Every plot below comes from the waveforms and values of the CI run of commit dd98781 on the extracted core, drawn by scripts/plot_datasheet.py, except the model's distribution, which `make model-trim` draws from the same run's values.

.. image:: plots/regulation_corners.png
.. image:: plots/settle_slow_cold.png
.. image:: plots/load_step_fast_hot.png
.. image:: plots/trim_check_typical.png
.. image:: plots/trim_search_typical.png
.. image:: plots/trim_flip_samples.png
.. image:: plots/post_trim_samples.png
.. image:: plots/model_trim.png

Layout
------

The comparator, the divider and the tap selector are drawn by the Magic scripts in layout/, and each passes DRC and LVS in its own configuration. The pictures come from `make layout-plots`. The comparator is drawn in three mirrored rows (input stage, PMOS, latch NMOS) with a common-centroid input pair, its clock inverters and latch tail on the axis, and each sampling switch with its dummy in an n-well of its own on its input, the divider as one interleaved array of 1 um rppd units, and the selector as one row of leaves in an n-well on VREF beside the tap lines, with a row of mirror switches above them, the NMOS pairs of its transmission gates in a row of their own below them, and the two capacitors of its dummy load at the right end.

.. image:: plots/layout_comparator.png
.. image:: plots/layout_divider.png
.. image:: plots/layout_tap_selector.png
