Model trim without the samples of a run
=======================================

The first model trim read the comparator's offset samples and the divider's code-8 samples from the sigma rows (comparator_offset_sigma, divider_ratio_sigma and their slow_cold and fast_hot companions). signoff writes only the statistic of a row that has one to spec/values.csv, one sigma line a corner, so the samples themselves and each sample's shift from typical to a corner were not in the run. The trim script refused the run with "only a statistic", and it had run only on a test input of made-up figures.

Fix: two rows without a statistic, comparator_offset_each and divider_vth8_each, judge every sample at every corner against a bound of its own, so the run lists each sample by number. signoff runs a bench's samples once for all the rows that read them, so the rows add no simulation. The same sample number carries the same mismatch draw at every corner (the divider's code-8 thresholds of samples 1 to 10 moved by 0.16 to 0.17 mV each from typical to slow_cold in `signoff sim signoff/chargepump.toml divider_ratio`), so the shift of each sample can be taken.

At the same time the samples moved to a deck with the comparator testbench's offset run alone (benches/comparator_offset.sp, bench comparator_offset), because the 30 samples of the full testbench cost about 20 CPU minutes. One nominal run at typical took 20 s of CPU time against about 36 s for the full testbench.

The two rows first had no corners of their own, and a row with samples runs them at typical alone, so the CI run of commit 947e732 listed the samples at typical only and the trim stopped with "0 samples at slow_cold". The rows now name the three corners.
