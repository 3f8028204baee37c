Divider tap lag left the window at the crossings
================================================

The divider testbench (benches/divider.sp, with the extracted divider, selector and comparator) met tap_lag at the three CI corners with -0.708 to 0.895 ns. At the crossings of the specification's ranges it gave 1.070 ns at slow_mos_fast_passives (ss, 1.2 V, 27 C, bcs) and -0.944 ns at fast_mos_slow_passives (ff, 1.2 V, 27 C, wcs), so the worst code spread over 2.01 ns against the 2 ns window.

Cause
-----

The worst code is not the same at the two crossings. The table gives the lag of each code in ns before the change.

======================== ======== ======== ========
Corner                   Code 0   Code 8   Code 15
======================== ======== ======== ========
typical                  0.378    0.298    -0.708
slow_cold                0.481    0.895    0.414
fast_hot                 0.690    0.453    -0.557
fast_low_supply          0.811    0.592    -0.429
slow_mos_fast_passives   1.070    0.904    -0.110
fast_mos_slow_passives   -0.023   0.037    -0.944
======================== ======== ======== ========

Each code spreads by 0.87 to 1.36 ns over the six corners, which fits the window, but code 0 was centred at +0.52 ns and code 15 at -0.27 ns. Code 0 moves mostly with the passive corners, because the MIM capacitors follow the cap corner while the rppd body, the selector junctions and the wiring do not. Codes 8 and 15 move mostly with the selector, whose resistance is highest at slow_cold. The CI corners pair ss with wcs and ff with bcs, so the two effects partly cancel there, and the crossings pair them the other way round.

The capacitive ratio was also out of balance. It had been set on the schematic divider and selector, and with the extracted blocks a 100 mV step of VOUT left the taps 2.7 to 3.4 % of the step low at typical 100 ns later, and 4.6 to 5.2 % low at fast_hot. This remainder relaxes over several hundred ns and moves every code by the same amount, while the split of the bottom capacitance between T0 and T15 moves code 0 against code 15. About 100 fF less at T0 moves code 0 by -0.5 ns and code 8 by -0.27 ns, and about 100 fF less at T15 does the same for code 15.

Attempts
--------

Every attempt changed only the cap_cmim sizes in circuits/divider.spice and was drawn again with ``make layout``. The step errors come from a scratch copy of the divider testbench that also reads the tap 100 ns after the step. The capacitances follow the layout generator's estimate, as in the netlist's comments.

======= ========= =============== =============== ================= =================== ===============
Attempt XCT0/15   XCB0A/B         XCB15A/B        Lag, six corners  Lag, divider.toml   Step, typical
======= ========= =============== =============== ================= =================== ===============
Before  19.2 um   2 x 22.2 um     2 x 24.55 um    -0.944 to 1.070   -0.777 to 0.818     -3.4 to -2.7 %
1       22.56 um  2 x 25.71 um    2 x 29.10 um    -0.827 to 0.813   not run             +2.7 to +3.7 %
2       20.6 um   2 x 23.18 um    2 x 26.58 um    -0.732 to 0.724   -0.859 to 0.910     +0.1 to +0.9 %
3       19.2 um   2 x 21.36 um    2 x 24.72 um    -0.783 to 0.701   -0.763 to 0.765     -2.0 to -1.2 %
======= ========= =============== =============== ================= =================== ===============

The six corners are typical, slow_cold, fast_hot, fast_low_supply, slow_mos_fast_passives and fast_mos_slow_passives, with the extracted selector and comparator. The divider.toml column is the configuration's own row, which loads the drawn divider with the schematic selector and comparator at the three CI corners.

Attempt 1 made every capacitor 1.38 times larger, which is as far as the T15 pair goes under the 30 um limit on a side, and fitted the bottom pairs again for the best centring. The spread of code 0 narrowed from 1.09 to 0.70 ns, but that of code 15 grew from 1.36 to 1.64 ns, because slow_cold sets it. The larger network also lags more at the same ratio error, so the bottom capacitors had to fall well below the balance to centre it. The taps then stood 2.7 to 3.7 % high at typical and up to 5.6 % high at fast_mos_slow_passives, and the larger capacitors relax that error more slowly. The slow tail was reversed and lengthened. The attempt was dropped for that reason.

Attempt 2 made the capacitors 1.15 times larger. At that size the bottom capacitance that centres the lag also balances the ratio at typical. The six corners then gave -0.732 to 0.724 ns. The divider configuration gave 0.910 ns at slow_cold (code 15), 0.09 ns from the limit. With a smaller share of fixed loads, the MIM corner no longer offsets the selector at slow_cold. The attempt was dropped for the lost margin.

Attempt 3 keeps the present top capacitors, takes about 110 fF from the bottom pair at T0 and adds about 25 fF at T15. The sizes were fitted for the best margin in both configurations at once. About half of the old ratio error at typical is kept, because at this size a balanced ratio would lose the margin.

Result
------

Attempt 3 is kept. The table gives its lag in ns with the extracted divider, selector and comparator.

======================== ======== ======== ======== ========
Corner                   Code 0   Code 8   Code 15  Worst
======================== ======== ======== ======== ========
typical                  -0.184   0.077    -0.633   -0.633
slow_cold                -0.120   0.701    0.572    0.701
fast_hot                 0.156    0.198    -0.569   -0.569
fast_low_supply          0.281    0.340    -0.439   -0.439
slow_mos_fast_passives   0.538    0.649    -0.124   0.649
fast_mos_slow_passives   -0.625   -0.156   -0.783   -0.783
======================== ======== ======== ======== ========

The margin is 0.22 ns at fast_mos_slow_passives. In the divider configuration, DRC and LVS pass and the row gives -0.763 to 0.765 ns. The step error at fast_hot is now -3.3 to -3.9 %, and the load_step testbench at fast_hot and 40 uA gives a no-load drift of 1.18 mV (1.31 mV before). The resistors are untouched, so the divider current, the code steps, vth8 and its sigma do not change.

Note that larger capacitors alone do not mend this row, because the spread that is left comes from the selector at slow_cold. A selector with less resistance at slow_cold would widen the margin at codes 8 and 15.

You can repeat the figures from the project's root::

    make logic layout
    signoff sim sweeps/crossings.toml divider --corner slow_mos_fast_passives --samples 0 --out build/x1 -j 1
    signoff sim sweeps/crossings.toml divider --corner fast_mos_slow_passives --samples 0 --out build/x2 -j 1
    signoff sim sweeps/crossings.toml divider --corner fast_low_supply --samples 0 --out build/x3 -j 1
    signoff sim signoff/chargepump.toml divider --corner slow_cold --samples 0 --out build/x4 -j 1
    signoff sim signoff/chargepump.toml load_step --corner fast_hot --samples 0 --at iload=4e-05 --out build/x5 -j 1
    signoff run signoff/divider.toml

The typical and fast_hot corners run in the same way as slow_cold.
