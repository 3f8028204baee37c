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
     - comparator reference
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
2. Pulse RST_N low for at least one CLK period while CLK runs at 100 MHz.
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

The table is spec/table.md of the whole sign-off run (`signoff run signoff/chargepump.toml`) in the CI run of this revision on this machine, with ten fixed-seed mismatch samples for the trim and sigma rows. "Where" names the corner and sample of the worst value. In the Netlist column, "extracted core" is the whole macro with the drawn blocks extracted and the pump and skip_driver as schematics, "extracted block" a block testbench on its drawn block, and "schematic" a block testbench on hand-written SPICE.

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
     - -39.297
     - mV
     - slow_cold iload=4e-05 sample 7
     - extracted core
     - met
   * - Pre-trim valley sigma with the untrimmed code at 40 uA
     - at most 35
     - 18.37
     - mV
     - typical iload=4e-05, sigma of 10 samples
     - extracted core
     - met
   * - Peak-to-peak output ripple at 1.32 V and 40 uA
     - at most 200
     - 106.12
     - mV
     - slow_cold iload=4e-05 vdd=1.32
     - extracted core
     - met
   * - Time from enable until the valley stays within 50 mV of its final value, 1.08 V, -40 C, 40 uA
     - at most 3
     - 1.3371
     - us
     - slow_cold iload=4e-05 temp=-40 vdd=1.08
     - extracted core
     - met
   * - Valley change for a load step from 0 to 40 uA
     - at least -40, at most 40
     - -27.72
     - mV
     - fast_hot iload=4e-05
     - extracted core
     - met
   * - Supply current with a 20 uA load
     - at most 300
     - 199.16
     - uA
     - typical iload=2e-05
     - extracted core
     - met
   * - Steady valley with the untrimmed code at 20 uA, typical corner
     - at least 2.95, at most 3.05
     - 2.9851
     - V
     - typical iload=2e-05
     - extracted core
     - met
   * - Steady valley with the untrimmed code at 20 uA, every corner
     - at least 2.95, at most 3.05
     - 2.9794
     - V
     - slow_cold iload=2e-05
     - extracted core
     - met
   * - Forced-output level at which the comparator flips with the code that the controller found, minus 3.000 V
     - at least -15, at most 15
     - 12.584
     - mV
     - typical
     - extracted core
     - met
   * - Model mean output minus transistor mean output at 20 uA
     - at least -25, at most 25
     -
     - mV
     -
     - not built
     - not measured
   * - Failed checks in the self-checking bench of the trim controller around the model
     - at most 0
     -
     -
     -
     - not built
     - not measured
   * - Trim cases that the self-checking bench ran
     - at least 16
     -
     -
     -
     - not built
     - not measured
   * - Trim controller outputs that are unknown after reset, in Icarus
     - at most 0
     -
     -
     -
     - not built
     - not measured
   * - Worst setup and hold slack of the routed controller at the slow corner with a 5% derate
     - at least 0
     -
     - ns
     -
     - not built
     - not measured
   * - Worst setup and hold slack of the routed controller at the fast corner with a 5% derate
     - at least 0
     -
     - ns
     -
     - not built
     - not measured
   * - Routing and design-rule violations of the routed controller
     - at most 0
     -
     -
     -
     - not built
     - not measured
   * - Efficiency at 40 uA, typical corner
     - at least 45
     - 36.996
     - %
     - typical iload=4e-05
     - extracted core
     - missed (stretch)
   * - Valley change across the supply range 1.08 to 1.32 V at 20 uA
     - at least -20, at most 20
     - -11.294
     - mV
     - slow_cold iload=2e-05
     - extracted core
     - met (stretch)
   * - Steady valley with the untrimmed code at 20 uA after the supply steps to 1.32 V within the run
     - at least 2.95, at most 3.05
     - 2.9634
     - V
     - slow_cold iload=2e-05
     - extracted core
     - met
   * - Last minus first valley of the no-load window before the load step
     - at least -5, at most 5
     - 1.305
     - mV
     - fast_hot iload=4e-05
     - extracted core
     - met
   * - Pump open-circuit output with the 30 pF load alone
     - at least 3.9
     - 3.9124
     - V
     - slow_cold
     - schematic
     - met
   * - Pump output resistance from two held output levels
     - at most 12
     - 11.65
     - kOhm
     - slow_cold
     - schematic
     - met
   * - Pump current into 3.0 V
     - at least 65
     - 88.191
     - uA
     - slow_cold
     - schematic
     - met
   * - Pump current into 3.0 V
     - at most 216
     - 168.91
     - uA
     - fast_hot
     - schematic
     - met
   * - Output step per pump cycle on 27 pF
     - at most 80
     - 62.56
     - mV
     - fast_hot
     - schematic
     - met
   * - Charge flowing back from VOUT per cycle, share of the forward charge
     - at most 5
     - 3.3469
     - %
     - slow_cold
     - schematic
     - met
   * - Largest voltage between any two terminals of a pump device, bulk included, over start-up, no load and 40 uA
     - at most 3.3
     - 2.8453
     - V
     - fast_hot
     - schematic
     - met
   * - Delay from CLK falling to CK1 rising
     - at most 2
     - 0.8085
     - ns
     - slow_cold
     - schematic
     - met
   * - Worst 10 to 90% rise of CK1 and CK2 into the pump
     - at most 1.5
     - 0.98322
     - ns
     - slow_cold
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
     - 2.3562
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
     - 2.7617
     - mV
     - typical, sigma of 10 samples
     - extracted block
     - met
   * - Selector resistance from the selected tap to TAP, worst code
     - at most 5
     - 4.1599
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
     - 0.8952
     - ns
     - slow_cold
     - extracted block
     - met
   * - Sigma of the code-8 threshold at the output from divider mismatch alone
     - at most 3
     - 2.6305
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

.. results table: end

Pre-trim and post-trim figures
------------------------------

The untrimmed part (TRIM 0000, centre code 8) and the trimmed part are stated separately. Both come from the trim bench of the same CI run on the extracted core, which draws the same mismatch in the search and in the check.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Pre-trim valley sigma at 40 uA, typical
     - 18.4 mV (limit 35 mV)
     - trim bench, 10 samples, extracted core
   * - Pre-trim valley range at 40 uA, typical
     - 2947.5 to 3005.0 mV
     - trim bench, 10 samples, extracted core
   * - Post-trim valley error, worst single valley of a window
     - -39.3 to +13.1 mV (limit +-50 mV)
     - trim bench, 10 samples at each of three corners, no load and 40 uA, extracted core
   * - Untrimmed valley at 20 uA
     - 2.979 to 2.985 V
     - regulation bench, three corners, nominal devices, extracted core
   * - Flip level of the found code minus 3.000 V
     - +12.6 mV (limit +-15 mV)
     - cosim bench, typical, nominal devices, extracted core

The search returns the smallest code whose threshold is at or above 3.000 V, and the code step is 14.2 to 14.6 mV, so the trimmed threshold lies 0 to 14.6 mV above 3.000 V. The valley then sits below the threshold by the loop latency, more at 40 uA than at no load.

The trim check runs loaded first, from 0.15 to 0.45 us, and then without load until 1.6 us. The tap string is still relaxing from the start of the run in the loaded window, with a time constant of about 0.5 us, so the loaded valleys there read up to 8 mV lower than after 2 us (typical, nominal devices, a 2 us scratch run of the check deck). The loaded post-trim figures are therefore conservative by up to that amount.

The pre-trim sigma splits by device family as follows (`make sigma-study`, ten fixed seeds for each family, untrimmed check at typical on the extracted core, each family drawn alone):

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

The root sum of squares is 22.8 mV. The comparator's offset (2.76 mV at its input in the comparator_offset_sigma row, about 14 mV at the output) is the largest known part of the lv MOS term, and the rest of that term has not been split further. Each family's ten seeds are a fresh draw, and a ten-sample sigma is uncertain by about 23 %, so the all-family row (18.4 mV) and the sum of the families differ within that uncertainty.

Known shortfalls
----------------

- The efficiency at 40 uA is 37.0 % against the 45 % stretch row. At typical and 40 uA the efficiency bench gives 56.8 uA for the pump, 221.3 uA for the skip_driver, 37.4 uA for the drawn comparator (against its 10 uA term, see Comparator supply current) and 1.2 uA for the rest, 316.7 uA in all, with 46.9 uA drawn by the load mirror.
- At four crossings of the specification's ranges (`make crossings`) the pump's open-circuit output is 3.854 V at ff, 1.08 V and 85 C (row 3.9 V), its output resistance 13.84 kOhm at ss MOS with bcs capacitors (row 12 kOhm), and the tap lag spreads from -0.944 to 1.070 ns (row +-1 ns). These stand in signoff/pending.
- The pump's open-circuit output at slow_cold is 3.912 V against its 3.9 V row, 12 mV of margin.
- A supply step from 1.08 V to 1.32 V kicks the taps through the selector's gate overlap, the valley dips by about 140 mV, and it recovers with a time constant of about 0.5 us (line bench, slow_cold).
- The kit's isolbox stops the pump's start-up transient at fast_hot, so the pump models each isolation box by its junction capacitance.


Plots
-----

The regulation, start-up, load-step, trim-check and post-trim plots come from the waveforms and values of the CI run of commit e643bc2 (extracted core), whose circuits are the ones described here. The trim search comes from a single `signoff sim signoff/chargepump.toml cosim --corner typical` run of this revision (extracted core), because the earlier CI run kept no waveform of it. All are drawn by scripts/plot_datasheet.py.

.. image:: plots/regulation_corners.png
.. image:: plots/settle_slow_cold.png
.. image:: plots/load_step_fast_hot.png
.. image:: plots/trim_check_typical.png
.. image:: plots/trim_search_typical.png
.. image:: plots/post_trim_samples.png

The distribution of the 500 model instances is not plotted, because the make target that trims them is not built yet.

Layout
------

The comparator, the divider and the tap selector are drawn by the Magic scripts in layout/, and each passes DRC and LVS in its own configuration. The pictures come from `make layout-plots`. The comparator is drawn as two mirror images with a common-centroid input pair, the divider as one interleaved array of 1 um rppd units, and the selector as one row of leaves beside the tap lines.

.. image:: plots/layout_comparator.png
.. image:: plots/layout_divider.png
.. image:: plots/layout_tap_selector.png
