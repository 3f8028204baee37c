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
327a511 (extracted core) gave no load-step figure at slow_cold. The first
skip cycle without load lasted about 0.8 us, so the no-load window from 0.05
to 1.4 us held only one. With the load step moved to 2.5 us in a scratch run, the
window held enough cycles, and the no-load drift read 23.3 mV against +-5 mV
(`signoff sim signoff/chargepump.toml load_step --corner slow_cold`). The
waveform showed why: the first pump cycle after the long idle pulled VOUT
down from 2.994 to 2.972 V before the next cycles lifted it, while the
steady valleys later in the window lay at 2.994 to 2.996 V. The first
transfer after the idle runs backwards through the output CTM, for the
reason given in "Dip after the first idle" below.

The pump was therefore returned to its earlier sizes, and both crossing rows
stand in signoff/pending. A resized pump
must be judged on the no-load window at slow_cold as well as on the pump
testbench, because the pump testbench's idle check does not see this dip.

Dip after the first idle
------------------------

The load_step testbench was run at slow_cold on scratch copies with the pump
of attempt 1 and with the original pump, with the stage nodes and the current
of the output CTM saved (schematic pump, extracted core). The runs are
build/scratch/att1/build/ls (load step at 1.4 us, as in CI),
build/scratch/att1long/build/ls and build/scratch/base/build/ls (load step
at 3.4 us).

The stage nodes do not sag. The testbench starts from an operating point with
EN low, where N2 sits at 0.85 V and the output CTM is on, so N3 and VB
start at VOUT (2.99 V). The first pump cycle (0.297 us) dumps that charge on
N3 into the output, which rises by 93 mV, so the first skip cycle lasts
0.83 us. After this single cycle N2 and N3 share 1.764 V, and they hold it
to 0.1 mV through the whole idle, against 2.35 V between the later
no-load cycles.

When the next burst starts (1.127 us), CK1 lifts N3 to only 2.82 V while
VOUT is at 2.995 V. XNO still pulls GO down to N2 (0.86 V) as soon as N3
rises a threshold above N2, because the output inverter compares N3 with N2 and not
with VOUT. The output CTM then conducts from VOUT into N3 (up to 315 uA), and
0.74 pC flows back in the first cycle, which takes VOUT from 2.995 to
2.972 V. The second cycle is neutral, and from the third on the pump
delivers charge. Once the stage nodes are filled, every later no-load burst
is a single cycle every 0.27 to 0.32 us, and its valley lies at 2.995 to
2.997 V without a dip.

The original pump shows the same sequence with less charge. N2 and N3 hold
1.880 V through the first idle, N3 is lifted to 2.97 V, 0.37 pC flows back,
and the first valley after the idle lies 12.7 mV below the later ones
(no-load drift 12.7 mV at slow_cold, where the row is not judged).

The charge missing on N2 and N3 after the first cycle depends on how the
plates compare. XC2 must be filled from XC1 through CTM2, so a large XC2
against XC1 leaves N2 and N3 lower. A scratch testbench with the pump and
driver in a loop closed by an ideal comparator at 3.0 V (30 pF, 4 uA,
build/scratch/v_*/build/loop, load step at 3.4 us) reproduced the dip. The
table gives how far the first valley after the idle lies below the mean of
the later no-load valleys at slow_cold.

.. list-table::
   :header-rows: 1

   * - Pump
     - Dip (mV)
   * - attempt 1 (XC1, XC2, XC3 at 48, 58, 52 um)
     - 22.6
   * - attempt 1 with every plate at 48 um
     - 10.3
   * - original with XC1 at 58 um
     - 5.7
   * - original with XC2 at 40 um
     - 0.2

The dip is a start-up effect of the bench's operating point, but it follows
a real weakness of the output stage. Whenever N3 is lifted to less than VOUT,
for example after a start against a charged output, the output CTM conducts
backwards, and no gate level separates that from forward conduction. The
sizes can only keep XC2 small against XC1 and XC3, so that the first cycle
fills N2 and N3 beyond VOUT minus VDD.

Attempt 2
---------

Attempt 2 keeps the devices of attempt 1 and moves plate from XC2 to XC1 and
XC3, so that XC2 stays below XC1.

.. list-table::
   :header-rows: 1

   * - Device
     - Attempt 1
     - Attempt 2
   * - XC1, XC2, XC3
     - 48, 58, 52 um square
     - 54, 50, 56 um square
   * - CB1, CB2, CB3
     - 60, 88, 70 fF
     - 76, 65, 82 fF
   * - CTMs, pull-ups, XPB
     - as attempt 1
     - as attempt 1

The pump testbench gave these figures (schematic, nominal devices). The runs
are build/scratch/v_E/build/pa (fast_low_supply, slow_mos_fast_passives,
fast_hot) and build/scratch/v_E/build/pb (slow_cold). The runs at typical and
fast_mos_slow_passives were stopped once the closed loop had failed.

.. list-table::
   :header-rows: 1

   * - Corner
     - voc_v
     - rout_kohm
     - iout3_ua
     - reverse_pct
     - step_mv
     - stress_v
   * - slow_cold
     - 3.937
     - 10.70
     - 98.8
     - 1.93
     - 36.60
     - 2.175
   * - fast_hot
     - 4.798
     - 10.15
     - 212.3
     - 0.95
     - 78.64
     - 2.762
   * - fast_low_supply
     - 3.911
     - 9.53
     - 103.4
     - 1.63
     - 38.28
     - 2.225
   * - slow_mos_fast_passives
     - 4.349
     - 11.72
     - 136.4
     - 1.36
     - 50.52
     - 2.416

In the ideal loop at slow_cold (build/scratch/v_E/build/loop) the first
valley after the idle lay 2.8 mV below the mean of the later no-load
valleys. The load_step testbench at fast_hot (build/scratch/v_E/build/ls_fh)
met both rows, with a valley change of -24.9 mV and a no-load drift of
2.1 mV.

At slow_cold the load_step testbench (build/scratch/v_E/build/ls_sc) again
gave no figure. The larger XC3 raised the first cycle's dump from the
operating point to 105 mV (2.992 to 3.097 V), so the first skip cycle lasted
0.94 us, and the second burst ended at 1.27 us and the third at 1.47 us,
after the no-load window. The dip itself had shrunk to 3.6 mV (2.9955 to
2.9919 V) in that run. Attempt 2 therefore did not meet, because the CI
testbench must print its figures at slow_cold. The first idle of the original
pump (83 mV dump) ended the third burst at 1.37 us, so XC3 cannot grow
beyond about its original 48 um while the bench starts from this operating
point.

Attempt 3
---------

Attempt 3 returns XC3 to 48 um, so that the first dump stays near that of
the original pump, and takes the open-circuit level from XC1 and XC2, with
XC2 still below XC1. The devices are those of attempt 1.

.. list-table::
   :header-rows: 1

   * - Device
     - Attempt 2
     - Attempt 3
   * - XC1, XC2, XC3
     - 54, 50, 56 um square
     - 58, 54, 48 um square
   * - CB1, CB2, CB3
     - 76, 65, 82 fF
     - 88, 76, 60 fF

Three other splits with XC3 at 46 or 48 um missed the open-circuit level at
fast_low_supply (build/scratch/v_G, v_H and v_I, build/pa): 3.897 V with
58, 52 and 48 um, 3.891 V with 56, 54 and 46 um, and 3.890 V with 60, 50
and 48 um.

The pump testbench gave these figures (schematic, nominal devices). The runs
are build/scratch/v_J/build/pa (fast_low_supply), build/pb
(slow_mos_fast_passives, fast_hot), build/pc (slow_cold), build/pd
(typical) and build/pe (fast_mos_slow_passives). Every pump row was met at
every corner.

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
     - 4.380
     - 9.99
     - 159.9
     - 1.10
     - 59.22
     - 2.436
   * - slow_cold
     - 3.933
     - 10.69
     - 97.7
     - 1.84
     - 36.17
     - 2.179
   * - fast_hot
     - 4.793
     - 9.82
     - 211.6
     - 0.92
     - 78.36
     - 2.742
   * - fast_low_supply
     - 3.906
     - 9.53
     - 101.9
     - 1.55
     - 37.75
     - 2.210
   * - slow_mos_fast_passives
     - 4.344
     - 11.48
     - 135.5
     - 1.30
     - 50.17
     - 2.425
   * - fast_mos_slow_passives
     - 4.410
     - 8.73
     - 185.5
     - 0.97
     - 68.71
     - 2.488

The skip_driver testbench at slow_cold (build/scratch/v_J/build/drv) gave a
rise of 1.07 ns into the pump, against at most 1.5 ns. The load_step
testbench at slow_cold (build/scratch/v_J/build/ls_sc) printed its figures
again. The first cycle dumped 80 mV (2.992 to 3.073 V) and the
first skip cycle lasted 0.73 us. The valley change of -35.6 mV met its row,
but the first burst after the idle took VOUT from 2.9944 to 2.9809 V, and
the no-load drift read 14.1 mV, about as much as with the original pump.
With XC3 back at 48 um, N3 takes a smaller share of the level that N2 and
N3 hold through the idle, and the dip returns. The ideal loop
(build/scratch/v_J/build/loop) gave a dip of 12.9 mV below the later no-load
valleys. Attempt 3 therefore did not meet.

The rest of the closed loop was then run on the attempt 3 pump in a scratch
worktree (extracted core, nominal devices), to see whether the dip alone
held it back. The skip_driver testbench met every row at the other five
corners (worst rise 0.688 ns at typical), load_step met at fast_hot
(-26.98 mV, no-load drift 2.49 mV) and typical (-28.10 mV), the supply
current at typical was 193.5 uA, and the ripple 127.7 mV at slow_cold and
89.4 mV at fast_hot. The loaded valleys at slow_cold, however, lay lower
than with the original pump. In the load_step testbench from 1.6 to 2.4 us
they alternated between 2.9595 and 2.974 V, against a steady 2.9746 to
2.9753 V with the original pump (CI run of commit c14ef5b), so the first
cycle of each loaded burst also delivers less. The worst post-trim error at
slow_cold and 40 uA was -39.3 mV in that CI run (sample 7), so 15 mV more
would miss the +-50 mV row. This confirms that attempt 3 cannot replace the
original pump.

Outcome of the three attempts
-----------------------------

The plates pull three ways at slow_cold and fast_low_supply. The
open-circuit level at fast_low_supply needs XC2 large, the dip after the
first idle needs XC2 small against XC1 and XC3, and the load_step testbench
at slow_cold needs XC3 at no more than about 48 um, so that its no-load
window holds three bursts after the first dump. The current and step at
fast_hot cap the total plate. No split that was run
met all four, so the pump keeps its original sizes, and both crossing rows
stay unmet with the figures of the original pump (3.854 V and 13.84 kOhm).

A pump that meets them needs an output stage that cannot conduct
backwards while N3 is lifted to less than VOUT, because the present output
inverter compares N3 with N2 only.
