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

RESULTS

Pre-trim and post-trim figures
------------------------------

PRETRIM

Plots
-----

The plots below come from the waveforms of the same run, drawn by scripts/plot_datasheet.py.

.. image:: plots/regulation_typical.png
.. image:: plots/settle_slow_cold.png
.. image:: plots/load_step_fast_hot.png
