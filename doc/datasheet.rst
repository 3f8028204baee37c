Charge pump regulator datasheet
===============================

The macro makes a regulated 3.00 V from the 1.08 to 1.32 V core supply of an IHP SG13G2 chip, for the program and read-boost supply of an embedded EEPROM. A three-stage Pumping Gain Increase charge pump on sg13_hv with cap_cmim flying capacitors runs only in the clock cycles in which a double-tail latch comparator finds the divided output below VREF. The output is a sawtooth, and its lowest point in each skip cycle (the valley) is the regulated level. The production tester trims the divider tap once, which cancels the divider error and the comparator offset together.

Every figure below comes from the schematic (hand-written SPICE of the five blocks with estimated wire loads and cap_cmim bottom-plate parasitics, the controller in d_cosim), simulated in ngspice 45 with the kit's models. None comes from an extracted layout, because the core is not drawn yet. The run that made each figure is named in its table.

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

The table is spec/table.md of the whole sign-off run (`signoff run signoff/chargepump.toml`) of this revision on this machine, schematic, with ten fixed-seed mismatch samples for the trim rows. "Where" names the corner and sample of the worst value.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - Post-trim valley error, each sample trimmed at typical and 27 C, at 40 uA and at no load
     - at least -50, at most 50
     - -27.076
     - mV
     - slow_cold iload=4e-05 sample 5
     - met on the schematic
   * - Pre-trim valley sigma with the untrimmed code at 40 uA
     - at most 35
     - 28.041
     - mV
     - typical iload=4e-05, sigma of 10 samples
     - met on the schematic
   * - Peak-to-peak output ripple at 1.32 V and 40 uA
     - at most 200
     - 105.55
     - mV
     - slow_cold iload=4e-05 vdd=1.32
     - met on the schematic
   * - Time from enable until the valley stays within 50 mV of its final value, 1.08 V, -40 C, 40 uA
     - at most 3
     - 1.237
     - us
     - slow_cold iload=4e-05 temp=-40 vdd=1.08
     - met on the schematic
   * - Valley change for a load step from 0 to 40 uA
     - at least -40, at most 40
     - -30.013
     - mV
     - slow_cold iload=4e-05
     - met on the schematic
   * - Supply current with a 20 uA load
     - at most 300
     - 175.89
     - uA
     - typical iload=2e-05
     - met on the schematic
   * - Steady valley with the untrimmed code at 20 uA, typical corner
     - at least 2.95, at most 3.05
     - 2.985
     - V
     - typical iload=2e-05
     - met on the schematic
   * - Steady valley with the untrimmed code at 20 uA, every corner
     - at least 2.95, at most 3.05
     - 2.9827
     - V
     - slow_cold iload=2e-05
     - met on the schematic
   * - Forced-output level at which the comparator flips with the code that the controller found, minus 3.000 V
     - at least -15, at most 15
     - 14.132
     - mV
     - typical
     - met on the schematic
   * - Model mean output minus transistor mean output at 20 uA
     - at least -25, at most 25
     - 
     - mV
     - 
     - not measured
   * - Failed checks in the self-checking bench of the trim controller around the model
     - at most 0
     - 
     - 
     - 
     - not measured
   * - Trim cases that the self-checking bench ran
     - at least 16
     - 
     - 
     - 
     - not measured
   * - Trim controller outputs that are unknown after reset, in Icarus
     - at most 0
     - 
     - 
     - 
     - not measured
   * - Worst setup and hold slack of the routed controller at the slow corner with a 5% derate
     - at least 0
     - 
     - ns
     - 
     - not measured
   * - Worst setup and hold slack of the routed controller at the fast corner with a 5% derate
     - at least 0
     - 
     - ns
     - 
     - not measured
   * - Routing and design-rule violations of the routed controller
     - at most 0
     - 
     - 
     - 
     - not measured
   * - Efficiency at 40 uA, typical corner
     - at least 45
     - 39.417
     - %
     - typical iload=4e-05
     - missed on the schematic (stretch)
   * - Valley change across the supply range 1.08 to 1.32 V at 20 uA
     - at least -20, at most 20
     - -117.23
     - mV
     - slow_cold iload=2e-05
     - missed on the schematic (stretch)
   * - Pump open-circuit output with the 30 pF load alone
     - at least 3.9
     - 3.8423
     - V
     - slow_cold
     - missed on the schematic
   * - Pump output resistance from two held output levels
     - at most 12
     - 11.754
     - kOhm
     - slow_cold
     - met on the schematic
   * - Pump current into 3.0 V
     - at least 65
     - 82.374
     - uA
     - slow_cold
     - met on the schematic
   * - Pump current into 3.0 V
     - at most 216
     - 163.62
     - uA
     - fast_hot
     - met on the schematic
   * - Output step per pump cycle on 27 pF
     - at most 80
     - 60.601
     - mV
     - fast_hot
     - met on the schematic
   * - Charge flowing back from VOUT per cycle, share of the forward charge
     - at most 5
     - 1.9807
     - %
     - slow_cold
     - met on the schematic
   * - Largest voltage between any two terminals of a pump device, bulk included, over start-up, no load and 40 uA
     - at most 3.3
     - 2.7055
     - V
     - fast_hot
     - met on the schematic
   * - Delay from CLK falling to CK1 rising
     - at most 2
     - 0.8039
     - ns
     - slow_cold
     - met on the schematic
   * - Worst 10 to 90% rise of CK1 and CK2 into the pump
     - at most 1.5
     - 0.85945
     - ns
     - slow_cold
     - met on the schematic
   * - Pump cycles missed or added against the captured decisions
     - at most 0
     - 0
     - 
     - typical
     - met on the schematic
   * - Time from CMPCLK rising to a resolved 1 mV decision
     - at most 2.5
     - 1.2814
     - ns
     - slow_cold
     - met on the schematic
   * - Wrong decisions at 1 mV of input, both signs
     - at most 0
     - 0
     - 
     - typical
     - met on the schematic
   * - Selector resistance from the selected tap to TAP, worst code
     - at most 5
     - 4.1389
     - kOhm
     - slow_cold
     - met on the schematic
   * - Codes whose TAP is not the intended tap
     - at most 0
     - 0
     - 
     - typical
     - met on the schematic
   * - Lag of the tap behind a 1.64 mV/ns output ramp, worst code
     - at least -1, at most 1
     - 0.6736
     - ns
     - slow_cold
     - met on the schematic
   * - Mismatches of the controller in d_cosim against three stand-in thresholds, with a second and third search after new reset pulses
     - at most 0
     - 0
     - 
     - typical
     - met on the schematic

Pre-trim and post-trim figures
------------------------------

The untrimmed part (TRIM 0000, centre code 8) and the trimmed part are stated separately. Both come from the trim bench of the same sign-off run, which draws the same mismatch in the search and in the check.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Pre-trim valley sigma at 40 uA, typical
     - 28.0 mV (limit 35 mV)
     - trim bench, 10 samples, schematic
   * - Pre-trim valley range at 40 uA, typical
     - 2926 to 3013 mV
     - trim bench, 10 samples, schematic
   * - Post-trim valley error, worst single valley of a window
     - -27.1 to +17.9 mV (limit +-50 mV)
     - trim bench, 10 samples at each of three corners, no load and 40 uA, schematic
   * - Untrimmed valley at 20 uA
     - 2.983 to 2.986 V
     - regulation bench, three corners, nominal devices, schematic
   * - Flip level of the found code minus 3.000 V
     - +14.1 mV (limit +-15 mV)
     - cosim bench, typical, nominal devices, schematic

The search returns the smallest code whose threshold is at or above 3.000 V, and the code step is 14.7 mV, so the trimmed threshold lies 0 to 14.7 mV above 3.000 V. The valley then sits below the threshold by the loop latency, more at 40 uA than at no load.

Known shortfalls
----------------

- The pump's open-circuit output at slow_cold is 3.84 V against the 3.9 V budget of the plan. Regulation, settling and the load step still meet their rows at every corner.
- The efficiency at 40 uA is 39.4 % against the 45 % stretch row.
- The valley moves by -113 to -117 mV from 1.08 V to 1.32 V of supply (line bench, 20 uA), against the 20 mV stretch row. Its cause has not been found yet.


Plots
-----

The plots below come from the waveforms of the same run, drawn by scripts/plot_datasheet.py.

.. image:: plots/regulation_typical.png
.. image:: plots/settle_slow_cold.png
.. image:: plots/load_step_fast_hot.png
