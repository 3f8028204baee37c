Comparator offset sigma above its budget
========================================

The comparator testbench ramped INP only 2 mV either side of INN, so a mismatched sample whose offset lay outside that span printed 99. The ramp now runs from +25 mV to -25 mV and back at 0.5 mV per cycle. On the schematic at typical, a run with INN held 10 mV below its source by an added series source moved offset_mv from 0.01 mV to -10.00 mV, and the waveform showed INP minus INN at the pins within 0.12 mV of zero at both flips, so the figure has the right sign and size. One run of the testbench takes about 30 s of CPU time.

With the wider ramp, the row comparator_offset_sigma (at most 4 mV, 10 samples at typical) gave 3.94 mV on the schematic (offsets from -9.0 to +3.3 mV). The drawn layout then brought a separate inverter for the latch tail and doubled clock inverters (see Comparator layout turns wiring into offset), and the same row gave 4.56 mV, with offsets from -7.5 to +7.5 mV.

Cause
-----

The new devices change the order in which the samples draw their mismatch, so the two runs are different sets of 10 samples, and a sigma from 10 samples is known only to about 23 %. The true sigma lies near the budget. The input pair alone accounts for about 3.3 mV of it, as measured in Comparator offset under mismatch, so the budget leaves no room for a sample set drawn slightly high.

Fix
---

The input devices were doubled in width to 16 um (4 fingers of 4 um by 0.3 um, 4.8 um2 each). With the same 10 samples the sigma fell from 4.56 mV to 3.68 mV, each sample moving towards zero. The larger pair adds about 1.5 uA at typical on the schematic and makes the extracted comparator about 0.18 ns slower at slow_cold.

On the drawn comparator, extracted with capacitance only, the row gives 2.76 mV over its 10 fixed-seed samples at typical, with offsets from -6.09 to +3.15 mV (`signoff sim signoff/chargepump.toml comparator --corner typical`, 11 runs in 476 s of CPU time). The extracted netlist renumbers the devices, so these are again a fresh set of samples. At the output the comparator's share of the pre-trim sigma is five times its input offset, about 14 mV.

The ramp now spans +15 mV to -15 mV and back, still at 0.5 mV per cycle, so the offset run simulates 1.4 us in place of 2.2 us and one run of the testbench takes about 36 s in place of 44 s. The first decision judged on the ramp lies 2.5 mV inside its end, so offsets between about -12 and +12 mV are found. With ten fixed-seed samples on the extracted comparator, the offsets lay between -6.3 and +3.6 mV at typical, slow_cold and fast_hot, and no sample printed 99.

The input pair was later made 24 um wide with a 2.25 um tail, and the sampling switches moved into wells on their own inputs; see "Sampled gates fell behind TAP at slow, cold devices and 1.32 V" for the figures of that comparator.
