Open-circuit level and output resistance at the crossings
=========================================================

The pump of "Open-circuit output short of 3.9 V at slow_cold" met every pump
row at the three corners of CI, but ``make crossings`` found two rows missed
(schematic, nominal devices):

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Limit
   * - pump_open_circuit
     - fast_low_supply (ff, 1.08 V, 85 C, bcs)
     - 3.854 V
     - at least 3.9 V
   * - pump_output_resistance
     - slow_mos_fast_passives (ss, 1.2 V, 27 C, bcs)
     - 13.84 kOhm
     - at most 12 kOhm

Both corners have the bcs capacitors, 10 % below typical, and the pump
current into 3.0 V at fast_hot (168.9 uA against at most 216 uA, the same
bound as the 80 mV step on 27 pF) caps whatever is done about them.

Causes
------

Scratch copies of the pump bench held VOUT at fixed levels and averaged the
port current over ten cycles (runs in build/scratch). The current at 3.9 V
tells the open-circuit row directly: at fast_low_supply the held current at
3.85 V was 0.48 uA, against the bench's open-circuit level of 3.854 V.

At slow_mos_fast_passives the inner transfers do not settle. With VOUT held at
3.0 V, N2 and N3 were still 0.22 V apart at the end of the CK2-high phase,
and N1 and N2 0.19 V apart at the end of the CK1-high phase, a time constant
of about 3.5 ns against a 5 ns half period. The output resistance is
therefore set mostly by CTM2 and CTM3 at ss and 27 C, and only in small part
by the plates.

At fast_low_supply the level is set by the charge lost in each cycle. With
VOUT held at 3.9 V, a source sensor on every CTM showed three losses of
about 100 fC each:

- CTM1 passes about 100 fC back to VDD as CK1 rises, with up to 1 mA for
  0.1 ns, because G1 is still near 0 V when N1 jumps.
- CTM2 passes 129 fC back from N2 in the overlap.
- CTM3 passes 111 fC back from N3 in the gap.

The bcs plates make each lost femtocoulomb cost more output level.

Single changes
--------------

Each row below changes one group of devices of the original pump (held
levels, scratch runs). The output resistance is the chord between 3.0 V and
3.4 V at slow_mos_fast_passives. The current at 3.9 V must be positive at
fast_low_supply, and the current at 3.0 V may not exceed 216 uA at fast_hot.

.. list-table::
   :header-rows: 1

   * - Change
     - Output resistance (kOhm)
     - Current at 3.9 V (uA)
     - Current at fast_hot (uA)
   * - none
     - 13.84
     - -4.99
     - 168.9
   * - all three plates 54 um
     - 13.27
     - 2.80
     - 199.5
   * - all three plates 58 um
     - 13.04
     - 7.42
     - 217.2
   * - XC2 alone 56 um
     - 13.55
     - -1.48
     - 180.8
   * - CTM3 11 um
     - 12.21
     - -9.62
     - 175.9
   * - CTM2 and CTM3 11 um
     - 11.56
     - -14.29
     - 176.0
   * - output CTM 14 um
     - 14.52
     - -2.79
     - 165.5
   * - CTM1 32 um
     - 13.86
     - -3.64
     - 171.2
   * - the four CTMs at 0.4 um
     - 12.77
     - -6.90
     - 176.6
   * - the five pull-ups at 0.4 um
     - 13.91
     - -2.85
     - 171.0

Larger plates alone cannot close the resistance row before the current at
fast_hot runs out, because the resistance is not set by the plates. Wider
CTM2 and CTM3 close it, but their backward charge in the gap and overlap
grows with them. Narrower pull-downs of the CTM gates (1 um) and a larger or
smaller VB capacitor changed nothing. So the fix combines the changes that
lose less charge (a narrower CTM1 and output CTM, a wider XP1, every PMOS at
0.4 um) with a wider CTM3 and with capacitance where it costs least at
fast_hot.

Attempt 1
---------

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - XC1, XC2, XC3
     - 48, 48, 48 um square
     - 48, 58, 52 um square
   * - CB2, CB3 (bottom plates)
     - 60 fF, 60 fF
     - 88 fF, 70 fF
   * - CTM1, CTM2, CTM3, output CTM
     - 48, 8, 8, 20 um at 0.45 um
     - 28, 7, 11.6, 14 um at 0.4 um
   * - XP1
     - 6 um at 0.45 um
     - 12 um at 0.4 um
   * - XP2, XP3, XPO, XPB
     - at 0.45 um
     - at 0.4 um

XC2 is the largest plate because it gave the most level at fast_low_supply
for the current it added at fast_hot, and because CK2 has edges to spare,
while CK1 already drives two plates. At 0.4 um, CTM2 keeps the conductance
that it had at 8 um and 0.45 um.

The pump bench was run at every corner with the following commands, and you
can repeat them from the project's root:

.. code-block:: sh

   signoff sim sweeps/crossings.toml pump --corner fast_low_supply,slow_mos_fast_passives,slow_cold --samples 0 --out build/att1_a -j 1
   signoff sim sweeps/crossings.toml pump --corner fast_hot,fast_mos_slow_passives,typical --samples 0 --out build/att1_b -j 1

The corner slow_cold is the same in CI and in the crossings. Every pump row
was met at every corner (schematic, nominal devices):

.. list-table::
   :header-rows: 1

   * - Corner
     - voc_v
     - rout_kohm
     - iout3_ua
     - reverse_pct
     - step_mv
     - stress_v
   * - typical
     - 4.391
     - 10.31
     - 159.1
     - 1.14
     - 58.92
     - 2.474
   * - slow_cold
     - 3.945
     - 10.78
     - 99.0
     - 1.90
     - 36.66
     - 2.155
   * - fast_hot
     - 4.804
     - 10.26
     - 208.3
     - 0.93
     - 77.13
     - 2.772
   * - fast_low_supply
     - 3.916
     - 9.69
     - 102.1
     - 1.65
     - 37.82
     - 2.243
   * - slow_mos_fast_passives
     - 4.356
     - 11.83
     - 135.3
     - 1.36
     - 50.10
     - 2.428
   * - fast_mos_slow_passives
     - 4.420
     - 9.03
     - 184.1
     - 1.00
     - 68.19
     - 2.527

The figures before the change were, in the same order of corners, 4.335,
3.912, 4.715, 3.854, 4.301 and 4.361 V for voc_v and 12.14, 11.65, 12.31,
11.20, 13.84 and 10.70 kOhm for rout_kohm.

Driver edges
------------

The larger plates load CK1 and CK2, so the skip_driver bench was run at every
corner with the new pump (runs build/att1_drv_a and build/att1_drv_b). Every
driver row holds. The rise into the pump is measured 10 to 90 %, and its 90 %
point falls in the tail where the transfer current flows, so it moves from
corner to corner by more than the load alone would explain.

.. list-table::
   :header-rows: 1

   * - Corner
     - delay_ns
     - rise_ns before
     - rise_ns after
     - wrong_cycles
     - idd_driver_ua before
     - idd_driver_ua after
   * - typical
     - 0.529
     - 0.649
     - 0.698
     - 0
     - 167.8
     - 182.2
   * - slow_cold
     - 0.802
     - 0.983
     - 1.070
     - 0
     - 130.6
     - 138.8
   * - fast_hot
     - 0.385
     - 0.113
     - 0.379
     - 0
     - 199.9
     - 221.0
   * - fast_low_supply
     - 0.531
     - 0.139
     - 0.544
     - 0
     -
     - 132.8
   * - slow_mos_fast_passives
     - 0.619
     - 0.704
     - 0.122
     - 0
     -
     - 164.2
   * - fast_mos_slow_passives
     - 0.431
     - 0.508
     - 0.511
     - 0
     -
     - 201.5

The slow edge is the rise of CK1 (1.07 ns at slow_cold). CK2 rose in
0.14 ns at slow_cold even with XC2 at 62 um (scratch run), which is why the
extra capacitance went on CK2. The driver's supply current rises by 6 to
11 %, which the supply row at typical must absorb.

Margins
-------

Three rows now meet their limits by a few percent at once: the open-circuit
level at fast_low_supply (16 mV), the output resistance at
slow_mos_fast_passives (0.17 kOhm) and the current and step at fast_hot
(7.7 uA, 2.9 mV). Moving along the trade-off of the single changes gives one
of them margin only at the cost of another. The larger cure is still a gate
drive for CTM2 and CTM3 that does not rely on VDD of overdrive in the gap
and overlap (see "Open-circuit output short of 3.9 V at slow_cold").

Note that the planted fault tests/faults/pump_flying_capacitor_small.patch
no longer applies, because it names the old XC3 line. With XC3 at 52 um by
26 um, a scratch run at slow_cold gave -4.4 uA at 3.9 V and 6.2 uA at 3.8 V,
an open-circuit level near 3.86 V, so the fault still fails
pump_open_circuit once the patch is written for the new line.

Outcome in the closed loop
--------------------------

The resized pump passed every block row, but the whole CI run of commit
327a511 (extracted core) gave no load-step figure at slow_cold. Without load
a skip cycle now lasted about 0.8 us, so the no-load window from 0.05 to
1.4 us held only one. With the load step moved to 2.5 us in a scratch run, the
window held enough cycles, and the no-load drift read 23.3 mV against +-5 mV
(`signoff sim signoff/chargepump.toml load_step --corner slow_cold`). The
waveform showed why: the first pump cycle after the long idle pulled VOUT
down from 2.994 to 2.972 V before the next cycles lifted it, while the
steady valleys later in the window lay at 2.994 to 2.996 V. The stage nodes
sag while the pump idles, and the first transfer runs backwards through the
output CTM.

The pump was therefore returned to its earlier sizes, and both crossing rows
stand in signoff/pending with this single recorded attempt. A resized pump
must be judged on the no-load window at slow_cold as well as on the pump
testbench, because the pump testbench's idle check does not see this dip.
